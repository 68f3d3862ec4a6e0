"""Thick oxide where 3.3 V reaches (our own design-intent check, signoff/oxide.py): every gate of a
device on the iovdd domain (iovdd, the iovdd-domain pins, and every net a channel joins to them)
lies inside ThickGateOx.  Every drawn cell is clean; the planted oxide fault (a patch naming the
gate oxide, applied to a copy: ThickGateOx opened over one hv device) is caught as one line naming
exactly the device it opened, through the terminals the schematic puts on the domain (the
up-shifter's MN1 through its drain alone); a gate one grid step out of the oxide is caught and one
flush with its edge is not; a layout that cannot be read raises."""
from __future__ import annotations

import klayout.db as db
import pytest

from ambiedgeio import manifest
from ambiedgeio.devices.schematic import read_cdl
from ambiedgeio.signoff.oxide import DOMAIN, SUPPLIES, OxideError, check, violations

from . import planted as pl
from .conftest import LAYOUT, over

# the drawn cells with a thick-oxide device
THICK = [c.name for c in manifest.select(stage="layout") if any(m.hv for m in read_cdl(c.schematic).devices)]
PLANTED = pl.cases("oxide")


@pytest.fixture(scope="module")
def drawn(flow):
    """cell -> its GDS, drawn once per worker under a name of this module's own."""
    memo = {}

    def get(name: str):
        if name not in memo:
            memo[name] = flow.gds(name, name=f"{name}_oxide_ok")
        return memo[name]
    return get


def first_hv(cell) -> str:
    """The cell's first sg13_hv device in its CDL: the one the notch cases cut into."""
    return next(m.name for m in read_cdl(cell.schematic).devices if m.hv)


def opened(fault, name: str) -> str:
    """The device a planted oxide fault leaves thin in `name`, as its header says."""
    ((_, device),) = fault.said("oxide", name)
    return device


def domain_terminals(cell, device: str) -> set[str]:
    """Which of the device's terminals the schematic puts on the iovdd domain (the same rule as
    the check, walked on the CDL instead of the layout)."""
    sch = read_cdl(cell.schematic)
    dom = {DOMAIN} | {p.name for p in cell.pins.values() if p.domain == DOMAIN}
    for _ in sch.devices:          # each pass adds a net or nothing: as many passes as devices
        for m in sch.devices:
            for a, b in ((m.d, m.s), (m.s, m.d)):
                if a in dom and b not in SUPPLIES:
                    dom.add(b)
    m = sch.device(device)
    return {t for t, nets in (("gate", {m.g}), ("source/drain", {m.d, m.s})) if nets & dom}


@over(LAYOUT)
def test_every_gate_on_iovdd_is_thick(cell, drawn, layers):
    assert check(drawn(cell.name), cell, layers) == []


def test_every_thick_oxide_cell_has_a_planted_oxide_fault():
    assert sorted({name for _, name in (c.values for c in PLANTED)}) == sorted(THICK)


@pytest.mark.parametrize("fault,name", PLANTED)
def test_planted_oxide_fault_names_exactly_the_opened_device(planted, fault, name, layers):
    cell, device = manifest.get(name), opened(fault, name)
    assert read_cdl(cell.schematic).device(device).hv
    found = violations(planted(fault).gds(name), cell, layers)
    assert [v.name for v in found] == [device], [str(v) for v in found]
    assert set(found[0].nets) == domain_terminals(cell, device), str(found[0])


@pytest.mark.parametrize("fault,name", [c for c in PLANTED if c.values[1] == "aeio_lsup_x1"])
def test_up_shifter_mn1_is_caught_through_its_drain(planted, fault, name, layers):
    """MN1's gate is the vdd-domain input i; only its drain, the unlabelled node a, sees iovdd
    (through MP1): without the walk along channels it would pass."""
    cell = manifest.get(name)
    assert cell.pins["i"].domain == "vdd" and opened(fault, name) == "MN1"
    (v,) = violations(planted(fault).gds(name), cell, layers)
    assert v.name == "MN1" and list(v.nets) == ["source/drain"], str(v)
    assert "through MP1" in v.nets["source/drain"], str(v)


def _rewrite(src, cell, out, edit) -> str:
    ly = db.Layout()
    ly.read(str(src))
    edit(ly, ly.cell(cell))
    ly.write(str(out))
    return out


def _gate_of(ly, top, layers, name) -> db.Box:
    """The bounding box of the gate (GatPoly over Activ) that holds the device's TEXT name."""
    label = next(s.text.trans.disp for s in top.shapes(layers.li(ly, "TEXT.drawing")).each()
                 if s.is_text() and s.text.string == name)
    gates = (db.Region(top.begin_shapes_rec(layers.li(ly, "Activ.drawing")))
             & db.Region(top.begin_shapes_rec(layers.li(ly, "GatPoly.drawing"))))
    return next(p.bbox() for p in gates.each() if p.inside(label))


@over(THICK)
@pytest.mark.parametrize("steps,caught", [(0, False), (1, True)])
def test_oxide_notch_at_the_gate_edge(cell, drawn, layers, rules, tmp_path, steps, caught):
    """ThickGateOx notched from the left up to the first hv device's first gate edge (clean), or
    one grid step into the gate (caught, naming it)."""
    into, name = steps * rules.nm("grid"), first_hv(cell)

    def notch(ly, top):
        g, li = _gate_of(ly, top, layers, name), layers.li(ly, "ThickGateOx.drawing")
        tgo = db.Region(top.shapes(li)) - db.Region(db.Box(g.left - 100, g.bottom, g.left + into, g.top))
        top.shapes(li).clear()
        top.shapes(li).insert(tgo)
    gds = _rewrite(drawn(cell.name), cell.name, tmp_path / "notched.gds", notch)
    assert [v.name for v in violations(gds, cell, layers)] == ([name] if caught else [])


def _clear(layer: str):
    def edit(ly, top, layers, name):
        top.shapes(layers.li(ly, layer)).clear()
    return edit


def _poly_over_device(ly, top, layers, name):
    """GatPoly over the whole Activ island of the device: a gate with no source/drain."""
    g = _gate_of(ly, top, layers, name)
    island = db.Region(top.begin_shapes_rec(layers.li(ly, "Activ.drawing"))).interacting(db.Region(g))
    top.shapes(layers.li(ly, "GatPoly.drawing")).insert(island.bbox())


@pytest.mark.parametrize("edit,why", [(_clear("Activ.drawing"), "no MOS gate"),
                                      (_clear("Metal2.text"), "no label for"),
                                      (_clear("Metal3.drawing"), "touches no Metal3.drawing"),
                                      (_poly_over_device, "touches no diffusion")],
                         ids=["no_activ", "no_pin_labels", "labels_off_metal", "gate_without_sd"])
def test_unreadable_layout_raises(edit, why, drawn, layers, tmp_path):
    """A layout without gates, without its pin labels, with labels off their metal or with a gate
    the extractor drops is never reported clean."""
    cell = manifest.get(THICK[0])
    gds = _rewrite(drawn(cell.name), cell.name, tmp_path / "broken.gds",
                   lambda ly, top: edit(ly, top, layers, first_hv(cell)))
    with pytest.raises(OxideError, match=why):
        check(gds, cell, layers)
