# Hold rose too slowly after VSEC tripped

## What failed
In the step bench at fast (schematic), section 2's header saw 1.39 V of Vds about 15 ns after EN2 fell, against the 1.32 V lv limit (vds_lv_one). VSEC2 crossed the 0.25 V trip at about 50.5 ns, but hold took from 52 to 60 ns to reach VDDD. Through that time the section kept switching with VSEC near 0, and the running section pulled its drains to -0.4 V and its VSEC to -0.13 V through the balun, so the header held VDDPA plus 0.13 V.

## Cause
The hold NOR's two series pull-up PMOS were 4 um each, sized when hold was expected to carry 0.5 pF. The drivers' RUN PMOS put 3.1 pF on it, so the rise took about 8 ns.

## Fix
Both pull-up PMOS are now 40 um, which brings the rise near 0.4 ns at slow. Their larger gates then kicked vsec_high 0.2 V past the rails when en moved (ctrl bench, fast, 1.47 V Vds), so vsec_high now comes from a 10/20 um inverter behind two small buffers. The ctrl bench then reads 1.31 V peak Vds at fast and slow, with a hold delay from the trip of 1.9 ns at fast and 3.1 ns at slow.

# Released drivers pulled VSEC below ground

## What failed
With hold rising quickly, the same step run at fast still read 1.365 V on section 2's header, now at about 122.6 ns, just after EN2 rose again. The drivers were released at once, as planned, but the header's gate driver takes 3 to 4 ns to reach its conduction window. The stages switched on a VSEC near 0 V with no header current behind it, the running section pulled the drains below ground through the balun, and VSEC followed the drains' mean to -0.11 V.

## Fix
hold now falls on a copy of on delayed by an rhigh and MOS-gate RC, about 3.9 ns at fast, 5.4 ns at tt and 7.7 ns at slow (ctrl bench, schematic). VSEC2 then stays above -0.01 V at the rejoin, and the worst lv Vds of the step run at fast is 1.316 V, on the same header, at the turn-off near 53 ns where VSEC2 dips to -0.06 V before hold rises. The margin to 1.32 V there is 4 mV.
