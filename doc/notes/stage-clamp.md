# Stage clamp: gate oxide and n-well

## What failed

The clamp PMOS of kiebal_stage (Xclamp: source VDDPA, drain and n-well on the cascode gate cgate, gate on the switch gate) was a thin-oxide sg13_lv_pmos of 200 um. While the switch is off its gate sits at 0 V and its drain at VDDPA plus whatever the drain swing couples into cgate, so its |Vgd| is about VDDPA plus that kick. Once the peak measurement took |Vgs| and |Vgd| of every device, the project's lv gate rows (1.32 V) failed on it at fast:

| Bench at fast | vgd_lv_v | Device that sets it | cgate at that instant |
|---|---|---|---|
| pa | 1.362 | xtop.x1.xst_a.xclamp, 1.45 ns | 1.360 V, VDDPA 1.246 V |
| restart | 1.363 | xtop.x2.xst_a.xclamp, 50.43 ns | 1.361 V |
| restart_one | 1.395 | xtop.x1.xst_a.xclamp, 50.41 ns | 1.401 V, VDDPA 1.254 V |

In steady state (pa, 20 to 40 ns) the clamp still read 1.276 V at fast, 44 mV under the limit, so a wider thin clamp could not hold 1.32 V with margin: VDDPA alone is 1.26 V at fast.

The n-well was tied to cgate, and cgate falls below VDDPA at every gate falling edge, before the clamp has turned on: by 0.33 to 0.36 V in pa at fast and by 0.52 V on wake at fast, which forward-biases the VDDPA source into the well.

The figures come from `signoff sim signoff/kiebal.toml BENCH --corner fast --samples 0` on the extracted core of the previous revision (run folders build/stage/base/), with the clamp voltages read from each raw file with kiebal.raw.

## How the attempts were run

Each attempt was first simulated on a scratch copy of the stage's netlists: the merged extraction of the previous revision with the clamp's line changed, and the schematic with the same change, named in a copy of signoff/kiebal.toml by the stage's extracted and schematic keys. The stage bench ran at tt, slow, fast, slow_hot and fast_hot_low (crossings/kiebal.toml), the driver bench at slow, and pa, restart_one and wake at fast. The on-resistance figures come from a single-device ngspice run (W = 10 um in 4 fingers, source and well at the supply, gate at 0 V, 30 mV across), which gives for sg13_hv_pmos at L = 0.4 um 18.7 kohm um at ss, -40 C and 1.14 V, 13.9 at tt and 11.5 at ff, 85 C and 1.26 V, with 1.87 to 2.02 fF/um of gate; the same run gives the lv PMOS's 2327 ohm um at ss of tables/mos_summary.csv.

## Attempt 1: thick-oxide clamp, well on cgate

sg13_hv_pmos at L = 0.4 um in place of the lv PMOS, n-well still on cgate, at four widths. Stage bench (stack current i_stack_03_ma in mA / lift in V):

| Clamp | tt | slow | fast | slow_hot | fast_hot_low |
|---|---|---|---|---|---|
| lv 200 um (as built) | 158.1 / 0.359 | 165.2 / 0.437 | 147.6 / 0.274 | 114.9 / 0.406 | 127.0 / 0.268 |
| hv 400 um | 158.9 / 0.363 | 167.1 / 0.447 | 149.4 / 0.287 | 116.4 / 0.416 | 127.8 / 0.273 |
| hv 800 um | 160.8 / 0.373 | 170.0 / 0.464 | 150.5 / 0.292 | 118.1 / 0.427 | 129.6 / 0.283 |
| hv 1200 um | 160.6 / 0.370 | 169.5 / 0.461 | 150.4 / 0.291 | 117.4 / 0.420 | 129.8 / 0.283 |
| hv 1600 um | 159.5 / 0.362 | 167.7 / 0.451 | 149.6 / 0.284 | 115.9 / 0.408 | 129.1 / 0.278 |

Lift and current are largest between 800 and 1200 um. A weaker clamp lets cgate wander in the off phase, and a wider one hangs more well and junction capacitance on cgate, which divides the bootstrap swing. 800 um (23 ohm at ss, -40 C) was taken, as the smaller gate load: driver_delay read 143.3 ps at slow against 143.5 ps with the lv clamp (142.5 ps at 400 um), since the clamp's gate-drain overlap adds to the bootstrap coupling as much as its gate adds load.

With 800 um, pa at fast gave 19.52 dBm and 42.1% (19.41 dBm and 41.3% before), and the lv gate rows were no longer set by the clamp: vgd_lv_v 1.288 V on pa and 1.307 V on restart_one, both set by the driver's output stage. The clamp itself read 1.38 V (pa) and 1.42 V (restart_one) against the hv limit of 3.6 V. The well stayed where it was: on wake at fast cgate fell 0.64 V below VDDPA, deeper than the 0.52 V of the lv clamp, and forward-biased the source into the well by as much.

## Attempt 2: a well that follows the higher of VDDPA and cgate

The well gets its own net, held by two thin PMOS in the clamp's well: Xwa (source VDDPA, gate cgate, drain the well) conducts when cgate is below VDDPA, Xwb (source cgate, gate VDDPA) when cgate is above it. Their gates see at most the difference between VDDPA and cgate. A copy of the stage bench that also saves the well gave the largest forward bias of each junction over the run:

