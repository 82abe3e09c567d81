# Hold NOR coupling in kiebal_ctrl

Hold is a NOR of on and vsec_high. Its PMOS stack has the on device at VDDD and the vsec_high device at the output.

## What failed

With vsec_high driven by a 0.5/1 um inverter, the ctrl bench at tt printed a peak Vds of 1.286 V with VDDD at 1.26 V. When en rises with VSEC low, hold falls from VDDD to ground in about 0.2 ns through the 8 um NMOS it had then. The vsec_high PMOS is conducting at that moment, and its channel, about 6 fF of gate, falls with hold and pulled vsec_high 66 mV below ground. The vsec_high inverter's PMOS then saw VDDD plus 66 mV, which is over 1.32 V at the fast corner.

Swapping the two PMOS devices moved the problem instead of removing it. The node between them floats once both are off, and when vsec_high rose with VSEC it was lifted to 1.376 V at tt.

## Fix

The stack order was kept and the vsec_high inverter was widened to 2/4 um. The hold pull-down on the on input was later widened from 8 to 16 um for margin on the hold load, which makes the edge faster, and vsec_high now dips 36 mV below ground at fast. The worst Vds in the ctrl bench is 1.274 V at tt, 1.296 V at slow and 1.296 V at fast, the last two with one instance at VDDD of 1.26 V (signoff sim, ctrl bench, schematic).
