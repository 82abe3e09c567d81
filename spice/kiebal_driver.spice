* kiebal_driver: RF pre-driver, gate = rfin OR hold

.subckt kiebal_driver rfin hold gate vddd vss

* nor of rfin and hold
* 90 um pull-down and 220 um RF PMOS put about 0.47 pF on rfin (Cgg 1.65 and 1.47 fF/um at slow,
* tables/mos_summary.csv), and each 50 ohm pin carries two drivers. On the extracted cell a
* larger NOR slows the pin more than it speeds nor_out (driver bench, slow).
* 3.6 um fingers keep each drawn Metal2 strip of the pull-down near 0.5 mA.
Xnor_n nor_out rfin vss vss sg13_lv_nmos w=90u l=0.13u ng=25
Xnor_p nor_out rfin mid vddd sg13_lv_pmos w=220u l=0.13u ng=55
* hold pull-down only keeps nor_out low while held
Xhold_n nor_out hold vss vss sg13_lv_nmos w=2u l=0.13u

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
* need near 500 um. 450/900 um gives 99/77 ps edges at slow on the extracted cell. A wider PMOS
* loads nor_out more than it speeds the rising gate (driver bench, slow).
* The NMOS is held off and leaks 2.2 nA/um at fast (tables/mos_summary.csv), about 1 uA.
* 3.6 um NMOS fingers keep each drawn Metal2 strip under 0.6 mA.
Xout_n gate nor_out vss vss sg13_lv_nmos w=450u l=0.13u ng=125
Xout_p gate nor_out vddd vddd sg13_lv_pmos w=900u l=0.13u ng=180
.ends kiebal_driver
