* kiebal_driver: RF pre-driver, gate = rfin OR hold

.subckt kiebal_driver rfin hold gate vddd vss

* nor of rfin and hold
* 80 um pull-down and 280 um RF PMOS put about 0.55 pF on rfin (Cgg 1.65 and 1.47 fF/um at slow,
* tables/mos_summary.csv), and each 50 ohm pin carries two drivers. Larger NORs slow the pin
* edge more than they speed the NOR (driver bench, slow).
Xnor_n nor_out rfin_i vss vss sg13_lv_nmos w=80u l=0.13u ng=20
Xnor_p nor_out rfin_i mid vddd sg13_lv_pmos w=280u l=0.13u ng=70
* hold pull-down only keeps nor_out low while held
Xhold_n nor_out hold vss vss sg13_lv_nmos w=2u l=0.13u

* run PMOS
* Its gate never switches, so it is wide and sits at the supply end, where it keeps mid charged.
* 640 um at L = 0.2 um is 5 ohm at slow (3280 ohm um, tables/mos_summary.csv). Anything weaker
* (450 um at L = 0.2 um) left the gate short of 10 % of VDDD on its fall at slow. 450 um at
* L = 0.13 um does as well and halves the hold load, but leaks 0.5 uA more held at fast.
Xrun_p mid hold vddd vddd sg13_lv_pmos w=640u l=0.2u ng=160

* output inverter
* The load is about 7 pF while the clamp conducts (1.2 pF switch gate, 6 pF bootstrap cap), so
* by tables/inverter_delay.csv (64 um gives 128 ps edges on 1.8 pF at slow) a 60 ps edge would
* need near 500 um. 400/1100 um is where the edges stop improving, because the NOR output edge
* is then the limit. The PMOS is 2.75x because the rising gate edge was the slower one.
* The NMOS is held off and leaks 2.2 nA/um at fast (tables/mos_summary.csv), about 0.9 uA.
Xout_n gate_i nor_out vss vss sg13_lv_nmos w=400u l=0.13u ng=80
Xout_p gate_i nor_out vddd vddd sg13_lv_pmos w=1100u l=0.13u ng=275

* estimated wire loads until drawn
Rw_in rfin rfin_i 1
Rw_gate gate_i gate 0.2
Xw_in rfin_i vss cparasitic c=15f
Xw_mid mid vss cparasitic c=10f
Xw_nor nor_out vss cparasitic c=20f
Xw_gate gate_i vss cparasitic c=40f
.ends kiebal_driver
