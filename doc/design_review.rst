Design review
=============

The plan was reviewed three times before design work, by reading and hand calculation, and a second reading of the specification added three cases (findings 12 to 14 below). Each finding is kept here with the run that now covers it. Figures are from the schematic: the sign-off run of this revision (``signoff run signoff/kiebal.toml``) unless another run is named. Severity is the reviewers'.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - Slow corner, both on. With its gate at VDDPA the hv cascode saturates below the Class E peak, so Pout falls to 12 to 16 dBm and the one-off drop shrinks.
     - blocker
     - Cascode gate biased from VDDPA through rppd, bootstrapped from the switch gate through a 6 pF cap_cmim and clamped to VDDPA in the off phase by a PMOS that the same drive switches.
     - stage bench: lift 0.45 V and stack current 120 mA at 0.3 V at slow, against 110 mA (1.3 times an 85 mA peak). pa at slow 18.7 dBm, step at slow 4.84 dB, pa at fast peak hv Vds 2.39 V.
   * - 2
     - A coil modelled as series wL/Q sits in the DC feed and drops 0.13 to 0.24 V.
     - major
     - kiebal_coil: 0.25 ohm per nH of DC resistance and a parallel loss resistor for Q = 10.
     - pa at slow prints VSEC 1.078 V and mean drain A 1.045 V, a 33 mV coil drop against the 40 mV budget. The model bench is not built yet.
   * - 3
     - Ripple at slow: a long tapered chain moves 4 to 5 ps per 10 mV, near -30 dBc.
     - major
     - A NOR and one inverter from the pin. The driver's delay at slow is 181 ps against the 150 ps budget, traded for gate edges (doc/notes/driver-edges.md), and listed.
     - driver bench at slow: 0.91 ps per 10 mV between 1.13 and 1.15 V, -43.1 dBc estimated. ripple bench: -40.8 dBc at tt, -46.5 dBc at slow.
   * - 4
     - Stage B's feed coil taken as the balun's 5 nH ignores the drain capacitance, so drain B is capacitive.
     - major
     - Each feed coil from its own drain: lb follows 1/(w lb) = 1/(w la) + 2/Z0 so both drains see the same susceptance, and la (3.5 nH) comes from a sweep for efficiency (doc/notes/section-tuning.md).
     - ac_drain bench (make ac) at tt: drain A 32.3 - j7.1 mS, drain B 44.3 - j12.4 mS at f0; both inductive, both short of the Class E susceptance that the bench prints (-23 and -32 mS), which is where more Pout can be found. 2f0: 6.9 + j25.6 and 22.3 + j27.3 mS. 3f0: 19.2 + j43.7 and 30.0 + j39.7 mS.
   * - 5
     - One section off: the held-on stacks load the disabled tank, about 450 ohm, and the drop lands near 4.7 to 5 dB.
     - major
     - Stack and coil losses kept low. The model is to use the loaded tank.
     - ac_disabled bench (make ac): 365 ohm at tt (336 - j142 ohm), 271 ohm at slow, 394 ohm at fast. step: 4.96, 4.84 and 4.95 dB at tt, slow and fast.
   * - 6
     - Fast corner, EN falls: a header that opens at once breaks the bond-wire current and VDDPA rings over 1.32 V.
     - major
     - 2 nF on VDDPA plus 2 nF behind a 0.5 ohm rsil damper, and a header current ramp of 5 to 10 ns.
     - shutdown bench at fast: VDDPA peak 1.270 V, lv Vds 1.313 V. step: VDDPA peak 1.260 V at fast.
   * - 7
     - A drive parked high keeps a switch closed across its feed coil, and the restart rings the drain above breakdown.
     - major
     - None in the circuit: the datasheet requires the drive to run or park low while a section is enabled. A drive-loss detector is later work.
     - drive_stop record (make drive-stop), outside CI; see the datasheet.
   * - 8
     - Fast, 85 C, both off: a minimum-length header sized for 30 mV leaks twice the 20 uA limit.
     - major
     - One 9 mm lv PMOS at L = 0.3 um from the device tables.
     - header bench: 30.4 mV drop at 58 mA at slow, 3.9 uA off at fast. powerdown at fast: 13.7 uA for the whole circuit.
   * - 9
     - Fast, all off: VDDD's bond wire against 300 pF rings to the lv limit when all drivers stop.
     - minor
     - 1.5 nF on VDDD plus 1.5 nF behind a 0.86 ohm rsil damper.
     - shutdown at fast: VDDD peak 1.311 V. restart at fast: 1.313 V. Both pass with under 10 mV of margin.
   * - 10
     - A section joining or leaving is pulled below ground every cycle while its VSEC is low.
     - minor
     - Short VSEC ramp. The control cell also raises hold within about 1 ns of the trip and releases the drivers about 4 ns after EN rises, once the header conducts (doc/notes/ctrl-hold-rise.md). Substrate ties and the n-well ring belong to the layout, not drawn yet.
     - step at fast: drain minimum -0.28 V, and the disabled section's header sees 1.316 V at most (vds_lv_one).
   * - 11
     - Fan-out 4 and 25 ps edges cannot both hold, and the switch gate is near 1.8 pF.
     - minor
     - Gate edges set by a loss budget. The final stage drives about 7 pF (switch, 6 pF bootstrap, clamp).
     - driver bench: edges 118/101 ps at slow, 78/81 ps at fast, 22.3 to 33.4 mA of VDDD current a driver.
   * - 12
     - Fast, both on, drive parked low and restarted: VDDPA and VDDD ring over 1.32 V and the first cycles after the restart are unmeasured.
     - major
     - Decoupling sized from the measured currents (rows 6 and 9). Restart benches with both sections and with one.
     - restart at fast: VDDPA 1.301 V, VDDD 1.313 V, hv Vds 2.41 V, lv Vds 1.313 V. restart_one at fast: hv Vds 2.86 V. The first cut with 0.8 nF on each supply read 1.337 and 1.340 V.
   * - 13
     - Binding rows held extracted sit in a configuration of kind models, and pa could pass on bare schematics.
     - major
     - Not built yet. Once the core is drawn, each drawn cell gets its layout key in signoff/kiebal.toml, so every bench, pa included, instantiates the extracted cells inside kiebal_top and fails if one is missing.
     - listed in signoff/pending (extracted_core). Every figure now says schematic.
   * - 14
     - Fast, 85 C, both off with the drive running: RUN on the last driver stage leaves the earlier inverters toggling.
     - major
     - RUN acts on the first gate, a NOR of RFIN and hold.
     - powerdown at fast: 13.7 uA. driver bench at fast: 1.41 uA for a held driver with RFIN running.
   * - 15
     - Slow and hot: a bootstrap that only couples half its swing lifts the gate 0.15 V, and the first low phase after a hold dips it by the full swing.
     - major
     - The clamp makes the whole swing lift. The 6 pF capacitor is counted in the driver's load.
     - stage bench: lift 0.40 V at tt and 0.45 V at slow. The ss, 85 C crossing is not run yet (pending).
   * - 16
     - Fast, both enables rise: a linear gate ramp switches the header current in 1 to 2 ns and rings VDDPA.
     - major
     - The header's gate moves fast to a replica-sensed threshold, slowly through the conduction window, then fast again, in both directions.
     - header bench: current ramps of 5.6 to 8.7 ns on and 5.7 to 9.0 ns off. wake at fast: VDDPA does not rise above 1.26 V.
   * - 17
     - Fast, both off: the RUN PMOS couples charge from RFIN into VDDD, and a 20 ns window reads -18 to -24 uA.
     - major
     - The powerdown window starts after 45 ns of drive and removes the charge of each supply node's change.
     - kiebal/post.py powerdown with its known-charge test in tests/test_post.py. powerdown at fast: 13.7 uA.
   * - 18
     - Both RFIN pins parked low: the first gate cannot be one static gate, and the wrong forms close every switch.
     - minor
     - A NOR of RFIN and hold, then one inverter.
     - restart and restart_one: highest switch gate voltage while parked 0.019 V at slow.
