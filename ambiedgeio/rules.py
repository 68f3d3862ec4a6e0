"""The one rule table (rules/sg13g2.csv) that every generator reads.

Rows: key, kind, kit_rule, value, unit, source.  kind 'drc' rows carry a kit DRC rule value,
'lef' rows the ring template read from the kit's I/O LEF, 'gds' rows facts measured on the
kit's I/O GDS.  Generators work in database units (1 nm): use .nm(key).
"""
from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.csv"
DBU_UM = 0.001


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    kind: str
    kit_rule: str
    value: float
    unit: str
    source: str


def json_key(kit_rule: str) -> str:
    """Kit rule name -> key in the DRC deck's JSON (M2..M5 share 'Mn', Via2..Via4 'Vn')."""
    m = re.fullmatch(r"M([2-5])\.(\w+)", kit_rule)
    if m:
        return f"Mn_{m.group(2)}"
    m = re.fullmatch(r"V([2-4])\.(\w+)", kit_rule)
    if m:
        return f"Vn_{m.group(2)}"
    return kit_rule.replace(".", "_")


class Rules:
    def __init__(self, path: str | Path = TABLE):
        self.path = Path(path)
        self.rows: dict[str, Row] = {}
        lines = [ln for ln in self.path.read_text().splitlines() if ln and not ln.startswith("#")]
        for rec in csv.DictReader(lines):
            try:
                row = Row(rec["key"], rec["kind"], rec["kit_rule"], float(rec["value"]),
                          rec["unit"], rec["source"])
            except (KeyError, TypeError, ValueError) as exc:
                raise RuleError(f"{self.path}: bad row {rec}: {exc}") from None
            if row.key in self.rows:
                raise RuleError(f"{self.path}: key '{row.key}' twice")
            self.rows[row.key] = row
        self.grid = self.nm("grid")

    def __getitem__(self, key: str) -> float:
        if key not in self.rows:
            raise RuleError(f"rule table {self.path.name} has no row '{key}'")
        return self.rows[key].value

    def nm(self, key: str) -> int:
        """Value in nm (database units); lengths must sit on the kit grid."""
        v = self[key]
        n = round(v / DBU_UM)
        if abs(n * DBU_UM - v) > 1e-9:
            raise RuleError(f"{key} = {v} um is not a whole number of nm")
        return n

    def by_kind(self, kind: str) -> list[Row]:
        return [r for r in self.rows.values() if r.kind == kind]

    def rails(self) -> dict[tuple[str, str], list[tuple[int, int]]]:
        """{(net, layer): [(y0_nm, y1_nm), ...]} from the rail.* template rows."""
        segs: dict[tuple[str, str, int], dict[str, int]] = {}
        for r in self.rows.values():
            if r.key.startswith("rail."):
                _, net, layer, idx, end = r.key.split(".")
                segs.setdefault((net, layer, int(idx)), {})[end] = self.nm(r.key)
        out: dict[tuple[str, str], list[tuple[int, int]]] = {}
        for (net, layer, _), ends in sorted(segs.items()):
            out.setdefault((net, layer), []).append((ends["y0"], ends["y1"]))
        return out
