# Disabled header at fast in the step bench

With the drawn header, the step bench at fast reads an lv peak of 1.345 V (vds_lv_one, at most 1.32 V). It sits across section 2's header at 54.6 ns, 14.6 ns after EN2 falls. VSEC2 is then at -0.086 V and VDDPA inside the section at 1.257 V. VSEC2 crosses 0.25 V near 51 ns and hold rises between 53 and 54 ns, and in between the running section pulls the disabled one's VSEC below ground through the balun, as described in "Hold rose too slowly after VSEC tripped". By then the header gate is above 0.95 V and the header is off, so its drive no longer sets the dip.

The drive tuned for the drawn header is not the cause. The same step deck at fast with the previous drive gives 1.342 V at 50.5 ns on the same header. The schematic header gave 1.316 V there, so the drawn header itself moves the figure. At tt the new drive gives 1.301 V and the previous one 1.307 V.

| Run | Drive | Corner | vds_lv_v | Device, time |
|---|---|---|---|---|
| `signoff sim signoff/kiebal.toml step --corner fast --samples 0` | re-tuned | fast | 1.345 | section 2 header, 54.6 ns |
| the same deck, scratch ngspice | previous | fast | 1.342 | section 2 header, 50.5 ns |
| `signoff sim signoff/kiebal.toml step --corner tt --samples 0` | re-tuned | tt | 1.301 | section 2 header, 54.6 ns |
| the same deck, scratch ngspice | previous | tt | 1.307 | section 2 header, 50.1 ns |

The device and time were read from each run's raw file over every lv device of the netlist. The other cells were from their schematics in all four runs. The dip lies between the VSEC trip and the hold edge, which belong to the control cell, and was not changed here. The row is still missed at fast.

## Fix in the control cell

In the fast step run with the drawn stage and header, VSEC2 crossed the 0.26 V trip at 52.0 ns and hold reached half of VDDD only at 54.8 ns. Most of the 2.8 ns was the sense node vsec_low, which its 0.15/1 um pull-up charged at about 0.4 V/ns until it reached the next inverter's threshold near 0.6 V at 53.6 ns. VSEC2 was falling at about 0.23 V/ns through the trip, so it was at -0.04 V by the time hold rose.

| Attempt | Change in kiebal_ctrl | Trip at fast / slow (V) | Hold delay at fast / slow (ns) | step at fast |
|---|---|---|---|---|
| 0 | as before | 0.258 / 0.398 | 1.92 / 3.1 | 1.340 V on the header, VSEC2 at -0.080 V |
| 1 | first buffer skewed low, 3/0.5 um instead of 1/2 um | 0.270 / 0.401 | 1.63 / 2.91 | not run |
| 2 | also the sense pair doubled, 8 um against 0.3/1 um | 0.260 / 0.403 | 1.30 / 2.47 | 1.297 V, not on the header, VSEC2 at -0.034 V |
| 3 | sense pull-up 0.4/1 um, first buffer 4/0.3 um (kept) | 0.275 / 0.413 | 1.14 / 2.22 | 1.304 V on the header, VSEC2 at -0.045 V |

Doubling both sense devices keeps the trip where it was and doubles the current that charges vsec_low, while the node's capacitance grows by less than half. Attempt 2 was run with the driver's schematic. The drawn driver that followed is faster and its run PMOS larger, and in the whole sign-off run with the drawn stage, driver and header, VSEC2 fell through the trip at 0.25 V/ns and the header read 1.3188 V at 53.1 ns (vds_lv_one at fast, 1.2 mV inside the limit). Attempt 3 raises the trip by 15 mV and shortens the sense again, and was run with the drawn driver. Trips and delays are from the ctrl bench (signoff sim, schematic), and the step figures from a copy of the step deck cut at 62 ns (signoff sim, fast, with the drawn cells that signoff/kiebal.toml named at the time). In the run of attempt 2 the worst lv Vds, 1.297 V, was on a driver of the running section. With attempt 3 the ctrl_threshold_mismatch row gives 0.345 to 0.354 V over five samples at tt, and the trip stays at or under 0.413 V over the crossings (doc/crossings.md).
