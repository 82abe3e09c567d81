* cell, extracted by a stand-in of the sign-off tool for this test
.subckt cell drain gate bias vss
X0 mid gate vss vss sg13_lv_nmos w=5u l=0.13u ad=1.0p as=2.0p pd=6u ps=8u pre_layout=0
X1 vss gate mid vss sg13_lv_nmos w=5u l=0.13u ad=3.0p as=1.0p pd=10u ps=6u pre_layout=0
X2 drain bias mid vss sg13_hv_nmos w=4u l=0.45u ad=1p as=1p pd=5u ps=5u pre_layout=0
X3 mid bias drain vss sg13_hv_nmos w=4u l=0.45u ad=1p as=1p pd=5u ps=5u pre_layout=0
X4 drain bias mid vss sg13_hv_nmos w=4u l=0.45u ad=1p as=3p pd=5u ps=9u pre_layout=0
X5 drain bias mid vss
+ sg13_hv_nmos w=4u l=0.45u ad=1p as=1p pd=5u ps=5u pre_layout=0
X6 gate bias cap_cmim w=10u l=10u
Cw0 gate vss 12.5f
Cw1 drain mid 3f
.ends
