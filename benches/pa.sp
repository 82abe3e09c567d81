kiebal pa bench: both sections on, Pout, efficiency and device peaks
.include $ROOT/spice/kiebal_coil.spice
.include $ROOT/spice/kiebal_section.spice
.include $ROOT/spice/kiebal_top.spice

.param ripple=0 tdrive=1n tpark=1 trestart=2 thigh=1 thigh_end=2
.param en1_start=1 en1_t1=1 en1_mid=1 en1_t2=2 en1_end=1
.param en2_start=1 en2_t1=1 en2_mid=1 en2_t2=2 en2_end=1
.include $ROOT/benches/supplies.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/probes.sp

.control
set num_threads=1
* channel current of every cascode, for the stack current's basis
save @n.xtop.x1.xst_a.xc0.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc1.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc2.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc3.nsg13_hv_nmos[ids]
save @n.xtop.x1.xst_a.xc4.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc5.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc6.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc7.nsg13_hv_nmos[ids]
save @n.xtop.x1.xst_a.xc8.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc9.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc10.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc11.nsg13_hv_nmos[ids]
save @n.xtop.x1.xst_b.xc0.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc1.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc2.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc3.nsg13_hv_nmos[ids]
save @n.xtop.x1.xst_b.xc4.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc5.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc6.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc7.nsg13_hv_nmos[ids]
save @n.xtop.x1.xst_b.xc8.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc9.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc10.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc11.nsg13_hv_nmos[ids]
save @n.xtop.x2.xst_a.xc0.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc1.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc2.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc3.nsg13_hv_nmos[ids]
save @n.xtop.x2.xst_a.xc4.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc5.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc6.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc7.nsg13_hv_nmos[ids]
save @n.xtop.x2.xst_a.xc8.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc9.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc10.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc11.nsg13_hv_nmos[ids]
save @n.xtop.x2.xst_b.xc0.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc1.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc2.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc3.nsg13_hv_nmos[ids]
save @n.xtop.x2.xst_b.xc4.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc5.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc6.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc7.nsg13_hv_nmos[ids]
save @n.xtop.x2.xst_b.xc8.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc9.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc10.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc11.nsg13_hv_nmos[ids]

tran 2p 40n 0 2p
write pa.raw
.endc
.end
