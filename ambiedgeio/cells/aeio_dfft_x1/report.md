# aeio_dfft_x1

Dual-edge flip-flop, clocked-CMOS latch-MUX with shared clock transistors (Nedovic & Oklobdzija Fig. 5b), 1.2 V core, x1.

Written by `make report`: the performance-based method of Nedovic and Oklobdzija, "Dual-Edge
Triggered Storage Elements and Clocking Strategy for Low-Power Systems" (IEEE Transactions on VLSI
Systems, 2005), section II-B "Timing Parameters and Metrics"; ambiedgeio/characterise/detse.py,
one ngspice session per corner, kit models with
pre_layout=1.  Bench: CLK and D from a 50 ps ideal ramp through a sg13g2_inv_1 pre-driver and a sg13g2_inv_1 driver,
Q loaded by 14 x sg13g2_inv_1; 500 Mb/s (dual-edge clock 250 MHz, single-edge 500 MHz); energy at 25 % data activity.
Times at the cell's pins, 50 % to 50 %; t_DC > 0: data before the clock.  FO4: sg13g2_inv_1 in a
chain in which every stage drives four copies of itself, by the same flow: tt 70.7 ps, ss 110.4 ps.

C_CLK and C_D: the charge into the pin per full-swing edge over vdd in the energy run, the mean of its
rising and its falling edges (UNMET.md's C_CLK too).  The paper counts a storage element in the clock
network's power by its clock load (section III-A "Energy Savings in Clock Distribution System"), a
capacitance the network charges once and discharges once per cycle, and the load on the data driver
likewise enters the energy (section VI "Results"); over a cycle the two edges move the same charge, so
they differ only by what falls outside each edge's window.  The Liberty's pin capacitances are another
measure: each edge's largest charge on the Liberty bench, 'capacitance' the larger edge (the worst load
a delay calculator meets).

## Sign-off

- DRC (main + extra + antenna, no density): DRC clean (893 rule categories checked, 31.1 s)
- LVS (kit run_lvs.py against the CDL): LVS match (8.7 s)
- extraction (Magic): 32 transistor fingers, 0.7 s

## Area

- ring footprint: 19 x 180 um = 3420 um2
- device region (front-end bounding box, tap rings included): 15.52 x 11.02 um = 171.0 um2; sg13g2_dfrbp_1: 62.6 um2 (its cell, no rings)
- gate area (sum of W x L): 3.354 um2; sg13g2_dfrbp_1: 2.753 um2

![layout](layout.png)

![schematic, tt](timing_sch_tt.png)
![schematic, ss](timing_sch_ss.png)
![extracted (Magic), tt](timing_pex_tt.png)
![extracted (Magic), ss](timing_pex_ss.png)

## tt (1.2 V, 25 C)

