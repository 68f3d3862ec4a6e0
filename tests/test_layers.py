"""Layer names are the kit's: every layer a cell is drawn on exists in the kit's .lyp under that
name, at the number the kit's DRC deck reads it from, and the cell holds nothing else."""
from __future__ import annotations

import re

import klayout.db as db

from ambiedgeio.layers import DRAWN

from .conftest import LAYOUT, over


def deck_layers(kit) -> dict[str, tuple[int, int]]:
    text = kit.drc_layer_defs.read_text()
    return {n: (int(a), int(b)) for n, a, b in
            re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", text, re.M)}


def mismatches(layers, deck, mapping) -> list[str]:
    return [n for n, d in mapping.items() if layers[n] != deck[d]]


def test_our_layer_names_are_the_kit_s(layers, kit):
    assert mismatches(layers, deck_layers(kit), DRAWN) == []


@over(LAYOUT)
def test_the_cell_uses_only_those_layers(cell, cell_gds, layers):
    name = cell.name
    ly = db.Layout()
    ly.read(str(cell_gds))
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not ly.cell(name).bbox_per_layer(li).empty() or ly.cell(name).shapes(li).size()}
    allowed = {layers[n] for n in DRAWN} | {layers["prBoundary.boundary"]}
    assert used and used <= allowed, used - allowed


def test_a_wrong_number_is_caught(layers, kit):
    wrong = {**DRAWN, "Metal2.pin": "metal2_drw", "ThickGateOx.drawing": "nwell_drw"}
    assert sorted(mismatches(layers, deck_layers(kit), wrong)) == ["Metal2.pin", "ThickGateOx.drawing"]


@over(LAYOUT)
def test_the_cell_holds_no_kit_cell(cell, cell_gds):
    """Our layout is all ours: one cell, no kit cell copied, renamed or instanced in it."""
    ly = db.Layout()
    ly.read(str(cell_gds))
    assert [c.name for c in ly.each_cell()] == [cell.name]
    assert ly.cell(cell.name).child_instances() == 0
