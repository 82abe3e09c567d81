* post end-to-end deck with known figures
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include cells.spice

* supplies, 120 mW into Rpa and 60 mW into Rdd
Vpa vpa_src 0 DC 1.2
Lpa vpa_src vddpa 0.5n
Rpa vddpa 0 12
Vdd vdd_src 0 DC 1.2
Ldd vdd_src vddd 1n
Rdd vddd 0 24

* output, 1 V peak into 50 ohm
Vrf rf_src 0 SIN(0 2 2.45g)
Rsource rf_src rfout 50
Rload rfout 0 50

* sections
X1 vddpa probe_section offset_a=0.6 swing_a=0.5 swing_b=0.25 vd_a=0.1 vd_b=0.2
X2 vddpa probe_section offset_a=0.55 swing_a=0.3 swing_b=0.45 vd_a=0.05 vd_b=0.25

.control
set num_threads=1
save all
save @n.x1.xst_a.xc0.nsg13_hv_nmos[ids] @n.x1.xst_a.xc1.nsg13_hv_nmos[ids]
save @n.x1.xst_b.xc0.nsg13_hv_nmos[ids] @n.x1.xst_b.xc1.nsg13_hv_nmos[ids]
save @n.x2.xst_a.xc0.nsg13_hv_nmos[ids] @n.x2.xst_a.xc1.nsg13_hv_nmos[ids]
save @n.x2.xst_b.xc0.nsg13_hv_nmos[ids] @n.x2.xst_b.xc1.nsg13_hv_nmos[ids]
tran 2p 40n 0 2p
write pa.raw
set filetype=ascii
write pa_ascii.raw
.endc
.end
