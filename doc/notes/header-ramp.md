# Header gate ramp

The 11.25 mm header (L = 0.3 um) has a gate of about 41 pF, and its whole current change lies within about 0.3 V of gate swing. We drive the gate in three phases, each set by where the gate sits relative to a replica of the header:

| Phase | Turn-on | Turn-off |
|---|---|---|
| Fast | 0.75 um NMOS pulls the gate down until cond rises (header near 5 mA at DC) | 15 um PMOS pulls the gate up until strong falls (near 300 mA of header saturation current) |
| Slow | rppd from the gate to ground, about 1 mA | rppd from VDDPA to the gate, about 2.2 mA |
| Finish | 8 um NMOS once strong rises (replica at about 100 mA) | 30 um PMOS once cond falls |

In the slow phase the header's gate-drain capacitance holds the gate on a Miller plateau while VSEC moves, so VSEC slews at the slow-path current over that capacitance and the header current is the load plus the VSEC charging current. The turn-on ramp reaches its 90% point once the load current has grown to 90% of the final current less the charging current, which makes the 10 to 90% time roughly 0.9 VSEC / slew less the 2.9 ns of the 14.5 ohm load on the 200 pF VSEC decoupling. The turn-on finish waits until the gate has left the plateau, which happens only once VSEC is close to VDDPA, so the finish adds little current.

Both detectors are L = 0.3 um replicas of the header whose drain is loaded by an rhigh, so each trips at a header current and not at a gate voltage. strong has two loads. The turn-on load is enabled by en through a gate that strong itself turns off, so strong latches high through the replica once it trips, and no current flows with the header on. The turn-off load is enabled by en_b. With the gate at VDDPA the replicas are off, so neither state has a DC path.

The fast-path gates are inverters with en (or en for the NMOS source) as their supply, plus one device that holds the output off. They have no inner stack node.

## Figures on the drawn header

The figures below come from `signoff sim signoff/kiebal.toml header --corner C --samples 0` (C is tt, slow or fast), with the merged netlist of the drawn 11.25 mm header (build/merged/kiebal_header.spice), the drive from its schematic and the bench loaded at 84 mA at fast (14.5 ohm). The 10 to 90% ramps must lie within 5 to 10 ns, and VSEC should be within 2% about 20 ns after the on edge.

| Figure | tt | slow | fast |
|---|---|---|---|
| drop_mv | 34.8 | 32.3 | 34.8 |
| ioff_ua | 0.067 | 0.001 | 4.27 |
| ramp_on_ns | 6.78 | 8.39 | 5.70 |
| ramp_off_ns | 6.98 | 5.75 | 6.08 |
| vsec_settle_ns | 17.3 | 19.7 | 17.3 |
| t_off_ns (off edge to 10% current) | 12.8 | 13.3 | 12.7 |
| ihdr_peak_ma (load) | 89.7 (79.8) | 101.0 (75.9) | 88.8 (83.9) |
| vddpa_peak_v | 1.207 | 1.147 | 1.267 |
| vds_lv_v | 1.225 | 1.220 | 1.277 |
| vds_hv_v | 1.604 | 1.545 | 1.642 |
| iq_on_ua | 0.29 | 0.05 | 1.73 |

With the replicas mismatched (`signoff sim signoff/kiebal.toml header --corner tt --samples 5`), ramp_on_ns reads 6.74 to 6.83 and ramp_off_ns 6.79 to 7.30 over the five samples. The header_drop cell row at 84 mA (`signoff sim signoff/kiebal_header.toml header_drop`) reads 36.4, 35.5 and 34.7 mV at tt, slow and fast. doc/notes/header-current.md has the widening from 9 mm and the re-tuning that came with it. The figures and runs below, up to the end of "Re-tuning for the drawn header", are those of the 9 mm header on its 19 ohm (60 mA) load.

The whole-circuit benches that exercise the drive were run at tt (step also at fast), with the drawn header and every other cell from its schematic. wake gives 16.7 ns. step gives 4.94 dB and an lv peak of 1.301 V. shutdown gives 1.248 V lv and 1.213 V on VDDPA. The three powerup benches give lv peaks of 1.306, 1.307 and 1.312 V (VDDPA first, VDDD first, both), each across an off header while VDDPA overshoots at the end of its ramp, with VSEC below 0.2 uV. Every one of those rows is met at tt. The step bench at fast misses its lv row with this drive and with the previous one, as described in "Disabled header at fast in the step bench".

