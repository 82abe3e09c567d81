kiebal_stage bench: bootstrap lift and stack current at a held drain voltage
* Each stage has its own driver and its own 50 ohm
* source, which also drives a second driver as the other section's does. The drain is forced to
* 2.0 V in the off phase and to 0.1, 0.2 or 0.3 V from 0.17 to 0.90 of each period, which covers
* the gate's on phase at every corner, so the cascode source rises before each turn-on as in the PA.

.param period={1/2.45e9}
.param tstart=100p
.csparam period={period}
.csparam vdda={vdd}
.csparam vdrive={vddd}

Vpa vdda 0 {vdd}
Vdd vddd 0 {vddd}

* stage and its drive
.subckt bench_stage drain vdda vddd vss
Vsrc src vss pulse(0 {vddd} {tstart} 20p 20p {period/2-20p} {period})
Rsrc src rfin 50
Xdrv rfin vss gate vddd vss kiebal_driver
Xtwin rfin vss twin vddd vss kiebal_driver
Xtwin_load twin vss cap_cmim w=55u l=55u
Xstage drain gate vdda vss kiebal_stage
.ends bench_stage

* forced drains
.param tlow={tstart+0.1*period}
Vd1 d1 0 pulse(2.0 0.1 {tlow} 30p 30p {period*0.8-30p} {period})
Vd2 d2 0 pulse(2.0 0.2 {tlow} 30p 30p {period*0.8-30p} {period})
Vd3 d3 0 pulse(2.0 0.3 {tlow} 30p 30p {period*0.8-30p} {period})
X1 d1 vdda vddd 0 bench_stage
X2 d2 vdda vddd 0 bench_stage
X3 d3 vdda vddd 0 bench_stage

.control
set num_threads=1
save v(x3.xstage.cgate) v(x3.gate) v(x3.xstage.mid) i(vd1) i(vd2) i(vd3)
tran 1p 2.65n 0 1p

* late in the sixth on phase, 0.41 of a period after the gate's rising edge, where the
* switch current of a Class E stage is largest; tied to the gate so the driver's delay
* does not move the instant
let half = vdrive/2
meas tran trise when v(x3.gate)=$&half rise=6
let tmeas = trise + 0.41*period
meas tran i1 find i(vd1) at=$&tmeas
meas tran i2 find i(vd2) at=$&tmeas
meas tran i3 find i(vd3) at=$&tmeas
meas tran cg find v(x3.xstage.cgate) at=$&tmeas
meas tran gon find v(x3.gate) at=$&tmeas
meas tran mid find v(x3.xstage.mid) at=$&tmeas
if gon < 0.85*vdrive
  echo "error: the switch gate is not high at the measuring instant"
  quit 1
end
let i_stack_01_ma = -i1*1e3
let i_stack_02_ma = -i2*1e3
let i_stack_03_ma = -i3*1e3
let lift_v = cg - vdda
let vgs_cascode_v = cg - mid
print i_stack_01_ma i_stack_02_ma i_stack_03_ma lift_v vgs_cascode_v
.endc
.end
