* stand-in section with forced drain waveforms

* stand-in stage: two cascodes on a fixed drain bias, whose source also reads their current
.subckt probe_stage vd=0.1
Vsense d 0 {vd}
Vgate g 0 1.2
Xc0 d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
Xc1 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
.ends probe_stage

* stand-in coil, with the loss resistors' names of kiebal_coil
.subckt probe_coil a b l=1n rs=1 rp=1k
Ls a mid {l}
Rs mid b {rs}
Rp a b {rp}
.ends probe_coil

.subckt probe_section vddpa offset_a=0.6 swing_a=0.5 swing_b=0.25 vd_a=0.1 vd_b=0.2
Va drain_a 0 SIN({offset_a} {swing_a} 2.45g)
Vb drain_b 0 SIN(0.6 {swing_b} 2.45g 0 0 180)

* VSEC at 1 V: 1 kohm above, the two feed coils below, 0.1 mW in each
Rtop vddpa vsec 1k
Xfeed_a vsec 0 probe_coil rs=15k rp=30k
Xfeed_b vsec 0 probe_coil rs=15k rp=30k

* a series coil from drain A to drain B, and capacitors on VSEC, which pass no DC
Xser_l drain_a drain_b probe_coil rs=10k rp=10k
Xblock vsec 0 cap_cmim w=10u l=10u
Xser_c vsec 0 cap_cmim w=10u l=10u
Xtrim_a vsec 0 cap_cmim w=10u l=10u
Xtrim_b vsec 0 cap_cmim w=10u l=10u
Xdec vsec 0 cap_cmim w=10u l=10u

* lv across drain_a, lv reversed across drain_b, hv from vsec to drain_b
XMa drain_a 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMb 0 0 drain_b 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMc vsec 0 drain_b 0 sg13_hv_nmos w=1u l=0.45u ng=1

Xst_a probe_stage vd={vd_a}
Xst_b probe_stage vd={vd_b}
.ends probe_section
