# aeio_dfft_x1

Dual-edge flip-flop, clocked-CMOS latch-MUX with shared clock transistors (Nedovic & Oklobdzija Fig. 5b), 1.2 V core, x1.

Written by `make report`: the performance-based method of Nedovic and Oklobdzija (DETSE, TVLSI
2005, sec. II-B), ambiedgeio/characterise/detse.py, one ngspice session per corner, kit models with
pre_layout=1.  Bench: CLK and D from a 50 ps ideal ramp through a sg13g2_inv_1 pre-driver and a sg13g2_inv_1 driver,
Q loaded by 14 x sg13g2_inv_1; 500 Mb/s (dual-edge clock 250 MHz, single-edge 500 MHz); energy at 25 % data activity.
Times at the cell's pins, 50 % to 50 %; t_DC > 0: data before the clock.  FO4: sg13g2_inv_1 into
4 x sg13g2_inv_1 by the same flow: tt 47.8 ps, ss 73.9 ps.

![schematic, tt](timing_sch_tt.png)
![schematic, ss](timing_sch_ss.png)

## tt (1.2 V, 25 C)

| figure | aeio_dfft_x1 (schematic) | FO4 | sg13g2_dfrbp_1 (kit, schematic) | FO4 |
|---|---|---|---|---|
| min D-to-Q, rising CLK, Q rising: t_DQ | 330.4 ps | 6.91 | 437.7 ps | 9.15 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 35.9 ps | 0.75 | 115.0 ps | 2.40 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 294.5 ps | 6.16 | 322.7 ps | 6.75 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 344.5 ps | 7.20 | 385.5 ps | 8.06 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 81.9 ps | 1.71 | 118.2 ps | 2.47 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 262.5 ps | 5.49 | 267.3 ps | 5.59 |
| min D-to-Q, falling CLK, Q rising: t_DQ | 350.7 ps | 7.33 | - |  |
| min D-to-Q, falling CLK, Q rising: at t_DC (setup, eq. 20) | 54.4 ps | 1.14 | - |  |
| min D-to-Q, falling CLK, Q rising: t_CQ there | 296.3 ps | 6.19 | - |  |
| min D-to-Q, falling CLK, Q falling: t_DQ | 335.1 ps | 7.01 | - |  |
| min D-to-Q, falling CLK, Q falling: at t_DC (setup, eq. 20) | 55.5 ps | 1.16 | - |  |
| min D-to-Q, falling CLK, Q falling: t_CQ there | 279.6 ps | 5.85 | - |  |
| worse-edge minimum D-to-Q (slower polarity) | 354.6 ps | 7.41 | 437.7 ps | 9.15 |
| setup, symmetric clock: t_DC,r | 69.3 ps | 1.45 | - |  |
| setup, symmetric clock: t_DC,f | 68.1 ps | 1.42 | - |  |
| overhead per half cycle, symmetric clock (eq. 16) | 354.3 ps | 7.41 | - |  |
| overhead per half cycle, optimum duty cycle (eq. 17) | 352.6 ps | 7.37 | - |  |
| optimum duty cycle at the bench clock (eq. 12) | 49.6 % |  | - |  |
| hold, rising CLK, Q rising (every later change) | -14.5 ps | -0.30 | -18.8 ps | -0.39 |
| hold, rising CLK, Q rising, first crossing | -14.5 ps | -0.30 | -18.8 ps | -0.39 |
| hold, rising CLK, Q falling (every later change) | -14.5 ps | -0.30 | -38.1 ps | -0.80 |
| hold, rising CLK, Q falling, first crossing | -14.5 ps | -0.30 | -38.1 ps | -0.80 |
| internal race immunity, rising CLK | 242.7 ps | 5.07 | 275.7 ps | 5.76 |
| hold, falling CLK, Q rising (every later change) | -5.3 ps | -0.11 | - |  |
| hold, falling CLK, Q rising, first crossing | -5.3 ps | -0.11 | - |  |
| hold, falling CLK, Q falling (every later change) | -31.2 ps | -0.65 | - |  |
| hold, falling CLK, Q falling, first crossing | -31.2 ps | -0.65 | - |  |
| internal race immunity, falling CLK | 270.1 ps | 5.65 | - |  |
| internal race immunity, worse edge | 242.7 ps | 5.07 | 275.7 ps | 5.76 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 28.4 ps | 0.59 | 106.9 ps | 2.23 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 23.2 ps | 0.48 | 90.3 ps | 1.89 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 94.3 ps | 1.97 | 108.9 ps | 2.28 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 65.1 ps | 1.36 | 90.8 ps | 1.90 |
| 10 % push-out setup, falling CLK, Q rising (comparison) | 54.5 ps | 1.14 | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q rising (comparison) | 45.4 ps | 0.95 | - |  |
| 10 % push-out setup, falling CLK, Q falling (comparison) | 46.2 ps | 0.97 | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q falling (comparison) | 34.3 ps | 0.72 | - |  |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 1.94 fF |  | 3.75 fF |  |
| C_D | 1.16 fF |  | 1.72 fF |  |
| energy per clock cycle, cell | 28.1 fJ |  | 36.5 fJ |  |
| energy per clock cycle, clk driver | 6 fJ |  | 8.72 fJ |  |
| energy per clock cycle, d driver | 1.3 fJ |  | 0.696 fJ |  |
| energy per clock cycle, total | 35.4 fJ |  | 45.9 fJ |  |
| energy per bit, cell | 14.1 fJ |  | 36.5 fJ |  |
| energy per bit, clk driver | 3 fJ |  | 8.72 fJ |  |
| energy per bit, d driver | 0.649 fJ |  | 0.696 fJ |  |
| energy per bit, total | 17.7 fJ |  | 45.9 fJ |  |

