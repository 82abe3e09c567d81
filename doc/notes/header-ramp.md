# Header gate ramp

The 9 mm header (L = 0.3 um) has a gate of about 33 pF, and its whole current change lies within about 0.3 V of gate swing. We drive the gate in three phases, each set by where the gate sits relative to a replica of the header:

| Phase | Turn-on | Turn-off |
|---|---|---|
| Fast | 1.5 um NMOS pulls the gate down until cond rises (header near 5 mA) | 30 um PMOS pulls the gate up until strong falls (replica at about 180 mA) |
| Slow | rppd from the gate to ground, about 1 mA | rppd from VDDPA to the gate, about 3 mA |
| Finish | 8 um NMOS once strong rises (replica at about 100 mA) | 30 um PMOS once cond falls |

In the slow phase the header's gate-drain capacitance holds the gate on a Miller plateau while VSEC moves, so the header current levels off near the load plus the VSEC charging current. The turn-on finish waits until the gate has left the plateau, which happens only once VSEC is close to VDDPA, so the finish adds little current.

Both detectors are L = 0.3 um replicas of the header whose drain is loaded by an rhigh, so each trips at a header current and not at a gate voltage. strong has two loads. The turn-on load is enabled by en through a gate that strong itself turns off, so strong latches high through the replica once it trips, and no current flows with the header on. The turn-off load is enabled by en_b. With the gate at VDDPA the replicas are off, so neither state has a DC path.

The fast-path gates are inverters with en (or en for the NMOS source) as their supply, plus one device that holds the output off. They have no inner stack node.

The figures below come from signoff sim, header bench, schematic. The 10 to 90% ramps must lie within 5 to 10 ns, and VSEC must be within 2% about 20 ns after the on edge.

| Figure | tt | slow | fast |
|---|---|---|---|
| drop_mv | 32.8 | 30.4 | 32.8 |
| ioff_ua | 0.06 | 0.002 | 3.92 |
| ramp_on_ns | 6.9 | 8.7 | 5.6 |
| ramp_off_ns | 7.7 | 5.7 | 9.0 |
| vsec_settle_ns | 19.6 | 20.5 | 19.0 |
| ihdr_peak_ma (load) | 66 (61) | 70 (58) | 71 (64) |
| vddpa_peak_v | 1.204 | 1.151 | 1.263 |
| vds_lv_v | 1.241 | 1.215 | 1.294 |
| vds_hv_v | 1.614 | 1.555 | 1.649 |
| iq_on_ua | 0.25 | 0.04 | 1.58 |

iq_on_ua is the VDDPA current less the header current with the header on. It is leakage of the driver and header at the fast corner.

## Failures met on the way

A fast pre-swing (two 30 um NMOS in series, about 0.4 V/ns) ran the gate past the conduction window before cond rose, and the header current went from 2 to 75 mA within 1 ns at tt. The falling gate also coupled through the detector devices and pushed cond 0.3 V below ground, which delayed the detector further. The starved detector NMOS had a gate length of 8 um and its gate-drain capacitance did most of the coupling. We starve it with an rhigh instead, so the NMOS itself is short, and we slowed the pre-swing.

With the fast devices gated by two-device stacks, the middle node of a stack floated while both were off, and the en edge kicked it to 1.39 V (fast corner), 0.13 V above VDDPA. The next form, static NOR and NAND gates, had the same fault: the NMOS stack node of the finish-up NAND went to -0.17 V when cond_ll fell, which put 1.43 V across the upper NMOS (header bench, fast corner). The first version of the bench missed this, because its stack check chained ngspice's vecmax with two arguments, which builds a complex number and kept only the first value. The bench now lists every drain-source pair of the cell in one vector. The gates are now inverters supplied from en, as described above.

cond still dipped 70 mV below ground during the pre-swing at the fast corner, putting 1.324 V across the cond replica. The dip is the replica's gate-drain current times the rhigh, and that product does not depend on the replica width. We raised the trip current from 2 to 5 mA (rhigh from 60 to 15 um) and lowered the threshold of the first cond buffer (0.5 um PMOS, 4 um NMOS), so the rhigh is a quarter as long. We also halved the pre-swing device to 1.5 um, because cond needs about 1 ns to rise and the faster pre-swing ran into the window meanwhile. The worst lv Vds at the fast corner is now 1.294 V, on slow_n (its drain slow_dn reaches 1.294 V), and cond's replica sees 1.288 V.

The first strong detector was a ratioed inverter of a 2 um replica against a 2 um NMOS at L = 0.5 um, both on the gate. Its NMOS sits near threshold at that gate level, so it tripped at about 62 mA of header capability at the slow corner and 225 mA at the fast corner. At slow the turn-on finish then started with VSEC at 0.66 V and the header current peaked at 88 mA, and the turn-off pre-swing ran into the window (ramp_off 5.4 ns). At fast the pre-swing up stopped early, and the turn-off took 11.8 ns. The replica with rhigh loads fixed the spread. We then tuned the loads and the slow pull-up together, because a stronger pull-up (rppd 3 um long instead of 8 um) was needed to bring the fast turn-off under 10 ns.

At the slow corner en rose 2.2 ns after the on edge, most of it the rise of the hv PMOS side of the latch. Widening the hv NMOS from 4 to 8 um alone changed little. The enable buffer now starts from shift_b, which the hv NMOS pulls down, and with the same strong loads this brought vsec_settle_ns at slow from 23.4 to 21.2 ns (scratch ngspice, strong turn-on rhigh 8 um). The larger NMOS couples the on edge into the latch nodes, which now swing 0.2 to 0.4 V outside the rails (vds_hv_v 1.65 V against 3.6 V). That also appears as gate-source voltage on the first enable inverter, but no lv Vds is affected.

## Trade-offs and open points

- The turn-on load of strong trades overshoot against settling at the slow corner. With rhigh lengths of 8, 8.5 and 9 um the peak current was 66, 70 and 74 mA and vsec_settle_ns was 21.2, 20.5 and 19.8 (scratch ngspice, slow corner). We kept 8.5 um, which leaves the slow corner 0.5 ns over 20 ns.
- ramp_on_ns at the fast corner is 5.6 with little margin. The slow pull-down is resistive, so its current follows the gate level in the window, which is highest at the fast corner.
- vds_lv_v at the fast corner is 1.294, 4 mV above the 1.29 V aim and 26 mV below the 1.32 V limit.
