# Driver power

The four pre-drivers drew 139.9 mW of VDDD in pa at tt with both sections on, 42 % of the macro's DC power, so they cost more overall efficiency than any other block. The project row pa_vddd_power asks for at most 80 mW. This note gives where a driver's power goes, what was weighed and what was built. The row stays unmet, with three recorded attempts (doc/notes/attempts/driver-power-1-resize.md, driver-power-2-gate-coil.md and driver-power-3-bootstrap.md).

## Where one driver's power goes

We split the driver's supply in a copy of the driver bench at tt (one driver on a stage whose drain sits at 20 ohm from VDDPA, the merged netlist of each driver): the NOR's share through the run PMOS, the output inverter's share, and a 0 V source in the gate pin.

| Share at tt, one driver | 540/800 um inverter | 450/600 um inverter |
|---|---|---|
| Stage gate pin, charge a cycle | 7.69 pC | 7.61 pC |
| Stage gate pin, that charge from VDDD | 22.6 mW | 22.4 mW |
| Output inverter, own drain and wiring | 4.6 mW | 3.5 mW |
| NOR, charging nor_out (the inverter's gate) | 7.2 mW | 6.0 mW |
| Whole driver | 34.4 mW | 31.9 mW |

The stage gate pin takes 7.7 pC a cycle, 6.4 pF at 1.2 V, although its net power (v times i) is only 7.5 mW. Most of the charge goes into the 6 pF bootstrap capacitor, whose other plate the cascode's Cgs drags down when the switch closes (doc/notes/section-bootstrap.md). The four pins alone therefore need about 90 mW of VDDD at tt, more than the row allows before any loss inside the drivers.

Shoot-through is small. Integrating the output NMOS's channel current while the gate rises, and the PMOS's while it falls, gave 0.027 and 0.022 pC a cycle against 8.8 pC through each device, because the 6.4 pF load barely moves while nor_out crosses the threshold. An output stage whose two devices are driven apart would save about 0.3 % of the driver's power and cost delay on both edges, so it was not built.

## What was built

With the pin charge fixed by the stage, only the inverter's own capacitance and the charge of nor_out can go. A sweep on the merged netlist with scaled widths (driver bench at tt and slow, 45 size sets, with the old cell's wiring capacitors kept) showed that the 540/800 um inverter was wider than the delay needs, because a lighter nor_out speeds up the NOR by more than the slower output edge costs. The narrower inverter does cost Pout, since the gate edges slow down (pa at tt, scaled netlists):

| Inverter, RF PMOS | VDDD (mW) | Pout (dBm) | Overall efficiency (%) |
|---|---|---|---|
| 540/800 um, 240 um (before) | 139.9 | 19.47 | 26.41 |
| 450/600 um, 200 um | 132.1 | 19.34 | 26.70 |
| 400/550 um, 200 um | 129.7 | 19.26 | 26.66 |
| 350/500 um, 200 um | 126.4 | 19.15 | 26.60 |
| every device at 0.6 times | 121.8 | 19.03 | 26.49 |

The overall efficiency is flat within 0.3 points, so we took the set with the best of it and the least loss of Pout: the inverter at 450/600 um and the RF PMOS at 200 um, with the NOR pull-down, hold pull-down and run PMOS unchanged. The run PMOS's gate never switches, and mid barely moves, so its size costs no power. The drawn cell (scripts/layout_driver.py, sizes from the netlist) gave these on the driver bench, signoff sim on the merged netlist:

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay, row driver_delay at slow (ps) | 116.1 | 140.4 | 98.8 |
| Sideband estimate (dBc) | -44.6 | -40.8 | -49.1 |
| Gate edges, rise / fall (ps) | 109 / 62 | 131 / 77 | 89 / 55 |
| Duty cycle (%) | 54.0 | 56.8 | 51.6 |
| VDDD current of one driver (mA) | 26.5 | 23.0 | 29.8 |
| Held supply current (uA) | 0.08 | 0.01 | 1.74 |

The delay at slow fell from 147.9 to 140.4 ps, which gives the ripple row more room as well. In pa at tt the whole circuit then read 130.5 mW of VDDD, 19.36 dBm and 26.88 % overall efficiency (signoff sim pa at tt). The sign-off run's figures are in the datasheet.
