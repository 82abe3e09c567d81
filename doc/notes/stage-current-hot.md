# Stage current at 85 C and 1.14 V

The stage bench (benches/blocks/stage.sp) reads the stack current at 0.3 V across the stack with the bootstrapped cascode gate, and the project's stage_current row asks for at least 110 mA. The crossings slow_hot (ss, 1.14 V, 85 C) and fast_hot_low (ff, 1.14 V, 85 C) read 95.3 and 106.9 mA on the drawn stage, as given in "KIEBAL at the crossings", section "What failed". The three attempts below try to bring both to 110 mA, and each was checked against the rows it can cost.

## Where the resistance sits

At slow_hot the schematic stage carries 94.4 mA with its midpoint (the switch drain) at 0.121 V. The switch therefore has 1.29 ohm and the cascode 1.90 ohm of the 3.18 ohm stack, and 110 mA needs 2.73 ohm. The hv cascode loses most with temperature (its boosted on-resistance goes from 2597 to 4557 ohm um between ss, -40 C and ss, 85 C, tables/mos_summary.csv), but the lv switch still holds 40% of the drop at 85 C (707 to 850 ohm um). Widening the cascode also adds gate capacitance behind the bootstrap capacitor and lowers the lift, while widening the switch only adds load on the driver output, which drives it directly.

## How the attempts were run

The attempts were made on a scratch copy of the project, with one line of spice/kiebal_stage.spice changed each time. The same change was made by hand in a copy of the merged extraction (build/merged/kiebal_stage.spice) to estimate the drawn cell. Added or widened devices take the drawn geometry of their neighbours (ad, as, pd and ps scaled with w), and for a wider cascode the wiring capacitors cgate to drain, cgate to mid and drain to mid were scaled with the cascode width. Every other wiring capacitor was left as extracted, so the "merged" columns are estimates and not a redrawn cell. The stage was not redrawn or extracted.

Each attempt ran this set, with NAME the attempt's run folder:

    signoff sim crossings/kiebal.toml stage --corner slow_hot,fast_hot_low --schematic --samples 0 -j 2 --out build/hot/NAME/sch_hot
    signoff sim signoff/kiebal.toml stage --corner tt,slow,fast --schematic --samples 0 -j 2 --out build/hot/NAME/sch_lock
    signoff sim signoff/kiebal.toml driver --corner slow --schematic --samples 0 -j 1 --out build/hot/NAME/sch_drv
    signoff sim signoff/kiebal_stage.toml stage_ron --corner tt,slow,fast --schematic --samples 0 -j 2 --out build/hot/NAME/sch_ron

and the first three again without `--schematic` (folders ext_hot, ext_lock, ext_drv), which simulates the merged stage with the merged driver as signoff/kiebal.toml does. The driver's schematic reads 166 ps at slow against 141.9 ps merged (see the note Driver benches on the extracted driver), so the driver_delay row is judged on the merged column and the schematic column only shows the change.

The unchanged stage (NAME = base) gives the same figures as the crossings and the sign-off run of this revision, 95.28 and 106.86 mA merged and 141.885 ps of driver delay, so the scratch copy is comparable.

## Attempt 1, a third wider cascode

Sixteen 250 um instances in place of twelve (4 mm). At ss, 85 C, 4557 ohm um over 4 mm is 1.14 ohm against 1.52 ohm for 3 mm at the same lift (tables/mos_summary.csv). The extra 1 mm adds about 2.2 pF of gate (Cgg 2.16 fF/um at ss, 85 C) behind the 6 pF bootstrap capacitor.

## Attempt 2, a larger bootstrap capacitor

The cap_cmim goes from 63 x 63 um (about 6 pF) to 80 x 80 um (about 9.6 pF at 1.5 fF/um2), which raises the share of the 1.14 V gate swing that reaches the cascode gate against its 6.5 pF of Cgg. A side run with 100 x 100 um (15 pF) was also made (NAME = quick/boot100).

## Attempt 3, a wider switch

The switch goes from 700 um in 140 fingers to 1100 um in 220, keeping 5 um fingers. At ss, 85 C, 850 ohm um gives 0.77 ohm against 1.21 ohm (tables/mos_summary.csv), which brings the stack under the 2.73 ohm needed with the cascode unchanged. Its gate grows from 1.16 to 1.82 pF (Cgg 1.65 fF/um at ss, -40 C), beside the 6 pF bootstrap capacitor that the driver already carries. A side run with 1000 um (NAME = quick/sw1000) read 109.1 mA on the schematic and 110.1 mA merged at slow_hot, too close to the limit.

