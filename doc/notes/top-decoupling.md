# Supply peaks when the drive parks

## What failed
The first kiebal_top had 0.4 nF on each supply plus 0.4 nF behind a 1 ohm damper. In the restart bench at fast (schematic), parking the drive low stopped about 150 mA of VDDPA current and about 65 mA of driver current within a cycle. VDDPA rose to 1.337 V and VDDD to 1.340 V about 1.3 ns after the park, and VSEC followed VDDPA through the headers, so the restart rows on both supplies and on lv Vds failed.

## Cause
The step in current into the bond wire rings with the on-chip capacitance, I sqrt(L/C), about 90 mV here, and the damper sat far from sqrt(L/C) of either network.

## Fix
VDDPA now has 2 nF plus 2 nF behind a 0.5 ohm rsil, and VDDD 1.5 nF plus 1.5 nF behind about 0.86 ohm, each damper near its network's sqrt(L/C). The sign-off run at fast then reads VDDPA 1.301 V and VDDD 1.313 V through the park and restart, and 1.270 V and 1.311 V after both enables fall. Both VDDD peaks keep less than 10 mV to 1.32 V, so any growth of the driver current needs more VDDD capacitance. The capacitors are cap_cmim and take about 7 mm2 in all, which the drawn core will want to move into MOS capacitors under the pads and routing.
