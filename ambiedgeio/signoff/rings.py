"""Geometric check of the tap rings, because LVS does not prove local substrate and well ties
(NMOS bulk is one global net, and a ptap without its pSD passes both DRC and LVS).

A ring is an Activ polygon with exactly one hole, contacted, under Metal1.  A ptap ring lies wholly
under pSD and outside NWell; an ntap ring wholly inside NWell and clear of pSD.  Every nmos gate
must sit inside a ptap ring, every pmos gate inside an ntap ring whose NWell holds it, and every
ntap ring inside a ptap ring: one ptap ring per supply domain, with its NWell ringed inside.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layers import Layers


@dataclass
class TapRing:
    kind: str
    polygon: db.Polygon

    @property
    def hole(self) -> db.Region:
        return db.Region(db.Polygon(list(self.polygon.each_point_hole(0))))


def check(gds: Path, cell: str, layers: Layers) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)

    def reg(name: str) -> db.Region:
        r = db.Region(top.begin_shapes_rec(layers.li(ly, name)))
        r.merge()
        return r

    activ, poly, psd = reg("Activ.drawing"), reg("GatPoly.drawing"), reg("pSD.drawing")
    nwell, cont, m1 = reg("NWell.drawing"), reg("Cont.drawing"), reg("Metal1.drawing")
    problems: list[str] = []
    rings: list[TapRing] = []
    gates = activ & poly
    for poly_ in activ.each():
        if poly_.holes() == 0:
            continue
        where = f"ring at {poly_.bbox().to_dtype(ly.dbu)}"
        if poly_.holes() > 1:
            problems.append(f"{where}: {poly_.holes()} holes, not one closed ring")
            continue
        r = db.Region(poly_)
        if not (r & gates).is_empty():
            continue  # a transistor's Activ with a hole, not a tap
        in_psd, in_nw = (r - psd).is_empty(), (r - nwell).is_empty()
        if in_psd and (r & nwell).is_empty():
            kind = "ptap"
        elif in_nw and (r & psd).is_empty():
            kind = "ntap"
        else:
            problems.append(f"{where}: neither ptap (all under pSD, outside NWell) "
                            f"nor ntap (all inside NWell, no pSD)")
            continue
        if (r & cont).is_empty() or not (r - m1).is_empty():
            problems.append(f"{where}: {kind} ring not contacted under Metal1 all round")
        rings.append(TapRing(kind, poly_))
    ptaps = [t for t in rings if t.kind == "ptap"]
    ntaps = [t for t in rings if t.kind == "ntap"]
    for g in gates.each():
        gr = db.Region(g)
        pmos = not (gr & nwell).is_empty()
        where = f"{'pmos' if pmos else 'nmos'} gate at {g.bbox().to_dtype(ly.dbu)}"
        if not any((gr - t.hole).is_empty() for t in ptaps):
            problems.append(f"{where}: not inside a closed ptap ring")
        if pmos:
            wells = [t for t in ntaps if (gr - t.hole).is_empty()]
            if not wells:
                problems.append(f"{where}: not inside a closed ntap ring")
    for t in ntaps:
        if not any((db.Region(t.polygon) - p.hole).is_empty() for p in ptaps):
            problems.append(f"ntap ring at {t.polygon.bbox().to_dtype(ly.dbu)}: not inside a ptap ring")
    if not ptaps:
        problems.append("no closed ptap ring at all")
    return problems
