"""The check figures of every drawn combinational cell (Flow.checks and the worse-edge delay: what
report.md's Targets, functional-corner, safe-operating-area and clamp tables and UNMET.md print)
against an independent simulation of its Magic-extracted layout: our own decks
(tests/independent/bench.py, clamp.py), our own terminal-voltage watch (soa.py), our own folding
into figures (figures.py) and our own reading of the Markdown (docs.py).  Nothing from the
characteriser or the report writer is imported; which cell has which figure comes from its
manifest's targets and kind.

- SOA margin, per spec corner: every run the characterisation makes there (DC operating points
  at every input state, every grid point of every arc, an isolation cell's clamp runs), each
  transistor's largest voltage across two of its terminals, folded per device class against the
  spec's limit, the least over the classes.  The grid runs are those of test_independent.py
  (same decks, same worker by the xdist_group: bench.run simulates a deck once per process).
- corners not functional: every spec functional corner at every functional point, every arc.
- clamped output / clamped vdd current above leakage: the clamp decks of clamp.py.
- worse-edge delay: the grid's reference point.

Each comparison must catch a factor 2, a swapped edge or device class, a min taken for a max
(the SOA over one arc or one run only, a clamp figure over its DC runs only), a count off by one
and a value just outside its band (and pass one just inside): those cases are made here from the
independent figures and fed to the same comparison.  Which variants cannot change a figure (a
clamp figure without its iovdd-off runs) is asserted too, so that the claim stays true.

test_the_documents_are_today_s_flow closes the loop on the char worker, where the cells are
characterised anyway: the committed documents are what Flow.checks gives today."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.spec import Spec

from .independent import bench, check, clamp, docs, figures, soa

ROOT = Path(__file__).resolve().parent.parent
SPEC = Spec()
CORNERS = list(SPEC.corners)
POINTS = tuple((slew, load) for slew in SPEC.input_slews for load in SPEC.loads)   # as test_independent.py
REF = (SPEC.reference["input_slew_ns"], SPEC.reference["load_pf"])
COMBINATIONAL = [c.name for kind in ("levelshifter", "isolation") for c in manifest.select(stage="layout", kind=kind)]
PLANS = {name: bench.plan(manifest.get(name)) for name in COMBINATIONAL}
LIMITS = {k: float(v["max_v"]) for k, v in SPEC.data["soa"].items()}

FIGURES = figures.CHECK_FIGURES       # figure -> the unit the documents print it in
CLAMP_FIGURES = ("clamped output", "clamped vdd current above leakage")


def targets_of(name: str, figure: str) -> list:
    return [t for t in manifest.get(name).targets if t.figure == figure]


SOA_CELLS = [n for n in COMBINATIONAL if targets_of(n, "SOA margin")]
CLAMPED = [n for n in COMBINATIONAL if manifest.get(n).kind == "isolation"]        # the flow's clamp runs
FUNCTIONAL = [n for n in COMBINATIONAL if targets_of(n, "corners not functional")]
WORSE_EDGE = [n for n in COMBINATIONAL if targets_of(n, "worse-edge delay")]

# --- bands ----------------------------------------------------------------------------------------
# SOA: the characteriser and this bench run the same simulator, models and extraction; a peak
# voltage on a fast edge depends on where the steps fall.  Measured: this bench (max step 2 ps)
# and the flow (1 ps) agree to <= 0.5 mV on every cell and corner; this bench at 1 ps against
# 2 ps moved the worst peak by 0.4 mV, at 5 ps by 3 mV.  2 mV: four times what is seen, and far
# under the gaps the cases need (the two classes' margins differ by >= 0.13 V; one arc or one run
# only moves the figure by >= 0.1 V where it moves it at all).
SOA_BAND_V = 0.002
# Clamp: the output under clamp is a DC-like level (the DC runs agree to 4-5 digits); the vdd
# current's distance from the leakage is the input's displacement current C(V) x dV/dt on the
# ramps, a smooth function of the input's level: this bench at 400 steps per ramp against the
# flow's 200 agrees to 0.13 %; from 100 to 2000 steps it moved by at most 0.7 % (the max over more
# samples of a current solved to abstol = 1 pA on 0.6 nA: 0.2 %), at 50 steps by 2.4 %.  2 %:
# three times what the step does, far from a factor 2 and from the DC-only value (1e-4 x).
CLAMP_REL = 0.02
# Delays: as the Liberty check (check.TOLERANCE): 2 %, > 20x the step effect.
DELAY_REL = 0.02
# A count is exact.


def _group(name: str):
    # the worker of test_independent.py's grid runs of the cell: they are simulated once there
    return pytest.mark.xdist_group(f"independent-{name}")


def per_cell(names: list[str], argnames: str = "", values=lambda name: [()], ids=lambda v: "-".join(map(str, v))):
    params = [pytest.param(name, *v, id="-".join([name] + ([ids(v)] if argnames else [])), marks=_group(name))
              for name in names for v in values(name)]
    return pytest.mark.parametrize("cell" + (f",{argnames}" if argnames else ""), params, indirect=["cell"])


def each_corner(name: str):
    return [(c,) for c in CORNERS]


# --- the comparison -------------------------------------------------------------------------------
@dataclass
class Finding:
    what: str
    reported: float | str | None
    independent: float | str
    band: float = 0.0

    @property
    def ok(self) -> bool:
        if self.reported is None:
            return False
        if isinstance(self.independent, str):
            return self.reported == self.independent
        return abs(self.reported - self.independent) <= self.band      # NaN never agrees

    def __str__(self) -> str:
        if isinstance(self.independent, str) or self.reported is None:
            return f"{self.what}: reported {self.reported!r}, independent {self.independent!r}"
        return (f"{self.what}: reported {self.reported:.6g}, independent {self.independent:.6g}, "
                f"off by {self.reported - self.independent:+.3g} (band {self.band:.3g})")


def soa_band(margin: float) -> float:
    """The band of an SOA margin printed '.4g' (Targets, UNMET.md)."""
    return SOA_BAND_V + docs.half_digit(margin, 4)


def rel_band(value: float, rel: float, digits: int = 4) -> float:
    return rel * abs(value) + docs.half_digit(value, digits)


def met(target, value: float) -> bool:
    return (target.max is None or value <= target.max) and (target.min is None or value >= target.min)


def figure_findings(name: str, independent: dict[tuple[str, str], tuple[float, float]], text: dict) -> list[Finding]:
    """Each (corner, figure) -> (independent value, band) against the report's Targets row
    (today, met) and UNMET.md (a row exactly where the independent value misses its target,
    carrying the value)."""
    rows = {(r["corner"], r["figure"]): r for r in docs.table(text["report"], "Targets")}
    unmet = docs.unmet_rows(text["unmet"], name)
    out = []
    for (corner, fig), (value, band) in independent.items():
        (target,) = [t for t in targets_of(name, fig) if (t.corner is None) == (corner == "-")]
        row = rows.get((corner, fig))
        unit = FIGURES[fig]
        where = f"{name} {corner} {fig}"
        out.append(Finding(f"report Targets {where}", docs.number(row["today"], unit) if row else None, value, band))
        ok = met(target, value)
        out.append(Finding(f"report Targets {where} met", row["met"] if row else None, "yes" if ok else "no"))
        out.append(Finding(f"UNMET.md row {where}", "row" if (corner, fig) in unmet else "no row",
                           "no row" if ok else "row"))
        if (corner, fig) in unmet:
            out.append(Finding(f"UNMET.md {where}", docs.number(unmet[(corner, fig)], unit), value, band))
    return out


def agreement(findings: list[Finding]) -> str:
    return "\n".join(f"{'ok      ' if f.ok else 'MISMATCH'} {f}" for f in findings) + "\n"


def committed(name: str) -> dict[str, str]:
    return {"report": (manifest.get(name).folder / "report.md").read_text(), "unmet": (ROOT / "UNMET.md").read_text()}


def with_today(text: dict[str, str], name: str, corner: str, fig: str, value: float) -> dict[str, str]:
    """The documents with one figure's today value replaced (its Targets row and its UNMET.md row,
    if any), printed to 7 digits in the figure's unit."""
    new = f"{value:.7g} {FIGURES[fig]}"
    out = dict(text)
    head = f"| {corner} | {fig} | "
    lines = out["report"].splitlines(keepends=True)
    hits = [k for k, l in enumerate(lines) if l.startswith(head)]
    assert len(hits) == 1, f"{len(hits)} Targets rows {corner} {fig}"
    cells_ = lines[hits[0]].split("|")
    cells_[4] = f" {new} "                       # | corner | figure | target | today | met |
    lines[hits[0]] = "|".join(cells_)
    out["report"] = "".join(lines)
    head = f"| {name} | {corner} | {fig} | "
    out["unmet"] = "".join("|".join(c[:5] + [f" {new} "] + c[6:]) if l.startswith(head) else l
                           for l in out["unmet"].splitlines(keepends=True) for c in [l.split("|")])
    return out


