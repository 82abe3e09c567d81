# KIEBAL datasheet

KIEBAL delivers 19.0 dBm into 50 ohm at tt with 44% drain efficiency, and 18.5 dBm at slow, from a 1.2 V drain supply. Two sections, each a lattice LC balun driven by a differential pair of cascoded Class E stages, current-combine into RFOUT. Each section has its own header and enable, and turning one off drops the output by about 5 dB. Every figure on this page comes from the sign-off run of this revision (`make test`, rows from `signoff run signoff/kiebal.toml`) unless another run is named, at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, 85 C). The stage, driver and header are simulated from their drawn and extracted netlists, and the control and header drive from their schematics, so signoff labels the whole-circuit rows "met on the schematic".

## Operation

The differential drive (0 to VDDD, 2.45 GHz) reaches one driver in each section from each pin. A driver is a NOR of its RFIN pin and the section's hold signal, followed by one inverter, so the switch gate is RFIN or hold. With the section enabled, hold is low and the four switches follow the drive. Each switch is an sg13_lv_nmos of 700 um under a 3 mm sg13_hv_nmos cascode. The cascode gate sits at VDDPA in the off phase, held there by a PMOS clamp, and is lifted by about 0.4 V in the on phase through a 6 pF bootstrap capacitor from the switch gate, so the cascode does not limit the switch current at slow.

Drain A of each section feeds RFOUT through a 5.3 nH series coil with a 10 pF DC block, drain B through a 0.87 pF capacitor (Z0 = 75 ohm). Each drain has its own feed coil from VSEC (3.5 nH at A, 1.44 nH at B), which absorbs the balun's shunt elements and the stage's drain capacitance. The coils are lumped models with a Q of 10 and 0.25 ohm per nH of DC resistance, and lie outside the drawn core.

![Section 1 at tt](img/pa_waveforms_tt.png)

When EN falls, the header current ramps down over 5.5 to 6.8 ns, the section's own switching and a bleeder discharge VSEC, and when VSEC has fallen below 0.27 to 0.41 V (by corner) hold rises within 1.1 to 2.2 ns and closes all four switches. The disabled section then presents its balun to RFOUT as a tank of 273 to 396 ohm (ac_disabled bench, `make ac` on this revision, drawn cells extracted). When EN rises, the header current ramps up over 5.6 to 8.4 ns and the drivers are released 3.9 to 7.7 ns after the edge, once the header conducts.

![Wake-up](img/wake_envelope.png)

![One section leaving and joining](img/step_envelope.png)

## Integration rules

The drive must run, or be parked low on both pins, whenever a section is enabled. With the P pin held high for 10 ns and restarted (drive_stop record, `make drive-stop` on this revision), the hv Vds reaches 4.39 V at tt, 3.89 V at slow and 4.59 V at fast, above its 3.6 V limit, and the lv Vds 1.57 V at fast. A drive-loss detector is later work.

## Specification rows

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pout, both on (pa) | at least 17 dBm | 19.01 | 18.47 | 19.13 |
| Pout, mismatch, 5 samples (pa) | at least 17 dBm | 18.99 to 19.03 | | |
| Drain efficiency (pa) | at least 30% | 44.4 | 45.2 | 41.9 |
| Total DC power (pa) | at most 400 mW | 305.5 | | |
| Overall efficiency, stretch (pa) | at least 25% | 26.04 | | |
| hv / lv Vds, both on (pa) | 3.6 / 1.32 V | 2.05 / 1.235 | 1.88 / 1.207 | 2.15 / 1.288 |
| Drop, one section off (step) | 4.5 to 7.5 dB | 5.03 | 4.96 | 5.09 |
| hv / lv Vds, one off (step) | 3.6 / 1.32 V | 1.92 / 1.265 | 1.84 / 1.220 | 1.98 / 1.304 |
| Wake-up (wake) | at most 100 ns | 16.6 | 18.3 | 14.0 |
| Power-down current (powerdown) | at most 20 uA | | | 12.9 |
| Ripple sideband (ripple) | at most -30 dBc | -41.7 | -38.7 | |
| Spur with drive (stability_driven) | at most -50 dBc | -90.8 | -87.4 | -96.4 |
| Tone, drive stopped (stability_stopped) | at most -50 dBc | -105.5 | -101.8 | -108.9 |
| Model against transistors (model) | within 0.5 dB | not built yet | | |

## Harmonics at RFOUT

| Harmonic (pa, both on) | tt | slow | fast |
|---|---|---|---|
| Second (dBc) | -24.4 | -27.4 | -22.9 |
| Third (dBc) | -21.5 | -22.3 | -21.1 |
| Fourth (dBc) | -32.6 | -36.0 | -32.3 |
| Fifth (dBc) | -34.4 | -38.0 | -32.2 |

The five mismatch samples at tt give -24.0 to -24.7 dBc for the second harmonic. With about 19 dBm of carrier the third harmonic is near -2.5 dBm, so the output needs about 30 dB of filtering at 2f0 and 3f0 to meet the usual -30 dBm spurious limit above 1 GHz.

## Device and supply peaks through mode changes

