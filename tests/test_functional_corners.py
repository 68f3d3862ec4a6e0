"""Functional corners (spec functional_corners): every combinational cell, post-layout, at the
process corners and the cross-supply corners (vdd low with iovdd high, and the reverse), at the
spec's functional points: full swing on both edges of every arc.  The gate
(levelshifter.not_functional) names each failing corner and arc, with the point and the edge;
its figure 'corners not functional' (Flow.checks) is what UNMET.md and the report carry.

Failing cases, each one item among many: one arc at one corner at one point just past each term
of the verdict (the settled high level after the rise, the settled low level after the fall,
each delay past half the settle window, each delay and transition not measured), the rest as
simulated; the same just inside passes.  One failing arc of a corner beside one that passes
(the isolation cell's two) is named and counted.  One corner, one arc of a corner, one point of
an arc, or a run at another supply missing from the runs is named, and the flow refuses such
runs."""
from __future__ import annotations

import dataclasses
import json
import shutil

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import levelshifter
from ambiedgeio.flow import Flow, FlowError

from .conftest import SHIFTERS, over

pytestmark = pytest.mark.xdist_group("char")     # the characterisation fixture runs them


@pytest.fixture(scope="session")
def functional(flow, characterised):
    """name -> the cell's functional-corner runs, made with its characterisation (conftest)."""
    def get(name):
        characterised(name)
        return flow.functional_results(name)
    return get


def arc_keys(cell) -> list[str]:
    return [a.key for a in cell.arcs]


def missing(res: dict, cell, spec) -> list[str]:
    return levelshifter.missing_runs(res, arc_keys(cell), spec.functional_corners, spec.functional_points)


def each_run(res: dict):
    """(corner, arc, point index) of every point of every run."""
    return [(cn, a, k) for cn, arcs in res.items() for a, r in arcs.items() for k in range(len(r.points))]


def planted(res: dict, cn: str, arc: str, k: int, **values) -> dict:
    """The runs with point k of one arc at one corner given `values`, everything else as run."""
    r = res[cn][arc]
    pts = list(r.points)
    pts[k] = dataclasses.replace(pts[k], **values)
    return {**res, cn: {**res[cn], arc: dataclasses.replace(r, points=pts)}}


def flow_copy(flow, cell, spec, folder) -> Flow:
    """A flow in `folder` holding a copy of the cell's saved runs (characterisation, clamp and
    functional corners), for a gate to read a planted one in place of one of them."""
    out = Flow(spec, build=folder, views=folder / "views")
    for sub in ("char", "functional"):
        shutil.copytree(flow.build / cell.name / sub, out.dir(cell.name, sub), dirs_exist_ok=True)
    return out


def save_runs(f: Flow, cell, sub: str, runs: dict) -> None:
    """Runs {corner: {arc: Result}} written where the flow keeps them (sub: 'char/pex', 'functional')."""
    for cn, arcs in runs.items():
        (f.dir(cell.name, *sub.split("/")) / f"{cn}.json").write_text(
            json.dumps({k: r.to_dict() for k, r in arcs.items()}))


# --- every corner, arc and point was run -------------------------------------------------------------
@over(SHIFTERS)
def test_every_corner_and_point_is_run(cell, functional, spec):
    assert missing(functional(cell.name), cell, spec) == []


@over(SHIFTERS)
def test_one_corner_arc_or_point_missing_is_named(cell, functional, spec):
    """Each corner, each arc of each corner, each point of each arc in turn taken out (and each
    run moved to another supply): the check names it and nothing else."""
    res = functional(cell.name)
    for cn in res:
        assert missing({k: v for k, v in res.items() if k != cn}, cell, spec) == [f"{cn}: not run"]
        for a, r in res[cn].items():
            assert missing({**res, cn: {k: v for k, v in res[cn].items() if k != a}}, cell, spec) == \
                [f"{cn} {a}: not run"]
            for k, p in enumerate(r.points):
                cut = dataclasses.replace(r, points=r.points[:k] + r.points[k + 1:])
                assert missing({**res, cn: {**res[cn], a: cut}}, cell, spec) == \
                    [f"{cn} {a}: slew {p.slew} ns, load {p.load} pF not run"]
            moved = dataclasses.replace(r, iovdd=r.iovdd + 0.001)
            bad = missing({**res, cn: {**res[cn], a: moved}}, cell, spec)
            assert len(bad) == 1 and bad[0].startswith(f"{cn} {a}: run at vdd"), bad


