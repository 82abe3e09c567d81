# Gate stress on the thin and thick oxides

Until this revision every peak row read drain-source voltage only. A thin gate can be overstressed while every Vds of the circuit stays near its rail: an undriven node can swing below ground on an enable edge, and a bootstrapped node can rise above the gate of the device that clamps it. The peak measurement (kiebal.measure.peak_stress) now takes, for every kit MOS device of the run's netlist, the largest |Vds|, |Vgs| and |Vgd| over the bench's window, and the post scripts print vds, vgs and vgd for each oxide (lv and hv) with the device that sets each on standard error (post.log in the run folder). The header, control and driver block benches use the same measurement on their raw files, through `python3 -m kiebal.post stress` with the bench's own instances as its scope, in place of the hand-written Vds lists they had.

The project's rows hold |Vgs| and |Vgd| to the specification's device limits, 1.32 V for sg13_lv and 3.6 V for sg13_hv, beside every Vds row: pa, step, wake, shutdown, restart, restart_one, the three power-up benches with 10 ns and with 50 ns ramps, and the header, control and driver block benches, at tt, slow and fast.

## First read

`signoff run signoff/kiebal.toml --only spec` on the previous design (9 mm header, thin-oxide clamp, thin-oxide enable inverter in the header drive) gave these misses, all at fast:

| Bench | Worst lv gate voltage | Device |
|---|---|---|
| shutdown | 1.666 V, gate to source | Xen0's PMOS in the header drive |
| step | 1.669 V | Xen0's PMOS |
| header block bench | 1.649 V | Xen0's PMOS |
| wake | 1.529 V | Xen0's NMOS |
| restart_one | 1.395 V, gate to drain | the stage's clamp PMOS |
| restart | 1.363 V | the clamp PMOS |
| pa | 1.362 V (read from the raw file, as the pa post of that run stopped on a probe that its deck did not save yet) | the clamp PMOS |
| power-up, 10 ns ramps | 1.375 to 1.380 V | devices on the overshooting rails |

Every hv gate voltage stayed under 2.31 V. The power-up misses are the rail overshoot that the Vds rows already show for 10 ns ramps (doc/notes/powerup-supply-ramp.md). With 50 ns ramps every gate row holds, the closest at 1.3165 V (a driver's output devices, with nor_out kicked 34 mV below ground).

The two circuit faults and their mends are in doc/notes/header-enable-oxide.md (the enable inverter) and doc/notes/stage-clamp.md (the clamp).

## Now

On the sign-off run of this revision every gate row holds at tt, slow and fast, except the power-up rows with 10 ns ramps, which stay out of reach with the Vds rows beside them. The closest lv figures at fast are 1.317 V in shutdown (a held driver's output devices, with VDDD itself at 1.311 V), 1.314 V on restart, 1.301 V on the step and 1.298 V on wake. The hv figures reach 2.32 V, a cascode's gate to drain on restart_one. Three mends came out of these rows: the thick-oxide enable inverter (doc/notes/header-enable-oxide.md), the thick-oxide clamp with its well follower (doc/notes/stage-clamp.md) and the held driver's wide pull-down (doc/notes/driver-held-dip.md). The 50 ns power-up benches also found the level shifter waking on during a slow VDDPA-first ramp (doc/notes/powerup-latch-preset.md).
