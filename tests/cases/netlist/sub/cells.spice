* block with a nested leaf definition
.subckt kiebal_block supply out ground params: gain=1 width=1u

.subckt leaf d s L=0.45u
XM1 d bias s 0 sg13_hv_nmos w=1u l={L}
Rbias bias 0 10k
.ends leaf

XL1 supply mid leaf
XL2 mid out leaf L=0.5u
XSW mid gate ground ground sg13_lv_nmos
+ w={width} l=0.13u ng=4
Rgate gate 0 1k
XSHARED out ground shared_cell
.ends kiebal_block
