kiebal drain admittance bench: both sections on, switches open, at f0, 2f0 and 3f0
* Odd harmonics reach the drains in antiphase and even ones in phase, so xdiff takes antiphase
* currents at drain_a and drain_b of both sections and xcommon takes equal ones. Both sections
* are driven because each balun sees the load as N R_L only when both deliver. The drive is
* parked low, so the switches are open and each drain shows its stage's off capacitance.
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

Vpa vddpa 0 {vdd}
Vdd vddd 0 {vddd}
Vlow low 0 0
Ven en 0 {vddd}

Xdiff low low en en out_diff vddpa vddd 0 kiebal_top
Rload_diff out_diff 0 50
Ia_diff 0 xdiff.x1.drain_a dc 0 ac 1 0
Ib_diff 0 xdiff.x1.drain_b dc 0 ac 1 180
Ia2_diff 0 xdiff.x2.drain_a dc 0 ac 1 0
Ib2_diff 0 xdiff.x2.drain_b dc 0 ac 1 180

Xcommon low low en en out_common vddpa vddd 0 kiebal_top
Rload_common out_common 0 50
Ia_common 0 xcommon.x1.drain_a dc 0 ac 1 0
Ib_common 0 xcommon.x1.drain_b dc 0 ac 1 0
Ia2_common 0 xcommon.x2.drain_a dc 0 ac 1 0
Ib2_common 0 xcommon.x2.drain_b dc 0 ac 1 0

.control
set num_threads=1
ac lin 3 2.45g 7.35g
let ya = 1/v(xdiff.x1.drain_a)
let yb = -1/v(xdiff.x1.drain_b)
let ya2 = 1/v(xcommon.x1.drain_a)
let yb2 = 1/v(xcommon.x1.drain_b)
let ga_f0_ms = real(ya[0])*1e3
let ba_f0_ms = imag(ya[0])*1e3
let gb_f0_ms = real(yb[0])*1e3
let bb_f0_ms = imag(yb[0])*1e3
let ga_2f0_ms = real(ya2[1])*1e3
let ba_2f0_ms = imag(ya2[1])*1e3
let gb_2f0_ms = real(yb2[1])*1e3
let bb_2f0_ms = imag(yb2[1])*1e3
let ga_3f0_ms = real(ya[2])*1e3
let ba_3f0_ms = imag(ya[2])*1e3
let gb_3f0_ms = real(yb[2])*1e3
let bb_3f0_ms = imag(yb[2])*1e3
* class E at f0 wants the drain susceptance near -0.72 times its conductance
let ba_target_ms = -0.724*ga_f0_ms
let bb_target_ms = -0.724*gb_f0_ms
print ba_target_ms bb_target_ms
print ga_f0_ms ba_f0_ms gb_f0_ms bb_f0_ms
print ga_2f0_ms ba_2f0_ms gb_2f0_ms bb_2f0_ms
print ga_3f0_ms ba_3f0_ms gb_3f0_ms bb_3f0_ms
.endc
.end
