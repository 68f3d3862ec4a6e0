"""Function and static hold of every drawn sequential cell on its Magic extraction: the 32-bit
pattern captured on the cell's edges at every function point of the spec, and the stopped clock
holding Q within the supply-current limit at every corner.  A planted fault naming the gate
function (a patch applied to a copy; for the flip-flop the two clock phases exchanged at one
shared clock pair), drawn by the copy and extracted, must fail the function check.  One ngspice run per check, each in its
own folder under build/test-<worker>/postlayout_sequential."""
from __future__ import annotations

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import sequential_checks as sc
from ambiedgeio.spec import Spec

from . import planted as pl
from .conftest import over

SEQ = [c.name for c in manifest.select(stage="layout", kind="sequential")]
POINTS = list(sc.function_points(Spec()))
pytestmark = pytest.mark.xdist_group("postlayout-seq")


def _load(cell, ext, spec, tag: str) -> sc.SeqCell:
    from ambiedgeio.characterise.ngspice import dut_from_file
    ports = dut_from_file(ext.netlist, ext.subckt, spec.pre_layout).ports
    return sc.load_cell(ext.netlist, spec, subckt=ext.subckt, edges=cell.edges,
                        ties=cell.passing_rails(ports), tag=tag)


@pytest.fixture(scope="module")
def seq(cell, extracted, spec) -> sc.SeqCell:
    return _load(cell, extracted, spec, f"{cell.name}-pex")


@over(SEQ)
@pytest.mark.parametrize("point", POINTS)
def test_function_post_layout(cell, seq, spec, kit, work, point):
    res = sc.function(kit, spec, seq, point, work / "postlayout_sequential")
    assert res.values["edges_checked"] == 34 and res.values["pulses"] > 0
    assert res.failures == [], res.failures[:3]


@over(SEQ)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_static_hold_post_layout(cell, seq, spec, kit, work, corner):
    res = sc.static_hold(kit, spec, seq, corner, work / "postlayout_sequential")
    assert res.failures == [], res.failures[:3]
    assert 0 < res.values["current_max_na"] < 1e3 * spec.data["sequential"]["static_hold"]["max_supply_current_ua"]


@pytest.mark.parametrize("fault,name", [c for c in pl.cases("function") if c.values[1] in SEQ])
def test_planted_fault_fails_the_function_check(planted, fault, name, spec, kit):
    cell, copy = manifest.get(name), planted(fault)
    ext = copy.flow.pex(name, copy.gds(name))
    bad = _load(cell, ext, spec, f"{name}-{fault}")
    res = sc.function(kit, spec, bad, "tt", copy.flow.dir(name, "function"))
    assert res.failures, f"{fault}: {fault.gates['function']}"
    assert pl.reported(res.failures, fault.said("function", name)) == [], res.failures[:3]
