"""aeio_isolo_x1: the clamp-low isolation cell (X = A & !ISO, A from the 3.3 V domain), drawn
from rules/sg13g2.csv and its CDL.

Floorplan (core edge at the top, y = ring depth):
  core domain   vdd/vss: ptap ring; NWell(vdd) + ntap ring around MPI, MPO; MNI, MNO below
  thick domain  vdd/vss: under ThickGateOx (every gate on A); ptap ring; MNA, MNE; NWell(vdd) +
                         ntap ring around MPA, MPE, joined to the core's ntap ring on Metal2
  Metal2 tracks right of the device column; pins A, ISO and X at the core edge.
  The cell draws nothing from iovdd: with iovdd off it still clamps.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ...devices import column
from ...devices.domain import DomainPlan
from ...devices.schematic import read_cdl
from ...rules import Rules

CELL = "aeio_isolo_x1"
SCHEMATIC = Path(__file__).with_name(f"{CELL}.cdl")
# Metal2 tracks, left to right
TRACKS = ["y", "m", "A", "X", "ISO", "isn"]
PINS = {"A": "A", "ISO": "ISO", "X": "X"}


def build(kit, rules: Rules | None = None, schematic: Path = SCHEMATIC) -> db.Layout:
    """The cell's layout; `schematic` is its CDL (device sizes and fingers are read from it)."""
    rules = rules or Rules()
    dev = {m.name: m for m in read_cdl(schematic).devices}
    core = DomainPlan("core", False, [("p", [dev["MPI"], dev["MPO"]]), ("n", [dev["MNI"], dev["MNO"]])],
                      "vss", "vdd")
    thick = DomainPlan("thick", True, [("n", [dev["MNA"], dev["MNE"]]), ("p", [dev["MPA"], dev["MPE"]])],
                       "vss", "vdd")
    return column.draw(kit, rules, CELL, [core, thick], TRACKS, PINS)
