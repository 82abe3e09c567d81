kiebal_driver bench: RF delay, VDDD sensitivity, edges, current and hold state
* Each leg is one RFIN source through 50 ohm into two drivers, each with its own stage load.
* Legs lo and hi run the chip at VDDD -/+ 10 mV while the source keeps its VDDD swing,
* because RFIN does not move with the chip's supply.

.param f0=2.45e9
.param period={1/f0}
.param tstart=100p
.param tedge=20p
.param tfrom={tstart+6*period}
.param tto={tstart+12*period}
.param tsrc_rise={tfrom+tedge/2}
.param tsrc_fall={tfrom+period/2+tedge/2}
.csparam vddd={vddd}
.csparam f0={f0}
.csparam period={period}
.csparam tfrom={tfrom}
.csparam tto={tto}
.csparam tsrc_rise={tsrc_rise}
.csparam tsrc_fall={tsrc_fall}

* stage load, as in the section
.subckt bench_load gate vddpa vss
Xstage drain gate vddpa vss kiebal_stage
Rdrain vddpa drain 20
.ends bench_load

Vpa vddpa 0 {vdd}

* nominal VDDD
Vsrc_a src_a 0 pulse(0 {vddd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Rsrc_a src_a in_a 50
Vdd_a1 vddd_a1 0 {vddd}
Vdd_a2 vddd_a2 0 {vddd}
Xa1 in_a 0 out_a1 vddd_a1 0 kiebal_driver
Xa2 in_a 0 out_a2 vddd_a2 0 kiebal_driver
Xla1 out_a1 vddpa 0 bench_load
Xla2 out_a2 vddpa 0 bench_load

* VDDD 10 mV low
Vsrc_lo src_lo 0 pulse(0 {vddd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Rsrc_lo src_lo in_lo 50
Vdd_lo vddd_lo 0 {vddd-0.01}
Xlo1 in_lo 0 out_lo1 vddd_lo 0 kiebal_driver
Xlo2 in_lo 0 out_lo2 vddd_lo 0 kiebal_driver
Xllo1 out_lo1 vddpa 0 bench_load
Xllo2 out_lo2 vddpa 0 bench_load

* VDDD 10 mV high
Vsrc_hi src_hi 0 pulse(0 {vddd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Rsrc_hi src_hi in_hi 50
Vdd_hi vddd_hi 0 {vddd+0.01}
Xhi1 in_hi 0 out_hi1 vddd_hi 0 kiebal_driver
Xhi2 in_hi 0 out_hi2 vddd_hi 0 kiebal_driver
Xlhi1 out_hi1 vddpa 0 bench_load
Xlhi2 out_hi2 vddpa 0 bench_load

* one section held, the other running, on the same RFIN
Vsrc_h src_h 0 pulse(0 {vddd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Rsrc_h src_h in_h 50
Vhold hold_h 0 {vddd}
Vdd_h vddd_h 0 {vddd}
Vdd_r vddd_r 0 {vddd}
Xh in_h hold_h out_h vddd_h 0 kiebal_driver
Xr in_h 0 out_r vddd_r 0 kiebal_driver
Xlh out_h vddpa 0 bench_load
Xlr out_r vddpa 0 bench_load

.control
set num_threads=1
save all
tran 1p $&tto 0 2p
write driver.raw

* a failed meas keeps its old value, so each starts from a marker that is checked below
foreach name rise_a fall_a rise_lo fall_lo rise_hi fall_hi pin_rise pin_fall tr tf thigh top bottom tin irun ihold gate_hold_min
  let $name = 999
end

* delay from the source's 50% point, mean of both edges
let vmid = vddd/2
let vmid_lo = (vddd-0.01)/2
let vmid_hi = (vddd+0.01)/2
meas tran rise_a trig v(src_a) val=vmid rise=1 td=tfrom targ v(out_a1) val=vmid rise=1 td=tsrc_rise
meas tran fall_a trig v(src_a) val=vmid fall=1 td=tfrom targ v(out_a1) val=vmid fall=1 td=tsrc_fall
meas tran rise_lo trig v(src_a) val=vmid rise=1 td=tfrom targ v(out_lo1) val=vmid_lo rise=1 td=tsrc_rise
meas tran fall_lo trig v(src_a) val=vmid fall=1 td=tfrom targ v(out_lo1) val=vmid_lo fall=1 td=tsrc_fall
meas tran rise_hi trig v(src_a) val=vmid rise=1 td=tfrom targ v(out_hi1) val=vmid_hi rise=1 td=tsrc_rise
meas tran fall_hi trig v(src_a) val=vmid fall=1 td=tfrom targ v(out_hi1) val=vmid_hi fall=1 td=tsrc_fall

* the same from the loaded pin, for reference
meas tran pin_rise trig v(in_a) val=vmid rise=1 td=tfrom targ v(out_a1) val=vmid rise=1 td=tsrc_rise
meas tran pin_fall trig v(in_a) val=vmid fall=1 td=tfrom targ v(out_a1) val=vmid fall=1 td=tsrc_fall

* edges and duty
let v10 = 0.1*vddd
let v90 = 0.9*vddd
meas tran tr trig v(out_a1) val=v10 rise=1 td=tsrc_rise targ v(out_a1) val=v90 rise=1 td=tsrc_rise
meas tran tf trig v(out_a1) val=v90 fall=1 td=tsrc_fall targ v(out_a1) val=v10 fall=1 td=tsrc_fall
meas tran thigh trig v(out_a1) val=vmid rise=1 td=tsrc_rise targ v(out_a1) val=vmid fall=1 td=tsrc_rise

* time the gate spends within 10 % of either rail, against a half period
meas tran top trig v(out_a1) val=v90 rise=1 td=tsrc_rise targ v(out_a1) val=v90 fall=1 td=tsrc_rise
meas tran bottom trig v(out_a1) val=v10 fall=1 td=tsrc_fall targ v(out_a1) val=v10 rise=1 td=tsrc_fall
meas tran gate_peak max v(out_a1) from=tfrom to=tto
* 20-80 % at the pin, which no longer reaches 90 % of VDDD within a half period at fast
let v20 = 0.2*vddd
let v80 = 0.8*vddd
meas tran tin trig v(in_a) val=v20 rise=1 td=tfrom targ v(in_a) val=v80 rise=1 td=tfrom

* supply current over whole periods
meas tran irun avg i(vdd_a1) from=tfrom to=tto
meas tran ihold avg i(vdd_h) from=tfrom to=tto
meas tran gate_hold_min min v(out_h) from=tfrom to=tto

let failed = 0
foreach name rise_a fall_a rise_lo fall_lo rise_hi fall_hi pin_rise pin_fall tr tf thigh top bottom tin irun ihold gate_hold_min
  if $name eq 999
    echo "driver bench: meas $name failed"
    let failed = 1
  end
end
if failed
  echo "driver bench: a measurement failed"
  quit 1
end

let delay_ps = (rise_a+fall_a)/2*1e12
let delay_rise_ps = rise_a*1e12
let delay_fall_ps = fall_a*1e12
let delay_low_ps = (rise_lo+fall_lo)/2*1e12
let delay_high_ps = (rise_hi+fall_hi)/2*1e12
let slope_ps_per_10mv = (delay_low_ps-delay_high_ps)/2
let sideband_dbc = 20*log10(pi*f0*abs(slope_ps_per_10mv)*1e-12)
let edge_rise_ps = tr*1e12
let edge_fall_ps = tf*1e12
let delay_pin_ps = (pin_rise+pin_fall)/2*1e12
let duty_pct = thigh/period*100
let top_pct = top/(period/2)*100
let bottom_pct = bottom/(period/2)*100
let gate_peak_v = gate_peak
let input_edge_ps = tin*1e12
let iddd_ma = -irun*1e3
let gate_hold_min_v = gate_hold_min
let idd_hold_ua = -ihold*1e6

echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slope_ps_per_10mv = $&slope_ps_per_10mv"
echo "sideband_dbc = $&sideband_dbc"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "delay_pin_ps = $&delay_pin_ps"
echo "duty_pct = $&duty_pct"
echo "top_pct = $&top_pct"
echo "bottom_pct = $&bottom_pct"
echo "gate_peak_v = $&gate_peak_v"
echo "input_edge_2080_ps = $&input_edge_ps"
echo "iddd_ma = $&iddd_ma"
echo "gate_hold_min_v = $&gate_hold_min_v"
echo "idd_hold_ua = $&idd_hold_ua"
.endc
.end
