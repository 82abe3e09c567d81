* netlist reader case covering the syntax that the benches use
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.LIB cornerMOShv.lib mos_tt
.param vdd=1.2 wsw={700u}
.include sub/cells.spice
.INCLUDE 'shared.spice'    ; tail comment

* top level
Vpa vpa_src 0 DC {vdd}   $ tail comment
Lbond vpa_src VDDPA 0.5n
XTOP vddpa RFOUT gnd  kiebal_block  gain = 2  width={wsw * 2}
+ label='a b c'
* a comment between continuation lines
+ extra=1
XM9 rfout en 0 0 sg13_lv_pmos w=1u l=0.13u   // slash comment
Xcap rfout 0 cap_cmim w=10u l=10u
Xres vddpa n1 0 rppd w=1u l=2u b=0

.control
XBAD a b undefined_cell
tran 1p 1n
.endc

.end
* ngspice 45 reads on past .end
XLATE late en 0 0 sg13_lv_nmos w=1u l=0.13u
