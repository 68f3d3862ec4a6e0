"""Tap rings, checked as geometry (LVS does not prove local ties): closed, contacted, ptap under
pSD, ntap inside its NWell, every device inside its domain's rings.  Each planted ring fault (a
patch naming the gate rings, applied to a copy: a ptap ring opened, a ptap ring without pSD, an
NWell short of its ntap ring) must be caught in every cell it touches, with what its header says.

One item among many: on a copy of the drawn GDS, one ring of one domain broken (opened, pierced,
its Metal1 cut, a ptap without its pSD, an ntap's NWell cut short of its top side) while every
other ring stays as drawn; or one device or ring added outside the rings it needs (an nmos outside
every ring, a pmos inside its domain's ptap ring but outside its ntap ring, an ntap ring outside
every ptap ring).  The check must name that ring or device, and nothing outside it."""
from __future__ import annotations

import re

import klayout.db as db
import pytest

from ambiedgeio.signoff.rings import check, read, tap_rings

from . import planted as pl
from .conftest import LAYOUT, over

EDITED = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1")


@over(LAYOUT)
def test_every_domain_is_ringed(cell, cell_gds, layers):
    assert check(cell_gds, cell.name, layers) == []


@pytest.mark.parametrize("fault,name", pl.cases("rings"))
def test_planted_ring_fault_is_caught(planted, fault, name, layers):
    problems = check(planted(fault).gds(name), name, layers)
    assert problems, f"{fault}: {fault.gates['rings']}"
    assert pl.reported(problems, fault.said("rings", name)) == [], problems


# --- one item among many: a copy of the drawn GDS, one edit ---------------------------------------
def edited_copy(gds, cell: str, layers, out, edit):
    """The cell with `edit` applied to the merged regions of EDITED (a dict it changes in place)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    shapes = {n: c.shapes(layers.li(ly, f"{n}.drawing")) for n in EDITED}
    before = {n: db.Region(s).merged() for n, s in shapes.items()}
    after = dict(before)
    edit(after)
    changed = [n for n in EDITED if after[n] is not before[n]]
    assert changed, "the edit changed nothing"
    for n in changed:
        shapes[n].clear()
        shapes[n].insert(after[n])
    ly.write(str(out))
    return out


def _top_side(ring, grid: int, width: int) -> db.Box:
    """A box `width` wide across the ring's top side, at its middle."""
    outer, hole = ring.polygon.bbox(), ring.hole.bbox()
    xm = (outer.left + outer.right) // 2 // grid * grid
    return db.Box(xm, hole.top, xm + width, outer.top)


def _opened(regs, ring, rules):
    regs["Activ"] = regs["Activ"] - db.Region(_top_side(ring, rules.grid, rules.nm("activ_space_min")))


def _pierced(regs, ring, rules):
    """A pinhole in the middle of the top side: the Activ keeps its outline, with a second hole."""
    side = _top_side(ring, rules.grid, rules.nm("activ_space_min"))
    third = side.height() // 3 // rules.grid * rules.grid
    regs["Activ"] = regs["Activ"] - db.Region(side.enlarged(-third, -third))


def _metal1_cut(regs, ring, rules):
    regs["Metal1"] = regs["Metal1"] - db.Region(_top_side(ring, rules.grid, rules.nm("metal1_space_min")))


def _without_psd(regs, ring, rules):
    regs["pSD"] = regs["pSD"].not_interacting(db.Region(ring.polygon))


def _nwell_short(regs, ring, rules):
    """The ring's NWell stops at the inner edge of the ring's top side (the other NWells as drawn)."""
    mine = regs["NWell"].interacting(db.Region(ring.polygon))
    cut = db.Box(mine.bbox().left, ring.hole.bbox().top, mine.bbox().right, mine.bbox().top)
    regs["NWell"] = regs["NWell"].not_interacting(db.Region(ring.polygon)) + (mine - db.Region(cut))


# what is broken in one ring -> (the kinds of ring it applies to, the edit, what the check must say
# of that ring, `at` its bounding box)
BROKEN = {
    "opened": (("ptap", "ntap"), _opened, "{kind} {at}: open, not a closed ring"),
    "pierced": (("ptap", "ntap"), _pierced, "ring {at}: 2 holes, not one closed ring"),
    "metal1-cut": (("ptap", "ntap"), _metal1_cut, "ring {at}: {kind} ring not contacted under Metal1 all round"),
    "without-psd": (("ptap",), _without_psd, "ring {at}: neither ptap"),
    "nwell-short": (("ntap",), _nwell_short, "ring {at}: neither ptap"),
}
BOX = re.compile(r"at \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)")


