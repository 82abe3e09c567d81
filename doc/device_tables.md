# Device and delay tables

The stage, header and driver are sized from tables of the kit devices. `make tables` runs scripts/tables.py, which simulates single devices and single inverters in ngspice with the SG13G2 PSP models and writes three CSV files to tables/. Every figure in this note comes from that command, at schematic level, with junction areas from the kit and no wiring. The corner of each figure is given with it. Besides the lock's three corners (tt at 27 C and 1.2 V, ss at -40 C and 1.14 V, ff at 85 C and 1.26 V), the device tables include ss at 85 C and 1.14 V, which is the slow and hot crossing.

| Table | Contents |
|---|---|
| tables/mos_gmid.csv | Drain current and gm/ID against Vgs in 25 mV steps, at Vds = VDD/2 for lv devices and 1.0 V for hv |
| tables/mos_summary.csv | Threshold, on-resistance, saturation current, gate and drain capacitance and off-current, one row per device, corner and L |
| tables/inverter_delay.csv | Delay, output edge and VDDD sensitivity of an lv inverter (Wp = 2 Wn, L = 0.13 um) with Wn of 1 to 64 um, at VDDD from 1.13 to 1.26 V |

Device figures are per um of width, taken from a 10 um device in four fingers with its bulk tied to the source. PMOS voltages and currents are magnitudes. The threshold is a constant-current one (Vgs at 100 nA x W/L) at the Vds of the gm/ID sweep. The header lines of each CSV give the bias of every column.

## Device summary

From tables/mos_summary.csv (`make tables`, schematic). Ron is taken at Vgs = VDD and a Vds of 30 mV, Idsat at Vgs = Vds = VDD, Cgg at Vgs = VDD with Vds = 0, Cdd with the device off at Vds = VDD/2, and Ioff at Vgs = 0 with Vds = VDD.

| Device | L (um) | Corner | Vth (V) | Ron x W (ohm um) | Idsat (uA/um) | Cgg (fF/um) | Cdd (fF/um) | Ioff (nA/um) |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | tt, 27 C, 1.20 V | 0.386 | 666 | 431 | 1.70 | 0.60 | 0.0348 |
| sg13_lv_nmos | 0.13 | ss, -40 C, 1.14 V | 0.497 | 707 | 307 | 1.65 | 0.61 | 0.000123 |
| sg13_lv_nmos | 0.13 | ff, 85 C, 1.26 V | 0.278 | 699 | 554 | 1.75 | 0.59 | 2.21 |
| sg13_lv_nmos | 0.13 | ss, 85 C, 1.14 V | 0.405 | 850 | 283 | 1.62 | 0.61 | 0.0425 |
| sg13_lv_pmos | 0.13 | tt, 27 C, 1.20 V | 0.404 | 2019 | 208 | 1.50 | 0.52 | 0.0396 |
| sg13_lv_pmos | 0.2 | tt, 27 C, 1.20 V | 0.393 | 3160 | 123 | 2.44 | 0.52 | 0.0119 |
| sg13_lv_pmos | 0.3 | tt, 27 C, 1.20 V | 0.379 | 4570 | 85 | 3.71 | 0.52 | 0.00704 |
| sg13_lv_pmos | 0.13 | ss, -40 C, 1.14 V | 0.526 | 2327 | 151 | 1.47 | 0.52 | 0.000151 |
| sg13_lv_pmos | 0.2 | ss, -40 C, 1.14 V | 0.488 | 3280 | 99 | 2.40 | 0.52 | 0.000143 |
| sg13_lv_pmos | 0.3 | ss, -40 C, 1.14 V | 0.468 | 4467 | 72 | 3.65 | 0.52 | 0.000139 |
| sg13_lv_pmos | 0.13 | ff, 85 C, 1.26 V | 0.281 | 1612 | 295 | 1.53 | 0.51 | 3.48 |
| sg13_lv_pmos | 0.2 | ff, 85 C, 1.26 V | 0.291 | 2826 | 157 | 2.49 | 0.51 | 0.822 |
| sg13_lv_pmos | 0.3 | ff, 85 C, 1.26 V | 0.283 | 4349 | 103 | 3.78 | 0.51 | 0.449 |
| sg13_lv_pmos | 0.13 | ss, 85 C, 1.14 V | 0.432 | 2669 | 138 | 1.44 | 0.53 | 0.0565 |
| sg13_lv_pmos | 0.2 | ss, 85 C, 1.14 V | 0.402 | 4037 | 87 | 2.35 | 0.53 | 0.0416 |
| sg13_lv_pmos | 0.3 | ss, 85 C, 1.14 V | 0.385 | 5782 | 60 | 3.58 | 0.53 | 0.0331 |
| sg13_hv_nmos | 0.45 | tt, 27 C, 1.20 V | 0.576 | 4447 | 55 | 2.29 | 0.44 | 4.6e-05 |
| sg13_hv_nmos | 0.45 | ss, -40 C, 1.14 V | 0.687 | 4291 | 41 | 2.21 | 0.44 | 1.6e-07 |
| sg13_hv_nmos | 0.45 | ff, 85 C, 1.26 V | 0.459 | 4436 | 70 | 2.38 | 0.43 | 0.0104 |
| sg13_hv_nmos | 0.45 | ss, 85 C, 1.14 V | 0.603 | 7397 | 30 | 2.16 | 0.45 | 0.000422 |
| sg13_hv_pmos | 0.4 | tt, 27 C, 1.20 V | 0.618 | 13950 | 16 | 1.94 | 0.33 | 6.3e-05 |
| sg13_hv_pmos | 0.4 | ss, -40 C, 1.14 V | 0.754 | 18665 | 8.6 | 1.87 | 0.33 | 1.2e-07 |
| sg13_hv_pmos | 0.4 | ff, 85 C, 1.26 V | 0.481 | 11460 | 25 | 2.02 | 0.33 | 0.0148 |
| sg13_hv_pmos | 0.4 | ss, 85 C, 1.14 V | 0.621 | 19328 | 10 | 1.84 | 0.34 | 0.0011 |

