"""Abutment gate: the cell between the kit's sg13g2_IOPadOut4mA and sg13g2_Filler200 (read from the
kit's GDS) is DRC clean with every rail meeting its neighbour's; its rails one grid step off either
way, or the cell one grid step into or away from either neighbour, fail.  Our cells abut each
other too: every ordered pair of the library's drawn cells (a cell beside itself included) is
clean (one DRC run over a layout of every pair), and a rail one step off or the right cell one
step into the left fails, as does a Metal1 space one step under M1.b in one pair.  One rail of
one layer one step off (a copy of the cell, every other rail as drawn) fails on that layer and
that rail alone, beside the kit's cells and beside our own."""
from __future__ import annotations

import pytest

from ambiedgeio.signoff import abutment

from . import planted as pl
from .conftest import LAYOUT, over
from .test_template import ONE_RAIL, STEPS, one_rail_moved

PAIRS = [pytest.param(a, b, id=f"{a}|{b}") for a in LAYOUT for b in LAYOUT]


@over(LAYOUT)
@pytest.mark.xdist_group("abut")
def test_cell_abuts_the_kit_ring(flow, cell, cell_gds, kit):
    res = abutment.gate(kit, cell_gds, cell.name, flow.dir(cell.name, "abut"))
    assert res.problems == []
    assert res.drc is not None and res.drc.categories > 800
    assert res.ok, res.summary()


@pytest.mark.parametrize("fault,name", pl.cases("abutment"))
def test_planted_fault_breaks_abutment(planted, fault, name, kit):
    """E.g. every rail one grid step off: ten rails do not meet, both edges, Metal3..TopMetal2."""
    copy = planted(fault)
    res = abutment.gate(kit, copy.gds(name), name, copy.flow.dir(name, "abut"))
    assert not res.ok, f"{fault}: {fault.gates['abutment']}"
    assert pl.reported(res.problems, fault.said("abutment", name)) == [], res.problems


def _span(y0: int, y1: int) -> str:
    return f"[{y0 / 1000:g}-{y1 / 1000:g}]"


@over(LAYOUT)
@STEPS
@pytest.mark.parametrize("layer", list(ONE_RAIL))
def test_one_rail_one_grid_step_off_fails_alone(layer, steps, flow, cell, cell_gds, kit, layers, rules):
    """One rail of one layer moved in a copy of the cell, between the kit's pad and filler: that
    layer's rail does not meet on either edge, and no other layer or rail is named."""
    run = flow.dir(cell.name, f"abut_one_rail_{layer}_{steps}")
    gds, box = one_rail_moved(cell_gds, cell.name, layers, rules, layer, steps, run / f"{cell.name}.gds")
    res = abutment.gate(kit, gds, cell.name, run)
    want, moved = _span(box.bottom, box.top), _span(box.bottom + steps * rules.grid, box.top + steps * rules.grid)
    assert not res.ok and all(p.startswith(f"{layer} rails at x=") for p in res.problems), res.problems
    assert [p.split(" do not meet: ")[1] for p in res.problems] == [
        f"{abutment.LEFT} {want} vs {cell.name} {moved}", f"{cell.name} {moved} vs {abutment.RIGHT} {want}"]


@over(LAYOUT)
@STEPS
@pytest.mark.parametrize("layer", list(ONE_RAIL))
def test_one_rail_one_grid_step_off_fails_beside_our_cell(layer, steps, flow, cell, cell_gds, kit, layers, rules):
    """The same copy right of the cell as drawn: one problem, on the shared edge, that rail's."""
    run = flow.dir(cell.name, f"abut_pair_one_rail_{layer}_{steps}")
    gds, box = one_rail_moved(cell_gds, cell.name, layers, rules, layer, steps, run / f"{cell.name}.gds")
    res = abutment.pair_gate(kit, (cell_gds, cell.name), (gds, cell.name), run)
    want, moved = _span(box.bottom, box.top), _span(box.bottom + steps * rules.grid, box.top + steps * rules.grid)
    assert not res.ok and len(res.problems) == 1 and res.problems[0].startswith(f"{layer} rails at x="), res.problems
    assert f"do not meet: {cell.name} {want} vs " in res.problems[0] and res.problems[0].endswith(f" {moved}")