def outside(problems: list[str], box: db.Box, dbu: float, last_ptap: bool) -> list[str]:
    """The problems that name something outside `box` (or nothing: only 'no closed ptap ring at
    all' may, where the broken ring was the cell's one ptap ring)."""
    out = []
    for p in problems:
        named = [db.Box(*(round(float(v) / dbu) for v in m)) for m in BOX.findall(p)]
        if not named and not (last_ptap and p == "no closed ptap ring at all"):
            out.append(p)
        elif not all(b.inside(box) for b in named):
            out.append(p)
    return out


@over(LAYOUT)
@pytest.mark.parametrize("broken", list(BROKEN))
def test_one_broken_ring_is_named_alone(broken, cell, cell_gds, layers, rules, tmp_path):
    """Each ring of the kind in turn (every domain's), the others as drawn."""
    kinds, edit, says = BROKEN[broken]
    d = read(cell_gds, cell.name, layers)
    rings, _ = tap_rings(d)
    ptaps = [t for t in rings if t.kind == "ptap"]
    targets = [t for t in rings if t.kind in kinds]
    assert targets, f"{cell.name}: no {' or '.join(kinds)} ring"
    for i, ring in enumerate(targets):
        gds = edited_copy(cell_gds, cell.name, layers, tmp_path / f"{broken}_{i}.gds",
                          lambda regs: edit(regs, ring, rules))
        problems = check(gds, cell.name, layers)
        box = ring.polygon.bbox()
        name = says.format(kind=ring.kind, at=d.at(box))
        assert any(p.startswith(name) for p in problems), (name, problems)
        assert outside(problems, box, d.dbu, ptaps == [ring]) == [], (name, problems)


def _device(x: int, y: int, rules, pmos: bool) -> dict[str, db.Region]:
    """A transistor's shapes with its Activ's lower left at (x, y); a pmos in an NWell of its own."""
    w, lg, ext = 2 * rules.nm("activ_width_min"), rules.nm("gate_length_lv_min"), rules.nm("poly_endcap_min")
    activ = db.Box(x, y, x + 2 * w, y + w)
    x0 = x + w - lg // 2 // rules.grid * rules.grid
    shapes = {"Activ": db.Region(activ), "GatPoly": db.Region(db.Box(x0, y - ext, x0 + lg, y + w + ext))}
    if pmos:
        shapes["NWell"] = db.Region(activ.enlarged(rules.nm("nwell_enc_pactiv_lv_min")))
        shapes["pSD"] = db.Region(activ.enlarged(rules.nm("psd_enc_pactiv_nwell_min")))
    return shapes


def _ntap_ring(x: int, y: int, rules) -> dict[str, db.Region]:
    """A closed ntap ring, contacted under Metal1, in an NWell of its own."""
    w = rules.nm("cont_size") + 2 * rules.nm("activ_enc_cont_min")
    outer = db.Box(x, y, x + 8 * w, y + 6 * w)
    ring = db.Region(outer) - db.Region(outer.enlarged(-w, -w))
    c = rules.nm("activ_enc_cont_min")
    cont = db.Box(x + c, y + c, x + c + rules.nm("cont_size"), y + c + rules.nm("cont_size"))
    return {"Activ": ring, "Metal1": ring.dup(), "Cont": db.Region(cont),
            "NWell": db.Region(outer.enlarged(rules.nm("nwell_enc_ntap_lv_min")))}


def _added(extra: dict[str, db.Region]):
    def edit(regs):
        for n, r in extra.items():
            regs[n] = regs[n] + r
    return edit


def _below_the_rings(d, rules) -> tuple[int, int]:
    """A place under every front-end shape of the cell, clear of them by far more than any rule."""
    lowest = (d.activ + d.nwell + d.psd).bbox()
    return lowest.left, (lowest.bottom - 10_000) // rules.grid * rules.grid


