"""LVS gate: the kit's run_lvs.py against the cell's CDL matches; the mission's fault (the pull-down
gates of the cross-coupled pair swapped in the generator, so the output inverts) and a device width
one grid step off either way in the CDL do not.  run_lvs.py exits 0 either way: the verdict is
read from the .lvsdb and the log."""
from __future__ import annotations

import pytest

from ambiedgeio.cells import aeio_lsup_x1 as cellmod
from ambiedgeio.signoff.lvs import LvsError, read_verdict

from .conftest import CELL

pytestmark = pytest.mark.xdist_group("lvs")


def test_cell_matches_its_schematic(flow, cell_gds):
    res = flow.lvs(CELL, cell_gds)
    assert res.match, res.summary()


def test_swapped_pulldown_gates_mismatch(flow):
    gds = flow.gds(CELL, faults={"swap_pulldown_gates"}, name=f"{CELL}_swapped")
    res = flow.lvs(CELL, gds)
    assert not res.match
    assert any("net" in r or "device" in r for r in res.reasons), res.reasons


@pytest.mark.parametrize("delta_nm", [+5, -5])
def test_cdl_width_one_grid_step_off_mismatches(flow, cell_gds, tmp_path, delta_nm, rules):
    assert abs(delta_nm) == rules.grid
    text = cellmod.SCHEMATIC.read_text()
    old = "MN2 b i_n vss vss sg13_hv_nmos W=3.75u"
    assert old in text
    new_w = (3750 + delta_nm) / 1000
    cdl = tmp_path / f"{CELL}.cdl"
    cdl.write_text(text.replace(old, f"MN2 b i_n vss vss sg13_hv_nmos W={new_w:g}u"))
    res = flow.lvs(CELL, cell_gds, cdl=cdl)
    assert not res.match
    assert any(r.startswith("device") for r in res.reasons), res.reasons


def test_no_database_is_no_verdict(tmp_path):
    with pytest.raises(LvsError):
        read_verdict(tmp_path, CELL)
