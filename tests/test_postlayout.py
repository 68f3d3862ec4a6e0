"""Extraction and post-layout simulation: the Magic netlist of the signed-off layout simulates at
every spec corner, and the output follows the input with a full iovdd swing at every grid point;
the swapped-gate fault fails that check."""
from __future__ import annotations

import copy

import pytest

from ambiedgeio.characterise import levelshifter, ngspice
from ambiedgeio.devices.schematic import read_cdl
from ambiedgeio.cells import aeio_lsup_x1 as cellmod

from .conftest import CELL


def test_extraction_holds_every_finger_and_wiring(extracted):
    fingers = sum(m.nf for m in read_cdl(cellmod.SCHEMATIC).devices)
    assert extracted.devices == fingers
    assert set(extracted.ports) == {"i", "o", "vdd", "vss", "iovdd", "iovss"}
    text = extracted.netlist.read_text()
    assert text.count("\nC") > 20          # wiring and coupling capacitance came along


@pytest.mark.xdist_group("char")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_output_follows_input_rail_to_rail(char, spec, corner):
    res = char[corner]
    c = spec.corners[corner]
    assert (res.vdd, res.iovdd) == (c.vdd, c.iovdd)
    assert len(res.points) == len(spec.input_slews) * len(spec.loads)
    assert levelshifter.functional_failures(res, spec) == []
    for p in res.points:
        assert p.v_high > 0.99 * c.iovdd and p.v_low < 0.01 * c.iovdd
        assert 0.05 < p.cell_rise < 3 and 0.05 < p.cell_fall < 3


@pytest.mark.xdist_group("char")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swing_check_catches_a_weak_output(char, spec, corner):
    """Just past the band: a high level 1 % under the threshold, a low level 1 % over it."""
    th = spec.thresholds
    res = copy.deepcopy(char[corner])
    res.points[0].v_high = th["output_high_min_frac"] * res.iovdd * 0.99
    res.points[-1].v_low = th["output_low_max_frac"] * res.iovdd * 1.01
    bad = levelshifter.functional_failures(res, spec)
    assert len(bad) == 2 and "high only" in bad[0] and "low still" in bad[1]


@pytest.mark.xdist_group("lvs")
def test_swapped_gates_fail_post_layout(flow, spec, work):
    gds = flow.gds(CELL, faults={"swap_pulldown_gates"}, name=f"{CELL}_swapped")
    ext = flow.pex(CELL, gds)
    dut = ngspice.dut_from_file(ext.netlist, CELL, spec.pre_layout)
    one = copy.copy(spec)
    one.input_slews, one.loads = [spec.reference["input_slew_ns"]], [spec.reference["load_pf"]]
    res = levelshifter.characterise(flow.kit, one, spec.corners["tt"], dut, work / "swapped_sim")
    bad = levelshifter.functional_failures(res, one)
    assert any("o high only" in b for b in bad) and any("o low still" in b for b in bad), bad
