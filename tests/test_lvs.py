"""LVS gate: the kit's run_lvs.py against the cell's CDL matches; each cell's faults, planted as
patches on a copy (tests/faults/*.patch naming the gate lvs: the up-shifter's pull-down gates
swapped, so the output inverts; ThickGateOx opened over one hv device; the isolation enable cut;
the flip-flop's two clock phases exchanged at one shared clock pair) and a device width one grid
step off either way in the CDL do not.  run_lvs.py exits 0 either way: the verdict is
read from the .lvsdb and the log."""
from __future__ import annotations

import re

import pytest

from ambiedgeio.signoff.lvs import LvsError, read_verdict

from . import planted as pl
from .conftest import LAYOUT, over

pytestmark = pytest.mark.xdist_group("lvs")


@over(LAYOUT)
def test_cell_matches_its_schematic(flow, cell, cell_gds):
    res = flow.lvs(cell.name, cell_gds)
    assert res.match, res.summary()


@over(LAYOUT)
def test_every_cell_has_a_planted_lvs_fault(cell):
    assert any(cell.name in p.cells for p in pl.every() if "lvs" in p.gates)


@pytest.mark.parametrize("fault,name", pl.cases("lvs"))
def test_planted_fault_mismatches(planted, fault, name):
    copy = planted(fault)
    res = copy.flow.lvs(name, copy.gds(name), cdl=copy.cdl(name))
    assert not res.match, f"{fault}: {fault.gates['lvs']}"
    assert any("net" in r or "device" in r for r in res.reasons), res.reasons
    assert pl.reported(res.reasons, fault.said("lvs", name)) == []


FIRST_WIDTH = re.compile(r"^(M\S+ .*? W=)([0-9.]+)u", re.M)


@over(LAYOUT)
@pytest.mark.parametrize("delta_nm", [+5, -5])
def test_cdl_width_one_grid_step_off_mismatches(flow, cell, cell_gds, tmp_path, delta_nm, rules):
    """The first device of the cell's CDL, its W one grid step off."""
    assert abs(delta_nm) == rules.grid
    text = cell.schematic.read_text()
    m = FIRST_WIDTH.search(text)
    new_w = round(float(m.group(2)) * 1000) + delta_nm
    cdl = tmp_path / f"{cell.name}.cdl"
    cdl.write_text(text[:m.start(2)] + f"{new_w / 1000:g}" + text[m.end(2):])
    assert cdl.read_text() != text
    res = flow.lvs(cell.name, cell_gds, cdl=cdl)
    assert not res.match
    assert any(r.startswith("device") for r in res.reasons), res.reasons


def test_no_database_is_no_verdict(tmp_path):
    with pytest.raises(LvsError):
        read_verdict(tmp_path, "x")