def caught(name: str, corner: str, fig: str, value: float, independent: float, band: float) -> bool:
    """Whether the comparison of the documents reports a figure printed as `value`."""
    text = with_today(committed(name), name, corner, fig, value)
    return any(not f.ok for f in figure_findings(name, {(corner, fig): (independent, band)}, text)
               if f.what.startswith(("report Targets", "UNMET.md")) and not f.what.endswith(" met")
               and not f.what.startswith("UNMET.md row"))


def write_agreement(work: Path, name: str, what: str, findings: list[Finding]) -> None:
    d = work / "independent_checks" / name
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{what}.txt").write_text(agreement(findings))


# --- fixtures -------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def plan(cell) -> bench.Plan:
    return PLANS[cell.name]


@pytest.fixture(scope="module")
def dut(spec, extracted) -> bench.Dut:
    return bench.load_dut(extracted.netlist, extracted.subckt, spec.pre_layout)


@pytest.fixture(scope="module")
def devices(dut, plan) -> list[soa.Device]:
    return soa.devices(dut.text, dut.name, bench.connections(plan))


@pytest.fixture(scope="module")
def grid(cell, plan, spec, kit, dut, work):
    """corner -> check.SimCorner of every grid point, watched: test_independent.py's runs."""
    cache = {}

    def get(corner: str) -> check.SimCorner:
        if corner not in cache:
            cache[corner] = check.simulate(kit, spec, corner, dut, POINTS,
                                           work / "independent" / cell.name / corner, plan)
        return cache[corner]
    return get


