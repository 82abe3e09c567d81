# KIEBAL

KIEBAL is a 2.45 GHz switching power amplifier hard macro for a Bluetooth-class radio on IHP SG13G2. It delivers at least 17 dBm into 50 ohm from a 1.2 V supply and powers down section by section. Four cascoded Class E stages (an sg13_lv_nmos switch under a bootstrapped sg13_hv_nmos cascode) drive two lattice LC baluns, which current-combine into one single-ended output. Each balun with its two stages is a section, and each section's drain supply VSEC comes through its own thin-oxide PMOS header, so turning one section off drops the output by about 6 dB. The topology follows Reynaert and Steyaert, "A 2.45-GHz 0.13-um CMOS PA With Parallel Amplification" (sections III and IV), moved to 1.2 V with the switch protected by a cascode.

```
 RFIN_P ──┬──────────────┐                        VDDPA (decoupled, damped)
 RFIN_N ─┬┼────────────┐ │                          │
         ││   EN1 ─ ctrl1 ─ header1 ── VSEC1 ──┐    │
         ││            │ │                     │ feed coils
         │└─ driver ── stage A1 (drain A1) ── L series + DC block ──┐
         └── driver ── stage B1 (drain B1) ── C series ─────────────┤
                           section 1                                ├── RFOUT ── 50 ohm
                           section 2 (same, EN2, VSEC2) ────────────┘
```

## Pins

| Pin | Type | Description |
|---|---|---|
| RFIN_P, RFIN_N | input, VDDD levels | Differential 2.45 GHz drive, idle low |
| EN1, EN2 | input, VDDD levels | Section enables, active high, asynchronous |
| RFOUT | output | Single-ended RF into 50 ohm, DC-blocked |
| VDDPA | supply, 1.14 to 1.26 V | Drain supply through the section headers, and cascode gate bias |
| VDDD | supply, 1.14 to 1.26 V | Pre-drivers and control |
| VSS | ground | Common ground |

The drive must run, or be parked low on both pins, whenever a section is enabled. A pin parked high closes a switch across its feed coil, and the restart then drives the hv drain far above its limit (with the P pin held high for 10 ns, 5.27 V at fast on `make drive-stop`; the datasheet, section Integration rules, has every corner).

## Results

Every figure below comes from the sign-off run of this revision (`make test`, which CI runs, with `signoff run signoff/kiebal.toml` giving these rows), with the bench named beside each row. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs), with VDDD equal to VDDPA.

