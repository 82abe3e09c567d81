* kiebal_header_drive: level shifter, replica loads and the fast and slow gate paths of the header

.subckt kiebal_header_drive on gate cond strong vddpa vddd vss

* enable inverter on VDDD
Xon_p on_b on vddd vddd sg13_lv_pmos w=1u l=0.13u
Xon_n on_b on vss vss sg13_lv_nmos w=0.5u l=0.13u

* level shifter
* hv latch, so the shifter leaks only pA in power-down (hv nmos Ioff 0.0104 nA/um at ff, 85 C, tables/mos_summary.csv)
* The NMOS is 8 um so it flips the latch within about 0.3 ns at ss, -40 C.
Xls_n1 shift_b on vss vss sg13_hv_nmos w=8u l=0.45u
Xls_n2 shift on_b vss vss sg13_hv_nmos w=8u l=0.45u
Xls_p1 shift_b shift vddpa vddpa sg13_hv_pmos w=1u l=0.4u
Xls_p2 shift shift_b vddpa vddpa sg13_hv_pmos w=1u l=0.4u

* power-up preset
* With VDDPA first, on and on_b both sit at 0 V until VDDD arrives, so neither latch NMOS
* conducts and the latch wakes wherever its PMOS leakage puts it. 40 fF (cap_cmim, 1.5 fF/um2)
* holds shift low through the ramp, so shift_b follows VDDPA and en stays low. Without it a
* 50 ns VDDPA ramp at fast let en reach 0.8 V, the header charged VSEC to 0.31 V, and the held
* switches then rang VSEC to -0.06 V, 1.32 V across the header (powerup_pa_first_50ns).
Xpreset shift vss cap_cmim w=5.2u l=5.2u

* enable buffer on VDDPA
* Taken from shift_b, which the NMOS pulls down, because the turn-on then skips the slow
* rise of the hv PMOS side (2 ns at ss, -40 C).
* The first inverter is thick oxide, because shift_b swings 0.3 to 0.4 V outside the rails on
* both enable edges, which put 1.65 V across the gate of a thin-oxide one at fast (header bench).
* It is small, so its gate-drain charge pulls en_a only 30 mV below ground when shift_b falls,
* and the wider second inverter loads en_a for the same reason. 1 um and 0.3 um pass 9 and
* 12 uA at ss, -40 C (8.6 and 41 uA/um, tables/mos_summary.csv), so en rises about 2 ns
* after on at slow.
Xen0_p en_a shift_b vddpa vddpa sg13_hv_pmos w=1u l=0.4u
Xen0_n en_a shift_b vss vss sg13_hv_nmos w=0.3u l=0.45u
Xen1_p en_b en_a vddpa vddpa sg13_lv_pmos w=8u l=0.13u ng=2
Xen1_n en_b en_a vss vss sg13_lv_nmos w=4u l=0.13u
Xen2_p en en_b vddpa vddpa sg13_lv_pmos w=8u l=0.13u ng=2
Xen2_n en en_b vss vss sg13_lv_nmos w=4u l=0.13u

* cond detector
* The 20 um replica in kiebal_header is starved through the rhigh and read by a
* low-threshold inverter, so cond rises near 5 mA of header current.
* The replica's gate-drain charge pulls cond below ground while the gate falls, in
* proportion to the rhigh value, so the rhigh is kept short (header bench, fast corner).
Xcond_r cond cond_s vss rhigh w=0.5u l=15u b=0
Xcond_n cond_s gate vss vss sg13_lv_nmos w=0.5u l=0.13u

* strong detector
* The 2.5 um replica in kiebal_header against two rhigh loads, so the trip is a header current and
* follows neither the NMOS corner nor temperature. The turn-on load (about 100 mA
* equivalent) is enabled by en until strong rises, and then strong latches high through
* the replica. The turn-off load is enabled by en_b and stops the pre-swing up while the
* header still carries the load.
Xstrong_ron strong strong_on vss rhigh w=0.5u l=8.5u b=0
Xstrong_non strong_on strong_en vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2.5 um is 7.7 kohm (1360 ohm per square in the kit), so strong falls below about 0.55 V at
* 70 uA in the replica, near 300 mA of header saturation current at tt. strong and its
* buffers lag the gate by about 1.3 ns at slow, and with 5 um the pre-swing ran on into the
* window and the header current fell to 3 mA before the slow path took over (header bench).
Xstrong_roff strong strong_off vss rhigh w=0.5u l=2.5u b=0
Xstrong_noff strong_off en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* detector buffers
Xcb1_p cond_b cond vddpa vddpa sg13_lv_pmos w=0.5u l=0.13u
Xcb1_n cond_b cond vss vss sg13_lv_nmos w=4u l=0.13u
Xcb2_p cond_l cond_b vddpa vddpa sg13_lv_pmos w=4u l=0.13u
Xcb2_n cond_l cond_b vss vss sg13_lv_nmos w=2u l=0.13u
Xcb3_p cond_ll cond_l vddpa vddpa sg13_lv_pmos w=12u l=0.13u ng=2
Xcb3_n cond_ll cond_l vss vss sg13_lv_nmos w=6u l=0.13u
Xsb1_p strong_b strong vddpa vddpa sg13_lv_pmos w=1u l=0.13u
Xsb1_n strong_b strong vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsb2_p strong_l strong_b vddpa vddpa sg13_lv_pmos w=4u l=0.13u
Xsb2_n strong_l strong_b vss vss sg13_lv_nmos w=2u l=0.13u
Xsb3_p strong_ll strong_l vddpa vddpa sg13_lv_pmos w=12u l=0.13u ng=2
Xsb3_n strong_ll strong_l vss vss sg13_lv_nmos w=6u l=0.13u

