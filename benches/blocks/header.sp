kiebal_header bench: ramps, drop, leakage and device peaks of the header with its drive

* VDDPA supply and decoupling
* The damper resistor is near sqrt(0.5 nH / 400 pF) = 1.1 ohm.
Vpa vddpa_src 0 {vdd}
Lbond vddpa_src vddpa_bond 0.5n
Rbond vddpa_bond vddpa 0.1
Xdec vddpa 0 cap_cmim w=516u l=516u
Rdamp vddpa damp 1
Xdamp damp 0 cap_cmim w=516u l=516u
Vpin vddpa vddpa_cell 0

Vdd vddd 0 {vddd}

* enable from the control cell
Von on_src 0 pwl(0 0 10n 0 10.1n {vddd} 110n {vddd} 110.1n 0)
Rin on_src on 1k

Xhdr vddpa_cell vsec_cell gate cond strong 0 kiebal_header
Xdrv on gate cond strong vddpa_cell vddd 0 kiebal_header_drive

* section load, 84 mA at full VSEC at the fast corner, as pa draws
Vhdr vsec_cell vsec 0
Xcsec vsec 0 cap_cmim w=365u l=365u
Rload vsec 0 14.5

.control
set num_threads=1
save v(vddpa) v(vsec) v(on) v(vddd) i(vpin) i(vhdr) i(vdd)
+ v(vddpa_cell) v(vsec_cell) v(cond) v(xdrv.cond_b) v(xdrv.cond_l) v(xdrv.cond_ll) v(xdrv.cond_s) v(xdrv.en)
+ v(xdrv.en_a) v(xdrv.en_b) v(xdrv.fin_dn_g) v(xdrv.fin_up_g) v(gate) v(xdrv.on_b) v(xdrv.pre_dn_g) v(xdrv.pre_up_g)
+ v(xdrv.shift) v(xdrv.shift_b) v(xdrv.slow_dn) v(xdrv.slow_up) v(strong) v(xdrv.strong_b) v(xdrv.strong_en) v(xdrv.strong_l)
+ v(xdrv.strong_ll) v(xdrv.strong_off) v(xdrv.strong_on)
tran 10p 200n
write header.raw

* header on
let ihdr = i(vhdr)
meas tran vsec_on avg v(vsec) from=90n to=110n
meas tran vpa_on avg v(vddpa) from=90n to=110n
meas tran ihdr_on avg ihdr from=90n to=110n
let drop_mv = (vpa_on - vsec_on) * 1000
let ihdr_ma = ihdr_on * 1000
echo "drop_mv = $&drop_mv"
echo "ihdr_ma = $&ihdr_ma"

* turn-on
let i10 = 0.1 * ihdr_on
let i90 = 0.9 * ihdr_on
meas tran ton10 when ihdr=$&i10 rise=1 from=10n
meas tran ton90 when ihdr=$&i90 rise=1 from=10n
let ramp_on_ns = (ton90 - ton10) * 1e9
echo "ramp_on_ns = $&ramp_on_ns"
let vlow = 0.98 * vsec_on
meas tran tsettle when v(vsec)=$&vlow rise=last from=10n to=110n
let vsec_settle_ns = (tsettle - 10.05n) * 1e9
echo "vsec_settle_ns = $&vsec_settle_ns"
meas tran ihdr_peak max ihdr from=10n to=110n
let ihdr_peak_ma = ihdr_peak * 1000
echo "ihdr_peak_ma = $&ihdr_peak_ma"

* static current with the header on
meas tran ipin_on avg i(vpin) from=90n to=110n
meas tran idd_on avg i(vdd) from=90n to=110n
let iq_on_ua = (ipin_on - ihdr_on - idd_on) * 1e6
echo "iq_on_ua = $&iq_on_ua"

* turn-off
meas tran toff90 when ihdr=$&i90 fall=1 from=110n
meas tran toff10 when ihdr=$&i10 fall=1 from=110n
let ramp_off_ns = (toff10 - toff90) * 1e9
echo "ramp_off_ns = $&ramp_off_ns"
let tsec_off = (toff10 - 110.05n) * 1e9
echo "t_off_ns = $&tsec_off"

* supply peak through both ramps
meas tran vddpa_peak max v(vddpa) from=5n to=200n
meas tran vddpa_min min v(vddpa) from=5n to=200n
echo "vddpa_peak_v = $&vddpa_peak"
echo "vddpa_min_v = $&vddpa_min"

* power-down
meas tran ipin_off avg i(vpin) from=170n to=200n
meas tran idd_off avg i(vdd) from=170n to=200n
meas tran vsec_off avg v(vsec) from=170n to=200n
let ioff_ua = (ipin_off - idd_off) * 1e6
let ioff_vddd_ua = -idd_off * 1e6
let vsec_off_mv = vsec_off * 1000
echo "ioff_ua = $&ioff_ua"
echo "ioff_vddd_ua = $&ioff_vddd_ua"
echo "vsec_off_mv = $&vsec_off_mv"
.endc
.end