The hv PMOS at its shortest length (0.4 um) passes only 8.6 to 25 uA/um at Vgs = Vds = VDD, 12 to 18 times less than the lv PMOS at 0.13 um. It sizes the thick-oxide enable inverter of the header drive. The hv threshold at ss, -40 C is 0.69 V by this definition, lower than the 0.85 V assumed in the KIEBAL architecture (Signal path). What matters for the cascode is the current at a given Vgs, which the next section gives. The threshold rises by 0.04 V when the source sits 0.2 V above the grounded bulk (vth_vsb_v), which is where the cascode source is while the switch conducts. With the device off, the hv drain capacitance falls from 0.44 fF/um at VDD/2 to 0.38 fF/um at 2.0 V, so a 3 mm cascode adds 1.1 to 1.3 pF to its drain before wiring.

## Cascode current capability

In the stage, the cascode source rides on the switch's drop. With 100 mA through the 700 um switch of the first cut (about 1.0 ohm at slow, see below), the source sits near 0.1 V; the drawn stage's 1099 um switch halves that (doc/notes/stage-current-hot.md). A gate held at VDDPA (1.14 V) gives a Vgs near 1.0 V, and a gate bootstrapped by 0.3 to 0.4 V gives 1.34 to 1.44 V. The table below gives the hv drain current at fixed Vgs and at Vds of 0.3 V and 1.0 V, per mm of width, and the width that carries 130 mA (a 100 mA peak with 1.3x margin) at Vds = 0.3 V.

From tables/mos_summary.csv (`make tables`, schematic), sg13_hv_nmos at L = 0.45 um:

| Vgs (V) | ss, -40 C (mA/mm at 0.3 V / 1.0 V) | Width for 130 mA | ss, 85 C (mA/mm at 0.3 V / 1.0 V) | Width for 130 mA |
|---|---|---|---|---|
| 1.0 | 17.6 / 20.9 | 7.4 mm | 13.2 / 16.0 | 9.9 mm |
| 1.2 | 41.8 / 50.5 | 3.1 mm | 27.5 / 35.8 | 4.7 mm |
| 1.4 | 67.9 / 86.1 | 1.9 mm | 43.3 / 61.3 | 3.0 mm |
| 1.6 | 93.1 / 125.0 | 1.4 mm | 58.9 / 90.5 | 2.2 mm |

