# Level shifter's state at power-up with slow ramps

The 50 ns power-up benches were added in this revision, since the datasheet asks for ramps of 50 ns or more. On the widened header, with the thick-oxide enable inverter, powerup_pa_first_50ns read 1.3225 V of lv Vds at fast, across the header of section 1 at 107.8 ns, against 1.32 V. The 10 ns ramps had not shown it.

## Cause

With VDDPA first, the control cell's on and the header drive's on_b (an inverter on VDDD) both sit at 0 V until VDDD arrives, so neither NMOS of the level shifter conducts. The latch is then two cross-coupled hv PMOS with no pull-down, and it wakes wherever their leakage puts it. In the 50 ns VDDPA ramp shift_b lagged VDDPA (0.25 V with VDDPA at 0.62 V), the enable inverters read that as an enable, and en rose to 0.79 V between 25 and 40 ns. The header's turn-on path pulled its gate down, the header charged VSEC to 0.31 V, and the drive then settled with shift_b high. When VDDD came up 60 ns later, the control cell saw VSEC under its 0.45 V threshold and closed the switches on those 0.31 V. The feed coils rang VSEC to -0.063 V, and the header saw 1.26 V plus that.

## Attempts

Each attempt changed a scratch copy of the header drive's schematic and ran `signoff sim` on powerup_pa_first_50ns at fast (about 10 s) and the header block bench at fast and slow.

| Change | lv Vds at fast (V) | VSEC during the ramp | Header turn-off, edge to 10% (ns, fast / slow) |
|---|---|---|---|
| none | 1.3225 | 0.31 V | 12.65 / 13.27 |
| latch PMOS on shift_b 2 um (1 um as built), to favour shift_b high | 1.3416 | 0.42 V | 12.38 / not run |
| latch PMOS on shift_b 4 um | 1.3544 | 0.98 V | 12.25 / not run |
| 40 fF cap_cmim from shift to VSS | 1.2826 | 0.058 V | 12.75 / 13.52 |
| 100 fF from shift to VSS | 1.2826 | 0.057 V | 12.88 / 13.87 |
| 40 fF from shift to VSS and 40 fF from VDDPA to shift_b | 1.2826 | 0.054 V | 14.48 / 19.37 |

A wider PMOS on shift_b made it worse, because shift rose with it and the latch took longer to settle, so en stayed up longer. A capacitor that holds shift low through the ramp sets the state without any DC path. 40 fF does it, and more capacitance, or a second one on shift_b, only slows the turn-off, because the 1 um PMOS must then charge the capacitor when EN falls. The header ramps themselves did not move (5.70 / 6.08 ns at fast, 8.39 / 5.75 ns at slow).

Xpreset (40 fF from shift to VSS) is in kiebal_header_drive.
