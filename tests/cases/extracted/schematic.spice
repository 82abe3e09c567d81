* small stage-like cell: one switch of two fingers and two identical cascodes of two fingers each

.subckt cell drain gate bias vss
Xsw mid gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xc0 drain bias mid vss sg13_hv_nmos w=8u l=0.45u ng=2
Xc1 drain bias mid vss sg13_hv_nmos w=8u l=0.45u ng=2
Xcap gate bias cap_cmim w=10u l=10u
.ends cell
