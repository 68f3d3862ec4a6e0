"""aeio_lsup_x1 - up-shifter, 1.2 V core to 3.3 V I/O, x1.  Its whole story sits in this folder:
aeio_lsup_x1.cdl (schematic, LVS reference), generator.py (layout), report.md and layout.png
(measured figures); benches: ambiedgeio/characterise/levelshifter.py (kind 'levelshifter')."""
from .generator import CELL, FAULTS, SCHEMATIC, build  # noqa: F401

TITLE = "Up-shifter, 1.2 V core (vdd) to 3.3 V I/O (iovdd), non-inverting, drive x1."
KIND = "levelshifter"
FUNCTION = "o = i, level-shifted from vdd to iovdd"
INPUTS = {"i": "vdd"}          # pin: the supply its level refers to
OUTPUTS = {"o": "iovdd"}
GROUNDS = {"i": "vss", "o": "vss"}
SUPPLIES = ("vdd", "vss", "iovdd", "iovss")
