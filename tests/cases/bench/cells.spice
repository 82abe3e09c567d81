* stand-in section with forced drain waveforms

* stand-in stage: two cascodes on a fixed drain bias, whose source also reads their current
.subckt probe_stage vd=0.1
Vsense d 0 {vd}
Vgate g 0 1.2
Xc0 d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
Xc1 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
.ends probe_stage

.subckt probe_section vddpa offset_a=0.6 swing_a=0.5 swing_b=0.25 vd_a=0.1 vd_b=0.2
Rtop vddpa vsec 1k
Rbottom vsec 0 5k
Va drain_a 0 SIN({offset_a} {swing_a} 2.45g)
Vb drain_b 0 SIN(0.6 {swing_b} 2.45g 0 0 180)

* lv across drain_a, lv reversed across drain_b, hv from vsec to drain_b
XMa drain_a 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMb 0 0 drain_b 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMc vsec 0 drain_b 0 sg13_hv_nmos w=1u l=0.45u ng=1

Xst_a probe_stage vd={vd_a}
Xst_b probe_stage vd={vd_b}
.ends probe_section
