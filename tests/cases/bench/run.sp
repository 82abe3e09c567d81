* post end-to-end deck with known figures
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells.spice

* supplies, 120 mW into Rpa and Rdc (1 mW of it in Rpa) and 60 mW into Rdd
Vpa vpa_src 0 DC 1.2
Lpa vpa_src vddpa 0.5n
Rpa vddpa dc_load 0.1
Rdc dc_load 0 11.9
Vdd vdd_src 0 DC 1.2
Ldd vdd_src vddd 1n
Rdd vddd 0 24

* VDDPA decoupling with its damper, which passes no DC
Xdpa vddpa 0 cap_cmim w=10u l=10u
Xdpa_d vddpa dpa_r cap_cmim w=10u l=10u
Rdamp dpa_r 0 1

* output, 1 V peak into 50 ohm through two 100 ohm straps, 5 mW in each
Vrf rf_src 0 SIN(0 2 2.45g)
Rout1 rf_src rfout 100
Rout2 rf_src rfout 100
Rload rfout 0 50

* sections on their straps
Rpa1 vddpa vddpa_1 0.03
Rpa2 vddpa vddpa_2 0.03
X1 vddpa_1 probe_section offset_a=0.6 swing_a=0.5 swing_b=0.25 vd_a=0.1 vd_b=0.2
X2 vddpa_2 probe_section offset_a=0.55 swing_a=0.3 swing_b=0.45 vd_a=0.05 vd_b=0.25

.control
set num_threads=1
save all
save @n.x1.xst_a.xc0.nsg13_hv_nmos[ids] @n.x1.xst_a.xc1.nsg13_hv_nmos[ids]
save @n.x1.xst_b.xc0.nsg13_hv_nmos[ids] @n.x1.xst_b.xc1.nsg13_hv_nmos[ids]
save @n.x2.xst_a.xc0.nsg13_hv_nmos[ids] @n.x2.xst_a.xc1.nsg13_hv_nmos[ids]
save @n.x2.xst_b.xc0.nsg13_hv_nmos[ids] @n.x2.xst_b.xc1.nsg13_hv_nmos[ids]
save @rpa[p] @rpa1[p] @rpa2[p] @rpa1[i] @rpa2[i] @rout1[p] @rout2[p]
save @r.xdpa.r1[p] @r.xdpa_d.r1[p] @r.xdpa_d.r1[i]
save @r.x1.xfeed_a.rs[p] @r.x1.xfeed_a.rp[p] @r.x1.xfeed_b.rs[p] @r.x1.xfeed_b.rp[p]
save @r.x2.xfeed_a.rs[p] @r.x2.xfeed_a.rp[p] @r.x2.xfeed_b.rs[p] @r.x2.xfeed_b.rp[p]
save @r.x1.xser_l.rs[p] @r.x1.xser_l.rp[p] @r.x1.xblock.r1[p] @r.x1.xser_c.r1[p]
save @r.x1.xtrim_a.r1[p] @r.x1.xtrim_b.r1[p] @r.x1.xdec.r1[p]
save @r.x2.xser_l.rs[p] @r.x2.xser_l.rp[p] @r.x2.xblock.r1[p] @r.x2.xser_c.r1[p]
save @r.x2.xtrim_a.r1[p] @r.x2.xtrim_b.r1[p] @r.x2.xdec.r1[p]
tran 2p 40n 0 2p
write pa.raw
set filetype=ascii
write pa_ascii.raw
.endc
.end
