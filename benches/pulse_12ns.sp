kiebal enable pulse bench: EN2 low for 12 ns from 30 ns, both sections on around it
* EN2 comes back within a few ns of VSEC reaching the control cell's trip, while the section's
* coils still draw current.
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

.param ripple=0 tdrive=1n tpark=1 trestart=2 thigh=1 thigh_end=2
.param en1_start=1 en1_t1=1 en1_mid=1 en1_t2=2 en1_end=1
.param en2_start=1 en2_t1=30n en2_mid=0 en2_t2=42n en2_end=1
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/probes.sp

.control
set num_threads=1
tran 2p 80n 0 2p
write pulse.raw
.endc
.end