@pytest.fixture(scope="module")
def clamps(cell, plan, spec, kit, dut, work):
    """corner -> clamp.Clamp of an isolation cell."""
    cache = {}

    def get(corner: str) -> clamp.Clamp:
        if corner not in cache:
            cache[corner] = clamp.simulate(kit, spec, check.conditions(spec, corner), dut, plan,
                                           clamp.roles(cell, plan),
                                           work / "independent_checks" / cell.name / "clamp" / corner)
        return cache[corner]
    return get


@pytest.fixture(scope="module")
def soa_runs(cell, grid, clamps, devices):
    """corner -> figures.SoaRuns: every run of the characterisation at that corner."""
    return lambda corner: figures.grid_runs(devices, grid(corner), clamps(corner) if cell.name in CLAMPED else None)


@pytest.fixture(scope="module")
def functional(cell, plan, spec, kit, dut, work) -> dict[str, figures.Functional]:
    senses = {a.key: a.sense for a in cell.arcs}
    th = spec.thresholds
    return {name: figures.functional(kit, figures.conditions(spec, fc), dut, plan, spec.functional_points, senses,
                                     work / "independent_checks" / cell.name / "functional" / name,
                                     th["output_high_min_frac"], th["output_low_max_frac"])
            for name, fc in spec.functional_corners.items()}


# --- coverage -------------------------------------------------------------------------------------
def test_every_target_is_checked_by_an_independent_bench():
    """Every target of every drawn combinational cell is a ratio against its kit cell
    (test_independent_report.py) or a figure of this file, and each figure here has its cells."""
    for name in COMBINATIONAL:
        for t in manifest.get(name).targets:
            assert t.is_ratio or t.figure in FIGURES, f"{name}: target '{t.figure}' is checked nowhere"
    assert SOA_CELLS == COMBINATIONAL and CLAMPED and FUNCTIONAL and WORSE_EDGE
    for name in COMBINATIONAL:
        assert bool(targets_of(name, "clamped output")) == (name in CLAMPED)


