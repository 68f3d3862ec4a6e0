"""Every Liberty entry type of the committed views against an independent simulation of the
Magic-extracted layout: our own decks (tests/independent/bench.py: one deck per point, PULSE
input, .measure in the netlist), our own Liberty reader and our own comparison.  Nothing from
the characteriser, the view writer or the report is imported.

Per corner the bench runs every point of the characterisation grid (every input slew with every
load), so every entry of every table is re-simulated and nothing is interpolated; the pin
capacitances (the worst case over the grid) and the leakages come from the same runs and a DC
deck.  The same comparison must catch: each entry scaled by 2 and by 0.5 (each table whole,
and each single entry at every grid point, found at that entry), rise and fall swapped, the
arc made negative_unate, a min taken for a max, and a value just outside its band (and pass
one just inside), at every grid point."""
from __future__ import annotations

import re

import pytest

from ambiedgeio.spec import Spec

from .conftest import SHIFTERS, over
from .independent import bench, check, liberty

SPEC = Spec()
CORNERS = list(SPEC.corners)
# every grid point (the spec's reference point is one of them)
POINTS = tuple((slew, load) for slew in SPEC.input_slews for load in SPEC.loads)

pytestmark = [pytest.mark.xdist_group("char"), over(SHIFTERS)]


@pytest.fixture(scope="module")
def dut(spec, extracted) -> bench.Dut:
    return bench.load_dut(extracted.netlist, extracted.subckt, spec.pre_layout)


@pytest.fixture(scope="module")
def simulated(cell, spec, kit, dut, work):
    """corner -> check.SimCorner, simulated once per worker on first use."""
    cache: dict[str, check.SimCorner] = {}

    def get(corner: str) -> check.SimCorner:
        if corner not in cache:
            cache[corner] = check.simulate(kit, spec, corner, dut, POINTS,
                                           work / "independent" / cell.name / corner)
        return cache[corner]
    return get


def liberty_text(committed_liberty, corner: str) -> str:
    return committed_liberty[corner].read_text()


def agreement(findings: list[check.Finding]) -> str:
    rows = []
    for f in findings:
        if isinstance(f.lib, str):
            rows.append(f"{f.entry:42s} {f.lib!s:>14s} {f.sim!s:>14s}  "
                        f"{'ok' if f.ok else 'MISMATCH'}")
        else:
            rows.append(f"{f.entry:42s} {f.lib:14.6g} {f.sim:14.6g} {100 * f.rel:+8.3f} %"
                        f" (band {100 * f.tol:g} %)  {'ok' if f.ok else 'MISMATCH'}")
    return "\n".join([f"{'entry':42s} {'Liberty':>14s} {'simulated':>14s}"] + rows) + "\n"


# --- the bench itself ---------------------------------------------------------------------------
def test_bench_netlist(spec, extracted, dut):
    """The bench simulates the extracted cell as extracted: same ports in the same order, every
    kit MOS call with the spec's pre_layout, only capacitor-held nodes grounded."""
    assert dut.ports == extracted.ports
    x_lines = [l for l in dut.text.splitlines() if l.startswith("X")]
    mos = [l for l in x_lines if re.search(r"\ssg13_(lv|hv)_[np]mos\s", l)]
    assert len(mos) == dut.mos == len(x_lines) > 0
    assert all(l.split()[-1] == f"pre_layout={spec.pre_layout}" for l in mos)
    device_nodes = {n for l in x_lines for n in l.split()[1:5]}
    assert not set(dut.grounded) & (device_nodes | set(dut.ports))
    assert not any(n in dut.text.split() for n in dut.grounded)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_states(spec, simulated, corner):
    """The two leakage states are what they claim: o low with i low, high with i high."""
    s = simulated(corner).static
    io = spec.corners[corner].iovdd
    assert s.vo_low <= spec.thresholds["output_low_max_frac"] * io
    assert s.vo_high >= spec.thresholds["output_high_min_frac"] * io
    assert all(v > 0 for v in s.power.values())


# --- the committed views against the bench ------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_views_match_independent_bench(cell, committed_liberty, simulated, work, corner):
    view = liberty.read_cell(liberty_text(committed_liberty, corner), cell.name)
    findings = check.compare(view, simulated(corner))
    report = work / "independent" / cell.name / corner / "agreement.txt"
    report.write_text(agreement(findings))
    assert {f.kind for f in findings} == check.ENTRY_TYPES, "an entry type went unchecked"
    bad = [f for f in findings if not f.ok]
    assert not bad, f"{corner}: Liberty disagrees with the independent bench:\n" + \
        "\n".join(map(str, bad))


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_covers_every_grid_point(cell, committed_liberty, simulated, corner):
    """Every entry of every table the view holds was compared: the bench's points are the whole
    grid of each table, read from the Liberty's own index (a grid grown without the bench fails)."""
    view = liberty.read_cell(liberty_text(committed_liberty, corner), cell.name)
    findings = check.compare(view, simulated(corner))
    assert set(view.tables) == set(check.TABLES)
    for name, t in view.tables.items():
        grid = {(x1, x2) for x1 in t.index_1 for x2 in t.index_2}
        seen = [f.point for f in findings if f.kind == name]
        assert sorted(seen) == sorted(grid), f"{name}: compared at {sorted(seen)}, grid {sorted(grid)}"