| figure | aeio_dfft_x1 (schematic) | FO4 | aeio_dfft_x1 (extracted (Magic)) | FO4 | sg13g2_dfrbp_1 (kit, schematic) | FO4 | sg13g2_dfrbp_1 (kit, extracted (Magic)) | FO4 |
|---|---|---|---|---|---|---|---|---|
| min D-to-Q, rising CLK, Q rising: t_DQ | 337.6 ps | 4.77 | 590.3 ps | 8.35 | 437.7 ps | 6.19 | 534.6 ps | 7.56 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 61.9 ps | 0.88 | 143.6 ps | 2.03 | 114.8 ps | 1.62 | 168.8 ps | 2.39 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 275.7 ps | 3.90 | 446.6 ps | 6.32 | 322.9 ps | 4.57 | 365.8 ps | 5.17 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 372.1 ps | 5.26 | 641.3 ps | 9.07 | 385.5 ps | 5.45 | 486.2 ps | 6.88 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 125.2 ps | 1.77 | 264.9 ps | 3.75 | 118.2 ps | 1.67 | 173.7 ps | 2.46 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 246.9 ps | 3.49 | 376.4 ps | 5.32 | 267.3 ps | 3.78 | 312.5 ps | 4.42 |
| min D-to-Q, falling CLK, Q rising: t_DQ | 364.6 ps | 5.16 | 639.6 ps | 9.05 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: at t_DC (setup, eq. 20) | 96.5 ps | 1.36 | 230.9 ps | 3.27 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: t_CQ there | 268.1 ps | 3.79 | 408.7 ps | 5.78 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_DQ | 341.9 ps | 4.84 | 649.8 ps | 9.19 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: at t_DC (setup, eq. 20) | 96.8 ps | 1.37 | 247.6 ps | 3.50 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_CQ there | 245.2 ps | 3.47 | 402.2 ps | 5.69 | - |  | - |  |
| worse-edge minimum D-to-Q (slower polarity) | 375.4 ps | 5.31 | 657.8 ps | 9.30 | 437.7 ps | 6.19 | 534.6 ps | 7.56 |
| setup, symmetric clock: t_DC,r | 116.0 ps | 1.64 | 241.2 ps | 3.41 | - |  | - |  |
| setup, symmetric clock: t_DC,f | 112.1 ps | 1.59 | 237.8 ps | 3.36 | - |  | - |  |
| overhead per half cycle, symmetric clock (eq. 16) | 371.8 ps | 5.26 | 654.6 ps | 9.26 | - |  | - |  |
| overhead per half cycle, optimum duty cycle (eq. 17) | 370.0 ps | 5.23 | 653.8 ps | 9.25 | - |  | - |  |
| optimum duty cycle at the bench clock (eq. 12) | 49.6 % |  | 50.3 % |  | - |  | - |  |
| hold, rising CLK, Q rising (every later change) | -41.3 ps | -0.58 | 395.0 ps | 5.59 | -18.8 ps | -0.27 | -44.4 ps | -0.63 |
| hold, rising CLK, Q rising, first crossing | -41.3 ps | -0.58 | 395.0 ps | 5.59 | -18.8 ps | -0.27 | -44.4 ps | -0.63 |
| hold, rising CLK, Q falling (every later change) | -23.6 ps | -0.33 | -54.8 ps | -0.78 | -38.3 ps | -0.54 | -24.9 ps | -0.35 |
| hold, rising CLK, Q falling, first crossing | -23.6 ps | -0.33 | -54.8 ps | -0.78 | -38.3 ps | -0.54 | -24.9 ps | -0.35 |
| internal race immunity, rising CLK | 217.4 ps | 3.07 | -100.1 ps | -1.42 | 275.8 ps | 3.90 | 321.9 ps | 4.55 |
| hold, falling CLK, Q rising (every later change) | -16.5 ps | -0.23 | -40.8 ps | -0.58 | - |  | - |  |
| hold, falling CLK, Q rising, first crossing | -16.5 ps | -0.23 | -40.8 ps | -0.58 | - |  | - |  |
| hold, falling CLK, Q falling (every later change) | -50.5 ps | -0.71 | -132.8 ps | -1.88 | - |  | - |  |
| hold, falling CLK, Q falling, first crossing | -50.5 ps | -0.71 | -132.8 ps | -1.88 | - |  | - |  |
| internal race immunity, falling CLK | 235.8 ps | 3.33 | 387.4 ps | 5.48 | - |  | - |  |
| internal race immunity, worse edge | 217.4 ps | 3.07 | -100.1 ps | -1.42 | 275.8 ps | 3.90 | 321.9 ps | 4.55 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 54.1 ps | 0.77 | 132.0 ps | 1.87 | 106.9 ps | 1.51 | 172.2 ps | 2.43 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 39.2 ps | 0.56 | 96.1 ps | 1.36 | 90.3 ps | 1.28 | 132.1 ps | 1.87 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 176.3 ps | 2.49 | 351.3 ps | 4.97 | 108.9 ps | 1.54 | 163.8 ps | 2.32 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 101.9 ps | 1.44 | 219.9 ps | 3.11 | 90.8 ps | 1.28 | 133.8 ps | 1.89 |
| 10 % push-out setup, falling CLK, Q rising (comparison) | 108.5 ps | 1.53 | 283.1 ps | 4.00 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q rising (comparison) | 77.9 ps | 1.10 | 180.9 ps | 2.56 | - |  | - |  |
| 10 % push-out setup, falling CLK, Q falling (comparison) | 99.4 ps | 1.41 | 270.7 ps | 3.83 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q falling (comparison) | 65.3 ps | 0.92 | 176.9 ps | 2.50 | - |  | - |  |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 8.33 fF |  | 18.7 fF |  | 3.75 fF |  | 4.41 fF |  |
| C_D (charge per edge / vdd, mean of rise and fall) | 4.31 fF |  | 12.9 fF |  | 1.72 fF |  | 2.53 fF |  |
| energy per clock cycle, cell | 49.1 fJ |  | 80.5 fJ |  | 36.5 fJ |  | 46.4 fJ |  |
| energy per clock cycle, clk driver | 15.7 fJ |  | 30.8 fJ |  | 8.72 fJ |  | 9.71 fJ |  |
| energy per clock cycle, d driver | 2.85 fJ |  | 5.53 fJ |  | 0.696 fJ |  | 0.854 fJ |  |
| energy per clock cycle, total | 67.7 fJ |  | 117 fJ |  | 45.9 fJ |  | 57 fJ |  |
| energy per bit, cell | 24.5 fJ |  | 40.3 fJ |  | 36.5 fJ |  | 46.4 fJ |  |
| energy per bit, clk driver | 7.87 fJ |  | 15.4 fJ |  | 8.72 fJ |  | 9.71 fJ |  |
| energy per bit, d driver | 1.43 fJ |  | 2.76 fJ |  | 0.696 fJ |  | 0.854 fJ |  |
| energy per bit, total | 33.8 fJ |  | 58.4 fJ |  | 45.9 fJ |  | 57 fJ |  |

