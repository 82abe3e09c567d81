# Feed coils of the section

The feed coils were first set from each drain's Class E condition with 1.45 pF of stage drain capacitance (la = 1.9 nH, lb = 1.1 nH). The scratch sweeps below ran the whole circuit for 30 ns in ngspice with a plain PMOS header and inverter control in place of those two cells, and report the last 24 carrier periods. They were run before the final driver existed, with a stand-in NOR and inverter about 1.5 times as large.

## Balance of the two drains
Stage B sees the balun's series capacitor and stage A its series coil, so at 2.45 GHz drain A sees an extra -1/Z0 of susceptance and drain B +1/Z0. Pairs that did not keep 1/(w lb) = 1/(w la) + 2/Z0 lost their differential phase, and Pout fell from 18.4 dBm to about 13 dBm at tt (la = 3.5 nH with lb = 2.0 nH, and la = 5 nH with lb = 3 nH). Every later point keeps that relation.

## Sweep of la with lb balanced, tt
| la (nH) | lb (nH) | Pout (dBm) | Drain efficiency (%) | Peak drain (V) |
|---|---|---|---|---|
| 1.6 | 1.00 | 18.3 | 32.7 | 2.86 |
| 2.0 | 1.15 | 18.4 | 36.6 | 2.69 |
| 2.6 | 1.30 | 18.4 | 39.2 | 2.50 |
| 3.0 | 1.35 | 18.4 | 39.9 | 2.45 |
| 3.5 | 1.44 | 18.4 | 40.4 | 2.41 |
| 4.5 | 1.58 | 18.4 | 40.7 | 2.34 |

At slow, la = 3.5 nH gave 17.5 dBm and 38.3%, against 17.2 dBm and 29.9% at la = 1.6 nH. Smaller feed coils bring the drains nearer the Class E admittance target that the ac_drain bench prints, but the coil's circulating current and the stack loss grow faster than the switching loss falls. We use la = 3.5 nH and lb = 1.44 nH. The drain then peaks near 2 x VSEC, well inside the 3.6 V hv limit, so the drains run below their Class E optimum and this is where further Pout and efficiency are to be found.

A lower Z0 of 62 ohm and a stage 1.4 times wider were also run at slow. Neither raised Pout (17.2 to 17.5 dBm) and both lowered the efficiency by 4 to 8 points, because the stack and driver losses grow with the current and the gate charge.
