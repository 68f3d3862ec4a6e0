"""aeio_dfft_x1 - dual-edge flip-flop, clocked-CMOS latch-MUX with shared clock transistors, 1.2 V
core, x1.  Its whole story sits in this folder: manifest.yaml (pins, kind, arcs, the kit cell it is
compared with, targets), aeio_dfft_x1.cdl (schematic, LVS reference), search.py and search.md
(sizes), generator.py (layout), report.md, layout.png, timing_*.png and results/ (measured
figures); benches: ambiedgeio/characterise/detse.py (kind 'sequential')."""
