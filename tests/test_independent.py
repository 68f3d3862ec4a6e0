"""Every Liberty entry type of the committed views against an independent simulation of the
Magic-extracted layout: our own decks (tests/independent/bench.py: one deck per point, PULSE
input, .measure in the netlist), our own Liberty reader and our own comparison.  Nothing from
the characteriser, the view writer or the report is imported.

Per corner the bench runs the spec's reference point (mid grid), the slowest input with the
largest load (corner of the transition tables) and the slowest input with the lightest load
(the input charge peaks at the slowest ramp, where the output's swing couples back into i), all
grid points, so nothing is interpolated.  The same comparison must catch: each entry scaled by 2
and by 0.5, rise and fall swapped, the arc made negative_unate, a min taken for a max, and a
value just outside its band (and pass one just inside)."""
from __future__ import annotations

import re

import pytest

from ambiedgeio.spec import Spec

from .conftest import SHIFTERS, over
from .independent import bench, check, liberty

SPEC = Spec()
CORNERS = list(SPEC.corners)
MID = (SPEC.reference["input_slew_ns"], SPEC.reference["load_pf"])
POINTS = (MID, (SPEC.input_slews[-1], SPEC.loads[-1]), (SPEC.input_slews[-1], SPEC.loads[0]))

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


def _move_one(name: str, k: float):
    """Move a single value: a table's entry at the reference point, or a scalar."""
    def corrupt(view: liberty.CellView) -> None:
        if name in view.tables:
            t = view.tables[name]
            t.values[t.index_1.index(MID[0])][t.index_2.index(MID[1])] *= k
        else:
            view.scalars[name] *= k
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


def _sub_once(pattern: str, repl: str, text: str) -> str:
    out, n = re.subn(pattern, repl, text)
    assert n == 1, f"corruption pattern {pattern!r} matched {n} times"
    return out


# text edits of the committed Liberty: (id, pattern, replacement, entry types that must be reported)
TEXT_CASES = [
    # the bench sees o follow i: an arc written negative_unate must be reported
    ("negative_unate", r"timing_sense\s*:\s*positive_unate", "timing_sense : negative_unate",
     {"timing_sense"}),
    ("function-inverted", r'function\s*:\s*"i"', 'function : "!i"', {"function"}),
    ("time_unit-ps", r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"', {"time_unit"}),
    ("slew_lower-20pct", r"slew_lower_threshold_pct_rise\s*:\s*10\b",
     "slew_lower_threshold_pct_rise : 20", {"slew_lower_threshold_pct_rise"}),
    ("output_threshold-40pct", r"output_threshold_pct_fall\s*:\s*50\b",
     "output_threshold_pct_fall : 40", {"output_threshold_pct_fall"}),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", TEXT_CASES, ids=[c[0] for c in TEXT_CASES])
def test_edited_text_is_caught(cell, committed_liberty, simulated, corner, case):
    _, pattern, repl, kinds = case
    text = _sub_once(pattern, repl, liberty_text(committed_liberty, corner))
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
                     f"cell_leakage_power : {lo:.5g};", text)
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
                     f"capacitance : {min(rise, fall):.5g};", text)
    found = {f.kind for f in check.mismatches(liberty.read_cell(text, cell.name), simulated(corner))}
    assert found == {"capacitance"}


# --- the edge of each band ----------------------------------------------------------------------
BAND = [(n, side, reach) for n in ENTRIES for side in (+1, -1) for reach in (0.5, 1.5)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name,side,reach", BAND,
                         ids=[f"{n}{'+' if s > 0 else '-'}{r:g}tol" for n, s, r in BAND])
def test_band_edge(cell, committed_liberty, simulated, corner, name, side, reach):
    """A value moved by 1.5 x its band must fail, one moved by 0.5 x its band must pass."""
    view = liberty.read_cell(liberty_text(committed_liberty, corner), cell.name)
    _move_one(name, 1 + side * reach * check.TOLERANCE[_kind(name)])(view)
    found = {f.kind for f in check.mismatches(view, simulated(corner))}
    assert found == ({_kind(name)} if reach > 1 else set())
