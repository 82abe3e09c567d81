# Stage layout: DRC and strap current

The drawn kiebal_stage (scripts/layout_stage.py) places the 140-finger lv switch under six rows of two 250 um hv cascodes, with the cgate bus on the right of the block, the clamp PMOS beside the bus and the 6 pF bootstrap capacitor next to the clamp. The switch sources go down into a Metal2 plate and the vss bar, the switch drains go up into a Metal3 collector, and 16 Metal4 straps carry mid from the collector up through the cascode rows. The drain leaves every row on TopMetal2 into a spine on the left. A substrate tie ring surrounds the NMOS block, and a second ring surrounds the clamp's n-well.

## What failed

The first complete drawing matched its schematic in LVS, but `signoff run signoff/kiebal_stage.toml` failed DRC in two places.

| Rule | Count | Where |
|---|---|---|
| M2.d (Metal2 area at least 0.144 um2) | 90 | the gate pads under the switch (70) and the clamp (20) |
| V3.a, V3.b, V3.b1, V4.a, V4.b, V4.b1, M4.c1, M5.c1 | 20 to 61 each | where the clamp's gate strap crosses the switch's gate strap, beside the bootstrap capacitor |

The strip straps also fell short of the kit's current limits (SG13G2 process specification, section 2.15, 2 mA per um of Metal2). A stage carries 63 mA DC, half of a section's 126 mA, so each switch strip, which serves two of the 140 fingers, carries 0.9 mA. The sources left the finger on 0.38 um of Metal2 (0.76 mA), and the drains on 0.3 um (0.6 mA).

## Cause

The gate is lifted from the Metal1 gate bar to Metal3 through a Metal2 pad between two source strips, which cross the gate bar on their way down. With a pad under every drain strip, a pad could be at most about 0.2 x 0.3 um, which is 0.058 um2.

Both gate straps were full Metal3 to Metal5 stacks with their own via arrays. The clamp is placed turned by 90 degrees, so its arrays run on a different grid, and where the two straps overlapped the cuts merged into odd sizes and spaces.

## Fix

Pads now sit under every other drain strip, 0.3 x 0.495 um, and each feeds the four fingers around it through the Metal1 bar. A source strip stays 0.3 um wide beside a pad and widens into the empty slot on its other side, so it leaves the finger on 0.555 um of Metal2 (1.1 mA). All sources then join one Metal2 plate 0.21 um below the pads. The switch drains got 0.6 um Metal3 strips over their Metal2, joined by a column of Via2 cuts, and run into the collector (1.8 mA together).

The switch's gate strap now stops its cuts 0.5 um before the clamp's strap, and only Metal5 runs on to the bootstrap capacitor's bottom plate.

After the change `signoff run signoff/kiebal_stage.toml` ends in SIGNOFF PASS with zero DRC errors, the LVS match and stage_ron at 2.725 ohm (slow) against 2.8 ohm. The straps' current figures are listed beside the floorplan in the layout script.

## The wider switch

The stage current at ss, 85 C and 1.14 V called for a switch of about 1100 um (doc/notes/stage-current-hot.md). 220 fingers of 5 um at the 0.51 um pitch would span 112 um, wider than the 84.6 um cascode block, so the switch keeps its 140 fingers and each grows from 5 to 7.85 um (1099 um in all). The layout script takes the finger height as SWITCH_FINGER, and the tie strip, the mid collector, the cascode rows and the thick-oxide edge move up by the 2.85 um difference. The switch's straps keep their widths: each strip still serves two of the 140 fingers, so the DC current per strip stays 0.9 mA. The cell's outline is set by the bootstrap capacitor, so its area stays 11430 um2. `signoff run signoff/kiebal_stage.toml` passed DRC and LVS on the first drawing, with stage_ron met.

## The thick-oxide clamp

The clamp became an 800 um sg13_hv_pmos with its own n-well net, held by two 2 um PMOS (doc/notes/stage-clamp.md). It is drawn as one pmosHV PCell of 50 fingers of 16 um at the PCell's 0.78 um pitch, turned by 90 degrees as before, in a column between the cgate bus and the bootstrap capacitor that is 19 um wider than the old one; the two well PMOS sit past the row's end in the same n-well, outside the thick oxide. The n-well tie runs along the drain side on its own net, and the drains cross it on Metal2 into a plate and a Metal3 band into the bus. The bias resistor moved beside the VDDPA bar and reaches the cgate plate on TopMetal1 through a via stack. The first drawing, with 40 fingers of 20 um, failed NW.e1, LU.a and Slt.c.TM1; the causes and fixes are in doc/notes/stage-clamp.md. The cell grows from 11430 to 12439 um2, and `signoff run signoff/kiebal_stage.toml` ends in SIGNOFF PASS.