@over(SHIFTERS)
def test_the_flow_refuses_runs_with_an_arc_missing(cell, functional, flow, spec, tmp_path):
    """A copy of the saved runs with the last arc of the last corner taken out: the flow's reader
    names it instead of handing the gate fewer arcs to pass."""
    functional(cell.name)
    copy = flow_copy(flow, cell, spec, tmp_path)
    cn, arc = list(spec.functional_corners)[-1], arc_keys(cell)[-1]
    f = copy.build / cell.name / "functional" / f"{cn}.json"
    f.write_text(json.dumps({k: v for k, v in json.loads(f.read_text()).items() if k != arc}))
    with pytest.raises(FlowError, match=f"incomplete \\({cn} {arc}: not run\\)"):
        copy.functional_results(cell.name)


# --- full swing: the gate over every corner and arc ---------------------------------------------------
@over(SHIFTERS)
def test_full_swing_at_every_functional_corner(cell, functional, spec):
    assert levelshifter.not_functional(functional(cell.name), spec) == {}


def _high(r, spec):
    return spec.thresholds["output_high_min_frac"] * r.v_out


def _low(r, spec):
    return spec.thresholds["output_low_max_frac"] * r.v_out


def _half(r, spec):
    return float(spec.sim["settle_ns"]) / 2


NOT_MEASURED = levelshifter.SENTINEL * 1e9      # a failed measurement, as the bench stores it
STEP = 1e-4                                     # V or ns: just past a limit
# term of the verdict -> (the field planted, its value just past, just inside, what the gate says)
TERMS = {
    "high level after the rise": ("v_high", lambda r, s: _high(r, s) - STEP, _high, "output high only"),
    "low level after the fall": ("v_low", lambda r, s: _low(r, s) + STEP, _low, "output low still"),
    "rise delay past half the window": ("cell_rise", lambda r, s: _half(r, s) + STEP, _half,
                                        "cell_rise {v:.6g} ns past half the settle window"),
    "fall delay past half the window": ("cell_fall", lambda r, s: _half(r, s) + STEP, _half,
                                        "cell_fall {v:.6g} ns past half the settle window"),
    "rise delay not measured": ("cell_rise", lambda r, s: NOT_MEASURED, lambda r, s: NOT_MEASURED + 1.0,
                                "cell_rise not measured"),
    "fall delay not measured": ("cell_fall", lambda r, s: NOT_MEASURED, lambda r, s: NOT_MEASURED + 1.0,
                                "cell_fall not measured"),
    "rise transition not measured": ("rise_transition", lambda r, s: 0.0, lambda r, s: STEP,
                                     "rise_transition not measured"),
    "fall transition not measured": ("fall_transition", lambda r, s: 0.0, lambda r, s: STEP,
                                     "fall_transition not measured"),
}


@over(SHIFTERS)
@pytest.mark.parametrize("side", ["just past", "just inside"])
@pytest.mark.parametrize("term", list(TERMS))
def test_one_point_of_one_arc_at_one_corner(cell, functional, spec, term, side):
    """Every point of every arc at every corner in turn, alone with the term just past its limit
    (the gate names that corner and arc, that point and that term, and nothing else) or just
    inside it (nothing to name)."""
    field, past, inside, says = TERMS[term]
    res = functional(cell.name)
    for cn, arc, k in each_run(res):
        r, p = res[cn][arc], res[cn][arc].points[k]
        v = (past if side == "just past" else inside)(r, spec)
        got = levelshifter.not_functional(planted(res, cn, arc, k, **{field: v}), spec)
        if side == "just inside":
            assert got == {}, (cn, arc, k, got)
            continue
        assert list(got) == [(cn, arc)] and len(got[(cn, arc)]) == 1, (cn, arc, k, got)
        (why,) = got[(cn, arc)]
        assert why.startswith(says.format(v=v)) and why.endswith(f"at slew {p.slew} ns, load {p.load} pF"), why


