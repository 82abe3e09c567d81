# Thick-oxide enable inverter in the header drive

The header drive's level shifter is a latch of hv devices, and its output shift_b feeds the enable buffer on VDDPA. On each enable edge the 8 um hv NMOS of the latch couples its gate swing into shift_b through its gate-drain capacitance. When EN falls, that NMOS turns off before the other side of the latch has pulled shift_b up, so nothing holds shift_b and it drops to about -0.4 V. When EN rises, shift_b is held only by a 1 um hv PMOS and rises 0.16 to 0.20 V above VDDPA. The first enable inverter Xen0 was thin oxide (sg13_lv, 1.32 V), so it saw up to 1.67 V from gate to source. Every Vds stayed near the rail, so no peak row showed it.

We made Xen0 thick oxide (sg13_hv_pmos 1 um at L = 0.4 um, sg13_hv_nmos 0.3 um at L = 0.45 um) and widened the second inverter Xen1 from 4/2 um to 8/4 um. The hv PMOS was added to the device tables for this (tables/mos_summary.csv, 8.6 uA/um at ss, -40 C).

## Gate stress

Figures are the largest |Vgs|, |Vgd| and |Vds| over the run of every device of kiebal_header_drive, read from each run's raw file with kiebal.raw and kiebal.netlist. The block bench runs are `signoff sim signoff/kiebal.toml header --corner C --samples 0`, and the whole-circuit runs `signoff sim signoff/kiebal.toml shutdown --corner fast --samples 0` and the same with wake and step, all on the drawn core.

| Run | Worst lv gate voltage before | After | Worst lv Vds after | Worst hv voltage after |
|---|---|---|---|---|
| header, tt | 1.614 V (Xen0 PMOS) | 1.227 V (Xen1 PMOS) | 1.225 V | 1.702 V (latch PMOS, gate-drain) |
| header, slow | 1.555 V (Xen0 PMOS) | 1.220 V (Xpre_n, Xpdg_n1) | 1.220 V | 1.649 V |
| header, fast | 1.649 V (Xen0 PMOS) | 1.289 V (Xen1 PMOS) | 1.277 V | 1.749 V |
| shutdown, fast | 1.666 V (Xen0 PMOS) | 1.308 V (Xon PMOS, on VDDD) | 1.308 V | 1.812 V |
| wake, fast | 1.529 V (Xen0 NMOS) | 1.292 V (Xen1 PMOS) | 1.286 V | 1.537 V |
| step, fast | not run | 1.286 V (Xen1 PMOS) | 1.285 V | 1.813 V |

In the shutdown run the worst device is now the VDDD input inverter, whose 1.308 V is VDDD's own overshoot. The hv devices stay under 1.82 V against 3.6 V. The lv limits hold at the six crossings as well (at most 1.289 V, `signoff sim crossings/kiebal.toml header`).

## Attempts

The first thick-oxide inverter moved the fault one stage on. When shift_b falls on the on edge (about 20 V/ns), the hv inverter's channel charge and gate-drain capacitance pull en_a below ground before its PMOS takes over, and the thin-oxide Xen1 sees it. Each row below is the header bench at fast with the worst lv gate voltage of the drive.

| Change | Worst lv gate voltage at fast |
|---|---|
| none (thin-oxide Xen0 1/0.5 um) | 1.649 V, Xen0 |
| hv NMOS keepers of 1 um on both latch nodes, latch PMOS 4 um, thin-oxide Xen0 | 1.491 V, Xen0 |
| the same with 2 um keepers and 8 um PMOS | 1.434 V, Xen0 |
| hv Xen0 4/1 um | 1.406 V, Xen1 (en_a at -0.146 V) |
| hv Xen0 2/0.5 um | 1.350 V, Xen1 |
| hv Xen0 4/1 um, Xen1 8/4 um | 1.346 V, Xen1 |
| hv Xen0 4/1 um, Xen1 thick oxide 8/2 um | 1.339 V, four devices on en_b |
| hv Xen0 4/0.3 um, Xen1 8/4 um | 1.319 V, Xen1 |
| hv Xen0 2/0.5 um, Xen1 8/4 um | 1.308 V, Xen1 |
| the same with latch NMOS of 4 um | 1.304 V, Xen1 |
| hv Xen0 2/0.3 um, Xen1 8/4 um | 1.298 V, Xen1 |
| hv Xen0 1/0.3 um, Xen1 8/4 um (kept) | 1.289 V, Xen1 |

The keepers did not hold shift_b, because most of the dip is the latch NMOS's channel charge, which arrives within 0.1 ns. Giving shift_b a defined low level would also leave the rise above VDDPA on the on edge.

## Cost

The small hv inverter delays en. At slow, en now rises 2.2 ns after the on edge instead of 0.35 ns and falls 3.7 ns after the off edge instead of 2.1 ns (header bench). The header ramps are set later in the chain and did not move. The wake bench at fast gives 13.3 ns against 14.5 ns before, because the slow path was also made faster for the wider header (doc/notes/header-current.md).