## Re-tuning for the drawn header

The drive had been tuned against a one-device schematic header with estimated wire loads. On the merged netlist of the drawn header the header bench gave ramp_on_ns 4.83 at tt and 3.99 at fast, and ramp_off_ns 4.38 at tt and 1.80 at slow. The two edges failed for different reasons.

Turning on, the ramp was simply too fast. VSEC slewed at 0.13 V/ns at tt and 0.16 V/ns at fast on the plateau, almost all of it set by the slow-path rppd. cond also rose late. The replica's drain node, with its rhigh of about 40 kohm and about 40 fF, lags the gate by 1.5 to 2 ns, so cond_l rose with about 20 mA in the header at tt although the DC trip is near 5 mA.

Turning off, the pre-swing ran past the trip. At slow the 30 um PMOS moved the gate at about 0.2 V/ns, and strong with its buffers lagged the gate by about 1.3 ns, so the gate was 0.3 V beyond the DC trip when the pre-swing stopped. The header current fell from 46 to 3 mA within 1.5 ns, and VSEC then discharged through the load alone.

Each attempt below changed the drive only. The runs were ngspice on the header bench deck that signoff sim writes, with the drive swapped in (scratch runs in build/header/scratch). The last one was repeated with signoff sim for the table above.

| Run | Change | ramp_on_ns tt / slow / fast | ramp_off_ns tt / slow / fast | vsec_settle_ns tt / slow / fast |
|---|---|---|---|---|
| 0 | none | 4.83 / 6.07 / 3.99 | 4.38 / 1.80 / 6.03 | 15.8 / 16.1 / 15.6 |
| 1 | strong turn-off rhigh 5 to 3.5 um | unchanged | 5.86 / 3.33 / 7.29 | unchanged |
| 2 | pre-swing PMOS 30 to 15 um | unchanged | 5.90 / 4.15 / 6.95 | unchanged |
| 3 | both of runs 1 and 2 | unchanged | 7.00 / 5.49 / 7.99 | unchanged |
| 4 | run 3 with the first strong buffer's PMOS at 2 um | unchanged | 7.34 / 5.85 / 6.26 | 16.4 / 16.4 / 16.3 |
| 5 | run 3 with the turn-off rhigh at 2.5 um | unchanged | 8.02 / 6.57 / 6.25 | unchanged |
| 6 | run 5, slow pull-down rppd 10 to 13 um | 6.22 / 7.83 / 5.10 | as run 5 | 18.4 / 18.6 / 18.2 |
| 7 | run 5, pre-swing NMOS 1.5 to 0.75 um | 5.29 / 6.55 / 4.41 | as run 5 | 16.8 / 17.4 / 16.4 |
| 8 | runs 6 and 7 together (kept) | 6.78 / 8.42 / 5.59 | 8.02 / 6.57 / 6.25 | 19.7 / 20.2 / 19.2 |
| 9 | run 5, slow pull-down rppd at 15 um | 7.19 / 9.08 / 5.87 | as run 5 | 20.1 / 20.3 / 19.9 |
| 10 | run 8 with the pre-swing PMOS at 20 um | as run 8 | 7.80 / 6.09 / 6.22 | as run 8 |
| 11 | run 8, slow pull-up PMOS 8 to 9.5 um (kept) | as run 8 | 6.80 / 5.56 / 5.51 | as run 8 |

Run 11 came from the crossings. With run 8, ramp_off_ns was 10.88 at ss, 1.14 V and 85 C, where the header's conduction window is widest. A shorter slow pull-up rppd (3 to 2.6 um) moved it only to 10.79, because the 8 um PMOS in series with it sets most of the slow-path resistance. The PMOS at 11 um brought ss, 85 C under 8 ns but slow to 4.85 ns, 9 um gave 5.72 to 9.69 ns and 9.5 um 5.51 to 9.19 ns over tt, slow, fast and four crossings (header bench, signoff sim with crossings/kiebal.toml). The five mismatch samples at tt and at ff, 1.14 V, 85 C give 5.95 to 7.12 ns.

