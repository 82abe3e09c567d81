# Driver power at tt, attempt 3: smaller bootstrap capacitor

Row: pa_vddd_power, the VDDD power of pa at tt, at most 80 mW for the four drivers with both sections on.

Before: pa at tt draws 139.9 mW from VDDD (pdc_dd_mw). The bootstrap capacitor Xboot (63 um square, 5.95 pF) takes most of the charge at each stage gate. When the switch closes and the cascode source falls, the cascode's Cgs pulls cgate down, and the driver must put that charge back through Xboot on every cycle.

Change: Xboot at 4.5 pF (54.77 um square) and at 4.0 pF (51.64 um square), from side = sqrt(C / 1.5 fF/um2). The capacitor was changed in the extracted stage text of scratch copies of the stage bench and of the pa run. It is not changed in the cells.

Result: the smaller capacitor saves 10.4 mW (4.5 pF) and 14.7 mW (4.0 pF) at tt, at most a quarter of the 60 mW that the row needs. That is 7 to 7.5 mW for each pF taken off, so even the whole capacitor would be worth only about 45 mW if the rate held. Output power and drain efficiency fall with the lift, and overall efficiency falls as well, so the VDDD saved does not pay for the output lost.

| pa at tt | pdc_dd_mw | pout_dbm | drain_eff_pct | overall_eff_pct |
|---|---|---|---|---|
| as built, 5.95 pF | 139.9 | 19.47 | 45.33 | 26.41 |
| scratch copy, 4.5 pF | 129.5 | 19.17 | 44.49 | 26.22 |
| scratch copy, 4.0 pF | 125.2 | 19.01 | 43.85 | 25.95 |

| pa at slow | pdc_dd_mw | pout_dbm | drain_eff_pct | overall_eff_pct | istage_on_peak_ma |
|---|---|---|---|---|---|
| as built, 5.95 pF | 117.8 | 19.04 | 46.47 | 27.60 | 93.4 |
| scratch copy, 4.5 pF | 110.9 | 18.76 | 45.45 | 27.20 | 91.6 |
| scratch copy, 4.0 pF | 107.7 | 18.59 | 44.70 | 26.83 | 90.3 |

The stage bench keeps stage_current (i_stack_03_ma, at least 121.4 mA) at every corner. The lift is the limit. Both sizes fall under stage_lift's 0.25 V at fast, and 4.0 pF falls under it at tt as well.

| stage bench | i_stack_03_ma, slow | lift_v, slow | i_stack_03_ma, tt | lift_v, tt | i_stack_03_ma, fast | lift_v, fast |
|---|---|---|---|---|---|---|
| as built, 5.95 pF | 168.8 | 0.467 | 159.9 | 0.373 | 150.0 | 0.292 |
| scratch copy, 4.5 pF | 154.4 | 0.383 | 145.1 | 0.282 | 136.3 | 0.196 |
| scratch copy, 4.0 pF | 147.4 | 0.347 | 138.4 | 0.245 | 130.3 | 0.157 |
