* kiebal_driver: RF pre-driver, gate = rfin OR hold

.subckt kiebal_driver rfin hold gate vddd vss

* nor of rfin and hold
* 112 um pull-down and 200 um RF PMOS put about 0.5 pF on rfin (Cgg 1.70 and 1.50 fF/um at tt,
* tables/mos_summary.csv), and each 50 ohm pin carries two drivers. The RF PMOS sets the falling
* gate edge against the hold pull-down's drain on nor_out; too weak, and the duty cycle went to
* 65 % at slow and pa lost 5.7 points of drain efficiency (doc/notes/driver-duty-hold.md). 200 um
* keeps the duty cycle of the 240 um it replaced, on the smaller inverter (doc/notes/driver-power.md).
* 4 um fingers keep each drawn Metal2 strip of the pull-down near 0.5 mA.
Xnor_n nor_out rfin vss vss sg13_lv_nmos w=112u l=0.13u ng=28
Xnor_p nor_out rfin mid vddd sg13_lv_pmos w=200u l=0.13u ng=50

* hold pull-down
* While held, every falling rfin edge couples about 0.1 pF of NOR overlap into nor_out. With 2 um
* here nor_out went 52 mV below ground (driver bench, fast), which put VDDD plus the dip across
* the output PMOS gate, 1.365 V in shutdown. 320 um (2.2 ohm at fast, 699 ohm um in
* tables/mos_summary.csv) holds the dip near 6 mV. Its drain adds about 1.5 ps of delay at
* slow for every 100 um (driver bench).
Xhold_n nor_out hold vss vss sg13_lv_nmos w=320u l=0.13u ng=80

* run PMOS
* Its gate never switches, so it is wide and sits at the supply end, where it keeps mid charged.
* 900 um at L = 0.2 um is 3.6 ohm at slow (3280 ohm um, tables/mos_summary.csv). Against 640 um it
* takes 7 ps off the falling gate edge and 2 ps off the mean delay (driver bench, slow, on the drawn wiring).
* L = 0.2 um because it leaks 0.82 nA/um at fast against 3.48 nA/um at L = 0.13 um
* (tables/mos_summary.csv) while held.
* 10 um fingers, since its gate resistance does not matter.
Xrun_p mid hold vddd vddd sg13_lv_pmos w=900u l=0.2u ng=90

* output inverter
* The stage gate pin draws 7.7 pC a cycle at tt (6.4 pF: the switch gate and the 6 pF bootstrap
* capacitor, whose far plate the cascode's Cgs drags down), 22.4 mW of the driver's VDDD power, so
* only the inverter's own drain (Cdd 0.60 and 0.52 fF/um, tables/mos_summary.csv) and the 1.67 pF
* it puts on nor_out can be cut. Shoot-through is 0.3 % of its charge. 450/600 um gives 131/77 ps
* edges at slow and takes 2.5 mW less than 540/800 um did (driver bench); a lighter nor_out speeds
* up the NOR by more than the slower edge costs. Narrower still costs Pout: 0.6 times every width
* lost 0.44 dB in pa at tt for 18 mW of VDDD (doc/notes/driver-power.md).
* The NMOS is held off and leaks 2.2 nA/um at fast (tables/mos_summary.csv), about 1 uA.
* 3.6 um NMOS fingers keep each drawn Metal2 strip under 0.6 mA.
Xout_n gate nor_out vss vss sg13_lv_nmos w=450u l=0.13u ng=125
Xout_p gate nor_out vddd vddd sg13_lv_pmos w=600u l=0.13u ng=120
.ends kiebal_driver
