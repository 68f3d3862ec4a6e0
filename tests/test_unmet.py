"""UNMET.md lists exactly the target figures not met today, over every cell of the library and
every target of its manifest: a level shifter's measured now against its kit cell with the same
bench, a cell whose figures cannot be measured yet with each of its targets as 'not measured'.
Each row carries the issue its target names.  A figure just outside its band counts as unmet."""
from __future__ import annotations

import re

import pytest

from ambiedgeio import manifest, report
from ambiedgeio.manifest import Target
from ambiedgeio.flow import ROOT

from .conftest import SHIFTERS, over

ROW = re.compile(r"^\| (\S+) \| (\S+) \| ([^|]+?) \| ((?:<=|>=)[^|]*?) \| ([^|]+?) \| #(\d+) \|$", re.M)
# a sequential cell's rows are checked against its committed results in tests/test_detse.py
MEASURED = set(SHIFTERS) | {c.name for c in manifest.select(kind="sequential")}
UNMEASURED = [c.name for c in manifest.library().values() if c.name not in MEASURED]


def unmet_rows(text: str) -> dict[tuple[str, str, str], tuple[str, str, int]]:
    """(cell, corner, figure) -> (target, today, issue) of each row."""
    return {(c, k, f): (t, v, int(i)) for c, k, f, t, v, i in ROW.findall(text)}


def committed(cell: str) -> dict:
    return {k: v for k, v in unmet_rows((ROOT / "UNMET.md").read_text()).items() if k[0] == cell}


@pytest.fixture(scope="module")
def figures(flow, cell, char, cell_gds):
    flow.kit_reference(cell.name)
    return flow.figures(cell.name)


@pytest.mark.xdist_group("char")
@over(SHIFTERS)
def test_unmet_lists_exactly_the_unmet_figures(cell, figures):
    assert set(committed(cell.name)) == {(f.cell, f.corner, f.name) for f in figures if not f.met}


@pytest.mark.xdist_group("char")
@over(SHIFTERS)
def test_unmet_values_are_today_s(cell, figures):
    rows = committed(cell.name)
    for f in figures:
        if not f.met:
            today = rows[(f.cell, f.corner, f.name)][1]
            assert float(today.split()[0]) == pytest.approx(f.ours, rel=2e-3), f.name


@pytest.mark.xdist_group("char")
@over(SHIFTERS)
def test_every_target_is_measured(cell, figures, spec):
    for t in cell.targets:
        corners = report.target_corners(t, spec)
        assert sorted(f.corner for f in figures if f.target == t) == sorted(corners), t.figure
    assert all(f.ours is not None for f in figures)
    assert all(f.kit > 0 and f.ours > 0 for f in figures if f.target.is_ratio)


def test_every_row_is_a_target_and_carries_its_issue(spec):
    """Every row names a cell of the library and one of its targets, with that target's issue;
    a cell whose figures cannot be measured yet (no layout, no report for its kind) has every
    target as a row, 'not measured'."""
    rows = unmet_rows((ROOT / "UNMET.md").read_text())
    assert rows
    lib = manifest.library()
    for (cell, corner, figure), (_, _, issue) in rows.items():
        assert cell in lib, f"UNMET.md lists {cell}, which is no cell of the library"
        assert issue in {t.issue for t in lib[cell].targets if t.figure == figure}, (cell, figure)
    for cell in UNMEASURED:
        want = {(cell, k, t.figure): ("not measured", t.issue)
                for t in lib[cell].targets for k in report.target_corners(t, spec)}
        assert {k: (v[1], v[2]) for k, v in committed(cell).items()} == want


# --- the comparator alone, on synthetic figures -------------------------------------------------
class _Spec:
    reference = {"load_pf": 0.01, "input_slew_ns": 0.1}
    corners = {"tt": None}


def _cell(**target) -> manifest.Cell:
    t = Target(figure="rise delay", issue=7, corner="each", **target)
    return manifest.Cell("c", "", "levelshifter", "layout", 1, "", (), {}, (), manifest.KitCell("k", "sg13g2_io"),
                      (t,), ROOT)


@pytest.mark.parametrize("bound,factor,met", [
    ({"ratio_max": 0.5}, 1.001, False), ({"ratio_max": 0.5}, 0.999, True),
    ({"ratio_min": 0.5}, 0.999, False), ({"ratio_min": 0.5}, 1.001, True),
    ({"max": 0.5, "unit": "ns"}, 1.001, False), ({"max": 0.5, "unit": "ns"}, 0.999, True),
    ({"min": 0.5, "unit": "ns"}, 0.999, False), ({"min": 0.5, "unit": "ns"}, 1.001, True)],
    ids=lambda v: str(v) if not isinstance(v, dict) else next(iter(v)))
def test_a_figure_at_the_band_edge(bound, factor, met):
    c = _cell(**bound)
    f = report.Figure("c", "tt", "rise delay", "ns", ours=0.5 * factor, kit=1.0, target=c.targets[0])
    assert f.met is met
    rows = unmet_rows(report.unmet_md([f], _Spec(), [c]))
    assert (("c", "tt", "rise delay") in rows) is not met
    if not met:
        assert rows[("c", "tt", "rise delay")][2] == 7          # the target's issue


def test_a_target_not_measured_is_a_row():
    c = _cell(ratio_max=0.5)
    rows = unmet_rows(report.unmet_md(report.not_measured(c, _Spec()), _Spec(), [c]))
    assert rows == {("c", "tt", "rise delay"): ("<= 0.5 x kit", "not measured", 7)}
