"""The kit's stdcell Liberty tables, read for comparison with our own simulation (a test helper,
not the writer's code).  Only the named cell's group is parsed, with the tests' own Liberty reader.

    lib = KitLiberty(kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C"))
    t = lib.table("sg13g2_dfrbp_1", "Q", "CLK", "rising_edge", "cell_rise")
    t.index_1, t.index_2, t.values[i][j], t.at(0.0186, 0.001)
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .liberty_read import Group, parse


class KitLibertyError(LookupError):
    pass


@dataclass(frozen=True)
class Table:
    """index_1 / index_2 as the kit's template names them (delay: input transition x output load;
    constraint: constrained pin transition x related pin transition); values[i][j]."""
    name: str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, x1: float, x2: float) -> float:
        """The table entry at a grid point (no interpolation: a point off the grid is an error)."""
        return self.values[self._pos(self.index_1, x1, "index_1")][self._pos(self.index_2, x2, "index_2")]

    def interpolate(self, x1: float, x2: float) -> float:
        """Bilinear between grid points, as STA reads the table; a point outside is an error."""
        (i, fi), (j, fj) = self._span(self.index_1, x1, "index_1"), self._span(self.index_2, x2, "index_2")
        v = self.values
        return ((1 - fi) * (1 - fj) * v[i][j] + fi * (1 - fj) * v[i + 1][j]
                + (1 - fi) * fj * v[i][j + 1] + fi * fj * v[i + 1][j + 1])

    def _span(self, index: tuple[float, ...], x: float, which: str) -> tuple[int, float]:
        if not index[0] <= x <= index[-1]:
            raise KitLibertyError(f"{self.name}: {x} lies outside {which} {list(index)}")
        i = min(max(k for k, v in enumerate(index) if v <= x), len(index) - 2)
        return i, (x - index[i]) / (index[i + 1] - index[i])

    def _pos(self, index: tuple[float, ...], x: float, which: str) -> int:
        for i, v in enumerate(index):
            if abs(v - x) <= 1e-9 * max(1.0, abs(v)):
                return i
        raise KitLibertyError(f"{self.name}: {x} is not a point of {which} {list(index)}")


class KitLiberty:
    def __init__(self, path: str | Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise KitLibertyError(f"no Liberty file {self.path}")
        self._text = self.path.read_text()
        self._cells: dict[str, Group] = {}

    def cell(self, name: str) -> Group:
        if name not in self._cells:
            self._cells[name] = parse(f"library (x) {{ {self._cell_text(name)} }}").one("cell", name)
        return self._cells[name]

    def _cell_text(self, name: str) -> str:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', self._text, re.M)
        if not m:
            raise KitLibertyError(f"{self.path.name}: no cell {name}")
        depth, i, in_str = 0, m.end() - 1, False
        while i < len(self._text):
            ch = self._text[i]
            if ch == '"' and self._text[i - 1] != "\\":
                in_str = not in_str
            elif not in_str and ch == "{":
                depth += 1
            elif not in_str and ch == "}":
                depth -= 1
                if depth == 0:
                    return self._text[m.start():i + 1]
            i += 1
        raise KitLibertyError(f"{self.path.name}: cell {name} is not closed")

    def timing(self, cell: str, pin: str, related_pin: str, timing_type: str) -> Group:
        pins = self.cell(cell).find("pin", pin)
        if not pins:
            raise KitLibertyError(f"{self.path.name}: {cell} has no pin {pin}")
        found = [g for g in pins[0].find("timing")
                 if g.attrs.get("related_pin") == related_pin and g.attrs.get("timing_type") == timing_type]
        if len(found) != 1:
            raise KitLibertyError(f"{self.path.name}: {cell} pin {pin} has {len(found)} timing groups "
                                  f"related_pin {related_pin} timing_type {timing_type}")
        return found[0]

    def table(self, cell: str, pin: str, related_pin: str, timing_type: str, kind: str) -> Table:
        """kind: cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint,
        fall_constraint."""
        t = self.timing(cell, pin, related_pin, timing_type)
        groups = t.find(kind)
        if len(groups) != 1:
            raise KitLibertyError(f"{self.path.name}: {cell} {pin} <- {related_pin} {timing_type} "
                                  f"has no {kind} table")
        g = groups[0]
        idx = [tuple(float(v) for v in g.complex[k][0][0].split(",")) for k in ("index_1", "index_2")]
        rows = tuple(tuple(float(v) for v in r.split(",")) for r in g.complex["values"][0])
        if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
            raise KitLibertyError(f"{self.path.name}: {cell} {pin} {kind}: values do not fit the indices")
        return Table(f"{cell} {pin}<-{related_pin} {timing_type} {kind}", idx[0], idx[1], rows)

    def attr(self, name: str) -> str:
        """A library-level simple attribute (e.g. slew_lower_threshold_pct_rise)."""
        m = re.search(rf"^\s*{re.escape(name)}\s*:\s*\"?([^\";]+)\"?\s*;", self._text, re.M)
        if not m:
            raise KitLibertyError(f"{self.path.name}: no attribute {name}")
        return m.group(1).strip()
