"""LVS gate: the kit's run_lvs.py against the cell's CDL matches; the mission's fault of each cell
(its generator's LVS_FAULTS: the up-shifter's pull-down gates swapped, so the output inverts; the
flip-flop's two clock phases exchanged at one shared clock pair) and a device width one grid step
off either way in the CDL do not.  run_lvs.py exits 0 either way: the verdict is
read from the .lvsdb and the log."""
from __future__ import annotations

import re

import pytest

from ambiedgeio import manifest
from ambiedgeio.signoff.lvs import LvsError, read_verdict

from .conftest import LAYOUT, over

pytestmark = pytest.mark.xdist_group("lvs")
MISSION_FAULTS = [pytest.param(c.name, f, id=f"{c.name}-{f}") for c in manifest.select(stage="layout")
                  for f in c.generator.LVS_FAULTS]


@over(LAYOUT)
def test_cell_matches_its_schematic(flow, cell, cell_gds):
    res = flow.lvs(cell.name, cell_gds)
    assert res.match, res.summary()


@over(LAYOUT)
def test_every_cell_declares_its_mission_fault(cell):
    assert cell.generator.LVS_FAULTS and set(cell.generator.LVS_FAULTS) <= set(cell.generator.FAULTS)


@pytest.mark.parametrize("name,fault", MISSION_FAULTS)
def test_mission_fault_mismatches(flow, name, fault):
    gds = flow.gds(name, faults={fault}, name=f"{name}_{fault}")
    res = flow.lvs(name, gds)
    assert not res.match
    assert any("net" in r or "device" in r for r in res.reasons), res.reasons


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