@over([n for n in SHIFTERS if len(manifest.get(n).arcs) > 1])
def test_one_failing_arc_of_a_corner_beside_one_that_passes(cell, functional, spec):
    """A cell of several arcs (the isolation cell's A -> X and ISO -> X): at each corner each arc
    in turn fails (its high level just past at the reference point) while the others pass.  The
    gate names that arc, whichever comes first; a gate keyed by corner alone kept the last arc's
    verdict and lost a failing first arc."""
    res = functional(cell.name)
    ref = (spec.reference["input_slew_ns"], spec.reference["load_pf"])
    for cn in res:
        for arc in arc_keys(cell):
            r = res[cn][arc]
            k = [(p.slew, p.load) for p in r.points].index(ref)
            got = levelshifter.not_functional(planted(res, cn, arc, k, v_high=_high(r, spec) - STEP), spec)
            assert list(got) == [(cn, arc)], (cn, arc, got)


# the cells whose manifest targets the figure: the flow counts their failing corners
COUNTED = [n for n in SHIFTERS if any(t.figure == "corners not functional" for t in manifest.get(n).targets)]


@over(COUNTED)
def test_the_flow_counts_one_failing_arc_at_one_corner(cell, functional, flow, spec, tmp_path):
    """The flow's figure on a copy of its saved runs: nothing as run; one arc at one corner just
    past its high level (the last arc at the last corner, the first at the first) is one corner."""
    res = functional(cell.name)
    assert _corners_not_functional(flow, cell, spec, res, tmp_path / "as_run") == 0.0
    ref = (spec.reference["input_slew_ns"], spec.reference["load_pf"])
    for cn, arc in ((list(res)[-1], arc_keys(cell)[-1]), (list(res)[0], arc_keys(cell)[0])):
        r = res[cn][arc]
        k = [(p.slew, p.load) for p in r.points].index(ref)
        bad = planted(res, cn, arc, k, v_high=_high(r, spec) - STEP)
        assert _corners_not_functional(flow, cell, spec, bad, tmp_path / cn) == 1.0


def _corners_not_functional(flow, cell, spec, runs: dict, folder) -> float:
    """The flow's figure on a copy of its saved runs whose functional runs are `runs`."""
    copy = flow_copy(flow, cell, spec, folder)
    save_runs(copy, cell, "functional", runs)
    return copy.checks(cell)["corners not functional"]["-"]


def test_the_spec_holds_the_cross_corners(spec):
    fc = spec.functional_corners
    cross = {(c.models["lv"], c.vdd, c.iovdd, c.temperature) for c in fc.values()}
    assert {("mos_ss", 1.08, 3.6, -40), ("mos_ss", 1.08, 3.6, 125), ("mos_ff", 1.32, 3.0, -40)} <= cross
    assert {c.models["lv"] for c in fc.values()} == {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"}


def test_an_output_that_cannot_swing_fails(spec):
    """A result whose settled high level is one step under the threshold is not functional."""
    p = levelshifter.Point(0.1, 0.01, 0.1, 0.1, 0.05, 0.05, {}, {}, 0.95 * 1.2 - 1e-4, 0.0)
    r = levelshifter.Result("x", "tt", "", 1.2, 3.3, 3.3, 1.2, points=[p])
    assert levelshifter.functional_failures(r, spec) == \
        [f"output high only {p.v_high:.4f} V (under 1.14 V) after its rise at slew 0.1 ns, load 0.01 pF"]
    ok = dataclasses.replace(p, v_high=0.95 * 1.2)
    assert levelshifter.functional_failures(dataclasses.replace(r, points=[ok]), spec) == []
