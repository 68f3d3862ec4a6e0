"""A small Liberty reader of our own (not the project's writer): groups, simple and complex
attributes, and the few things the independent check needs from one cell."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"""
    (?P<open>[A-Za-z_]\w*)\s*\((?P<oargs>[^)]*)\)\s*\{      # group: name (args) {
  | (?P<close>\})
  | (?P<simple>[A-Za-z_]\w*)\s*:\s*(?P<value>[^;{}]*?)\s*;  # name : value ;
  | (?P<complex>[A-Za-z_]\w*)\s*\((?P<cargs>[^)]*)\)\s*;    # name (args) ;
""", re.X | re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: str
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, str] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, args: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]

    def one(self, kind: str, args: str | None = None) -> "Group":
        found = self.find(kind, args)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({self.args}): {len(found)} groups "
                               f"{kind}({args or ''})")
        return found[0]


def parse(text: str) -> Group:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    stack = [Group("<file>", "")]
    pos = 0
    for m in TOKEN.finditer(text):
        if text[pos:m.start()].strip():
            raise LibertyError(f"cannot read Liberty near: {text[pos:m.start()].strip()[:60]!r}")
        pos = m.end()
        if m.group("open"):
            g = Group(m.group("open"), _unquote(m.group("oargs")))
            stack[-1].groups.append(g)
            stack.append(g)
        elif m.group("close"):
            if len(stack) == 1:
                raise LibertyError("unbalanced '}'")
            stack.pop()
        elif m.group("simple"):
            stack[-1].attrs[m.group("simple")] = _unquote(m.group("value"))
        else:
            stack[-1].complex[m.group("complex")] = m.group("cargs")
    if text[pos:].strip() or len(stack) != 1:
        raise LibertyError("Liberty text ends inside a group or with unread text")
    return stack[0]


def _unquote(s: str) -> str:
    s = s.strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def numbers(s: str) -> list[float]:
    return [float(v) for v in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", s)]


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def at(self, x1: float, x2: float) -> float:
        """A grid point's value (the check uses grid points only, so nothing is interpolated)."""
        try:
            return self.values[self.index_1.index(x1)][self.index_2.index(x2)]
        except ValueError:
            raise LibertyError(f"({x1}, {x2}) is not a grid point of this table") from None


@dataclass
class CellView:
    """What the check reads from one cell: tables by entry name, scalars, and the arc's sense."""
    tables: dict[str, Table]            # cell_rise, ..., rise_power@iovdd, fall_power@vdd
    scalars: dict[str, float]           # capacitance, rise_capacitance, ..., leakage@i@vdd, ...
    timing_sense: str
    function: str
    library: dict[str, str]             # library-level attributes (units, thresholds), as written


def read_cell(text: str, cell: str, in_pin: str = "i", out_pin: str = "o") -> CellView:
    lib = parse(text).one("library")
    templates = {g.args: g for k in ("lu_table_template", "power_lut_template")
                 for g in lib.find(k)}
    c = lib.one("cell", cell)

    def table(g: Group) -> Table:
        t = templates.get(g.args)
        i1 = g.complex.get("index_1") or (t.complex.get("index_1") if t else None)
        i2 = g.complex.get("index_2") or (t.complex.get("index_2") if t else None)
        if i1 is None or i2 is None:
            raise LibertyError(f"{g.kind}({g.args}): no index_1/index_2")
        x1, x2 = numbers(i1), numbers(i2)
        rows = [numbers(r) for r in re.findall(r'"([^"]*)"', g.complex["values"])]
        if len(rows) != len(x1) or any(len(r) != len(x2) for r in rows):
            raise LibertyError(f"{g.kind}: values do not match the {len(x1)}x{len(x2)} index")
        return Table(x1, x2, rows)

    o = c.one("pin", out_pin)
    arcs = [t for t in o.find("timing") if t.attrs.get("related_pin") == in_pin]
    if len(arcs) != 1:
        raise LibertyError(f"{cell}: {len(arcs)} timing arcs {in_pin} -> {out_pin}")
    arc = arcs[0]
    tables = {k: table(arc.one(k)) for k in ("cell_rise", "cell_fall", "rise_transition",
                                              "fall_transition")}
    for ip in o.find("internal_power"):
        if ip.attrs.get("related_pin") != in_pin:
            continue
        pg = ip.attrs["related_pg_pin"]
        for k in ("rise_power", "fall_power"):
            name = f"{k}@{pg}"
            if name in tables:
                raise LibertyError(f"{cell}: two internal_power {name} tables")
            tables[name] = table(ip.one(k))
    i = c.one("pin", in_pin)
    scalars = {k: float(i.attrs[k])
               for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    for lp in c.find("leakage_power"):
        name = f"leakage@{lp.attrs['when']}@{lp.attrs['related_pg_pin']}"
        if name in scalars:
            raise LibertyError(f"{cell}: two leakage_power {name}")
        scalars[name] = float(lp.attrs["value"])
    scalars["cell_leakage_power"] = float(c.attrs["cell_leakage_power"])
    library = dict(lib.attrs)
    library["capacitive_load_unit"] = re.sub(r"\s+", "",
                                             lib.complex.get("capacitive_load_unit", ""))
    return CellView(tables, scalars, arc.attrs.get("timing_sense", ""), o.attrs.get("function", ""),
                    library)
