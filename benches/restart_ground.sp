kiebal restart bench, VSS through its down-bonds: both sections on, drive parked low for 20 ns and restarted
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

* park on a falling edge of the P leg (1 ns + 71.5 periods), restart on a rising one (120 periods)
.param ripple=0 tdrive=1n tpark=30.18367n trestart=49.97959n thigh=1 thigh_end=2
.param en1_start=1 en1_t1=1 en1_mid=1 en1_t2=2 en1_end=1
.param en2_start=1 en2_t1=1 en2_mid=1 en2_t2=2 en2_end=1
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/harness_ground.sp
.include $ROOT/benches/probes.sp

.control
set num_threads=1
tran 2p 90n 0 2p
write restart.raw
.endc
.end
