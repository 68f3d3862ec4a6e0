"""The clamp of an isolation cell (characterise/isolation.py), post-layout at every spec corner:
with ISO = 1 the output stays within 5 % of vdd of its clamp level and the vdd current within
1 nA of the cell's leakage, for the data input swept and ramped over 0..iovdd with iovdd on and
at 0 V.  Failing case: a planted fault naming the gate clamp (a patch applied to a copy: the
isolation enable cut inside the cell, so X follows A)."""
from __future__ import annotations

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import isolation, ngspice, soa

from . import planted as pl
from .conftest import over

ISOLATION = [c.name for c in manifest.select(stage="layout", kind="isolation")]


def _clamp(flow, cell, netlist, tag):
    dut = ngspice.dut_from_file(netlist, cell.name, flow.spec.pre_layout)
    out = {}
    for cn, corner in flow.spec.corners.items():
        w = soa.watch(dut.text, cell.name, "x1", {p: p for p in dut.ports})
        out[cn] = isolation.check(flow.kit, flow.spec, corner, dut, cell, flow.dir(cell.name, "clamp_test", tag, cn), w)
    return out


@pytest.mark.xdist_group("char")          # the characterisation fixture runs the clamp
@over(ISOLATION)
def test_the_clamp_holds(cell, flow, characterised, spec):
    characterised(cell.name)
    for cn, res in flow.clamp_results(cell.name).items():
        assert isolation.failures(res, spec) == []
        assert set(res.runs) == set(isolation.RUNS)
        assert res.out_frac < 0.05 and res.current_na < 1.0
        assert 0 < res.leakage_a < 1e-7
        assert soa.from_dict(res.soa).runs == 1 + len(isolation.RUNS)


@over(ISOLATION)
def test_every_isolation_cell_has_a_planted_clamp_fault(cell):
    assert any(c.values[1] == cell.name for c in pl.cases("clamp"))


@pytest.mark.xdist_group("isolation")
@pytest.mark.parametrize("fault,name", pl.cases("clamp"))
def test_planted_fault_fails_the_clamp(planted, fault, name, spec):
    cell, copy = manifest.get(name), planted(fault)
    ext = copy.flow.pex(name, copy.gds(name))
    bad = [b for res in _clamp(copy.flow, cell, ext.netlist, "planted").values() for b in isolation.failures(res, spec)]
    assert bad, f"{fault}: {fault.gates['clamp']}"
    assert pl.reported(bad, fault.said("clamp", name)) == [], bad


def test_a_limit_just_past_the_measured_value_fails(spec):
    c = isolation.Clamp("x", "tt", 1.2, 0, 1e-10, {"dc": {"out_max_v": 0.06, "out_min_v": 0, "i_dev_a": 1.0e-9}})
    assert len(isolation.failures(c, spec)) == 0
    c.runs["dc"]["out_max_v"] = 0.0601
    assert len(isolation.failures(c, spec)) == 1
    c.runs["dc"]["i_dev_a"] = 1.001e-9
    assert len(isolation.failures(c, spec)) == 2


def test_the_clamp_level_comes_from_the_function():
    c = manifest.get(ISOLATION[0])
    assert isolation.clamp_level(c) == 0
