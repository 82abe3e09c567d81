# KIEBAL at the crossings

The sign-off runs every row at the three locked corners, which pair slow devices with cold, low supply and slow passives, and fast devices with hot, high supply and fast passives. The crossings below take each block's shortest bench to the combinations that those corners leave out. `make crossings` runs them outside CI with crossings/kiebal.toml, which includes signoff/kiebal.toml and adds six corners:

| Corner | Devices | VDDPA / VDDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.14 / 1.14 V | 85 C | wcs |
| fast_hot_low | ff | 1.14 / 1.14 V | 85 C | bcs |
| slow_fast_passives | ss | 1.14 / 1.14 V | -40 C | bcs |
| fast_slow_passives | ff | 1.26 / 1.26 V | 85 C | wcs |
| split_pa_high | tt | 1.26 / 1.14 V | 27 C | typical |
| split_pa_low | tt | 1.14 / 1.26 V | 27 C | typical |

The cells are as the sign-off simulates them: kiebal_stage, kiebal_driver and kiebal_header from their merged extractions, kiebal_ctrl and kiebal_header_drive from their schematics. The stage bench holds two drivers for each stage, so it simulates the drawn stage with the drawn driver, and signoff labels its rows without "on the schematic".

A section's turn-off and rejoin are tightest at 1.26 V and -40 C, which these corners leave out as well. The sign-off covers that combination itself, with the step bench and the two enable pulse benches at each corner's devices and passives (rows step_cold_*, pulse_3ns_cold_* and pulse_12ns_cold_*, signoff/kiebal.toml).

## Results

The table is the output of `python3 scripts/crossings_table.py` after the runs of `make crossings` on this revision. A missed row is in bold.

| Bench | Row | Limit | Unit | slow_hot | fast_hot_low | slow_fast_passives | fast_slow_passives | split_pa_high | split_pa_low |
|---|---|---|---|---|---|---|---|---|---|
| stage | stage_current | at least 121.4 | mA | **116** (missed) | 128.1 | 157.3 | 158.4 | 156.8 | 160.3 |
| stage | stage_lift | at least 0.25 | V | 0.4238 | 0.2819 | 0.4031 | 0.3575 | 0.3225 | 0.418 |
| driver | driver_delay | at most 150 | ps | 138.8 | 109.3 | 140.4 | 99.19 | 124.3 | 109.1 |
| driver | driver_sideband | at most -30 | dBc | -42.91 | -46.02 | -40.6 | -49.17 | -43.25 | -45.93 |
| driver | driver_vds | at most 1.32 | V | 1.186 | 1.177 | 1.191 | 1.297 | 1.184 | 1.303 |
| driver | driver_vgs_lv | at most 1.32 | V | 1.186 | 1.177 | 1.191 | 1.297 | 1.184 | 1.303 |
| driver | driver_vgd_lv | at most 1.32 | V | 1.186 | 1.177 | 1.191 | 1.297 | 1.184 | 1.303 |
| header | header_ioff | at most 5 | uA | 0.333 | 4.182 | 0.001355 | 4.267 | 0.06979 | 0.06464 |
| header | header_ramp_on | 5 to 10 | ns | 9.499 | 6.75 | 7.585 | 6.417 | 6.182 | 7.535 |
| header | header_ramp_off | 5 to 10 | ns | 9.319 | 6.656 | 6.895 | 6.991 | 6.63 | 7.431 |
| header | header_vds | at most 1.32 | V | 1.174 | 1.157 | 1.222 | 1.275 | 1.285 | 1.279 |
| header | header_vds_hv | at most 3.6 | V | 1.523 | 1.491 | 1.54 | 1.623 | 1.649 | 1.542 |
| header | header_vgs_hv | at most 3.6 | V | 1.523 | 1.491 | 1.54 | 1.623 | 1.649 | 1.542 |
| header | header_vgd_hv | at most 3.6 | V | 1.519 | 1.49 | 1.537 | 1.616 | 1.645 | 1.535 |
| header | header_vgs_lv | at most 1.32 | V | 1.174 | 1.166 | 1.222 | 1.289 | 1.287 | 1.261 |
| header | header_vgd_lv | at most 1.32 | V | 1.174 | 1.165 | 1.223 | 1.288 | 1.287 | 1.26 |
| ctrl | ctrl_vgs_lv | at most 1.32 | V | 1.288 | 1.283 | 1.31 | 1.285 | 1.288 | 1.294 |
| ctrl | ctrl_vgd_lv | at most 1.32 | V | 1.292 | 1.288 | 1.31 | 1.29 | 1.292 | 1.294 |
| ctrl | ctrl_threshold | at most 0.45 | V | 0.3276 | 0.2549 | 0.4065 | 0.2696 | 0.3306 | 0.3493 |
| ctrl | ctrl_release | 3 to 10 | ns | 6.398 | 4.331 | 5.674 | 6.277 | 5.842 | 5.611 |
| ctrl | ctrl_vds | at most 1.32 | V | 1.288 | 1.283 | 1.31 | 1.29 | 1.288 | 1.301 |

