"""Areas a library designer compares: the ring footprint (boundary), the device region (bounding
box of the front-end layers, tap rings included) and the gate area (sum of W x L)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..layers import Layers

FEOL = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
        "ThickGateOx.drawing")


def device_region(gds: Path, cell: str, layers: Layers) -> db.DBox:
    ly = db.Layout()
    ly.read(str(gds))
    return bounding_box(ly.cell(cell), [layers.li(ly, name) for name in FEOL]).to_dtype(ly.dbu)


def bounding_box(cell: db.Cell, layer_indices: list[int]) -> db.Box:
    """The smallest box holding every shape of the cell on any of the layers (the union of
    each layer's bounding box)."""
    box = db.Box()
    for li in layer_indices:
        box += cell.bbox_per_layer(li)
    return box


def footprint(gds: Path, cell: str, layers: Layers) -> db.DBox:
    ly = db.Layout()
    ly.read(str(gds))
    return ly.cell(cell).bbox_per_layer(layers.li(ly, "prBoundary.boundary")).to_dtype(ly.dbu)


def gate_area(devices) -> float:
    """um2 from Mos records (nm)."""
    return sum(m.w * m.l for m in devices) * 1e-6
