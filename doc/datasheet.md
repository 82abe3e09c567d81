# KIEBAL datasheet

KIEBAL is a 2.45 GHz switching power amplifier hard macro for a Bluetooth-class radio on IHP SG13G2. From a 1.2 V drain supply it delivers 19.5 dBm into 50 ohm with 45% drain efficiency at tt, 19.0 to 19.6 dBm at the slow and fast corners, and 18.2 dBm at the worst crossing simulated (ss, 1.14 V, 85 C, doc/crossings.md). The output power has two steps: turning one of its two sections off lowers Pout by about 5 dB, and turning both off leaves at most 18 uA of leakage at 85 C. The drive is a differential square wave at the logic supply's levels.

Unless a figure names another run, it comes from the sign-off run of this revision (`make test`, rows from `signoff run signoff/kiebal.toml`) at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs), with VDDD equal to VDDPA. The stage, driver and header are simulated from their drawn and extracted netlists. The control cell and the header drive are simulated from their schematics with estimated wire loads, so signoff labels every whole-circuit row "met on the schematic". The "Source" column says which, and "model" marks a figure from the Verilog-A model.

## Block diagram

```
 RFIN_P ──┬──────────────┐                         VDDPA (4 nF, damped)
 RFIN_N ─┬┼────────────┐ │                           │
         ││  EN1 ── ctrl1 ── header1 ── VSEC1 (200 pF) ── feed coils LA, LB
         ││            │ │                            │          │
         │└─ driver ── stage A1 ── drain A1 ──────────┘── 5.3 nH + 10 pF ──┐
         └── driver ── stage B1 ── drain B1 ─────────────── 0.87 pF ───────┤
                                                                           ├── RFOUT
                  section 2: the same, with EN2, VSEC2 ────────────────────┘
 VDDD (3 nF, damped): drivers, control and header drive
```

Each section is one lattice LC balun (Z0 = 75 ohm) driven by a differential pair of cascoded Class E stages. A stage is a 1099 um sg13_lv_nmos switch under a 3 mm sg13_hv_nmos cascode, whose gate is biased from VDDPA, clamped there in the off phase by a thick-oxide PMOS, whose n-well two small PMOS hold at the higher of VDDPA and the cascode gate, and lifted about 0.4 V in the on phase by a bootstrap capacitor from the switch gate. The balun's shunt elements are merged into each drain's feed coil from VSEC (3.5 nH at A, 1.44 nH at B), and the two baluns current-combine at RFOUT, where each drain sees Z0^2 / (2 N R_L), 28 ohm with both sections on (Reynaert and Steyaert, "A 2.45-GHz 0.13-um CMOS PA With Parallel Amplification", sections II and III). Each section's VSEC comes through its own thin-oxide PMOS header. A disabled section holds its four switches on, so its balun becomes a tank of 280 to 412 ohm across RFOUT (`make ac`, ac_disabled bench).

## Pins

| Pin | Type | Levels | Description |
|---|---|---|---|
| RFIN_P, RFIN_N | input | 0 to VDDD | Differential 2.45 GHz drive, 50% duty, both low when idle |
| EN1, EN2 | input | 0 to VDDD | Section enables, active high, asynchronous |
| RFOUT | output | DC-blocked | Single-ended carrier into a 50 ohm load |
| VDDPA | supply | 1.14 to 1.26 V | Drain supply through the headers, and the cascode gate bias |
| VDDD | supply | 1.14 to 1.26 V | Drivers, control and header drive |
| VSS | ground | | Common ground of both supplies, the switch return |

## Absolute maximum ratings

These follow from the device limits of the kit that the design is held to. The macro has no ESD protection of its own.

