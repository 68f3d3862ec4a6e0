"""Layer names are the kit's: every layer a cell is drawn on exists in the kit's .lyp under that
name, at the number the kit's DRC deck reads it from, and the cell holds nothing else."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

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


# one layer at a time, each of a kind of its own: front end, implant, well, oxide, cut, metal pin, text
ONE_LAYER = ["Activ.drawing", "pSD.drawing", "NWell.drawing", "ThickGateOx.drawing", "Via1.drawing",
             "Metal2.pin", "TopMetal2.drawing", "TEXT.drawing"]
# how its number is wrong: the layer one up or down, the datatype one up
MOVES = {"layer-up": (1, 0), "layer-down": (-1, 0), "datatype-up": (0, 1)}


@pytest.mark.parametrize("move", list(MOVES))
@pytest.mark.parametrize("name", ONE_LAYER)
def test_one_wrong_number_is_caught_alone(layers, kit, name, move):
    """Our number for one layer moved, every other layer's as the kit has it: only it is named."""
    (dl, dd), (ld, dt) = MOVES[move], layers[name]
    ours = {**{n: layers[n] for n in DRAWN}, name: (ld + dl, dt + dd)}
    assert mismatches(ours, deck_layers(kit), DRAWN) == [name]


@pytest.mark.parametrize("name", ONE_LAYER)
def test_one_layer_read_as_another_is_caught_alone(layers, kit, name):
    """One layer mapped to the deck's name of the next drawn layer: only it is named."""
    names = list(DRAWN)
    other = DRAWN[names[(names.index(name) + 1) % len(names)]]
    assert mismatches(layers, deck_layers(kit), {**DRAWN, name: other}) == [name]


@over(LAYOUT)
def test_the_cell_holds_no_kit_cell(cell, cell_gds):
    """Our layout is all ours: one cell, no kit cell copied, renamed or instanced in it."""
    ly = db.Layout()
    ly.read(str(cell_gds))
    assert [c.name for c in ly.each_cell()] == [cell.name]
    assert ly.cell(cell.name).child_instances() == 0
