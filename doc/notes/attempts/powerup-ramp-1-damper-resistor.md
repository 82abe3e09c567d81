# Power-up lv peak at fast, attempt 1: damper resistor

Row: the power-up lv peaks at fast (powerup_pa_first_vds_lv, powerup_dd_first_vds_lv, powerup_both_vds_lv), 1.32 V at most, with both supplies ramped from zero in 10 ns through their bond wires.

Before: the whole circuit read 1.367 to 1.382 V, because every lv device from a rail to ground sees the rail's overshoot at the end of the ramp. A lumped model of each supply network (bond wire, series resistance, direct capacitor and damper branch, with the kit values) gave 0.100 V of VDDPA overshoot, as the whole circuit does.

Change: the VDDPA damper resistor from 0.5 ohm to 0.3 ohm, then to 0.8 ohm, in that model.

Result: 0.100 V and 0.099 V of overshoot. Damping does not move it, because the overshoot follows the ramp rate (about V sqrt(L C) / T) and not the network's Q.
