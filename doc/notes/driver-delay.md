# Driver delay at the slow corner

The pre-driver (spice/kiebal_driver.spice) is a NOR of rfin and hold followed by one inverter, so gate = rfin OR hold. The RF path therefore has two gates, and at the slow corner (ss, 1.14 V, -40 C) it must reach the stage gate within 150 ps of the RFIN pin.

## First cut was 165 ps

The first cut had a 40 um NOR pull-down, two 160 um PMOS in the NOR's series stack and a 200/400 um output inverter. The driver bench (benches/blocks/driver.sp, signoff sim, slow corner, schematic) gave a delay of 165 ps and a duty cycle of 57 %, because the falling edge at the gate (rfin falls, the NOR output rises through two PMOS in series) took 179 ps.

The obvious fix, a wider NOR, made the delay worse. Doubling the NOR (80 um NMOS, 320 um PMOS) gave 168 to 172 ps. The NOR input sits on the 50 ohm pin source, which drives two drivers, and at slow the lv threshold (0.50 V) is close to mid-supply, so the NOR only switches hard once its input is well above 50 %. The wider NOR stretched the input 10-90 % edge from 71 ps to 180 ps and lost more than its extra drive won.

## What worked

The run PMOS (gate on hold) never switches, so it can be made wide without loading rfin. It sits at the supply end of the stack, and at 640 um (L = 0.2 um) it keeps the internal node charged and leaves the RF PMOS with full Vgs at each edge. The RF PMOS then went down to 120 um, and the output inverter to 160/320 um. A sweep of the NOR and inverter widths at slow showed a broad minimum between 142 and 146 ps, and inverters larger than about 180 um only loaded the NOR. Some of the smaller inverters and some with a 1.5x PMOS ratio left the gate short of 90 % of VDDD within its high half-period.

The run PMOS is L = 0.2 um because at L = 0.13 um a 600 um device leaked about 2 uA in hold at the fast corner (tables/mos_summary.csv gives 3.48 nA/um against 0.82 nA/um). Its extra resistance costs about 1 ps.

## Results

These figures are for the first cut with a 2.4 pF bootstrap capacitor (cap_cmim 40 x 40 um). The sizes and figures for the 6 pF capacitor are in driver-edges.md.

signoff sim, driver bench, schematic, with one driver loaded by its stage and two drivers on each 50 ohm source:

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay, mean of both edges (ps) | 121.7 | 145.6 | 105.0 |
| Rise / fall delay (ps) | 120.3 / 123.1 | 140.7 / 150.5 | 107.6 / 102.4 |
| Delay change per 10 mV of VDDD (ps) | 0.84 | 1.31 | 0.52 |
| Sideband from 10 mV ripple (dBc) | -43.8 | -39.9 | -48.0 |
| Gate edge 10-90 %, rise / fall (ps) | 117 / 92 | 140 / 110 | 93 / 86 |
| Duty cycle (%) | 50.7 | 52.4 | 48.7 |
| RFIN edge 10-90 % at the pin (ps) | 74 | 60 | 80 |
| VDDD current, running (mA) | 14.8 | 12.5 | 16.4 |
| VDDD current, held (uA) | 0.20 | 0.02 | 1.04 |
| Lowest gate voltage, held (V) | 1.198 | 1.137 | 1.258 |
| Highest device Vds (V) | 1.26 | 1.22 | 1.31 |

The supply sensitivity is lower than the sum of the inverter table rows suggests (3.5 ps per 10 mV for a two-stage chain). The RFIN swing does not follow the chip's VDDD, so a lower VDDD also lowers the NOR's switching point against a fixed input, and the rising edge gets slightly faster while the falling edge gets slower. Measured at a fixed gate level (0.57 V) instead of VDDD/2, the slow figure is 1.24 ps per 10 mV.

## Open points

The gate edges are 90 to 140 ps, far from the 40 ps aim. About three times the output inverter would be needed, and with only a NOR and one inverter that load lands on the NOR and the 50 ohm pin.

The highest Vds is 1.31 V at fast, against the 1.32 V limit. It is the NOR output kicked 50 mV above VDDD through the Miller capacitance when rfin falls with its 20 ps source edge.

The held current at tt (0.20 uA) is above the static figure (0.04 uA with rfin parked), which suggests that part of it is integration error on the large displacement currents that rfin couples into the held NOR. At fast, parked rfin gives 0.79 to 1.07 uA, so the running figure is mostly leakage. By tables/mos_summary.csv, the 160 um output NMOS leaks about 0.35 uA of that and the run PMOS about 0.5 uA.