## Results

Stage current is i_stack_03_ma (stage_current, at least 110 mA) and lift is lift_v (stage_lift, at least 0.25 V). Each cell gives the schematic figure, then the merged estimate. Bold marks a missed row.

| Figure | As built | 1: cascode 4 mm | 2: bootstrap 9.6 pF | 3: switch 1100 um |
|---|---|---|---|---|
| Stage current, slow_hot (mA) | **94.4 / 95.3** | **102.4 / 103.5** | **100.6 / 102.9** | 112.6 / 113.7 |
| Stage current, fast_hot_low (mA) | **109.1** / **106.9** | 118.4 / 115.5 | 120.0 / 119.4 | 128.6 / 126.1 |
| Lift, slow_hot (V) | 0.431 / 0.415 | 0.363 / 0.349 | 0.525 / 0.521 | 0.418 / 0.407 |
| Lift, fast_hot_low (V) | 0.287 / 0.281 | **0.210 / 0.199** | 0.399 / 0.406 | 0.273 / 0.269 |
| Stage current, tt / slow / fast (mA), merged | 130.6 / 130.5 / 123.8 | 140.5 / 138.2 / 134.7 | 142.9 / 139.0 / 137.4 | 156.6 / 162.6 / 146.7 |
| Lift, tt / slow / fast (V), merged | 0.371 / 0.449 / 0.287 | 0.285 / 0.381 / **0.195** | 0.501 / 0.564 / 0.431 | 0.360 / 0.439 / 0.276 |
| Lift at fast (V), schematic | 0.298 | **0.209** | 0.425 | 0.282 |
| driver_delay at slow (ps), merged driver | 141.9 | 142.5 | 141.6 | 143.3 |
| driver_delay at slow (ps), schematic driver | 166.1 | 166.8 | 165.3 | 167.9 |
| Gate rising edge at slow (ps), merged driver | 99.3 | 107.4 | 117.1 | 102.7 |
| Driver VDDD current at slow (mA), merged | 23.4 | 24.7 | 25.6 | 24.5 |
| stage_ron, tt / slow / fast (ohm), schematic | 2.51 / 2.73 / 2.49 | 2.11 / 2.29 / 2.11 | 2.51 / 2.73 / 2.49 | 2.17 / 2.37 / 2.13 |

The 15 pF side run of attempt 2 read 103.2 / 106.2 mA at slow_hot with 0.59 V of lift, so more capacitance stops paying once the cascode gate is lifted that far, because the switch's 1.29 ohm does not move.

The cascode route fails twice. Its current misses 110 mA at slow_hot, and the wider gate divides the bootstrap swing, so the lift falls under 0.25 V at fast and at fast_hot_low. Fourteen instances (NAME = quick/c14) gave 98.9 / 99.9 mA and already 0.246 / 0.237 V of lift at fast_hot_low. The bootstrap route keeps every row but misses the current. Neither moves the driver delay by more than 0.6 ps. The extra load shows up in the gate's rising edge instead (99 to 107 and 117 ps at slow), which the delay row does not measure.

## Attempt 3 in the whole circuit

Attempt 3 meets both crossings and every block row, so it was also run through the whole-circuit benches on the merged core (the stage estimate of attempt 3, the drawn driver and header), with the unchanged stage beside it:

    signoff sim crossings/kiebal.toml pa --corner slow_hot,fast_hot_low --samples 0 -j 2 --out build/hot/whole/NAME/pa_hot
    signoff sim signoff/kiebal.toml pa ripple --corner tt,slow,fast --samples 0 -j 2 --out build/hot/whole/NAME/lock
    signoff sim signoff/kiebal.toml restart shutdown --corner fast --samples 0 -j 1 --out build/hot/whole/NAME/fast_peaks
    signoff sim signoff/kiebal.toml step --corner slow --samples 0 -j 1 --out build/hot/whole/NAME/step_slow

The last two ran for attempt 3 only, and the unchanged figures there come from the sign-off run of this revision, which the scratch runs of pa and ripple matched to the last digit.

