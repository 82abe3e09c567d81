# Planted fault: clamp gate on VSS

The clamp PMOS in kiebal_stage should take its gate from the switch gate, so that it conducts only in the off phase and lets the bootstrap capacitor lift the cascode gate above VDDPA in the on phase. tests/faults/clamp_gate_vss.patch ties that gate to VSS instead, as a designer might who takes the clamp for a plain pull-up. The patch makes the slip in the schematic and in the layout script alike. In the layout, the clamp's gate strap stops short of the switch's gate strap and is carried up to the substrate tie above the clamp, so DRC and LVS of the stage still pass (signoff run signoff/kiebal_stage.toml on a patched copy, with stage_ron met as well).

With the gate on VSS the clamp conducts through the whole cycle and drains most of the lift through its 10 ohm within the on phase. The cascode's gate-source voltage falls by about 0.25 V and the stack current follows. stage_current catches it at every corner, and stage_lift misses as well.

| Corner | i_stack_03_ma, clean | i_stack_03_ma, fault | Change | lift_v, clean | lift_v, fault |
|---|---|---|---|---|---|
| tt | 130.6 | 97.9 | -25.0 % | 0.371 | 0.082 |
| slow | 130.5 | 82.7 | -36.6 % | 0.449 | 0.100 |
| fast | 123.8 | 101.5 | -18.0 % | 0.287 | 0.045 |

The figures come from `signoff sim signoff/kiebal.toml stage --corner CORNER --samples 0` on a copy of the project, first as it is and then with the patch applied and the stage rebuilt (layout, `signoff extract signoff/kiebal_stage.toml kiebal_stage`, scripts/extracted.py). The model bench on the same patched copy at tt (`signoff sim signoff/kiebal.toml model --corner tt --samples 0`) shows how far the model moves. The stage benches' drain amplitude factor with both sections on falls from 1.098 to 1.023 at drain A and from 1.078 to 1.009 at drain B, and the model's Pout from 18.97 to 18.41 dBm (13.88 to 13.53 dBm with one section on). The transistors give 18.46 and 13.61 dBm with the fault, so model_on and model_one still hold, at -0.05 and -0.08 dB. The fault reaches the model through its parameters, as a slip in the stage should, and stage_current is the row that catches it.

In the faults check (`signoff run signoff/kiebal.toml --only faults`), the fault's own run gives the same three values, from 82.692 to 101.51 mA, all below the 110 mA floor.