With its gate at VDDPA alone, the 3 mm first-cut cascode (KIEBAL architecture, Blocks) carries about 53 mA at ss, -40 C (Vgs = 1.0 V, Vds = 0.3 V) and limits the peak as the KIEBAL architecture (Signal path) expects. Without a bootstrap it would take about 7.4 mm, and its drain capacitance would grow with it. With the bootstrap, 3 mm carries about 200 mA at ss, -40 C, which leaves a wide margin. Slow and hot is the harder case for the cascode, because at Vgs of 1.2 V and above the current falls with temperature. There, 3 mm just reaches 130 mA at Vgs = 1.4 V. With only 0.3 V of bootstrap (Vgs near 1.34 V), interpolating between the 1.2 V and 1.4 V rows gives about 39 mA/mm, and 3.4 mm would be needed to keep the 1.3x margin. The stage bench at slow must confirm the stack current with the real bootstrap swing and the body effect.

## Switch on-resistance

From tables/mos_summary.csv (`make tables`, schematic), at Vgs = VDD and Vds = 30 mV. The hv column is the bootstrapped gate (Vgs = VDD + 0.3 V).

| Corner | lv Ron x W (ohm um) | 700 um lv switch (ohm) | 1099 um lv switch (ohm) | hv Ron x W, bootstrapped (ohm um) | 3 mm hv cascode (ohm) |
|---|---|---|---|---|---|
| tt, 27 C | 666 | 0.95 | 0.61 | 3018 | 1.01 |
| ss, -40 C | 707 | 1.01 | 0.64 | 2597 | 0.87 |
| ff, 85 C | 699 | 1.00 | 0.64 | 3242 | 1.08 |
| ss, 85 C | 850 | 1.21 | 0.77 | 4557 | 1.52 |

The stack is about 1.9 ohm at ss, -40 C, inside the R_in / 10 budget of 2.5 to 3 ohm. At ss, 85 C it reaches 2.7 ohm, which is close to the budget's limit; the stage bench there read 95 mA against the project's 110 mA row, and the switch was widened to 1099 um, which brings the stack to about 2.3 ohm (doc/notes/stage-current-hot.md). Note that the lv on-resistance hardly changes across the lock corners. At ff the stronger process and higher supply are offset by the lower mobility at 85 C, and at ss the weaker process is offset by the higher mobility at -40 C.

## Header drop and leakage

The header must pass 60 mA with a 30 mV drop at ss, -40 C and 1.14 V, which is 0.5 ohm. Its width is Ron x W at that corner divided by 0.5 ohm. Its leakage is taken at ff, 85 C with VSEC at ground (|Vds| = 1.26 V). For a stack of two, each device must be twice as wide for the same total drop. The stack figure is the simulated off-current of two equal devices in series, with both gates and the n-well at VDDPA.

From tables/mos_summary.csv (`make tables`, schematic), sg13_lv_pmos:

| L (um) | Ron x W at ss, -40 C (ohm um) | Ioff at ff, 85 C (nA/um) | Single device | Leakage, single | Stack, each device | Ioff of the stack (nA/um) | Leakage, stack | Drop at ss, 85 C, single | Gate capacitance at tt, single |
|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 2327 | 3.48 | 4.65 mm | 16.2 uA | 9.31 mm | 0.98 | 9.2 uA | 34 mV | 7 pF |
| 0.2 | 3280 | 0.82 | 6.56 mm | 5.4 uA | 13.1 mm | 0.36 | 4.7 uA | 37 mV | 16 pF |
| 0.3 | 4467 | 0.45 | 8.94 mm | 4.0 uA | 17.9 mm | 0.22 | 3.9 uA | 39 mV | 33 pF |

