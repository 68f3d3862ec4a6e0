"""The clamp of an isolation cell (characterise/isolation.py), post-layout at every spec corner:
with ISO = 1 the output stays within 5 % of vdd of its clamp level and the vdd current within
1 nA of the cell's leakage, for the data input swept and ramped over 0..iovdd with iovdd on and
at 0 V.  Failing case: the mission's fault, ISO cut inside the cell: X follows A."""
from __future__ import annotations

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import isolation, ngspice, soa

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


@pytest.mark.xdist_group("isolation")
@over(ISOLATION)
def test_the_enable_cut_fails_the_clamp(cell, flow, spec):
    assert "cut_iso" in cell.generator.LVS_FAULTS
    gds = flow.gds(cell.name, faults={"cut_iso"}, name=f"{cell.name}_cut_iso")
    ext = flow.pex(cell.name, gds)
    for cn, res in _clamp(flow, cell, ext.netlist, "cut").items():
        bad = isolation.failures(res, spec)
        assert any("output" in b for b in bad), bad
        assert res.runs["dc"]["out_max_v"] > 0.9 * spec.corners[cn].vdd    # X follows A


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
