"""The ring frame every cell is drawn in.

Ring depth tall, a whole number of io sites wide; each supply rail of the kit's I/O ring is
continued edge to edge on every layer and at every y the kit's LEF gives it, so a cell joins the
ring by abutment. iovdd lives only on its own tracks: no 1.2 V rail carries it.  Devices keep
clear of the side edges by what the kit's neighbours reach and need (rule rows
'neighbour_reach.*' plus the spacing rule that applies), and of the core edge by the same.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..devices.canvas import Canvas
from ..layers import METALS
from ..rules import Rules

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
LOW_VOLTAGE = ("vdd", "vss")


@dataclass(frozen=True)
class Keepout:
    nwell: int    # our NWell to a side edge (neighbour NWell reach + NW.b1, different nets)
    feol: int     # our Activ / pSD / GatPoly to a side edge (reach + NW.d1/NW.f1)
    metal: int    # our Metal1/Metal2 to a side edge (neighbours draw wide metal to their edge: M1.f)
    core: int     # anything of ours below the core-side edge (unknown neighbour: the NWell rule)


def keepout(rules: Rules) -> Keepout:
    reach = rules.nm("neighbour_reach.NWell")
    nwell = reach + rules.nm("nwell_space_diffnet_min")
    feol = reach + max(rules.nm("nwell_nactiv_space_hv_min"), rules.nm("nwell_ptap_space_hv_min"))
    metal = max(rules.nm("metal1_space_vwide_min"), rules.nm("metal2_space_vwide_min"))
    return Keepout(nwell=nwell, feol=feol, metal=metal, core=nwell)


class Frame:
    """Boundary and rails of a ring cell `sites` io sites wide."""

    def __init__(self, rules: Rules, sites: int):
        self.rules = rules
        self.sites = sites
        self.width = sites * rules.nm("io_site_width")
        self.depth = rules.nm("ring_depth")
        self.rails = rules.rails()
        self.keepout = keepout(rules)
        self._check_supply_tracks()

    def _check_supply_tracks(self) -> None:
        # iovdd must never share a y span with a 1.2 V rail on the same layer
        for (net, layer), segs in self.rails.items():
            if net != "iovdd":
                continue
            for lv in LOW_VOLTAGE:
                for a0, a1 in segs:
                    for b0, b1 in self.rails.get((lv, layer), []):
                        if a0 < b1 and b0 < a1:
                            raise ValueError(f"iovdd rail on {layer} overlaps {lv}")

    def rail(self, net: str, layer: str) -> list[tuple[int, int]]:
        return self.rails.get((net, layer), [])

    def draw(self, cv: Canvas) -> None:
        """Boundary, rails, rail pins.  One label per supply, on its Metal3 segment nearest the
        core edge, the one cells tie to: a cell does not join a rail's layers or segments
        (the ring's pads do), so more labels would name unjoined pieces alike."""
        cv.box("prBoundary.boundary", 0, 0, self.width, self.depth)
        for (net, layer), segs in self.rails.items():
            for y0, y1 in segs:
                cv.box(layer, 0, y0, self.width, y1)
                cv.box(f"{layer}.pin", 0, y0, self.width, y1)
            if layer == "Metal3":
                y0, y1 = max(segs)
                cv.label(layer, net, self.width // 2 // cv.grid * cv.grid,
                         (y0 + y1) // 2 // cv.grid * cv.grid)


def rail_layers() -> tuple[str, ...]:
    return tuple(m for m in METALS if m not in ("Metal1", "Metal2"))


def _rails_off(got: db.Region, rails: list[tuple[str, db.Box]], dbu: float) -> list[str]:
    """Each LEF rail (net and y span, um) whose drawn piece is not exactly it: one grid step off,
    cut, missing, or grown into more metal."""
    off = []
    for net, box in rails:
        if not (got.interacting(db.Region(box)) ^ db.Region(box)).is_empty():
            off.append(f"{net} at y {box.bottom * dbu:g}-{box.top * dbu:g} um")
    return off


def check_cell(gds, cell_name: str, kit, layers, rules: Rules) -> list[str]:
    """The LEF-template gate on a drawn cell: every rail of the kit's I/O LEF present edge to edge
    at its LEF y on its LEF layer (and nothing else on those layers), a whole number of io sites,
    ring depth tall, and every front-end and Metal1/Metal2 shape inside the keepouts."""
    from .lef_read import rail_segments, read_lef
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell_name)
    problems = []
    bnd = c.bbox_per_layer(layers.li(ly, "prBoundary.boundary"))
    site, depth = rules.nm("io_site_width"), rules.nm("ring_depth")
    if bnd.left or bnd.bottom or bnd.height() != depth or bnd.width() % site:
        problems.append(f"boundary {bnd} is not n io sites by the ring depth")
    lef = read_lef(kit.io_lef)
    want: dict[str, list[tuple[str, db.Box]]] = {}
    for (net, layer), segs in rail_segments(lef.macros["sg13g2_Filler200"]).items():
        for y0, y1 in segs:
            want.setdefault(layer, []).append((net, db.Box(0, round(y0 * 1000), bnd.width(), round(y1 * 1000))))
    for layer, rails in want.items():
        got = db.Region(c.begin_shapes_rec(layers.li(ly, f"{layer}.drawing")))
        got.merge()
        region = db.Region([box for _, box in rails]).merged()
        if not (got ^ region).is_empty():
            off = ", ".join(_rails_off(got, rails, ly.dbu)) or "metal off every rail"
            problems.append(f"{layer}: rails differ from the kit LEF by {(got ^ region).area()} nm2 ({off})")
    keep = keepout(rules)
    for layer, side in (("NWell", keep.nwell), ("Activ", keep.feol), ("pSD", rules.nm("psd_nactiv_space_min")),
                        ("GatPoly", keep.feol), ("ThickGateOx", keep.feol - rules.nm("tgo_ext_activ_min")),
                        ("Metal1", keep.metal), ("Metal2", keep.metal)):
        ext = c.bbox_per_layer(layers.li(ly, f"{layer}.drawing"))
        if ext.empty():
            continue
        if ext.left < side or ext.right > bnd.width() - side:
            problems.append(f"{layer} comes within {min(ext.left, bnd.width() - ext.right)} nm "
                            f"of a side edge (keepout {side} nm)")
        if layer not in ("Metal2",) and ext.top > depth - keep.core:
            problems.append(f"{layer} comes within {depth - ext.top} nm of the core edge")
    return problems
