"""Routing inside a ring cell: Metal1 stubs from device rows, Metal2 vertical tracks, and via
stacks down onto the ring's Metal3 rails.  Horizontal runs are Metal1 (or gate poly), vertical
runs Metal2, so no two signals ever cross on one layer."""
from __future__ import annotations

import klayout.db as db

from .canvas import Canvas
from .domain import gate_pad_drop, via1_pad
from .mos import Placed
from .taps import Ring


def via1(cv: Canvas, x: int, y: int) -> None:
    """One Via1 on a Metal1 landing pad; the Metal2 above is the caller's track."""
    v = cv.rules.nm("via1_size") // 2
    px, py = (s // 2 for s in via1_pad(cv.rules))
    cv.box("Metal1", x - px, y - py, x + px, y + py)
    cv.box("Via1", x - v, y - v, x + v, y + v)


def drains_to_track(cv: Canvas, p: Placed, x: int) -> list[int]:
    """Every drain row of `p` runs right on Metal1 to the track at x; returns the via y's."""
    half = cv.rules.nm("metal1_width_min") // 2
    ys = []
    for (net, y), m1 in zip(p.rows, p.row_m1):
        if net == p.mos.d:
            cv.box("Metal1", m1.right - half, y - half, x, y + half)
            via1(cv, x, y)
            ys.append(y)
    return ys


def sources_to_ring(cv: Canvas, p: Placed, ring: Ring) -> None:
    """Every source row of `p` runs left on Metal1 into the ring it is tied to."""
    half = cv.rules.nm("metal1_width_min") // 2
    for (net, y), m1 in zip(p.rows, p.row_m1):
        if net == p.mos.s:
            cv.box("Metal1", ring.inner.left - ring.width // 2, y - half, m1.left + half, y + half)


def gate_to_track(cv: Canvas, p: Placed, x: int) -> int:
    """Gate poly runs right to the track at x, fingers joined by a poly bar there, one contact
    on the first finger; returns the via y."""
    r = cv.rules
    pad = r.nm("cont_size") // 2 + r.nm("poly_enc_cont_min")
    for g in p.gates:
        cv.box("GatPoly", g.right - pad, g.bottom, x + pad, g.top)
    g0, gl = p.gates[0], p.gates[-1]
    if len(p.gates) > 1:
        cv.box("GatPoly", x - pad, g0.bottom, x + pad, gl.top)
    y = (g0.bottom + g0.top) // 2
    cv.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    c = r.nm("cont_size") // 2
    cv.box("Cont", x - c, y - c, x + c, y + c)
    via1(cv, x, y)
    px, py = via1_pad(r)
    drop = gate_pad_drop(r)
    if drop > py // 2:
        cv.box("Metal1", x - px // 2, y - drop, x + px // 2, y - py // 2)
    return y


def track(cv: Canvas, x: int, ys: list[int], top: int | None = None) -> db.Box:
    """A vertical Metal2 track over the via y's (with M2.c1 end caps), up to `top` if a pin."""
    r = cv.rules
    half_w = r.nm("metal2_width_min") // 2
    end = r.nm("via1_size") // 2 + r.nm("metal2_endcap_via1_min")
    y0, y1 = min(ys) - end, max(ys) + end
    if top is not None:
        y1 = top
    return cv.box("Metal2", x - half_w, y0, x + half_w, y1)


def via_column(cv: Canvas, layer: str, x0: int, x1: int, y0: int, y1: int) -> list[db.Box]:
    """A column of vias of `layer` ('Via1'/'Via2') inside the box, end-cap clearance all round."""
    r = cv.rules
    key = layer.lower()
    size, space = r.nm(f"{key}_size"), r.nm(f"{key}_space_array_min" if key == "via2" else f"{key}_space_min")
    enc = max(r.nm("metal1_endcap_via1_min"), r.nm("metal2_endcap_via2_min"), r.nm("metal3_endcap_via2_min"))
    return cv.cut_row(layer, size, space, x0, x1, y0, y1, enc)


def strap_to_rail(cv: Canvas, ring: Ring, side_y: tuple[int, int], rail: tuple[int, int],
                  strap_x: tuple[int, int], via2_x: tuple[int, int], via2_span: int = 2000) -> None:
    """Tie a tap ring's left side to a Metal3 rail: Via1s on the ring side over `side_y`, a Metal2
    strap across `strap_x` from there to the rail, Via2s in `via2_x` on the rail's near end
    (kept beside the Via1s, never stacked on them)."""
    lo, hi = side_y
    via_column(cv, "Via1", ring.outer.left, ring.outer.left + ring.width, lo, hi)
    r0, r1 = rail
    if r1 <= lo:            # rail below the ring
        v0, v1 = r1 - via2_span, r1
    elif r0 >= hi:          # rail above
        v0, v1 = r0, r0 + via2_span
    else:                   # ring side and rail overlap: Via2s where both are
        v0, v1 = max(lo, r0), min(hi, r1)
    cv.box("Metal2", strap_x[0], min(lo, v0), strap_x[1], max(hi, v1))
    via_column(cv, "Via2", via2_x[0], via2_x[1], v0, v1)