@per_cell(SOA_CELLS, "corner", each_corner)
def test_soa_watches_every_transistor_in_every_run(cell, plan, dut, devices, soa_runs, corner):
    """Every kit transistor of the extraction is watched on all six terminal pairs in every run,
    and the runs are those of the characterisation: every input state at DC, every grid point of
    every arc, and an isolation cell's four clamp runs."""
    assert len(devices) == dut.mos
    runs = soa_runs(corner)
    want = {("static",)} | {("arc", a.key, s, c) for a in plan.arcs for s, c in POINTS}
    if cell.name in CLAMPED:
        want |= {("clamp", r) for r in clamp.RUNS}
    assert set(runs.runs) == want
    pairs = set(soa.pairs(devices))
    assert all(set(r) == pairs for r in runs.runs.values())
    assert {d.kind for d in devices} == set(LIMITS)          # both classes: the figure is a min over two
    # the supplies are across some device in every cell here, and nothing exceeds what a run can make
    for r in runs.runs.values():
        assert all(0 <= v < 2 * SPEC.corners[corner].iovdd for v in r.values())


@per_cell(SOA_CELLS, "corner", each_corner)
def test_soa_margin_matches_the_documents(cell, soa_runs, corner, work):
    runs = soa_runs(corner)
    margin = runs.margin(LIMITS)
    findings = figure_findings(cell.name, {(corner, "SOA margin"): (margin, soa_band(margin))}, committed(cell.name))
    w = runs.worst()
    write_agreement(work, cell.name, f"soa_{corner}", findings + [
        Finding(f"(worst {k}: {x.v:.5f} V, {x.device} across {' - '.join(x.across)})", x.v, x.v) for k, x in w.items()])
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


@per_cell(SOA_CELLS, "corner", each_corner)
def test_soa_margin_is_not_borderline(cell, soa_runs, corner):
    """Met or not met is decided outside the band: the margin is further from its bound than
    the two benches can tell apart."""
    margin = soa_runs(corner).margin(LIMITS)
    (t,) = targets_of(cell.name, "SOA margin")
    assert abs(margin - t.min) > soa_band(margin), \
        f"{cell.name} {corner}: SOA margin {margin * 1e3:.2f} mV is within {soa_band(margin) * 1e3:.1f} mV of its bound"


def _net_of_report(text: str, plan: bench.Plan) -> str:
    """A node as the report names it (v(x1.a_728_34494#), v(vdd), v(A)) as this bench's net."""
    n = text.strip()
    assert n.startswith("v(") and n.endswith(")"), n
    n = n[2:-1]
    if n.lower().startswith("x1."):
        return f"{soa.INSTANCE}.{n[3:]}".lower()
    return bench.connections(plan)[n.lower()]


@per_cell(SOA_CELLS)
def test_soa_table_matches(cell, plan, soa_runs, devices, work):
    """report.md's safe-operating-area table: per corner, arc and class the worst voltage (the
    arc's runs with the DC operating points), and a device of that class across a pair that sees
    it."""
    rows = docs.table(committed(cell.name)["report"], "Safe operating area")
    findings, seen = [], set()
    by_name = {d.name: d for d in devices}
    for r in rows:
        corner, arc, kind = r["corner"], r["arc"], r["class"]
        seen.add((corner, arc, kind))
        runs = soa_runs(corner)
        w = runs.worst(lambda label, arc=arc: label == ("static",) or (label[0] == "arc" and label[1] == arc))
        v = docs.number(r["worst"], "V")
        findings.append(Finding(f"SOA table {corner} {arc} {kind} worst", v, w[kind].v, SOA_BAND_V + 0.0005))
        d = by_name.get(r["device"])
        a, b = (_net_of_report(x, plan) for x in r["across"].split(" - "))
        pair = tuple(sorted((a, b)))
        findings.append(Finding(f"SOA table {corner} {arc} {kind} device", "of its class across its pair" if
                                d is not None and d.kind == kind and a in d.nets and b in d.nets else r["device"],
                                "of its class across its pair"))
        fold = soa.fold(rr for label, rr in runs.runs.items() if label == ("static",) or label[:2] == ("arc", arc))
        findings.append(Finding(f"SOA table {corner} {arc} {kind} {r['across']}", fold.get(pair, math.nan),
                                w[kind].v, SOA_BAND_V))
    write_agreement(work, cell.name, "soa_table", findings)
    assert seen == {(c, a.key, k) for c in CORNERS for a in plan.arcs for k in LIMITS}
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