@pytest.mark.parametrize("left,right,expect", [
    (5, 0, "sg13g2_IOPadOut4mA overlaps {cell} by 5 nm"),
    (-5, 0, "sg13g2_IOPadOut4mA leaves a gap to {cell} by 5 nm"),
    (0, -5, "{cell} overlaps sg13g2_Filler200 by 5 nm"),
    (0, 5, "{cell} leaves a gap to sg13g2_Filler200 by 5 nm"),
], ids=["into-left", "gap-left", "into-right", "gap-right"])
@over(LAYOUT)
def test_cell_one_grid_step_off_its_place_fails(left, right, expect, flow, cell, cell_gds, kit, rules):
    assert max(abs(left), abs(right)) == rules.grid
    res = abutment.gate(kit, cell_gds, cell.name, flow.dir(cell.name, f"abut_{left}_{right}"), left, right)
    assert not res.ok and expect.format(cell=cell.name) in res.problems


@pytest.mark.xdist_group("abut")
def test_our_cells_abut_each_other(built, flow, kit):
    """Every ordered pair: geometry per pair, and one kit DRC over a layout of every pair."""
    res = abutment.library_gate(kit, [(built(n)[0], n) for n in LAYOUT], flow.dir("library_abut"))
    assert set(res.problems) == {(a, b) for a in LAYOUT for b in LAYOUT}
    assert {p: v for p, v in res.problems.items() if v} == {}
    assert res.drc is not None and res.drc.categories > 800
    assert res.ok, res.drc.summary()


def test_a_violation_in_one_pair_fails_the_library_gate(built, flow, kit, rules, layers):
    """The one DRC run sees every row: a Metal1 sliver one grid step under M1.b from a shape of
    the last pair's right cell fails it."""
    import klayout.db as db
    name = LAYOUT[-1]
    gds, _ = built(name)
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    box = c.bbox()
    m1 = layers.li(ly, "Metal1.drawing")
    w, gap = rules.nm("metal1_width_min"), rules.nm("metal1_space_min") - rules.grid
    x0, y0 = box.right - 3 * w - gap - rules.grid * 200, box.top - 20_000
    c.shapes(m1).insert(db.Box(x0, y0, x0 + w, y0 + 4 * w))
    c.shapes(m1).insert(db.Box(x0 + w + gap, y0, x0 + 2 * w + gap, y0 + 4 * w))
    bad = flow.dir("library_abut_bad") / f"{name}.gds"
    ly.write(str(bad))
    cells = [(built(n)[0], n) for n in LAYOUT[:-1]] + [(bad, name)]
    res = abutment.library_gate(kit, cells, flow.dir("library_abut_bad"))
    assert {p: v for p, v in res.problems.items() if v} == {}
    assert not res.ok and "M1.b" in res.drc.violations(), res.drc.summary()


@pytest.mark.parametrize("right", LAYOUT)
@pytest.mark.parametrize("fault,left", pl.cases("abutment-pair"))
def test_planted_fault_left_of_our_cell_fails(planted, fault, left, right, built, kit):
    """The planted copy's cell on the left, each of our cells as drawn on the right: e.g. a rail
    one grid step off, five rails that do not meet on the one shared edge."""
    copy = planted(fault)
    res = abutment.pair_gate(kit, (copy.gds(left), left), (built(right)[0], right),
                             copy.flow.dir(left, "abut_pair", right))
    assert not res.ok, f"{fault}: {fault.gates['abutment-pair']}"
    assert pl.reported(res.problems, fault.said("abutment-pair", left)) == [], res.problems


@pytest.mark.parametrize("left,right", PAIRS)
def test_our_right_cell_one_step_into_the_left_fails(left, right, built, flow, kit, rules):
    res = abutment.pair_gate(kit, (built(left)[0], left), (built(right)[0], right),
                             flow.dir(left, "abut_pair_into", right), offset=rules.grid)
    assert not res.ok and f"{left} overlaps {right} by {rules.grid} nm" in res.problems
