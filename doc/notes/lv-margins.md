# Thin lv margins at the fast corner

Several lv peaks sat within 20 mV of the 1.32 V limit: the control cell at 1.318 V, a disabled section's header at 1.316 V, shutdown and restart at 1.313 V, and VDDD itself at 1.311 to 1.313 V. We looked up the device and the moment of each peak in the raw files (every kit MOS device of the netlist, as the post scripts take them) to find where the overshoot comes from.

## Control cell

The 1.318 V was not on the 1.26 V instance of the ctrl bench but on instance xa, which runs a whole enable cycle at the corner's VDDD, and it was at the slow corner (1.14 V). About 9 ns after en rises, on_late turns hold_p1 off while vsec_high already holds hold_p2 off. The node between them, hold_mid, then floats, and on_late's edge kicked it through hold_p1's gate-drain capacitance to 1.318 V, 0.18 V above VDDD, with hold_i already low. That put 1.318 V across hold_p2.

A 1 um NMOS from hold_mid to ground with its gate on on_late now holds the node low whenever on_late is high. The hold output is low then anyway, so nothing else moves. The ctrl bench (signoff sim, schematic) then gave 1.311 V at slow, 1.311 V at tt and 1.309 V at fast.

The 1.311 V left was hold_i of the 1.26 V instance at 116 ns, where the bench brings VSEC back from 0.2 V to VDDPA in 2 ns with en low. vsec_high rises fast and kicks hold_i 51 mV above its rail through hold_p2's gate-drain capacitance, before the 2 um hold_n2 pulls it down. In the circuit VSEC only returns with en high, so we left this case alone. With the faster VSEC sense described below, the sign-off run of this revision gives 1.301, 1.309 and 1.299 V at tt, slow and fast.

## Disabled section's header

With the drawn cells the step bench at fast read 1.340 to 1.345 V across section 2's header about 13 ns after EN2 fell, and 1.3188 V once the drawn driver was in. VSEC2 is pulled below ground by the running section through the balun in the time between the VSEC trip and the hold edge, and the header sees VDDPA plus that dip. The time was mostly the sense node's slow rise. A wider sense pair and a first buffer skewed low shortened it, and the sign-off run of this revision reads 1.304 V there (doc/notes/header-step-fast.md, three recorded attempts).

## Shutdown and restart

Both peaks are the VDDD rail itself. In shutdown at fast the highest lv Vds, 1.3125 V (before the driver was drawn), is across the drivers' output NMOS at 38.4 ns, when hold rises and all four drivers stop together, and VDDD inside its bond wire reads 1.310 V at the same time. In restart it is 1.313 V across the output PMOS of every driver at 32.2 ns, right after the drive parks low, with the gate at 0 V, so it equals VDDD. In both cases about 110 mA of driver current stops within a cycle, and the 1 nH bond wire rings against the 3 nF of VDDD decoupling. The resting level under load is 1.238 V because of the wire's 0.2 ohm, so the swing at the stop is about 75 mV.

Nothing cheap removes it. Halving the ring needs about four times the capacitance (about 6 mm2 more of cap_cmim), and spreading the stop over several nanoseconds would slow hold, which the one-section step needs fast (doc/notes/ctrl-hold-rise.md). A denser decoupling device is later work, as the top decoupling note says.

Runs: signoff sim, shutdown and restart benches at fast, with the drawn and extracted header and every other cell from its schematic. With the drawn stage and driver as well, the sign-off run of this revision reads 1.308 V lv in both, with VDDD at 1.306 V (shutdown) and 1.308 V (restart).
