# aeio_dfft_x1: size search

Written by `search.py` (its docstring says how). Figure of merit of Nedovic and Oklobdzija: worse-edge minimum D-to-Q x energy per bit at 25 % data activity, the paper's bench, tt, schematic.  Groups of devices move together by the factor shown.

Start: the sizes of an earlier search (5 rounds of x1.3 moves from hand sizes, which took the mux data devices down to the minimum width: FOM 8430 -> 7330 ps x fJ).

| round | move | worse-edge min D-to-Q (ps) | energy per bit (fJ) | FOM (ps x fJ) | taken |
|---|---|---|---|---|---|
| 0 | start | 356.9 | 20.53 | 7328.847 | yes |
| 1 | r1: clock inverter x1.3 | 357.4 | 21.07 | 7532.214 |  |
| 1 | r1: clock inverter x0.769231 | 359.4 | 20.12 | 7231.487 | yes |
| 1 | r1: shared clock pairs x1.3 | 358.2 | 21.20 | 7594.755 |  |
| 1 | r1: shared clock pairs x0.769231 | 366.0 | 19.99 | 7315.276 |  |
| 1 | r1: forward clock pairs x1.3 | 355.1 | 20.90 | 7419.805 |  |
| 1 | r1: forward clock pairs x0.769231 | 365.7 | 20.24 | 7399.850 |  |
| 1 | r1: forward data x1.3 | 360.4 | 20.70 | 7459.208 |  |
| 1 | r1: forward data x0.769231 | 359.2 | 20.40 | 7327.769 |  |
| 1 | r1: latch inverters x1.3 | 366.8 | 20.67 | 7582.868 |  |
| 1 | r1: latch inverters x0.769231 | 354.4 | 20.48 | 7258.231 |  |
| 1 | r1: mux data x1.3 | 375.4 | 20.64 | 7746.956 |  |
| 1 | r1: buffer 1 x1.3 | 360.2 | 20.66 | 7440.545 |  |
| 1 | r1: buffer 1 x0.769231 | 358.6 | 20.44 | 7327.435 |  |
| 1 | r1: buffer 2 x1.3 | 351.2 | 20.97 | 7364.307 |  |
| 1 | r1: buffer 2 x0.769231 | 372.5 | 20.19 | 7519.511 |  |
| 2 | r2: clock inverter x1.3 | 356.9 | 20.53 | 7328.847 |  |
| 2 | r2: clock inverter x0.769231 | 363.3 | 19.80 | 7192.612 |  |
| 2 | r2: shared clock pairs x1.3 | 359.9 | 20.79 | 7482.649 |  |
| 2 | r2: shared clock pairs x0.769231 | 362.2 | 19.58 | 7090.709 | yes |
| 2 | r2: forward clock pairs x1.3 | 356.3 | 20.48 | 7298.208 |  |
| 2 | r2: forward clock pairs x0.769231 | 366.9 | 19.83 | 7274.053 |  |
| 2 | r2: forward data x1.3 | 363.1 | 20.29 | 7367.027 |  |
| 2 | r2: forward data x0.769231 | 361.4 | 19.99 | 7223.572 |  |
| 2 | r2: latch inverters x1.3 | 368.5 | 20.26 | 7465.517 |  |
| 2 | r2: latch inverters x0.769231 | 357.1 | 20.07 | 7167.014 |  |
| 2 | r2: mux data x1.3 | 378.6 | 20.22 | 7657.516 |  |
| 2 | r2: buffer 1 x1.3 | 363.1 | 20.25 | 7351.370 |  |
| 2 | r2: buffer 1 x0.769231 | 359.1 | 20.02 | 7190.940 |  |
| 2 | r2: buffer 2 x1.3 | 352.9 | 20.56 | 7254.297 |  |
| 2 | r2: buffer 2 x0.769231 | 375.4 | 19.77 | 7422.761 |  |
| 3 | r3: clock inverter x1.3 | 366.0 | 19.99 | 7315.276 |  |
| 3 | r3: clock inverter x0.769231 | 367.1 | 19.26 | 7068.389 |  |
| 3 | r3: shared clock pairs x1.3 | 359.6 | 20.10 | 7227.334 |  |
| 3 | r3: shared clock pairs x0.769231 | 367.1 | 19.16 | 7033.798 |  |
| 3 | r3: forward clock pairs x1.3 | 359.7 | 19.94 | 7174.034 |  |
| 3 | r3: forward clock pairs x0.769231 | 368.7 | 19.28 | 7109.023 |  |
| 3 | r3: forward data x1.3 | 366.0 | 19.74 | 7224.595 |  |
| 3 | r3: forward data x0.769231 | 360.8 | 19.44 | 7015.942 | yes |
| 3 | r3: latch inverters x1.3 | 372.2 | 19.71 | 7338.059 |  |
| 3 | r3: latch inverters x0.769231 | 359.9 | 19.52 | 7026.925 |  |
| 3 | r3: mux data x1.3 | 382.8 | 19.68 | 7532.696 |  |
| 3 | r3: buffer 1 x1.3 | 367.0 | 19.70 | 7230.440 |  |
| 3 | r3: buffer 1 x0.769231 | 362.9 | 19.48 | 7068.853 |  |
| 3 | r3: buffer 2 x1.3 | 357.7 | 20.01 | 7157.723 |  |
| 3 | r3: buffer 2 x0.769231 | 378.1 | 19.23 | 7270.987 |  |
| 4 | r4: clock inverter x1.3 | 359.7 | 19.85 | 7141.778 |  |
| 4 | r4: clock inverter x0.769231 | 361.2 | 19.12 | 6906.441 | yes |
| 4 | r4: shared clock pairs x1.3 | 361.7 | 19.96 | 7220.667 |  |
| 4 | r4: shared clock pairs x0.769231 | 367.1 | 19.03 | 6985.304 |  |
| 4 | r4: forward clock pairs x1.3 | 357.5 | 19.81 | 7082.307 |  |
| 4 | r4: forward clock pairs x0.769231 | 368.6 | 19.14 | 7056.801 |  |
| 4 | r4: forward data x1.3 | 362.2 | 19.58 | 7090.709 |  |
| 4 | r4: forward data x0.769231 | 364.9 | 19.39 | 7074.873 |  |
| 4 | r4: latch inverters x1.3 | 371.5 | 19.58 | 7274.363 |  |
| 4 | r4: latch inverters x0.769231 | 358.9 | 19.39 | 6959.634 |  |
| 4 | r4: mux data x1.3 | 379.7 | 19.55 | 7421.460 |  |
| 4 | r4: buffer 1 x1.3 | 364.7 | 19.57 | 7135.827 |  |
| 4 | r4: buffer 1 x0.769231 | 360.0 | 19.35 | 6965.226 |  |
| 4 | r4: buffer 2 x1.3 | 354.7 | 19.88 | 7050.971 |  |
| 4 | r4: buffer 2 x0.769231 | 375.8 | 19.10 | 7176.238 |  |
| 5 | r5: clock inverter x1.3 | 360.8 | 19.44 | 7015.942 |  |
| 5 | r5: clock inverter x0.769231 | 362.0 | 18.90 | 6841.080 |  |
| 5 | r5: shared clock pairs x1.3 | 361.0 | 19.64 | 7090.232 |  |
| 5 | r5: shared clock pairs x0.769231 | 366.8 | 18.71 | 6862.070 |  |
| 5 | r5: forward clock pairs x1.3 | 356.3 | 19.49 | 6945.168 |  |
| 5 | r5: forward clock pairs x0.769231 | 368.5 | 18.83 | 6936.868 |  |
| 5 | r5: forward data x1.3 | 367.1 | 19.26 | 7068.389 |  |
| 5 | r5: forward data x0.769231 | 365.0 | 19.07 | 6960.929 |  |
| 5 | r5: latch inverters x1.3 | 371.2 | 19.26 | 7149.869 |  |
| 5 | r5: latch inverters x0.769231 | 357.2 | 19.07 | 6811.705 | yes |
| 5 | r5: mux data x1.3 | 379.5 | 19.23 | 7296.866 |  |
| 5 | r5: buffer 1 x1.3 | 364.6 | 19.25 | 7017.477 |  |
| 5 | r5: buffer 1 x0.769231 | 359.3 | 19.03 | 6835.793 |  |
| 5 | r5: buffer 2 x1.3 | 354.6 | 19.56 | 6935.659 |  |
| 5 | r5: buffer 2 x0.769231 | 375.7 | 18.78 | 7054.220 |  |
| 6 | r6: clock inverter x1.3 | 358.9 | 19.39 | 6959.634 |  |
| 6 | r6: clock inverter x0.769231 | 359.1 | 18.84 | 6767.130 |  |
| 6 | r6: shared clock pairs x1.3 | 357.1 | 19.59 | 6993.645 |  |
| 6 | r6: shared clock pairs x0.769231 | 363.4 | 18.66 | 6780.462 |  |
| 6 | r6: forward clock pairs x1.3 | 353.6 | 19.44 | 6873.750 |  |
| 6 | r6: forward clock pairs x0.769231 | 368.6 | 18.77 | 6919.845 |  |
| 6 | r6: forward data x1.3 | 363.1 | 19.20 | 6972.034 |  |
| 6 | r6: forward data x0.769231 | 358.6 | 19.02 | 6818.971 |  |
| 6 | r6: latch inverters x1.3 | 373.1 | 19.19 | 7159.613 |  |
| 6 | r6: latch inverters x0.769231 | 358.2 | 19.05 | 6821.988 |  |
| 6 | r6: mux data x1.3 | 376.5 | 19.17 | 7219.277 |  |
| 6 | r6: buffer 1 x1.3 | 362.2 | 19.19 | 6951.501 |  |
| 6 | r6: buffer 1 x0.769231 | 356.6 | 18.97 | 6766.180 | yes |
| 6 | r6: buffer 2 x1.3 | 352.3 | 19.50 | 6872.293 |  |
| 6 | r6: buffer 2 x0.769231 | 373.1 | 18.72 | 6985.662 |  |
| 7 | r7: clock inverter x1.3 | 356.6 | 19.29 | 6880.922 |  |
| 7 | r7: clock inverter x0.769231 | 356.8 | 18.75 | 6688.636 |  |
| 7 | r7: shared clock pairs x1.3 | 359.7 | 19.49 | 7011.226 |  |
| 7 | r7: shared clock pairs x0.769231 | 360.0 | 18.56 | 6682.614 | yes |
| 7 | r7: forward clock pairs x1.3 | 351.9 | 19.34 | 6805.639 |  |
| 7 | r7: forward clock pairs x0.769231 | 366.4 | 18.68 | 6843.022 |  |
| 7 | r7: forward data x1.3 | 360.8 | 19.11 | 6894.611 |  |
| 7 | r7: forward data x0.769231 | 362.5 | 18.92 | 6858.104 |  |
| 7 | r7: latch inverters x1.3 | 373.7 | 19.09 | 7135.396 |  |
| 7 | r7: latch inverters x0.769231 | 356.0 | 18.95 | 6746.338 |  |
| 7 | r7: mux data x1.3 | 374.7 | 19.08 | 7147.592 |  |
| 7 | r7: buffer 1 x1.3 | 357.2 | 19.07 | 6811.705 |  |
| 7 | r7: buffer 1 x0.769231 | 357.2 | 18.90 | 6750.710 |  |
| 7 | r7: buffer 2 x1.3 | 355.1 | 19.40 | 6890.456 |  |
| 7 | r7: buffer 2 x0.769231 | 370.2 | 18.63 | 6897.880 |  |
| 8 | r8: clock inverter x1.3 | 361.5 | 18.88 | 6824.784 |  |
| 8 | r8: clock inverter x0.769231 | 359.8 | 18.34 | 6597.273 | yes |
| 8 | r8: shared clock pairs x1.3 | 356.6 | 18.97 | 6766.180 |  |
| 8 | r8: shared clock pairs x0.769231 | 364.8 | 18.23 | 6648.441 |  |
| 8 | r8: forward clock pairs x1.3 | 355.7 | 18.93 | 6733.086 |  |
| 8 | r8: forward clock pairs x0.769231 | 368.2 | 18.26 | 6723.918 |  |
| 8 | r8: forward data x1.3 | 364.2 | 18.69 | 6808.210 |  |
| 8 | r8: forward data x0.769231 | 360.7 | 18.51 | 6675.688 |  |
| 8 | r8: latch inverters x1.3 | 372.1 | 18.68 | 6951.696 |  |
| 8 | r8: latch inverters x0.769231 | 359.9 | 18.54 | 6672.349 |  |
| 8 | r8: mux data x1.3 | 382.6 | 18.67 | 7141.422 |  |
| 8 | r8: buffer 1 x1.3 | 363.4 | 18.66 | 6780.462 |  |
| 8 | r8: buffer 1 x0.769231 | 358.6 | 18.48 | 6627.801 |  |
| 8 | r8: buffer 2 x1.3 | 355.8 | 18.99 | 6756.935 |  |
| 8 | r8: buffer 2 x0.769231 | 374.2 | 18.22 | 6816.877 |  |
| 9 | r9: clock inverter x1.3 | 359.8 | 18.62 | 6699.157 |  |
| 9 | r9: clock inverter x0.769231 | 359.5 | 18.22 | 6549.329 |  |
| 9 | r9: shared clock pairs x1.3 | 356.8 | 18.75 | 6688.636 |  |
| 9 | r9: shared clock pairs x0.769231 | 362.8 | 18.00 | 6530.684 |  |
| 9 | r9: forward clock pairs x1.3 | 357.1 | 18.70 | 6679.182 |  |
| 9 | r9: forward clock pairs x0.769231 | 366.4 | 18.04 | 6609.009 |  |
| 9 | r9: forward data x1.3 | 366.4 | 18.47 | 6766.803 |  |
| 9 | r9: forward data x0.769231 | 357.9 | 18.28 | 6542.949 |  |
| 9 | r9: latch inverters x1.3 | 369.8 | 18.46 | 6824.282 |  |
| 9 | r9: latch inverters x0.769231 | 358.6 | 18.31 | 6567.782 |  |
| 9 | r9: mux data x1.3 | 381.1 | 18.44 | 7027.190 |  |
| 9 | r9: buffer 1 x1.3 | 362.7 | 18.43 | 6685.039 |  |
| 9 | r9: buffer 1 x0.769231 | 357.0 | 18.26 | 6519.479 | yes |
| 9 | r9: buffer 2 x1.3 | 355.3 | 18.77 | 6667.189 |  |
| 9 | r9: buffer 2 x0.769231 | 373.5 | 17.99 | 6720.411 |  |
| 10 | r10: clock inverter x1.3 | 358.3 | 18.54 | 6643.372 |  |
| 10 | r10: clock inverter x0.769231 | 356.2 | 18.14 | 6462.928 |  |
| 10 | r10: shared clock pairs x1.3 | 354.3 | 18.67 | 6615.386 |  |
| 10 | r10: shared clock pairs x0.769231 | 358.2 | 17.93 | 6420.543 | yes |
| 10 | r10: forward clock pairs x1.3 | 351.2 | 18.63 | 6543.299 |  |
| 10 | r10: forward clock pairs x0.769231 | 362.3 | 17.96 | 6506.500 |  |
| 10 | r10: forward data x1.3 | 360.0 | 18.39 | 6621.986 |  |
| 10 | r10: forward data x0.769231 | 357.9 | 18.21 | 6516.677 |  |
| 10 | r10: latch inverters x1.3 | 365.8 | 18.38 | 6723.968 |  |
| 10 | r10: latch inverters x0.769231 | 354.1 | 18.24 | 6457.510 |  |
| 10 | r10: mux data x1.3 | 374.6 | 18.36 | 6878.557 |  |
| 10 | r10: buffer 1 x1.3 | 359.8 | 18.34 | 6597.273 |  |
| 10 | r10: buffer 1 x0.769231 | 364.2 | 18.21 | 6630.330 |  |
| 10 | r10: buffer 2 x1.3 | 359.2 | 18.69 | 6712.266 |  |
| 10 | r10: buffer 2 x0.769231 | 366.3 | 17.92 | 6564.312 |  |
| 11 | r11: clock inverter x1.3 | 359.6 | 18.21 | 6547.032 |  |
| 11 | r11: clock inverter x0.769231 | 357.4 | 17.81 | 6365.213 |  |
| 11 | r11: shared clock pairs x1.3 | 357.0 | 18.26 | 6519.479 |  |
| 11 | r11: shared clock pairs x0.769231 | 357.6 | 17.76 | 6353.094 | yes |
| 11 | r11: forward clock pairs x1.3 | 352.5 | 18.30 | 6450.336 |  |
| 11 | r11: forward clock pairs x0.769231 | 365.9 | 17.63 | 6448.989 |  |
| 11 | r11: forward data x1.3 | 361.1 | 18.06 | 6520.442 |  |
| 11 | r11: forward data x0.769231 | 359.9 | 17.87 | 6432.700 |  |
| 11 | r11: latch inverters x1.3 | 371.0 | 18.05 | 6695.054 |  |
| 11 | r11: latch inverters x0.769231 | 355.3 | 17.90 | 6360.540 |  |
| 11 | r11: mux data x1.3 | 379.4 | 18.03 | 6841.318 |  |
| 11 | r11: buffer 1 x1.3 | 362.8 | 18.00 | 6530.684 |  |
| 11 | r11: buffer 1 x0.769231 | 360.8 | 17.87 | 6449.216 |  |
| 11 | r11: buffer 2 x1.3 | 358.7 | 18.35 | 6582.948 |  |
| 11 | r11: buffer 2 x0.769231 | 368.4 | 17.59 | 6479.390 |  |
| 12 | r12: clock inverter x1.3 | 358.8 | 18.04 | 6473.602 |  |
| 12 | r12: clock inverter x0.769231 | 357.3 | 17.65 | 6306.483 |  |
| 12 | r12: shared clock pairs x1.3 | 360.2 | 18.05 | 6500.895 |  |
| 12 | r12: shared clock pairs x0.769231 | 354.6 | 17.71 | 6280.189 | yes |
| 12 | r12: forward clock pairs x1.3 | 352.5 | 18.14 | 6392.560 |  |
| 12 | r12: forward clock pairs x0.769231 | 370.6 | 17.46 | 6472.007 |  |
| 12 | r12: forward data x1.3 | 360.6 | 17.90 | 6454.449 |  |
| 12 | r12: forward data x0.769231 | 358.8 | 17.71 | 6355.497 |  |
| 12 | r12: latch inverters x1.3 | 371.5 | 17.88 | 6643.885 |  |
| 12 | r12: latch inverters x0.769231 | 355.6 | 17.74 | 6309.458 |  |
| 12 | r12: mux data x1.3 | 380.5 | 17.87 | 6799.279 |  |
| 12 | r12: buffer 1 x1.3 | 363.5 | 17.84 | 6485.608 |  |
| 12 | r12: buffer 1 x0.769231 | 358.0 | 17.71 | 6341.458 |  |
| 12 | r12: buffer 2 x1.3 | 359.1 | 18.19 | 6533.105 |  |
| 12 | r12: buffer 2 x0.769231 | 368.7 | 17.43 | 6424.682 |  |

