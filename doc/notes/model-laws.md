# Model: temperature and supply laws of the stage factors

The model's stage waveform factors (drain amplitude per volt of drain supply, and the share of the drain power lost outside the switch) are taken by the model bench at the corner's own supply and temperature. The sweep (`make sweep`) then runs the model away from the corner, and kiebal/sweep.py checks it against the transistor circuit at three points that no corner uses. The corner rows model_on and model_one were met by both versions below. The check points were not.

| Attempt | tt, 1.14 V, 85 C, both on | tt, 1.14 V, 85 C, one on | tt, 1.26 V, -40 C, both on | tt, 1.26 V, -40 C, one on | slow libraries, 1.20 V, 27 C, both / one |
|---|---|---|---|---|---|
| 1. Drain amplitude moved with Ron(T) only | +0.59 dB | +0.40 dB | -0.39 dB | -0.33 dB | +0.01 / -0.03 dB |
| 2. Factors moved by laws in T and VDDD from block runs | +0.09 dB | -0.12 dB | -0.13 dB | +0.01 dB | +0.03 / -0.00 dB |

**Attempt 1.** The drain amplitude followed the switch's conduction loss of 1.4 Ron / R (the drain efficiency estimate of Huang, Cheng and Tsou, "High Efficiency CMOS Class E Power Amplifier for Bluetooth", section 2.3), with Ron(T) from the stack's on-resistance at -40, 27 and 85 C. The model bench at tt, slow and fast gave model_on within +0.03 to +0.12 dB and model_one within -0.02 to +0.11 dB. At the check points the model was 0.6 dB high at 85 C with 1.14 V and 0.4 dB low at -40 C with 1.26 V. The transistors moved 2.08 dB between the two points and the model 1.09 dB, of which 0.87 dB is the drain supply alone. Ron explains little of the rest: 1.4 Ron / R moves by about 0.02 between -40 and 85 C. The rest is the gate drive, which falls with VDDD, and the bootstrapped cascode's current capability, which falls with temperature (doc/crossings.md gives the stack current at 85 C).

**Attempt 2.** The model bench now runs the four stage benches (drain A and B at the one-on and both-on loads) at -40, 27 and 85 C at the corner's supply, and at 1.14, 1.20 and 1.26 V (VDDD with VDDPA) at the corner's temperature, and fits quadratics to the mean relative change of the drain amplitude factor and the mean change of the loss share. The model applies them about the corner, with VDDD as the supply variable. The block runs add about 50 s to each corner. The corner rows came out within -0.04 to +0.03 dB (both on) and -0.05 to +0.06 dB (one off), and the check points within 0.13 dB. Drain efficiency at the check points is within 2 points of the transistors, the model reading high.

The figures are from `signoff sim signoff/kiebal.toml model --corner tt,slow,fast --samples 0` and `python3 -m kiebal.sweep` on its run folders, on the drawn and extracted stage, driver and header; doc/sweep.md holds the latest.

With the stage switch widened to 1099 um, `make sweep` at commit a055cb4 reads errors of -0.09, +0.09, +0.03, -0.11, +0.01 and +0.04 dB at the same six points (doc/sweep.md), and the model rows read -0.03 to +0.08 dB at the three corners (`signoff run signoff/kiebal.toml --only spec`).