def _soa_variants(runs: figures.SoaRuns, plan: bench.Plan) -> dict[str, float]:
    """The SOA margin defined otherwise, each a way to get it wrong."""
    margins = runs.margins(LIMITS)
    lowest = min(margins, key=margins.get)
    out = {f"the class {k} instead of the least": m for k, m in margins.items() if k != lowest}
    out["max over the classes"] = max(margins.values())
    for a in plan.arcs:
        out[f"over {a.key} only"] = runs.margin(LIMITS, lambda label, a=a: label == ("static",)
                                                 or label[:2] == ("arc", a.key))
    out["over the DC operating points only"] = runs.margin(LIMITS, lambda label: label == ("static",))
    out["over the reference point only"] = min(
        runs.margin(LIMITS, lambda label, a=a: label == ("arc", a.key, *REF)) for a in plan.arcs)
    # a min for the max over the runs: the least stressed run's margin
    out["the run with the least stress"] = max(runs.margin(LIMITS, lambda label, x=x: label == x) for x in runs.runs)
    if any(label[0] == "clamp" for label in runs.runs):
        out["without the clamp runs"] = runs.margin(LIMITS, lambda label: label[0] != "clamp")
    worst = runs.worst()[lowest].v                   # the class that sets the figure
    out["the worst voltage doubled"] = LIMITS[lowest] - 2 * worst
    out["the worst voltage halved"] = LIMITS[lowest] - worst / 2
    return out


@per_cell(SOA_CELLS, "corner", each_corner)
def test_soa_figure_defined_otherwise_is_caught(cell, plan, soa_runs, corner, work):
    """Each variant, printed in the documents in place of the figure, is reported exactly where it
    moves the figure past its band; the class swap, a min for the max, the worst voltage doubled
    or halved and (with two arcs) one arc only always do."""
    runs = soa_runs(corner)
    margin = runs.margin(LIMITS)
    band = soa_band(margin)
    variants = _soa_variants(runs, plan)
    notes = []
    for what, v in variants.items():
        hit = caught(cell.name, corner, "SOA margin", v, margin, band)
        assert hit == (abs(v - margin) > band), what
        notes.append(Finding(f"SOA margin {what} ({'caught' if hit else 'no change'})", v, margin, band))
    write_agreement(work, cell.name, f"soa_variants_{corner}", notes)
    must = [w for w in variants if w.startswith(("the class", "max over", "the run with", "the worst voltage"))]
    if len(plan.arcs) > 1:
        must.append(max((w for w in variants if w.startswith("over ") and "->" in w),
                        key=lambda w: abs(variants[w] - margin)))
    for what in must:
        assert abs(variants[what] - margin) > band, f"{what}: {variants[what]:.5f} V, within the band of {margin:.5f} V"


EDGE_CASES = [(c, s, r) for c in CORNERS for s in (1, -1) for r in (0.9, 1.1)]


@per_cell(SOA_CELLS, "corner,side,reach", lambda name: EDGE_CASES,
          ids=lambda v: f"{v[0]}{'+' if v[1] > 0 else '-'}{v[2]:g}band")
def test_soa_band_edge(cell, soa_runs, corner, side, reach):
    margin = soa_runs(corner).margin(LIMITS)
    band = soa_band(margin)
    assert caught(cell.name, corner, "SOA margin", margin + side * reach * band, margin, band) == (reach > 1)


# --- the clamp --------------------------------------------------------------------------------------
def clamp_values(cl: clamp.Clamp, runs=clamp.RUNS) -> dict[str, float]:
    return {"clamped output": cl.out_frac(runs), "clamped vdd current above leakage": cl.current_na(runs)}


@per_cell(CLAMPED, "corner", each_corner)
def test_clamp_figures_match_the_documents(cell, clamps, corner, work):
    values = clamp_values(clamps(corner))
    ind = {(corner, f): (v, rel_band(v, CLAMP_REL)) for f, v in values.items() if targets_of(cell.name, f)}
    assert set(f for _, f in ind) == set(CLAMP_FIGURES)
    findings = figure_findings(cell.name, ind, committed(cell.name))
    write_agreement(work, cell.name, f"clamp_{corner}", findings)
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