| Row, corner | Limit | As built | Switch 1100 um |
|---|---|---|---|
| pout, slow_hot / fast_hot_low (dBm) | at least 17 | 17.63 / 17.88 | 18.03 / 18.17 |
| drain_eff, slow_hot / fast_hot_low (%) | at least 30 | 40.3 / 41.5 | 40.5 / 41.2 |
| pout, tt / slow / fast (dBm) | at least 17 | 19.01 / 18.47 / 19.13 | 19.31 / 18.86 / 19.40 |
| drain_eff, tt / slow / fast (%) | at least 30 | 44.4 / 45.2 / 41.9 | 44.6 / 45.9 / 41.7 |
| pdc_total, tt (mW) | at most 400 | 305.5 | 324.9 |
| overall_eff, tt (%), stretch | at least 25 | 26.04 | 26.26 |
| vds_hv_on, fast (V) | at most 3.6 | 2.15 | 2.27 |
| vds_lv_on, fast (V) | at most 1.32 | 1.288 | 1.288 |
| ripple, tt / slow (dBc) | at most -30 | -41.7 / -38.7 | -41.5 / -38.6 |
| restart_vddpa, fast (V) | at most 1.32 | 1.299 | 1.301 |
| restart_vddd, fast (V) | at most 1.32 | 1.308 | 1.311 |
| restart_vds_lv, fast (V) | at most 1.32 | 1.308 | 1.311 |
| shutdown_vds_lv, fast (V) | at most 1.32 | 1.308 | 1.310 |
| shutdown_vddd, fast (V) | at most 1.32 | 1.306 | 1.308 |
| step, slow (dB) | 4.5 to 7.5 | 4.96 | 5.08 |

The stack draws about 6% more from VDDPA, so Pout rises 0.3 to 0.4 dB and the supply peaks at fast come 2 to 3 mV nearer 1.32 V, all still inside. The held-on switch of a disabled section is also lower in resistance, so the step drop moves away from its 4.5 dB floor.

## Conclusion

110 mA at 85 C and 1.14 V is reachable without breaking driver_delay or another row that was run, but not by the cascode or the bootstrap capacitor. The change is the switch alone:

    Xsw mid gate vss vss sg13_lv_nmos w=1100u l=0.13u ng=220

in place of w=700u and ng=140, with the cascodes, bootstrap capacitor, clamp and bias as they are. On the schematic it gives 112.6 mA at slow_hot and 128.6 mA at fast_hot_low, and the merged estimate 113.7 and 126.1 mA, with the merged driver at 143.3 ps of its 150 ps at slow. The margin at slow_hot is 2 to 3%, and the estimate leaves out the wiring that a wider switch adds to mid and gate, so the row must be rerun on the redrawn and extracted stage. The stage cell grows by 80 switch fingers. The wake, power-up, power-down, stability and mismatch benches were not run with this change.

A clamp change was not taken as an attempt, because the lift at slow_hot is already 0.43 V. With the clamp cut to one 0.15 um finger the gate averages near VDDPA again, and the current fell to 90.7 mA at slow_hot (NAME = quick/noclamp, schematic).

## The redrawn stage

Attempt 3 was taken. The switch keeps 140 fingers, each 7.85 um in place of 5 um, for 1099 um (220 fingers at the 0.51 um pitch would not fit under the cascode block; doc/notes/stage-layout.md), and the schematic's Xsw and the driver_delay bench's copy of the gate load changed with it. `signoff run signoff/kiebal_stage.toml` passed DRC and LVS, with stage_ron at 2.16, 2.35 and 2.12 ohm (tt, slow, fast). On the drawn and extracted stage:

| Figure | Limit | 700 um, drawn | 1099 um, drawn | Run |
|---|---|---|---|---|
| stage_current, slow_hot / fast_hot_low (mA) | at least 110 | 95.3 / 106.9 | 114.9 / 127.0 | make crossings |
| stage_lift, slow_hot / fast_hot_low (V) | at least 0.25 | 0.415 / 0.281 | 0.406 / 0.268 | make crossings |
| stage_current, tt / slow / fast (mA) | at least 110 | 130.6 / 130.5 / 123.8 | 158.1 / 165.2 / 147.6 | signoff run --only spec |
| stage_lift, tt / slow / fast (V) | at least 0.25 | 0.371 / 0.449 / 0.287 | 0.359 / 0.437 / 0.274 | signoff run --only spec |
| driver_delay at slow (ps) | at most 150 | 141.9 | 143.5 | signoff run --only spec |
| driver_delay at slow_fast_passives (ps) | at most 150 | 141.7 | 143.3 | make crossings |
| pout, slow_hot / fast_hot_low (dBm) | at least 17 | 17.63 / 17.88 | 18.07 / 18.19 | make crossings |
| pout, tt / slow / fast (dBm) | at least 17 | 19.01 / 18.47 / 19.13 | 19.34 / 18.92 / 19.41 | signoff run --only spec |
| pdc_total, tt (mW) | at most 400 | 305.5 | 327.5 | signoff run --only spec |
| vds_lv_one, fast (V) | at most 1.32 | 1.304 | 1.315 | signoff run --only spec |
| restart_vds_lv, fast (V) | at most 1.32 | 1.308 | 1.311 | signoff run --only spec |

