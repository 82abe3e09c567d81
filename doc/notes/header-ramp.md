# Header gate ramp

The 9 mm header (L = 0.3 um) has a gate of about 33 pF, and its whole current change lies within about 0.3 V of gate swing. We drive the gate in three phases, each set by where the gate sits relative to a replica of the header:

| Phase | Turn-on | Turn-off |
|---|---|---|
| Fast | 3 um NMOS pulls the gate down until cond rises (header near 2 mA) | 30 um PMOS pulls the gate up until strong falls |
| Slow | rppd from the gate to ground, about 1 mA | rppd from VDDPA to the gate, about 2 mA |
| Finish | 8 um NMOS once strong rises | 30 um PMOS once cond falls |

In the slow phase the header's gate-drain capacitance holds the gate on a Miller plateau while VSEC moves, so the header current levels off near the load plus the VSEC charging current. The figures below come from signoff sim, header bench, schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| drop_mv | 32.8 | 30.4 | 32.8 |
| ioff_ua | 0.07 | 0.006 | 3.94 |
| ramp_on_ns | 5.0 | 6.4 | 4.1 |
| ramp_off_ns | 9.2 | 5.4 | 11.8 |
| vsec_settle_ns | 19.2 | 16.3 | 19.6 |
| vddpa_peak_v | 1.203 | 1.156 | 1.261 |
| vds_lv_v | 1.295 | 1.262 | 1.324 |
| vds_hv_v | 1.257 | 1.200 | 1.315 |
| iq_on_ua | 0.26 | 0.05 | 1.63 |

iq_on_ua is the VDDPA current less the header current with the header on. It is leakage of the driver and header at the fast corner, since no path conducts in either state.

## Failures met on the way

A fast pre-swing (two 30 um NMOS in series, about 0.4 V/ns) ran the gate past the conduction window before cond rose, and the header current went from 2 to 75 mA within 1 ns at tt. The falling gate also coupled through the detector devices and pushed cond 0.3 V below ground, which delayed the detector further. The starved detector NMOS had a gate length of 8 um and its gate-drain capacitance did most of the coupling. We starve it with an rhigh instead, so the NMOS itself is short, and we slowed the pre-swing to about 0.15 V/ns.

With the fast devices gated by two-device stacks, the middle node of a stack floated while both were off, and the en edge kicked it to 1.39 V (fast corner), 0.13 V above VDDPA. Each fast device now takes a single gate signal from a NOR or NAND of en_b and the detector output.

At the slow corner the strong detector rises while VSEC is only at 0.66 V, because its NMOS is close to threshold at -40 C. The finish then pulled the header to about 100 mA while VSEC was still charging. A smaller finish device (8 um instead of two 30 um in series) reduced the peak to 88 mA (header bench, slow corner).

## Open points

- ramp_on_ns is 4.1 at the fast corner and ramp_off_ns is 11.8, both just outside 5 to 10 ns. The spread comes from strong, whose trip point follows the NMOS corner. A strong detector starved through a resistor like cond, or a VSEC-based end of the slow phase, should narrow it.
- vds_lv_v is 1.324 at the fast corner. cond still dips about 70 mV below ground during the pre-swing, and the inner nodes of the NOR and NAND gates swing 0.1 to 0.19 V outside the rails at the en edges.