## ss (1.08 V, 125 C)

| figure | aeio_dfft_x1 (schematic) | FO4 | sg13g2_dfrbp_1 (kit, schematic) | FO4 |
|---|---|---|---|---|
| min D-to-Q, rising CLK, Q rising: t_DQ | 556.5 ps | 7.53 | 693.6 ps | 9.38 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 69.9 ps | 0.94 | 196.7 ps | 2.66 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 486.7 ps | 6.58 | 496.9 ps | 6.72 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 562.4 ps | 7.60 | 616.5 ps | 8.34 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 150.1 ps | 2.03 | 193.7 ps | 2.62 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 412.3 ps | 5.57 | 422.8 ps | 5.72 |
| min D-to-Q, falling CLK, Q rising: t_DQ | 590.0 ps | 7.98 | - |  |
| min D-to-Q, falling CLK, Q rising: at t_DC (setup, eq. 20) | 102.3 ps | 1.38 | - |  |
| min D-to-Q, falling CLK, Q rising: t_CQ there | 487.7 ps | 6.60 | - |  |
| min D-to-Q, falling CLK, Q falling: t_DQ | 549.2 ps | 7.43 | - |  |
| min D-to-Q, falling CLK, Q falling: at t_DC (setup, eq. 20) | 96.8 ps | 1.31 | - |  |
| min D-to-Q, falling CLK, Q falling: t_CQ there | 452.4 ps | 6.12 | - |  |
| worse-edge minimum D-to-Q (slower polarity) | 597.1 ps | 8.07 | 693.6 ps | 9.38 |
| setup, symmetric clock: t_DC,r | 124.9 ps | 1.69 | - |  |
| setup, symmetric clock: t_DC,f | 125.1 ps | 1.69 | - |  |
| overhead per half cycle, symmetric clock (eq. 16) | 597.3 ps | 8.08 | - |  |
| overhead per half cycle, optimum duty cycle (eq. 17) | 593.5 ps | 8.03 | - |  |
| optimum duty cycle at the bench clock (eq. 12) | 49.5 % |  | - |  |
| hold, rising CLK, Q rising (every later change) | 55.8 ps | 0.75 | -25.5 ps | -0.34 |
| hold, rising CLK, Q rising, first crossing | 55.8 ps | 0.75 | -25.5 ps | -0.34 |
| hold, rising CLK, Q falling (every later change) | -15.8 ps | -0.21 | -23.8 ps | -0.32 |
| hold, rising CLK, Q falling, first crossing | -15.8 ps | -0.21 | -23.8 ps | -0.32 |
| internal race immunity, rising CLK | 308.6 ps | 4.17 | 429.9 ps | 5.81 |
| hold, falling CLK, Q rising (every later change) | -2.4 ps | -0.03 | - |  |
| hold, falling CLK, Q rising, first crossing | -2.4 ps | -0.03 | - |  |
| hold, falling CLK, Q falling (every later change) | -40.8 ps | -0.55 | - |  |
| hold, falling CLK, Q falling, first crossing | -40.8 ps | -0.55 | - |  |
| internal race immunity, falling CLK | 428.3 ps | 5.79 | - |  |
| internal race immunity, worse edge | 308.6 ps | 4.17 | 429.9 ps | 5.81 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 53.9 ps | 0.73 | 185.7 ps | 2.51 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 41.3 ps | 0.56 | 150.5 ps | 2.04 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 162.0 ps | 2.19 | 180.6 ps | 2.44 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 107.7 ps | 1.46 | 144.3 ps | 1.95 |
| 10 % push-out setup, falling CLK, Q rising (comparison) | 95.1 ps | 1.29 | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q rising (comparison) | 76.9 ps | 1.04 | - |  |
| 10 % push-out setup, falling CLK, Q falling (comparison) | 85.2 ps | 1.15 | - |  |
| glitch setup (Q 10 % of vdd), falling CLK, Q falling (comparison) | 59.1 ps | 0.80 | - |  |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 1.82 fF |  | 3.56 fF |  |
| C_D | 1.1 fF |  | 1.63 fF |  |
| energy per clock cycle, cell | 21.8 fJ |  | 28.6 fJ |  |
| energy per clock cycle, clk driver | 4.84 fJ |  | 6.95 fJ |  |
| energy per clock cycle, d driver | 1.06 fJ |  | 0.566 fJ |  |
| energy per clock cycle, total | 27.7 fJ |  | 36.2 fJ |  |
| energy per bit, cell | 10.9 fJ |  | 28.6 fJ |  |
| energy per bit, clk driver | 2.42 fJ |  | 6.95 fJ |  |
| energy per bit, d driver | 0.53 fJ |  | 0.566 fJ |  |
| energy per bit, total | 13.8 fJ |  | 36.2 fJ |  |

