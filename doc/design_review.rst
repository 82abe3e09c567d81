Design review
=============

The plan was reviewed three times before design work, by reading and hand calculation, and a second reading of the specification added three cases (findings 12 to 14 below). Each finding is kept here with the run that now covers it. Figures are from the sign-off run of this revision (``make test``, with ``signoff run signoff/kiebal.toml`` for the rows) unless another run is named, with kiebal_stage, kiebal_driver and kiebal_header extracted and kiebal_ctrl and kiebal_header_drive from their schematics. Figures quoted from earlier revisions, before the core was drawn, say schematic. Findings 19 to 29 come from a review of the whole built circuit and of a probe of the extraction, and from a second reading of the changes that they made to the plan. Findings 31 to 34 and the stack current's basis come from a review of the drawn core and of the raw files of a whole sign-off run. Finding 41 comes from a loss budget of pa; findings 35 to 40 concern the power-code variant, which is not built. Severity is the reviewers'.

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
     - pa at slow prints VSEC 1.078 V and mean drain A 1.045 V, a 33 mV coil drop against the 40 mV budget. The model takes each feed coil's DC resistance from a block run and the header's drop from the header, and model_on is met within -0.04 to +0.03 dB at tt, slow and fast (model bench). The area estimate sizes the spirals to hold 0.25 ohm per nH (doc/area.md).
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
     - Stack and coil losses kept low. The model loads RFOUT with Z0^2 / (Z0/Q + R_A + R_B), from the lattice branches and the held-on stacks' on-resistance, and takes its stage factors at both loads.
     - ac_disabled bench (make ac): 365 ohm at tt (336 - j142 ohm), 271 ohm at slow, 394 ohm at fast. step: 5.03, 4.96 and 5.09 dB at tt, slow and fast. model_one: -0.05 to +0.06 dB (model bench).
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
     - Each drawn cell has its layout and extracted keys in signoff/kiebal.toml, so every bench, pa included, instantiates the extracted cells inside kiebal_top and fails if one is missing.
     - driver bench with build/merged/kiebal_driver.spice moved away: every row "not measured" with "there is no file". pa at tt 19.01 dBm with the three cells extracted.
   * - 14
     - Fast, 85 C, both off with the drive running: RUN on the last driver stage leaves the earlier inverters toggling.
     - major
     - RUN acts on the first gate, a NOR of RFIN and hold.
     - powerdown at fast: 13.7 uA. driver bench at fast: 1.41 uA for a held driver with RFIN running.
   * - 15
     - Slow and hot: a bootstrap that only couples half its swing lifts the gate 0.15 V, and the first low phase after a hold dips it by the full swing.
     - major
     - The clamp makes the whole swing lift. The 6 pF capacitor is counted in the driver's load.
     - stage bench: lift 0.37 V at tt and 0.45 V at slow. At the ss, 85 C crossing the lift is 0.41 V and the stack current 114.9 mA on the stage with the 1099 um switch (finding 30, doc/crossings.md).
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
   * - 19
     - Drawn core, any bench. Magic writes one device line per finger, about 9,000 in the whole circuit, and an extracted 140-finger switch runs 40 to 45 times slower than its schematic, so CI could not finish.
     - blocker
     - scripts/extracted.py merges Magic's netlist back to one device for each drawn PCell instance (fingers' w, ad, as, pd and ps summed, the drain side into ad, ng the count, pre_layout=0, every capacitor kept). The header uses 15 um fingers.
     - stage bench at tt: 6.6 s merged against 165 to 185 s per finger, stack current 128.7 against 131.5 mA. Driver bench at tt: 10.5 s against 199 s, 116.3 against 143.9 ps (doc/notes/stage-extracted.md, doc/notes/driver-extracted.md). The two do not agree within 1%, for the cause of finding 26. make test then took 14.9 minutes (finding 27 has the current time). tests/test_extracted.py checks the merge on a known and a garbled input.
   * - 20
     - Power-up at fast with VDDPA first: the header's level shifter and strong detector are latches with no defined power-up state.
     - major
     - Power-up benches from zero supplies, VDDPA first, VDDD first and both together, with EN low and the drive parked low.
     - powerup_pa_first, powerup_dd_first and powerup_both at every corner: both latches wake the right way, VSEC at most 4.4 uV, VDDPA current at most 6.95 uA at fast, hv Vds at most 1.355 V. The lv peaks at fast, 1.375 to 1.378 V, are the rails overshooting at the end of the bench's 10 ns ramps through the bond wires, listed in signoff/pending with three recorded attempts (doc/notes/powerup-supply-ramp.md).
   * - 21
     - Both on, every corner: RFOUT carries its second and third harmonics at about -22 dBc, and no document says so.
     - major
     - pa prints h2_dbc to h5_dbc, also in the mismatch samples, for the datasheet.
     - pa at tt: -24.4, -21.5, -32.6 and -34.4 dBc. At fast -22.9 and -21.1 dBc for the second and third. Mismatch samples at tt: second harmonic -24.0 to -24.7 dBc. The datasheet gives them with the filter that they call for, at least 30 dB at 2f0 and 3f0.
   * - 22
     - Fast corner: several lv peaks within 2 to 10 mV of 1.32 V.
     - major
     - Each peak's device and moment found in the raw files, and removed where cheap (doc/notes/lv-margins.md). A floating stack node in the control cell is now held low. The disabled section's header peak came from the time that the VSEC sense took after its trip, which is now shorter (doc/notes/header-step-fast.md). The VDDD peaks are the bond wire ringing when about 110 mA of driver current stops, which more capacitance would remove and nothing cheap does.
     - ctrl bench: 1.301, 1.309 and 1.299 V at tt, slow and fast, from 1.318 V. step at fast: 1.304 V on the disabled header, which read 1.319 to 1.345 V with the drawn cells before the sense was shortened. shutdown and restart at fast: 1.308 V. VDDD peaks 1.306 and 1.308 V.
   * - 23
     - The cascode gate network sits in kiebal_section and is copied by hand into the stage and driver benches.
     - minor
     - kiebal_stage holds its bootstrap capacitor, clamp and bias resistor, with ports drain, gate, vddpa and vss, and is drawn with them.
     - stage bench on the cell itself: lift 0.37, 0.45 and 0.29 V at tt, slow and fast, stack current 123.8 to 130.6 mA.
   * - 24
     - Every bench ties VSS to the ideal ground.
     - minor
     - A record with VSS through a down-bond model, and the ground assumed in the datasheet.
     - make ground: with 6 down-bonds (0.15 nH) Pout falls 0.26 dB at tt and 0.20 dB at fast and every drain-source and supply peak holds. With 2 bonds the restart peaks at fast reach 1.327 to 1.331 V (doc/ground.md, doc/notes/ground-restart-peaks.md). The datasheet asks for at most 0.15 nH.
   * - 25
     - The decoupling capacitors take about 4.9 mm2, several times the drawn core.
     - minor
     - The datasheet's area table by part.
     - make area (doc/area.md): about 6.0 mm2, of which 4.95 mm2 of MIM capacitors, 0.91 mm2 of coils and 0.088 mm2 of drawn core (stage 11430 um2, driver 5216 um2, header 10476 um2 each). The datasheet has the table.
   * - 26
     - Slow, on a merged extraction that puts all 600 cascode fingers in one device, the hv model's 35 ohm per-instance gate resistance starves the bootstrap.
     - blocker
     - One device for each drawn PCell instance, so the twelve cascode instances keep their 2.9 ohm in parallel.
     - stage bench on the merged stage: 123.8 mA at fast, 130.5 mA at slow. Per-finger against merged, 2.2% more current, nearly all from rgo of the cascodes (doc/notes/stage-extracted.md). Driver: the per-finger netlist counts the lv outer fringe once per finger, 143.9 against 116.3 ps at tt (doc/notes/driver-extracted.md).
   * - 27
     - Clean clone: ``signoff extract`` on a configuration with the extracted key returns the project's file, which does not exist yet.
     - major
     - The analog configurations carry no extracted key. make test draws, extracts in them, merges, then runs the models configuration.
     - .ci/run on a fresh clone with an empty HOME: layout, extraction and merge, then every configuration, in 19.2 minutes, ending in SIGNOFF OPEN for kiebal and kiebal_driver and SIGNOFF PASS for kiebal_stage and kiebal_header, with the three planted faults caught.
   * - 28
     - Power-up at slow: leakage of a few nA prints as 0.002 uA, which signoff takes for a missing unit prefix.
     - minor
     - The power-up benches list ipa_ua, idd_dd_ua and vsec_max_v in as_printed, and the header bench ioff_ua and iq_on_ua.
     - powerup at slow: VDDPA current -0.21 to 0.29 uA, read and judged.
   * - 29
     - After the core is drawn, signoff labels the whole-circuit rows as met on the schematic, against a README that would say extracted.
     - minor
     - The README and datasheet name the extracted and the schematic cells and quote signoff's label. The specification's drawn core (switches, cascodes, headers, drivers) is drawn, so no pending row is kept for the two schematic cells.
     - README results and the datasheet's Source column.
   * - 30
     - Slow and hot, 1.14 V: the stack carries 95.3 mA at ss, 85 C and 106.9 mA at ff, 85 C, under the project's 110 mA row, because the stack was sized at -40 C.
     - major
     - Three attempts (cascode 4 mm, bootstrap 9.6 pF, switch 1100 um). The switch took it: 1099 um as 140 fingers of 7.85 um, redrawn and extracted.
     - make crossings: 114.9 mA at slow_hot and 127.0 mA at fast_hot_low, lift at least 0.27 V, driver_delay 143.5 ps at slow; pa at slow_hot 18.07 dBm (doc/notes/stage-current-hot.md, doc/crossings.md).
   * - 31
     - Shutdown at fast. When EN falls, the level shifter releases shift_b, and the hv NMOS's gate-drain charge pulls it to -0.43 V. The thin-oxide enable inverter Xen0 then has 1.67 V from gate to source (1.53 V on its NMOS on wake), and no Vds row sees it.
     - serious
     - The peak measurement takes |Vgs| and |Vgd| of every kit MOS device, and the project's rows hold them to 1.32 V (sg13_lv) and 3.6 V (sg13_hv) beside every Vds row. Xen0 is thick oxide (1/0.3 um) and Xen1 8/4 um, after eleven recorded attempts (doc/notes/header-enable-oxide.md). A 40 fF preset on the shifter's shift node keeps the latch off through a slow VDDPA-first ramp (doc/notes/powerup-latch-preset.md).
     - gate rows on pa, step, wake, shutdown, restart, restart_one, the power-up benches with 10 and 50 ns ramps and the header, control and driver block benches, at every corner: every gate row is met at tt, slow and fast but the power-up rows with 10 ns ramps (1.364 to 1.365 V at fast, the rails' own overshoot, out of reach with three recorded attempts). The worst lv gate voltages at fast are 1.317 V in shutdown, 1.301 V on the step and 1.298 V on wake, and the header bench reads 1.289 V. The rows also found a held driver's nor_out pulled 52 mV below ground by each falling RFIN edge (1.365 V across its output devices in shutdown), mended with a 320 um hold pull-down and a resized NOR and output inverter, driver_delay 147.9 ps at slow (doc/notes/driver-held-dip.md).
   * - 32
     - pa at every corner draws 75 to 84 mA a section, but the header was sized and its benches loaded at 60 mA. At 84 mA the 9 mm header drops 45.8, 44.8 and 43.5 mV at tt, slow and fast against 40 mV.
     - serious
     - The drop row and the header block bench are loaded at 84 mA (14.5 ohm), and the header is 11.25 mm, its replicas 20 and 2.5 um in the same ratio and place. The drive's slow path was re-tuned for the larger gate (doc/notes/header-current.md).
     - header_drop at 84 mA: 36.4, 35.5 and 34.7 mV at tt, slow and fast (signoff run signoff/kiebal_header.toml, SIGNOFF PASS). Header bench at 84 mA: ramps 5.7 to 8.4 ns on and 5.8 to 7.0 ns off, 6.6 to 7.0 ns over five mismatch samples, header_ioff 4.27 uA at fast. powerdown 17.5 uA at fast. make crossings: ramps 6.2 to 9.5 ns at all six crossings.
   * - 33
     - The driver's pending row said that a configuration of kind analog must simulate Magic's per-finger netlist, which signoff does not require.
     - serious
     - Every analog configuration takes its extracted key from [vars] (merged = build/merged/{cell}.spice), and the build writes Magic's netlist with ``signoff extract -D merged=`` before the merge. The per-finger difference stays recorded in doc/notes/driver-extracted.md.
     - signoff run on each analog configuration, all three SIGNOFF PASS on their merged netlists: stage_ron 2.12 to 2.35 ohm, driver_cell_delay 147.1 ps at slow, header_drop 34.7 to 36.4 mV. signoff/pending holds no 'tool:' row.
   * - 34
     - Restart with one section at fast. The first drain ring after the restart kicks the cascode gate to 1.40 V while the clamp PMOS's gate is near 0 V. On wake the cascode gate falls 0.52 V below VDDPA and forward-biases the clamp's source into its n-well.
     - minor
     - The clamp is an 800 um sg13_hv_pmos, and its n-well follows the higher of VDDPA and the cascode gate through two 2 um PMOS (doc/notes/stage-clamp.md).
     - gate rows of restart_one and wake: 1.294 and 1.298 V lv at fast, now set by other devices. The clamp itself sees at most 1.42 V across its thick gate. Its junctions to the well forward-bias by at most 0.43 V on wake at fast (0.52 V before), a few tenths of a microampere for under 100 ps. stage_lift 0.29 to 0.47 V, stage_current 150.0 to 168.8 mA.
   * - 41
     - pa at tt. The four drivers draw 139.9 mW of VDDD, 42% of the macro's DC power. A loss budget took only the stage gate pins' net power (5.2 mW each) as their load, and put the rest inside the drivers.
     - serious
     - The loss was measured before it was cut. Each stage gate pin draws 7.7 pC a cycle (6.4 pF at 1.2 V), mostly for the bootstrap capacitor, so the pins alone take about 90 mW at tt. Shoot-through is 0.3% of the output inverter's charge, so an output stage driven apart saves nothing. The output inverter is 450/600 um and the RF PMOS 200 um, which saves 2.5 mW a driver (doc/notes/driver-power.md). The project row pa_vddd_power (at most 80 mW at tt) stays unmet and out of reach, with three recorded attempts: the resize, a coil between a section's two gates, and a smaller bootstrap capacitor.
     - pa at tt (sign-off run): 130.5 mW of VDDD, 19.36 dBm, 26.88% overall efficiency, and the loss budget in the datasheet. driver_delay 140.4 ps at slow, driver_sideband -40.8 dBc, ripple -37.9 dBc at slow. The coil with the resized driver gave 81.4 mW at tt on a scratch copy, but 1.328 V on the switch gate at fast (doc/notes/attempts/driver-power-2-gate-coil.md).
   * - 42
     - Step at 1.26 V and -40 C. Hold rose after VSEC passed 0 V, and the leaving header saw 1.324 to 1.352 V.
     - minor
     - An 800 um damper closes on VSEC at the trip (doc/notes/ctrl-turnoff-cold.md).
     - step_cold rows: header at most 1.291 V.
   * - 43
     - The datasheet put the supply range at the pad, every peak held on 6 down-bonds, and VSEC under 6 uV through power-up.
     - minor
     - Range at the supply, ahead of the package; Ground and Power-up state what was read.
     - Datasheet text.
   * - 44
     - EN2 low 3 or 12 ns: damper NAND node floated (1.457 V); EN returning at the trip released the damper (header 1.345 V).
     - major
     - Stacked nodes held; damper enabled past the trip (doc/notes/ctrl-damper-nand.md).
     - pulse rows: lv at most 1.303 V.

Stack current basis
-------------------

The stage_current row first asked for 110 mA at 0.3 V as 1.3 times an 85 mA peak switch current that no waveform gave. pa now prints the stack current of every stage, the sum of its cascodes' channel currents, and its largest value while the stack has 0.3 V or less across it. On the sign-off run of the revision that restated the row, before the driver was resized, the whole-window peaks were 99.3 and 93.2 mA at tt, 82.7 and 93.4 mA at slow and 117.5 and 105.5 mA at fast (stage A and B). At tt and fast stage A peaked while its drain was still falling through 0.7 to 1.0 V after the switch closed, where the stack is not at its 0.3 V point, so the row was restated on the largest current through a conducting stack (0.3 V or less across it), 93.4 mA at slow: 1.3 times that is 121.4 mA. On the sign-off run of this revision, with the resized driver, the peaks are 88.5 and 91.7 mA at tt, 79.2 and 89.7 mA at slow and 107.6 and 96.6 mA at fast, and at most 89.8 mA through a conducting stack, so the row keeps its 121.4 mA. The stack carries 159.3, 167.0 and 149.2 mA at tt, slow and fast, and 128.1 mA at fast_hot_low. At slow_hot it carries 116.0 mA, which stays listed with four recorded attempts. pa there gives 17.89 dBm and 40.9% drain efficiency, and 18.30 dBm and 42.0% at fast_hot_low (doc/notes/stage-current-hot.md, doc/crossings.md).
