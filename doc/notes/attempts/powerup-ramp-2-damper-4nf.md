# Power-up lv peak at fast, attempt 2: larger damper capacitor

Row: the power-up lv peaks at fast, 1.32 V at most, with 10 ns supply ramps.

Change: the VDDPA damper capacitor from 2 nF to 4 nF, with its resistor at 0.5 ohm, in the lumped supply model of attempt 1.

Result: 0.090 V of overshoot against 0.100 V as built, so the rail still peaks near 1.35 V at fast. The larger capacitor draws more charging current during the ramp, which offsets most of what the damping gains.
