"""The ring template: rails of the kit's I/O LEF edge to edge on every layer, iovdd on its own
tracks, devices inside the keepouts that the kit's neighbours need."""
from __future__ import annotations

import pytest

from ambiedgeio.cells import aeio_lsup_x1 as cellmod
from ambiedgeio.rules import Rules
from ambiedgeio.template.ring import LOW_VOLTAGE, Frame, check_cell, keepout

from .test_rules import moved_table

CELL = cellmod.CELL


def test_cell_keeps_the_template(cell_gds, kit, layers, rules):
    assert check_cell(cell_gds, CELL, kit, layers, rules) == []


@pytest.mark.parametrize("fault", ["rails_up", "rails_down"])
def test_rails_one_grid_step_off_fail(fault, flow, kit, layers, rules):
    gds = flow.gds(CELL, faults={fault}, name=f"{CELL}_{fault}")
    problems = check_cell(gds, CELL, kit, layers, rules)
    assert problems and all("rails differ from the kit LEF" in p for p in problems)
    assert len(problems) == 5  # Metal3, Metal4, Metal5, TopMetal1, TopMetal2


@pytest.mark.parametrize("steps", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("key", ["rail.iovdd.Metal3.1.y1", "rail.vss.TopMetal1.0.y0", "rail.iovss.TopMetal2.2.y0"])
def test_cell_drawn_from_a_moved_table_fails(key, steps, tmp_path, kit, layers, rules):
    moved = moved_table(tmp_path, key, steps, rules["grid"])
    layout = cellmod.build(kit, moved)
    gds = tmp_path / f"{CELL}.gds"
    layout.write(str(gds))
    problems = check_cell(gds, CELL, kit, layers, rules)
    layer = key.split(".")[2]
    assert problems == [p for p in problems if p.startswith(layer)] and len(problems) == 1


def test_iovdd_has_its_own_tracks(rules):
    frame = Frame(rules, 1)
    for layer in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        for a0, a1 in frame.rail("iovdd", layer):
            for lv in LOW_VOLTAGE:
                assert all(a1 <= b0 or b1 <= a0 for b0, b1 in frame.rail(lv, layer)), (layer, lv)


def test_iovdd_on_a_low_voltage_track_is_refused(tmp_path, rules):
    moved = tmp_path / "iovdd_on_vdd.csv"
    text = Rules().path.read_text()
    text = text.replace("rail.iovdd.Metal4.1.y1,lef,MACRO sg13g2_Filler200 PIN iovdd LAYER Metal4 RECT 1 y1,119,",
                        "rail.iovdd.Metal4.1.y1,lef,MACRO sg13g2_Filler200 PIN iovdd LAYER Metal4 RECT 1 y1,140.005,")
    moved.write_text(text)
    with pytest.raises(ValueError, match="iovdd rail on Metal4 overlaps vdd"):
        Frame(Rules(moved), 1)


def test_keepouts_follow_the_kit_neighbours(rules):
    k = keepout(rules)
    reach = rules.nm("neighbour_reach.NWell")
    assert k.nwell == reach + rules.nm("nwell_space_diffnet_min") == 2420
    assert k.feol == reach + rules.nm("nwell_ptap_space_hv_min") == 1240
    assert k.metal == rules.nm("metal1_space_vwide_min") == 600


def test_a_device_inside_the_keepout_is_caught(tmp_path, kit, layers, rules, cell_gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(CELL)
    k = keepout(rules)
    c.shapes(layers.li(ly, "NWell.drawing")).insert(db.Box(k.nwell - rules.grid, 150000, 5000, 151000))
    bad = tmp_path / "nwell_in_keepout.gds"
    ly.write(str(bad))
    assert check_cell(bad, CELL, kit, layers, rules) == [
        f"NWell comes within {k.nwell - rules.grid} nm of a side edge (keepout {k.nwell} nm)"]
