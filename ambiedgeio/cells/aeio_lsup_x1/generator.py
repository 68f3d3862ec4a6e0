"""aeio_lsup_x1: the 1.2 V to 3.3 V up-shifter, drawn from rules/sg13g2.csv and its CDL.

Floorplan (core edge at the top, y = ring depth):
  core domain   vdd/vss  : ptap ring; NWell(vdd) + ntap ring around MPI; MNI below
  I/O domain    iovdd/vss: under ThickGateOx; ptap ring; MN1, MN2, MNO; NWell(iovdd) + ntap
                           ring around MP1, MP2, MPO
  Metal2 tracks right of the device column: a, i_n, i, o, b; pins i and o at the core edge.
  vdd: ntap ring -> Metal3 vdd rail; vss: both ptap rings -> Metal3 vss rail;
  iovdd: I/O ntap ring -> a Metal2 strap down to the Metal3 iovdd rail (its own track).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ...devices import column
from ...devices.domain import DomainPlan
from ...devices.schematic import read_cdl
from ...rules import Rules

CELL = "aeio_lsup_x1"
SCHEMATIC = Path(__file__).with_name(f"{CELL}.cdl")
# Metal2 tracks, left to right.  Neighbours switch the same way when i rises (a with i_n; i, o, b)
# so their coupling is not Miller-doubled, except at i_n | i, which lv pads need in this order.
TRACKS = ["a", "i_n", "i", "o", "b"]
PINS = {"i": "i", "o": "o"}


def build(kit, rules: Rules | None = None, schematic: Path = SCHEMATIC) -> db.Layout:
    """The cell's layout; `schematic` is its CDL (device sizes and fingers are read from it)."""
    rules = rules or Rules()
    dev = {m.name: m for m in read_cdl(schematic).devices}

    core = DomainPlan("core", False, [("p", [dev["MPI"]]), ("n", [dev["MNI"]])], "vss", "vdd")
    io = DomainPlan("io", True, [("n", [dev["MN1"], dev["MN2"], dev["MNO"]]),
                                 ("p", [dev["MP1"], dev["MP2"], dev["MPO"]])], "vss", "iovdd")
    return column.draw(kit, rules, CELL, [core, io], TRACKS, PINS)
