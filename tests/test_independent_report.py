"""Every figure of the reports of the drawn combinational cells (report.md: the area table, the
reference-point table, the Targets rows of the targets against the kit cell, the delay-against-load
tables behind delay.png) and their rows of UNMET.md against an independent simulation and
independent geometry.  The absolute targets (SOA margin, functional corners, the clamp, the
worse-edge delay) and the functional-corner, SOA and clamp tables are tests/test_independent_checks.py's.

Delays and energies come from our own bench (tests/independent/bench.py: one deck per point,
PULSE input, .measure in the netlist), run at the spec's reference point (and the loads of the
load table) on our Magic-extracted cell and on each netlist of the kit cell the manifest compares
with (compare_with.netlists): 'pex', the kit cell extracted from the kit GDS by Magic
(kitref.extract is the extraction only, not the characteriser); 'sch', the kit's SPICE netlist,
whole; 'sch_core', that netlist with its pad protection shorted (tests/independent/kitnet.py: our
own reading of the kit netlist, at the bench conditions the report states).  Areas come from our
own klayout.db code on the GDS files and our own reading of the CDL and the kit netlist.  Nothing
from the characteriser or the report writer is imported.  The Markdown is parsed here.  Which
cells, arcs, kit cell, netlists and targets come from the cells' manifests.

Our cell's runs are the grid points test_independent.py simulates (same decks, same worker by the
xdist_group: bench.run simulates a deck once per process).

The comparison itself is tested alone, on synthetic documents and figures (made here, in the
report's shape, every number the expected one; a one-arc cell compared with its kit's layout and
schematic, and a two-arc cell whose kit cell has one of the arcs), so that a real discrepancy
shows in the real comparison only: it must catch each figure scaled by 2 and by 0.5, rise and fall
swapped, ours and the kit's swapped, the better edge taken for the worse, an energy defined
otherwise (load charge left out, one edge counted twice), a row dropped from UNMET.md, and a value
just outside its band (and pass one just inside)."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import kitref
from ambiedgeio.spec import Spec

from .conftest import SHIFTERS
from .independent import bench, check, kitnet
from .independent.figures import CHECK_FIGURES as CHECKED_ELSEWHERE

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "UNMET.md"
SPEC = Spec()
CORNERS = list(SPEC.corners)
REF = (SPEC.reference["input_slew_ns"], SPEC.reference["load_pf"])
FIGURES = ("rise delay", "fall delay", "worse-edge delay", "energy per cycle")   # per arc, reference table
OURS = "ours (layout)"
FRONT_END = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx")
AREA = "device region"


def kit_column(tag: str) -> str:
    return f"kit ({tag})"


@dataclass(frozen=True)
class Names:
    """Whose documents: our cell, its arcs, the kit cell it is compared with, the kit's netlists
    (the first is what ratios are taken against), the arcs the kit cell has, and the targets
    against it: (corner, figure) -> (ratio_max, arc); corner '-' for one not per corner."""
    cell: str
    kit_cell: str
    tags: tuple[str, ...]
    arcs: tuple[str, ...]
    kit_arcs: tuple[str, ...]
    targets: dict = field(default_factory=dict)

    @property
    def columns(self) -> tuple[str, ...]:
        return (OURS,) + tuple(kit_column(t) for t in self.tags)

    @property
    def first(self) -> str:
        return kit_column(self.tags[0])

    def load_table(self, arc: str) -> str:
        return "load" if len(self.arcs) == 1 else f"load {arc}"


def names_of(cell) -> Names:
    k = cell.compare_with
    targets = {}
    for t in cell.targets:
        if t.figure in CHECKED_ELSEWHERE and not t.is_ratio:
            continue        # an absolute target: tests/test_independent_checks.py, on its own bench
        assert t.ratio_max is not None and t.ratio_min is None, \
            f"{cell.name}: this check reads ratio_max targets only ({t.figure})"
        if t.figure == AREA:
            targets[("-", AREA)] = (t.ratio_max, None)
            continue
        assert t.figure in FIGURES, f"{cell.name}: no figure '{t.figure}' in the reference table"
        arc = t.arc or (cell.arcs[0].key if len(cell.arcs) == 1 else None)
        assert arc, f"{cell.name}: target '{t.figure}' names no arc"
        for c in (CORNERS if t.corner == "each" else [t.corner]):
            targets[(c, t.figure)] = (t.ratio_max, arc)
    kit_arcs = tuple(a.key for a in cell.arcs if k.port(a.source) and k.port(a.sink))
    return Names(cell.name, k.kit_cell, tuple(k.netlists), tuple(a.key for a in cell.arcs), kit_arcs, targets)


# --- bands -------------------------------------------------------------------------------------
# Relative part of each band, on the independent value.  The report's figures and this bench run
# the same simulator, models and netlists at the same point, so only numerics may differ: step
# control and where a .measure interpolates (bench step 2 ps against 1 ps moved delays and
# energies by <= 0.1 %).  Measured agreement today: <= 0.05 % on our cells and the extracted
# LevelUp, <= 0.2 % on the kit's LevelDown netlists (energy, 63.5 against 63.6 fJ).
REL = {
    # 2 % (8.5 ps at 428 ps, >20x the step effect): far inside a factor 2, and under half the
    # smallest rise/fall gap a swap must show (asserted per case).
    "delay": 0.02,
    # 2 % of energy per cycle: the load charge C*V^2 is 15-17 % of an up-shifter's figure and
    # 17-23 % of a down-shifter's; one edge counted twice moves it by 19-38 % (asserted per case).
    "energy": 0.02,
    # Geometry is exact (same polygons, nm database unit, sums of exact W x L): float noise only.
    "geometry": 1e-9,
    # Spec numbers echoed by the documents (targets, reference point) must be the spec's exactly.
    "exact": 0.0,
}
# Ratios get the band of their figure kind: a quotient of two figures each good to ~0.1 %.
# On top of the relative part, half a unit of the last digit the document prints (below).


def _sig(n: int):
    """Half a unit of the last digit of a value printed with n significant digits ('.4g')."""
    return lambda v: 0.5 * 10 ** (math.floor(math.log10(abs(v))) - (n - 1)) if v else 0.0


def kind_of(figure: str) -> tuple[str, str]:
    """(band kind, canonical unit) of a figure."""
    if figure == AREA:
        return "geometry", "um2"
    return ("energy", "pJ") if figure.startswith("energy") else ("delay", "ns")


# --- reading the Markdown ----------------------------------------------------------------------
@dataclass(frozen=True)
class Where:
    doc: str            # 'report' or 'unmet'
    table: str          # 'reference', 'targets', 'area', 'load' (or 'load <arc>'), 'unmet'
    row: tuple          # row key: (corner, arc, figure), (corner, figure), (area name,), (corner, load),
    #                     (cell, corner, figure)
    column: str         # header text
    index: int          # which number in the cell; -1: the cell's text

    def __str__(self) -> str:
        at = "" if self.index < 0 else f"[{self.index}]"
        return f"{self.doc}:{self.table} {' / '.join(self.row)} | {self.column}{at}"


@dataclass
class Reading:
    value: float        # in the canonical unit (ns, pJ, um2, um, pF, or none)
    dim: str            # the canonical unit
    scale: float        # printed unit -> canonical
    span: tuple[int, int]


NUM = re.compile(r"(?<![\w.#])(\d+(?:\.\d*)?|\.\d+)(?:\s*(ps|ns|fJ|pJ|um2|um|fF|pF)(?!\w))?")
UNIT = {"ps": ("ns", 1e-3), "ns": ("ns", 1.0), "fJ": ("pJ", 1e-3), "pJ": ("pJ", 1.0),
        "um2": ("um2", 1.0), "um": ("um", 1.0), "fF": ("pF", 1e-3), "pF": ("pF", 1.0),
        None: ("", 1.0)}


def _numbers(text: str, start: int, end: int) -> list[Reading]:
    out = []
    for m in NUM.finditer(text, start, end):
        dim, scale = UNIT[m.group(2)]
        out.append(Reading(float(m.group(1)) * scale, dim, scale, m.span(1)))
    return out


def _table_name(doc: str, heading: str) -> str | None:
    if doc == "report" and heading.startswith("At "):
        return "reference"
    if doc == "report" and heading == "Area":
        return "area"
    if doc == "report" and heading == "Targets":
        return "targets"
    if doc == "report" and heading.startswith("Delay against load"):
        m = re.search(r", arc (\S+)$", heading)
        return f"load {m.group(1)}" if m else "load"
    if doc == "unmet" and heading == "Figures not yet met":
        return "unmet"
    return None          # the functional-corner, SOA and clamp tables: test_independent_checks.py


def _row_key(table: str, cells_: list[str]) -> tuple:
    if table == "area":
        return (cells_[0].split(" (")[0],)
    return tuple(cells_[:{"reference": 3, "targets": 2, "unmet": 3}.get(table, 2)])


def _elsewhere(table: str, key: tuple) -> bool:
    """A row of a figure test_independent_checks.py checks (an absolute target)."""
    return (table == "targets" and key[1] in CHECKED_ELSEWHERE) or (table == "unmet" and key[2] in CHECKED_ELSEWHERE)


SEPARATOR = re.compile(r"\|(\s*:?-+:?\s*\|)+")


def _cells(line: str, offset: int) -> list[tuple[str, int, int]]:
    """(text, start, end) of each cell of a '| a | b |' line, absolute positions."""
    bars = [k for k, ch in enumerate(line) if ch == "|"]
    return [(line[a + 1:b].strip(), offset + a + 1, offset + b) for a, b in zip(bars, bars[1:])]


def read_docs(docs: dict[str, str], cell: str | None = None):
    """numbers {Where: Reading}, texts {Where: (text, span)}, problems [str]; of UNMET.md only
    the rows of `cell` (None: all)."""
    numbers: dict[Where, Reading] = {}
    texts: dict[Where, tuple[str, tuple[int, int]]] = {}
    problems: list[str] = []
    for doc, text in docs.items():
        lines = text.splitlines(keepends=True)
        offsets = [0]
        for line in lines:
            offsets.append(offsets[-1] + len(line))
        heading, seen, k = "", set(), 0
        while k < len(lines):
            line = lines[k].rstrip("\n")
            if line.startswith("#"):
                heading = line.lstrip("#").strip()
                if doc == "report" and heading.startswith("At "):
                    _read_heading(text, offsets[k], offsets[k] + len(line), numbers, problems)
            is_table = (line.startswith("|") and k + 1 < len(lines)
                        and SEPARATOR.fullmatch(lines[k + 1].strip()))
            if not is_table:
                k += 1
                continue
            name = _table_name(doc, heading)
            header = [c[0] for c in _cells(line, offsets[k])]
            k += 2
            if name is not None and name in seen:
                problems.append(f"{doc}: a second '{name}' table")
            seen.add(name)
            while k < len(lines) and lines[k].startswith("|"):
                if name is not None:
                    cells_ = _cells(lines[k].rstrip("\n"), offsets[k])
                    key = _row_key(name, [c[0] for c in cells_])
                    if (name == "unmet" and cell is not None and key[0] != cell) or _elsewhere(name, key):
                        k += 1          # another cell's row, or a figure test_independent_checks.py checks
                        continue
                    if any(w.table == name and w.row == key for w in texts):
                        problems.append(f"{doc}: row {key} twice")
                    for col, (ctext, a, b) in zip(header, cells_):
                        texts[Where(doc, name, key, col, -1)] = (ctext, (a, b))
                        for i, r in enumerate(_numbers(text, a, b)):
                            numbers[Where(doc, name, key, col, i)] = r
                k += 1
    return numbers, texts, problems


def _read_heading(text, a, b, numbers, problems) -> None:
    """'## At 10 fF load, 100 ps input slew (10-90 %)': the point the table claims."""
    m = re.compile(r"At (.+) load, (.+) input slew \((.+)\)").search(text, a, b)
    if not m:
        problems.append(f"reference heading not understood: {text[a:b]!r}")
        return
    for g, name in ((1, "load"), (2, "input slew"), (3, "slew thresholds")):
        for i, r in enumerate(_numbers(text, *m.span(g))):
            numbers[Where("report", "reference", ("heading",), name, i)] = r


# --- comparing ---------------------------------------------------------------------------------
@dataclass
class Expect:
    value: float | str
    dim: str = ""
    kind: str = "exact"
    half: float = 0.0          # half a unit of the printed last digit, canonical units

    @property
    def band(self) -> float:
        return REL[self.kind] * abs(self.value) + self.half


@dataclass
class Finding:
    where: Where
    reported: float | str | None
    expect: Expect | None
    note: str = ""

    @property
    def ok(self) -> bool:
        e = self.expect
        if e is None or self.reported is None or self.note:
            return False
        if isinstance(e.value, str):
            return self.reported == e.value
        return abs(self.reported - e.value) <= e.band

    def __str__(self) -> str:
        if self.expect is None:
            return f"{self.where}: {self.reported!r} has no independent figure"
        if self.reported is None:
            return f"{self.where}: missing (independent {self.expect.value!r})"
        if isinstance(self.expect.value, str):
            return f"{self.where}: reported {self.reported!r}, independent {self.expect.value!r}"
        e = self.expect
        rel = (self.reported - e.value) / abs(e.value) if e.value else float("inf")
        return (f"{self.where}: reported {self.reported:.6g} {e.dim}, independent {e.value:.6g} "
                f"({100 * rel:+.3f} %, band +-{e.band:.3g}) {self.note}".rstrip())


def compare(docs: dict[str, str], expect: dict[Where, Expect], cell: str | None = None) -> list[Finding]:
    """One finding per expected figure, plus one per number or problem nobody checks (of
    UNMET.md, the rows of `cell`)."""
    numbers, texts, problems = read_docs(docs, cell)
    out = [Finding(Where("-", "-", (p,), "-", -1), None, None, "unreadable") for p in problems]
    for w, e in expect.items():
        if w.index < 0:
            out.append(Finding(w, texts[w][0] if w in texts else None, e))
        elif w not in numbers:
            out.append(Finding(w, None, e))
        else:
            r = numbers[w]
            out.append(Finding(w, r.value, e, "" if r.dim == e.dim else
                               f"unit {r.dim or 'none'}, expected {e.dim or 'none'}"))
    # every number in the tables is someone's figure: an unchecked one is a defect
    out += [Finding(w, numbers[w].value, None) for w in numbers.keys() - expect.keys()]
    # UNMET.md lists exactly the figures the independent values do not meet
    listed = sorted("/".join(w.row) for w in texts if w.table == "unmet" and w.column == "cell")
    want = sorted("/".join(w.row) for w in expect if w.table == "unmet" and w.column == "today"
                  and w.index == 0)
    out.append(Finding(Where("unmet", "unmet", ("rows",), "cell/corner/figure", -1),
                       ", ".join(listed), Expect(", ".join(want))))
    return out


def failures(docs: dict[str, str], expect: dict[Where, Expect]) -> set[Where]:
    return {f.where for f in compare(docs, expect) if not f.ok}


def _meets(ratio: float, target: float) -> bool:
    return ratio <= target


def edit(docs: dict[str, str], new: dict[Where, float | str]) -> dict[str, str]:
    """A copy of the documents with numbers (canonical units) or cell texts replaced."""
    numbers, texts, _ = read_docs(docs)
    out = dict(docs)
    for doc in docs:
        repl = []
        for w, v in new.items():
            if w.doc != doc:
                continue
            if w.index < 0:
                repl.append((texts[w][1], f" {v} "))
            else:
                r = numbers[w]
                repl.append((r.span, f"{v / r.scale:.6f}"))
        for (a, b), s in sorted(repl, reverse=True):
            out[doc] = out[doc][:a] + s + out[doc][b:]
    return out


# --- the independent figures -------------------------------------------------------------------
@dataclass
class Point:
    """Our bench's figures for one netlist and arc at the reference point (ns, pJ)."""
    rise: float
    fall: float
    e_rise: float            # all supplies over the rising-output edge, load charge included
    e_fall: float
    load_charge: float       # C_load * V_out^2
    sense: str | None
    mos: int

    @property
    def energy(self) -> float:
        return self.e_rise + self.e_fall

    def figure(self, name: str) -> float:
        return {"rise delay": self.rise, "fall delay": self.fall, "worse-edge delay": max(self.rise, self.fall),
                "energy per cycle": self.energy}[name]


