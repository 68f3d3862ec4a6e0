"""The supply pins every view of a cell declares.  The ring template carries all of the ring's
rails over every ring cell (ambiedgeio/template/ring.py), so the LEF has each of them as a pin,
whether the cell's devices use it or not; the Verilog model and blackbox and the Liberty pg_pins
declare the same set.  Otherwise a netlist written with power pins (OpenROAD write_verilog
-include_pwr_gnd) connects a rail the Verilog module lacks, and OpenSTA and OpenROAD, which link
a netlist's ports against the Liberty cell, warn STA-0201 "port iovdd not found" and drop the
connection."""
from __future__ import annotations

from ..manifest import Cell
from ..template.ring import SUPPLIES


def supply_pins(cell: Cell) -> tuple[str, ...]:
    """The manifest's supplies in its order, then the ring's rails it leaves out (they only pass
    over the cell)."""
    return (*cell.supplies, *(s for s in SUPPLIES if s not in cell.supplies))
