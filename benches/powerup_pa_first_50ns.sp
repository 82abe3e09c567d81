kiebal powerup bench: supplies from zero in 50 ns ramps, VDDPA first, VDDD 60 ns later, enables low, drive parked low
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

.param tpa_up=5n tdd_up=65n tramp=50n
.param tdrive=700n tpark=0.5n trestart=200n thigh=190n thigh_end=195n
.param en1_start=0 en1_t1=1 en1_mid=0 en1_t2=2 en1_end=0
.param en2_start=0 en2_t1=1 en2_mid=0 en2_t2=2 en2_end=0
.include $ROOT/benches/supplies_ramped.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/probes.sp

.control
set num_threads=1
tran 10p 600n 0 1n
write powerup.raw
.endc
.end
