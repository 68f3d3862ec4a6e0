# aeio_lsup_x1

Up-shifter, 1.2 V core (vdd) to 3.3 V I/O (iovdd), non-inverting, drive x1.

Written by `make report`. Figures are post-layout: Magic-extracted netlist (wiring and coupling
capacitance) in ngspice with the kit models, pre_layout=1 for ours and the kit's alike.

![layout of the cell (upper metals hidden)](layout.png)

![delay against load, post-layout, ours and the kit's](delay.png)

## Sign-off

- DRC (main + extra + antenna, no density): DRC clean (893 rule categories checked, 16.4 s)
- LVS (kit run_lvs.py against the CDL): LVS match (4.9 s)
- extraction (Magic): 13 transistor fingers, 0.4 s

## Area

| | aeio_lsup_x1 | sg13g2_LevelUp (kit) |
|---|---|---|
| ring footprint (boundary) | 11 x 180 um = 1980 um2 | inside each kit pad |
| device region (front-end bounding box, tap rings included) | 203.3 um2 | 95.2 um2 |
| gate area (sum W x L) | 4.54 um2 | 5.56 um2 |

## At 10 fF load, 100 ps input slew (10-90 %)

| corner | figure | ours (layout) | kit (layout) | kit (schematic) | ours / kit layout | target | met |
|---|---|---|---|---|---|---|---|
| tt | rise delay | 428 ps | 678 ps | 561 ps | 0.63 | <= 0.5 | no |
| tt | fall delay | 563 ps | 790 ps | 641 ps | 0.71 | <= 0.5 | no |
| tt | energy per cycle | 637 fJ | 989 fJ | 795 fJ | 0.64 | <= 0.35 | no |
| ss | rise delay | 1069 ps | 1700 ps | 1343 ps | 0.63 | <= 0.5 | no |
| ss | fall delay | 1004 ps | 1624 ps | 1262 ps | 0.62 | <= 0.5 | no |
| ss | energy per cycle | 601 fJ | 937 fJ | 732 fJ | 0.64 | <= 0.35 | no |

## Our cell over the grid (post-layout)

tt: vdd 1.2 V, iovdd 3.3 V, 25 C, models mos_tt/mos_tt

| slew ns | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy/cycle fJ |
|---|---|---|---|---|---|---|
| 0.02 | 0.002 | 340 | 497 | 194 | 162 | 558 |
| 0.02 | 0.01 | 396 | 545 | 268 | 221 | 642 |
| 0.02 | 0.04 | 561 | 685 | 584 | 432 | 962 |
| 0.1 | 0.002 | 372 | 515 | 195 | 162 | 553 |
| 0.1 | 0.01 | 428 | 563 | 268 | 221 | 637 |
| 0.1 | 0.04 | 593 | 703 | 584 | 432 | 957 |
| 0.4 | 0.002 | 505 | 571 | 195 | 162 | 560 |
| 0.4 | 0.01 | 561 | 619 | 268 | 222 | 643 |
| 0.4 | 0.04 | 726 | 758 | 584 | 432 | 963 |
| 1.2 | 0.002 | 903 | 630 | 193 | 164 | 618 |
| 1.2 | 0.01 | 957 | 678 | 267 | 223 | 699 |
| 1.2 | 0.04 | 1119 | 818 | 584 | 433 | 1017 |

ss: vdd 1.08 V, iovdd 3 V, 125 C, models mos_ss/mos_ss

| slew ns | load pF | rise ps | fall ps | rise tr ps | fall tr ps | energy/cycle fJ |
|---|---|---|---|---|---|---|
| 0.02 | 0.002 | 928 | 912 | 457 | 251 | 537 |
| 0.02 | 0.01 | 1034 | 986 | 574 | 342 | 604 |
| 0.02 | 0.04 | 1311 | 1195 | 1028 | 656 | 863 |
| 0.1 | 0.002 | 964 | 930 | 457 | 251 | 535 |
| 0.1 | 0.01 | 1069 | 1004 | 575 | 342 | 601 |
| 0.1 | 0.04 | 1347 | 1213 | 1028 | 656 | 861 |
| 0.4 | 0.002 | 1098 | 1003 | 457 | 252 | 533 |
| 0.4 | 0.01 | 1203 | 1076 | 574 | 342 | 599 |
| 0.4 | 0.04 | 1480 | 1285 | 1027 | 656 | 858 |
| 1.2 | 0.002 | 1491 | 1116 | 451 | 252 | 545 |
| 1.2 | 0.01 | 1595 | 1188 | 569 | 343 | 612 |
| 1.2 | 0.04 | 1871 | 1397 | 1024 | 656 | 870 |