Result: worse-edge minimum D-to-Q 354.6 ps, energy per bit 17.71 fJ, FOM 6280.189 ps x fJ.

## Post-layout

The sizes above were searched on the schematic alone.  Drawn (generator.py) and extracted with
Magic, the latch, MUX and clock nodes carry 5-10 fF each (wiring, coupling to D and CLK, the
0.3 um contact regions that a 0.15 um device needs), and the cell failed its function check:
Q settled after the slot began at ss and at slow, and the D edge in the slot kicked the
MUX output (coupling, and the charge of the floating shared clock-pair nodes).  Sizes tried on the
extracted layout, each through the function check at its seven points (failing edges of 34; tt,
ff, sf and fast_cold passed for every row below the first):

| variant (W in um; unlisted devices as the search found) | ss | fs | slow |
|---|---|---|---|
| search sizes | 17 | 9 | 21 |
| MUX and shared clock pairs 0.3 | 17 | 7 | 21 |
| ... and buffer 0.6/0.4 | 11 | 0 | 20 |
| all latch/MUX/pair devices 0.3, buffer 0.6/0.4, clock inverter 0.4/0.6 | 6 | 0 | 20 |
| ... n 0.45 / p 0.6, buffer 0.9/0.6, clock inverter 0.5/0.75 | 0 | 0 | 17 |
| ... clock inverter 1.0/1.5, buffer 1.2/0.8, output 3/2 | 0 | 0 | 2 |
| n 0.6 / p 0.8, clock inverter 0.8/1.2, buffer 1.2/0.8, output 3/2 (the CDL now) | 0 | 0 | 0 |

A wider track pitch (0.6 and 1.0 um spaces instead of M1.b) did not help: the channels grow and
the verticals lengthen.  What the extra width costs is in report.md (C_CLK and energy per bit).
