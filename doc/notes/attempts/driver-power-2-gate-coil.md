# Driver power at tt, attempt 2: coil between the two gates of a section

Row: pa_vddd_power, the VDDD power of pa at tt, at most 80 mW for the four drivers with both sections on.

Before: pa at tt draws 139.9 mW from VDDD (pdc_dd_mw). Most of the charge that a driver puts into its stage gate goes on to the 6 pF bootstrap capacitor, and a square drive takes that charge from VDDD on every rising edge and dumps it to ground on every falling one.

Change: a coil from gate_a to gate_b of each section, in series with a 20 pF cap_cmim block (115.47 um square) so that no DC flows between the gates. The coil is a kiebal_coil (Q = 10 at 2.45 GHz), like the section's other coils. The two gates swing in antiphase, so at each edge the coil carries the charge of the falling gate over to the rising one. This is the tuned driver stage that A 2.45-GHz 0.13-um CMOS PA With Parallel Amplification (section IV) names as the way to cut its own 118 mW of driver power. The coil and block were added to the section text of scratch copies of the pa run (extracted stage, driver and header), at 1.0, 1.3, 1.6, 2.5 and 4 nH. They are not in the cells.

Result: no inductance meets the row, and none meets both the row and the 1.32 V lv limit at fast. The lowest VDDD power at tt is 89.9 mW, at 1.3 nH.

| pa at tt | pdc_dd_mw | pout_dbm | drain_eff_pct | overall_eff_pct | vgs_lv_v | vds_lv_v |
|---|---|---|---|---|---|---|
| as built | 139.9 | 19.47 | 45.33 | 26.41 | 1.232 | 1.233 |
| scratch copy, 1.0 nH | 99.8 | 19.17 | 45.73 | 29.46 | 1.253 | 1.260 |
| scratch copy, 1.3 nH | 89.9 | 19.36 | 45.59 | 30.92 | 1.265 | 1.265 |
| scratch copy, 1.6 nH | 91.2 | 19.45 | 45.53 | 30.93 | 1.259 | 1.259 |
| scratch copy, 2.5 nH | 102.8 | 19.52 | 45.42 | 29.85 | 1.232 | 1.232 |
| scratch copy, 4 nH | 115.1 | 19.53 | 45.36 | 28.66 | 1.232 | 1.236 |

The best coil saves 50 mW, while the row needs 60 mW. The coil only returns the charge at the gate pins, so the power spent inside the drivers (the NOR, and the output inverter's own capacitance and shoot-through) stays.

Below 2.5 nH the lv peak moves from the driver's output devices to the switch gate (Xsw), and it comes from the start of the drive rather than from steady running. The gate overshoots in its second cycle after the drive starts, while the coil current and the block's charge settle, and then runs near VDDD. With 1.6 nH at fast, for example, gate_a peaks at 1.317 V 0.6 ns after the drive starts, and its highest after 20 ns is 1.254 V (same pa run). This start costs the limit at fast with 1.3 nH. 1.6 nH stays 3 mV under it, and 2.5 nH leaves the peak where it was.

| pa at fast | pdc_dd_mw | pout_dbm | drain_eff_pct | overall_eff_pct | vgs_lv_v | vds_lv_v |
|---|---|---|---|---|---|---|
| as built | 163.2 | 19.61 | 42.93 | 24.29 | 1.287 | 1.287 |
| scratch copy, 1.3 nH | 121.3 | 19.61 | 43.77 | 27.69 | 1.326 | 1.326 |
| scratch copy, 1.6 nH | 121.5 | 19.64 | 43.60 | 27.68 | 1.317 | 1.317 |
| scratch copy, 2.5 nH | 130.5 | 19.66 | 43.34 | 26.88 | 1.287 | 1.287 |

| pa at slow | pdc_dd_mw | pout_dbm | drain_eff_pct | overall_eff_pct | vgs_lv_v | vds_lv_v | istage_on_peak_ma |
|---|---|---|---|---|---|---|---|
| as built | 117.8 | 19.04 | 46.47 | 27.60 | 1.180 | 1.207 | 93.4 |
| scratch copy, 1.6 nH | 65.5 | 18.85 | 45.65 | 32.84 | 1.184 | 1.184 | 90.1 |

The saving depends on the corner (52 mW at slow, 49 mW at tt and 42 mW at fast with 1.6 nH), so 1.6 nH would meet 80 mW at slow but not at tt, where the row is judged. The shutdown bench at fast, on a scratch copy with 1.6 nH, reads vgs_lv_v 1.3172 V (the switch gate at the drive's start) against 1.3169 V as built.

The gate also droops through the on phase, because the coil keeps drawing current from the high gate. The stage_current row (i_stack_03_ma, at least 121.4 mA) is read on the stage bench, which has no second gate for the coil. A scratch copy of that bench therefore drives a second stage in antiphase, with the coil and block between the two gates, and reads the first stage at the bench's usual instant (0.41 of a period after the sixth rising gate edge, drain at 0.3 V). Without the coil this pair reads the same figures as the stage bench itself.

| stage bench, antiphase pair | gate at the instant (V) | i_stack_03_ma | lift_v |
|---|---|---|---|
| slow, no coil | 1.154 | 168.8 | 0.467 |
| slow, 1.6 nH | 0.996 | 137.3 | 0.328 |
| tt, no coil | 1.202 | 159.9 | 0.373 |
| tt, 1.6 nH | 1.056 | 142.0 | 0.272 |
| fast, no coil | 1.249 | 150.0 | 0.292 |
| fast, 1.6 nH | 1.124 | 137.6 | 0.210 |

The stack current still meets stage_current at every corner, but the lift at fast falls under stage_lift's 0.25 V.

The runs above used the driver before attempt 1 (540/800 um inverter). With the resized driver of attempt 1 (450/600 um) the coil was tried again on scratch copies of the pa runs at tt and fast:

| pa, resized driver | pdc_dd_mw | pout_dbm | drain_eff_pct | overall_eff_pct | vgs_lv_v |
|---|---|---|---|---|---|
| tt, no coil | 130.5 | 19.36 | 45.30 | 26.88 | 1.234 |
| tt, 1.3 nH | 81.4 | 19.28 | 45.22 | 31.54 | 1.263 |
| tt, 1.6 nH | 82.0 | 19.40 | 45.15 | 31.68 | 1.263 |
| fast, no coil | 151.8 | 19.56 | 42.61 | 24.83 | 1.287 |
| fast, 1.6 nH | 108.3 | 19.62 | 43.25 | 28.63 | 1.328 |

The coil with the resized driver comes within 1.4 mW of the row at tt, but the switch gate's overshoot at the drive's start then reaches 1.328 V at fast, over the 1.32 V limit, and the lift at fast falls under stage_lift as above. So the coil is not built. It is the largest gain in overall efficiency found (about 5 points), and it would need a gate clamp for the start and a driver strong enough to hold the gate against the coil's current.
