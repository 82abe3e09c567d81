# Driver benches on the extracted driver

We simulated the driver on three netlists of kiebal_driver: the schematic, the merged extraction (scripts/extracted.py, one device for each drawn PCell instance) and Magic's own netlist with one line per finger. Magic's netlist comes from `signoff extract signoff/kiebal_driver.toml kiebal_driver`, and the merge from `python3 scripts/extracted.py kiebal_driver`. The merge gives the schematic's six instances with their ng and summed w (Xnor_n 90 um in 25 fingers, Xnor_p 220 um in 55, Xhold_n 2 um, Xrun_p 900 um in 90, Xout_n 450 um in 125, Xout_p 900 um in 180), and keeps Magic's 19 wiring capacitors, 1.17 pF in all. Nothing in the merge needed changing for this cell, since no two of its devices share gate, bulk, length and both diffusion nets.

The merged and per-finger runs used copies of signoff/kiebal.toml with a `[[cell]]` entry for kiebal_driver that names build/gds/kiebal_driver.gds as its layout and either netlist as its extracted key. In all of them the stage and the header are their merged extractions, as signoff/kiebal.toml has them. The commands were

    signoff sim signoff/kiebal.toml driver --corner tt --samples 0 --out build/driver/sch_tt
    signoff sim build/driver/merged.toml driver --corner tt --samples 0 --out build/driver/merged_tt
    signoff sim build/driver/perfinger.toml driver --corner tt --samples 0 --out build/driver/perfinger_tt

and the first two again with `--corner slow` and `--corner fast`. Wall times are for the whole `signoff sim` command, one ngspice thread, with at most two runs on the machine at once.

## Driver bench

| Figure | Schematic tt | Merged tt | Per finger tt | Merged slow | Merged fast |
|---|---|---|---|---|---|
| delay_ps | 143.9 | 116.3 | 143.9 | 141.9 | 98.4 |
| delay_pin_ps | 120.8 | 98.1 | 122.1 | 124.7 | 79.1 |
| sideband_dbc | -45.4 | -44.6 | -44.3 | -40.9 | -49.0 |
| edge_rise_ps / edge_fall_ps | 90 / 73 | 83 / 65 | 93 / 77 | 99 / 77 | 67 / 60 |
| duty_pct | 55.0 | 52.9 | 54.5 | 55.1 | 50.9 |
| iddd_ma | 26.8 | 26.4 | 28.2 | 23.4 | 29.3 |
| idd_hold_ua | 0.08 | 0.13 | 0.10 | 0.03 | 1.47 |
| vds_max_v | 1.243 | 1.235 | 1.236 | 1.183 | 1.288 |
| Wall time | 8.5 s | 10.5 s | 199 s | 10.2 s | 11.3 s |

At slow and fast the schematic gives 167.7 and 125.6 ps (8.6 and 8.7 s). The merged cell meets the three driver rows: driver_delay and driver_sideband at slow, driver_vds at every corner. The per-finger netlist runs 19 times slower than the merged one.

## Cell bench

The cell bench (benches/cells/driver_delay.sp) runs only two drivers, so Magic's netlist is quick enough there, and `signoff run signoff/kiebal_driver.toml` simulates it.

| Netlist | tt | slow | fast |
|---|---|---|---|
| Schematic (`--schematic`) | 143.0 | 166.1 | 125.5 |
| Merged (copy of signoff/kiebal_driver.toml with the extracted key) | 115.3 | 140.2 | 98.1 |
| Per finger (`signoff sim signoff/kiebal_driver.toml driver_delay`) | 143.0 | 169.5 | 122.5 |

The cell bench and the driver bench agree within 2 ps on each netlist.

## Why the three differ

The merged cell is 27.6 ps faster than the schematic at tt although it carries 1.17 pF of wiring. Every merged line has pre_layout=0, and in the kit's lv parameters that shortens the overlap length lov by 9 nm (NMOS) and 8.85 nm (PMOS). The schematic models fold an estimate of the contact and wiring coupling into that overlap. The merged netlist has the extracted coupling instead, which for this cell is less than the estimate.

The per-finger netlist is as slow as the schematic. The kit writes the lv outer fringe capacitance as cfrw/ng (2e-16/ng for the NMOS, 1e-16/ng for the PMOS), so a merged device counts it once per instance and Magic's lines count it once per finger. Counted per finger it comes to about 0.2 fF (NMOS) and 0.1 fF (PMOS) per um of width, which is about 90 fF on each output device (450 um and 900 um) against less than 1 fF merged. To check the cause we split single devices of the merged netlist into one line per finger and ran the driver bench at tt on them, with ngspice on the bench deck and the stage as its schematic:

| Netlist | delay_ps at tt |
|---|---|
| Merged | 115.3 |
| Xout_p per finger | 122.1 |
| Xout_n per finger | 122.1 |
| Xout_n, Xout_p, Xnor_n, Xnor_p and Xrun_p per finger | 143.0 |

The two output devices add the same 6.8 ps because their added fringe is the same 90 fF. The merged netlist, with one device for each PCell, is the circuit that the kit's models are written for, so its figures are the ones that the models configuration uses. These split netlists were made from the merged file and live only in build/driver.

## Whole-circuit checks with the merged driver

We ran three whole-circuit benches on a copy of signoff/kiebal.toml with the merged driver. For comparison, pa and ripple at slow also ran with this driver's schematic (signoff/kiebal.toml itself) and with the previous driver's schematic (80/280, 640, 400/1100 um with its estimated wire loads), in the same state of the other cells.

| Bench, corner, figure | Previous driver, schematic | This driver, schematic | This driver, merged |
|---|---|---|---|
| pa, slow, pout_dbm | 18.45 | 18.66 | 18.47 |
| pa, slow, drain_eff_pct | 42.2 | 42.6 | 45.2 |
| ripple, slow, sideband_dbc | -49.5 | -45.1 | -38.7 |
| ripple, tt, sideband_dbc | not run | not run | -41.7 |
| powerdown, fast, idd_ua | not run | not run | 12.9 |

Each pa run took about 1.5 minutes, each ripple run 3.5 minutes and the powerdown run 2 minutes. Pout holds at slow. The ripple sideband is 8.7 dB inside its -30 dBc limit at slow but 10.8 dB worse than with the previous driver. On the driver bench the previous driver moved its rising and falling edges by +4.4 and -6.2 ps per 10 mV, which nearly cancel in the mean, while the merged driver moves them by +0.7 and -3.0 ps, so its mean delay moves more (1.18 against 0.91 ps per 10 mV). That slope accounts for only 2.2 dB of the 10.8 dB, and we have not found where the rest comes from.

The stage bench on the merged driver gives stage_lift = 0.2506 V at fast against its 0.25 V floor, while the schematic driver gives 0.317 V. The bench samples the lift at a fixed 0.70 of the period, and the faster driver has its gate already falling there (1.20 V against a 1.27 V peak). At 0.60 of the period the same run reads 0.299 V.

## The driver's own configuration

signoff/kiebal_driver.toml now takes its extracted key from [vars] (merged = build/merged/{cell}.spice), so its driver_cell_delay row is judged on the merged netlist that every bench simulates, as the other two analog configurations are. The build has Magic write its own netlist first with `signoff extract -D merged= signoff/kiebal_driver.toml kiebal_driver`, which takes the key away, and then merges it. On the driver of this section's figures the row read 142.3 ps at slow, and the 'tool:' row that stood in signoff/pending for the per-finger figure was taken off. The per-finger difference above and its cause stand as measured.
