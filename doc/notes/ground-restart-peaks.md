# Restart peaks through a poor down-bond

## What failed
With VSS returned through two down-bonds (0.45 nH, 22.5 mohm), the restart bench at fast reads 1.327 V across lv devices, VDDPA at 1.322 V and VDDD at 1.327 V against the die ground, above the 1.32 V limit. With six down-bonds (0.15 nH) the same figures are 1.316, 1.308 and 1.316 V, and on the ideal ground 1.308, 1.299 and 1.308 V. These are records outside CI, and no row of the sign-off judges them.

## Cause
The peaks are the ring of the supply bond wires when the drive parks, as "Thin lv margins at the fast corner" (section Shutdown and restart) and "Supply peaks when the drive parks" describe. The same current that stops in the supply wires also stops in the down-bonds, so the die ground rings as well. At the moment of the VDDD peak, about 3 ns after the park, the die ground sits 38 mV below the board ground with two down-bonds and 17 mV below it with six. VDDPA and VDDD come from the board, so the die sees their overshoot plus that dip. The lv device that sets the peak is a PMOS from VDDD with its drain held at the die ground (the control cell's sense PMOS, xctrl.xsense_p, with two down-bonds), so its Vds is VDDD itself.

## Runs
| Down-bonds | Inductance | lv Vds | VDDPA | VDDD | Run |
|---|---|---|---|---|---|
| ideal | 0 | 1.308 V | 1.299 V | 1.308 V | make ground (build/ground/ideal) |
| 6 | 0.15 nH | 1.316 V | 1.308 V | 1.316 V | make ground (build/ground/bond) |
| 4 | 0.225 nH | 1.319 V | 1.312 V | 1.319 V | signoff sim signoff/kiebal.toml restart_ground --corner fast --at nbond=4 --samples 0 -j 1 --out build/ground/extra |
| 2 | 0.45 nH | 1.327 V | 1.322 V | 1.327 V | make ground (build/ground/bond) |

## Fix
No circuit change was tried. The peak grows by about 4 mV for each 0.1 nH of down-bond, and four down-bonds (0.225 nH) leave less than 1 mV to the limit. The integration rule is therefore at least six down-bonds of at most 0.9 nH each, or a VSS return of at most 0.15 nH in all. A lower peak on a poorer ground needs more VDDD and VDDPA decoupling, and "Thin lv margins at the fast corner" puts halving the ring at about four times the capacitance.

## With the 1099 um switch

After the stage's switch was widened (doc/notes/stage-current-hot.md), `make ground` at fast reads:

| Down-bonds | Inductance | lv Vds | VDDPA | VDDD | Run |
|---|---|---|---|---|---|
| ideal | 0 | 1.311 V | 1.302 V | 1.311 V | make ground (build/ground/ideal) |
| 6 | 0.15 nH | 1.319 V | 1.312 V | 1.319 V | make ground (build/ground/bond) |
| 2 | 0.45 nH | 1.331 V | 1.327 V | 1.331 V | make ground (build/ground/bond) |

Every peak rose by 3 to 5 mV with the larger stack current. The nominal ground of six down-bonds now leaves 1 mV under the limit, so the rule of at most 0.15 nH stands with nothing to spare, and the four-bond case was not run again.
