# KIEBAL datasheet

KIEBAL delivers 19.1 dBm into 50 ohm at tt with 41% drain efficiency, and 18.7 dBm at slow, from a 1.2 V drain supply. Two sections, each a lattice LC balun driven by a differential pair of cascoded Class E stages, current-combine into RFOUT. Each section has its own header and enable, and turning one off drops the output by about 5 dB. Every figure on this page comes from the schematic, in the sign-off run of this revision (`signoff run signoff/kiebal.toml`) unless another run is named, at the corners tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, 85 C).

## Operation

The differential drive (0 to VDDD, 2.45 GHz) reaches one driver in each section from each pin. A driver is a NOR of its RFIN pin and the section's hold signal, followed by one inverter, so the switch gate is RFIN or hold. With the section enabled, hold is low and the four switches follow the drive. Each switch is an sg13_lv_nmos of 700 um under a 3 mm sg13_hv_nmos cascode. The cascode gate sits at VDDPA in the off phase, held there by a PMOS clamp, and is lifted by about 0.4 V in the on phase through a 6 pF bootstrap capacitor from the switch gate, so the cascode does not limit the switch current at slow.

Drain A of each section feeds RFOUT through a 5.3 nH series coil with a 10 pF DC block, drain B through a 0.87 pF capacitor (Z0 = 75 ohm). Each drain has its own feed coil from VSEC (3.5 nH at A, 1.44 nH at B), which absorbs the balun's shunt elements and the stage's drain capacitance. The coils are lumped models with a Q of 10 and 0.25 ohm per nH of DC resistance, and lie outside the drawn core.

![Section 1 at tt](img/pa_waveforms_tt.png)

When EN falls, the header current ramps down over 5.7 to 9.0 ns, the section's own switching and a bleeder discharge VSEC, and when VSEC has fallen below 0.26 to 0.40 V (by corner) hold rises within about 1 ns and closes all four switches. The disabled section then presents its balun to RFOUT as a tank of 270 to 390 ohm (ac_disabled bench). When EN rises, the header current ramps up over 5.6 to 8.7 ns and the drivers are released 3.9 to 7.7 ns after the edge, once the header conducts.

![Wake-up](img/wake_envelope.png)

![One section leaving and joining](img/step_envelope.png)

## Integration rules

The drive must run, or be parked low on both pins, whenever a section is enabled. With the P pin held high for 10 ns and restarted (drive_stop record, `make drive-stop`), the hv Vds reaches 5.6 V at tt, 4.5 V at slow and 5.8 V at fast, far above its 3.6 V limit. A drive-loss detector is later work.

## Specification rows

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pout, both on (pa) | at least 17 dBm | 19.13 | 18.68 | 19.16 |
| Pout, mismatch, 5 samples (pa) | at least 17 dBm | 19.10 to 19.17 | | |
| Drain efficiency (pa) | at least 30% | 41.2 | 40.2 | 40.0 |
| Total DC power (pa) | at most 400 mW | 329.5 | | |
| Overall efficiency, stretch (pa) | at least 25% | 24.85 | | |
| hv / lv Vds, both on (pa) | 3.6 / 1.32 V | 2.30 / 1.248 | 2.15 / 1.199 | 2.39 / 1.300 |
| Drop, one section off (step) | 4.5 to 7.5 dB | 4.96 | 4.84 | 4.95 |
| hv / lv Vds, one off (step) | 3.6 / 1.32 V | 2.51 / 1.275 | 2.52 / 1.239 | 2.55 / 1.316 |
| Wake-up (wake) | at most 100 ns | 16.7 | 17.9 | 13.9 |
| Power-down current (powerdown) | at most 20 uA | | | 13.7 |
| Ripple sideband (ripple) | at most -30 dBc | -40.8 | -46.5 | |
| Spur with drive (stability_driven) | at most -50 dBc | -90.0 | -96.6 | -93.4 |
| Tone, drive stopped (stability_stopped) | at most -50 dBc | -104.6 | -100.5 | -108.5 |
| Model against transistors (model) | within 0.5 dB | not built yet | | |

## Device and supply peaks through mode changes

These rows are the project's own, at the specification's device limits.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| shutdown | hv / lv Vds | 3.6 / 1.32 V | 2.30 / 1.248 | 2.15 / 1.199 | 2.39 / 1.313 |
| shutdown | VDDPA / VDDD peak | 1.32 V | 1.207 / 1.239 | 1.161 / 1.167 | 1.270 / 1.311 |
| restart | hv / lv Vds | 3.6 / 1.32 V | 2.33 / 1.247 | 2.44 / 1.199 | 2.41 / 1.313 |
| restart | VDDPA / VDDD peak | 1.32 V | 1.238 / 1.242 | 1.174 / 1.170 | 1.301 / 1.313 |
| restart | switch gate while parked | 0.1 V | 0.014 | 0.019 | 0.011 |
| restart_one | hv / lv Vds | 3.6 / 1.32 V | 2.76 / 1.252 | 2.53 / 1.203 | 2.86 / 1.305 |
| restart_one | VDDPA / VDDD peak | 1.32 V | 1.215 / 1.222 | 1.153 / 1.157 | 1.276 / 1.287 |
| wake | hv / lv Vds | 3.6 / 1.32 V | 2.18 / 1.243 | 2.12 / 1.219 | 2.14 / 1.299 |
| wake | VDDPA peak | 1.32 V | 1.200 | 1.140 | 1.260 |
| step | VDDPA peak | 1.32 V | 1.199 | 1.144 | 1.260 |

Several lv peaks at fast keep less than 20 mV to 1.32 V, because VDDPA and VDDD themselves are 1.26 V there.

## Block benches

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| stage | stack current at 0.3 V | at least 110 mA | 126.2 | 120.4 | 121.5 |
| stage | cascode gate lift | at least 0.25 V | 0.40 | 0.45 | 0.33 |
| driver | RF delay, NOR included | at most 150 ps at slow | | 181.0 (pending) | |
| driver | sideband estimate | at most -30 dBc | | -43.1 | |
| driver | peak Vds | at most 1.32 V | 1.247 | 1.200 | 1.300 |
| header | off current | at most 5 uA | | | 3.92 |
| header | current ramp on / off | 5 to 10 ns | 6.9 / 7.7 | 8.7 / 5.7 | 5.6 / 9.0 |
| header | peak lv Vds | at most 1.32 V | 1.241 | 1.215 | 1.294 |
| ctrl | VSEC threshold for hold | at most 0.45 V | 0.335 | 0.398 | 0.258 |
| ctrl | driver release after EN | 3 to 10 ns | 5.4 | 7.7 | 3.9 |
| ctrl | peak Vds | at most 1.32 V | 1.311 | 1.318 | 1.309 |

## Power

At tt with both sections on, VDDPA delivers 199 mW and VDDD 131 mW (pa bench). The drivers carry a 7 pF load each (switch gate, bootstrap capacitor and clamp), which is most of the VDDD power and the reason the overall efficiency stops at 24.85%.
