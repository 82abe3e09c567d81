kiebal_driver delay: 50 ohm source into two drivers, each on a stage gate built from kit devices
* The pin carries the other section's driver too, so its edge is the one the chip sees. The load
* repeats the gate side of spice/kiebal_stage.spice: the 1099 um switch, the 6 pF bootstrap
* capacitor into twelve cascode gates, the clamp and the bias resistor, with the drain fed
* through 20 ohm so the switch's Miller charge is there.

.param f0=2.45e9
.param period={1/f0}
.param tstart=100p
.param tedge=20p
.param tfrom={tstart+3*period}
.param tto={tstart+5*period}
.param tfall={tfrom+period/2}
.csparam vddd={vddd}
.csparam tfrom={tfrom}
.csparam tto={tto}
.csparam tfall={tfall}

.subckt gate_load gate vddpa vss
Rdrain vddpa drain 20
Xsw mid gate vss vss sg13_lv_nmos w=1099u l=0.13u ng=140
Xc0 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc1 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc2 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc3 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc4 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc5 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc6 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc7 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc8 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc9 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc10 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc11 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xboot cgate gate cap_cmim w=63u l=63u
Xclamp cgate gate vddpa cgate sg13_lv_pmos w=200u l=0.13u ng=40
Xbias vddpa cgate vss rppd w=1u l=20u b=0
.ends gate_load

Vpa vddpa 0 {vdd}
Vdd vddd 0 {vddd}
Vsrc src 0 pulse(0 {vddd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Rsrc src rfin 50

Xdut rfin 0 gate vddd 0 kiebal_driver
Xtwin rfin 0 twin vddd 0 kiebal_driver
Xload gate vddpa 0 gate_load
Xtwin_load twin vddpa 0 gate_load

.control
set num_threads=1
save src rfin gate
tran 1p $&tto 0 2p

* a failed meas keeps its old value, so each starts from a marker that is checked below
foreach name rise fall tr tf
  let $name = 999
end

let vmid = vddd/2
let v10 = 0.1*vddd
let v90 = 0.9*vddd
meas tran rise trig v(src) val=vmid rise=1 td=tfrom targ v(gate) val=vmid rise=1 td=tfrom
meas tran fall trig v(src) val=vmid fall=1 td=tfrom targ v(gate) val=vmid fall=1 td=tfall
meas tran tr trig v(gate) val=v10 rise=1 td=tfrom targ v(gate) val=v90 rise=1 td=tfrom
meas tran tf trig v(gate) val=v90 fall=1 td=tfall targ v(gate) val=v10 fall=1 td=tfall

foreach name rise fall tr tf
  if $name eq 999
    echo "driver_delay bench: meas $name failed"
    quit 1
  end
end

let delay_ps = (rise+fall)/2*1e12
let edge_rise_ps = tr*1e12
let edge_fall_ps = tf*1e12
echo "delay_ps = $&delay_ps"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
.endc
.end