The 7.99 ns of run 3 at fast is not a slower ramp. When strong tripped, the header current dipped for about 0.5 ns below 90% and recovered, and the measurement took the dip as the start. With the earlier trip of run 5 the dip is gone and the real ramp of 6.25 ns remains.

Run 4 helped less than the shorter rhigh and also delays the turn-on finish, so we kept the first strong buffer as it was. Run 10 saves only 0.6 to 1.2 ns of t_off_ns and takes 0.5 ns off the slow turn-off ramp, which is the tightest margin. Run 9 would have pushed the settling at tt past 20 ns.

DC sweeps of the merged header against the detector loads (scratch ngspice, gate swept from 1.2 to 0.3 V, header in saturation and on its 19 ohm load) show the header current on its load 10% down at 125 to 135 mA of saturation current at every corner. The turn-off trip must sit well above that once the lag is counted. With the 2.5 um load, strong falls below 0.55 V at about 230, 300 and 390 mA of saturation current at slow, tt and fast.

## Failures met on the schematic

A fast pre-swing (two 30 um NMOS in series, about 0.4 V/ns) ran the gate past the conduction window before cond rose, and the header current went from 2 to 75 mA within 1 ns at tt. The falling gate also coupled through the detector devices and pushed cond 0.3 V below ground, which delayed the detector further. The starved detector NMOS had a gate length of 8 um and its gate-drain capacitance did most of the coupling. We starve it with an rhigh instead, so the NMOS itself is short, and we slowed the pre-swing.

With the fast devices gated by two-device stacks, the middle node of a stack floated while both were off, and the en edge kicked it to 1.39 V (fast corner), 0.13 V above VDDPA. The next form, static NOR and NAND gates, had the same fault: the NMOS stack node of the finish-up NAND went to -0.17 V when cond_ll fell, which put 1.43 V across the upper NMOS (header bench, fast corner). The first version of the bench missed this, because its stack check chained ngspice's vecmax with two arguments, which builds a complex number and kept only the first value. The bench now lists every drain-source pair of the cell in one vector. The gates are now inverters supplied from en, as described above.

cond dipped 70 mV below ground during the pre-swing at the fast corner, putting 1.324 V across the cond replica. The dip is the replica's gate-drain current times the rhigh, and that product does not depend on the replica width. We raised the trip current from 2 to 5 mA (rhigh from 60 to 15 um) and lowered the threshold of the first cond buffer (0.5 um PMOS, 4 um NMOS), so the rhigh is a quarter as long. On the drawn header the worst lv Vds at the fast corner is 1.287 V, across the NMOS of the second enable inverter, whose output en_b rises above VDDPA on its edge. slow_n follows at 1.280 V.

The first strong detector was a ratioed inverter of a 2 um replica against a 2 um NMOS at L = 0.5 um, both on the gate. Its NMOS sits near threshold at that gate level, so it tripped at about 62 mA of header capability at the slow corner and 225 mA at the fast corner. The replica with rhigh loads fixed the spread.

At the slow corner en rose 2.2 ns after the on edge, most of it the rise of the hv PMOS side of the latch. The enable buffer now starts from shift_b, which the hv NMOS pulls down. The larger hv NMOS couples the on edge into the latch nodes, which swing 0.2 to 0.4 V outside the rails (vds_hv_v 1.65 V against 3.6 V). No lv Vds is affected, but the thin-oxide first enable inverter had up to 1.67 V across its gate, so it is now thick oxide (doc/notes/header-enable-oxide.md).

## Trade-offs and open points

- The turn-off now takes about 12 ns from the off edge to 10% current, against 5.7 to 8.4 ns before, because the pre-swing is half as strong and stops earlier. The control cell waits for VSEC anyway, and shutdown and step at tt still pass.
- With the 9 mm header the slow corner settled at 20.2 ns, 0.2 ns over the aim. The 11.25 mm header with its faster slow path settles in 19.7 ns there.
- ramp_off_ns at slow (5.75) and ramp_on_ns at fast (5.70) have about 0.7 ns of margin, and so do both ramps at ss, 1.14 V, 85 C (9.50 and 9.32 ns). The 5 to 10 ns window holds a ratio of two, and the turn-on ramp spans 1.67 over the corners and crossings.
- cond rises well after its DC trip. A faster cond detector would need a wider replica in kiebal_header, so we kept the pre-swing small instead.
