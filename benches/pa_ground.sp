kiebal pa bench, VSS through its down-bonds: both sections on, Pout, efficiency and device peaks
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

.param ripple=0 tdrive=1n tpark=1 trestart=2 thigh=1 thigh_end=2
.param en1_start=1 en1_t1=1 en1_mid=1 en1_t2=2 en1_end=1
.param en2_start=1 en2_t1=1 en2_mid=1 en2_t2=2 en2_end=1
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/harness_ground.sp
.include $ROOT/benches/probes.sp
.include $ROOT/benches/stack_currents.sp
.include $ROOT/benches/losses.sp

.control
set num_threads=1

tran 2p 40n 0 2p
write pa.raw
.endc
.end
