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

## Results

The table is the output of `python3 scripts/crossings_table.py` after `make crossings` on this revision. A missed row would be in bold; none is.

| Bench | Row | Limit | Unit | slow_hot | fast_hot_low | slow_fast_passives | fast_slow_passives | split_pa_high | split_pa_low |
|---|---|---|---|---|---|---|---|---|---|
| stage | stage_current | at least 110 | mA | 114.9 | 127 | 154.8 | 156.7 | 155 | 159.7 |
| stage | stage_lift | at least 0.25 | V | 0.4058 | 0.2682 | 0.3794 | 0.3396 | 0.304 | 0.4098 |
| driver | driver_delay | at most 150 | ps | 141.5 | 111.5 | 143.3 | 100.9 | 126.9 | 110.8 |
| driver | driver_sideband | at most -30 | dBc | -43.22 | -46.13 | -40.94 | -49.22 | -43.26 | -46.2 |
| driver | driver_vds | at most 1.32 | V | 1.178 | 1.169 | 1.183 | 1.288 | 1.175 | 1.294 |
| header | header_ioff | at most 5 | uA | 0.2691 | 3.377 | 0.001249 | 3.449 | 0.057 | 0.05275 |
| header | header_ramp_on | 5 to 10 | ns | 9.39 | 6.561 | 7.358 | 6.494 | 6.2 | 7.484 |
| header | header_ramp_off | 5 to 10 | ns | 9.191 | 6.065 | 6.772 | 6.637 | 6.424 | 7.268 |
| header | header_vds | at most 1.32 | V | 1.175 | 1.167 | 1.218 | 1.287 | 1.293 | 1.28 |
| ctrl | ctrl_threshold | at most 0.45 | V | 0.334 | 0.2601 | 0.4134 | 0.2748 | 0.3368 | 0.3555 |
| ctrl | ctrl_release | 3 to 10 | ns | 6.017 | 4.019 | 5.347 | 5.855 | 5.523 | 5.322 |
| ctrl | ctrl_vds | at most 1.32 | V | 1.298 | 1.299 | 1.31 | 1.3 | 1.301 | 1.302 |

## What failed

**Header turn-off ramp, mended.** The first run of the crossings read 10.88 ns for ramp_off at slow_hot, against 10 ns. At ss and 85 C the header's current falls over a wider range of gate voltage than at -40 C, and the slow pull-up crosses it at nearly the same rate. Its 8 um PMOS set most of the slow path's resistance, so it went to 9.5 um (doc/notes/header-ramp.md, run 11), and the ramp now lies between 5.5 ns (fast) and 9.2 ns (slow_hot).

**Stage current at 85 C with 1.14 V, mended.** The first run of the crossings read 95.3 mA at slow_hot and 106.9 mA at fast_hot_low, at 0.3 V across the stack with the bootstrapped gate, against the project's 110 mA row. The row asks for 1.3 times the plan's 85 mA peak switch current, and the stack had been sized at ss and -40 C. At 85 C the hv cascode loses most: with its gate lifted 0.3 V its on-resistance is 2597 ohm um at ss, -40 C and 4557 ohm um at ss, 85 C, against 707 and 850 ohm um for the lv switch (tables/mos_summary.csv). Three attempts are recorded in doc/notes/stage-current-hot.md. A cascode a third wider reached only 103.5 mA and its larger gate divided the bootstrap swing, so the lift fell under 0.25 V at fast. A 9.6 pF bootstrap capacitor reached 102.9 mA, since the switch's own 1.29 ohm did not move. A switch of 1100 um in place of 700 um met both crossings on a merged estimate, and the stage was redrawn with 1099 um (140 fingers of 7.85 um, doc/notes/stage-layout.md). The drawn and extracted stage now carries 114.9 mA at slow_hot and 127.0 mA at fast_hot_low, with 0.27 V of lift at fast_hot_low.

## The whole circuit at the hot, low-supply crossings

`make crossings` also runs pa at the two hot crossings with 1.14 V (`signoff sim crossings/kiebal.toml pa --corner slow_hot,fast_hot_low --samples 0`), which on this revision gives:

| Figure | Limit | slow_hot | fast_hot_low |
|---|---|---|---|
| Pout (dBm) | at least 17 | 18.07 | 18.19 |
| Drain efficiency (%) | at least 30 | 40.3 | 40.9 |
| Peak hv / lv Vds (V) | 3.6 / 1.32 | 1.93 / 1.178 | 2.04 / 1.169 |
| Overall efficiency (%), stretch row at tt | at least 25 | 23.7 | 23.2 |
| Second / third harmonic (dBc) | | -25.9 / -24.1 | -23.2 / -21.8 |

Both hold the specification's rows with 1.0 dB or more of Pout to spare. With the 700 um switch they read 17.63 and 17.88 dBm, so the wider switch gains 0.3 to 0.4 dB at these corners. The overall efficiency is a stretch row at tt only, and is given here for the record.
