# Stage bench measuring instant

## What failed
The stage bench read its stack current and lift at a fixed 5.70 periods after the drive's first edge. Once the drawn driver was in, its delay at fast fell to about 100 ps, the switch gate's on phase moved earlier in the period, and the fixed instant landed where the gate was already falling. stage_lift then read 0.2506 V at fast against its 0.25 V floor.

## Cause
The instant was tied to the source, not to the gate, so every change of the driver's delay moved it within the on phase. With the schematic driver (about 120 ps at tt) it sat 0.41 of a period after the gate's rising edge, late in the on phase where a Class E switch carries its largest current.

## Fix
The bench now finds the gate's sixth rising edge and measures 0.41 of a period after it, which is where the old instant sat with the old driver, and runs to 2.65 ns so that the instant stays inside the run at slow. The check that the gate is still above 85 % of VDDD at that instant stays. The sign-off run of this revision gives stage_lift 0.37, 0.45 and 0.29 V and stage_current 130.6, 130.5 and 123.8 mA at tt, slow and fast.
