# Leaving section's header at 1.26 V and -40 C

## What failed
The locked corners pair -40 C only with 1.14 V and 1.26 V only with 85 C. The step bench at 1.26 V and -40 C (`signoff sim signoff/kiebal.toml step --corner slow,tt,fast --at temp=-40 --at vdd=1.26 --at vddd=1.26`, drawn stage, driver and header) read 1.3515, 1.3381 and 1.3242 V of lv Vds with ss, tt and ff devices, against 1.32 V. Each peak sits across section 2's header (VDDPA less VSEC2) about 14 ns after EN2 falls, and the control cell's VSEC sense PMOS saw 1.339 V between gate and source at ss. Pout, the one-off drop (5.17 to 5.28 dB) and the rejoin were right.

## Cause
At ss the header current has died away by about 48 ns, and the section's own switching then discharges VSEC through the feed coils at 0.24 V/ns, 40 to 60 mA. Two things let VSEC run below ground:

- The sense is late when it is cold. vsec_low charges through its 0.4/1 um pull-up in about 2 ns, so at ss it reached half of VDDD only when VSEC was at 0.07 V, and hold reached half of VDDD at 53.9 ns with VSEC at -0.07 V. The coils kept drawing their current until then.
- Once hold closes the switches, the feed coils (about 1 nH in parallel) and the 200 pF of VSEC form a tank at about 350 MHz that still carries that current. With hold on time, at ff and -40 C it rang VSEC to -0.06 V on its own.

VSEC reached -0.09 V at ss, and the header held VDDPA, 1.26 V, plus the dip.

## Attempts
Each attempt ran a copy of the sign-off's step deck cut at 62 ns, which covers the turn-off, in scratch ngspice runs with the same drawn cells and corner models. The table gives the largest header Vds and, where another device was higher, the worst lv figure of the run. "cold" is 1.26 V and -40 C.

| Attempt | Change in kiebal_ctrl | cold ss | cold ff | Other |
|---|---|---|---|---|
| 1 | sense pair four times wider (32 um against 1.6/1 um) | 1.308 V | 1.331 V | hold earlier, so the tank rings from a higher current |
| 2 | attempt 1 and the hold NOR's PMOS 80 um | 1.311 V | 1.325 V | the ring after hold sets both |
| 3 | the hold NOR's PMOS 80 um alone | 1.323 V | | |
| 4 | attempt 1 and an 800 um NMOS from VSEC to VSS on hold | 1.308 V | 1.291 V | hold slower under the 1.4 pF gate |
| 5 | the same NMOS behind its own NOR of on and vsec_high | 1.276 V | 1.283 V | the NOR's stacked PMOS saw 1.329 V (cold tt), 1.347 V without attempt 1 |
| 6 | the NMOS behind a NAND of enb and vsec_low_b, with attempt 1 | 1.274 V | 1.283 V | the ctrl bench then read 1.324 V at slow on the first buffer, whose gate the sense NMOS kicks above VDDD when VSEC rises at 0.47 V/ns; 1.318 V with a pair twice as wide |
| 7 | the NMOS behind the NAND, the sense pair as before | 1.291 V | 1.283 V | 1.285 V cold tt, 1.276 V at fast; worst lv 1.302 V on a driver of the running section |

A 400 um NMOS in attempt 5 left VSEC at -0.028 V at cold ff against -0.019 V with 800 um.

## Fix
Attempt 7 is built. An 800 um lv NMOS (0.83 to 0.88 ohm) takes VSEC to VSS while EN is low and VSEC is below the trip. Its gate comes from enb and vsec_low_b through a NAND and a 10/20 um inverter, two gates after vsec_low_b, so it closes before hold has crossed the drivers' 5.5 pF, and, below the 1.1 ohm that damps the coils' tank critically, it overdamps that tank once the switches are held. The damper is off as soon as EN rises, before the header conducts, so wake and the rejoin see the same cell as before.

The ctrl bench's swept instances see VSEC through 10 mohm instead of 5 ohm, because the damper, once closed, held a 5 ohm source near ground and the threshold was never read again. The sense devices are unchanged, and the trip reads 0.341, 0.406 and 0.270 V at tt, slow and fast (ctrl bench in the sign-off run, schematic).

In the sign-off run of this revision the leaving section's header sees at most 1.291, 1.285 and 1.283 V at 1.26 V and -40 C with ss, tt and ff devices, and 1.276 V at fast, with VSEC no lower than -0.030 V. The largest lv figure at 1.26 V and -40 C is now 1.317 V with ss devices, in the rejoining section's header drive (the pre-swing gate, 7 ns after EN2 rises), which read the same before the change. The rows at the locked corners hold as before: drop 5.03 to 5.16 dB, wake 13.3 to 18.1 ns, power-down 17.1 uA at fast (16.6 uA before, since the damper and its gate add 0.27 uA a section in power-down, ctrl bench at fast), and the power-up rows with 10 ns ramps at 1.365 V, unchanged.