The drawn cell gives a little more current than the merged estimate (114.9 against 113.7 mA at slow_hot), and every row of the specification still holds at the three corners, the power-up rows aside, which were open before and are unchanged in cause (doc/notes/powerup-supply-ramp.md). The closest new margin is the lv peak with one section off at fast, 1.315 V against 1.32 V. The stage current row is met at every crossing, so it has left signoff/pending.

## The stack current against the switch's peak in pa (first probe)

A first probe of the pa bench printed the peak channel current of each stage's switch over both sections, 20 to 40 ns (istage_a_peak_ma, istage_b_peak_ma), and the stage_current row was to be restated on 1.3 times the largest of them over tt, slow and fast. The figures in this section and the next come from that probe, on the lv switch. With the thick-oxide clamp of doc/notes/stage-clamp.md, on the drawn and extracted stage (`signoff sim signoff/kiebal.toml pa --corner C --samples 0`, `signoff sim signoff/kiebal.toml stage --corner tt,slow,fast --samples 0`, `signoff sim crossings/kiebal.toml stage --corner slow_hot,fast_hot_low --samples 0`):

| Figure | tt | slow | fast | slow_hot | fast_hot_low |
|---|---|---|---|---|---|
| istage_a_peak_ma (mA) | 102.4 | 82.3 | 135.5 | 73.0 | 105.2 |
| istage_b_peak_ma (mA) | 97.5 | 91.9 | 125.2 | 81.4 | 96.7 |
| Drain at the peak, stage A of section 1 (V) | 1.80 | 0.16 | 2.14 | | |
| Peak while the drain is under 0.5 V, A / B (mA) | 87.6 / 91.7 | 82.3 / 91.9 | 89.8 / 88.4 | | |
| stage_current, i_stack_03_ma (mA) | 160.4 | 169.9 | 149.9 | 118.2 | 129.0 |
| stage_lift (V) | 0.371 | 0.463 | 0.288 | 0.429 | 0.279 |
| pout (dBm) | 19.40 | 18.94 | 19.54 | 18.10 | 18.31 |
| drain_eff (%) | 44.5 | 45.5 | 42.2 | 40.2 | 41.5 |

The crossings' pa figures come from `signoff sim crossings/kiebal.toml pa --corner slow_hot,fast_hot_low --samples 0`; with the thin clamp they read 18.07 and 18.19 dBm, 40.3 and 40.9%.

1.3 times the largest peak, 135.5 mA at fast, is 176.2 mA, which the stack misses at every corner. The largest peak is not the conduction current that the stage bench forces. At tt and fast it comes at the switch's turn-on, with the drain still at 1.8 to 2.4 V and the switch gate halfway up (0.69 V at fast), when the switch discharges the drain and midpoint capacitance through a stack in saturation: the stages switch without zero voltage across them (the loss budget of the design review). While the drain is under 0.5 V, which is where the stage bench holds the stack (0.1 to 0.3 V), the largest channel current is 82 to 92 mA at the three corners, as the review read at the drain terminals. At slow the drain has nearly settled before turn-on, and the peak is the conduction peak.

## Attempts on 1.3 times the switch's peak

