# sg13g2_dfrbp_1

The kit's sg13g2_dfrbp_1, measured by our flow as the single-edge reference of aeio_dfft_x1: from the kit's SPICE netlist and extracted from the kit's GDS by our Magic flow.

Written by `make report`: the performance-based method of Nedovic and Oklobdzija, "Dual-Edge
Triggered Storage Elements and Clocking Strategy for Low-Power Systems" (IEEE Transactions on VLSI
Systems, 2005), section II-B "Timing Parameters and Metrics"; ambiedgeio/characterise/detse.py,
one ngspice session per corner, kit models with
pre_layout=1.  Bench: CLK and D from a 50 ps ideal ramp through a sg13g2_inv_1 pre-driver and a sg13g2_inv_1 driver,
Q loaded by 14 x sg13g2_inv_1; 500 Mb/s (dual-edge clock 250 MHz, single-edge 500 MHz); energy at 25 % data activity.
Times at the cell's pins, 50 % to 50 %; t_DC > 0: data before the clock.  FO4: sg13g2_inv_1 into
4 x sg13g2_inv_1 by the same flow: tt 47.8 ps, ss 73.9 ps.

![schematic, tt](timing_sch_tt.png)
![schematic, ss](timing_sch_ss.png)
![extracted (Magic), tt](timing_pex_tt.png)
![extracted (Magic), ss](timing_pex_ss.png)

## tt (1.2 V, 25 C)

| figure | sg13g2_dfrbp_1 (schematic) | FO4 | sg13g2_dfrbp_1 (extracted (Magic)) | FO4 |
|---|---|---|---|---|
| min D-to-Q, rising CLK, Q rising: t_DQ | 437.7 ps | 9.15 | 534.6 ps | 11.18 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 115.0 ps | 2.40 | 170.1 ps | 3.56 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 322.7 ps | 6.75 | 364.4 ps | 7.62 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 385.5 ps | 8.06 | 486.2 ps | 10.16 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 118.2 ps | 2.47 | 173.7 ps | 3.63 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 267.3 ps | 5.59 | 312.5 ps | 6.53 |
| worse-edge minimum D-to-Q (slower polarity) | 437.7 ps | 9.15 | 534.6 ps | 11.18 |
| setup (minimum D-to-Q, slower polarity) | 115.0 ps | 2.40 | 170.1 ps | 3.56 |
| overhead per cycle (D-to-Q) | 437.7 ps | 9.15 | 534.6 ps | 11.18 |
| hold, rising CLK, Q rising (every later change) | -18.0 ps | -0.38 | -43.7 ps | -0.91 |
| hold, rising CLK, Q rising, first crossing | -18.0 ps | -0.38 | -43.7 ps | -0.91 |
| hold, rising CLK, Q falling (every later change) | -38.2 ps | -0.80 | -19.2 ps | -0.40 |
| hold, rising CLK, Q falling, first crossing | -38.2 ps | -0.80 | -19.2 ps | -0.40 |
| internal race immunity, rising CLK | 274.9 ps | 5.75 | 316.2 ps | 6.61 |
| internal race immunity, worse edge | 274.9 ps | 5.75 | 316.2 ps | 6.61 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 106.9 ps | 2.23 | 172.2 ps | 3.60 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 90.3 ps | 1.89 | 132.1 ps | 2.76 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 108.9 ps | 2.28 | 163.8 ps | 3.42 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 90.8 ps | 1.90 | 133.8 ps | 2.80 |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 3.75 fF |  | 4.41 fF |  |
| C_D | 1.72 fF |  | 2.53 fF |  |
| energy per clock cycle, cell | 36.5 fJ |  | 46.4 fJ |  |
| energy per clock cycle, clk driver | 8.72 fJ |  | 9.71 fJ |  |
| energy per clock cycle, d driver | 0.696 fJ |  | 0.854 fJ |  |
| energy per clock cycle, total | 45.9 fJ |  | 57 fJ |  |
| energy per bit, cell | 36.5 fJ |  | 46.4 fJ |  |
| energy per bit, clk driver | 8.72 fJ |  | 9.71 fJ |  |
| energy per bit, d driver | 0.696 fJ |  | 0.854 fJ |  |
| energy per bit, total | 45.9 fJ |  | 57 fJ |  |

