* kiebal_section: two stages, their drivers and balun, header and control

.subckt kiebal_section rfin_p rfin_n en out vddpa vddd vss
+ la=2.6n lb=1.3n ls=4.87n cs_w=24u ctrim_a=0.1 ctrim_b=0.1 cboot_w=63u

* control and header
Xctrl en vsec on hold vddd vss kiebal_ctrl
Xhdr vddpa vsec on vddd vss kiebal_header

* drivers
Xdrv_a rfin_p hold gate_a vddd vss kiebal_driver
Xdrv_b rfin_n hold gate_b vddd vss kiebal_driver

* stages
Xst_a drain_a gate_a cgate_a vss kiebal_stage
Xst_b drain_b gate_b cgate_b vss kiebal_stage

* cascode gate bias, bootstrap and clamp
Xboot_a gate_a cgate_a cap_cmim w={cboot_w} l={cboot_w}
Xboot_b gate_b cgate_b cap_cmim w={cboot_w} l={cboot_w}
Xclamp_a cgate_a gate_a vddpa cgate_a sg13_lv_pmos w=200u l=0.13u ng=40
Xclamp_b cgate_b gate_b vddpa cgate_b sg13_lv_pmos w=200u l=0.13u ng=40
Xbias_a vddpa cgate_a vss rppd w=1u l=20u b=0
Xbias_b vddpa cgate_b vss rppd w=1u l=20u b=0

* drain feeds and trims
Xfeed_a vsec drain_a kiebal_coil l={la}
Xfeed_b vsec drain_b kiebal_coil l={lb}
Xtrim_a drain_a vss cap_cmim w={sqrt(ctrim_a*1e-12/1.5e-15)*1e-6} l={sqrt(ctrim_a*1e-12/1.5e-15)*1e-6}
Xtrim_b drain_b vss cap_cmim w={sqrt(ctrim_b*1e-12/1.5e-15)*1e-6} l={sqrt(ctrim_b*1e-12/1.5e-15)*1e-6}

* balun
Xser_l drain_a ser_mid kiebal_coil l={ls}
Xblock ser_mid out cap_cmim w=82u l=82u
Xser_c drain_b out cap_cmim w={cs_w} l={cs_w}

* vsec decoupling
Xdec vsec vss cap_cmim w=365u l=365u
.ends kiebal_section