@per_cell(CLAMPED)
def test_clamp_table_matches(cell, clamps, work):
    """report.md's clamp table: per corner and run the output's highest level and the vdd
    current's distance from the leakage, and the leakage itself."""
    rows = docs.table(committed(cell.name)["report"], "Clamp")
    findings, seen = [], set()
    for r in rows:
        cl = clamps(r["corner"])
        seen.add((r["corner"], r["run"]))
        if r["run"] == "leakage (reference)":
            findings.append(Finding(f"clamp {r['corner']} leakage", docs.number(r["vdd current off the leakage"], "A"),
                                    cl.leakage_a, rel_band(cl.leakage_a, CLAMP_REL)))
            continue
        x, i = cl.runs[r["run"]]["x_hi"], cl.current_a(r["run"])
        findings += [Finding(f"clamp {r['corner']} {r['run']} output max", docs.number(r["output max"], "V"), x,
                             rel_band(x, CLAMP_REL, 3)),
                     Finding(f"clamp {r['corner']} {r['run']} vdd current",
                             docs.number(r["vdd current off the leakage"], "A"), i, rel_band(i, CLAMP_REL))]
    write_agreement(work, cell.name, "clamp_table", findings)
    assert seen == {(c, r) for c in CORNERS for r in (*clamp.RUNS, "leakage (reference)")}
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


@per_cell(CLAMPED, "corner", each_corner)
def test_clamp_figure_defined_otherwise_is_caught(cell, clamps, corner, work):
    """Each variant printed in place of the figure is reported exactly where it moves the figure
    past its band: a factor 2, the DC runs only (a ramp's displacement current left out) and the
    least run for the worst always do.  The iovdd-off runs left out (or the iovdd-on ones) can
    only be caught where they change the figure: on a cell whose transistors sit on no iovdd (the
    I/O rails only pass over it) they do not, and that is asserted."""
    cl = clamps(corner)
    on = tuple(r for r in clamp.RUNS if not r.endswith("iovdd_off"))
    off = tuple(r for r in clamp.RUNS if r.endswith("iovdd_off"))
    notes = []
    for fig, value in clamp_values(cl).items():
        band = rel_band(value, CLAMP_REL)
        per_run = {r: clamp_values(cl, (r,))[fig] for r in clamp.RUNS}
        variants = {"x2": 2 * value, "x0.5": value / 2,
                    "DC runs only": clamp_values(cl, ("dc", "dc_iovdd_off"))[fig],
                    "the least run": min(per_run.values()),
                    "without the iovdd-off runs": clamp_values(cl, on)[fig],
                    "the iovdd-off runs only": clamp_values(cl, off)[fig]}
        for what, v in variants.items():
            hit = caught(cell.name, corner, fig, v, value, band)
            assert hit == (abs(v - value) > band), f"{fig} {what}"
            notes.append(Finding(f"{fig} {what} ({'caught' if hit else 'no change'})", v, value, band))
        for what in ("x2", "x0.5", "DC runs only", "the least run"):
            assert abs(variants[what] - value) > band, f"{fig}: '{what}' cannot be told apart"
        if "iovdd" not in bench.device_supplies(cell.schematic, cell.name):
            assert variants["without the iovdd-off runs"] == pytest.approx(value, rel=1e-9), fig
    write_agreement(work, cell.name, f"clamp_variants_{corner}", notes)


@per_cell(CLAMPED, "corner,side,reach", lambda name: EDGE_CASES,
          ids=lambda v: f"{v[0]}{'+' if v[1] > 0 else '-'}{v[2]:g}band")
def test_clamp_band_edge(cell, clamps, corner, side, reach):
    for fig, value in clamp_values(clamps(corner)).items():
        band = rel_band(value, CLAMP_REL)
        assert caught(cell.name, corner, fig, value + side * reach * band, value, band) == (reach > 1), fig