These rows are the project's own, at the specification's device limits.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| shutdown | hv / lv Vds | 3.6 / 1.32 V | 2.05 / 1.240 | 1.88 / 1.207 | 2.15 / 1.308 |
| shutdown | VDDPA / VDDD peak | 1.32 V | 1.215 / 1.238 | 1.152 / 1.171 | 1.278 / 1.306 |
| restart | hv / lv Vds | 3.6 / 1.32 V | 2.07 / 1.241 | 1.90 / 1.213 | 2.15 / 1.308 |
| restart | VDDPA / VDDD peak | 1.32 V | 1.234 / 1.240 | 1.169 / 1.174 | 1.299 / 1.308 |
| restart | switch gate while parked | 0.1 V | 0.012 | 0.015 | 0.009 |
| restart_one | hv / lv Vds | 3.6 / 1.32 V | 2.26 / 1.246 | 2.06 / 1.212 | 2.37 / 1.290 |
| restart_one | VDDPA / VDDD peak | 1.32 V | 1.213 / 1.221 | 1.150 / 1.158 | 1.275 / 1.285 |
| wake | hv / lv Vds | 3.6 / 1.32 V | 1.74 / 1.243 | 1.66 / 1.220 | 1.77 / 1.299 |
| wake | VDDPA peak | 1.32 V | 1.200 | 1.140 | 1.260 |
| step | VDDPA peak | 1.32 V | 1.204 | 1.142 | 1.265 |

The highest lv peaks at fast, 1.304 to 1.308 V, are VDDD itself ringing in its bond wire when the driver current stops, and the disabled section's header just before hold closes its switches (doc/notes/lv-margins.md).

## Power-up

The powerup benches bring both supplies up from zero in 10 ns each through their bond wires, VDDPA first, VDDD first or both together (the second 20 ns after the first), with both enables low and the drive parked low. These rows are the project's own.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| hv Vds during the ramps | at most 3.6 V | 1.29 | 1.18 to 1.23 | 1.35 |
| lv Vds during the ramps | at most 1.32 V | 1.307 to 1.308 | 1.244 to 1.245 | 1.374 to 1.380 (missed) |
| Highest VSEC after the ramps | at most 0.1 V | under 0.2 uV | under 0.1 uV | 4.9 uV |
| VDDPA current after the ramps | at most 10 uA | 0.02 to 0.27 | -0.21 to 0.29 | 6.88 to 6.95 |

Both latches of the header drive wake the right way in every case. The lv peaks at fast are the rails themselves overshooting to about 1.35 V (VDDPA) and 1.38 V (VDDD) at the end of a 10 ns ramp through the bond wire and on-chip decoupling, so supplies must ramp in 50 ns or more (doc/notes/powerup-supply-ramp.md).

## Block benches

The stage and driver benches hold only drawn cells. The header bench holds the drawn header with the header drive's schematic, and the ctrl bench the control cell's schematic.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| stage | stack current at 0.3 V | at least 110 mA | 130.6 | 130.5 | 123.8 |
| stage | cascode gate lift | at least 0.25 V | 0.37 | 0.45 | 0.29 |
| driver | RF delay, NOR included | at most 150 ps at slow | | 141.9 | |
| driver | sideband estimate | at most -30 dBc | | -40.9 | |
| driver | peak Vds | at most 1.32 V | 1.235 | 1.183 | 1.288 |
| header | off current | at most 5 uA | | | 3.45 |
| header | current ramp on / off | 5 to 10 ns | 6.8 / 6.8 | 8.4 / 5.6 | 5.6 / 5.5 |
| header | peak lv Vds | at most 1.32 V | 1.234 | 1.218 | 1.287 |
| ctrl | VSEC threshold for hold | at most 0.45 V | 0.347 | 0.413 | 0.275 |
| ctrl | driver release after EN | 3 to 10 ns | 5.4 | 7.7 | 3.9 |
| ctrl | peak Vds | at most 1.32 V | 1.301 | 1.309 | 1.299 |

The blocks at six crossings of process, supply, temperature and passives are in doc/crossings.md.

## Drawn cells

Each drawn cell passes the kit's DRC and matches its schematic in LVS in its own configuration of kind analog, with one row on the cell alone.

| Cell | Area | Row of its configuration | Result |
|---|---|---|---|
| kiebal_stage | 11430 um2 | stack on-resistance, at most 2.8 ohm | 2.51, 2.73 and 2.49 ohm at tt, slow and fast, met |
| kiebal_driver | 5216 um2 | delay at slow, at most 150 ps | 169.5 ps on Magic's per-finger netlist, pending (140.2 ps merged) |
| kiebal_header | 10476 um2 | drop at 60 mA, at most 40 mV | 32.4, 31.6 and 30.9 mV at tt, slow and fast, met |

![kiebal_stage](img/layout_kiebal_stage.png)

![kiebal_driver](img/layout_kiebal_driver.png)

![kiebal_header](img/layout_kiebal_header.png)

## Power

At tt with both sections on, VDDPA delivers 179 mW and VDDD 126 mW (pa bench). The drivers carry a 7 pF load each (switch gate, bootstrap capacitor and clamp), which is most of the VDDD power. The overall efficiency is 26.0% at tt.
