# aeio_dfft_x1

Dual-edge flip-flop, clocked-CMOS latch-MUX with shared clock transistors (Nedovic & Oklobdzija Fig. 5b), 1.2 V core, x1.

Written by `make report`: the performance-based method of Nedovic and Oklobdzija, "Dual-Edge
Triggered Storage Elements and Clocking Strategy for Low-Power Systems" (IEEE Transactions on VLSI
Systems, 2005), section II-B "Timing Parameters and Metrics"; ambiedgeio/characterise/detse.py,
one ngspice session per corner, kit models with
pre_layout=1.  Bench: CLK and D from a 50 ps ideal ramp through a sg13g2_inv_1 pre-driver and a sg13g2_inv_1 driver,
Q loaded by 14 x sg13g2_inv_1; 500 Mb/s (dual-edge clock 250 MHz, single-edge 500 MHz); energy at 25 % data activity.
Times at the cell's pins, 50 % to 50 %; t_DC > 0: data before the clock.  FO4: sg13g2_inv_1 into
4 x sg13g2_inv_1 by the same flow: tt 47.8 ps, ss 73.9 ps.

## Sign-off

- DRC (main + extra + antenna, no density): DRC clean (893 rule categories checked, 12.7 s)
- LVS (kit run_lvs.py against the CDL): LVS match (3.6 s)
- extraction (Magic): 32 transistor fingers, 0.3 s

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
| min D-to-Q, rising CLK, Q rising: t_DQ | 337.6 ps | 7.06 | 590.3 ps | 12.34 | 437.7 ps | 9.15 | 534.6 ps | 11.18 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 61.9 ps | 1.29 | 143.6 ps | 3.00 | 115.0 ps | 2.40 | 170.1 ps | 3.56 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 275.7 ps | 5.76 | 446.6 ps | 9.34 | 322.7 ps | 6.75 | 364.4 ps | 7.62 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 372.1 ps | 7.78 | 641.3 ps | 13.41 | 385.5 ps | 8.06 | 486.2 ps | 10.16 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 125.2 ps | 2.62 | 264.9 ps | 5.54 | 118.2 ps | 2.47 | 173.7 ps | 3.63 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 246.9 ps | 5.16 | 376.4 ps | 7.87 | 267.3 ps | 5.59 | 312.5 ps | 6.53 |
| min D-to-Q, falling CLK, Q rising: t_DQ | 364.6 ps | 7.62 | 639.6 ps | 13.37 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: at t_DC (setup, eq. 20) | 96.3 ps | 2.01 | 230.9 ps | 4.83 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: t_CQ there | 268.2 ps | 5.61 | 408.7 ps | 8.54 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_DQ | 341.9 ps | 7.15 | 649.9 ps | 13.59 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: at t_DC (setup, eq. 20) | 96.8 ps | 2.02 | 248.6 ps | 5.20 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_CQ there | 245.2 ps | 5.13 | 401.3 ps | 8.39 | - |  | - |  |
| worse-edge minimum D-to-Q (slower polarity) | 380.4 ps | 7.95 | 665.2 ps | 13.91 | 437.7 ps | 9.15 | 534.6 ps | 11.18 |
| setup, symmetric clock: t_DC,r | 112.0 ps | 2.34 | 249.2 ps | 5.21 | - |  | - |  |
| setup, symmetric clock: t_DC,f | 104.1 ps | 2.18 | 241.8 ps | 5.05 | - |  | - |  |
| overhead per half cycle, symmetric clock (eq. 16) | 373.8 ps | 7.81 | 658.1 ps | 13.76 | - |  | - |  |
| overhead per half cycle, optimum duty cycle (eq. 17) | 372.5 ps | 7.79 | 657.6 ps | 13.75 | - |  | - |  |
| optimum duty cycle at the bench clock (eq. 12) | 49.6 % |  | 50.2 % |  | - |  | - |  |
| hold, rising CLK, Q rising (every later change) | -41.2 ps | -0.86 | 394.3 ps | 8.24 | -18.0 ps | -0.38 | -43.7 ps | -0.91 |
| hold, rising CLK, Q rising, first crossing | -41.2 ps | -0.86 | 394.3 ps | 8.24 | -18.0 ps | -0.38 | -43.7 ps | -0.91 |
| hold, rising CLK, Q falling (every later change) | -28.0 ps | -0.59 | -46.3 ps | -0.97 | -38.2 ps | -0.80 | -19.2 ps | -0.40 |
| hold, rising CLK, Q falling, first crossing | -28.0 ps | -0.59 | -46.3 ps | -0.97 | -38.2 ps | -0.80 | -19.2 ps | -0.40 |
| internal race immunity, rising CLK | 221.8 ps | 4.64 | -99.4 ps | -2.08 | 274.9 ps | 5.75 | 316.2 ps | 6.61 |
| hold, falling CLK, Q rising (every later change) | -24.4 ps | -0.51 | -35.3 ps | -0.74 | - |  | - |  |
| hold, falling CLK, Q rising, first crossing | -24.4 ps | -0.51 | -35.3 ps | -0.74 | - |  | - |  |
| hold, falling CLK, Q falling (every later change) | -58.8 ps | -1.23 | -128.6 ps | -2.69 | - |  | - |  |
| hold, falling CLK, Q falling, first crossing | -58.8 ps | -1.23 | -128.6 ps | -2.69 | - |  | - |  |
| internal race immunity, falling CLK | 243.7 ps | 5.09 | 382.0 ps | 7.99 | - |  | - |  |
| internal race immunity, worse edge | 221.8 ps | 4.64 | -99.4 ps | -2.08 | 274.9 ps | 5.75 | 316.2 ps | 6.61 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 54.1 ps | 1.13 | 132.0 ps | 2.76 | 106.9 ps | 2.23 | 172.2 ps | 3.60 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 39.2 ps | 0.82 | 96.1 ps | 2.01 | 90.3 ps | 1.89 | 132.1 ps | 2.76 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 176.3 ps | 3.69 | 351.3 ps | 7.34 | 108.9 ps | 2.28 | 163.8 ps | 3.42 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 101.9 ps | 2.13 | 219.9 ps | 4.60 | 90.8 ps | 1.90 | 133.8 ps | 2.80 |
| 10 % push-out setup, falling CLK, Q rising (comparison) | 108.5 ps | 2.27 | 283.1 ps | 5.92 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q rising (comparison) | 77.9 ps | 1.63 | 180.9 ps | 3.78 | - |  | - |  |
| 10 % push-out setup, falling CLK, Q falling (comparison) | 99.4 ps | 2.08 | 270.7 ps | 5.66 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q falling (comparison) | 65.3 ps | 1.37 | 176.9 ps | 3.70 | - |  | - |  |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 8.33 fF |  | 18.7 fF |  | 3.75 fF |  | 4.41 fF |  |
| C_D | 4.31 fF |  | 12.9 fF |  | 1.72 fF |  | 2.53 fF |  |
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
| min D-to-Q, rising CLK, Q rising: t_DQ | 533.5 ps | 7.21 | 948.3 ps | 12.82 | 693.6 ps | 9.38 | 852.8 ps | 11.53 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 105.9 ps | 1.43 | 245.0 ps | 3.31 | 196.7 ps | 2.66 | 291.5 ps | 3.94 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 427.6 ps | 5.78 | 703.3 ps | 9.51 | 496.9 ps | 6.72 | 561.3 ps | 7.59 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 584.7 ps | 7.91 | 1022.9 ps | 13.83 | 616.5 ps | 8.34 | 781.1 ps | 10.56 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 197.0 ps | 2.66 | 423.9 ps | 5.73 | 193.7 ps | 2.62 | 282.7 ps | 3.82 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 387.7 ps | 5.24 | 599.0 ps | 8.10 | 422.8 ps | 5.72 | 498.5 ps | 6.74 |
| min D-to-Q, falling CLK, Q rising: t_DQ | 576.2 ps | 7.79 | 1031.7 ps | 13.95 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: at t_DC (setup, eq. 20) | 157.5 ps | 2.13 | 382.4 ps | 5.17 | - |  | - |  |
| min D-to-Q, falling CLK, Q rising: t_CQ there | 418.7 ps | 5.66 | 649.3 ps | 8.78 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_DQ | 538.3 ps | 7.28 | 1038.0 ps | 14.04 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: at t_DC (setup, eq. 20) | 153.8 ps | 2.08 | 398.2 ps | 5.39 | - |  | - |  |
| min D-to-Q, falling CLK, Q falling: t_CQ there | 384.5 ps | 5.20 | 639.8 ps | 8.65 | - |  | - |  |
| worse-edge minimum D-to-Q (slower polarity) | 596.7 ps | 8.07 | 1059.7 ps | 14.33 | 693.6 ps | 9.38 | 852.8 ps | 11.53 |
| setup, symmetric clock: t_DC,r | 190.2 ps | 2.57 | 398.8 ps | 5.39 | - |  | - |  |
| setup, symmetric clock: t_DC,f | 181.9 ps | 2.46 | 388.3 ps | 5.25 | - |  | - |  |
| overhead per half cycle, symmetric clock (eq. 16) | 589.7 ps | 7.97 | 1049.3 ps | 14.19 | - |  | - |  |
| overhead per half cycle, optimum duty cycle (eq. 17) | 586.4 ps | 7.93 | 1048.8 ps | 14.18 | - |  | - |  |
| optimum duty cycle at the bench clock (eq. 12) | 49.4 % |  | 50.3 % |  | - |  | - |  |
| hold, rising CLK, Q rising (every later change) | -59.7 ps | -0.81 | 637.2 ps | 8.62 | -25.9 ps | -0.35 | -56.6 ps | -0.77 |
| hold, rising CLK, Q rising, first crossing | -59.7 ps | -0.81 | 637.2 ps | 8.62 | -25.9 ps | -0.35 | -56.6 ps | -0.77 |
| hold, rising CLK, Q falling (every later change) | -32.8 ps | -0.44 | -33.8 ps | -0.46 | -23.6 ps | -0.32 | 35.3 ps | 0.48 |
| hold, rising CLK, Q falling, first crossing | -32.8 ps | -0.44 | -33.8 ps | -0.46 | -23.6 ps | -0.32 | 35.3 ps | 0.48 |
| internal race immunity, rising CLK | 339.9 ps | 4.60 | -132.3 ps | -1.79 | 429.8 ps | 5.81 | 437.8 ps | 5.92 |
| hold, falling CLK, Q rising (every later change) | -25.9 ps | -0.35 | -20.4 ps | -0.28 | - |  | - |  |
| hold, falling CLK, Q rising, first crossing | -25.9 ps | -0.35 | -20.4 ps | -0.28 | - |  | - |  |
| hold, falling CLK, Q falling (every later change) | -74.2 ps | -1.00 | -91.3 ps | -1.24 | - |  | - |  |
| hold, falling CLK, Q falling, first crossing | -74.2 ps | -1.00 | -91.3 ps | -1.24 | - |  | - |  |
| internal race immunity, falling CLK | 372.7 ps | 5.04 | 583.3 ps | 7.89 | - |  | - |  |
| internal race immunity, worse edge | 339.9 ps | 4.60 | -132.3 ps | -1.79 | 429.8 ps | 5.81 | 437.8 ps | 5.92 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 91.9 ps | 1.24 | 225.2 ps | 3.05 | 185.7 ps | 2.51 | 294.1 ps | 3.98 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 66.4 ps | 0.90 | 159.0 ps | 2.15 | 150.5 ps | 2.04 | 204.3 ps | 2.76 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 268.1 ps | 3.63 | 484.2 ps | 6.55 | 180.6 ps | 2.44 | 269.1 ps | 3.64 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 160.0 ps | 2.16 | 327.4 ps | 4.43 | 144.3 ps | 1.95 | 213.1 ps | 2.88 |
| 10 % push-out setup, falling CLK, Q rising (comparison) | 177.7 ps | 2.40 | 431.4 ps | 5.83 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q rising (comparison) | 127.2 ps | 1.72 | 301.9 ps | 4.08 | - |  | - |  |
| 10 % push-out setup, falling CLK, Q falling (comparison) | 155.2 ps | 2.10 | 415.8 ps | 5.62 | - |  | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q falling (comparison) | 102.4 ps | 1.38 | 284.5 ps | 3.85 | - |  | - |  |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 7.86 fF |  | 18.1 fF |  | 3.56 fF |  | 4.22 fF |  |
| C_D | 4.1 fF |  | 12.6 fF |  | 1.63 fF |  | 2.4 fF |  |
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
| tt | worse-edge minimum D-to-Q | 0.6652 ns | 0.5346 ns | <= 1 x kit (0.5346 ns) | no |
| ss | worse-edge minimum D-to-Q | 1.06 ns | 0.8528 ns | <= 1 x kit (0.8528 ns) | no |
| tt | energy per bit | 0.05842 pJ | 0.05696 pJ | <= 0.7 x kit (0.03987 pJ) | no |
| ss | energy per bit | 0.04622 pJ | 0.04511 pJ | <= 0.7 x kit (0.03158 pJ) | no |
| tt | clock-driver energy per bit | 0.01538 pJ | 0.009715 pJ | <= 0.5 x kit (0.004857 pJ) | no |
| ss | clock-driver energy per bit | 0.01222 pJ | 0.007763 pJ | <= 0.5 x kit (0.003882 pJ) | no |
| tt | C_CLK | 0.01868 pF | 0.004406 pF | <= 1 x kit (0.004406 pF) | no |
| ss | C_CLK | 0.01812 pF | 0.004216 pF | <= 1 x kit (0.004216 pF) | no |
| tt | internal race immunity | -0.09935 ns | - | >= 0.05 ns | no |
| ss | internal race immunity | -0.1323 ns | - | >= 0.05 ns | no |
| - | device region | 171 um2 | - | <= 60 um2 | no |

## Cost

| source | corner | sweep points | seconds | per point |
|---|---|---|---|---|
| schematic | tt | 1231 | 143 s | 114 ms |
| schematic | ss | 1252 | 150 s | 118 ms |
| extracted (Magic) | tt | 1319 | 184 s | 138 ms |
| extracted (Magic) | ss | 1392 | 206 s | 146 ms |