## ss (1.08 V, 125 C)

| figure | aeio_dfft_x1 (schematic) | FO4 | aeio_dfft_x1 (extracted (Magic)) | FO4 | sg13g2_dfrbp_1 (kit, schematic) | FO4 | sg13g2_dfrbp_1 (kit, extracted (Magic)) | FO4 |
|---|---|---|---|---|---|---|---|---|
| min D-to-Q, rising CLK, Q rising: t_DQ | 533.5 ps | 4.83 | 948.3 ps | 8.59 | 693.6 ps | 6.28 | 852.7 ps | 7.73 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 105.9 ps | 0.96 | 245.0 ps | 2.22 | 196.8 ps | 1.78 | 288.8 ps | 2.62 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 427.6 ps | 3.87 | 703.3 ps | 6.37 | 496.8 ps | 4.50 | 564.0 ps | 5.11 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 584.7 ps | 5.30 | 1022.9 ps | 9.27 | 616.5 ps | 5.59 | 781.1 ps | 7.08 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 197.0 ps | 1.78 | 423.9 ps | 3.84 | 193.7 ps | 1.76 | 282.7 ps | 2.56 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 387.7 ps | 3.51 | 599.0 ps | 5.43 | 422.8 ps | 3.83 | 498.5 ps | 4.52 |
| min D-to-Q, falling CLK, Q rising: t_DQ | 576.1 ps | 5.22 | 1031.7 ps | 9.35 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: at t_DC (setup, eq. 20) | 158.8 ps | 1.44 | 382.4 ps | 3.46 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: t_CQ there | 417.4 ps | 3.78 | 649.3 ps | 5.88 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_DQ | 538.3 ps | 4.88 | 1038.0 ps | 9.40 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: at t_DC (setup, eq. 20) | 153.8 ps | 1.39 | 398.2 ps | 3.61 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_CQ there | 384.5 ps | 3.48 | 639.8 ps | 5.80 | - |  | - |  |
| worse-edge minimum D-to-Q (slower polarity) | 589.6 ps | 5.34 | 1049.1 ps | 9.50 | 693.6 ps | 6.28 | 852.7 ps | 7.73 |
| setup, symmetric clock: t_DC,r | 185.2 ps | 1.68 | 388.3 ps | 3.52 | - |  | - |  |
| setup, symmetric clock: t_DC,f | 180.9 ps | 1.64 | 383.3 ps | 3.47 | - |  | - |  |
| overhead per half cycle, symmetric clock (eq. 16) | 585.4 ps | 5.30 | 1044.6 ps | 9.46 | - |  | - |  |
| overhead per half cycle, optimum duty cycle (eq. 17) | 582.9 ps | 5.28 | 1043.5 ps | 9.45 | - |  | - |  |
| optimum duty cycle at the bench clock (eq. 12) | 49.5 % |  | 50.4 % |  | - |  | - |  |
| hold, rising CLK, Q rising (every later change) | -59.9 ps | -0.54 | 637.6 ps | 5.78 | -25.9 ps | -0.23 | -58.1 ps | -0.53 |
| hold, rising CLK, Q rising, first crossing | -59.9 ps | -0.54 | 637.6 ps | 5.78 | -25.9 ps | -0.23 | -58.1 ps | -0.53 |
| hold, rising CLK, Q falling (every later change) | -35.5 ps | -0.32 | -44.5 ps | -0.40 | -23.6 ps | -0.21 | 27.8 ps | 0.25 |
| hold, rising CLK, Q falling, first crossing | -35.5 ps | -0.32 | -44.5 ps | -0.40 | -23.6 ps | -0.21 | 27.8 ps | 0.25 |
| internal race immunity, rising CLK | 342.7 ps | 3.10 | -132.6 ps | -1.20 | 429.8 ps | 3.89 | 445.3 ps | 4.03 |
| hold, falling CLK, Q rising (every later change) | -25.9 ps | -0.24 | -24.5 ps | -0.22 | - |  | - |  |
| hold, falling CLK, Q rising, first crossing | -25.9 ps | -0.24 | -24.5 ps | -0.22 | - |  | - |  |
| hold, falling CLK, Q falling (every later change) | -74.2 ps | -0.67 | -95.6 ps | -0.87 | - |  | - |  |
| hold, falling CLK, Q falling, first crossing | -74.2 ps | -0.67 | -95.6 ps | -0.87 | - |  | - |  |
| internal race immunity, falling CLK | 372.7 ps | 3.38 | 587.4 ps | 5.32 | - |  | - |  |
| internal race immunity, worse edge | 342.7 ps | 3.10 | -132.6 ps | -1.20 | 429.8 ps | 3.89 | 445.3 ps | 4.03 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 91.9 ps | 0.83 | 225.2 ps | 2.04 | 185.7 ps | 1.68 | 294.1 ps | 2.66 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 66.4 ps | 0.60 | 159.0 ps | 1.44 | 150.5 ps | 1.36 | 204.3 ps | 1.85 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 268.1 ps | 2.43 | 484.2 ps | 4.39 | 180.6 ps | 1.64 | 269.1 ps | 2.44 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 160.0 ps | 1.45 | 327.4 ps | 2.97 | 144.3 ps | 1.31 | 213.1 ps | 1.93 |
| 10 % push-out setup, falling CLK, Q rising (comparison) | 177.7 ps | 1.61 | 431.4 ps | 3.91 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q rising (comparison) | 127.2 ps | 1.15 | 301.9 ps | 2.74 | - |  | - |  |
| 10 % push-out setup, falling CLK, Q falling (comparison) | 155.2 ps | 1.41 | 415.8 ps | 3.77 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q falling (comparison) | 102.4 ps | 0.93 | 284.5 ps | 2.58 | - |  | - |  |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 7.86 fF |  | 18.1 fF |  | 3.56 fF |  | 4.22 fF |  |
| C_D (charge per edge / vdd, mean of rise and fall) | 4.1 fF |  | 12.6 fF |  | 1.63 fF |  | 2.4 fF |  |
| energy per clock cycle, cell | 38.3 fJ |  | 63.6 fJ |  | 28.6 fJ |  | 36.7 fJ |  |
| energy per clock cycle, clk driver | 12.3 fJ |  | 24.4 fJ |  | 6.95 fJ |  | 7.76 fJ |  |
| energy per clock cycle, d driver | 2.26 fJ |  | 4.4 fJ |  | 0.566 fJ |  | 0.695 fJ |  |
| energy per clock cycle, total | 52.9 fJ |  | 92.4 fJ |  | 36.2 fJ |  | 45.1 fJ |  |
| energy per bit, cell | 19.2 fJ |  | 31.8 fJ |  | 28.6 fJ |  | 36.7 fJ |  |
| energy per bit, clk driver | 6.15 fJ |  | 12.2 fJ |  | 6.95 fJ |  | 7.76 fJ |  |
| energy per bit, d driver | 1.13 fJ |  | 2.2 fJ |  | 0.566 fJ |  | 0.695 fJ |  |
| energy per bit, total | 26.4 fJ |  | 46.2 fJ |  | 36.2 fJ |  | 45.1 fJ |  |