## ss (1.08 V, 125 C)

| figure | sg13g2_dfrbp_1 (schematic) | FO4 | sg13g2_dfrbp_1 (extracted (Magic)) | FO4 |
|---|---|---|---|---|
| min D-to-Q, rising CLK, Q rising: t_DQ | 693.6 ps | 9.38 | 852.8 ps | 11.53 |
| min D-to-Q, rising CLK, Q rising: at t_DC (setup, eq. 20) | 196.7 ps | 2.66 | 291.5 ps | 3.94 |
| min D-to-Q, rising CLK, Q rising: t_CQ there | 496.9 ps | 6.72 | 561.3 ps | 7.59 |
| min D-to-Q, rising CLK, Q falling: t_DQ | 616.5 ps | 8.34 | 781.1 ps | 10.56 |
| min D-to-Q, rising CLK, Q falling: at t_DC (setup, eq. 20) | 193.7 ps | 2.62 | 282.7 ps | 3.82 |
| min D-to-Q, rising CLK, Q falling: t_CQ there | 422.8 ps | 5.72 | 498.5 ps | 6.74 |
| worse-edge minimum D-to-Q (slower polarity) | 693.6 ps | 9.38 | 852.8 ps | 11.53 |
| setup (minimum D-to-Q, slower polarity) | 196.7 ps | 2.66 | 291.5 ps | 3.94 |
| overhead per cycle (D-to-Q) | 693.6 ps | 9.38 | 852.8 ps | 11.53 |
| hold, rising CLK, Q rising (every later change) | -25.9 ps | -0.35 | -56.6 ps | -0.77 |
| hold, rising CLK, Q rising, first crossing | -25.9 ps | -0.35 | -56.6 ps | -0.77 |
| hold, rising CLK, Q falling (every later change) | -23.6 ps | -0.32 | 35.3 ps | 0.48 |
| hold, rising CLK, Q falling, first crossing | -23.6 ps | -0.32 | 35.3 ps | 0.48 |
| internal race immunity, rising CLK | 429.8 ps | 5.81 | 437.8 ps | 5.92 |
| internal race immunity, worse edge | 429.8 ps | 5.81 | 437.8 ps | 5.92 |
| 10 % push-out setup, rising CLK, Q rising (comparison) | 185.7 ps | 2.51 | 294.1 ps | 3.98 |
| glitch setup (Q 10 % of vdd), rising CLK, Q rising (comparison) | 150.5 ps | 2.04 | 204.3 ps | 2.76 |
| 10 % push-out setup, rising CLK, Q falling (comparison) | 180.6 ps | 2.44 | 269.1 ps | 3.64 |
| glitch setup (Q 10 % of vdd), rising CLK, Q falling (comparison) | 144.3 ps | 1.95 | 213.1 ps | 2.88 |
| C_CLK (charge per edge / vdd, mean of rise and fall) | 3.56 fF |  | 4.22 fF |  |
| C_D | 1.63 fF |  | 2.4 fF |  |
| energy per clock cycle, cell | 28.6 fJ |  | 36.7 fJ |  |
| energy per clock cycle, clk driver | 6.95 fJ |  | 7.76 fJ |  |
| energy per clock cycle, d driver | 0.566 fJ |  | 0.695 fJ |  |
| energy per clock cycle, total | 36.2 fJ |  | 45.1 fJ |  |
| energy per bit, cell | 28.6 fJ |  | 36.7 fJ |  |
| energy per bit, clk driver | 6.95 fJ |  | 7.76 fJ |  |
| energy per bit, d driver | 0.566 fJ |  | 0.695 fJ |  |
| energy per bit, total | 36.2 fJ |  | 45.1 fJ |  |

## Cost

| source | corner | sweep points | seconds | per point |
|---|---|---|---|---|
| schematic | tt | 614 | 92 s | 148 ms |
| schematic | ss | 619 | 92 s | 146 ms |
| extracted (Magic) | tt | 616 | 97 s | 155 ms |
| extracted (Magic) | ss | 621 | 96 s | 152 ms |
