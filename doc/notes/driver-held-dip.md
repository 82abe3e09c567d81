# Held driver's nor_out dip

While a section is held (hold high, switch held on), its drivers still see RFIN toggling. Each falling RFIN edge couples through the gate-drain overlap of the NOR (about 0.1 pF from Xnor_n and Xnor_p, with the wiring) into nor_out, which sits on about 2.2 pF of output inverter gate. With the 2 um hold pull-down that was there, nor_out went 52 mV below ground on the driver bench at fast, and the output PMOS and NMOS then saw VDDD plus the dip across their gates. In shutdown at fast VDDD rings to 1.309 V about 2 ns after hold rises, so the held driver's gate figure read 1.365 V (xtop.x2.xdrv_b.xout_p for |Vgs|, xout_n for |Vgd|), and in step it read 1.322 V. Both miss the 1.32 V lv limit.

The dip is charge sharing, so a keeper device must have a low resistance through the 60 ps pin edge. We widened the hold pull-down to 320 um, which holds nor_out within about 6 mV, and resized the NOR and the output inverter so that the driver keeps its delay and duty cycle with the extra load on nor_out.

| Device | Before | Now |
|---|---|---|
| Xhold_n | 2 um | 320 um, 80 fingers of 4 um |
| Xnor_n | 90 um, 25 fingers | 112 um, 28 fingers |
| Xnor_p | 220 um, 55 fingers | 240 um, 60 fingers |
| Xout_n | 450 um, 125 fingers | 540 um, 150 fingers |
| Xout_p | 900 um, 180 fingers | 800 um, 160 fingers |
| Xrun_p | 900 um at L = 0.2 um | unchanged |

## Results

Driver bench at each corner and whole-circuit benches, all on the merged extraction of the redrawn cell (`signoff sim signoff/kiebal.toml BENCH --corner C --samples 0`). The "before" column is the previous cell in the same state of the other cells, except for the shutdown and step gate figures, which are the rows that missed.

| Figure | Before | Now |
|---|---|---|
| nor_out minimum of the held driver, driver bench at fast | -51.8 mV | -6.1 mV |
| driver_delay at slow (row, at most 150 ps) | 143.1 ps | 147.9 ps |
| Cell bench delay at slow (row driver_cell_delay) | not run | 147.1 ps |
| driver_sideband at slow (at most -30 dBc) | -41.2 dBc | -41.3 dBc |
| Duty cycle at slow | 55.7 % | 56.1 % |
| Gate edges at slow, rise / fall | 104 / 78 ps | 111 / 71 ps |
| Highest lv Vds, Vgs or Vgd on the driver bench, slow / fast (1.242 V at tt now) | 1.197 / 1.312 V | 1.190 / 1.296 V |
| Held driver's VDDD current at fast | 1.58 uA | 1.99 uA |
| shutdown at fast, lv Vgs / Vgd | 1.365 / 1.365 V | 1.3169 / 1.3167 V |
| shutdown at fast, VDDD peak | 1.309 V | 1.311 V |
| step at fast, lv Vgs / Vgd | 1.322 / 1.322 V | 1.2991 / 1.2858 V |
| step at fast, held driver's VDDD less nor_out | 1.322 V | 1.2796 V |
| ripple at slow, sideband (at most -30 dBc) | -38.80 dBc | -38.24 dBc |
| powerdown at fast, current (at most 20 uA) | 15.02 uA | 17.50 uA |
| pa at slow, Pout / drain efficiency | 19.00 dBm / 45.8 % | 19.04 dBm / 46.5 % |

The shutdown figure is now VDDD's own ring (1.311 V at 41.7 ns) plus 6 mV of dip at the same moment. The rail alone leaves 9 mV to the limit, so no keeper can give more than that.

In step the lv gate figures are now set by other cells (the control cell's sense PMOS for |Vgs| and a stage switch for |Vgd|), and the held driver's own worst is 1.2796 V.

The power-down current grew by 2.5 uA, all of it on VDDD. The wider output NMOS, which is off with VDDD across it while held, adds 0.2 uA a driver (2.00 against 1.79 uA in an operating point of one held driver at fast). The rest is leakage that the old dip used to hide. With nor_out below ground on every RFIN edge, the output NMOS had a negative gate voltage for part of each cycle and leaked less, so the previous driver drew 1.58 uA held on the driver bench with RFIN running against 1.79 uA static. The new one draws 1.99 uA in both cases. The hold pull-down itself is on while held and adds nothing.

## Attempts

Each attempt was run on the driver bench deck that signoff writes, with the driver subcircuit edited in a copy of the merged netlist, and then on the redrawn and extracted cell where stated. The scratch copies stayed in build/driver.

| Attempt | What changed | nor_out at fast | driver_delay at slow | Other figures |
|---|---|---|---|---|
| 1 | Xhold_n alone at 100, 200, 300 and 400 um, NOR and inverter as before | -13.6, -8.6, -6.4, -5.1 mV | 144.7, 146.2, 147.7, 149.1 ps | duty unchanged on the netlist edit, no wiring for the wider device |
| 2 | Xhold_n 400 um with a NOR of 120/200 um, which read about 3 ps faster in a sweep of the NOR, drawn and extracted | -5.0 mV | 150.4 ps with stacked strips, 147.8 ps with light strips | shutdown at fast 1.3150 / 1.3149 V with VDDD at 1.3102 V, step at fast 1.3049 / 1.2860 V. Duty cycle 64.7 % at slow, and pa at slow 19.32 dBm with 40.1 % drain efficiency |
| 3 | Xhold_n 400 um, NOR 112/240 um, inverter 540/800 um, drawn and extracted | -4.9 mV | 149.3 ps | duty 56.5 % at slow, pa at slow 19.05 dBm and 46.3 % |
| 4 | as attempt 3 with Xhold_n 320 um, drawn and extracted (kept) | -6.1 mV | 147.9 ps | the Results table above |

In attempt 1 the delay grew by about 1.5 ps for every 100 um, a third of it from the drain junction and the rest from the gate-drain overlap to the hold net. The dip falls roughly as the square root of the width, so beyond 400 um each step buys little.

Attempt 2 met the gate rows but moved the duty cycle. The wider pull-down sped the rising gate while the extra load on nor_out slowed the falling one, so the switch stayed on longer and the pa bench lost 5.7 points of drain efficiency at slow. The cause and the fix are in doc/notes/driver-duty-hold.md. Its first drawing also missed the delay row, as doc/notes/driver-hold-strips.md describes.

Attempt 3 rebalanced the driver with a stronger RF PMOS and an output inverter whose threshold sits lower, which brings the falling gate edge forward. It left only 0.7 ps of the delay budget, so attempt 4 gave up 1 mV of dip for 1.4 ps of delay.

## Other designs considered

An NMOS holding mid low while held left the dip at -50 mV, because the coupling is into nor_out directly. Swapping the PMOS stack so that the run PMOS sits at nor_out would take the RF PMOS's overlap off nor_out, but the 900 um run PMOS's drain would then load nor_out in normal operation, which costs more than the keeper.
