# Driver delay at the slow corner

The pre-driver (spice/kiebal_driver.spice) is a NOR of rfin and hold followed by one inverter, so gate = rfin OR hold. At the slow corner (ss, 1.14 V, -40 C) the RF path from the 50 ohm source to the stage gate must take at most 150 ps. The project row driver_delay holds the driver bench (benches/blocks/driver.sp) to it, and the drawn cell's own row driver_cell_delay (signoff/kiebal_driver.toml) holds the cell bench (benches/cells/driver_delay.sp) to it. In both benches each 50 ohm source drives two drivers, and each driver drives a stage gate of about 7 pF while the clamp conducts (1.2 pF of switch gate and the 6 pF bootstrap capacitor).

## Where the time goes

With the previous sizes (80/280 um NOR, 640 um run PMOS, 400/1100 um inverter) the schematic gave 180.9 ps at slow with its estimated wire loads and 177.7 ps without them. Of the 177.7 ps, the pin took 24 ps to its 50 % point, the NOR 79 ps (rising input) and 90 ps (falling input) from there to nor_out's 50 % point, and the inverter the rest. With the bootstrap capacitor taken out of the load the delay only fell to 166.7 ps, so most of the path is the pin and the NOR, not the output load. The pin is an RC of 50 ohm and two NOR inputs, and the NOR only switches hard once that slow input is well past the lv threshold (0.50 V at slow).

## Attempts on the schematic

Each attempt below was simulated with ngspice on the driver bench deck that `signoff sim signoff/kiebal.toml driver --corner slow` writes, with the variant netlist in place of the cell. The variants and the scripts that swept them stayed in build/driver and are not part of the project.

| Attempt | What changed | Delay at slow | Other figures |
|---|---|---|---|
| 1. Split between NOR and inverter, NOR skew | 144 combinations: NOR pull-down 50 to 95 um, RF PMOS 200 to 320 um, inverter 300 to 500 um NMOS and 900 to 1300 um PMOS | 164.8 ps at best (80/200, 400/900) | that best case has a duty cycle of 65 % and the gate below 10 % of VDDD for only 17 % of the half period. The best balanced case (65/200, 400/900) gave 167.4 ps at 58 % |
| 2. Tapered chain with the right parity | NOR and three inverters, which keeps gate = rfin OR hold. Six tapers from a 15/60 um NOR to 700/1600 um at the output | 207.6 to 213.8 ps | edges 60 to 85 ps rising and 40 to 64 ps falling, pin edge 16 to 28 ps, sideband -31.9 to -32.6 dBc. Each added stage costs about 50 ps at slow, more than the lighter pin saves |
| 3. Series device moved into the NMOS stack | NAND(rfin, run) followed by NAND(x, run), with run = not hold from a small inverter, so the RF PMOS has no series device. 15 sizes | 163.9 to 171.3 ps | held current 1.2 to 2.2 uA already at slow, because rfin still toggles the first NAND's NMOS while held |

None of them came near 150 ps on the schematic, and the NAND pair and the four-stage chain also change the plan's NOR-and-inverter structure, so neither was kept.

## On the drawn cell

The cell is now drawn (scripts/layout_driver.py, described in the note Driver layout), and its merged extraction is what the models configuration simulates once the cell carries its layout key. The merged netlist has pre_layout=0 on every device. In the kit's lv parameters that shortens the overlap length lov by 9 nm (NMOS) and 8.85 nm (PMOS), because the extraction now supplies the wiring that the schematic models approximate, so the same circuit reads faster once drawn.

| Attempt | What changed | Delay at slow | Run |
|---|---|---|---|
| 4. First drawing, previous sizes | both nets of every device taken to bands on the same side | 159.0 ps | driver bench on a copy of the models configuration with the driver's merged netlist |
| 5. Redrawn | each device's two nets leave on opposite sides, so they run side by side only over the active area. Wiring 1.64 pF down to 1.17 pF | 154.7 ps | pre_layout=0 devices with the extraction's wiring capacitors, which read 1.4 ps low against the merged netlist in attempt 4 |
| 6. Sizes set on the drawn cell | NOR 90/220 um, run PMOS 900 um, inverter 450/900 um, redrawn and extracted again | 141.9 ps | driver bench on the merged netlist, as attempt 4 |

