# Cascode bootstrap lost its lift

## What failed
The first whole-circuit run at tt (pa bench, schematic) gave 16.8 dBm and 30% drain efficiency with a 2.4 pF bootstrap capacitor. Each drain sat at 0.35 V through the on phase, and 0.29 V of that was across the cascode. The cascode gate rose by about 0.3 V at the switch's turn-on edge and fell back to VDDPA within about 100 ps.

## Cause
While the switch is open, the cascode source sits near its gate voltage less a threshold (0.5 to 0.65 V). When the switch closes, the source falls to about 0.1 V and drags the gate down through the cascode's Cgs, which is most of its 6.9 pF. With 2.4 pF of bootstrap the lift and this pull-down cancel, so the cascode ran with about 1.1 V of Vgs and near its saturation current.

## Fix
The bootstrap capacitor was raised to 6 pF (63 um square). The same scratch run then gave 18.4 dBm and 37% at tt. The stage bench, which forces the drain high in the off phase so the source moves as in the PA, read a lift of 0.38 V at slow with the first driver, and with the present driver 0.40 V at tt, 0.45 V at slow and 0.33 V at fast (sign-off run, stage bench, schematic). The larger capacitor loads the driver with about 3 pF more, which counts in the driver's delay, edge and VDDD current.