@per_cell(CLAMPED)
def test_the_clamp_bench_sees_an_output_that_follows(cell, plan, spec, kit, dut, work):
    """With the enable at its other level the output follows the data input: the same deck and
    figure then give an output near vdd, far above the clamp limit."""
    r = clamp.roles(cell, plan)
    free = clamp.Roles(r.data, r.enable, r.output, 1 - r.level, r.clamp)
    cond = check.conditions(spec, CORNERS[0])
    raw = bench.run(kit, clamp.deck(kit, cond, dut, plan, free, "dc", spec.data["isolation"]["clamp"],
                                    spec.reference["load_pf"], watch=False),
                    work / "independent_checks" / cell.name / "clamp_released", clamp.MEASURES + ("i_ref",))
    assert raw["x_hi"] > 0.95 * cond.vdd > float(spec.data["isolation"]["clamp"]["output_max_frac"]) * cond.vdd


# --- functional corners ---------------------------------------------------------------------------
@per_cell(FUNCTIONAL)
def test_corners_not_functional_matches_the_documents(cell, functional, work):
    count = float(sum(not f.ok for f in functional.values()))
    findings = figure_findings(cell.name, {("-", "corners not functional"): (count, 0.0)}, committed(cell.name))
    findings += [Finding(f"independent: {n} functional", "yes" if f.ok else "; ".join(f.failures()), "yes")
                 for n, f in functional.items()]
    write_agreement(work, cell.name, "functional", findings)
    bad = [str(f) for f in findings[:len(findings) - len(functional)] if not f.ok]
    assert not bad, "\n".join(bad)
    # every spec corner at every spec point, every arc
    assert set(functional) == set(SPEC.functional_corners)
    for f in functional.values():
        assert {k: [(e.slew, e.load) for e in es] for k, es in f.edges.items()} == \
            {a.key: [tuple(p) for p in SPEC.functional_points] for a in cell.arcs}


@per_cell(FUNCTIONAL, "off", lambda name: [(-1,), (1,), (0,)], ids=lambda v: f"{v[0]:+d}")
def test_a_count_off_by_one_is_caught(cell, functional, off):
    count = float(sum(not f.ok for f in functional.values()))
    assert caught(cell.name, "-", "corners not functional", count + off, count, 0.0) == (off != 0)


@per_cell(FUNCTIONAL)
def test_a_corner_that_cannot_swing_is_counted(cell, plan, spec, kit, dut, work):
    """The judge is not blind: at a corner with the I/O supply at 0.5 V (an hv gate's threshold)
    the output cannot follow, and the corner counts as not functional."""
    fc = spec.functional_corners[next(iter(spec.functional_corners))]
    cond = bench.Conditions("iovdd_0v5", fc.models["lv"], fc.models["hv"], fc.vdd, 0.5, fc.temperature)
    th = spec.thresholds
    f = figures.functional(kit, cond, dut, plan, [REF], {a.key: a.sense for a in cell.arcs},
                           work / "independent_checks" / cell.name / "functional_iovdd_0v5",
                           th["output_high_min_frac"], th["output_low_max_frac"])
    assert not f.ok, "an I/O supply at 0.5 V passed as functional"


@per_cell(FUNCTIONAL)
def test_functional_table_matches(cell, plan, functional, work):
    """report.md's functional-corner table: per corner its worst delay (both edges, every arc and
    point), the worst voltage of each device class over its runs, and whether it is functional."""
    rows = {r["corner"]: r for r in docs.table(committed(cell.name)["report"], "Functional corners")}
    assert set(rows) == set(functional)
    findings = []
    for name, f in functional.items():
        r, fc = rows[name], SPEC.functional_corners[name]
        d = f.worst_delay()
        findings += [Finding(f"{name} vdd", docs.number(r["vdd"], "V"), fc.vdd),
                     Finding(f"{name} iovdd", docs.number(r["iovdd"], "V"), fc.iovdd),
                     Finding(f"{name} T", docs.number(r["T"], "C"), float(fc.temperature)),
                     Finding(f"{name} models", r["models"], fc.models["lv"]),
                     Finding(f"{name} worst delay", docs.number(r["worst delay"], "ns"), d, DELAY_REL * d + 0.5e-3),
                     Finding(f"{name} functional", r["functional"].split(":")[0], "yes" if f.ok else "no")]
        w = f.runs.worst()
        for kind, col in (("sg13_lv", "SOA worst lv"), ("sg13_hv", "SOA worst hv")):
            findings.append(Finding(f"{name} {col}", docs.number(r[col], "V"), w[kind].v, SOA_BAND_V + 0.0005))
    write_agreement(work, cell.name, "functional_table", findings)
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