In attempt 4 the wiring cost 24 ps: with pre_layout=0 devices as in attempt 5, the same devices gave 157.6 ps with the extracted capacitors and 133.7 ps without them. The nor_out net's 0.36 pF alone cost 15 ps, the gate net's 0.97 pF 7 ps, and rfin's 35 fF 6 ps, because rfin sits behind 50 ohm and its coupling to nor_out is Miller-multiplied. So the redraw went after the strips along which the two nets of a device run side by side. With less wiring on nor_out, a smaller output PMOS and a smaller RF PMOS then paid off. Attempt 6 came from about 75 combinations of NOR (70 to 100 um, 200 to 280 um), run PMOS (640 or 900 um) and inverter (350 to 500 um, 800 to 1100 um), run as in attempt 5, before the chosen sizes were drawn and extracted. The wider run PMOS takes 7 ps off the falling gate edge.

## Results

Driver bench, signoff sim at each corner. "Extracted" is the merged netlist of build/merged/kiebal_driver.spice in a copy of signoff/kiebal.toml with the driver's layout and extracted keys, as in the note Driver benches on the extracted driver. The schematic is spice/kiebal_driver.spice with no wire loads.

| Figure | Extracted tt | Extracted slow | Extracted fast | Schematic slow |
|---|---|---|---|---|
| Delay, mean of both edges (ps), row driver_delay at slow | 116.3 | 141.9 | 98.4 | 167.7 |
| Rise / fall delay (ps) | 110.4 / 122.2 | 131.6 / 152.2 | 96.6 / 100.2 | 146.9 / 188.5 |
| Delay from the loaded pin (ps) | 98.1 | 124.7 | 79.1 | 145.5 |
| Delay change per 10 mV of VDDD (ps) | 0.77 | 1.18 | 0.46 | 0.80 |
| Sideband from 10 mV ripple (dBc), row driver_sideband | -44.6 | -40.9 | -49.0 | -44.2 |
| Gate edge 10-90 %, rise / fall (ps) | 83 / 65 | 99 / 77 | 67 / 60 | 111 / 87 |
| Duty cycle (%) | 52.9 | 55.1 | 50.9 | 60.2 |
| Gate above 90 % / below 10 %, share of the half period (%) | 63 / 65 | 58 / 56 | 68 / 70 | 64 / 39 |
| VDDD current, running (mA) | 26.4 | 23.4 | 29.3 | 22.3 |
| VDDD current, held (uA) | 0.13 | 0.03 | 1.47 | 0.06 |
| Highest device Vds (V), row driver_vds | 1.235 | 1.183 | 1.288 | 1.195 |

The cell bench gives 140.2 ps at slow on the merged netlist and 169.5 ps on Magic's netlist with one line per finger, which is what `signoff run signoff/kiebal_driver.toml` simulates. The note Driver benches on the extracted driver explains the difference.

The pa bench at slow (`signoff sim ... pa --corner slow --samples 0`, with the stage and header extracted as signoff/kiebal.toml has them) gave these Pout figures:

| Driver | Pout (dBm) | Drain efficiency (%) |
|---|---|---|
| Previous sizes, schematic with its wire loads | 18.45 | 42.2 |
| These sizes, schematic | 18.66 | 42.6 |
| These sizes, extracted | 18.47 | 45.2 |

## Open points

The row is met on the extracted driver only, which is what signoff/kiebal.toml simulates: 141.9 ps at slow in the sign-off run of this revision. The driver's schematic reads 167.7 ps at slow.

The cell row driver_cell_delay misses on Magic's per-finger netlist (169.5 ps at slow). That netlist counts the lv outer fringe once per finger line, which the kit's models do not intend, so its figure is not the one that the models configuration uses.

With the extracted driver the whole circuit's ripple sideband at slow is -38.7 dBc, inside the -30 dBc limit but 10.8 dB worse than with the previous driver (note Driver benches on the extracted driver).

The schematic's falling gate edge is the slow one at slow (188.5 ps against 146.9 ps), with the gate below 10 % of VDDD for only 39 % of the half period. The extracted cell is balanced (55 to 58 %).