# --- corruptions the same comparison must catch -------------------------------------------------
def _scale(name: str, k: float):
    def corrupt(view: liberty.CellView) -> None:
        if name in view.tables:
            t = view.tables[name]
            t.values = [[v * k for v in row] for row in t.values]
        else:
            view.scalars[name] *= k
    return corrupt


def _swap(*pairs: tuple[str, str]):
    def corrupt(view: liberty.CellView) -> None:
        for a, b in pairs:
            d = view.tables if a in view.tables else view.scalars
            d[a], d[b] = d[b], d[a]
    return corrupt


def _kind(name: str) -> str:
    return check.entry_type(name)


ENTRIES = check.TABLES + check.SCALARS
CASES = []    # (id, corrupt(view), entry types that must be reported)
for _n in ENTRIES:
    for _k in (2.0, 0.5):
        CASES.append((f"{_n}*{_k:g}", _scale(_n, _k), {_kind(_n)}))
for _a, _b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
               ("rise_power@iovdd", "fall_power@iovdd"), ("rise_power@vdd", "fall_power@vdd")):
    CASES.append((f"swap-{_a}-{_b}", _swap((_a, _b)), {_a, _b}))
# a swapped supply: both internal_power groups, or one state's two leakage values
CASES.append(("swap-internal_power-vdd-iovdd",
              _swap(("rise_power@iovdd", "rise_power@vdd"), ("fall_power@iovdd", "fall_power@vdd")),
              {"rise_power@iovdd", "rise_power@vdd", "fall_power@iovdd", "fall_power@vdd"}))
for _s in check.STATES:
    CASES.append((f"swap-leakage@{_s}-vdd-iovdd",
                  _swap((f"leakage@{_s}@vdd", f"leakage@{_s}@iovdd")), {"leakage_power"}))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_corrupted_view_is_caught(cell, committed_liberty, simulated, corner, case):
    _, corrupt, kinds = case
    view = liberty.read_cell(liberty_text(committed_liberty, corner), cell.name)   # a fresh copy
    corrupt(view)
    found = {f.kind for f in check.mismatches(view, simulated(corner))}
    assert found == kinds, f"expected a mismatch in exactly {kinds}, got {found or 'none'}"


def _move_at(name: str, point: tuple[float, float], k: float):
    """Scale a single table entry, at `point`."""
    def corrupt(view: liberty.CellView) -> None:
        t = view.tables[name]
        t.values[t.index_1.index(point[0])][t.index_2.index(point[1])] *= k
    return corrupt


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("k", [2.0, 0.5])
@pytest.mark.parametrize("name", check.TABLES)
def test_single_entry_scaled_is_caught_at_every_point(cell, committed_liberty, simulated, corner,
                                                      name, k):
    """One entry x2 (x0.5), at each grid point in turn, is reported at that entry and nowhere
    else: no entry of any table rests on the characteriser's own staleness check."""
    text = liberty_text(committed_liberty, corner)
    sim = simulated(corner)
    for point in POINTS:
        view = liberty.read_cell(text, cell.name)
        _move_at(name, point, k)(view)
        found = [(f.kind, f.point) for f in check.mismatches(view, sim)]
        assert found == [(name, point)], f"{name} x{k:g} at {point}: reported {found or 'nothing'}"


def _sub_once(pattern: str, repl: str, text: str, cell: str | None = None) -> str:
    """The one match of pattern replaced: in the library's own attributes, or inside the group of
    `cell` (the library holds other cells too)."""
    a, b = _group_span(text, cell) if cell else (0, len(text))
    out, n = re.subn(pattern, repl, text[a:b])
    assert n == 1, f"corruption pattern {pattern!r} matched {n} times"
    return text[:a] + out + text[b:]


def _group_span(text: str, cell: str) -> tuple[int, int]:
    """Where `cell (name) { ... }` lies in the text (braces counted)."""
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    assert m, f"no cell group {cell}"
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return m.start(), i


