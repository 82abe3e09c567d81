* kiebal supplies through their bond wires, the ripple source in series with VDDD
* The deck sets the param ripple.

Vpa vpa_src 0 {vdd}
Lpa vpa_src vpa_bond 0.5n
Rpa vpa_bond vddpa 0.1

Vdd vdd_src 0 DC {vddd} SIN({vddd} {ripple} 10meg 0 0 0)
Ldd vdd_src vdd_bond 1n
Rdd vdd_bond vddd 0.2
