* kiebal_ctrl: section enable buffer, VSEC sense, hold gate, VSEC bleeder and damper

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
* 8 um against 0.4/1 um: the 4 um against 0.15/1 um pair took 2.8 ns from the trip to hold
* in the step bench at fast, and the running section pulled VSEC to -0.08 V meanwhile
* (doc/notes/header-step-fast.md). Twice the devices keep the trip, and the wider pull-up
* raises it by 15 mV and speeds the node further.
Xsense_p vsec_low vsec vddd vddd sg13_lv_pmos w=0.4u l=1u
Xsense_n vsec_low vsec vss vss sg13_lv_nmos w=8u l=0.13u
* When en moves, hold swings through the conducting hold_p2 channel, whose gate couples into
* vsec_high. A 2/4 um inverter held it within 66 mV of the rails with 4 um hold PMOS, but with
* 40 um it went 0.2 V past them (ctrl bench, fast), so vsec_high now comes from a 10/20 um
* inverter behind two small ones that keep the weak sense node lightly loaded.
* The first one is skewed low (4/0.3 um) so that it switches before the slow sense node is
* halfway up.
Xbuf1_n vsec_mid vsec_low vss vss sg13_lv_nmos w=4u l=0.13u
Xbuf1_p vsec_mid vsec_low vddd vddd sg13_lv_pmos w=0.3u l=0.13u
Xbuf2_n vsec_low_b vsec_mid vss vss sg13_lv_nmos w=3u l=0.13u
Xbuf2_p vsec_low_b vsec_mid vddd vddd sg13_lv_pmos w=6u l=0.13u
Xhigh_n vsec_high vsec_low_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xhigh_p vsec_high vsec_low_b vddd vddd sg13_lv_pmos w=20u l=0.13u ng=4

* release delay
* The drivers are released about 4 ns after on rises, when the header has begun to conduct.
* Released at once, the stages switched on a VSEC near 0 V that no header current held up, and
* the running section pulled this section's VSEC to -0.11 V through the balun, which put 1.37 V
* across the header (step bench, fast, doc/notes/ctrl-hold-rise.md).
* 85 squares of rhigh (about 116 kohm at 1360 ohm/sq) into about 50 fF of gate
Xdly_r on on_rc vss rhigh w=0.5u l=42.5u b=0
Xdly_c vss on_rc vss vss sg13_lv_nmos w=4u l=1u
Xdly1_n on_rc_b on_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xdly1_p on_rc_b on_rc vddd vddd sg13_lv_pmos w=1u l=0.13u
Xdly2_n on_late on_rc_b vss vss sg13_lv_nmos w=4u l=0.13u
Xdly2_p on_late on_rc_b vddd vddd sg13_lv_pmos w=8u l=0.13u

* hold, NOR of on_late and vsec_high
* 16 um on the on input: 4 um takes 76 ps into 76 fF at slow (tables/inverter_delay.csv).
* Hold falls in 0.24 ns into 0.5 pF and 0.53 ns into 3.2 pF at slow, which covers the drivers'
* RUN PMOS gates if they grow past 0.5 pF.
Xhold_n1 hold_i on_late vss vss sg13_lv_nmos w=16u l=0.13u ng=2
* 2 um: vsec_high pulls hold low only if vsec comes back with en still low, which is not timed
Xhold_n2 hold_i vsec_high vss vss sg13_lv_nmos w=2u l=0.13u
* 40 um each: hold must rise within about 1 ns of the trip into the two drivers' 5.5 pF (run PMOS
* and hold pull-down, 2.44 and 1.7 fF/um, tables/mos_summary.csv). With 4 um
* it took 8 ns, and all that time the running section pulled this section's drains and VSEC
* below ground through the balun (step bench, fast, doc/notes/ctrl-hold-rise.md).
* 2 x 2327/40 ohm at slow (tables/mos_summary.csv) on 5.5 pF is about 0.6 ns.
Xhold_p1 hold_mid on_late vddd vddd sg13_lv_pmos w=40u l=0.13u ng=4
Xhold_p2 hold_i vsec_high hold_mid vddd sg13_lv_pmos w=40u l=0.13u ng=4
* Holds the stack node low while on_late is high. Left floating with both PMOS off, it was
* kicked 0.18 V above VDDD by on_late through hold_p1 (1.318 V across hold_p2, ctrl bench, slow).
Xhold_mid_n hold_mid on_late vss vss sg13_lv_nmos w=1u l=0.13u