* slow path
* The rppd pair sets about 1 mA down and 2.2 mA up through the conduction window.
* Pull-up is stronger, because on turn-off the Miller current of the falling VSEC works against it.
* 11 um is 184 ohm at tt (2019 ohm um, tables/mos_summary.csv) ahead of the 78 ohm rppd. With
* 9.5 um the 11.25 mm header's turn-off ramp took 10.7 ns at ss, 1.14 V, 85 C, where its
* conduction window is widest, and 11 um gives 9.3 ns there and 5.75 ns at slow (header bench, crossings).
Xslow_p slow_up en vddpa vddpa sg13_lv_pmos w=11u l=0.13u ng=2
Xslow_n slow_dn en vss vss sg13_lv_nmos w=4u l=0.13u
Xslow_ru slow_up gate vss rppd w=10u l=3u b=0
* 8.25 um is 0.54 kohm (2.06 squares of 260 ohm), 0.7 kohm with slow_n (666 ohm um,
* tables/mos_summary.csv). The 11.25 mm header's Miller plateau takes 1.25 times the charge
* of the 9 mm one, and with 13 um its turn-on ramp took 12.4 ns at slow on 84 mA. 8.25 um
* keeps it between 5.7 ns at fast and 9.5 ns at ss, 1.14 V, 85 C (header bench, crossings).
Xslow_rd gate slow_dn vss rppd w=4u l=8.25u b=0

* fast path gates
* Each gate is an inverter whose PMOS source is en (or NMOS source en), plus one device
* that holds it off. Stacked NOR and NAND gates left their inner node floating, and the
* en and detector edges kicked it 0.17 V outside the rails (header bench, fast corner).
Xsen_p strong_en strong_l en vddpa sg13_lv_pmos w=1u l=0.13u
Xsen_n1 strong_en strong_l vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsen_n2 strong_en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xpdg_p pre_dn_g cond_l en vddpa sg13_lv_pmos w=4u l=0.13u
Xpdg_n1 pre_dn_g en_b vss vss sg13_lv_nmos w=1u l=0.13u
Xpdg_n2 pre_dn_g cond_l vss vss sg13_lv_nmos w=1u l=0.13u
Xfdg_p fin_dn_g strong_ll en vddpa sg13_lv_pmos w=8u l=0.13u ng=2
Xfdg_n1 fin_dn_g en_b vss vss sg13_lv_nmos w=2u l=0.13u
Xfdg_n2 fin_dn_g strong_ll vss vss sg13_lv_nmos w=2u l=0.13u
Xpug_p1 pre_up_g en_b vddpa vddpa sg13_lv_pmos w=4u l=0.13u
Xpug_p2 pre_up_g strong_l vddpa vddpa sg13_lv_pmos w=4u l=0.13u
Xpug_n pre_up_g strong_l en vss sg13_lv_nmos w=3u l=0.13u
Xfug_p1 fin_up_g en_b vddpa vddpa sg13_lv_pmos w=4u l=0.13u
Xfug_p2 fin_up_g cond_ll vddpa vddpa sg13_lv_pmos w=4u l=0.13u
Xfug_n fin_up_g cond_ll en vss sg13_lv_nmos w=3u l=0.13u

* fast pre-swing down to the threshold (en high, cond low)
* Kept small, because cond lags the gate by 1.5 to 2 ns and the gate must not run far into
* the conduction window meanwhile. At 0.75 um (0.3 mA at tt, 431 uA/um, tables/mos_summary.csv)
* the rppd carries most of the first fall, and cond rises near 20 mA of header current at tt.
Xpre_n gate pre_dn_g vss vss sg13_lv_nmos w=0.75u l=0.13u

* fast finish down (en high, strong high)
Xfin_n gate fin_dn_g vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* fast pre-swing up to the strong level (en low, strong high)
* 15 um, about 0.11 V/ns at ss, -40 C (151 uA/um, tables/mos_summary.csv), so the gate
* moves less than 0.2 V during strong's lag. At 30 um it ran 0.3 V past the trip.
Xpre_p gate pre_up_g vddpa vddpa sg13_lv_pmos w=15u l=0.13u ng=3

* fast finish up (en low, cond low)
Xfin_p gate fin_up_g vddpa vddpa sg13_lv_pmos w=30u l=0.13u ng=6

* estimated wire loads
* about 100 um of route to the header cell, which carries the gate bus along its array
Xw_gate gate vss cparasitic c=30f
Xw_cond cond vss cparasitic c=10f
Xw_strong strong vss cparasitic c=10f
Xw_en en vss cparasitic c=20f
.ends kiebal_header_drive