def _free_spot(d, inside: db.Region, size: db.Box, rules) -> tuple[int, int] | None:
    """A lower left corner where a box of `size` fits inside `inside`, clear of every Activ, gate,
    GatPoly, NWell and pSD by more than Act.b; None where there is no such room."""
    free = inside - (d.activ + d.poly + d.nwell + d.psd).sized(rules.nm("activ_space_min") + rules.grid)
    fits = free.sized(-(size.width() // 2 + rules.grid), -(size.height() // 2 + rules.grid))
    if fits.is_empty():
        return None
    p = next(next(fits.each()).each_point_hull())      # a corner of the room left: inside it
    return (p.x - size.width() // 2) // rules.grid * rules.grid, (p.y - size.height() // 2) // rules.grid * rules.grid


def _gate_of(extra, d) -> str:
    return d.at((extra["Activ"] & extra["GatPoly"]).bbox())


@over(LAYOUT)
def test_an_nmos_outside_every_ring_is_named_alone(cell, cell_gds, layers, rules, tmp_path):
    d = read(cell_gds, cell.name, layers)
    extra = _device(*_below_the_rings(d, rules), rules, pmos=False)
    gds = edited_copy(cell_gds, cell.name, layers, tmp_path / "nmos.gds", _added(extra))
    assert check(gds, cell.name, layers) == [f"nmos gate {_gate_of(extra, d)}: not inside a closed ptap ring"]


@over(LAYOUT)
def test_a_pmos_outside_its_ntap_ring_is_named_alone(cell, cell_gds, layers, rules, tmp_path):
    """In each domain with room for it (an NWell that fills its ptap ring leaves none): inside its
    ptap ring, beside its ntap ring."""
    d = read(cell_gds, cell.name, layers)
    rings, _ = tap_rings(d)
    nwell = _device(0, 0, rules, pmos=True)["NWell"].bbox()
    spots = [s for s in (_free_spot(d, t.hole, nwell, rules) for t in rings if t.kind == "ptap") if s]
    if not spots:
        # no room: then every ptap ring's hole is its NWell (and the gap NW.f keeps to the ring)
        # but for the holes of ntap rings, where a pmos cut off from the ring's NWell is the case
        # (the next test)
        holes = db.Region()
        for t in rings:
            if t.kind == "ntap":
                holes += t.hole
        for t in rings:
            if t.kind == "ptap":
                bare = t.hole - d.nwell.sized(rules.nm("nwell_ptap_space_lv_min") + rules.grid) - holes
                assert bare.sized(-(rules.nm("activ_width_min") // 2)).is_empty(), \
                    f"{cell.name}: room beside the NWell in ptap ring {d.at(t.polygon.bbox())}, yet no spot found"
        return
    for i, (x, y) in enumerate(spots):
        extra = _device(x - nwell.left, y - nwell.bottom, rules, pmos=True)
        gds = edited_copy(cell_gds, cell.name, layers, tmp_path / f"pmos_{i}.gds", _added(extra))
        assert check(gds, cell.name, layers) == [f"pmos gate {_gate_of(extra, d)}: not inside a closed ntap ring"]


@over(LAYOUT)
def test_a_pmos_in_an_nwell_island_of_its_own_is_named_alone(cell, cell_gds, layers, rules, tmp_path):
    """A moat cut in the NWell round one pmos gate: the gate stays inside the ntap ring's hole
    but its NWell no longer holds the ring (an NWell opening is how an active-column cell keeps
    its nmos row inside the ntap ring)."""
    d = read(cell_gds, cell.name, layers)
    pgates = [g for g in d.gates.each() if not (db.Region(g) & d.nwell).is_empty()]
    g = min(pgates, key=lambda p: (p.bbox().left, p.bbox().bottom)).bbox()
    moat = db.Region(g.enlarged(200, 200)) - db.Region(g.enlarged(100, 100))

    def edit(regs):
        regs["NWell"] = regs["NWell"] - moat
    gds = edited_copy(cell_gds, cell.name, layers, tmp_path / "moat.gds", edit)
    assert check(gds, cell.name, layers) == [f"pmos gate {d.at(g)}: not inside a closed ntap ring"]


@over(LAYOUT)
def test_an_ntap_ring_outside_every_ptap_ring_is_named_alone(cell, cell_gds, layers, rules, tmp_path):
    d = read(cell_gds, cell.name, layers)
    extra = _ntap_ring(*_below_the_rings(d, rules), rules)
    gds = edited_copy(cell_gds, cell.name, layers, tmp_path / "ntap.gds", _added(extra))
    assert check(gds, cell.name, layers) == [f"ntap ring {d.at(extra['Activ'].bbox())}: not inside a ptap ring"]