* bleeder
* 200 pF from 1.2 V to 0.4 V in under 100 ns needs at most 450 ohm. The rppd of 0.67 square
* (about 190 ohm, more at wcs) carries most of the drop, which keeps the peak near 6 mA.
Xbleed_r vsec bleed_mid vss rppd w=12u l=8u b=0
* 24 um: 29 ohm (707 ohm um) and 7.4 mA Idsat at slow, above the 6 mA peak (tables/mos_summary.csv)
Xbleed_n bleed_mid enb vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* vsec damper, on while vsec is below the trip and en is low, or en is high and the trip is recent
* Through the turn-off the section's own switching draws 40 to 60 mA from VSEC through the feed
* coils. At 1.26 V and -40 C hold rose only after VSEC had passed 0 V, the coils drove it on to
* -0.09 V, and the header held VDDPA plus the dip (step bench, doc/notes/ctrl-turnoff-cold.md).
* The damper closes on VSEC two gates after vsec_low_b, ahead of hold and its 5.5 pF, and takes
* the coils' current once they are shorted. 800 um is 0.83 to 0.88 ohm (666 to 707 ohm um,
* tables/mos_summary.csv), under the 1.1 ohm, half of sqrt(L/C) for 1 nH of coils on 200 pF,
* that damps that tank critically, so the tank is overdamped.
Xdamp vsec damp_g vss vss sg13_lv_nmos w=800u l=0.13u ng=80
* The gate takes vsec_low_b and not vsec_high, which drives the hold NOR's PMOS and is kicked by
* its channel when hold moves. damp_en sits at the bottom of the stack and is high before
* vsec_low_b rises, so the inner node is already at ground.
Xdn_n1 dnand_s damp_en vss vss sg13_lv_nmos w=2u l=0.13u
Xdn_n2 damp_b vsec_low_b dnand_s vss sg13_lv_nmos w=2u l=0.13u
Xdn_p1 damp_b damp_en vddd vddd sg13_lv_pmos w=2u l=0.13u
Xdn_p2 damp_b vsec_low_b vddd vddd sg13_lv_pmos w=2u l=0.13u
* Holds the inner node at VDDD while damp_en is low, so that it never floats: floating, it is
* pushed below ground by the lower NMOS's channel as damp_en falls, and the upper NMOS then holds
* VDDD plus the dip (doc/notes/ctrl-damper-nand.md). 2 um, about 1 kohm (2019 to 2327 ohm um,
* tables/mos_summary.csv) on a few fF of junctions.
Xdn_p3 dnand_s damp_en vddd vddd sg13_lv_pmos w=2u l=0.13u

* damper enable, NAND of on and trip_old
* The damper stays enabled for 2.3 to 4.2 ns after the trip even when EN is back high (ctrl
* bench, fast to slow), because an EN that returns as VSEC reaches the trip finds the coils still
* drawing current, and they would ring VSEC below ground (EN2 low for 12 ns, 1.26 V and -40 C).
* After a long off trip_old is high, and the damper lets go 0.4 to 0.6 ns after EN rises, before
* the header conducts (ctrl bench at 1.26 V and -40 C, fast to slow).
* 50 squares of rhigh (about 68 kohm) into about 45 fF, against the 85 squares of the release
* delay, which give 3.9 to 7.7 ns (doc/notes/ctrl-hold-rise.md)
Xtr_r vsec_low_b trip_rc vss rhigh w=0.5u l=25u b=0
Xtr_c vss trip_rc vss vss sg13_lv_nmos w=4u l=1u
Xtr1_n trip_rc_b trip_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
Xtr1_p trip_rc_b trip_rc vddd vddd sg13_lv_pmos w=1u l=0.13u
* L = 0.5 um: trip_old drives the bottom of the NAND below, and its slow edge pushes the inner
* node little past VDDD as the PMOS there turns off
Xtr2_n trip_old trip_rc_b vss vss sg13_lv_nmos w=0.5u l=0.5u
Xtr2_p trip_old trip_rc_b vddd vddd sg13_lv_pmos w=1u l=0.5u
* The PMOS on the inner node holds it at VDDD while trip_old is low. on, whose edge is fast,
* moves at the top, where it couples into the inner node only through the upper NMOS's overlap.
Xde_n1 de_s trip_old vss vss sg13_lv_nmos w=2u l=0.13u
Xde_n2 damp_en on de_s vss sg13_lv_nmos w=2u l=0.13u
Xde_p2 damp_en trip_old vddd vddd sg13_lv_pmos w=2u l=0.13u
Xde_p3 de_s trip_old vddd vddd sg13_lv_pmos w=2u l=0.13u
* When on rises at a rejoin, the channel charge of the PMOS on it and the upper NMOS's overlap
* lift damp_en, which drives the damper NAND's lower gate, before the stack pulls it down.
* 0.5 um, which only has to raise damp_en well before a trip, and a 2/1 um MOS gate of about
* 20 fF (1.65 to 1.75 fF/um at L = 0.13 um, tables/mos_summary.csv, scaled to 1 um) keep it
* within 21 mV of VDDD (ctrl bench at 1.26 V and -40 C, slow).
Xde_p1 damp_en on vddd vddd sg13_lv_pmos w=0.5u l=0.13u
Xde_c vss damp_en vss vss sg13_lv_nmos w=2u l=1u

* 10/20 um into the damper's 1.4 pF gate (1.65 to 1.75 fF/um, tables/mos_summary.csv)
Xdi_n damp_g damp_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2
Xdi_p damp_g damp_b vddd vddd sg13_lv_pmos w=20u l=0.13u ng=4

* estimated wire loads until drawn
Xw_enb enb vss cparasitic c=8f
Xw_on on vss cparasitic c=10f
Xw_late on_late vss cparasitic c=10f
Xw_low vsec_low vss cparasitic c=2f
Xw_mid vsec_mid vss cparasitic c=2f
Xw_low_b vsec_low_b vss cparasitic c=3f
Xw_high vsec_high vss cparasitic c=5f
Xw_hold hold_i vss cparasitic c=10f
Xw_vsec vsec vss cparasitic c=15f
Xw_damp_b damp_b vss cparasitic c=3f
Xw_damp_g damp_g vss cparasitic c=10f
Xw_damp_en damp_en vss cparasitic c=3f
Xw_trip trip_old vss cparasitic c=2f
* hold runs to both drivers of the section
Rw_hold hold_i hold 20
.ends kiebal_ctrl