| Parameter | Maximum |
|---|---|
| VDDPA, VDDD | 1.32 V |
| RFIN_P, RFIN_N, EN1, EN2 | 0 V to VDDD, at most 1.32 V |
| Drain-source voltage inside, sg13_hv | 3.6 V (highest seen on the extracted stages: 2.56 V, restart with one section at fast) |
| Drain-source voltage inside, sg13_lv | 1.32 V |
| Gate-source and gate-drain voltage inside, sg13_hv | 3.6 V (highest seen: 2.32 V, a cascode's gate to drain, restart with one section at fast) |
| Gate-source and gate-drain voltage inside, sg13_lv | 1.32 V (highest seen: 1.313 V, a held driver's output devices in shutdown at fast, with VDDD ringing to 1.307 V) |

## Operating conditions

| Parameter | Range | Notes |
|---|---|---|
| VDDPA | 1.14 to 1.26 V | at the supply, ahead of the package's 0.5 nH and 0.1 ohm, so the pad sits lower by the package's drop while the sections run |
| VDDD | 1.14 to 1.26 V | at the supply, ahead of the package's 1 nH and 0.2 ohm, so the pad sits lower by the package's drop while the sections run; 10 mV of ripple allowed |
| Temperature | -40 to 85 C | |
| Drive | 2.45 GHz, 0 to VDDD on each pin in antiphase, 50 ohm source, 20 ps edges | |
| Enables | 0 to VDDD through 1 kohm, 100 ps edges | |
| Load | 50 ohm at RFOUT | a mismatched load is not characterised |
| Ground | VSS through at least 6 down-bonds in parallel, at most 0.15 nH | see Ground below |

## Electrical characteristics

Both sections on unless stated. Every row below is a limit of the specification and holds at the three corners.

| Figure | Conditions | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| Pout | both on | at least 17 dBm | 19.36 | 18.77 | 19.56 | extracted core (pa) |
| Pout, five fixed-seed mismatch samples | tt | at least 17 dBm | 19.34 to 19.37 | | | extracted core (pa) |
| Drain efficiency | VDDPA power, header loss included | at least 30% | 45.3 | 46.5 | 42.6 | extracted core (pa) |
| Total DC power | VDDPA 190.4 mW and VDDD 130.5 mW at tt | at most 400 mW | 320.9 | | | extracted core (pa) |
| Overall efficiency | Pout over both supplies | at least 25% (stretch) | 26.88 | | | extracted core (pa) |
| Drop with one section off | EN2 low, then high again | 4.5 to 7.5 dB | 5.11 | 5.03 | 5.16 | extracted core (step) |
| Pout, one section on | EN2 low from the start | | 14.20 | 13.66 | 14.37 | extracted core (model bench) |
| Wake-up | enable edge to within 1 dB of final Pout | at most 100 ns | 15.2 | 18.1 | 13.3 | extracted core (wake) |
| Power-down current | both off, drive running, both supplies | at most 20 uA | | | 17.2 | extracted core (powerdown) |
| Ripple sideband | 10 mV at 10 MHz on VDDD | at most -30 dBc | -40.6 | -37.9 | | extracted core (ripple) |
| Largest spur, drive running | 100 ns after settling | at most -50 dBc | -80.7 | -88.0 | -80.8 | extracted core (stability_driven) |
| Largest tone, drive stopped | 100 ns after the drive stops | at most -50 dBc | -105.4 | -101.8 | -108.6 | extracted core (stability_stopped) |
| Peak Vds, sg13_hv / sg13_lv | both on | 3.6 / 1.32 V | 2.18 / 1.245 | 1.97 / 1.210 | 2.30 / 1.287 | extracted core (pa) |
| Peak Vds, sg13_hv / sg13_lv | one section off | 3.6 / 1.32 V | 2.08 / 1.229 | 1.94 / 1.224 | 2.15 / 1.294 | extracted core (step) |
| Model Pout less transistor Pout | both on | within 0.5 dB | -0.08 | -0.04 | -0.00 | model and extracted core (model) |
| Model Pout less transistor Pout | one section off | within 0.5 dB | -0.05 | +0.01 | -0.03 | model and extracted core (model) |

The project also holds the VDDD power to at most 80 mW at tt (pa_vddd_power). It reads 130.5 mW, and the row is listed in signoff/pending as out of reach. Each stage gate pin draws 7.7 pC a cycle, mostly for the 6 pF bootstrap capacitor, so the four pins alone take about 90 mW, and the drivers' own capacitance takes the rest (doc/notes/driver-power.md). At tt the supply powers of 190.4 mW (VDDPA) and 130.5 mW (VDDD) are 159 and 109 mA with both sections on. The stack current of each stage peaks at 91.7 mA at tt and 107.6 mA at fast while the drain is still falling after the switch closes, and at 89.8 mA with the stack conducting (pa, istage_on_peak_ma), against 149 to 167 mA that the stack carries at 0.3 V (stage bench).

### Loss budget

The pa bench of the sign-off run at tt, both sections on, 20 to 40 ns, splits the total DC power as follows. The stacks' share is what VDDPA delivers less every other group (pa, loss_stacks_mw). Their channel power, drain voltage times cascode current, reads 59.9 mW, which leaves 0.8 mW for the clamp, bias and header drive.

| Where the power goes | mW | Share of 320.9 mW |
|---|---|---|
| Drivers and control (all of VDDD) | 130.5 | 40.7% |
| Stacks: switch, cascode, clamp and bias | 60.7 | 18.9% |
| Balun: series coil, DC block, series and trim capacitors | 16.9 | 5.3% |
| Feed coils | 16.9 | 5.3% |
| Headers | 5.6 | 1.8% |
| Bond, straps, output straps and decoupling ESR | 3.1 | 1.0% |
| Harmonics in the load | 0.9 | 0.3% |
| Output at the carrier | 86.3 | 26.9% |

### Against supply and temperature

The curves come from the model (`make sweep`, doc/sweep.csv), with its parameters from the model bench's block runs at tt. At three points that no corner uses, the model is within 0.11 dB of the transistors on Pout (doc/sweep.md).

![Pout and drain efficiency against VDDPA](img/model_pout_eff.png)

### Waveforms

![Section 1 at tt, both on](img/pa_waveforms_tt.png)

![Output spectrum at tt](img/output_spectrum_tt.png)

![Wake-up from power-down](img/wake_envelope.png)

![One section leaving and joining](img/step_envelope.png)

## Harmonics at RFOUT

| Harmonic (pa, both on) | tt | slow | fast |
|---|---|---|---|
| Second (dBc) | -23.6 | -26.9 | -21.8 |
| Third (dBc) | -22.7 | -23.3 | -22.5 |
| Fourth (dBc) | -32.9 | -39.4 | -31.3 |
| Fifth (dBc) | -37.7 | -42.4 | -34.7 |

The five mismatch samples at tt give -23.4 to -23.7 dBc for the second harmonic, and a nominal package ground (6 down-bonds) raised it to -19.8 dBc at tt on the revision before the driver was resized (doc/ground.md). With a 19 dBm carrier the second and third harmonics are near -2 to -5 dBm, and the usual short-range-device limit for spurious emission above 1 GHz is -30 dBm. The module therefore needs a low-pass or harmonic filter between RFOUT and the antenna with at least 30 dB of rejection at 4.9 and 7.35 GHz and a passband loss that the link budget allows (0.5 dB costs 0.5 dB of Pout). The fourth and fifth harmonics need about 20 dB.

## Operation

With an enable high, its section's header conducts, VSEC rises and the section's drivers follow the drive. When EN falls, the header current ramps down over 5.8 to 7.0 ns, the section's own switching and a bleeder discharge VSEC, and once VSEC is below 0.27 to 0.41 V the control cell raises hold, which closes both switches of the section. At the same point the cell closes an 800 um damper from VSEC to VSS, which keeps the feed coils' current from ringing VSEC below ground. The damper stays enabled for 2.3 to 4.2 ns after the trip even if EN has risen again meanwhile (ctrl bench waveforms of the sign-off run, schematic), and after a longer off it lets go within 0.6 ns of EN rising, before the header conducts (ctrl bench at 1.26 V and -40 C, a run outside the sign-off). When EN rises, the header current ramps up over 5.7 to 8.4 ns and the drivers are released 4.2 to 8.1 ns after the edge. Both enables may change at any time and in any order; a low pulse of 3 or 12 ns on one enable keeps every device within its limit and leaves Pout within 0.005 dB of its value before the pulse (pulse benches, table below). With both sections off and the drive running, the drivers' first gates are held, so only leakage flows.

## Integration rules

**Drive.** The drive must run, or be parked low on both pins, whenever a section is enabled. A pin parked high closes a switch across its feed coil, and at the restart the drain rings far above its limit: with the P pin held high for 10 ns and restarted, the hv Vds reaches 5.06 V at tt, 4.55 V at slow and 5.27 V at fast, and the lv Vds 1.58 V at fast (`make drive-stop` on the revision before the driver was resized, which CI does not rerun). The macro does not detect a stopped drive. Parking low and restarting is safe at every corner (restart benches, peaks in the table below).

**Power-up.** The supplies may come up in either order or together, with both enables low and the drive parked low. Each supply must ramp over 50 ns or more. The power-up benches with 50 ns ramps (VDDPA first, VDDD first, both together) hold every device within its limit at the three corners, at most 1.283 V lv and 1.41 V hv at fast, and both latches of the header drive wake the right way, so VSEC settles under 6 uV and the VDDPA current under 9 uA once the supplies are up. With slow ramps at -40 C the header conducts partly during the ramp with both enables low. With 10 ns ramps the rails overshoot in their bond wires to 1.356 V (VDDPA) and 1.364 V (VDDD) at fast, and the lv devices then see 1.364 to 1.365 V, above their 1.32 V limit (doc/notes/powerup-supply-ramp.md).

**Decoupling.** The macro holds 4 nF on VDDPA and 3 nF on VDDD, each half of it behind a series damper near sqrt(L/C), and 200 pF on each VSEC. These are sized for the package inductances in the operating conditions. With them, VDDPA and VDDD stay at or under 1.310 V through every mode change at fast:

| Bench | Event | hv Vds (V) | lv Vds (V) | lv Vgs or Vgd (V) | VDDPA peak (V) | VDDD peak (V) |
|---|---|---|---|---|---|---|
| shutdown | both enables fall | 2.30 | 1.311 | 1.313 | 1.276 | 1.307 |
| restart | drive parked low for 20 ns, both on | 2.31 | 1.310 | 1.310 | 1.302 | 1.310 |
| restart_one | the same, one section on | 2.55 | 1.292 | 1.294 | 1.276 | 1.286 |
| wake | both enables rise | 1.92 | 1.284 | 1.295 | 1.260 | not measured |
| step | one section leaving and joining | 2.15 | 1.294 | 1.291 | 1.264 | not measured |
| pulse_3ns | EN2 low for 3 ns | 1.93 | 1.272 | 1.273 | 1.247 | not measured |
| pulse_12ns | EN2 low for 12 ns | 2.13 | 1.293 | 1.294 | 1.264 | not measured |

A section's turn-off is tightest at 1.26 V and -40 C, which no corner covers, so the step bench also runs there with the devices and passives of each corner. Its peaks are 2.24 V hv and 1.317 V lv, the latter in the rejoining section's header drive with ss devices, and VDDPA reaches 1.267 V. The leaving section's header sees at most 1.291 V (extracted core, step_cold rows of the sign-off run). The pulse benches run there too, and read at most 2.23 V hv and 1.303 V lv, the latter on a driver of the running section, with VDDPA at most 1.267 V (extracted core, pulse rows of the sign-off run).

**Ground.** Every figure on this page assumes an ideal VSS. In the package VSS returns the switch current, pulses of about 0.17 A at 2f0, through down-bonds. With 6 bonds of 0.9 nH (0.15 nH in all) Pout falls by 0.26 dB at tt and 0.20 dB at fast, drain efficiency by 1.3 to 2.0 points, and every drain-source peak stays under its limit (the lv peak after a park and restart at fast reads 1.319 V). With the enables driven from the board ground, the control cell's enable input exceeds 1.32 V between gate and the die ground. With 2 bonds (0.45 nH) Pout falls by 0.6 to 0.7 dB and the lv, VDDPA and VDDD peaks after a park and restart at fast reach 1.327 to 1.331 V, over the 1.32 V limit. The ground return must therefore be at most 0.15 nH, and the VSS pads should sit next to the stages (doc/ground.md, `make ground` on the revision before the driver was resized).

**Load.** RFOUT is DC-blocked inside. It must see 50 ohm at the carrier; Pout and the drain peaks under load mismatch are not characterised.

## Verilog-A model

model/kiebal_pa.va is a behavioural model of the macro with its pins (RFIN_P, RFIN_N, EN1, EN2, RFOUT, VDDPA, VDDD, VSS) for SoC testbenches. It is compiled with OpenVAF (`make model`, into build/model/kiebal_pa.osdi) and loaded in ngspice with `pre_osdi`. It draws its DC current from VDDPA and VDDD, turns each section on with its enable, and delivers the carrier into the load at RFOUT as a current source with the baluns' output conductance beside it. The carrier follows the drive through a band-pass filter at 2.45 GHz, so it stops when the drive is parked. The model is continuous-time only, and gives the steady state. It does not give the wake-up and step transients, the harmonics or the supply peaks.

Its equations are those of the plan: each drain sees the lattice load of N sections on, R_in = Z0^2 / (2 N R_L) for a lossless balun, and the section delivers V_A / Z_L + V_B / Z_C into RFOUT, which is 2 V_A / Z0 for a lossless one. A disabled section's tank, Z0^2 / (Z0/Q + R_A + R_B) with the held-on stacks' resistance, loads the output. Each drain's fundamental is its stage waveform factor times the drain's DC voltage, which is VDDPA less the header's and the feed coil's drop. Each drain's DC current covers its drain power, the switch's conduction loss (1.4 Ron / R, Huang, Cheng and Tsou, "High Efficiency CMOS Class E Power Amplifier for Bluetooth", section 2.3), the output capacitance discharged at turn-on and the remaining loss. The drivers draw C V f from VDDD, with C from the stage benches' driver current (9.5 pF a driver at tt, 8.9 pF at slow and 10.0 pF at fast).

The model bench (`signoff sim signoff/kiebal.toml model`, kiebal/model.py) takes every parameter from block runs at the same corner: the balun branches and feed coils at 2.45 GHz, the stack's on-resistance and output capacitance, the header's resistance, and the four stage benches (drain A and B, each with its own driver, feed coil and trim, loaded as the lattice loads it with one and with two sections on) at the corner and at both ends of the temperature and supply ranges. model/kiebal_pa_cards.spice holds the parameter cards of tt, slow and fast from the last `make sweep`.

| Corner | Model, both on | Transistors, both on | Model, one on | Transistors, one on |
|---|---|---|---|---|
| tt | 19.27 dBm, 46.2% | 19.36 dBm, 45.3% | 14.16 dBm, 39.4% | 14.20 dBm, 38.9% |
| slow | 18.73 dBm, 48.6% | 18.77 dBm, 46.5% | 13.67 dBm, 43.6% | 13.66 dBm, 42.1% |
| fast | 19.56 dBm, 44.0% | 19.56 dBm, 42.6% | 14.34 dBm, 36.1% | 14.37 dBm, 35.1% |

The model reads drain efficiency 0.5 to 2.1 points higher than the transistors. Only its Pout is held to the 0.5 dB rows.

## Area

The macro takes about 5.97 mm2 before pads and top-level routing, most of it decoupling (doc/area.md, `make area`).

| Part | Area (mm2) | Share |
|---|---|---|
| Drawn core: 4 stages, 4 drivers, 2 headers | 0.096 | 1.6% |
| Control and header drive, 2 each (estimated, not drawn) | 0.016 | 0.3% |
| MIM capacitors: supply decoupling and dampers, VSEC, balun, trims | 4.950 | 82.9% |
| Coils, 6 spirals (estimated) | 0.908 | 15.2% |

The coils are estimated as TopMetal2 spirals with TopMetal1 strapped under them, sized to hold the 0.25 ohm per nH of DC resistance that the benches' coil model has. A denser decoupling device would shrink the macro most, if its leakage fits the power-down row.

## Drawn cells

Each drawn cell passes the kit's DRC with no error and matches its schematic in LVS in its own configuration of kind analog.

| Cell | Area | Row of its configuration | Result |
|---|---|---|---|
| kiebal_stage | 12439 um2 | stack on-resistance, at most 2.8 ohm | 2.12 to 2.35 ohm over tt, slow and fast, met |
| kiebal_driver | 5244 um2 | delay at slow, at most 150 ps | 139.3 ps, met |
| kiebal_header | 12719 um2 | drop at 84 mA, at most 40 mV | 36.4, 35.5 and 34.7 mV at tt, slow and fast, met |

Each configuration judges its cell on the merged netlist that every bench simulates (one device for each drawn PCell instance, scripts/extracted.py). Magic's own netlist, with one line for each finger, makes the driver slower, because the kit's lv cards count the outer fringe once per finger there (doc/notes/driver-extracted.md).

The header is 11.25 mm of sg13_lv_pmos at L = 0.3 um in 750 fingers of 15 um, sized for the 84 mA that a section draws at fast. Its replicas (20 and 2.5 um) sit in the middle of the array in the same ratio to it. The stage's clamp is an 800 um sg13_hv_pmos whose n-well follows the higher of VDDPA and the cascode gate, because a thin-oxide clamp has VDDPA plus the drain's kick across its gate while the switch is off (doc/notes/stage-clamp.md).

![kiebal_stage](img/layout_kiebal_stage.png)

![kiebal_driver](img/layout_kiebal_driver.png)

![kiebal_header](img/layout_kiebal_header.png)

## Not covered

- A drive parked high or stopped mid-cycle while a section is enabled (see Drive). A drive-loss detector is later work.
- Load mismatch, and RFOUT against a reactive or open load.
- The control cell and the header drive are not drawn, and the coils are lumped models with a Q of 10, not an electromagnetic simulation of drawn spirals.
- Supply ramps faster than 50 ns, and a package ground above 0.15 nH.
- Finer power steps from binary-weighted sections are later work.
