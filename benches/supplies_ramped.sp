* kiebal supplies ramped from zero through their bond wires
* The deck sets the params tpa_up and tdd_up (ramp starts) and tramp.

Vpa vpa_src 0 pwl(0 0 {tpa_up} 0 {tpa_up+tramp} {vdd})
Lpa vpa_src vpa_bond 0.5n
Rpa vpa_bond vddpa 0.1

Vdd vdd_src 0 pwl(0 0 {tdd_up} 0 {tdd_up+tramp} {vddd})
Ldd vdd_src vdd_bond 1n
Rdd vdd_bond vddd 0.2
