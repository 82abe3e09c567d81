# Power-up from zero supplies

The powerup benches (benches/powerup_pa_first.sp, powerup_dd_first.sp and powerup_both.sp) ramp VDDPA and VDDD from 0 V in 10 ns through their bond wires, the second supply 20 ns after the first or both together, with both enables low and the drive parked low. They run 600 ns, because the cascode gates sit up to 0.26 V above VDDPA once the held switch gates rise with VDDD, and they relax through the 5 kohm bias with about 64 ns. The VDDPA current is read over the last 40 ns.

## The latches wake the right way

We were worried that the header drive's level shifter and strong detector, which are latches with no reset, would wake with the header on while VDDD is still down. They do not. In every order and at every corner VSEC stays below 6 uV after the ramps, and the VDDPA current is the headers' leakage (0.06 to 0.25 uA at tt and slow, 7.8 uA at fast for both sections). With VDDPA first, the level shifter's hv NMOS are both off until VDDD arrives, and the shifter's PMOS pair comes up with shift_b high, which keeps the header gate at VDDPA. No reset was added.

## The lv rows fail at fast, from the supplies themselves

At fast (1.26 V) the lv peak reads 1.367 to 1.382 V during the ramps (signoff sim, schematic), against 1.32 V. The device that sets it changes from run to run (a control cell inverter, the VDDD sense buffer), because every lv device from a rail to ground sees the rail's own overshoot: VDDPA peaks at 1.354 to 1.357 V and VDDD at 1.367 to 1.382 V. A 10 ns ramp into the on-chip decoupling draws C V / T, about 0.5 A on VDDPA and 0.38 A on VDDD, through the bond wire, and that current overshoots the rail when the ramp ends. The hv rows, the VSEC rows and the current rows pass at every corner.

A lumped model of each supply network (bond wire, series resistance, the direct capacitor and the damper branch, integrated in Python with the kit values) gives the same overshoot as the whole circuit, 0.100 V on VDDPA and 0.111 V on VDDD for a 10 ns ramp. We tried three changes in that model:

| Change | VDDPA overshoot for a 10 ns ramp |
|---|---|
| As built, 2 nF plus 2 nF behind 0.5 ohm | 0.100 V |
| Damper resistor 0.3 ohm, then 0.8 ohm | 0.100 V, 0.099 V |
| Damper capacitor 4 nF (0.5 ohm), then 6 nF (0.4 ohm) | 0.090 V, 0.080 V |

The overshoot follows the ramp rate, roughly V sqrt(L C) / T, so more capacitance makes it worse for a given ramp and damping barely moves it. The same model gives 54 mV (VDDPA) and 60 mV (VDDD) for a 20 ns ramp and 22 to 24 mV for 50 ns. The limit at fast is met only for ramps slower than about 20 ns, and no change inside the macro holds 1.32 V for a 10 ns ramp without cutting the decoupling that the restart rows need.

The powerup lv rows therefore stand in signoff/pending at fast with their figures, and the datasheet asks for supply ramps of 50 ns or longer (10 to 90 %).

With the stage, driver and header drawn and extracted, and the header drive and control cell as they now stand, the sign-off run of this revision reads 1.380, 1.374 and 1.375 V at fast (VDDPA first, VDDD first, both together), with VSEC at most 4.9 uV and the VDDPA current at most 6.95 uA after the ramps. With the stage's switch widened to 1099 um, `signoff run signoff/kiebal.toml --only spec` reads 1.378, 1.375 and 1.375 V, with VSEC at most 4.4 uV and the VDDPA current at most 6.95 uA.

## The rows as they stand

The three lv rows, and the lv gate rows beside them, are recorded as out of reach, with the three damper attempts above as their records (doc/notes/attempts/). On this revision (11.25 mm header, thick-oxide clamp and enable inverter, the level shifter's preset, the driver of doc/notes/driver-held-dip.md) the sign-off run reads 1.364 to 1.365 V at fast for the lv Vds and gate rows, with VDDPA at 1.356 V and VDDD at 1.364 V, VSEC at most 5.5 uV and the VDDPA current at most 8.6 uA after the ramps.

The condition that the datasheet sets is now backed by a run: benches/powerup_pa_first_50ns.sp, powerup_dd_first_50ns.sp and powerup_both_50ns.sp ramp each supply over 50 ns (the second one 60 ns after the first, or both together), with the same rows, gate rows included, at every corner. They read at most 1.283 V lv and 1.41 V hv at fast, VSEC at most 5.5 uV and the VDDPA current at most 8.8 uA. The first run of them found the level shifter waking on during a slow VDDPA-first ramp, which is mended (doc/notes/powerup-latch-preset.md).
