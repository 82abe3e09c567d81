kiebal_stage on-resistance: switch closed, cascode gate at its DC bias, drain held at 50 mV

Vpa vddpa 0 {vdd}
Vdd vddd 0 {vddd}
Rgate vddd gate 50
Vd drain_src 0 0.05
Vsense drain_src drain 0
Xdut drain gate vddpa 0 kiebal_stage

.control
set num_threads=1
op
let ron_ohm = 0.05 / i(vsense)
print ron_ohm
.endc
.end
