# Wiring of the wide hold pull-down

The first drawing of the 400 um hold pull-down (doc/notes/driver-held-dip.md, attempt 2) used the same strips as every other device of the driver: Metal1, Metal2 and, on the vss strips, Metal3 stacked along each 4 um finger. The extraction then put 246 fF between nor_out and vss against 84 fF before, and driver_delay at slow read 150.4 ps, over its 150 ps limit.

The cause is the side wall coupling of the stacked strips, which grows with the device width whatever the finger count. The output and NOR devices need those stacks for their RF current, but the hold pull-down only discharges nor_out when hold rises. It is now drawn light (LIGHT in scripts/layout_driver.py): each strip is lifted off Metal1 only in the last 0.8 um towards its own way out, the nor_out strips at the band end and the vss strips at the gate end. Over the rest of the finger the two nets face each other on Metal1 alone. The same device then carried 150 fF between nor_out and vss and the delay read 147.8 ps.
