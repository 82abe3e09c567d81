# Driver duty cycle with the wide hold pull-down

With a 400 um hold pull-down and the NOR at 120/200 um (doc/notes/driver-held-dip.md, attempt 2), driver_delay at slow read 147.8 ps, inside its limit, but the mean hid a skew. The rising gate delay fell from 131.5 to 117.8 ps and the falling one grew from 154.8 to 177.8 ps, so the duty cycle at slow went from 55.7 to 64.7 % and the gate spent only 35 % of its low half period below 10 % of VDDD. The pa bench at slow then gave 40.1 % drain efficiency against 45.8 % with the previous driver, with Pout up from 19.00 to 19.32 dBm.

The falling gate edge follows nor_out rising through the RF and run PMOS in series, and the hold pull-down's drain and wiring add about 0.3 pF to that node (cdd 0.59 fF/um at fast, tables/mos_summary.csv, and 0.07 pF of wiring), while the RF PMOS had shrunk to 200 um. The fix was a stronger RF PMOS (240 um) and an output inverter with a lower threshold (540/800 um in place of 450/900 um), which brings the falling gate edge forward. The pa bench at slow then read 19.05 dBm and 46.3 %, and with the final 320 um pull-down 19.04 dBm and 46.5 %. The driver bench prints duty_pct, top_pct and bottom_pct beside the delay, and they are worth reading whenever the delay row moves.
