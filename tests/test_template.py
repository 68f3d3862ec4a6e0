"""The ring template: rails of the kit's I/O LEF edge to edge on every layer, iovdd on its own
tracks, devices inside the keepouts that the kit's neighbours need.  One rail of one layer one
grid step up or down (a copy of the drawn cell, every other rail as drawn) is named alone: its
layer, its net and its LEF span."""
from __future__ import annotations

import klayout.db as db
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


# one rail on each rail layer, the four nets in turn (TopMetal2 carries no 1.2 V rail): (net, segment)
ONE_RAIL = {"Metal3": ("vdd", 0), "Metal4": ("iovss", 2), "Metal5": ("iovdd", 1), "TopMetal1": ("vss", 0),
            "TopMetal2": ("iovss", 0)}
STEPS = pytest.mark.parametrize("steps", [+1, -1], ids=["up", "down"])


def one_rail_moved(gds, cell: str, layers, rules, layer: str, steps: int, out):
    """A copy of the drawn cell with ONE_RAIL's rail on `layer` (its drawing and pin boxes) moved
    `steps` grid steps up, every other rail as drawn; and that rail's box where the LEF has it."""
    net, seg = ONE_RAIL[layer]
    y0, y1 = rules.rails()[(net, layer)][seg]
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    box = db.Box(0, y0, c.bbox_per_layer(layers.li(ly, "prBoundary.boundary")).width(), y1)
    for purpose in ("drawing", "pin"):
        shapes = c.shapes(layers.li(ly, f"{layer}.{purpose}"))
        (rail,) = [s for s in shapes.each() if s.bbox() == box]
        shapes.transform(rail, db.Trans(0, steps * rules.grid))
    ly.write(str(out))
    return out, box


@over(LAYOUT)
@STEPS
@pytest.mark.parametrize("layer", list(ONE_RAIL))
def test_one_rail_one_grid_step_off_is_named_alone(layer, steps, cell, cell_gds, tmp_path, kit, layers, rules):
    gds, box = one_rail_moved(cell_gds, cell.name, layers, rules, layer, steps, tmp_path / f"{cell.name}.gds")
    net = ONE_RAIL[layer][0]
    assert check_cell(gds, cell.name, kit, layers, rules) == [
        f"{layer}: rails differ from the kit LEF by {2 * rules.grid * box.width()} nm2 "
        f"({net} at y {box.bottom / 1000:g}-{box.top / 1000:g} um)"]


@over(LAYOUT)
@STEPS
@pytest.mark.parametrize("key", ["rail.iovdd.Metal3.1.y1", "rail.vss.TopMetal1.0.y0", "rail.iovss.TopMetal2.2.y0"])
def test_cell_drawn_from_a_moved_table_fails(key, steps, cell, tmp_path, kit, layers, rules):
    moved = moved_table(tmp_path, key, steps, rules["grid"])
    layout = cell.generator.build(kit, moved)
    gds = tmp_path / f"{cell.name}.gds"
    layout.write(str(gds))
    problems = check_cell(gds, cell.name, kit, layers, rules)
    _, net, layer, *_ = key.split(".")
    assert problems == [p for p in problems if p.startswith(layer)] and len(problems) == 1
    assert f"({net} at y " in problems[0], problems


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
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(cell.name)
    k = keepout(rules)
    c.shapes(layers.li(ly, "NWell.drawing")).insert(db.Box(k.nwell - rules.grid, 150000, 5000, 151000))
    bad = tmp_path / "nwell_in_keepout.gds"
    ly.write(str(bad))
    assert check_cell(bad, cell.name, kit, layers, rules) == [
        f"NWell comes within {k.nwell - rules.grid} nm of a side edge (keepout {k.nwell} nm)"]