## Targets (UNMET.md lists the ones not met)

| corner | figure | ours | kit | target | met |
|---|---|---|---|---|---|
| tt | worse-edge minimum D-to-Q | 0.6578 ns | 0.5346 ns | <= 1 x kit (0.5346 ns) | no |
| ss | worse-edge minimum D-to-Q | 1.049 ns | 0.8527 ns | <= 1 x kit (0.8527 ns) | no |
| tt | energy per bit | 0.05842 pJ | 0.05696 pJ | <= 0.7 x kit (0.03987 pJ) | no |
| ss | energy per bit | 0.04622 pJ | 0.04511 pJ | <= 0.7 x kit (0.03158 pJ) | no |
| tt | clock-driver energy per bit | 0.01538 pJ | 0.009715 pJ | <= 0.5 x kit (0.004857 pJ) | no |
| ss | clock-driver energy per bit | 0.01222 pJ | 0.007763 pJ | <= 0.5 x kit (0.003882 pJ) | no |
| tt | C_CLK | 0.01868 pF | 0.004406 pF | <= 1 x kit (0.004406 pF) | no |
| ss | C_CLK | 0.01812 pF | 0.004216 pF | <= 1 x kit (0.004216 pF) | no |
| tt | internal race immunity | -0.1001 ns | - | >= 0.05 ns | no |
| ss | internal race immunity | -0.1326 ns | - | >= 0.05 ns | no |
| - | device region | 171 um2 | - | <= 60 um2 | no |

## Cost

| source | corner | sweep points | seconds | per point |
|---|---|---|---|---|
| schematic | tt | 1254 | 423 s | 334 ms |
| schematic | ss | 1273 | 438 s | 340 ms |
| extracted (Magic) | tt | 1346 | 484 s | 357 ms |
| extracted (Magic) | ss | 1417 | 544 s | 381 ms |
