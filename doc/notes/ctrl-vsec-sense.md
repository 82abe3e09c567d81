# VSEC sense of kiebal_ctrl

The sense decides when a disabled section's VSEC is low enough for hold to close the switches. It is a skewed inverter on vsec (a 4 um NMOS against a 0.15/1 um PMOS), followed by an inverter that gives vsec_high to the hold NOR.

## What failed

The first sense had a diode-connected PMOS above its pull-up, so that the pull-up would run near its own threshold and track the NMOS over process and temperature. In a DC sweep it did, with a trip between 0.34 and 0.38 V at every corner and at VDDD of 1.14 and 1.26 V. In the ctrl bench at the slow corner, hold never rose, neither while the bleeder discharged 200 pF nor on a 4 mV/ns ramp down to 0.2 V.

At ss and -40 C the diode holds the pull-up's source about 0.55 V below VDDD, so the pull-up conducts in deep subthreshold and its output can only just reach the threshold of the next inverter. The output node then needs microseconds to get there.

## Fix

The diode and the keeper it needed were removed. The pull-up's gate is vsec and its source is VDDD, so it is in strong inversion at the trip and charges vsec_low in a few nanoseconds at every corner. The trip now follows the NMOS threshold, from about 0.25 V at fast to 0.38 to 0.42 V at slow. We accept this spread because the drain junctions' forward voltage, which the threshold protects against the feed-coil ring when the switches close, moves the same way with temperature.

| Corner | Trip, VDDD at the corner (V) | Trip, VDDD 1.14 V (V) | Trip, VDDD 1.26 V (V) | Delay after the trip (ns) |
|---|---|---|---|---|
| tt | 0.324 | 0.312 | 0.334 | 3.7 |
| slow | 0.380 | 0.380 | 0.418 | 4.5 |
| fast | 0.249 | 0.234 | 0.249 | 3.1 |

The trip is vsec where hold crosses half of VDDD on a 4 mV/ns fall. The delay is from vsec crossing that trip to hold at half of VDDD when vsec falls from VDDPA to 0 V in 4 ns. Source: signoff sim, ctrl bench, tt, slow and fast corners, schematic.

The sense pair is now 8 um against 0.4/1 um, behind a first buffer skewed low, to shorten the delay after the trip (doc/notes/header-step-fast.md). The ctrl bench then gives trips of 0.347, 0.413 and 0.275 V and delays of 1.6, 2.2 and 1.1 ns at tt, slow and fast.
