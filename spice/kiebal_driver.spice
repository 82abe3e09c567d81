* kiebal_driver: RF pre-driver, gate = rfin OR hold

.subckt kiebal_driver rfin hold gate vddd vss

* nor of rfin and hold
* 112 um pull-down and 240 um RF PMOS put about 0.54 pF on rfin (Cgg 1.65 and 1.47 fF/um at slow,
* tables/mos_summary.csv), and each 50 ohm pin carries two drivers. The RF PMOS grew with the
* hold pull-down's load on nor_out, which otherwise delays the falling gate edge. With 120/200 um
* and the old inverter the duty cycle went to 65 % at slow and the pa bench lost 5.7 points of
* drain efficiency (doc/notes/driver-duty-hold.md).
* 4 um fingers keep each drawn Metal2 strip of the pull-down near 0.5 mA.
Xnor_n nor_out rfin vss vss sg13_lv_nmos w=112u l=0.13u ng=28
Xnor_p nor_out rfin mid vddd sg13_lv_pmos w=240u l=0.13u ng=60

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
* The load is about 7 pF while the clamp conducts (1.2 pF switch gate, 6 pF bootstrap cap), so
* by tables/inverter_delay.csv (64 um gives 128 ps edges on 1.8 pF at slow) 60 ps edges would
* need near 500 um. 540/800 um gives 111/71 ps edges at slow on the extracted cell. Against
* 450/900 um its lower threshold brings the falling gate edge forward, which keeps the duty cycle
* at 56 % at slow with the hold pull-down on nor_out (driver bench, slow).
* The NMOS is held off and leaks 2.2 nA/um at fast (tables/mos_summary.csv), about 1.2 uA.
* 3.6 um NMOS fingers keep each drawn Metal2 strip under 0.6 mA.
Xout_n gate nor_out vss vss sg13_lv_nmos w=540u l=0.13u ng=150
Xout_p gate nor_out vddd vddd sg13_lv_pmos w=800u l=0.13u ng=160
.ends kiebal_driver
