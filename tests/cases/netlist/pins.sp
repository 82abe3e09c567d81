* kit device with three pins
XM1 d g s sg13_lv_nmos w=1u l=0.13u
.end
