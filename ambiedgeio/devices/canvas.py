"""Drawing on one klayout.db cell in kit layer names and database units (1 nm).

Every coordinate a generator hands us must sit on the kit grid; we refuse off-grid
geometry here rather than let the DRC find it later.
"""
from __future__ import annotations

import klayout.db as db

from ..layers import Layers
from ..rules import Rules


class GeometryError(ValueError):
    pass


def snap_up(v: int, grid: int) -> int:
    return -(-v // grid) * grid


def snap_down(v: int, grid: int) -> int:
    return (v // grid) * grid


class Canvas:
    def __init__(self, layout: db.Layout, cell: db.Cell, layers: Layers, rules: Rules):
        self.layout, self.cell, self.layers, self.rules = layout, cell, layers, rules
        self.grid = rules.grid

    def li(self, name: str) -> int:
        if "." not in name:
            name += ".drawing"
        return self.layers.li(self.layout, name)

    def _check(self, *vals: int) -> None:
        for v in vals:
            if v % self.grid:
                raise GeometryError(f"off-grid coordinate {v} nm (grid {self.grid} nm)")

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self._check(x0, y0, x1, y1)
        if x0 == x1 or y0 == y1:
            raise GeometryError(f"empty {layer} box ({x0},{y0};{x1},{y1})")
        b = db.Box(x0, y0, x1, y1)
        self.cell.shapes(self.li(layer)).insert(b)
        return b

    def polygon(self, layer: str, region: db.Region) -> None:
        self.cell.shapes(self.li(layer)).insert(region)

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        """A pin label on <Metal>.text (datatype 25): the only text the kit LVS reads."""
        self._check(x, y)
        self.cell.shapes(self.li(f"{layer}.text")).insert(db.Text(text, db.Trans(x, y)))

    def name(self, text: str, x: int, y: int) -> None:
        """A device's schematic name on TEXT: for people and our own geometric checks; no LVS
        or extraction reads it."""
        self._check(x, y)
        self.cell.shapes(self.li("TEXT.drawing")).insert(db.Text(text, db.Trans(x, y)))

    # --- cuts ------------------------------------------------------------------
    def cut_row(self, layer: str, size: int, space: int, x0: int, x1: int, y0: int, y1: int,
                enclosure: int) -> list[db.Box]:
        """As many cuts of `size` as fit in the box shrunk by `enclosure`, centred; at least one."""
        cuts = []
        xs = _fit(x0 + enclosure, x1 - enclosure, size, space, self.grid)
        ys = _fit(y0 + enclosure, y1 - enclosure, size, space, self.grid)
        if not xs or not ys:
            raise GeometryError(f"no {layer} fits in ({x0},{y0};{x1},{y1}) with enclosure {enclosure}")
        for x in xs:
            for y in ys:
                cuts.append(self.box(layer, x, y, x + size, y + size))
        return cuts


def _fit(lo: int, hi: int, size: int, space: int, grid: int) -> list[int]:
    """Lower edges of cuts spread evenly in [lo, hi], on grid."""
    if hi - lo < size:
        return []
    n = (hi - lo + space) // (size + space)
    used = n * size + (n - 1) * space
    start = lo + snap_down((hi - lo - used) // 2, grid)
    return [start + i * (size + space) for i in range(n)]

