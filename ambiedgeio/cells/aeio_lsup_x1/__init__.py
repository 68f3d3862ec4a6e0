"""aeio_lsup_x1 - up-shifter, 1.2 V core to 3.3 V I/O, x1.  Its whole story sits in this folder:
manifest.yaml (pins, kind, arcs, the kit cell it is compared with, targets), aeio_lsup_x1.cdl
(schematic, LVS reference), generator.py (layout), report.md, layout.png and delay.png
(measured figures); benches: ambiedgeio/characterise/levelshifter.py (kind 'levelshifter')."""
