* kiebal_top: two sections current-combined on RFOUT, with the supply decoupling

.subckt kiebal_top rfin_p rfin_n en1 en2 rfout vddpa vddd vss

* sections
X1 rfin_p rfin_n en1 out1 vddpa_1 vddd_1 vss kiebal_section
X2 rfin_p rfin_n en2 out2 vddpa_2 vddd_2 vss kiebal_section

* estimated interconnect, section to pin
* RFOUT runs about 300 um of top metal from each balun, the supplies about 200 um of wide straps
Rout1 out1 rfout 0.15
Rout2 out2 rfout 0.15
Xcout1 out1 vss cparasitic c=60f
Xcout2 out2 vss cparasitic c=60f
Rpa1 vddpa vddpa_1 0.03
Rpa2 vddpa vddpa_2 0.03
Rdd1 vddd vddd_1 0.1
Rdd2 vddd vddd_2 0.1
Xcin_p rfin_p vss cparasitic c=40f
Xcin_n rfin_n vss cparasitic c=40f

* vddpa decoupling
* The drive can park with about 150 mA in the 0.5 nH bond wire (restart bench, fast corner).
* 2 nF holds the undamped step to I sqrt(L/C) = 75 mV, and the second 2 nF behind
* sqrt(L/C) = 0.5 ohm brings the network's Q near 1, so the peak stays near 40 mV.
Xdpa vddpa vss cap_cmim w=1155u l=1155u
Xdpa_d vddpa dpa_r cap_cmim w=1155u l=1155u
Xrdpa dpa_r vss vss rsil w=40u l=2u b=0

* vddd decoupling
* The four drivers draw about 65 mA at fast (driver bench) and stop within one cycle when the
* drive parks. 1.5 nF on the 1 nH bond wire gives 53 mV undamped; the damper is about 0.86 ohm,
* near sqrt(L/C) = 0.82 ohm.
Xddd vddd vss cap_cmim w=1000u l=1000u
Xddd_d vddd ddd_r cap_cmim w=1000u l=1000u
Xrddd ddd_r vss vss rsil w=30u l=2.4u b=0
.ends kiebal_top