The core is drawn. kiebal_stage, kiebal_driver and kiebal_header are simulated from their extracted netlists (Magic's capacitance extraction, merged back to one device for each drawn PCell instance by scripts/extracted.py) in every bench, pa included. kiebal_ctrl and kiebal_header_drive are not drawn and are simulated from their schematics with estimated wire loads, so signoff labels every whole-circuit row "met on the schematic" and notes "kiebal_ctrl, kiebal_header_drive: simulated from the SPICE netlist, with no layout extracted". The stage and driver block rows hold only drawn cells, and signoff labels them "met".

| Specification row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Pout, both sections on | at least 17 dBm | 19.36 | 18.77 | 19.56 | pa |
| Pout, five fixed-seed mismatch samples | at least 17 dBm | 19.34 to 19.37 | | | pa |
| Drain efficiency, header loss included | at least 30% | 45.3 | 46.5 | 42.6 | pa |
| Total DC power | at most 400 mW | 320.9 | | | pa |
| VDDD power, four drivers and control (project row) | at most 80 mW | **130.5** (out of reach) | | | pa |
| Overall efficiency (stretch) | at least 25% | 26.88 | | | pa |
| Peak hv Vds, both on | at most 3.6 V | 2.18 | 1.97 | 2.30 | pa |
| Peak lv Vds, both on | at most 1.32 V | 1.245 | 1.210 | 1.287 | pa |
| Drop with one section off | 4.5 to 7.5 dB | 5.11 | 5.03 | 5.16 | step |
| Peak hv / lv Vds, one section off | 3.6 / 1.32 V | 2.08 / 1.229 | 1.94 / 1.224 | 2.15 / 1.294 | step |
| Peak hv / lv Vds, one section off, 1.26 V and -40 C with the corner's devices and passives (project rows) | 3.6 / 1.32 V | 2.21 / 1.302 | 2.20 / 1.317 | 2.24 / 1.302 | step |
| Peak hv / lv Vds, EN2 low for 3 ns (project rows) | 3.6 / 1.32 V | 1.86 / 1.215 | 1.73 / 1.173 | 1.93 / 1.272 | pulse_3ns |
| Peak hv / lv Vds, EN2 low for 12 ns (project rows) | 3.6 / 1.32 V | 2.05 / 1.229 | 1.92 / 1.183 | 2.13 / 1.293 | pulse_12ns |
| Peak hv / lv Vds, EN2 low for 3 or 12 ns, 1.26 V and -40 C with the corner's devices and passives (project rows) | 3.6 / 1.32 V | 2.21 / 1.302 | 2.19 / 1.303 | 2.23 / 1.302 | pulse_3ns, pulse_12ns |
| Wake-up to within 1 dB | at most 100 ns | 15.2 | 18.1 | 13.3 | wake |
| Power-down current, both supplies | at most 20 uA | | | 17.2 | powerdown |
| Ripple sideband, 10 mV at 10 MHz on VDDD | at most -30 dBc | -40.6 | -37.9 | | ripple |
| Largest spur with drive | at most -50 dBc | -80.7 | -88.0 | -80.8 | stability_driven |
| Largest tone with the drive stopped | at most -50 dBc | -105.4 | -101.8 | -108.6 | stability_stopped |
| Model Pout less transistor Pout, both on | within 0.5 dB | -0.08 | -0.04 | -0.00 | model |
| Model Pout less transistor Pout, one section off | within 0.5 dB | -0.05 | +0.01 | -0.03 | model |

The model rows compare the Verilog-A model (model/kiebal_pa.va), with its parameters from block runs of the extracted stage, driver and header at the same corner, against the transistor circuit on the drawn core. At three points of supply and temperature that no corner uses, it agreed within 0.11 dB on the revision that doc/sweep.md names (`make sweep`), before the changes to the header, clamp and driver described below. The model's driver charge follows the driver from the stage benches of each run, 9.5 pF a driver at tt on this revision. The second to fifth harmonics at RFOUT are -23.6, -22.7, -32.9 and -37.7 dBc at tt (pa, both on), -21.8 and -22.5 dBc for the second and third at fast. The datasheet (doc/datasheet.md) has the project's own rows on device and supply peaks through power-up, shutdown, park and restart, and the block benches, with the largest gate-source and gate-drain voltage of every device beside each drain-source peak (at most 1.313 V on sg13_lv and 2.32 V on sg13_hv at the three corners, the 10 ns power-up ramps aside). The power-up rows with 10 ns supply ramps miss at fast and are recorded as out of reach (below, and doc/notes/powerup-supply-ramp.md). The project's VDDD power row (at most 80 mW at tt) reads 130.5 mW and is recorded as out of reach too, because the four stage gate pins alone draw about 90 mW; the datasheet gives the loss budget at tt (doc/notes/driver-power.md).

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45, OpenVAF and `signoff` on the PATH, two commands do everything:

```
make pa      # installs the Python packages, runs the pa bench at tt and prints Pout and drain efficiency
make test    # installs the Python packages, runs the unit tests and the whole sign-off, then prints signoff/pending
```

`signoff` is a tool that the project needs and does not contain: it judges the benches against the locked limits of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which also names every part not built yet. CI runs `.ci/run`, which installs what is missing and calls `make test`.

`make test` first draws the three core cells (`make layout`, scripts/layout.py into build/gds/), has Magic extract each in its own configuration of kind analog (`signoff extract -D merged=`, which takes that configuration's extracted key away for the extraction) and merges the result (`make extracted`, into build/merged/), and only then runs the configurations. Each analog configuration and signoff/kiebal.toml name the merged netlist by the cell's extracted key, so the cell's own row and every bench simulate the same netlist, and a missing one fails its rows instead of falling back to the schematic.

Other targets record what CI does not run: `make sweep` (the model over supply, temperature and sections at each process corner, into doc/sweep.csv, doc/sweep.md, model/kiebal_pa_cards.spice and the datasheet's curves, with three points checked against the transistors), `make ground` (pa and restart with VSS through down-bonds, doc/ground.md), `make area` (the area by part, doc/area.md), `make blocks` (block benches at the three corners), `make crossings` (each block's shortest bench at six crossings of process, supply, temperature and passives, recorded in doc/crossings.md), `make ac` (drain admittances and the disabled section), `make drive-stop` (a leg parked high), `make plots` (the datasheet plots from the last sign-off run), `make layout-images` (doc/img/layout_*.png) and `make tables` (the device and delay tables, which CI does not rebuild).

## Files

| Path | Contents |
|---|---|
| spice/ | kiebal_stage, kiebal_driver, kiebal_header, kiebal_header_drive, kiebal_ctrl (leaf cells), kiebal_coil, kiebal_section and kiebal_top |
| benches/ | whole-circuit decks, the shared harness (supplies through bond wires, or ramped from zero, drive and enables in drive.sp, load, and harness_ground.sp with VSS through down-bonds), the probe list, the cascode currents that pa saves (stack_currents.sp), benches/blocks/ for the leaf cells and benches/cells/ for the drawn cells' own rows |
| model/ | the Verilog-A model (kiebal_pa.va, compiled by `make model` with OpenVAF) and its generated parameter cards |
| kiebal/ | measurement package: raw-file reader, netlist reader, waveform measurements, the post scripts of the benches, the model bench (model.py) and the sweep (sweep.py) |
| signoff/ | the models configuration with every row (kiebal.toml), the locked limits (an unchanged copy), one configuration of kind analog for each drawn cell, and the pending list |
| crossings/ | the configuration of `make crossings`, the models configuration with six more corners |
| scripts/ | layout.py and one module for each drawn cell (gdstk, kit PCells through KLayout), extracted.py (merge of Magic's netlist), layout_png.py, crossings_table.py, ground_table.py, area.py, device and delay tables, the probe list generator, the datasheet plots and the sweep curves |
| tests/ | unit tests of the measurement package and of the merge, their cases, and the planted faults |
| doc/ | datasheet, crossings, sweep, ground and area records, device tables, design review, the design notes and the images (doc/img/layout_*.png come from scripts/layout_png.py, model_pout_eff.png from scripts/sweep_plots.py, the others from scripts/plots.py) |

## Verification

The sign-off runs every whole-circuit bench from kiebal_top with the supplies through their bond wires (VDDPA 0.5 nH and 0.1 ohm, VDDD 1 nH and 0.2 ohm), the drive through 50 ohm with 20 ps edges, and the enables through 1 kohm with 100 ps edges. The post scripts in kiebal/post.py read each run's raw file and print the figures. The device peaks cover every kit MOS device of the netlist: the largest |Vds|, |Vgs| and |Vgd| of each oxide, both polarities, from benches/probes.sp, which scripts/probes.py writes from spice/ (`make test` checks that it is current). The project's rows hold each of them to 1.32 V (sg13_lv) or 3.6 V (sg13_hv) on every bench that has a Vds row, the header, control and driver block benches included (doc/notes/gate-stress.md).

The run times below are wall-clock times of single ngspice runs (one thread each) with the drawn cells extracted, from each run folder's deck to its last file, the post script included. They come from the folders of the `.ci/run` of commit 7c7a613 on a fresh clone, with ../shared beside it, an empty HOME and the 8 cores to itself. Its `signoff run signoff/kiebal.toml` took 23.5 minutes for its rows, with its faults after them, and the whole of `.ci/run`, which calls `make test` with the layout, extraction and merge included, took 26.5 minutes, ending in SIGNOFF OPEN for kiebal (the out-of-reach power-up and VDDD power rows only) and SIGNOFF PASS for kiebal_stage, kiebal_driver and kiebal_header. The step bench and the two enable pulse benches each run six times, at the three corners and at 1.26 V and -40 C with each corner's devices and passives.

| Bench | Simulated time | Run time |
|---|---|---|
| pa | 40 ns | 97 to 109 s |
| step | 160 ns | 335 to 400 s |
| pulse_3ns, pulse_12ns | 80 ns | 168 to 196 s |
| wake | 120 ns | 241 to 250 s |
| shutdown | 60 ns | 118 to 122 s |
| powerdown | 65 ns | 121 s |
| restart, restart_one | 90 ns | 174 to 187 s |
| ripple | 120 ns | 245 to 252 s |
| stability_driven | 120 ns | 258 to 274 s |
| stability_stopped | 160 ns | 255 to 272 s |
| powerup_pa_first, powerup_dd_first, powerup_both, and the same with 50 ns ramps | 600 ns | 5 to 7 s |
| stage, driver, header, ctrl | 2.5 to 480 ns | 3 to 21 s |
| model (block runs, model, two 40 ns transistor runs) | | 228 to 240 s |

Three planted faults are caught. tests/faults/shared_input_leg.patch feeds both drivers of each section from RFIN_P, and function_tt then fails with -14.3 dBm (signoff/kiebal.toml). tests/faults/clamp_gate_vss.patch ties the stage's clamp gate to VSS in the schematic and the layout alike, so LVS still matches, and stage_current then fails at slow, with 100.1 mA against the row (signoff/kiebal.toml). tests/faults/header_replica_via.patch leaves out the Via1 cuts of the header's replica drains in the layout script, and LVS then fails (signoff/kiebal_header.toml). KIEBAL has no synthesised logic, since its sequencing is transistor logic in the control, header drive and driver cells, so it has no logic bench, flow or logic fault.

signoff/pending lists what is not met, each with its best figure and its recorded attempts. It holds nine rows of the power-up benches with 10 ns supply ramps at fast (lv Vds, Vgs and Vgd of 1.364 to 1.365 V, the rails overshooting at the end of the ramps through their bond wires), which carry three recorded attempts as out-of-reach records (doc/notes/powerup-supply-ramp.md, doc/notes/attempts/). The datasheet asks for ramps of 50 ns or more, and the power-up benches with 50 ns ramps meet every row. It holds the VDDD power row, 130.5 mW at tt against 80 mW, out of reach with three recorded attempts (doc/notes/driver-power.md). The list also holds one case of `make crossings`, which CI does not run: the stack current at ss, 85 C and 1.14 V, 116.0 mA against the 121.4 mA of the stage_current row (doc/notes/stage-current-hot.md, doc/crossings.md). Every row, cell and fault of the specification is built, so no key without a colon stands there.