def simulate(kit, spec, corner: str, dut: bench.Dut, plan: bench.Plan, folder: Path, loads: list[float],
             watch: bool) -> tuple[dict[str, Point], dict[tuple[str, float], tuple[float, float]]]:
    """arc -> the reference point's figures, and (arc, load) -> (rise, fall) delay at the
    reference slew.  `watch`: as test_independent.py runs our cell (the same decks)."""
    points = sorted({REF} | {(REF[0], c) for c in loads})
    sim = check.simulate(kit, spec, corner, dut, points, folder, plan, watch=watch)
    out, by_load = {}, {}
    for arc in plan.arcs:
        vout = sim.cond.volts(plan.domain(arc.sink))
        for e in sim.arcs[arc.key]:
            by_load[(arc.key, e.load)] = (e.values["cell_rise"], e.values["cell_fall"])
        (e,) = [e for e in sim.arcs[arc.key] if (e.slew, e.load) == REF]
        v = e.values
        # The bench's edge energies follow the Liberty: supply energy over the edge's window less
        # the final state's static power x window, and on a rising output less C*Vout^2 from the
        # output's supply.  The report's energy per cycle keeps the load's charge: over a cycle
        # the output's supply delivers C*Vout^2 to the load (half lost in the pull-up, half
        # stored and dumped to ground on the fall), so it is added back once, on the rising edge.
        load_charge = e.load * vout ** 2
        out[arc.key] = Point(v["cell_rise"], v["cell_fall"],
                             sum(v[f"rise_power@{pg}"] for pg in bench.DOMAINS) + load_charge,
                             sum(v[f"fall_power@{pg}"] for pg in bench.DOMAINS), load_charge, e.sense, dut.mos)
    return out, by_load


