* kiebal_stage: lv switch under hv cascode, with the cascode's gate network

.subckt kiebal_stage drain gate vddpa vss

* switch
* 1099 um: Ron x W of 850 ohm um at ss, 85 C gives 0.77 ohm, which keeps the stack at 110 mA
* with 0.3 V across it at ss, 85 C and 1.14 V (tables/mos_summary.csv); 700 um left 95 mA there
* (doc/notes/stage-current-hot.md). Gate 1.8 pF (Cgg 1.65 fF/um at ss, -40 C) beside the 6 pF
* bootstrap capacitor on the driver.
* 140 fingers of 7.85 um keep the switch under the 84.6 um cascode block
Xsw mid gate vss vss sg13_lv_nmos w=1099u l=0.13u ng=140

* cascode, twelve 250 um instances
* 3 mm carries 125 mA at Vgs 1.2 V and Vds 0.3 V at ss, -40 C (tables/mos_summary.csv), 1.3x the 95 mA peak
* The kit's hv model has a fixed 35 ohm gate resistance per instance, so one 3 mm device
* would put 35 ohm behind 6.6 pF of gate and slow the bootstrap; twelve instances bring it to 2.9 ohm.
Xc0 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc1 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc2 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc3 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc4 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc5 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc6 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc7 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc8 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc9 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc10 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50
Xc11 drain cgate mid vss sg13_hv_nmos w=250u l=0.45u ng=50

* bootstrap
* The cascode source falls by about 0.4 V when the switch closes and drags the gate down through
* Cgs, so 2.4 pF left almost no lift in the PA (pa bench, tt). 6 pF keeps 0.33 to 0.45 V over
* the corners (stage bench).
Xboot cgate gate cap_cmim w=63u l=63u

* clamp
* Holds the gate at VDDPA through the off phase, where the drain swing couples in. Its gate is
* at 0 V then, while its drain (cgate) rides at VDDPA plus the drain's kick: 1.36 to 1.40 V at
* fast (pa, restart_one), over the thin oxide's 1.32 V, so it is thick oxide.
* 800 um at L = 0.4 um, 50 fingers of 16 um: 23 ohm at ss, -40 C and 1.14 V (18.7 kohm um from a
* single-device run, doc/notes/stage-clamp.md), 17 ohm at tt. The stage bench's lift and current
* are largest between 800 and 1200 um; 800 um has the smaller gate, 1.5 pF (1.87 fF/um at ss,
* -40 C), and keeps driver_delay at 143.1 ps at slow (driver bench).
Xclamp cgate gate vddpa well sg13_hv_pmos w=800u l=0.4u ng=50

* clamp well
* The well follows the higher of VDDPA and cgate: Xwa pulls it to VDDPA when cgate falls below
* VDDPA (by up to 0.63 V on wake at fast), Xwb to cgate when the lift takes cgate above it. The
* largest forward bias of the clamp's junctions is 0.20 V on pa and 0.43 V on wake at fast, where
* both junctions pass under 0.1 uA, against 0.36 and 0.52 V with the well on cgate.
* 2 um each: 10 um held the junctions within the same 0.13 V on the stage bench and gained only
* 0.03 to 0.05 V on wake (doc/notes/stage-clamp.md). Their gates see at most the 0.63 V between
* VDDPA and cgate.
Xwa well cgate vddpa well sg13_lv_pmos w=2u l=0.13u ng=1
Xwb well vddpa cgate well sg13_lv_pmos w=2u l=0.13u ng=1

* bias
* 5 kohm sets the DC level at start-up and leaks nothing while the section is off
Xbias vddpa cgate vss rppd w=1u l=20u b=0

.ends kiebal_stage
