* area reader case: two sections, one with its own trim and coil

.subckt top in out vdd vss
X1 in mid vdd vss section
X2 in out vdd vss section ctrim=0.6 lf = 2n
Xdec vdd vss cap_cmim w=100u l=200u ; trailing comment
Rwire mid out 0.1
.ends top

.subckt section in out vdd vss
+ lf=1.5n ctrim=0.15 cw={sqrt(ctrim*1e-12/1.5e-15)*1e-6}
Xst out in vdd vss kiebal_stage
Xfeed vdd out kiebal_coil l={lf}
Xtrim out vss cap_cmim w={cw} l={cw}
Xlogic in out vdd vss logic
Xw out vss cparasitic c=10f
.ends section

.subckt logic a y vdd vss
Xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Xp y a vdd vdd sg13_lv_pmos w=8u
+ l=0.13u
Xr y vss vss rppd w=2u l=10u b=0
.ends logic
