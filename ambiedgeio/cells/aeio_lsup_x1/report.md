# aeio_lsup_x1

Up-shifter, 1.2 V core (vdd) to 3.3 V I/O (iovdd), non-inverting, drive x1.

Written by `make report`. Figures are post-layout: Magic-extracted netlist (wiring and coupling
capacitance) in ngspice with the kit models, pre_layout=1 for ours and the kit's alike.

![layout of the cell (upper metals hidden)](layout.png)

![delay against load, post-layout, ours and the kit's](delay.png)

## Sign-off

- DRC (main + extra + antenna, no density): DRC clean (893 rule categories checked, 14.5 s)
- LVS (kit run_lvs.py against the CDL): LVS match (4.2 s)
- extraction (Magic): 13 transistor fingers, 0.3 s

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

## Delay against load at 100 ps input slew (the points of delay.png)

The whole grid, transitions and energies are in the Liberty views (views/).

| corner | load | ours rise | ours fall | kit (layout) rise | kit (layout) fall |
|---|---|---|---|---|---|
| tt | 2 fF | 372 ps | 515 ps | 638 ps | 752 ps |
| tt | 10 fF | 428 ps | 563 ps | 678 ps | 790 ps |
| tt | 40 fF | 593 ps | 703 ps | 772 ps | 889 ps |
| ss | 2 fF | 964 ps | 930 ps | 1633 ps | 1564 ps |
| ss | 10 fF | 1069 ps | 1004 ps | 1700 ps | 1624 ps |
| ss | 40 fF | 1347 ps | 1213 ps | 1862 ps | 1778 ps |
