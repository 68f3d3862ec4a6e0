"""aeio_lsdn_x1: the 3.3 V to 1.2 V down-shifter, drawn from rules/sg13g2.csv and its CDL.

Floorplan (core edge at the top, y = ring depth), as the up-shifter's:
  core domain   vdd/vss  : ptap ring; NWell(vdd) + ntap ring around the lv pmos MP1, MP2, MPO
  I/O domain    iovdd/vss: under ThickGateOx; ptap ring; the hv nmos MNI, MN1, MN2, MNO (every gate
                           that sees A or an); NWell(iovdd) + ntap ring around MPI
  Metal2 tracks right of the device column; pins A and X at the core edge.
  vdd: core ntap ring -> Metal3 vdd rail; vss: both ptap rings -> Metal3 vss rail;
  iovdd: I/O ntap ring -> a Metal2 strap down to the Metal3 iovdd rail (its own track).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ...devices import column
from ...devices.domain import DomainPlan
from ...devices.schematic import read_cdl
from ...rules import Rules

CELL = "aeio_lsdn_x1"
SCHEMATIC = Path(__file__).with_name(f"{CELL}.cdl")
# Metal2 tracks, left to right: neighbours that switch the same way when A rises side by side
# (an with p; A, q, X), so little of their coupling is Miller-doubled.
TRACKS = ["an", "p", "A", "q", "X"]
PINS = {"A": "A", "X": "X"}


def build(kit, rules: Rules | None = None, schematic: Path = SCHEMATIC) -> db.Layout:
    """The cell's layout; `schematic` is its CDL (device sizes and fingers are read from it)."""
    rules = rules or Rules()
    dev = {m.name: m for m in read_cdl(schematic).devices}
    core = DomainPlan("core", False, [("p", [dev["MP1"], dev["MP2"], dev["MPO"]])], "vss", "vdd")
    io = DomainPlan("io", True, [("n", [dev["MNI"], dev["MN1"], dev["MN2"], dev["MNO"]]),
                                 ("p", [dev["MPI"]])], "vss", "iovdd")
    return column.draw(kit, rules, CELL, [core, io], TRACKS, PINS)
