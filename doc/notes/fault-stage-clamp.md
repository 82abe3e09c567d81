# Planted fault: clamp gate on VSS

The clamp PMOS in kiebal_stage should take its gate from the switch gate, so that it conducts only in the off phase and lets the bootstrap capacitor lift the cascode gate above VDDPA in the on phase. tests/faults/clamp_gate_vss.patch ties that gate to VSS instead, as a designer might who takes the clamp for a plain pull-up. The patch makes the slip in the schematic and in the layout script alike. In the layout, the clamp's gate strap stops short of the switch's gate strap and is carried up to the substrate tie above the clamp, so DRC and LVS of the stage still pass (signoff run signoff/kiebal_stage.toml on a patched copy, with stage_ron met as well).

With the gate on VSS the clamp conducts through the whole cycle and drains most of the lift within the on phase. The cascode's gate-source voltage falls by about 0.3 V and the stack current follows. On the stage with the 1099 um switch, stage_current catches it at slow, and stage_lift misses at every corner. The wider switch leaves the stack more current to lose, so at tt and fast the faulty stage still carries more than 110 mA; with the earlier 700 um switch the current missed at every corner (82.7 to 101.5 mA).

| Corner | i_stack_03_ma, clean | i_stack_03_ma, fault | Change | lift_v, clean | lift_v, fault |
|---|---|---|---|---|---|
| tt | 158.1 | 113.2 | -28.4 % | 0.359 | 0.081 |
| slow | 165.2 | 96.9 | -41.3 % | 0.437 | 0.100 |
| fast | 147.6 | 117.4 | -20.5 % | 0.274 | 0.043 |

The clean figures come from `signoff run signoff/kiebal.toml --only spec` on this revision, and the fault's from `signoff sim signoff/kiebal.toml stage --corner tt,slow,fast --samples 0` on a copy of the project with the patch applied and the three cells rebuilt (layout, `signoff extract` in each cell's configuration, scripts/extracted.py). The model bench on the same patched copy at tt (`signoff sim signoff/kiebal.toml model --corner tt --samples 0`) shows how far the model moves. The stage benches' drain amplitude factor with both sections on falls from 1.146 to 1.078 at drain A and from 1.127 to 1.062 at drain B, and the model's Pout from 19.31 to 18.81 dBm (14.13 to 13.82 dBm with one section on). The transistors give 18.85 and 13.88 dBm with the fault, so model_on and model_one still hold, at -0.04 and -0.05 dB. The fault reaches the model through its parameters, as a slip in the stage should, and stage_current is the row that catches it.

In the faults check of `.ci/run` on a fresh clone of this revision (`signoff run signoff/kiebal.toml`), both faults of signoff/kiebal.toml are caught (faults, 2 of 2 items passed).

## With the thick-oxide clamp

The clamp is now an 800 um sg13_hv_pmos whose n-well is held by two small PMOS (doc/notes/stage-clamp.md), and the patch was made again on the new files with the same meaning: Xclamp's gate on vss in the schematic, and in the layout its gate strap carried past the well PMOS to the substrate tie above the clamp. `git apply --check tests/faults/clamp_gate_vss.patch` passes on this revision. On a copy of the project with the patch applied and the stage rebuilt (layout, `signoff extract`, scripts/extracted.py), `signoff run signoff/kiebal_stage.toml` passed DRC, LVS and stage_ron, and `signoff sim signoff/kiebal.toml stage --corner tt,slow,fast --samples 0` gave:

| Corner | i_stack_03_ma, clean | i_stack_03_ma, fault | Change | lift_v, clean | lift_v, fault |
|---|---|---|---|---|---|
| tt | 160.4 | 118.5 | -26.1 % | 0.371 | 0.113 |
| slow | 169.9 | 101.2 | -40.4 % | 0.463 | 0.120 |
| fast | 149.9 | 122.7 | -18.1 % | 0.288 | 0.080 |

The thick clamp conducts less with its gate on VSS than the thin one did (23 against 12 ohm at slow), so the faulty stage keeps a little more lift and current, and stage_current still catches it at slow (101.2 mA against 110 mA).
