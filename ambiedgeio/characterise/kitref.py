"""The kit's own sg13g2_LevelUp as a reference, measured with our bench and loads: from the kit's
I/O SPICE netlist, and extracted from the kit's GDS by the same Magic flow as our cells, so that
layout is compared with layout.  The kit cell is read, never copied into our library: its tree is
written to build/ only as Magic's input."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..kit import Kit
from ..signoff import pex

CELL = "sg13g2_LevelUp"


def gds(kit: Kit, out_dir: Path, cell: str = CELL) -> Path:
    src = db.Layout()
    src.read(str(kit.io_gds))
    if src.cell(cell) is None:
        raise ValueError(f"{kit.io_gds} has no cell {cell}")
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(cell).copy_tree(src.cell(cell))
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    ly.write(str(path))
    return path


def extract(kit: Kit, out_dir: Path, cell: str = CELL) -> pex.Extracted:
    return pex.extract(kit, gds(kit, out_dir, cell), cell, out_dir / "pex")
