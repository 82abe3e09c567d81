kiebal disabled section bench: impedance of one disabled section seen from RFOUT at f0
* Both sections are disabled, so the switches are held on, and the 50 ohm load is left off.
* RFOUT then sees the two disabled tanks in parallel, and one section is twice that.
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

Vpa vddpa 0 {vdd}
Vdd vddd 0 {vddd}
Vlow low 0 0
Ven en 0 0

Xtop low low en en rfout vddpa vddd 0 kiebal_top
Iout 0 rfout dc 0 ac 1
* RFOUT has no DC path once the load is gone; 100 kohm gives it one and reads 0.2% low
Rdc rfout 0 100k

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let zsec = 2*v(rfout)
let z_disabled_ohm = mag(zsec)
let r_disabled_ohm = real(zsec)
let x_disabled_ohm = imag(zsec)
let vsec_v = v(xtop.x1.vsec)
print z_disabled_ohm r_disabled_ohm x_disabled_ohm
.endc
.end
