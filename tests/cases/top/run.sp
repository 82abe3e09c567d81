* post test deck with the whole-circuit names
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include cells.spice

* supplies
Vpa vpa_src 0 DC 1.2
Lpa vpa_src vddpa 0.5n
Vdd vdd_src 0 DC 1.2
Ldd vdd_src vddd 1n

* drive, enables and load
Vrfp rfp_src 0 PULSE(0 1.2 0 20p 20p 184p 408p)
Rrfp rfp_src rfin_p 50
Vrfn rfn_src 0 PULSE(1.2 0 0 20p 20p 184p 408p)
Rrfn rfn_src rfin_n 50
Ven1 en1_src 0 DC 1.2
Ren1 en1_src en1 1k
Ven2 en2_src 0 DC 1.2
Ren2 en2_src en2 1k
Rload rfout 0 50

Xtop rfin_p rfin_n en1 en2 rfout vddpa vddd 0 kiebal_top

.control
set num_threads=1
tran 2p 40n
write pa.raw
.endc
.end
