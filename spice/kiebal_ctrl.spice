* kiebal_ctrl: section enable buffer, VSEC sense, hold gate and VSEC bleeder

.subckt kiebal_ctrl en vsec on hold vddd vss

* enable buffer
* 4 um: 76 ps into a fanout-4 load (76 fF) at slow, tables/inverter_delay.csv.
* enb carries the on stage and the bleeder gate, about 70 fF.
Xenb_n enb en vss vss sg13_lv_nmos w=4u l=0.13u
Xenb_p enb en vddd vddd sg13_lv_pmos w=8u l=0.13u
* 4 um: on carries the hold gate and the header's level shifter, about 50 fF
* (Cgg 1.5 to 1.75 fF/um, tables/mos_summary.csv)
Xon_n on enb vss vss sg13_lv_nmos w=4u l=0.13u
Xon_p on enb vddd vddd sg13_lv_pmos w=8u l=0.13u

* vsec sense
* The trip follows the NMOS threshold, 0.25 V at fast to 0.46 V at slow in DC, as the drain
* junctions' forward voltage does. A diode-stacked pull-up tracked better in DC but took
* microseconds to trip at -40 C.
* 4 um against 0.15/1 um: trip point, and a few uA of pull-up for a 2 to 3 ns edge at the trip
Xsense_p vsec_low vsec vddd vddd sg13_lv_pmos w=0.15u l=1u
Xsense_n vsec_low vsec vss vss sg13_lv_nmos w=4u l=0.13u
* 2 um: when en rises, hold falls through the conducting hold_p2 channel, whose 6 fF of gate
* pulls vsec_high down. At 0.5 um it dipped 66 mV below ground, which is Vds over 1.32 V at fast.
Xhigh_n vsec_high vsec_low vss vss sg13_lv_nmos w=2u l=0.13u
Xhigh_p vsec_high vsec_low vddd vddd sg13_lv_pmos w=4u l=0.13u

* hold, NOR of on and vsec_high
* 16 um on the on input: 4 um takes 76 ps into 76 fF at slow (tables/inverter_delay.csv).
* Hold falls in 0.24 ns into 0.5 pF and 0.53 ns into 3.2 pF at slow, which covers the drivers'
* RUN PMOS gates if they grow past 0.5 pF.
Xhold_n1 hold_i on vss vss sg13_lv_nmos w=16u l=0.13u ng=2
* 2 um: vsec_high pulls hold low only if vsec comes back with en still low, which is not timed
Xhold_n2 hold_i vsec_high vss vss sg13_lv_nmos w=2u l=0.13u
* 4 um each: the rise follows the slow vsec fall, so it needs no speed
Xhold_p1 hold_mid on vddd vddd sg13_lv_pmos w=4u l=0.13u
Xhold_p2 hold_i vsec_high hold_mid vddd sg13_lv_pmos w=4u l=0.13u

* bleeder
* 200 pF from 1.2 V to 0.4 V in under 100 ns needs at most 450 ohm. The rppd of 0.67 square
* (about 190 ohm, more at wcs) carries most of the drop, which keeps the peak near 6 mA.
Xbleed_r vsec bleed_mid vss rppd w=12u l=8u b=0
* 24 um: 29 ohm (707 ohm um) and 7.4 mA Idsat at slow, above the 6 mA peak (tables/mos_summary.csv)
Xbleed_n bleed_mid enb vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* estimated wire loads until drawn
Xw_enb enb vss cparasitic c=8f
Xw_on on vss cparasitic c=10f
Xw_low vsec_low vss cparasitic c=2f
Xw_high vsec_high vss cparasitic c=3f
Xw_hold hold_i vss cparasitic c=10f
Xw_vsec vsec vss cparasitic c=15f
* hold runs to both drivers of the section
Rw_hold hold_i hold 20
.ends kiebal_ctrl
