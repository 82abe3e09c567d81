# Driver VDDD power at tt, attempt 1: the driver resized

Row: pa_vddd_power, the VDDD power of pa at tt with both sections on, at most 80 mW for the four drivers.

Before: 139.9 mW (sign-off run at tt), with the output inverter at 540/800 um and the RF PMOS at 240 um. One driver took 34.4 mW on the driver bench at tt, 22.6 mW of it for the 7.7 pC that the stage gate pin draws each cycle.

Change: the output inverter to 450/600 um and the RF PMOS to 200 um, chosen from 45 size sets by overall efficiency (doc/notes/driver-power.md), then drawn and extracted.

Result: 130.5 mW in pa at tt (signoff sim pa at tt on the drawn cell), 31.9 mW a driver on the driver bench, with 19.36 dBm and 26.88 % overall efficiency. Smaller drivers reach 121.8 mW at 0.6 times every width, but lose 0.45 dB of Pout and some overall efficiency. No size reaches 80 mW, because the four stage gate pins alone take about 90 mW.