# text edits of the committed Liberty: (id, pattern, replacement, entry types that must be reported)
TEXT_CASES = [
    # the bench sees o follow i: an arc written negative_unate must be reported (in the cell's group)
    ("negative_unate", r"timing_sense\s*:\s*positive_unate", "timing_sense : negative_unate",
     {"timing_sense"}, True),
    ("function-inverted", r'function\s*:\s*"i"', 'function : "!i"', {"function"}, True),
    ("time_unit-ps", r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"', {"time_unit"}, False),
    ("slew_lower-20pct", r"slew_lower_threshold_pct_rise\s*:\s*10\b",
     "slew_lower_threshold_pct_rise : 20", {"slew_lower_threshold_pct_rise"}, False),
    ("output_threshold-40pct", r"output_threshold_pct_fall\s*:\s*50\b",
     "output_threshold_pct_fall : 40", {"output_threshold_pct_fall"}, False),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", TEXT_CASES, ids=[c[0] for c in TEXT_CASES])
def test_edited_text_is_caught(cell, committed_liberty, simulated, corner, case):
    _, pattern, repl, kinds, in_cell = case
    text = _sub_once(pattern, repl, liberty_text(committed_liberty, corner), cell.name if in_cell else None)
    found = {f.kind for f in check.mismatches(liberty.read_cell(text, cell.name), simulated(corner))}
    assert found == kinds, f"expected a mismatch in exactly {kinds}, got {found or 'none'}"


def _leak_sums(view: liberty.CellView) -> dict[str, float]:
    return {s: sum(view.scalars[f"leakage@{s}@{p}"] for p in check.SUPPLIES) for s in check.STATES}


@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_leakage_is_caught(cell, committed_liberty, simulated, corner):
    text = liberty_text(committed_liberty, corner)
    sums = _leak_sums(liberty.read_cell(text, cell.name))
    lo, hi = min(sums.values()), max(sums.values())
    # the case means something only if the states differ by more than the band
    assert (hi - lo) / hi > check.TOLERANCE["cell_leakage_power"]
    text = _sub_once(r"(?<![\w])cell_leakage_power\s*:\s*[^;]+;",
                     f"cell_leakage_power : {lo:.5g};", text, cell.name)
    found = {f.kind for f in check.mismatches(liberty.read_cell(text, cell.name), simulated(corner))}
    assert found == {"cell_leakage_power"}


# At tt rise_ and fall_capacitance are 0.3 % apart, inside the 1 % band, so min-for-max cannot be
# seen there; at ss they are 2 % apart.  The gap is asserted, so the case cannot go vacuous.
@pytest.mark.parametrize("corner", ["ss"])
def test_min_for_max_capacitance_is_caught(cell, committed_liberty, simulated, corner):
    text = liberty_text(committed_liberty, corner)
    view = liberty.read_cell(text, cell.name)
    rise, fall = view.scalars["rise_capacitance"], view.scalars["fall_capacitance"]
    assert abs(rise - fall) / max(rise, fall) > check.TOLERANCE["capacitance"]
    text = _sub_once(r"(?<![\w])capacitance\s*:\s*[^;]+;",
                     f"capacitance : {min(rise, fall):.5g};", text, cell.name)
    found = {f.kind for f in check.mismatches(liberty.read_cell(text, cell.name), simulated(corner))}
    assert found == {"capacitance"}


# --- the edge of each band ----------------------------------------------------------------------
BAND = [(n, side, reach) for n in ENTRIES for side in (+1, -1) for reach in (0.5, 1.5)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name,side,reach", BAND,
                         ids=[f"{n}{'+' if s > 0 else '-'}{r:g}tol" for n, s, r in BAND])
def test_band_edge(cell, committed_liberty, simulated, corner, name, side, reach):
    """A value moved by 1.5 x its band from the simulated one must fail, one moved by 0.5 x its
    band must pass: a table's entry at every grid point in turn, or a scalar."""
    text = liberty_text(committed_liberty, corner)
    sim = simulated(corner)
    kind = _kind(name)
    for point in POINTS if name in check.TABLES else [None]:
        view = liberty.read_cell(text, cell.name)
        f = next(f for f in check.compare(view, sim) if f.kind == kind and f.point == point
                 and (point is not None or f.entry == name))
        # from the simulated value, so that the case does not lean on today's small deviation
        value = f.sim + side * reach * f.tol * abs(f.sim)
        if point is None:
            view.scalars[name] = value
        else:
            t = view.tables[name]
            t.values[t.index_1.index(point[0])][t.index_2.index(point[1])] = value
        found = [(g.kind, g.point) for g in check.mismatches(view, sim)]
        assert found == ([(kind, point)] if reach > 1 else []), \
            f"{name} at {point} moved {side * reach:+g} x its band: reported {found or 'nothing'}"