| Well PMOS | VDDPA source to well, tt / slow / fast (V) | cgate drain to well, tt / slow / fast (V) |
|---|---|---|
| none, well on cgate | 0.29 / 0.30 / 0.27 | 0 |
| 2 um each | 0.124 / 0.108 / 0.121 | 0.122 / 0.143 / 0.108 |
| 10 um each | 0.125 / 0.107 / 0.127 | 0.128 / 0.147 / 0.118 |

2 um was taken. A side run with 10 um each in the whole circuit (wake at fast) read 0.41 and 0.37 V in place of 0.43 and 0.41 V (drawn stage, below), so the wider pair buys little. The lift rose by 2 to 4 mV against attempt 1, since the well's capacitance no longer loads cgate. In the whole circuit at fast, on the scratch copy, the two junctions then read at most 0.07 and 0.20 V on pa, 0.14 and 0.23 V on restart_one, and 0.37 and 0.45 V on wake, where the first gate edges after the enable kick the well through the clamp's gate-to-well capacitance faster than 2 um can restore it.

A single-device run of the drawn clamp (800 um, its extracted junction areas, gate, drain and source at 0 V, well below them) puts a number on what such a forward bias conducts: both junctions together pass 0.04 uA at 0.4 V, 0.65 uA at 0.5 V and 14 uA at 0.6 V at ff or ss and 85 C, and under 5 nA at 0.5 V at ss, -40 C. The 0.45 V on wake is a few tenths of a microampere for under 100 ps, against about 15 uA at 0.64 V with the well on cgate. The largest forward bias in the pa steady state went from 0.35 V to 0.20 V.

## The drawn stage

scripts/layout_stage.py draws the clamp as one pmosHV PCell of 50 fingers of 16 um (800 um) at the PCell's 0.78 um pitch, turned by 90 degrees between the cgate bus and the bootstrap capacitor, with the two well PMOS past the row's end in the same n-well and outside the thick oxide. The n-well tie runs along the drain side, and the drains cross it on Metal2 into a plate and a Metal3 band into the bus. The bias resistor sits beside the VDDPA bar and reaches the cgate plate on TopMetal1 through a via stack. The cell grows from 11430 to 12439 um2.

Three DRC rules failed on the first drawing, which had fingers of 20 um: NW.e1 (the n-well must enclose an n+ tie inside thick oxide by 0.62 um, it did by 0.3 um), LU.a (every part of the p+ active within 20 um of an n-well tie; the far edge of a 20 um finger was 20.75 um away) and Slt.c.TM1 (the cgate plate on TopMetal1 had grown to 34.9 um across, and a plate over 30 um needs slits). The n-well now reaches 0.65 um past the tie, the fingers are 16 um, and the TopMetal1 plate is two plates of 29.7 um with a gap between them. `signoff run signoff/kiebal_stage.toml` then ended in SIGNOFF PASS.

On the drawn, extracted and merged stage (`signoff sim signoff/kiebal.toml BENCH --corner C --samples 0`):

| Figure | Limit | Before (lv 200 um) | After (hv 800 um, well PMOS) |
|---|---|---|---|
| pa vgd_lv_v, fast (V) | at most 1.32 | **1.362** (clamp) | 1.288 (driver xout_n) |
| restart vgd_lv_v, fast (V) | at most 1.32 | **1.363** (clamp) | 1.313 (driver xout_n) |
| restart_one vgd_lv_v, fast (V) | at most 1.32 | **1.395** (clamp) | 1.307 (driver xout_n) |
| wake vgd_lv_v, fast (V) | at most 1.32 | **1.520** (header drive xen0_p) | **1.520** (header drive xen0_p) |
| Clamp \|Vgd\|, pa / restart / restart_one / wake, fast (V) | 3.6 (hv) | 1.362 / 1.363 / 1.395 / 1.296 (lv) | 1.388 / 1.388 / 1.420 / 1.260 |
| Source to well, pa / restart_one / wake, fast (V) | | 0.36 / 0.45 / 0.52 | 0.09 / 0.13 / 0.43 |
| Drain to well, pa / restart_one / wake, fast (V) | | 0 | 0.16 / 0.18 / 0.41 |
| Source to well / drain to well, wake at slow (V) | | 0.59 / 0 (design review, not rerun) | 0.49 / 0.49 |
| pout, tt / slow / fast (dBm) | at least 17 | 19.34 / 18.92 / 19.41 | 19.40 / 18.94 / 19.54 |
| drain_eff, tt / slow / fast (%) | at least 30 | 44.3 / 45.8 / 41.3 | 44.5 / 45.5 / 42.2 |
| stage_lift, tt / slow / fast (V) | at least 0.25 | 0.359 / 0.437 / 0.274 | 0.371 / 0.463 / 0.288 |
| stage_current, tt / slow / fast (mA) | at least 110 | 158.1 / 165.2 / 147.6 | 160.4 / 169.9 / 149.9 |
| driver_delay, slow (ps) | at most 150 | 143.5 | 143.1 |
| stage_ron, tt / slow / fast (ohm) | at most 2.8 | 2.16 / 2.35 / 2.12 | 2.16 / 2.35 / 2.12 |

wake_vgd_lv and wake_vgs_lv still miss at fast for a reason outside the stage: both figures are set by the header drive's level shifter (xen0), unchanged from the previous revision. The driver's output stage now sets the lv gate figures of pa and the restarts. The restart lv peaks at fast went from 1.311 to 1.313 V with VDDD's overshoot (vddd_peak_v 1.311 to 1.312 V), since the thick clamp's 1.5 pF of gate loads the driver, and they stay inside 1.32 V.
