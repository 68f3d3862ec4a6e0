"""Extraction and post-layout simulation: the Magic netlist of the signed-off layout simulates at
every spec corner, and the output follows the input with a full iovdd swing at every grid point
of every arc; a planted fault naming the gate function (a patch applied to a copy, e.g. the
up-shifter's pull-down gates swapped) fails that check."""
from __future__ import annotations

import copy

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import levelshifter, ngspice
from ambiedgeio.devices.schematic import read_cdl

from . import planted as pl
from .conftest import LAYOUT, SHIFTERS, over


@over(LAYOUT)
def test_extraction_holds_every_finger_and_wiring(cell, extracted, rules):
    fingers = sum(m.nf for m in read_cdl(cell.schematic).devices)
    assert extracted.devices == fingers
    # the ring's rails are ports of every ring cell: the ones passing over it carry coupling only
    assert set(extracted.ports) == set(cell.pins) | {net for net, _ in rules.rails()}
    text = extracted.netlist.read_text()
    assert text.count("\nC") > 20          # wiring and coupling capacitance came along


# How long the output takes is not bounded here: every delay is checked against the independent
# bench (test_independent.py, 2 %) and the committed views (test_views_current.py, 0.1 %).
@pytest.mark.xdist_group("char")
@over(SHIFTERS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_output_follows_input_rail_to_rail(cell, char, spec, corner):
    c = spec.corners[corner]
    assert set(char[corner]) == {a.key for a in cell.arcs}
    for res in char[corner].values():
        assert (res.vdd, res.iovdd) == (c.vdd, c.iovdd)
        assert len(res.points) == len(spec.input_slews) * len(spec.loads)
        assert levelshifter.functional_failures(res, spec) == []
        for p in res.points:
            assert p.v_high > 0.99 * res.v_out and p.v_low < 0.01 * res.v_out
        assert res.v_out == getattr(c, cell.pins[next(iter(char[corner])).split("->")[1]].domain)


@pytest.mark.xdist_group("char")
@over(SHIFTERS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swing_check_catches_a_weak_output(cell, char, spec, corner):
    """Just past the band: a high level 1 % under the threshold, a low level 1 % over it."""
    th = spec.thresholds
    for arc in cell.arcs:
        res = copy.deepcopy(char[corner][arc.key])
        res.points[0].v_high = th["output_high_min_frac"] * res.v_out * 0.99
        res.points[-1].v_low = th["output_low_max_frac"] * res.v_out * 1.01
        bad = levelshifter.functional_failures(res, spec)
        assert len(bad) == 2 and "high only" in bad[0] and "low still" in bad[1]


@pytest.mark.xdist_group("lvs")
@pytest.mark.parametrize("fault,name", [c for c in pl.cases("function") if c.values[1] in SHIFTERS])
def test_planted_fault_fails_post_layout(planted, fault, name, spec):
    """At tt, the reference input slew and load: every arc of the extracted copy must fail."""
    cell, planted_copy = manifest.get(name), planted(fault)
    ext = planted_copy.flow.pex(name, planted_copy.gds(name))
    dut = ngspice.dut_from_file(ext.netlist, name, spec.pre_layout)
    one = copy.copy(spec)
    one.input_slews, one.loads = [spec.reference["input_slew_ns"]], [spec.reference["load_pf"]]
    results, _ = levelshifter.characterise(planted_copy.flow.kit, one, spec.corners["tt"], dut,
                                           planted_copy.flow.dir(name, "function"), cell, list(cell.arcs))
    assert set(results) == {a.key for a in cell.arcs}
    for res in results.values():
        bad = levelshifter.functional_failures(res, one)
        assert bad, f"{fault}: {fault.gates['function']}"
        assert pl.reported(bad, fault.said("function", name)) == [], bad
