kiebal drive-stop record: the P leg parked high for 10 ns and restarted, both sections on
* The design does not protect against this (the datasheet requires the drive to run or park
* low while a section is enabled). The run records the peak Vds and is kept outside CI.
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

* P leg held high from a rising edge (1 ns + 71 periods) for 25 periods
.param ripple=0 tdrive=1n tpark=29.97959n trestart=40.18367n thigh=29.97959n thigh_end=40.18367n
.param en1_start=1 en1_t1=1 en1_mid=1 en1_t2=2 en1_end=1
.param en2_start=1 en2_t1=1 en2_mid=1 en2_t2=2 en2_end=1
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/probes.sp

.control
set num_threads=1
tran 2p 70n 0 2p
write drive_stop.raw
.endc
.end
