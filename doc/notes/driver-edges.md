# Driver gate edges with the 6 pF bootstrap capacitor

The driver (spice/kiebal_driver.spice) is a NOR of rfin and hold followed by one inverter on VDDD. Its stage load has a 6 pF bootstrap capacitor (cap_cmim 63 x 63 um) beside the 700 um switch gate. While the switch is off, the clamp PMOS holds the far plate at VDDPA, so the driver sees about 7 pF at the start of each rising edge. The driver bench (benches/blocks/driver.sp) uses exactly this load, two drivers on each 50 ohm source.

## First cut on the larger load

The first cut (40/120 um NOR, 160/320 um inverter) failed the driver bench at slow (signoff sim, driver bench, slow corner, schematic). The gate never reached 90 % of VDDD within a half period, so the 10-90 % edge measurements failed. At fast its edges were 139/128 ps and the gate peaked at 1.22 V of 1.26 V. In the whole PA this is the gate that stops near 1.02 V at slow.

## What limits the edges

A wider output inverter alone did not help. With 500/1000 um the slow edges were still 122/95 ps, because the NOR output then took 150 ps or more to swing and did not reach VDDD within a half period. A wider NOR loads the pin. Each pin drives two NORs through 50 ohm, and at 80/280 um the pin already takes 62 ps for 20-80 % at slow. Going further (120/360 um and up) left the pin or the NOR output short of its rails, and the bench failed.

The pin is not the only limit. With the bench source at 5 ohm instead of 50 ohm (18 ps input edge), the schematic sizes of the time (with a 900 um run PMOS) still gave 100/85 ps at slow, because the NOR cannot charge the 1.6 pF of the output inverter faster. Two stages from a 50 ohm pin into 7 pF is roughly a fanout of 5 to 6 per stage, which by tables/inverter_delay.csv means fo4-like edges of 90 to 120 ps at slow. The 60 ps aim needs a third stage or a lighter load, and a third inverter breaks the gate = rfin OR hold function.

A split output stage (one NOR for the PMOS, one for the NMOS) was also simulated. With the skew needed for break-before-make, each output device turns on on the slow edge of its NOR, and every gate measurement failed at slow.

## Sizes

On the schematic, a sweep at slow over the NOR, the run PMOS and the output inverter gave its best edges near 80/280 um for the NOR and 400/1100 um for the inverter, with 118/101 ps at 181 ps of delay. Those sizes were drawn first. The drawn cell's extraction (note Driver delay at the slow corner) carries its own wiring and the kit's post-layout device models, and on it a smaller output PMOS and RF PMOS gave both a shorter delay and better edges. Those sizes were 90/220 um for the NOR, 900 um at L = 0.2 um for the run PMOS and 450/900 um for the inverter. The wide hold pull-down that keeps a held nor_out at ground later moved them to 112/240 um and 540/800 um (doc/notes/driver-held-dip.md).

| Figure, driver bench at slow | 80/280, 400/1100, schematic with wire loads | 90/220, 450/900, extracted |
|---|---|---|
| Delay (ps) | 181.0 | 141.9 |
| Gate edge 10-90 %, rise / fall (ps) | 118 / 101 | 99 / 77 |
| Gate above 90 % / below 10 % of VDDD, share of the half period (%) | 57 / 36 | 58 / 56 |
| Duty cycle (%) | 58.3 | 55.1 |
| Gate peak (V) | 1.140 | 1.148 |

The other corners are in the note Driver delay at the slow corner.

## Open points

The edges at slow are 99/77 ps, still above the 60 ps aim, though the gate now reaches VDDD and stays above 90 % for 58 % of the half period.

The held current at fast is 1.47 uA a driver on the extracted cell. About 1 uA of it is the 450 um output NMOS, which is off with VDDD across it while held (2.2 nA/um, tables/mos_summary.csv).

The running power is 37 mW a driver at fast (29.3 mA at 1.26 V) and 32 mW at tt, above the 30 mW a stage in the section budget. Most of it is the 7 pF load itself (7 pF x 1.26 V squared x 2.45 GHz is 27 mW at fast).

The highest Vds is 1.29 V at fast, on the NOR output kicked above VDDD through the Miller capacitance when rfin falls with its 20 ps source edge, against the 1.32 V limit.

The stage switch has since grown from 700 to 1099 um (doc/notes/stage-current-hot.md), which adds about 0.6 pF of gate to each driver's load. On the merged driver, driver_delay at slow reads 143.5 ps against 150 ps (`signoff run signoff/kiebal.toml --only spec`).
