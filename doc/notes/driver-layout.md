# Driver layout

scripts/layout_driver.py draws kiebal_driver as two rows of kit PCells, one drawn instance for each schematic device. The NMOS row (output NMOS, NOR pull-down, hold pull-down) sits at the bottom with its gates facing down, and the PMOS row (output PMOS, RF PMOS, run PMOS) is mirrored above it with its gates facing up. Between the rows runs one Metal3 band. Under the output inverter it is the gate net, which both output devices reach with their drain strips. Under the NOR it is nor_out, and under the run PMOS it is that device's vddd side. The other net of each device crosses its own gate strap on Metal3 to an outer bar: vss at the bottom, vddd over the output PMOS and mid over the NOR's PMOS. The hold pull-down lands on the nor_out band beside the NOR pull-down, so the run PMOS starts past its end. The cell is 204 x 28 um (5748 um2).

Each PCell leaves its gate strips apart and its Metal1 strips 0.16 um wide. As in the other drawn cells, a poly bar with a contact on every finger joins the gates beside the active area, with a Metal1 bus and a Metal2 strap along it, and every strip is widened to 0.21 um for a Via1 column. The 320 um hold pull-down is drawn light: its strips leave Metal1 only in the last 0.8 um towards their own way out, which keeps 0.1 pF of wiring off nor_out (doc/notes/driver-hold-strips.md). The gate straps run out on Metal2 to three Metal4 columns: nor_out between the output inverter and the NOR, rfin beside it and hold at the far end.

| Port | Layer | Where |
|---|---|---|
| rfin | Metal4 | column between the output inverter and the NOR |
| hold | Metal4 | column at the run PMOS's end |
| gate | Metal5 | band between the rows, under the output inverter |
| vddd | TopMetal1 | bar over the output PMOS, joined to the run PMOS's plate |
| vss | TopMetal1 | bar under the NMOS row |

A substrate tie runs under the vss bar, an n-well tie under the vddd bar, and a second n-well tie over the mid bar for the NOR's PMOS. Every PMOS is within 15 um of an n-well tie (LU.a allows 20 um). The comment in the script lists the current in the strips and bars against the DC limits of the kit's technology LEF. The highest is 0.55 mA in a 0.30 um Metal2 strip of the NOR pull-down, against 0.6 mA.

## First drawing

The first drawing took both nets of every device to two bands on the same side, so the two nets ran side by side along each finger and then on through the first band. Its extraction put 1.64 pF of wiring on the cell: 0.97 pF on the gate net (0.63 pF to vddd, 0.32 pF to vss), 0.36 pF on nor_out (0.16 pF of it to mid) and 35 fF on rfin. On the merged netlist the driver bench gave 159.0 ps at slow. With pre_layout=0 devices the wiring capacitors took the delay from 133.7 to 157.6 ps, so the wiring cost 24 ps.

Taking each device's second net out on the gate side shortens the run where the two nets lie next to each other to the active area. The same devices then carried 1.17 pF of wiring (0.60 pF on the gate net, 0.30 pF on nor_out). The devices resized on that drawing (note Driver delay at the slow corner) carry 1.17 pF as well, 0.54 pF of it on the gate net and 0.26 pF on nor_out.

## Checks

`signoff run signoff/kiebal_driver.toml` gives zero DRC errors and an LVS match. Magic's netlist holds 476 finger lines, one for each finger of the six PCells, and the merge returns the six schematic devices (note Driver benches on the extracted driver).
