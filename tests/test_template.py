"""The ring template: rails of the kit's I/O LEF edge to edge on every layer, iovdd on its own
tracks, devices inside the keepouts that the kit's neighbours need."""
from __future__ import annotations

import pytest

from ambiedgeio.template.ring import LOW_VOLTAGE, Frame, check_cell, keepout

from . import planted as pl
from .conftest import LAYOUT, over
from .test_rules import moved_table, table_with


@over(LAYOUT)
def test_cell_keeps_the_template(cell, cell_gds, kit, layers, rules):
    assert check_cell(cell_gds, cell.name, kit, layers, rules) == []


@pytest.mark.parametrize("fault,name", pl.cases("template"))
def test_planted_template_fault_fails(planted, fault, name, kit, layers, rules):
    """E.g. every rail one grid step up or down: five problems, Metal3 to TopMetal2."""
    problems = check_cell(planted(fault).gds(name), name, kit, layers, rules)
    assert problems, f"{fault}: {fault.gates['template']}"
    assert pl.reported(problems, fault.said("template", name)) == [], problems


@over(LAYOUT)
@pytest.mark.parametrize("steps", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("key", ["rail.iovdd.Metal3.1.y1", "rail.vss.TopMetal1.0.y0", "rail.iovss.TopMetal2.2.y0"])
def test_cell_drawn_from_a_moved_table_fails(key, steps, cell, tmp_path, kit, layers, rules):
    moved = moved_table(tmp_path, key, steps, rules["grid"])
    layout = cell.generator.build(kit, moved)
    gds = tmp_path / f"{cell.name}.gds"
    layout.write(str(gds))
    problems = check_cell(gds, cell.name, kit, layers, rules)
    layer = key.split(".")[2]
    assert problems == [p for p in problems if p.startswith(layer)] and len(problems) == 1


def test_iovdd_has_its_own_tracks(rules):
    frame = Frame(rules, 1)
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        for a0, a1 in frame.rail("iovdd", layer):
            for lv in LOW_VOLTAGE:
                assert all(a1 <= b0 or b1 <= a0 for b0, b1 in frame.rail(lv, layer)), (layer, lv)


@pytest.mark.parametrize("overlap,refused", [(1, True), (0, False)], ids=["one-grid-step", "touching"])
def test_iovdd_on_a_low_voltage_track_is_refused(tmp_path, rules, overlap, refused):
    """iovdd's upper Metal4 segment stretched up to vdd's: one grid step into it is refused,
    touching it is not (a table copy with that row set, not an edit of the table's text)."""
    y1 = rules["rail.vdd.Metal4.0.y0"] + overlap * rules["grid"]
    moved = table_with(tmp_path, {"rail.iovdd.Metal4.1.y1": y1})
    if refused:
        with pytest.raises(ValueError, match="iovdd rail on Metal4 overlaps vdd"):
            Frame(moved, 1)
    else:
        Frame(moved, 1)


def test_keepouts_follow_the_kit_neighbours(rules):
    k = keepout(rules)
    reach = rules.nm("neighbour_reach.NWell")
    assert k.nwell == reach + rules.nm("nwell_space_diffnet_min") == 2420
    assert k.feol == reach + rules.nm("nwell_ptap_space_hv_min") == 1240
    assert k.metal == rules.nm("metal1_space_vwide_min") == 600


@over(LAYOUT)
def test_a_device_inside_the_keepout_is_caught(tmp_path, cell, kit, layers, rules, cell_gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(cell.name)
    k = keepout(rules)
    c.shapes(layers.li(ly, "NWell.drawing")).insert(db.Box(k.nwell - rules.grid, 150000, 5000, 151000))
    bad = tmp_path / "nwell_in_keepout.gds"
    ly.write(str(bad))
    assert check_cell(bad, cell.name, kit, layers, rules) == [
        f"NWell comes within {k.nwell - rules.grid} nm of a side edge (keepout {k.nwell} nm)"]