def front_end_box(gds: Path, cell: str, layers) -> db.DBox:
    """Bounding box of the front-end layers, flattened through the hierarchy (um)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{gds} has no cell {cell}"
    box = db.Box()
    for name in FRONT_END:
        li = ly.find_layer(*layers[f"{name}.drawing"])
        region = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
        # every cell has these; pSD, NWell and ThickGateOx only where it has such devices
        assert not region.is_empty() or name not in ("Activ", "GatPoly", "Cont"), \
            f"{cell}: no {name} shapes (layer map?)"
        box += region.bbox()
    return box.to_dtype(ly.dbu)


def gate_area_drawn(gds: Path, cell: str, layers) -> float:
    """um2 of Activ under GatPoly: the drawn channels."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    shapes = {n: db.Region(top.begin_shapes_rec(ly.layer(*layers[f"{n}.drawing"])))
              for n in ("Activ", "GatPoly")}
    return (shapes["Activ"] & shapes["GatPoly"]).area() * ly.dbu ** 2


def footprint(gds: Path, cell: str, layers) -> db.DBox:
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layers["prBoundary.boundary"])
    return db.Region(ly.cell(cell).begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9, "t": 1e12}


def spice_number(s: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", s.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def gate_area_netlist(path: Path, subckt: str) -> tuple[float, int]:
    """um2 (sum W x L x m over kit MOS, M- or X-lines of one .subckt) and the device count."""
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside, area, count = False, 0.0, 0
    for line in lines:
        tok = line.split("$", 1)[0].split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == subckt
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "MmXx":
            models = [t for t in tok if bench.KIT_MOS.match(t)]
            if not models:
                continue
            p = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            area += spice_number(p["w"]) * spice_number(p["l"]) * spice_number(p.get("m", "1"))
            count += 1
    return area * 1e12, count


@dataclass
class Independent:
    points: dict[tuple[str, str, str], Point]     # (corner, column, arc) -> Point
    geometry: dict[str, float]                    # name -> um / um2
    loads: dict[tuple[str, str, str, float], tuple[float, float]]   # (corner, column, arc, load) -> rise, fall

    def kit_value(self, names: Names, corner: str, figure: str, arc: str | None) -> float:
        if figure == AREA:
            return self.geometry["device region kit"]
        return self.points[(corner, names.first, arc)].figure(figure)

    def ours_value(self, corner: str, figure: str, arc: str | None) -> float:
        if figure == AREA:
            return self.geometry["device region ours"]
        return self.points[(corner, OURS, arc)].figure(figure)

    def ratio(self, names: Names, corner: str, figure: str, arc: str | None) -> float:
        return self.ours_value(corner, figure, arc) / self.kit_value(names, corner, figure, arc)

    def unmet(self, names: Names) -> list[tuple[str, str]]:
        """(corner, figure) of the targets whose independent ratio is over the target."""
        return [(c, f) for (c, f), (t, arc) in names.targets.items() if not _meets(self.ratio(names, c, f, arc), t)]


def expectations(ind: Independent, spec, names: Names) -> dict[Where, Expect]:
    ex: dict[Where, Expect] = {}
    ref, th = spec.reference, spec.thresholds
    # the point the table claims: 10 fF, 100 ps, 10-90 %
    for name, vals, dim in (("load", [ref["load_pf"]], "pF"),
                            ("input slew", [ref["input_slew_ns"]], "ns"),
                            ("slew thresholds", [th["slew_lower_pct"], th["slew_upper_pct"]], "")):
        for i, v in enumerate(vals):
            ex[Where("report", "reference", ("heading",), name, i)] = Expect(float(v), dim)
    # the reference-point table: whole ps and 0.1 fJ; '-' where the kit cell has no such arc
    for c in spec.corners:
        for arc in names.arcs:
            for f in FIGURES:
                kind, dim = kind_of(f)
                row = (c, arc, f)
                for col in names.columns:
                    if col != OURS and arc not in names.kit_arcs:
                        ex[Where("report", "reference", row, col, -1)] = Expect("-")
                        continue
                    ex[Where("report", "reference", row, col, 0)] = Expect(
                        ind.points[(c, col, arc)].figure(f), dim, kind, 5e-4 if dim == "ns" else 5e-5)
    # the Targets rows of the targets against the kit cell and their UNMET.md rows: the target
    # as a ratio (the manifest's, exact) and as a value ('.4g'), today's value ('.4g') and ratio
    # ('.2f'), met
    unmet = set(ind.unmet(names))
    for (c, f), (target, arc) in names.targets.items():
        kind, dim = kind_of(f)
        ours, kit = ind.ours_value(c, f, arc), ind.kit_value(names, c, f, arc)
        ratio = ours / kit
        docs = [("report", "targets", (c, f))] + ([("unmet", "unmet", (names.cell, c, f))] if (c, f) in unmet else [])
        for doc, table, row in docs:
            ex[Where(doc, table, row, "today", 0)] = Expect(ours, dim, kind, _sig(4)(ours))
            ex[Where(doc, table, row, "today", 1)] = Expect(ratio, "", kind, 0.005)
            ex[Where(doc, table, row, "target", 0)] = Expect(float(target))
            ex[Where(doc, table, row, "target", 1)] = Expect(target * kit, dim, kind, _sig(4)(target * kit))
        ex[Where("report", "targets", (c, f), "met", -1)] = Expect("yes" if _meets(ratio, target) else "no")
    # the delay-against-load tables (the points of delay.png): whole ps; the load echoes the spec
    for (c, col, arc, load), (rise, fall) in ind.loads.items():
        table, row = names.load_table(arc), (c, f"{load * 1e3:g} fF")
        ex[Where("report", table, row, "load", 0)] = Expect(load, "pF")
        pre = "ours" if col == OURS else col
        for edge, v in (("rise", rise), ("fall", fall)):
            ex[Where("report", table, row, f"{pre} {edge}", 0)] = Expect(v, "ns", "delay", 5e-4)
    for arc in names.arcs:
        if arc not in names.kit_arcs:
            for c in spec.corners:
                for load in spec.loads:
                    for edge in ("rise", "fall"):
                        ex[Where("report", names.load_table(arc), (c, f"{load * 1e3:g} fF"),
                                 f"{names.first} {edge}", -1)] = Expect("-")
    # the area table: device region to 0.1 um2, gate area to 0.01 um2, footprint as '%g'
    g = ind.geometry
    cols = {"ours": names.cell, "kit": f"{names.kit_cell} (kit)"}
    for who, col in cols.items():
        ex[Where("report", "area", ("device region",), col, 0)] = Expect(
            g[f"device region {who}"], "um2", "geometry", 0.05)
        ex[Where("report", "area", ("gate area",), col, 0)] = Expect(
            g[f"gate area {who}"], "um2", "geometry", 0.005)
    for i, (name, dim) in enumerate((("width", ""), ("depth", "um"), ("footprint", "um2"))):
        ex[Where("report", "area", ("ring footprint",), names.cell, i)] = Expect(
            g[name], dim, "geometry", _sig(6)(g[name]))
    return ex


def expected_count(names: Names, expected) -> int:
    """heading 4; reference table 4 figures x (ours + each kit netlist where the kit has the arc)
    per arc and corner; Targets 4 per row; load tables (load, ours rise/fall, kit rise/fall where
    the kit has the arc) per load, arc and corner; area 7; UNMET 4 per row"""
    n_kit = len(names.tags)
    ref = sum(len(FIGURES) * (1 + (n_kit if a in names.kit_arcs else 0)) for a in names.arcs) * len(CORNERS)
    load = sum(len(SPEC.loads) * (3 + (2 if a in names.kit_arcs else 0)) for a in names.arcs) * len(CORNERS)
    n_unmet = sum(1 for w in expected if w.table == "unmet" and w.column == "today" and w.index == 0)
    return 4 + ref + 4 * len(names.targets) + load + 7 + 4 * n_unmet


# --- fixtures ----------------------------------------------------------------------------------
def _group(name: str):
    # our cell's runs are test_independent.py's grid points: the same worker simulates them once
    return pytest.mark.xdist_group(f"independent-{name}")


def per_cell(argnames: str = "", values=lambda name: [()], ids=lambda v: "-".join(map(str, v))):
    params = [pytest.param(name, *v, id="-".join([name] + ([ids(v)] if argnames else [])), marks=_group(name))
              for name in SHIFTERS for v in values(name)]
    return pytest.mark.parametrize("cell" + (f",{argnames}" if argnames else ""), params, indirect=["cell"])


@pytest.fixture(scope="module")
def names(cell) -> Names:
    return names_of(cell)


@pytest.fixture(scope="module")
def kit_files(cell, kit) -> tuple[Path, Path]:
    """GDS and SPICE netlist of the kit library the manifest names."""
    return {"sg13g2_io": (kit.io_gds, kit.io_spice),
            "sg13g2_stdcell": (kit.stdcell_gds, kit.stdcell_spice)}[cell.compare_with.library]


def _rename(cell) -> dict[str, str]:
    """kit port -> our pin."""
    k = cell.compare_with
    return {k.port(p): p for p in cell.pins if k.port(p)}


@pytest.fixture(scope="module")
def duts(cell, names, spec, kit, kit_files, extracted, work):
    """(column, corner) -> (bench.Dut, bench.Plan): ours, and each of the kit cell's netlists (the
    SPICE one per corner: its resistors' corner section)."""
    lib = cell.compare_with.library.removeprefix("sg13g2_")
    ours = bench.load_dut(extracted.netlist, extracted.subckt, spec.pre_layout)
    plan = bench.plan(cell)
    kplan = kitnet.kit_plan(cell)
    if "pex" in names.tags:
        ext = kitref.extract(kit, work / "kitref_independent" / cell.name, names.kit_cell, lib)  # Magic only
        kit_pex = kitnet.renamed(bench.load_dut(ext.netlist, ext.subckt, spec.pre_layout), _rename(cell))
    out = {}
    for c in spec.corners:
        out[(OURS, c)] = (ours, plan)
        for tag in names.tags:
            if tag == "pex":
                dut = kit_pex
            else:
                dut = kitnet.kit_dut(kit, kit_files[1], names.kit_cell, tag, _rename(cell), spec.pre_layout,
                                     spec.corners[c].models["lv"])
            out[(kit_column(tag), c)] = (dut, kplan)
    return out


@pytest.fixture(scope="module")
def independent(cell, names, spec, kit, kit_files, layers, duts, cell_gds, work) -> Independent:
    folder = work / "independent_report" / cell.name
    points, loads = {}, {}
    for c in spec.corners:
        for col in names.columns:
            dut, plan = duts[(col, c)]
            slug = re.sub(r"\W+", "_", col).strip("_")
            swept = spec.loads if col in (OURS, names.first) else []
            pts, by_load = simulate(kit, spec, c, dut, plan, folder / c / slug, swept, watch=col == OURS)
            points.update({(c, col, arc): p for arc, p in pts.items()})
            loads.update({(c, col, arc, load): v for (arc, load), v in by_load.items() if load in swept})
    ours, theirs = front_end_box(cell_gds, cell.name, layers), front_end_box(kit_files[0], names.kit_cell, layers)
    fp = footprint(cell_gds, cell.name, layers)
    geometry = {"device region ours": ours.width() * ours.height(),
                "device region kit": theirs.width() * theirs.height(),
                "gate area ours": gate_area_netlist(cell.schematic, cell.name)[0],
                "gate area kit": gate_area_netlist(kit_files[1], names.kit_cell)[0],
                "width": fp.width(), "depth": fp.height(), "footprint": fp.width() * fp.height()}
    return Independent(points, geometry, loads)


@pytest.fixture(scope="module")
def expected(independent, spec, names) -> dict[Where, Expect]:
    return expectations(independent, spec, names)


def committed(cell) -> dict[str, str]:
    return {"report": (cell.folder / "report.md").read_text(), "unmet": UNMET.read_text()}


def agreement(findings: list[Finding]) -> str:
    return "\n".join(f"{'ok      ' if f.ok else 'MISMATCH'} {f}" for f in findings) + "\n"


# --- the bench and the geometry themselves -----------------------------------------------------
@per_cell("corner", lambda name: [(c,) for c in CORNERS])
def test_every_netlist_shifts_rail_to_rail(cell, names, independent, extracted, kit_files, corner):
    """Each netlist simulated follows its input rail to rail with the arc's unateness and draws at
    least the load's charge per cycle, with every transistor of its netlist (all our extracted
    fingers, each of the kit netlist's devices)."""
    sense = {a.key: a.sense for a in cell.arcs}
    kit_mos = gate_area_netlist(kit_files[1], names.kit_cell)[1]
    for (c, col, arc), p in independent.points.items():
        if c != corner:
            continue
        assert p.sense == sense[arc], f"{col} {arc} at {corner}: {p.sense}"
        assert -REF[0] < p.rise < bench.WINDOW_NS / 2 and -REF[0] < p.fall < bench.WINDOW_NS / 2
        # a cycle draws at least the load's charge (an edge alone may draw less: a 3.3 V input's
        # edge couples charge back into the 1.2 V supply)
        assert p.energy > p.load_charge > 0
        want = extracted.devices if col == OURS else (None if col == kit_column("pex") else kit_mos)
        if want is not None:
            assert p.mos == want, f"{col}: {p.mos} transistors simulated, its netlist has {want}"
    assert {(col, arc) for c, col, arc in independent.points if c == corner} == \
        {(OURS, a) for a in names.arcs} | {(kit_column(t), a) for t in names.tags for a in names.kit_arcs}


@per_cell()
def test_the_kit_core_is_the_kit_cell_without_its_protection(cell, names, spec, kit, kit_files):
    """sch_core keeps every transistor of the kit cell and only replaces the protection by a short."""
    if "sch_core" not in names.tags:
        assert "sch_core" not in cell.compare_with.netlists
        return
    whole = kitnet.kit_dut(kit, kit_files[1], names.kit_cell, "sch", _rename(cell), spec.pre_layout, "mos_tt")
    core = kitnet.kit_dut(kit, kit_files[1], names.kit_cell, "sch_core", _rename(cell), spec.pre_layout, "mos_tt")
    assert whole.mos == core.mos == gate_area_netlist(kit_files[1], names.kit_cell)[1]
    assert "rppd" in whole.text and "rppd" not in core.text and "Vshort_" in core.text
    assert "tt=" not in whole.text.split(".model indep_", 1)[-1].split(".subckt")[0]   # no transit time


@per_cell()
def test_gate_area_is_what_is_drawn(cell, names, independent, cell_gds, kit_files, layers):
    """sum W x L read from the netlists is the drawn channel area (Activ under GatPoly), so W is
    the total width over fingers and no device is missed."""
    g = independent.geometry
    assert gate_area_drawn(cell_gds, cell.name, layers) == pytest.approx(g["gate area ours"], rel=1e-9)
    assert gate_area_drawn(kit_files[0], names.kit_cell, layers) == pytest.approx(g["gate area kit"],
                                                                                rel=1e-9)
    assert gate_area_netlist(cell.schematic, cell.name)[1] > 0
    assert gate_area_netlist(kit_files[1], names.kit_cell)[1] > 0


def test_spice_numbers():
    assert spice_number("0.13um") == pytest.approx(0.13e-6)
    assert spice_number("1") == 1.0
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3m") == pytest.approx(3e-3)


# --- the committed documents against the independent figures -----------------------------------
@per_cell()
def test_report_and_unmet_match_independent_figures(cell, names, expected, work):
    findings = compare(committed(cell), expected, cell.name)
    (work / "independent_report" / cell.name).mkdir(parents=True, exist_ok=True)
    (work / "independent_report" / cell.name / "agreement.txt").write_text(agreement(findings))
    # nothing left out
    assert sum(1 for w in expected if w.index >= 0) == expected_count(names, expected)
    bad = [f for f in findings if not f.ok]
    assert not bad, "report.md / UNMET.md disagree with the independent figures:\n" + \
        "\n".join(map(str, bad))


@per_cell()
def test_targets_are_not_borderline(independent, names):
    """Met / not met is decided outside the band: no ratio within its band of its target."""
    for (c, f), (t, arc) in names.targets.items():
        r = independent.ratio(names, c, f, arc)
        assert abs(r - t) > REL[kind_of(f)[0]] * r + 0.005, f"{c} {f}: ratio {r:.3f}, target {t}"


# --- the comparison alone, on synthetic documents ----------------------------------------------
# Figures chosen like a level shifter's (ps-scale delays, fJ-scale energies), with every pair a
# case swaps apart by more than its bands, some targets met and some not.  SYN: one arc, the
# kit's layout and schematic, targets against the layout; SYN2: two arcs, the kit's schematic
# whole and its core, the kit cell without the second arc, no ratio targets.
SYN = Names("aeio_syn_x1", "syn_kit", ("pex", "sch"), ("i->o",), ("i->o",),
            {**{(c, f): (t, "i->o") for c in CORNERS for f, t in (("rise delay", 0.5), ("fall delay", 0.5),
                                                                    ("energy per cycle", 0.35))},
             ("-", AREA): (1.0, None)})
SYN2 = Names("aeio_syn2_x1", "syn_kit2", ("sch", "sch_core"), ("A->X", "EN->X"), ("A->X",), {})
SYN_DELAYS = {  # corner -> column -> (rise, fall) at the reference point, ns
    "tt": [(0.43, 0.56), (0.68, 0.79), (0.56, 0.64)],
    "ss": [(1.07, 0.75), (1.70, 1.62), (1.34, 1.26)]}
SYN_ENERGY = {  # corner -> column -> (rising edge with the load's charge, falling edge), pJ
    "tt": [(0.40, 0.24), (0.60, 0.39), (0.48, 0.31)],
    "ss": [(0.38, 0.22), (0.57, 0.37), (0.45, 0.28)]}


def synthetic_independent(spec, names: Names) -> Independent:
    points, loads = {}, {}
    for k, c in enumerate(spec.corners):
        name = list(SYN_DELAYS)[k % len(SYN_DELAYS)]
        lc = REF[1] * spec.corners[c].iovdd ** 2
        for j, arc in enumerate(names.arcs):
            grow_arc = 1 + 0.37 * j
            for col, (r, f), (er, ef) in zip(names.columns, SYN_DELAYS[name], SYN_ENERGY[name]):
                if col != OURS and arc not in names.kit_arcs:
                    continue
                r, f, er, ef = (x * grow_arc for x in (r, f, er, ef))
                points[(c, col, arc)] = Point(r, f, er, ef, lc, "positive_unate", 8)
                if col in (OURS, names.first):
                    for load in spec.loads:
                        grow = 1 + 10 * (load - REF[1])
                        loads[(c, col, arc, load)] = (r * grow, f * grow)
    geometry = {"device region ours": 203.3, "device region kit": 95.19, "gate area ours": 4.5415,
                "gate area kit": 5.565, "width": 11.0, "depth": 180.0, "footprint": 1980.0}
    return Independent(points, geometry, loads)


def _txt(v: float) -> str:
    return f"{v:.9f}".rstrip("0").rstrip(".")


def synthetic_docs(ex: dict[Where, Expect], names: Names, spec) -> dict[str, str]:
    """report.md and UNMET.md in the shape the flow writes, every number the expected value."""
    def v(w: Where) -> str:
        e = ex[w]
        return e.value if isinstance(e.value, str) else f"{_txt(e.value)} {e.dim}".rstrip()

    def ref_cell(w: Where) -> str:
        return v(w if w in ex else Where(w.doc, w.table, w.row, w.column, -1))

    ref, th = spec.reference, spec.thresholds
    R = [f"# {names.cell}", "", "## Area", "", f"| | {names.cell} | {names.kit_cell} (kit) |", "|---|---|---|"]
    fp = [v(Where("report", "area", ("ring footprint",), names.cell, i)) for i in range(3)]
    R.append(f"| ring footprint (boundary) | {fp[0]} x {fp[1]} = {fp[2]} | inside each kit pad |")
    for row in ("device region", "gate area"):
        R.append(f"| {row} (synthetic) | " + " | ".join(
            v(Where("report", "area", (row,), col, 0)) for col in (names.cell, f"{names.kit_cell} (kit)")) + " |")
    R += ["", f"## At {ref['load_pf'] * 1e3:g} fF load, {ref['input_slew_ns'] * 1e3:g} ps input slew "
              f"({th['slew_lower_pct']:g}-{th['slew_upper_pct']:g} %)", "",
          "| corner | arc | figure | " + " | ".join(names.columns) + " |",
          "|---|---|---|" + "---|" * len(names.columns)]
    for c in spec.corners:
        for arc in names.arcs:
            for f in FIGURES:
                R.append(f"| {c} | {arc} | {f} | " + " | ".join(
                    ref_cell(Where("report", "reference", (c, arc, f), col, 0)) for col in names.columns) + " |")
    R += ["", "## Targets", "", "| corner | figure | target | today | met |", "|---|---|---|---|---|"]
    for (c, f) in names.targets:
        row = (c, f)
        t = [v(Where("report", "targets", row, "target", i)) for i in (0, 1)]
        d = [v(Where("report", "targets", row, "today", i)) for i in (0, 1)]
        R.append(f"| {c} | {f} | <= {t[0]} x kit ({t[1]}) | {d[0]} ({d[1]} x) | "
                 f"{ex[Where('report', 'targets', row, 'met', -1)].value} |")
    R.append("| tt | SOA margin | >= 0 V | 0.3385 V | yes |")        # an absolute target: checked elsewhere
    for arc in names.arcs:
        of = "" if len(names.arcs) == 1 else f", arc {arc}"
        R += ["", f"## Delay against load at 100 ps input slew (the points of delay.png){of}", "",
              f"| corner | load | ours rise | ours fall | {names.first} rise | {names.first} fall |",
              "|---|---|---|---|---|---|"]
        for c in spec.corners:
            for load in spec.loads:
                row = (c, f"{load * 1e3:g} fF")
                cols = ("ours rise", "ours fall", f"{names.first} rise", f"{names.first} fall")
                R.append(f"| {c} | {row[1]} | " + " | ".join(
                    ref_cell(Where("report", names.load_table(arc), row, col, 0)) for col in cols) + " |")
    U = ["# Figures not yet met", "", "| cell | corner | figure | target | today | issue |",
         "|---|---|---|---|---|---|"]
    for w in sorted((w for w in ex if w.table == "unmet" and w.column == "today" and w.index == 0), key=str):
        t = [v(Where("unmet", "unmet", w.row, "target", i)) for i in (0, 1)]
        d = [v(Where("unmet", "unmet", w.row, "today", i)) for i in (0, 1)]
        U.append(f"| {' | '.join(w.row)} | <= {t[0]} x kit ({t[1]}) | {d[0]} ({d[1]} x) | #0 |")
    U.append(f"| {names.cell} | tt | SOA margin | >= 0 V | -0.308 V | #7 |")     # checked elsewhere
    return {"report": "\n".join(R) + "\n", "unmet": "\n".join(U) + "\n"}


SYNS = {n.cell: n for n in (SYN, SYN2)}
SYN_IND = {k: synthetic_independent(SPEC, n) for k, n in SYNS.items()}
SYN_EXPECTED = {k: expectations(SYN_IND[k], SPEC, n) for k, n in SYNS.items()}
SYN_DOCS = {k: synthetic_docs(SYN_EXPECTED[k], n, SPEC) for k, n in SYNS.items()}


def synthetic(k: str) -> dict[str, str]:
    return dict(SYN_DOCS[k])


@pytest.mark.parametrize("syn", SYNS)
def test_the_synthetic_documents_agree(syn):
    """The ground the comparison is tested on: every expected figure there, and all agreeing."""
    findings = compare(synthetic(syn), SYN_EXPECTED[syn])
    assert sum(1 for w in SYN_EXPECTED[syn] if w.index >= 0) == expected_count(SYNS[syn], SYN_EXPECTED[syn])
    assert [str(f) for f in findings if not f.ok] == []
    if SYNS[syn].targets:
        unmet = {w.row for w in SYN_EXPECTED[syn] if w.table == "unmet"}
        assert unmet and len(unmet) < len(SYNS[syn].targets)        # some targets met, some not


def _numeric_wheres() -> list[tuple[str, Where]]:
    return [(k, w) for k in SYNS for w in sorted(read_docs(synthetic(k))[0], key=str)]


NUMERIC = _numeric_wheres()


@pytest.mark.parametrize("k", [2.0, 0.5])
@pytest.mark.parametrize("syn,where", NUMERIC, ids=[f"{s}-{w}" for s, w in NUMERIC])
def test_scaled_figure_is_caught(syn, where, k):
    docs = synthetic(syn)
    numbers, _, _ = read_docs(docs)
    found = failures(edit(docs, {where: numbers[where].value * k}), SYN_EXPECTED[syn])
    if where.table.startswith("load") and where.column == "load":
        # the load names its row: a wrong load leaves the spec's row missing, all of it
        assert where in found and all(w in found for w in SYN_EXPECTED[syn] if w.row == where.row
                                      and w.table == where.table and w.index >= 0)
    else:
        assert found == {where}


def _pair_swap(syn: str, a: Where, b: Where) -> None:
    """Swap two cells' numbers; both must be reported.  Asserted first: the two expected values
    differ by more than either band, so the case cannot pass by accident."""
    ea, eb = SYN_EXPECTED[syn][a], SYN_EXPECTED[syn][b]
    gap = abs(ea.value - eb.value)
    assert gap > ea.band and gap > eb.band, f"{a} / {b}: {ea.value:.4g} vs {eb.value:.4g} " \
        f"are within a band of each other, a swap cannot be seen"
    docs = synthetic(syn)
    numbers, _, _ = read_docs(docs)
    swapped = edit(docs, {a: numbers[b].value, b: numbers[a].value})
    assert failures(swapped, SYN_EXPECTED[syn]) == {a, b}


RISE_FALL = [(s, c, arc, col) for s, n in SYNS.items() for c in CORNERS for arc in n.arcs for col in n.columns
             if col == OURS or arc in n.kit_arcs]


@pytest.mark.parametrize("syn,corner,arc,column", RISE_FALL, ids=[f"{s}-{c}-{a}-{k}" for s, c, a, k in RISE_FALL])
def test_rise_fall_swap_is_caught(syn, corner, arc, column):
    _pair_swap(syn, Where("report", "reference", (corner, arc, "rise delay"), column, 0),
               Where("report", "reference", (corner, arc, "fall delay"), column, 0))


TARGET_SWAPS = [(c, col) for c in CORNERS for col in ("today", "target")]


@pytest.mark.parametrize("corner,column", TARGET_SWAPS, ids=[f"{c}-{k}" for c, k in TARGET_SWAPS])
def test_rise_fall_swap_in_targets_is_caught(corner, column):
    _pair_swap(SYN.cell, Where("report", "targets", (corner, "rise delay"), column, 1 if column == "target" else 0),
               Where("report", "targets", (corner, "fall delay"), column, 1 if column == "target" else 0))


WORSE = [(s, c, arc, col) for s, c, arc, col in RISE_FALL]


@pytest.mark.parametrize("syn,corner,arc,column", WORSE, ids=[f"{s}-{c}-{a}-{k}" for s, c, a, k in WORSE])
def test_the_better_edge_for_the_worse_is_caught(syn, corner, arc, column):
    p = SYN_IND[syn].points[(corner, column, arc)]
    where = Where("report", "reference", (corner, arc, "worse-edge delay"), column, 0)
    better = min(p.rise, p.fall)
    assert abs(better - p.figure("worse-edge delay")) > SYN_EXPECTED[syn][where].band
    assert failures(edit(synthetic(syn), {where: better}), SYN_EXPECTED[syn]) == {where}


LOAD_SWAPS = [(s, c, arc, f"{load * 1e3:g} fF", pre) for s, n in SYNS.items() for c in CORNERS for arc in n.arcs
              for load in SPEC.loads for pre in ("ours", n.first) if pre == "ours" or arc in n.kit_arcs]


@pytest.mark.parametrize("syn,corner,arc,row,pre", LOAD_SWAPS,
                         ids=[f"{s}-{c}-{a}-{r}-{p}" for s, c, a, r, p in LOAD_SWAPS])
def test_rise_fall_swap_in_load_table_is_caught(syn, corner, arc, row, pre):
    table = SYNS[syn].load_table(arc)
    _pair_swap(syn, Where("report", table, (corner, row), f"{pre} rise", 0),
               Where("report", table, (corner, row), f"{pre} fall", 0))


UNMET_ROWS = sorted({w.row for w in SYN_EXPECTED[SYN.cell] if w.table == "unmet"})
UNMET_PAIRS = [c for c in CORNERS if {(SYN.cell, c, "rise delay"), (SYN.cell, c, "fall delay")} <= set(UNMET_ROWS)]


@pytest.mark.parametrize("corner", UNMET_PAIRS)
def test_rise_fall_swap_in_unmet_is_caught(corner):
    _pair_swap(SYN.cell, Where("unmet", "unmet", (SYN.cell, corner, "rise delay"), "today", 0),
               Where("unmet", "unmet", (SYN.cell, corner, "fall delay"), "today", 0))


OURS_KIT = [(s, "reference", (c, arc, f), OURS, col) for s, n in SYNS.items() for c in CORNERS for arc in n.kit_arcs
            for f in FIGURES for col in n.columns[1:]] + \
           [(s, "area", (n_,), SYNS[s].cell, f"{SYNS[s].kit_cell} (kit)")
            for s in SYNS for n_ in ("device region", "gate area")]


@pytest.mark.parametrize("syn,table,row,ours_column,kit_column", OURS_KIT,
                         ids=[f"{s}-{'/'.join(r)}-{k}" for s, _, r, _, k in OURS_KIT])
def test_ours_kit_swap_is_caught(syn, table, row, ours_column, kit_column):
    _pair_swap(syn, Where("report", table, row, ours_column, 0), Where("report", table, row, kit_column, 0))


ENERGY_DEFINITIONS = ("without load charge", "rise edge twice", "fall edge twice")
ENERGY_CASES = [(s, c, arc, col, d) for s, c, arc, col in RISE_FALL for d in ENERGY_DEFINITIONS]


@pytest.mark.parametrize("syn,corner,arc,column,definition", ENERGY_CASES,
                         ids=[f"{s}-{c}-{a}-{k}-{d}" for s, c, a, k, d in ENERGY_CASES])
def test_energy_defined_otherwise_is_caught(syn, corner, arc, column, definition):
    p = SYN_IND[syn].points[(corner, column, arc)]
    wrong = {"without load charge": p.energy - p.load_charge, "rise edge twice": 2 * p.e_rise,
             "fall edge twice": 2 * p.e_fall}[definition]
    where = Where("report", "reference", (corner, arc, "energy per cycle"), column, 0)
    assert abs(wrong - p.energy) > SYN_EXPECTED[syn][where].band, "this definition cannot be told apart"
    assert failures(edit(synthetic(syn), {where: wrong}), SYN_EXPECTED[syn]) == {where}


MET = [Where("report", "targets", row, "met", -1) for row in SYN.targets]


@pytest.mark.parametrize("where", MET, ids=[str(w) for w in MET])
def test_flipped_met_is_caught(where):
    docs = synthetic(SYN.cell)
    _, texts, _ = read_docs(docs)
    flipped = {"yes": "no", "no": "yes"}[texts[where][0]]
    assert failures(edit(docs, {where: flipped}), SYN_EXPECTED[SYN.cell]) == {where}


@pytest.mark.parametrize("syn,where", [(s, Where("report", "reference", (c, a, f), col, -1))
                                       for s, n in SYNS.items() for c in CORNERS for a in n.arcs
                                       if a not in n.kit_arcs for f in FIGURES for col in n.columns[1:]])
def test_a_kit_figure_where_the_kit_has_no_arc_is_caught(syn, where):
    """A kit column of an arc the kit cell does not have holds '-'; a number there is reported."""
    assert failures(edit(synthetic(syn), {where: "123 ps"}), SYN_EXPECTED[syn]) >= {where}


@pytest.mark.parametrize("row", UNMET_ROWS, ids=["/".join(r) for r in UNMET_ROWS])
def test_dropped_unmet_row_is_caught(row):
    docs = synthetic(SYN.cell)
    lines = [l for l in docs["unmet"].splitlines(keepends=True)
             if not l.startswith(f"| {' | '.join(row)} |")]
    assert len(lines) == len(docs["unmet"].splitlines()) - 1
    docs["unmet"] = "".join(lines)
    found = failures(docs, SYN_EXPECTED[SYN.cell])
    rows = Where("unmet", "unmet", ("rows",), "cell/corner/figure", -1)
    assert found == {rows} | {w for w in SYN_EXPECTED[SYN.cell] if w.row == row}


def test_another_cell_s_rows_are_left_to_it():
    """UNMET.md holds every cell's rows: the comparison of one cell reads its own rows only."""
    docs = synthetic(SYN.cell)
    docs["unmet"] += "| aeio_other_x1 | tt | rise delay | <= 0.5 x kit | not measured | #5 |\n"
    assert [str(f) for f in compare(docs, SYN_EXPECTED[SYN.cell], SYN.cell) if not f.ok] == []
    assert failures(docs, SYN_EXPECTED[SYN.cell])          # read as all rows, it is one nobody expects


def test_absolute_targets_are_left_to_their_own_check():
    """The Targets and UNMET.md rows of figures test_independent_checks.py checks are not read
    here (the synthetic documents hold one of each); a ratio figure's row is."""
    numbers, texts, _ = read_docs(synthetic(SYN.cell))
    assert not [w for w in texts if w.row[-1] == "SOA margin" or (w.table == "targets" and w.row[1] == "SOA margin")]
    assert any(w.table == "targets" and w.row == ("tt", "rise delay") for w in numbers)


# --- the edge of each band ---------------------------------------------------------------------
# spec numbers echoed (reference point, target ratios) are exact: x2 and x0.5 cover them
BANDED = [(s, w) for s, w in NUMERIC if w.row != ("heading",) and not (w.column == "target" and w.index == 0)
          and not (w.table.startswith("load") and w.column == "load")]
EDGES = [(s, w, side, reach) for s, w in BANDED for side in (+1, -1) for reach in (0.9, 1.1)]


@pytest.mark.parametrize("syn,where,side,reach", EDGES,
                         ids=[f"{s}-{w}{'+' if d > 0 else '-'}{r:g}band" for s, w, d, r in EDGES])
def test_band_edge(syn, where, side, reach):
    """A value 1.1 bands from the expected one fails, one 0.9 bands away passes."""
    e = SYN_EXPECTED[syn][where]
    assert e.band > 0
    moved = edit(synthetic(syn), {where: e.value + side * reach * e.band})
    assert failures(moved, SYN_EXPECTED[syn]) == ({where} if reach > 1 else set())


# --- edits of the text itself ------------------------------------------------------------------
def _sub_once(text: str, pattern: str, repl: str) -> str:
    out, n = re.subn(pattern, repl, text, flags=re.M)
    assert n == 1, f"pattern {pattern!r} matched {n} times"
    return out


TT_RISE = Where("report", "reference", ("tt", "i->o", "rise delay"), OURS, 0)
# (id, doc, pattern, replacement, what must be reported: Wheres, or problems counted)
TEXT_CASES = [
    # a delay printed as an energy: same number, wrong unit
    ("delay-labelled-pJ", "report", r"^(\| tt \| i->o \| rise delay \| [\d.]+) ns", r"\1 pJ", {TT_RISE}),
    # a row written twice (a second tt rise delay row instead of the fall one)
    ("row-twice", "report", r"^\| tt \| i->o \| fall delay \|", "| tt | i->o | rise delay |", None),
    # the table's heading names another point: every heading figure is checked, not assumed
    ("heading-40fF", "report", r"^## At 10 fF load", "## At 40 fF load",
     {Where("report", "reference", ("heading",), "load", 0)}),
]


@pytest.mark.parametrize("case", TEXT_CASES, ids=[c[0] for c in TEXT_CASES])
def test_edited_text_is_caught(case):
    _, doc, pattern, repl, want = case
    docs = synthetic(SYN.cell)
    docs[doc] = _sub_once(docs[doc], pattern, repl)
    findings = [f for f in compare(docs, SYN_EXPECTED[SYN.cell]) if not f.ok]
    if want is None:    # a reading problem, and the fall row's figures missing
        assert any(f.note == "unreadable" for f in findings)
        assert {f.where for f in findings if f.note != "unreadable"} >= \
            {w for w in SYN_EXPECTED[SYN.cell] if w.row == ("tt", "i->o", "fall delay")}
    else:
        assert {f.where for f in findings} == want