## What failed

**Stack current at slow_hot, listed.** The stage_current row now asks for 121.4 mA, 1.3 times the 93.4 mA that pa read through a conducting stack when the row was set (89.8 mA on the resized driver, doc/notes/stage-current-hot.md). The drawn stage carries 116.0 mA at ss, 85 C and 1.14 V, 4% short (117.3 mA before the driver was resized, whose slower edges cost the bench 1.3 mA). At that crossing pa's own stack current is at most 80.1 mA while the stack conducts (istage_on_peak_ma), so the stack still carries 1.45 times the current that flows through it there, and pa holds its rows with 0.9 dB of Pout to spare (below). A 1600 um switch or a 9.6 pF bootstrap capacitor would meet 121.4 mA for 9 or 22 mW more from VDDD. Four attempts are recorded in doc/notes/stage-current-hot.md, and the case stands in signoff/pending.

**Header turn-off ramp, mended in an earlier revision.** The first run of the crossings read 10.88 ns for ramp_off at slow_hot, against 10 ns. At ss and 85 C the header's current falls over a wider range of gate voltage than at -40 C, and the slow pull-up crosses it at nearly the same rate. The header is now 11.25 mm for the section's real 84 mA, and its slow path was re-tuned against this crossing, where the ramps read 9.50 and 9.32 ns (doc/notes/header-current.md).

**Stage current at 85 C with 1.14 V, mended in an earlier revision.** The first run of the crossings read 95.3 mA at slow_hot and 106.9 mA at fast_hot_low against the 110 mA row of that revision, because the stack had been sized at ss and -40 C. The switch went from 700 to 1099 um (doc/notes/stage-current-hot.md, doc/notes/stage-layout.md).

## The whole circuit at the hot, low-supply crossings

`make crossings` also runs pa at the two hot crossings with 1.14 V (`signoff sim crossings/kiebal.toml pa --corner slow_hot,fast_hot_low --samples 0`), which on this revision gives:

| Figure | Limit | slow_hot | fast_hot_low |
|---|---|---|---|
| Pout (dBm) | at least 17 | 17.89 | 18.30 |
| Drain efficiency (%) | at least 30 | 40.9 | 42.0 |
| Peak hv / lv Vds (V) | 3.6 / 1.32 | 1.86 / 1.176 | 2.02 / 1.167 |
| Peak lv Vgs / Vgd (V) | 1.32 | 1.176 / 1.183 | 1.167 / 1.171 |
| Stack current, A / B stage peak, and through a conducting stack (mA) | | 70.9 / 80.1, 80.1 | 84.7 / 75.7, 75.7 |
| Overall efficiency (%), stretch row at tt | at least 25 | 24.0 | 24.1 |
| Second / third harmonic (dBc) | | -27.1 / -24.9 | -23.1 / -22.4 |

Both hold the specification's rows with 0.9 dB or more of Pout to spare. The overall efficiency is a stretch row at tt only, and is given here for the record.
