"""UNMET.md lists exactly the target figures not met today (measured now against the kit's
sg13g2_LevelUp with the same bench), and a figure just outside its band counts as unmet."""
from __future__ import annotations

import re

import pytest

from ambiedgeio import report
from ambiedgeio.characterise import kitref
from ambiedgeio.flow import ROOT
from ambiedgeio.layers import Layers
from ambiedgeio.signoff.area import device_region

from .conftest import CELL

pytestmark = pytest.mark.xdist_group("char")


@pytest.fixture(scope="module")
def figures(flow, char, spec, kit, cell_gds):
    kit_res = flow.kit_reference()["pex"]
    layers = Layers(kit)
    a = device_region(cell_gds, CELL, layers)
    k = device_region(flow.build / kitref.CELL / f"{kitref.CELL}.gds", kitref.CELL, layers)
    return report.figures(CELL, char, kit_res, spec, a.width() * a.height(), k.width() * k.height())


def unmet_rows(text: str) -> set[tuple[str, str, str]]:
    rows = re.findall(r"^\| (\S+) \| (\S+) \| ([^|]+?) \| <=", text, re.M)
    return {(c, k, f) for c, k, f in rows}


def test_unmet_lists_exactly_the_unmet_figures(figures):
    committed = unmet_rows((ROOT / "UNMET.md").read_text())
    measured = {(f.cell, f.corner, f.name) for f in figures if not f.met}
    assert committed == measured


def test_unmet_values_are_today_s(figures):
    text = (ROOT / "UNMET.md").read_text()
    for f in figures:
        if not f.met:
            m = re.search(rf"\| {f.cell} \| {re.escape(f.corner)} \| {f.name} \| [^|]+\| ([0-9.]+) ", text)
            assert m and float(m.group(1)) == pytest.approx(f.ours, rel=2e-3), f.name


def test_every_target_is_measured(figures, spec):
    names = {(f.corner, f.name) for f in figures}
    for cn in spec.corners:
        assert {(cn, "rise delay"), (cn, "fall delay"), (cn, "energy per cycle")} <= names
    assert ("-", "device region") in names
    assert all(f.kit > 0 and f.ours > 0 for f in figures)


@pytest.mark.parametrize("factor,met", [(1.001, False), (0.999, True)], ids=["just-outside", "just-inside"])
def test_a_figure_at_the_band_edge(factor, met):
    f = report.Figure("c", "tt", "rise delay", "ns", ours=0.5 * factor, kit=1.0, ratio_max=0.5)
    assert f.met is met
    assert ("| c | tt | rise delay |" in report.unmet_md([f], _Spec())) is not met


class _Spec:
    reference = {"kit_cell": "k", "load_pf": 0.01, "input_slew_ns": 0.1}
