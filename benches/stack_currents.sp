* Channel current of every cascode of kiebal_top, which the pa post sums into each stage's
* stack current. The post fails if a cascode of the netlist is missing here.
.save @n.xtop.x1.xst_a.xc0.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc1.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc2.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc3.nsg13_hv_nmos[ids]
.save @n.xtop.x1.xst_a.xc4.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc5.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc6.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc7.nsg13_hv_nmos[ids]
.save @n.xtop.x1.xst_a.xc8.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc9.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc10.nsg13_hv_nmos[ids] @n.xtop.x1.xst_a.xc11.nsg13_hv_nmos[ids]
.save @n.xtop.x1.xst_b.xc0.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc1.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc2.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc3.nsg13_hv_nmos[ids]
.save @n.xtop.x1.xst_b.xc4.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc5.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc6.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc7.nsg13_hv_nmos[ids]
.save @n.xtop.x1.xst_b.xc8.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc9.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc10.nsg13_hv_nmos[ids] @n.xtop.x1.xst_b.xc11.nsg13_hv_nmos[ids]
.save @n.xtop.x2.xst_a.xc0.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc1.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc2.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc3.nsg13_hv_nmos[ids]
.save @n.xtop.x2.xst_a.xc4.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc5.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc6.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc7.nsg13_hv_nmos[ids]
.save @n.xtop.x2.xst_a.xc8.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc9.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc10.nsg13_hv_nmos[ids] @n.xtop.x2.xst_a.xc11.nsg13_hv_nmos[ids]
.save @n.xtop.x2.xst_b.xc0.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc1.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc2.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc3.nsg13_hv_nmos[ids]
.save @n.xtop.x2.xst_b.xc4.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc5.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc6.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc7.nsg13_hv_nmos[ids]
.save @n.xtop.x2.xst_b.xc8.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc9.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc10.nsg13_hv_nmos[ids] @n.xtop.x2.xst_b.xc11.nsg13_hv_nmos[ids]
