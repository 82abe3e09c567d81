* kiebal_section: one lattice balun with its two stages, drivers, header and control

.subckt kiebal_section rfin_p rfin_n en out vddpa vddd vss
+ la=3.5n lb=1.44n ls=5.29n cs_w=24u ctrim_a=0.15 ctrim_b=0.15

* control and header
Xctrl en vsec on hold vddd vss kiebal_ctrl
Xhdr vddpa vsec hgate hcond hstrong vss kiebal_header
Xhdrv on hgate hcond hstrong vddpa vddd vss kiebal_header_drive

* drivers
Xdrv_a rfin_p hold gate_a vddd vss kiebal_driver
Xdrv_b rfin_n hold gate_b vddd vss kiebal_driver

* stages
Xst_a drain_a gate_a vddpa vss kiebal_stage
Xst_b drain_b gate_b vddpa vss kiebal_stage

* drain feeds and trims
* The balun's own shunt C at A and shunt L at B are merged into these. Each feed is set from
* its own drain's condition at 2.45 GHz with 1.45 pF of stage drain capacitance: B needs
* 1/(w lb) = 1/(w la) + 2/Z0 so that both drains see the same susceptance, and la was swept
* from 1.6 to 4.5 nH for the best drain efficiency at tt and slow (doc/notes/section-tuning.md).
Xfeed_a vsec drain_a kiebal_coil l={la}
Xfeed_b vsec drain_b kiebal_coil l={lb}
Xtrim_a drain_a vss cap_cmim w={sqrt(ctrim_a*1e-12/1.5e-15)*1e-6} l={sqrt(ctrim_a*1e-12/1.5e-15)*1e-6}
Xtrim_b drain_b vss cap_cmim w={sqrt(ctrim_b*1e-12/1.5e-15)*1e-6} l={sqrt(ctrim_b*1e-12/1.5e-15)*1e-6}

* balun, Z0 = 75 ohm at 2.45 GHz, so each drain sees Z0^2 / (2 N R_L) = 28 ohm with both sections on
* The series coil is 4.87 nH plus 0.42 nH that cancels its DC block.
Xser_l drain_a ser_mid kiebal_coil l={ls}
* 10 pF DC block, -6.5 ohm against the coil's 75 ohm, keeps the two sections apart at DC
Xblock ser_mid out cap_cmim w=82u l=82u
* 0.87 pF
Xser_c drain_b out cap_cmim w={cs_w} l={cs_w}

* vsec decoupling, 200 pF for the stages' 2f0 current
Xdec vsec vss cap_cmim w=365u l=365u
.ends kiebal_section