# --- worse-edge delay -----------------------------------------------------------------------------
def _worse_edge_targets(name: str) -> list:
    ts = targets_of(name, "worse-edge delay")
    for t in ts:
        assert t.corner in SPEC.corners, f"{name}: worse-edge delay at '{t.corner}' (one spec corner)"
    return ts


def _ref_edge(sim: check.SimCorner, arc: str) -> bench.Edge:
    (e,) = [e for e in sim.arcs[arc] if (e.slew, e.load) == REF]
    return e


@per_cell(WORSE_EDGE)
def test_worse_edge_delay_matches_the_documents(cell, grid, work):
    """The Targets row (and UNMET.md) and the reference-point table's 'ours (layout)' entry."""
    ind, findings = {}, []
    rows = docs.table(committed(cell.name)["report"], "At ")
    for t in _worse_edge_targets(cell.name):
        arc = t.arc or cell.arcs[0].key
        d = figures.worse_edge(_ref_edge(grid(t.corner), arc))
        ind[(t.corner, t.figure)] = (d, rel_band(d, DELAY_REL))
        (row,) = [r for r in rows if (r["corner"], r["arc"], r["figure"]) == (t.corner, arc, t.figure)]
        findings.append(Finding(f"reference table {t.corner} {arc} ours", docs.number(row["ours (layout)"], "ns"), d,
                                DELAY_REL * d + 0.5e-3))
    findings = figure_findings(cell.name, ind, committed(cell.name)) + findings
    write_agreement(work, cell.name, "worse_edge", findings)
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


@per_cell(WORSE_EDGE)
def test_worse_edge_defined_otherwise_is_caught(cell, grid):
    """The better edge (rise and fall swapped in the max: a min for the max), a factor 2 and a
    value just outside the band are reported; one just inside passes."""
    for t in _worse_edge_targets(cell.name):
        e = _ref_edge(grid(t.corner), t.arc or cell.arcs[0].key)
        d = figures.worse_edge(e)
        band = rel_band(d, DELAY_REL)
        better = min(e.values["cell_rise"], e.values["cell_fall"])
        assert abs(better - d) > band, "rise and fall within a band: a swap cannot be seen"
        for wrong in (better, 2 * d, d / 2, d + 1.1 * band, d - 1.1 * band):
            assert caught(cell.name, t.corner, t.figure, wrong, d, band), wrong
        for near in (d + 0.9 * band, d - 0.9 * band):
            assert not caught(cell.name, t.corner, t.figure, near, d, band), near


# --- the documents are today's flow -----------------------------------------------------------------
@pytest.mark.xdist_group("char")
@pytest.mark.parametrize("cell", SOA_CELLS, indirect=True)
def test_the_documents_are_today_s_flow(cell, flow, characterised, spec):
    """The committed report.md Targets rows of the figures above are what Flow.checks (and the
    characterisation's reference point) give on this worker's fresh run, to the printed digits:
    the independent comparisons above read the documents."""
    characterised(cell.name)
    checks = flow.checks(cell)
    res = flow.results(cell.name)
    rows = {(r["corner"], r["figure"]): r for r in docs.table(committed(cell.name)["report"], "Targets")}
    bad = []
    for t in cell.targets:
        if t.figure not in FIGURES:
            continue
        for corner in (CORNERS if t.corner == "each" else [t.corner or "-"]):
            if t.figure == "worse-edge delay":
                p = res[corner][t.arc or cell.arcs[0].key].point(*REF)
                value = max(p.cell_rise, p.cell_fall)
            else:
                value = checks[t.figure][corner]
            printed = docs.number(rows[(corner, t.figure)]["today"], FIGURES[t.figure])
            if abs(printed - value) > docs.half_digit(value, 4) * 1.0001:
                bad.append(f"{corner} {t.figure}: report {printed:g}, flow today {value:.6g}")
    assert not bad, "\n".join(bad)