Each attempt changed one part of the stage in the scratch copy described above (the merged extraction of the drawn stage with the line changed, a scaled device's ad, as, pd and ps scaled with w, and the schematic with the same change), and ran the stage bench at the five corners, the driver bench at slow and pa at fast, where the peak is largest. A bold figure misses its row; "1.3 x peak" is 1.3 times the larger of the two peaks that pa printed at fast with the same change.

| Figure | Drawn (hv clamp) | 1: switch 1600 um | 2: cascode 4 mm | 3: bootstrap 9.6 pF | 4: switch 1600 um and bootstrap 9.6 pF |
|---|---|---|---|---|---|
| stage_current, slow_hot / fast_hot_low (mA) | 118.2 / 129.0 | 132.0 / 143.2 | 131.1 / 141.0 | 131.1 / 147.9 | 148.6 / 166.9 |
| stage_current, tt / slow / fast (mA) | 160.4 / 169.9 / 149.9 | 179.6 / 195.2 / 167.0 | 175.5 / 184.7 / 165.3 | 181.2 / 187.8 / 170.2 | 206.5 / 220.9 / 192.5 |
| stage_lift, fast / fast_hot_low (V) | 0.288 / 0.279 | 0.278 / 0.269 | **0.185 / 0.188** | 0.447 / 0.419 | 0.436 / 0.408 |
| istage_a / istage_b peak, pa at fast (mA) | 135.5 / 125.2 | 149.2 / 137.8 | not run | 137.1 / 126.9 | 150.3 / 138.9 |
| 1.3 x peak (mA) | 176.2 | 194.0 | | 178.2 | 195.4 |
| Pout / drain efficiency, pa at fast (dBm / %) | 19.54 / 42.2 | 19.70 / 41.4 | | 19.89 / 41.7 | 20.06 / 40.8 |
| vds_hv_v, pa at fast (V) | 2.28 | 2.38 | | 2.34 | 2.46 |
| pdc_dd_mw, pa at fast (mW) | 159.1 | 168.2 | | 181.1 | 190.2 |
| driver_delay, slow (ps) | 143.1 | 144.8 | | 143.0 | 144.5 |

Every attempt raises the stack current, and every one but the bootstrap capacitor raises the peak it is judged against by about as much. A wider switch discharges the drain faster at turn-on, so attempt 1 gains 13.8 mA at slow_hot and moves 1.3 times the peak up by 17.8 mA. The cascode of attempt 2 misses stage_lift at fast, as in the earlier attempt with the 700 um switch, and was not run in pa. The larger bootstrap capacitor (attempt 3) gains 12.9 mA at slow_hot for 2.0 mA more of 1.3 times the peak, at 22 mW more from VDDD. Attempt 4 comes nearest, at 148.6 mA against 195.4 mA at slow_hot, with 31 mW more from VDDD and a drain efficiency 1.4 points lower at fast.

No attempt brings the stack to 1.3 times the pa peak at any corner, and the stage stays as drawn: a stiffer stack only moves the target. The row as it stands (110 mA) holds at every corner and both crossings. A row on the conduction current, 1.3 times the largest peak while the drain is under 0.5 V (91.9 mA, slow), would ask for 119.5 mA, which the drawn stage meets except at slow_hot (118.2 mA); the bootstrap capacitor of attempt 3 would meet it there too (131.1 mA).

## The row as restated

The switch's channel current also carries the discharge of the midpoint at each turn-on, which never flows through the stack. pa now prints the stack current itself, the sum of the twelve cascodes' channel currents of each stage (istage_a_peak_ma, istage_b_peak_ma), and the largest of it while the stack has 0.3 V or less across it, which is what the stage bench's row holds the stack to (istage_on_peak_ma). On the sign-off run of this revision (`signoff run signoff/kiebal.toml`, the pa bench):

| Figure | tt | slow | fast |
|---|---|---|---|
| istage_a_peak_ma, drain at the peak | 99.3 mA, 0.74 V | 82.7 mA, 0.16 V | 117.5 mA, 0.97 V |
| istage_b_peak_ma, drain at the peak | 93.2 mA, 0.20 V | 93.4 mA, 0.19 V | 105.5 mA, 0.72 V |
| istage_on_peak_ma | 93.2 | 93.4 | 89.9 |

At tt and fast the whole-window peaks of stage A come while its drain is still falling through 0.7 to 1.0 V after the switch closes, where the stack is not at its 0.3 V point and carries more. The row is therefore 1.3 times the largest current through a conducting stack, 1.3 x 93.4 = 121.4 mA. The drawn stage carries 159.9, 168.8 and 150.0 mA at tt, slow and fast, and 128.8 mA at fast_hot_low.

At slow_hot it carries 117.3 mA on this revision (`make crossings`, with the driver of doc/notes/driver-held-dip.md), 3% under 121.4 mA, and that crossing stays a listed miss (doc/crossings.md, signoff/pending). The stage's own current there is lower, since it follows VSEC: pa at slow_hot gives 18.18 dBm and 41.2% drain efficiency with at most 83.3 mA through a conducting stack, so the stack still carries 1.41 times the current that flows through it at that crossing. Read against 121.4 mA, the attempts above stand as follows. The wider cascode (attempt 2) misses stage_lift at fast. The 1600 um switch (attempt 1, 132.0 mA) and the 9.6 pF bootstrap capacitor (attempt 3, 131.1 mA) meet it, for 9 and 22 mW more from VDDD at fast and 0.8 and 0.5 points less drain efficiency there, and attempt 4 meets it for 31 mW and 1.4 points. The pre-drivers are already the largest loss of the macro (the design review's loss budget puts 130 mW of VDDD in them at tt), so none was taken for a crossing outside the lock's corners, where the stage runs with the margin above.
