* kiebal_driver's devices at the sizes its layout was first drawn for (spice/kiebal_driver.spice of
* December 2026), whose floorplan test_layout_driver.py holds

.subckt kiebal_driver rfin hold gate vddd vss
Xnor_n nor_out rfin vss vss sg13_lv_nmos w=112u l=0.13u ng=28
Xnor_p nor_out rfin mid vddd sg13_lv_pmos w=240u l=0.13u ng=60
Xhold_n nor_out hold vss vss sg13_lv_nmos w=320u l=0.13u ng=80
Xrun_p mid hold vddd vddd sg13_lv_pmos w=900u l=0.2u ng=90
Xout_n gate nor_out vss vss sg13_lv_nmos w=540u l=0.13u ng=150
Xout_p gate nor_out vddd vddd sg13_lv_pmos w=800u l=0.13u ng=160
.ends kiebal_driver
