* instance of an undefined subcircuit
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
X1 a b mystery_cell
.end
