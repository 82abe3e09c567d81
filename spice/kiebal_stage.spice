* kiebal_stage: lv switch under hv cascode

.subckt kiebal_stage drain gate cgate vss

* switch
* 700 um: Ron x W of 707 ohm um at ss, -40 C gives 1.0 ohm, under R_in/10 (tables/mos_summary.csv)
* 5 um fingers keep the gate poly short
Xsw mid gate_i vss vss sg13_lv_nmos w=700u l=0.13u ng=140

* cascode, twelve 250 um instances
* 3 mm carries 125 mA at Vgs 1.2 V and Vds 0.3 V at ss, -40 C (tables/mos_summary.csv), 1.3x the 95 mA peak
* The kit's hv model has a fixed 35 ohm gate resistance per instance, so one 3 mm device
* would put 35 ohm behind 6.6 pF of gate and slow the bootstrap; twelve instances bring it to 2.9 ohm.
Xc0 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc1 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc2 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc3 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc4 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc5 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc6 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc7 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc8 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc9 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc10 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc11 drain_i cgate_i mid vss sg13_hv_nmos w=250u l=0.45u ng=50

* estimated wire loads until drawn
* drain and source straps are wide top metal, the gate buses run along 140 fingers
Rrd drain drain_i 0.05
Rrg gate gate_i 0.3
Rrc cgate cgate_i 0.3
Xcd drain_i vss cparasitic c=60f
Xcm mid vss cparasitic c=40f
Xcg gate_i vss cparasitic c=40f
Xcc cgate_i vss cparasitic c=30f
.ends kiebal_stage