The lv PMOS off-current at ff, 85 C is 3.5 nA/um at minimum length, within the estimate of 1 to 5 nA/um in the KIEBAL architecture (Budgets). It falls to 0.82 and 0.45 nA/um at L = 0.2 and 0.3 um. In this model the stack effect is weak, because two series devices leak only 2 to 3.5 times less than one, while the stack needs twice the width in each device. A stack at minimum length therefore still leaks 9.2 uA.

A single device at L = 0.3 um and about 8.9 mm meets 5 uA per header (4.0 uA) without a stack, and the two headers leak 8.0 uA against their 10 uA share. The cost is a gate of about 33 pF, which the VDDPA-domain driver must swing within the 5 to 10 ns ramp. Its drop rises to 39 mV at ss, 85 C, about 0.3 dB of Pout against 0.25 dB at 30 mV. A stack at L = 0.2 um would also meet 5 uA, but with twice the gate capacitance of the single L = 0.3 um device.

## Driver delay and VDDD sensitivity

Each inverter in the table is driven by an inverter of Wn / fanout (Wn / 4 for the switch gate), which gives it a real input edge. A fanout load is an inverter of fanout x Wn that drives its own load. The 1.8 pF switch gate is a cap_cmim held at cap_typ in every corner, because it stands for a MOS gate. The slope is the change in delay per 10 mV of VDDD at that supply, and it is negative because a higher supply is faster.

From tables/inverter_delay.csv (`make tables`, schematic), ss, -40 C, VDDD = 1.14 V:

| Wn (um) | Load | Load (fF) | Delay (ps) | 10-90% edge (ps) | Slope (ps per 10 mV) |
|---|---|---|---|---|---|
| 4 | fanout 4 | 76 | 76.3 | 99.1 | -1.71 |
| 16 | fanout 2.5 | 185 | 46.1 | 57.9 | -1.00 |
| 16 | fanout 4 | 294 | 67.1 | 89.2 | -1.44 |
| 64 | fanout 2.5 | 729 | 44.8 | 56.4 | -0.96 |
| 64 | fanout 4 | 1165 | 65.0 | 87.1 | -1.39 |
| 16 | 1.8 pF | 1799 | 263.2 | 448.5 | -5.40 |
| 64 | 1.8 pF | 1800 | 95.5 | 128.1 | -2.04 |

At slow, every case moves by 2.1 to 2.2% of its delay per 10 mV. This is more than the 1.5% assumed in the Design review of the KIEBAL plan (finding 3), which is what the same table gives at tt (1.5 to 1.6%). At ff, 85 C the figure is 1.2%. The sideband from a 10 mV ripple is pi f0 dt, where dt is the slope. At 2.45 GHz the specification's -30 dBc allows 4.1 ps per 10 mV and the 2 ps budget gives -36 dBc. Because the slope follows the delay, the -30 dBc limit caps the whole RF path at slow near 190 ps, and the 2 ps budget caps it near 93 ps.

Summing the stage rows at slow gives an estimate for two chains that end in a 64 um inverter on the switch gate:

| Chain | Delay (ps) | Slope (ps per 10 mV) | Sideband |
|---|---|---|---|
| 16 um, 64 um, 1.8 pF | 162.6 | -3.48 | -31.4 dBc |
| 4 um, 16 um, 64 um, 1.8 pF | 238.8 | -5.19 | -28.0 dBc |

The two-stage chain meets -30 dBc by 1.4 dB but misses the 150 ps delay and 2 ps per 10 mV budgets. The three-stage chain misses the specification. The last stage alone (64 um on 1.8 pF) already takes 95 ps and 2.04 ps per 10 mV. Its 128 ps edge is also far from the 40 ps target, and scaling the edge with load and device width suggests a final inverter near 230 um for 40 ps, whose input then loads the stage before it. The tables point to a two-stage chain with a large final stage, driven hard from RFIN through the 50 ohm source, and the delay and edge targets will have to be traded against each other. These sums ignore that a stage's Miller load depends on what the next stage drives. The driver bench at slow with VDDD at 1.13 and 1.15 V will give the real figure.
