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


def rows_to_track(cv: Canvas, p: Placed, net: str, x: int) -> list[int]:
    """Every S/D row of `p` on `net` runs right on Metal1 to the track at x; returns the via y's."""
    half = cv.rules.nm("metal1_width_min") // 2
    ys = []
    for (n, y), m1 in zip(p.rows, p.row_m1):
        if n == net:
            cv.box("Metal1", m1.right - half, y - half, x, y + half)
            via1(cv, x, y)
            ys.append(y)
    return ys


def drains_to_track(cv: Canvas, p: Placed, x: int) -> list[int]:
    """Every drain row of `p` runs right on Metal1 to the track at x; returns the via y's."""
    return rows_to_track(cv, p, p.mos.d, x)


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
    y = min((g0.bottom + g0.top) // 2, _gate_via_limit(cv, p))
    cv.box("GatPoly", x - pad, y - pad, x + pad, g0.top)
    c = r.nm("cont_size") // 2
    cv.box("Cont", x - c, y - c, x + c, y + c)
    via1(cv, x, y)
    px, py = via1_pad(r)
    drop = gate_pad_drop(r)
    if drop > py // 2:
        cv.box("Metal1", x - px // 2, y - drop, x + px // 2, y - py // 2)
    return y


def _gate_via_limit(cv: Canvas, p: Placed) -> int:
    """The highest y of a gate's via that keeps its Metal1 pad M1.b clear of a row stub running
    right over it from the row above the first finger (a short lv gate puts the two rows close)."""
    r = cv.rules
    above = p.rows[1][1]
    stub_bottom = above - r.nm("metal1_width_min") // 2
    y = stub_bottom - r.nm("metal1_space_min") - via1_pad(r)[1] // 2
    return y // r.grid * r.grid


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


def rows_to_ring(cv: Canvas, p: Placed, ring: Ring) -> None:
    """Every S/D row of `p` on the ring's own net runs left on Metal1 into the ring."""
    half = cv.rules.nm("metal1_width_min") // 2
    for (net, y), m1 in zip(p.rows, p.row_m1):
        if net == ring.net:
            cv.box("Metal1", ring.inner.left - ring.width // 2, y - half, m1.left + half, y + half)


def column_signals(cv: Canvas, xp, domains, depth: int, pins: dict[str, str]) -> None:
    """Route a column cell (devices/domain.py): rows on their ring's net into the ring, every
    other S/D row and every gate onto its net's Metal2 track; pin tracks run up to the core edge
    (`depth`) and end in a Metal2 pin labelled pins[net]."""
    vias: dict[str, list[int]] = {n: [] for n in xp.tracks}
    for d in domains:
        for p in d.placed.values():
            ring = d.ntap if p.mos.pol == "p" else d.ptap
            rows_to_ring(cv, p, ring)
            for net in dict.fromkeys(n for n, _ in p.rows if n != ring.net):
                vias[net] += rows_to_track(cv, p, net, xp.tracks[net])
            vias[p.mos.g].append(gate_to_track(cv, p, xp.tracks[p.mos.g]))
    for net, ys in vias.items():
        if ys:
            track(cv, xp.tracks[net], ys, top=depth if net in pins else None)
    for net, text in pins.items():
        pin(cv, xp.tracks[net], depth, text)


def pin(cv: Canvas, x: int, depth: int, text: str) -> None:
    """A Metal2 pin at the core edge over the track at x, labelled for LVS."""
    half = cv.rules.nm("metal2_width_min") // 2
    pin_len = 2 * cv.rules.nm("via1_size")
    cv.box("Metal2", x - half, depth - pin_len, x + half, depth)
    cv.box("Metal2.pin", x - half, depth - pin_len, x + half, depth)
    cv.label("Metal2", text, x, depth - pin_len // 2)


def ntap_bridge(cv: Canvas, upper: Ring, lower: Ring) -> None:
    """Join two ntap rings of one net, stacked in y and sharing their right side's x (x_plan), by a
    Metal2 strap over their right sides (Via1s at both ends), outside every track."""
    assert upper.net == lower.net and upper.outer.right == lower.outer.right
    x0, x1 = lower.outer.right - lower.width, lower.outer.right
    span = 2000
    via_column(cv, "Via1", x0, x1, lower.outer.top - span, lower.outer.top)
    via_column(cv, "Via1", x0, x1, upper.outer.bottom, upper.outer.bottom + span)
    cv.box("Metal2", x0, lower.outer.top - span, x1, upper.outer.bottom + span)


def supplies_core_over_io(cv: Canvas, frame, d_core, d_io) -> None:
    """A core domain over a thick-oxide domain: vss ties both ptap rings, vdd the core ntap ring,
    the thick-oxide domain's ntap ring goes to its own iovdd rail, or to the core's ring if on vdd."""
    w = d_core.ptap.width
    # vss: bridge the two ptap rings' left sides on Metal1, then the I/O ring to the vss rail
    ring = d_io.ptap
    left = ring.outer.left
    cv.box("Metal1", left, ring.outer.top - w, left + w, d_core.ptap.outer.bottom + w)
    side = (ring.outer.bottom + w, ring.outer.top - w)
    strap = (left, left + 3 * w)
    strap_to_rail(cv, ring, side, frame.rail("vss", "Metal3")[0], strap, (left + w, strap[1]))
    # vdd: the core ntap ring's left side into the vdd rail over it
    ring = d_core.ntap
    side = (ring.outer.bottom + w, ring.outer.top - w)
    strap = (ring.outer.left - 2 * w, ring.outer.left + w)
    strap_to_rail(cv, ring, side, frame.rail("vdd", "Metal3")[0], strap, (strap[0], ring.outer.left))
    if d_io.ntap.net == "vdd":       # an hv domain on vdd (the isolation cell): join the core's ring
        ntap_bridge(cv, d_core.ntap, d_io.ntap)
        return
    # iovdd: the I/O ntap ring's left side down a Metal2 strap to the upper iovdd rail
    ring = d_io.ntap
    side = (ring.outer.bottom + w, ring.outer.top - w)
    strap = (ring.outer.left, ring.outer.left + w)
    strap_to_rail(cv, ring, side, max(frame.rail("iovdd", "Metal3")), strap, strap)
