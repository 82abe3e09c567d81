# Driver gate edges with the 6 pF bootstrap capacitor

The driver (spice/kiebal_driver.spice) is still a NOR of rfin and hold followed by one inverter on VDDD. Its stage load now has a 6 pF bootstrap capacitor (cap_cmim 63 x 63 um) beside the 700 um switch gate. While the switch is off, the clamp PMOS holds the far plate at VDDPA, so the driver sees about 7 pF at the start of each rising edge. The driver bench (benches/blocks/driver.sp) uses exactly this load, two drivers on each 50 ohm source.

## First cut on the larger load

The first cut (40/120 um NOR, 160/320 um inverter) failed the driver bench at slow (signoff sim, driver bench, slow corner, schematic). The gate never reached 90 % of VDDD within a half period, so the 10-90 % edge measurements failed. At fast its edges were 139/128 ps and the gate peaked at 1.22 V of 1.26 V. In the whole PA this is the gate that stops near 1.02 V at slow.

## What limits the edges

A wider output inverter alone did not help. With 500/1000 um the slow edges were still 122/95 ps, because the NOR output then took 150 ps or more to swing and did not reach VDDD within a half period. A wider NOR loads the pin. Each pin drives two NORs through 50 ohm, and at 80/280 um the pin already takes 62 ps for 20-80 % at slow. Going further (120/360 um and up) left the pin or the NOR output short of its rails, and the bench failed.

The pin is not the only limit. With the bench source at 5 ohm instead of 50 ohm (18 ps input edge), the chosen sizes (with a 900 um run PMOS) still gave 100/85 ps at slow, because the NOR cannot charge the 1.6 pF of the output inverter faster. Two stages from a 50 ohm pin into 7 pF is roughly a fanout of 5 to 6 per stage, which by tables/inverter_delay.csv means fo4-like edges of 90 to 120 ps at slow. The 60 ps aim needs a third stage or a lighter load, and a third inverter breaks the gate = rfin OR hold function.

A split output stage (one NOR for the PMOS, one for the NMOS) was also simulated. With the skew needed for break-before-make, each output device turns on on the slow edge of its NOR, and every gate measurement failed at slow.

## Sizes chosen

A sweep at slow over the NOR (60 to 180 um NMOS, 160 to 480 um RF PMOS), the run PMOS (300 to 900 um) and the output inverter (250 to 600 um NMOS, 700 to 1300 um PMOS) gave its best edges near 80/280 um for the NOR and 400/1100 um for the inverter. The PMOS is 2.75 times the NMOS because the rising gate edge was the slower one. The run PMOS stays at 640 um and L = 0.2 um. At 450 um and L = 0.2 um the NOR output rose too slowly and the gate did not reach 10 % of VDDD on its fall at slow. At 450 um and L = 0.13 um the results at slow were the same as with 640 um at L = 0.2 um, with 0.66 pF on hold instead of 1.54 pF, but the held current at fast rose from 1.41 to 1.87 uA.

## Results

signoff sim, driver bench, schematic:

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay from the source, mean of both edges (ps) | 157.3 | 181.0 | 139.3 |
| Rise / fall delay (ps) | 149.4 / 165.2 | 164.1 / 197.8 | 138.9 / 139.7 |
| Delay from the loaded pin (ps) | 131.6 | 156.0 | 112.1 |
| Delay change per 10 mV of VDDD (ps) | 0.74 | 0.91 | 0.48 |
| Sideband from 10 mV ripple (dBc) | -44.9 | -43.1 | -48.7 |
| Gate edge 10-90 %, rise / fall (ps) | 94 / 85 | 118 / 101 | 78 / 81 |
| Gate above 90 % of VDDD, share of the half period (%) | 60 | 57 | 61 |
| Gate below 10 % of VDDD, share of the half period (%) | 53 | 36 | 61 |
| Gate peak (V) | 1.211 | 1.140 | 1.271 |
| Duty cycle (%) | 53.9 | 58.3 | 50.2 |
| Pin edge 20-80 % (ps) | 74 | 62 | 90 |
| VDDD current, running (mA) | 27.9 | 22.3 | 33.4 |
| VDDD power, running (mW) | 33.5 | 25.5 | 42.0 |
| VDDD current, held (uA) | 0.07 | 0.04 | 1.41 |
| Lowest gate voltage, held (V) | 1.199 | 1.138 | 1.259 |
| Highest device Vds (V) | 1.25 | 1.20 | 1.30 |

The slow delay of 181 ps exceeds the 150 ps budget in the plan. We accept it because the sideband is set by the measured VDDD sensitivity, not by the delay. About 25 ps of the delay is the RC of the 50 ohm pin, which does not move with VDDD, and at slow the driver gives 0.91 ps per 10 mV (-43 dBc) against 4.1 ps for -30 dBc. The sensitivity is lower than in the first cut, probably because a larger share of the delay now sits in the pin.

## Open points

The edges at slow are 118/101 ps, about twice the 60 ps aim, though the gate now reaches VDDD and stays above 90 % for 57 % of the half period. The falling edge at slow leaves the gate below 10 % for only 36 % of the half period, and the duty cycle there is 58 %.

The held current at fast is 1.41 uA against about 1 uA. Roughly 0.9 uA of it is the 400 um output NMOS, which is off with VDDD across it while held (2.2 nA/um, tables/mos_summary.csv). An output NMOS at L = 0.15 um did not lower it in simulation (1.76 uA). The hold input is still 1.5 pF a driver (3.1 pF a section).

The running power is 42 mW a driver at fast and 33.5 mW at tt, above the 30 mW a stage in the section budget. Most of it is the 7 pF load itself (7 pF x 1.26 V squared x 2.45 GHz is 27 mW at fast), the rest is crowbar current through the output inverter on the slow NOR edges.

The highest Vds is 1.30 V at fast, on the NOR output as before, against the 1.32 V limit.
