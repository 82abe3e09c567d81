# Power-up lv peak at fast, attempt 3: damper capacitor of 6 nF

Row: the power-up lv peaks at fast, 1.32 V at most, with 10 ns supply ramps.

Change: the VDDPA damper capacitor to 6 nF behind 0.4 ohm, in the lumped supply model of attempt 1.

Result: 0.080 V of overshoot, so the rail still peaks near 1.34 V at fast. The same model gives 54 mV (VDDPA) and 60 mV (VDDD) for a 20 ns ramp and 22 to 24 mV for 50 ns, so no change inside the macro holds 1.32 V for a 10 ns ramp without cutting the decoupling that the restart rows need. The datasheet asks for supply ramps of 50 ns or longer, and the 50 ns power-up benches hold that condition to the same rows.
