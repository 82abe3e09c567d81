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

The drive must run, or be parked low on both pins, whenever a section is enabled. A pin parked high closes a switch across its feed coil, and the restart then drives the hv drain far above its limit (see the drive-stop record below).

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the sign-off run of this revision (`signoff run signoff/kiebal.toml`, the README's test command), with the bench named beside each row. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, passives wcs) and fast (ff, 1.26 V, 85 C, passives bcs), with VDDD equal to VDDPA.

| Specification row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Pout, both sections on | at least 17 dBm | 19.13 | 18.68 | 19.16 | pa |
| Pout, five fixed-seed mismatch samples | at least 17 dBm | 19.10 to 19.17 | | | pa |
| Drain efficiency, header loss included | at least 30% | 41.2 | 40.2 | 40.0 | pa |
| Total DC power | at most 400 mW | 329.5 | | | pa |
| Overall efficiency (stretch) | at least 25% | 24.85 | | | pa |
| Peak hv Vds, both on | at most 3.6 V | 2.30 | 2.15 | 2.39 | pa |
| Peak lv Vds, both on | at most 1.32 V | 1.248 | 1.199 | 1.300 | pa |
| Drop with one section off | 4.5 to 7.5 dB | 4.96 | 4.84 | 4.95 | step |
| Peak hv / lv Vds, one section off | 3.6 / 1.32 V | 2.51 / 1.275 | 2.52 / 1.239 | 2.55 / 1.316 | step |
| Wake-up to within 1 dB | at most 100 ns | 16.7 | 17.9 | 13.9 | wake |
| Power-down current, both supplies | at most 20 uA | | | 13.7 | powerdown |
| Ripple sideband, 10 mV at 10 MHz on VDDD | at most -30 dBc | -40.8 | -46.5 | | ripple |
| Largest spur with drive | at most -50 dBc | -90.0 | -96.6 | -93.4 | stability_driven |
| Largest tone with the drive stopped | at most -50 dBc | -104.6 | -100.5 | -108.5 | stability_stopped |
| Model against transistors | within 0.5 dB | not built yet | | | model |

The datasheet (doc/datasheet.md) has the project's own rows on device and supply peaks through shutdown, park and restart, and the block benches.

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 and `signoff` on the PATH, two commands do everything:

```
make pa      # installs the Python packages, runs the pa bench at tt and prints Pout and drain efficiency
make test    # installs the Python packages, runs the unit tests and the whole sign-off, then prints signoff/pending
```

`signoff` is a tool that the project needs and does not contain: it judges the benches against the locked limits of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which also names every part not built yet. CI runs `.ci/run`, which installs what is missing and calls `make test`.

Other targets record what CI does not run: `make blocks` (block benches at the three corners), `make ac` (drain admittances and the disabled section), `make drive-stop` (a leg parked high), `make plots` (the datasheet plots from the last sign-off run) and `make tables` (the device and delay tables, which CI does not rebuild).

## Files

| Path | Contents |
|---|---|
| spice/ | kiebal_stage, kiebal_driver, kiebal_header, kiebal_ctrl (leaf cells), kiebal_coil, kiebal_section and kiebal_top |
| benches/ | whole-circuit decks, the shared harness (supplies through bond wires, drive, enables, load), the probe list, and benches/blocks/ for the leaf cells |
| kiebal/ | measurement package: raw-file reader, netlist reader, waveform measurements and the post scripts of the benches |
| signoff/ | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| scripts/ | device and delay tables, the probe list generator, the datasheet plots |
| tests/ | unit tests of the measurement package, their cases, and the planted fault |
| doc/ | datasheet, device tables, design review and the design notes |

## Verification

The sign-off runs every whole-circuit bench from kiebal_top with the supplies through their bond wires (VDDPA 0.5 nH and 0.1 ohm, VDDD 1 nH and 0.2 ohm), the drive through 50 ohm with 20 ps edges, and the enables through 1 kohm with 100 ps edges. The post scripts in kiebal/post.py read each run's raw file and print the figures. Peak Vds covers every kit MOS device of the netlist, both polarities, from benches/probes.sp, which scripts/probes.py writes from spice/ (`make test` checks that it is current).

The run times below are wall-clock times of single ngspice runs (one thread each) measured during the same sign-off run, with about eight runs sharing the 8 cores. The whole of `.ci/run` took about 17 minutes on a fresh clone with the 8 cores to itself.

| Bench | Simulated time | Run time |
|---|---|---|
| pa | 40 ns | 72 to 89 s |
| step | 160 ns | 329 to 362 s |
| wake | 120 ns | 262 to 273 s |
| shutdown | 60 ns | 114 to 123 s |
| powerdown | 65 ns | 153 s |
| restart, restart_one | 90 ns | 160 to 178 s |
| ripple | 120 ns | 230 to 267 s |
| stability_driven | 120 ns | 227 to 242 s |
| stability_stopped | 160 ns | 220 to 258 s |
| stage, driver, header, ctrl | 2.5 to 480 ns | 4 to 13 s |

One planted fault (tests/faults/shared_input_leg.patch) feeds both drivers of each section from RFIN_P, and the sign-off checks that function_tt then fails.

Not done yet, and listed in signoff/pending: the Verilog-A model and its bench, the drawn and extracted core, the remaining planted faults, and the block benches at the corner crossings. The driver's delay at slow is 181 ps against the plan's 150 ps budget, which is also listed.
