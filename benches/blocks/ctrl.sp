kiebal_ctrl bench: hold release, VSEC threshold, bleed time, idle current and device peaks
* Instance xa stands behind an lv PMOS in place of the header and runs a whole enable cycle.
* Instances xb, xlo and xhi see vsec through 10 mohm from one swept source with en low, at the
* corner's VDDD and at VDDD of 1.14 and 1.26 V. The source is stiff because the cell's damper,
* about 0.9 ohm, closes on vsec at the trip, where the section's 200 pF holds it.

.option method=gear reltol=1e-4

* header input and the two drivers' hold inputs
.subckt bench_load on hold vddd
Xlp on_bar on vddd vddd sg13_lv_pmos w=1u l=0.13u
Xln on_bar on 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xls 0 on 0 0 sg13_hv_nmos w=4u l=0.45u
* each driver's run PMOS and hold pull-down, as kiebal_driver has them
Xrun_a vddd hold vddd vddd sg13_lv_pmos w=900u l=0.2u ng=90
Xrun_b vddd hold vddd vddd sg13_lv_pmos w=900u l=0.2u ng=90
Xpull_a 0 hold 0 0 sg13_lv_nmos w=320u l=0.13u ng=80
Xpull_b 0 hold 0 0 sg13_lv_nmos w=320u l=0.13u ng=80
.ends bench_load

* full enable cycle behind a PMOS header
Vpa vpa_src 0 {vdd}
Rpa vpa_src vddpa 0.1
Vdd_xa vdd_xa 0 {vddd}
Ven_xa en_src_xa 0 pwl(0 0 20n 0 20.1n {vddd} 60n {vddd} 60.1n 0)
Ren_xa en_src_xa en_xa 1k
* The header gate follows en by 1 ns and ramps over 5 ns, as the header's own driver does.
Vgate gate_src 0 pwl(0 {vdd} 21n {vdd} 26n 0 61n 0 66n {vdd})
Rgate gate_src gate 100
Xhdr vsec_xa gate vddpa vddpa sg13_lv_pmos w=500u l=0.13u ng=50
* 200 pF at about 1.5 fF/um2, the section decoupling
Xdec_xa vsec_xa 0 cap_cmim w=365u l=365u
Xa en_xa vsec_xa on_xa hold_xa vdd_xa 0 kiebal_ctrl
Xload_xa on_xa hold_xa vdd_xa bench_load

* vsec sweep: a slow fall through the threshold, back to VDDPA, then a fast fall as the
* switching stages give
Vsweep sweep 0 pwl(0 1.26 5n 1.26 15n 0.6 115n 0.2 117n {vdd} 130n {vdd} 134n 0)
Ven_low en_src_low 0 0
Vdd_xb vdd_xb 0 {vddd}
Vdd_xlo vdd_xlo 0 1.14
Vdd_xhi vdd_xhi 0 1.26
Rs_xb sweep vsec_xb 0.01
Rs_xlo sweep vsec_xlo 0.01
Rs_xhi sweep vsec_xhi 0.01
Ren_xb en_src_low en_xb 1k
Ren_xlo en_src_low en_xlo 1k
Ren_xhi en_src_low en_xhi 1k
Xb en_xb vsec_xb on_xb hold_xb vdd_xb 0 kiebal_ctrl
Xlo en_xlo vsec_xlo on_xlo hold_xlo vdd_xlo 0 kiebal_ctrl
Xhi en_xhi vsec_xhi on_xhi hold_xhi vdd_xhi 0 kiebal_ctrl
Xload_xb on_xb hold_xb vdd_xb bench_load
Xload_xlo on_xlo hold_xlo vdd_xlo bench_load
Xload_xhi on_xhi hold_xhi vdd_xhi bench_load

.control
set num_threads=1
tran 20p 160n 0 20p
write ctrl.raw
let half = 0.5*mean(v(vdd_xa))

* release and bleed, instance xa
meas tran t_release trig v(en_xa) val=$&half rise=1 targ v(hold_xa) val=$&half fall=1
meas tran t_on trig v(en_xa) val=$&half rise=1 targ v(on_xa) val=$&half rise=1
meas tran t_off trig v(en_xa) val=$&half fall=1 targ v(on_xa) val=$&half fall=1
meas tran t_bleed trig v(en_xa) val=$&half fall=1 targ v(vsec_xa) val=0.4 fall=1
meas tran vsec_hold_bleed_v find v(vsec_xa) when v(hold_xa)=$&half rise=1
meas tran t_vsec_high when v(vsec_xa)=0.6 fall=1
meas tran hold_en_high_v max v(hold_xa) from=21n to=60n
meas tran hold_vsec_high_xa max v(hold_xa) from=61n to=$&t_vsec_high
let idd_xa = -i(vdd_xa)*1e6
meas tran idd_off_ua avg idd_xa from=5n to=20n
meas tran idd_on_ua avg idd_xa from=40n to=60n

* threshold and delay, instances xb, xlo and xhi
meas tran vth_hold_v find v(vsec_xb) when v(hold_xb)=$&half rise=1
meas tran vth_hold_lo_v find v(vsec_xlo) when v(hold_xlo)=0.57 rise=1
meas tran vth_hold_hi_v find v(vsec_xhi) when v(hold_xhi)=0.63 rise=1
meas tran t_hold_vsec trig v(vsec_xb) val=$&vth_hold_v fall=2 targ v(hold_xb) val=$&half rise=2
meas tran hold_vsec_high_xb max v(hold_xb) from=0 to=14n
meas tran hold_vsec_high_xlo max v(hold_xlo) from=0 to=14n
meas tran hold_vsec_high_xhi max v(hold_xhi) from=0 to=14n
let hold_vsec_high_v = max(max(hold_vsec_high_xa, hold_vsec_high_xb), max(hold_vsec_high_xlo, hold_vsec_high_xhi))

let hold_release_ns = t_release*1e9
let hold_delay_ns = t_hold_vsec*1e9
let bleed_ns = t_bleed*1e9
let on_rise_ns = t_on*1e9
let on_fall_ns = t_off*1e9
echo "hold_release_ns = $&hold_release_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "vth_hold_v = $&vth_hold_v"
echo "vth_hold_lo_v = $&vth_hold_lo_v"
echo "vth_hold_hi_v = $&vth_hold_hi_v"
echo "vsec_hold_bleed_v = $&vsec_hold_bleed_v"
echo "bleed_ns = $&bleed_ns"
echo "on_rise_ns = $&on_rise_ns"
echo "on_fall_ns = $&on_fall_ns"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "hold_en_high_v = $&hold_en_high_v"
echo "hold_vsec_high_v = $&hold_vsec_high_v"
.endc
.end
