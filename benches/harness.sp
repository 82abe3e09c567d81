* kiebal whole-circuit harness: drive, enables, circuit and load
* Each deck sets the params tdrive, tpark, trestart, thigh, thigh_end, en1_* and en2_* first, and
* includes its supplies (supplies.sp or supplies_ramped.sp).
.include $ROOT/benches/drive.sp

* the circuit and its 50 ohm load
Xtop rfin_p rfin_n en1 en2 rfout vddpa vddd 0 kiebal_top
Rload rfout 0 50
