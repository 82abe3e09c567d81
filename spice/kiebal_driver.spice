* kiebal_driver: RF pre-driver, gate = rfin OR hold

.subckt kiebal_driver rfin hold gate vddd vss

* nor of rfin and hold
* 40 um pull-down and 120 um RF PMOS load rfin with about 0.24 pF (Cgg 1.65 and 1.47 fF/um at slow,
* tables/mos_summary.csv). Two drivers share each 50 ohm pin, and a wider NOR slowed its own input
* edge more than it gained in drive (driver bench, slow).
Xnor_n nor_out rfin_i vss vss sg13_lv_nmos w=40u l=0.13u ng=10
Xnor_p nor_out rfin_i mid vddd sg13_lv_pmos w=120u l=0.13u ng=30
* hold pull-down only keeps nor_out low while held
Xhold_n nor_out hold vss vss sg13_lv_nmos w=2u l=0.13u

* run PMOS
* Its gate never switches, so it is wide and sits at the supply end, which keeps mid charged and
* lets the RF PMOS start every rising edge at full Vgs. 640 um at L = 0.2 um is 5 ohm at slow
* (3280 ohm um) and leaks 0.5 uA held at fast (0.82 nA/um), where L = 0.13 um would leak four times
* as much (tables/mos_summary.csv).
Xrun_p mid hold vddd vddd sg13_lv_pmos w=640u l=0.2u ng=160

* output inverter
* The load is about 4.5 pF (1.8 pF switch gate, 2.4 pF bootstrap cap, 0.3 pF clamp gate). The 64 um
* row on 1.8 pF takes 95 ps with 128 ps edges at slow (tables/inverter_delay.csv); 160 um with a
* 2x PMOS is where the delay through NOR and inverter bottoms out, and larger sizes only load the NOR.
Xout_n gate_i nor_out vss vss sg13_lv_nmos w=160u l=0.13u ng=40
Xout_p gate_i nor_out vddd vddd sg13_lv_pmos w=320u l=0.13u ng=80

* estimated wire loads until drawn
Rw_in rfin rfin_i 1
Rw_gate gate_i gate 0.2
Xw_in rfin_i vss cparasitic c=15f
Xw_mid mid vss cparasitic c=10f
Xw_nor nor_out vss cparasitic c=20f
Xw_gate gate_i vss cparasitic c=40f
.ends kiebal_driver
