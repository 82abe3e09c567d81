* stand-in top level, two sections with the section node names

.subckt kiebal_top rfin_p rfin_n en1 en2 rfout vddpa vddd vss
X1 vddpa vss probe_section
X2 vddpa vss probe_section
.ends kiebal_top

* stand-in stage, two cascodes from the drain to vsec. Both stages hang on drain_b, so they
* see no stress that XMc does not.
.subckt probe_stage drain vsec vss
XMc0 drain vsec vsec vss sg13_hv_nmos w=1u l=0.45u ng=1
XMc1 drain vsec vsec vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends probe_stage

.subckt probe_section vddpa vss
Rtop vddpa vsec 1k
Rbottom vsec vss 5k
Va drain_a vss SIN(0.6 0.5 2.45g)
Vb drain_b vss SIN(0.6 0.25 2.45g 0 0 180)
Rga gate_a vss 1k
Rgb gate_b vss 1k

* lv across drain_a, lv reversed across drain_b, hv from vsec to drain_b
XMa drain_a vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb vss vss drain_b vss sg13_lv_nmos w=1u l=0.13u ng=1
XMc vsec vss drain_b vss sg13_hv_nmos w=1u l=0.45u ng=1
Xst_a drain_b vsec vss probe_stage
Xst_b drain_b vsec vss probe_stage
.ends probe_section
