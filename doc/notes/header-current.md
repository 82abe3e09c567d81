# Header at the section current

The header was first sized for 60 mA a section, and its drop row and block bench were loaded at that current. In pa each running section draws 75 to 84 mA over the corners, the most at fast. At 84 mA the 9 mm header dropped 45.8, 44.8 and 43.5 mV at tt, slow and fast against the cell row's 40 mV (`signoff sim signoff/kiebal_header.toml header_drop --corner tt,slow,fast --samples 0` with the deck loaded at 84 mA). The same deck on the merged netlist (build/merged/kiebal_header.spice) gives the same figures within 0.01 mV, since the merge changes no DC behaviour.

## What was changed

| Part | Before | Now |
|---|---|---|
| header_drop deck load | 60 mA | 84 mA |
| header block bench load (Rload) | 19 ohm | 14.5 ohm, 83.9 mA at fast |
| Header | 9 mm, rows of 120 fingers of 15 um | 11.25 mm, rows of 150 fingers (FULL_ROW, HALF_ROW in scripts/layout_header.py) |
| cond replica | 16 um, one finger | 20 um, two fingers of 10 um |
| strong replica | 2 um | 2.5 um |
| Slow pull-down rppd (Xslow_rd) | 4 / 13 um | 4 / 8.25 um |
| Slow pull-up PMOS (Xslow_p) | 9.5 um | 11 um |
| Enable inverters (Xen0, Xen1) | thin oxide, 1/0.5 and 4/2 um | Xen0 thick oxide 1/0.3 um, Xen1 8/4 um |

The header is 1.25 times as wide, and the replicas keep their place in the middle row and their ratio to it (1/562.5 and 1/4500), so both detectors still trip at the same header current with the same rhigh loads. One 20 um finger would have reached into the next row at the 19.5 um row pitch, so we draw cond as two 10 um fingers. The cell grows from 10476 to 12719 um2 (`signoff run signoff/kiebal_header.toml`). The Metal strips stay within the kit's current limits at 84 mA average and the 101 mA ramp peak, as restated at the top of scripts/layout_header.py.

The gate is now about 41 pF instead of 33 pF, and the Miller plateau needs 1.25 times the charge, so the unchanged drive stretched the turn-on ramp past 10 ns at tt and slow. We shortened the slow pull-down and, because the widest conduction window (ss, 1.14 V, 85 C) then pushed the turn-off ramp past 10 ns, widened the slow pull-up.

The header drive's first enable inverter also became thick oxide in this revision (doc/notes/header-enable-oxide.md). That change moves no ramp.

## Attempts on the drive

Each run is the header block bench with the 11.25 mm header on its merged netlist, through `signoff sim signoff/kiebal.toml header --corner C --samples 0` for the first and last rows and scratch ngspice runs of the same deck for the others. slow_hot is ss, 1.14 V, 85 C from crossings/kiebal.toml.

| Run | Change | ramp_on_ns tt / slow / fast / slow_hot | ramp_off_ns tt / slow / fast / slow_hot |
|---|---|---|---|
| 0 | none | 10.08 / 12.42 / 8.35 / | 8.00 / 6.61 / 6.74 / |
| 1 | pull-down rppd 13 to 9 um | 7.28 / 8.99 / 6.10 / 10.11 | 8.00 / 6.61 / 6.74 / 10.72 |
| 2 | pull-down rppd 10 um | 7.96 / 9.83 / 6.64 / | 8.00 / 6.61 / 6.74 / |
| 3 | pull-down rppd 11 um | 8.66 / 10.68 / 7.20 / | 8.00 / 6.61 / 6.74 / |
| 4 | rppd 8.5 um, pull-up PMOS 11.5 um | / 8.59 / 5.83 / 9.70 | / 5.52 / 5.91 / 8.94 |
| 5 | rppd 8 um, pull-up PMOS 12.5 um | / 8.19 / 5.57 / 9.30 | / 5.12 / 5.60 / 8.27 |
| 6 | rppd 8.5 um, pull-up PMOS 11 um | 6.95 / 8.59 / 5.83 / 9.70 | 6.98 / 5.75 / 6.08 / 9.32 |
| 7 | rppd 8.25 um, pull-up PMOS 11 um (kept) | 6.78 / 8.39 / 5.70 / 9.50 | 6.98 / 5.75 / 6.08 / 9.32 |

Run 1 met every row at the three corners but missed both ramps at slow_hot. Run 7 splits the turn-on margin between fast and slow_hot.

## Rows now

Header block bench, `signoff sim signoff/kiebal.toml header --corner C --samples 0`, merged header and schematic drive:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| header_ramp_on | 5 to 10 ns | 6.78 | 8.39 | 5.70 |
| header_ramp_off | 5 to 10 ns | 6.98 | 5.75 | 6.08 |
| header_ioff | at most 5 uA, fast | | | 4.27 |
| header_vds | at most 1.32 V | 1.225 | 1.220 | 1.277 |

With five fixed-seed mismatch samples (`signoff sim signoff/kiebal.toml header --corner tt --samples 5`), ramp_on_ns reads 6.74 to 6.83 and ramp_off_ns 6.79 to 7.30. At the six crossings (`signoff sim crossings/kiebal.toml header --corner ... --samples 0`), ramp_on_ns lies within 6.18 to 9.50, ramp_off_ns within 6.63 to 9.32, ioff_ua reaches 4.27 and vds_lv_v 1.284.

The header_drop row reads 36.4, 35.5 and 34.7 mV at tt, slow and fast (`signoff run signoff/kiebal_header.toml`, which also gives zero DRC errors, an LVS match and the replica via fault caught by LVS). The merged netlist gives the same figures.

In the whole circuit on the drawn core, `signoff sim signoff/kiebal.toml pa --corner tt --samples 0` gives 19.40 dBm, 44.7% drain efficiency and a mean VSEC of 1.1456 V in each section, against 19.34 dBm, 44.3% and 1.1366 V from the same command on the 9 mm header. `signoff sim signoff/kiebal.toml powerdown --corner fast --samples 0` gives 15.0 uA (8.5 uA of it from VDDPA) against the 20 uA limit, where the README gives 13.4 uA for the 9 mm header, since each header leaks 0.8 uA more. At fast, step gives a 5.18 dB drop and an lv peak of 1.302 V, and wake 13.3 ns (`signoff sim signoff/kiebal.toml step --corner fast --samples 0`, and the same with wake).

The header leaks 4.27 uA at fast with its drive, 0.73 uA under its row. The table's 0.449 nA/um at ff, 85 C, taken on 2.5 um fingers, would give 5.1 uA. A wider header than this would need a longer channel or a stack to stay under 5 uA.
