* kiebal whole-circuit harness with VSS on its own die node, returned through down-bonds
* As harness.sp, but only the circuit sits on vss_die. Drive, enables, supplies and load stay on
* the board ground (node 0). The deck may set nbond (default 6).
.include $ROOT/benches/drive.sp

* nbond down-bonds in parallel from the die ground to the paddle
* Each is a 25 um gold wire of about 0.9 mm, so 0.9 nH (about 1 nH/mm) and 45 mohm (50 mohm/mm).
* The wires are taken as uncoupled, which gives L/nbond. Closely spaced wires couple and give
* more, so a case with fewer wires also stands for a crowded nominal one.
.param nbond=6 lbond=0.9n rbond=0.045
Lbond vss_die vss_bond {lbond/nbond}
Rbond vss_bond 0 {rbond/nbond}

* the circuit on the die ground, its load on the board
Xtop rfin_p rfin_n en1 en2 rfout vddpa vddd vss_die kiebal_top
Rload rfout 0 50
.save v(vss_die)
