# Damper gate after a short enable pulse

## What failed
Two benches hold EN2 low for 3 ns (pulse_3ns) and for 12 ns (pulse_12ns) from 30 ns, with both sections on, at the three corners and at 1.26 V and -40 C with each corner's devices and passives (drawn stage, driver and header, control cell and header drive from their schematics). On the control cell as the turn-off fix left it (doc/notes/ctrl-turnoff-cold.md), `signoff sim signoff/kiebal.toml pulse_3ns` read 1.372 V of lv Vds at tt, 1.453 V at tt and -40 C and 1.457 V at slow and -40 C (1.26 V each), against 1.32 V. Every peak sat on section 2's Xdn_n2, the upper NMOS of the damper's NAND. pulse_12ns at slow read 1.336 V on the same device at 1.14 V, and 1.462 V at 1.26 V and -40 C. Pout after the pulse was within 0.01 dB of Pout before it.

## Cause
The NAND took enb at the bottom of its NMOS stack and vsec_low_b at the top. An EN that rises again before VSEC reaches the trip finds vsec_low_b low, so the upper NMOS is off, and as enb falls the lower one turns off too. The inner node then floats, and the lower NMOS's channel, emptied as enb falls, pushes it 0.16 to 0.22 V below ground. With the output held at VDDD by the NAND's PMOS, the upper NMOS holds VDDD plus the dip. Only leakage brings the node back, slowly when cold.

## Fix of the floating node
A 2 um PMOS from VDDD to the inner node, with its gate on the lower input, holds the node at VDDD while that input is low, and the lower NMOS holds it at ground otherwise. No edge then finds it floating. The PMOS's own channel still pushes the node above VDDD as its gate rises, by 37 mV in the control bench at fast with enb on that gate (1.297 V on the lower NMOS, where the bench's largest figure was 1.290 V before). 4 and 8 um read 1.294 and 1.291 V, since the PMOS's channel charge grows with its width as fast as its resistance falls, so 2 um stays.

With the PMOS alone, pulse_3ns read 1.222, 1.207 and 1.272 V of lv Vds at tt, slow and fast, and 1.284, 1.304 and 1.272 V at 1.26 V and -40 C. pulse_12ns at 1.26 V and -40 C then read 1.342 V at tt and 1.336 V at slow, across section 2's header.

## The 12 ns pulse, cold
After 12 ns EN2 returns within a few ns of VSEC's trip, while the section is still switching and its feed coils still draw their 40 to 60 mA. hold rises at the trip, since the release delay holds on_late low for 4 to 8 ns more. The damper, however, was gated by enb and let go as EN rose, so the coils' tank rang VSEC to -0.08 V, and the header held VDDPA plus the dip. The same runs on the cell before the floating node was fixed read 1.345 V on the header at slow and -40 C, behind the NAND's 1.462 V.

The damper cannot simply wait for on_late: after a long off VSEC sits below the trip, and the damper would then take the header's current for the 4 to 8 ns until on_late rises. What tells the two cases apart is how recently VSEC crossed the trip. The damper is therefore enabled by the NAND of on and trip_old, a copy of vsec_low_b delayed through 50 squares of rhigh into a MOS gate: after the trip it stays enabled for a few ns whatever EN does, and later it follows EN as before.

| Attempt | Change in kiebal_ctrl | Worst lv Vds, pulse_12ns at 1.26 V and -40 C | Other |
|---|---|---|---|
| 1 | damper enabled by NAND(on, trip_old), on at the bottom of the stack, a 2 um PMOS on its inner node | 1.330 V (tt), 1.351 V (slow) on the new NAND's lower NMOS | VSEC no lower than -0.028 V and the header within limits, but on's fast rising edge on the holding PMOS pushed the inner node 0.125 V above VDDD; control bench 1.318 V at fast |
| 2 | attempt 1, with NMOS from VDDD in place of each holding PMOS, their gates on the lower inputs' complements | | control bench 1.396 V at fast: a follower holds its node only from below, and the upper NMOS's gate lifted the inner node above VDDD |
| 3 | attempt 1, with trip_old at the bottom of the stack and on at the top, trip_old from an inverter of L = 0.5 um for a slow edge | 1.302 V (tt), 1.303 V (slow), on the running section's driver | header at most 1.290 V, VSEC no lower than -0.029 V; control bench at most 1.309 V (slow) |
| 4 | attempt 3, with the on-gated PMOS of the new NAND 0.5 um instead of 2 um and a 2/1 um MOS gate on its output | 1.302 V (tt), 1.303 V (slow), as attempt 3 | the sign-off run of attempt 3 failed step_cold_vgs_lv with 1.323 V at slow: at the rejoin, on's rising edge lifted damp_en 75 mV above VDDD through the 2 um PMOS's channel, onto the damper NAND's lower gate. The control bench at 1.26 V and -40 C then read damp_en at most 75, 68 and 60 mV above VDDD at slow, tt and fast; with the smaller PMOS 53, 49 and 45 mV; with the MOS gate as well 21, 19 and 17 mV, and the bench's largest gate-source figures returned to those of the cell before (1.311, 1.303 and 1.297 V) |

The attempts ran `signoff sim signoff/kiebal.toml pulse_12ns --corner tt` and `--corner slow`, each with `--at temp=-40 --at vdd=1.26 --at vddd=1.26`, and the control bench at the three corners, at their own supply and at 1.26 V and -40 C. Attempt 4 also ran the step bench at tt and slow, with their rows at 1.26 V and -40 C: step_cold_vgs_lv read 1.317 V at slow, on the rejoining section's header drive as before the change.

## Fix
Attempt 4 is built. The damper is enabled by the NAND of on and trip_old, and every stacked node of the damper's gate logic is held by a PMOS while its lower input is low. After a trip the enable stays high for 2.3, 3.1 and 3.9 to 4.2 ns at fast, tt and slow (control bench, schematic), and after a long off the damper lets go 0.4 to 0.6 ns after EN rises, against 0.35 to 0.46 ns when it followed enb (control bench at 1.26 V and -40 C).

In the sign-off run of the `.ci/run` of commit 7c7a613, whose circuit this revision keeps, pulse_3ns reads 1.215, 1.173 and 1.272 V of lv Vds at tt, slow and fast, and 1.283, 1.299 and 1.272 V at 1.26 V and -40 C; pulse_12ns reads 1.229, 1.183 and 1.293 V, and 1.302, 1.303 and 1.302 V. Pout after either pulse is within 0.005 dB of Pout before it. The step rows hold as before: step_cold_vds_lv 1.317 V at slow in the rejoining section's header drive, the one-off drop 5.03 to 5.16 dB, wake 13.3 to 18.1 ns, and the power-down current at fast 17.2 uA, from 17.1 uA. The largest lv Vds of shutdown at fast is now 1.311 V, from 1.307 V, on the new NAND's upper NMOS: after the trip its drain, damp_en, is held at VDDD by the 0.5 um PMOS alone and follows the die's VDDD peak of 1.307 V within 4 mV (shutdown at fast, a738452 and 7c7a613).
