# Stage bench on the extracted stage

We simulated the stage bench on three netlists of kiebal_stage: the schematic, the merged extraction (scripts/extracted.py, one device for each drawn PCell instance) and Magic's own netlist with one line per finger. Magic's netlist comes from `signoff extract signoff/kiebal_stage.toml kiebal_stage`, and the merge from `python3 scripts/extracted.py kiebal_stage`. The merge gives the schematic's instances with their ng and summed w: the switch (700 um, ng = 140), twelve cascodes (250 um, ng = 50 each), the clamp (200 um, ng = 40), the bootstrap cap_cmim and the bias rppd. Magic's wiring capacitors are kept as they are, so the merged file holds all of Magic's capacitance.

The merged and per-finger runs used a copy of the models configuration with a `[[cell]]` entry for kiebal_stage that names build/gds/kiebal_stage.gds as its layout and either netlist as its extracted key. The driver is still its schematic in every run. The commands were

    signoff sim signoff/kiebal.toml stage --corner tt --samples 0 --out build/stage/sch
    signoff sim build/stage/merged.toml stage --corner tt --samples 0 --out build/stage/merged_tt
    signoff sim build/stage/perfinger.toml stage --corner tt --samples 0 --out build/stage/perfinger_tt

and the same with `--corner slow` and `--corner fast`. Wall times are for the whole `signoff sim` command, one ngspice thread, with at most two runs on the machine at once.

## Results at tt

| Figure | Schematic | Merged | Per finger |
|---|---|---|---|
| i_stack_01_ma | 50.18 | 50.08 | 51.75 |
| i_stack_02_ma | 94.06 | 93.83 | 96.22 |
| i_stack_03_ma (row stage_current, at least 110) | 128.83 | 128.69 | 131.50 |
| lift_v (row stage_lift, at least 0.25) | 0.402 | 0.395 | 0.408 |
| vgs_cascode_v | 1.470 | 1.464 | 1.474 |
| Wall time | 4.3 s | 6.6 s | 165 to 185 s |

The merged cell is within 0.2% of the schematic in stack current. Its lift is 6.5 mV lower because the extracted wiring puts about 0.8 pF on cgate (0.29 pF to vss, 0.27 pF to mid, 0.19 pF to drain, 0.07 pF to vddpa), and that capacitance divides the swing coupled through the 6 pF bootstrap capacitor. The per-finger netlist runs about 25 times slower than the merged one.

## Slow and fast corners

| Figure | Schematic slow | Merged slow | Schematic fast | Merged fast |
|---|---|---|---|---|
| i_stack_01_ma | 51.30 | 51.60 | 46.90 | 46.65 |
| i_stack_02_ma | 93.22 | 93.77 | 88.85 | 88.32 |
| i_stack_03_ma | 122.93 | 123.81 | 124.01 | 123.31 |
| lift_v | 0.456 | 0.454 | 0.338 | 0.328 |
| vgs_cascode_v | 1.445 | 1.444 | 1.470 | 1.461 |
| Wall time | 3.8 s | 6.3 s | 5.5 s | 6.3 s |

Both rows are met on the merged cell at all three corners. The smallest margins are 12% on stage_current (fast) and 0.08 V on stage_lift (fast). The stage_ron row is 2.725 ohm at slow against 2.8 ohm on both the schematic and Magic's netlist, since a capacitance-only extraction leaves the DC path unchanged.

## Why the per-finger netlist differs

The per-finger netlist gives 2.2% more stack current and 13 mV more lift than the merged one. To find the cause we made two test netlists, each merged except for one device kind, and ran them at tt like the others.

| Netlist | i_stack_03_ma | lift_v | Wall time |
|---|---|---|---|
| Merged | 128.69 | 0.3953 | 6.6 s |
| Cascodes per finger, switch and clamp merged | 131.57 | 0.4080 | 140 s |
| Switch and clamp per finger, cascodes merged | 128.52 | 0.3956 | 34 s |
| Per finger | 131.50 | 0.4081 | 165 s |

Nearly all of the difference comes from the cascodes. The kit's hv NMOS model gives every instance a fixed gate resistance (rgo = 35 ohm, not divided by ng). The twelve drawn instances therefore put 2.9 ohm between cgate and the cascode channel, in front of about 6.6 pF of gate, which is a time constant near 19 ps. Magic's 600 finger lines put 0.06 ohm there. With the smaller resistance the lift reaches the channel sooner, so at the measuring instant the cascode has 10 mV more Vgs and the stack carries more current. The merged netlist, with one device for each PCell, is the circuit that the model is written for.

The lv outer fringe capacitance (cfrw, written as 2e-16/ng in the kit's lv parameters) is counted once per device line, so the merged switch carries it once and Magic's 140 switch lines carry it 140 times. That adds gate capacitance, which only changes how fast the driver moves the gate. The bench samples with the gate already high, so the lv devices account for -0.1% of the current and nothing of the lift here. Its effect on the driver delay belongs to the driver bench, which was not run on the drawn stage here.

These two test runs only check the cause. Their netlists were made from the two files above and live only in build/stage.

The figures above are for the 700 um switch of that revision. The switch has since been widened to 1099 um in the same 140 fingers (doc/notes/stage-current-hot.md), and the merge treats it the same way: one device, ng = 140, w = 1099 um.