## Targets (UNMET.md lists the ones not met)

| corner | figure | ours | kit | target | met |
|---|---|---|---|---|---|
| tt | worse-edge minimum D-to-Q | 0.3546 ns | 0.4377 ns | <= 1 x kit (0.4377 ns) | yes |
| ss | worse-edge minimum D-to-Q | 0.5971 ns | 0.6936 ns | <= 1 x kit (0.6936 ns) | yes |
| tt | energy per bit | 0.01771 pJ | 0.04588 pJ | <= 0.7 x kit (0.03212 pJ) | yes |
| ss | energy per bit | 0.01384 pJ | 0.03616 pJ | <= 0.7 x kit (0.02531 pJ) | yes |
| tt | clock-driver energy per bit | 0.002998 pJ | 0.008716 pJ | <= 0.5 x kit (0.004358 pJ) | yes |
| ss | clock-driver energy per bit | 0.002419 pJ | 0.006954 pJ | <= 0.5 x kit (0.003477 pJ) | yes |
| tt | C_CLK | 0.00194 pF | 0.003748 pF | <= 1 x kit (0.003748 pF) | yes |
| ss | C_CLK | 0.00182 pF | 0.003557 pF | <= 1 x kit (0.003557 pF) | yes |
| tt | internal race immunity | 0.2427 ns | - | >= 0.05 ns | yes |
| ss | internal race immunity | 0.3086 ns | - | >= 0.05 ns | yes |

## Cost

| source | corner | sweep points | seconds | per point |
|---|---|---|---|---|
| schematic | tt | 891 | 89 s | 99 ms |
| schematic | ss | 895 | 95 s | 105 ms |
