* kiebal differential drive and enables, on the board ground
* The deck sets the params tdrive, tpark, trestart, thigh, thigh_end, en1_* and en2_*.

.param period={1/2.45e9}

* differential drive, 0 to VDDD through 50 ohm with 20 ps edges
* The window parks both legs low from tpark to trestart. tpark sits on a falling edge of the
* P leg and trestart on a rising one, so no leg makes a short pulse.
Vclkp clkp 0 pulse(0 1 {tdrive} 20p 20p {period/2-20p} {period})
Vclkn clkn 0 pulse(0 1 {tdrive+period/2} 20p 20p {period/2-20p} {period})
Vwin win 0 pwl(0 1 {tpark} 1 {tpark+20p} 0 {trestart} 0 {trestart+20p} 1)
* thigh to thigh_end holds the P leg high instead, for the drive-stop record
Vhigh high 0 pwl(0 0 {thigh} 0 {thigh+20p} 1 {thigh_end} 1 {thigh_end+20p} 0)
Brfp rfp_src 0 V = {vddd} * min(1, v(clkp) * v(win) + v(high))
Brfn rfn_src 0 V = {vddd} * v(clkn) * v(win)
Rrfp rfp_src rfin_p 50
Rrfn rfn_src rfin_n 50

* enables through 1 kohm with 100 ps edges
Ven1 en1_src 0 pwl(0 {en1_start*vddd} {en1_t1} {en1_start*vddd} {en1_t1+100p} {en1_mid*vddd} {en1_t2} {en1_mid*vddd} {en1_t2+100p} {en1_end*vddd})
Ren1 en1_src en1 1k
Ven2 en2_src 0 pwl(0 {en2_start*vddd} {en2_t1} {en2_start*vddd} {en2_t1+100p} {en2_mid*vddd} {en2_t2} {en2_mid*vddd} {en2_t2+100p} {en2_end*vddd})
Ren2 en2_src en2 1k
