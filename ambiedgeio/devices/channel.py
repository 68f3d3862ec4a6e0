"""Routing between a row of transistors and what lies beyond its channel.

Each row faces a channel of horizontal Metal1 tracks.  Verticals come only from the row: a
contacted diffusion drops a Metal2 line from a Via1 on its contact stub to its net's track; a
gate runs its poly on to a poly pad and a contact on its net's track.  Nets that leave the channel
(to the other row's channel across the ntap ring, or up to a pin at the core edge) do so on a
Metal2 feedthrough in a diffusion column whose own terminals are that net or a supply, so no
vertical ever meets another net's: the tracks are packed left edge first with no vertical
constraints.  Every wire is drawn at a width and pitch that clear M1/M2/Gat/Cnt by construction.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..rules import Rules
from .canvas import Canvas, snap_up
from .rows import SUPPLY_NETS, Row, contact_span

M1_WIRE = 210       # Metal1 track and stub width: holds a Via1 with V1.c on the narrow sides
M2_WIRE = 200       # Metal2 line width (M2.a): holds a Via1 with M2.c
# Track to track space: our choice above M1.b.  Neighbouring tracks run in parallel for microns,
# and their coupling is what a data edge puts on a held node (the flip-flop's MUX output).
TRACK_GAP = 180


@dataclass
class Terminal:
    x: int
    net: str
    kind: str       # 'diff' (Metal2 from a Via1 at y) or 'gate' (poly from y)
    y: int


@dataclass
class Channel:
    terminals: list[Terminal]
    through: dict[str, int]             # net -> x of its Metal2 feedthrough
    down: bool                          # tracks run away from the row downwards (pmos row above)
    tracks: dict[str, int] = field(default_factory=dict)   # net -> track index
    first: int = 0                      # y of track 0
    pitch: int = 0

    def points(self, net: str) -> list[int]:
        xs = {t.x for t in self.terminals if t.net == net}
        if net in self.through:
            xs.add(self.through[net])
        return sorted(xs)

    def nets(self) -> list[str]:
        return sorted({t.net for t in self.terminals} | set(self.through))

    def y(self, net: str) -> int:
        k = self.tracks[net]
        return self.first - k * self.pitch if self.down else self.first + k * self.pitch

    def count(self) -> int:
        return max(self.tracks.values(), default=-1) + 1

    def far_edge(self, rules: Rules) -> int:
        """y of the far side of the last track's widest shape (its poly pads)."""
        pad = poly_pad(rules) // 2
        last = self.first - (self.count() - 1) * self.pitch if self.down else self.first + (self.count() - 1) * self.pitch
        return last - pad if self.down else last + pad


def track_pitch(rules: Rules) -> int:
    """Track to track: a wire and at least M1.b (poly pads of two tracks never share a column)."""
    return M1_WIRE + max(rules.nm("metal1_space_min"), TRACK_GAP)


def poly_pad(rules: Rules) -> int:
    return rules.nm("cont_size") + 2 * rules.nm("poly_enc_cont_min")


def end_ext(rules: Rules) -> int:
    """How far a track reaches past its outermost via (V1.c1)."""
    return rules.nm("via1_size") // 2 + rules.nm("metal1_endcap_via1_min")


def needs_track(ch: Channel, net: str) -> bool:
    gate = any(t.kind == "gate" and t.net == net for t in ch.terminals)
    return gate or len(ch.points(net)) > 1


def assign(ch: Channel, rules: Rules) -> None:
    """Left-edge packing; two nets share a track when their ends clear M1.b."""
    gap = 2 * end_ext(rules) + rules.nm("metal1_space_min")
    spans = sorted((ch.points(n)[0], ch.points(n)[-1], n) for n in ch.nets() if needs_track(ch, n))
    ends: list[int] = []
    for x0, x1, net in spans:
        for k, e in enumerate(ends):
            if x0 - e >= gap:
                ends[k] = x1
                ch.tracks[net] = k
                break
        else:
            ch.tracks[net] = len(ends)
            ends.append(x1)


def terminals(cv: Canvas, row: Row, ring_y: int) -> list[Terminal]:
    """Contact stubs of the row (supplies run on Metal1 to the ring edge `ring_y`, signals get a
    Via1 at the contact nearest the channel) and the row's terminals for its channel."""
    r = cv.rules
    out: list[Terminal] = []
    hw = M1_WIRE // 2
    endcap = r.nm("metal1_endcap_cont_min")
    c = r.nm("cont_size") // 2
    via_ext = end_ext(r)
    min_len = snap_up(-(-round(r["metal1_area_min"] * 1e6) // M1_WIRE), r.grid)
    for d in row.diffusions():
        if not d.contacted:
            continue
        x = row.x(d.k)
        near_edge, near_ch = contact_span(row, d, r)
        sgn = 1 if row.top else -1           # +1: the aligned edge is above
        y_out = near_edge + sgn * (c + endcap)
        if d.net in SUPPLY_NETS:
            y_out = ring_y
            y_in = near_ch - sgn * (c + endcap)
        else:
            y_in = near_ch - sgn * via_ext
            if abs(y_out - y_in) < min_len:
                y_out = y_in + sgn * min_len
            _via1(cv, x, near_ch)
            out.append(Terminal(x, d.net, "diff", near_ch))
        cv.box("Metal1", x - hw, y_in, x + hw, y_out)
    for f in row.fingers():
        end = row.inward(row.edge, f.w + r.nm("poly_endcap_min"))
        out.append(Terminal(row.x(f.k), f.gate, "gate", end))
    return out


def _via1(cv: Canvas, x: int, y: int) -> None:
    v = cv.rules.nm("via1_size") // 2
    cv.box("Via1", x - v, y - v, x + v, y + v)


def draw(cv: Canvas, ch: Channel) -> None:
    """Tracks, verticals to them, and the Via1s of the feedthroughs on their tracks."""
    r = cv.rules
    hw, ext = M1_WIRE // 2, end_ext(r)
    for net in ch.tracks:
        xs = ch.points(net)
        y = ch.y(net)
        cv.box("Metal1", xs[0] - ext, y - hw, xs[-1] + ext, y + hw)
    for t in ch.terminals:
        if t.net not in ch.tracks:
            continue
        y = ch.y(t.net)
        if t.kind == "gate":
            _gate_to(cv, t.x, t.y, y)
        else:
            m2_line(cv, t.x, t.y, y)
            _via1(cv, t.x, y)
    for net, x in ch.through.items():
        if net in ch.tracks and not any(t.x == x and t.kind == "diff" for t in ch.terminals):
            _via1(cv, x, ch.y(net))


def _gate_to(cv: Canvas, x: int, y0: int, y1: int) -> None:
    r = cv.rules
    hl = r.nm("gate_length_lv_min") // 2
    pad, c = poly_pad(r) // 2, r.nm("cont_size") // 2
    cv.box("GatPoly", x - hl, y0, x + hl, y1)
    cv.box("GatPoly", x - pad, y1 - pad, x + pad, y1 + pad)
    cv.box("Cont", x - c, y1 - c, x + c, y1 + c)


def m2_line(cv: Canvas, x: int, y0: int, y1: int) -> None:
    """A vertical Metal2 line between two via centres (M2.c1 end caps), at least M2.d in area."""
    r = cv.rules
    ext = r.nm("via1_size") // 2 + r.nm("metal2_endcap_via1_min")
    lo, hi = min(y0, y1) - ext, max(y0, y1) + ext
    need = snap_up(-(-round(r["metal2_area_min"] * 1e6) // M2_WIRE), r.grid)
    if hi - lo < need:
        hi = lo + need if y0 >= y1 else hi
        lo = hi - need if y0 < y1 else lo
    cv.box("Metal2", x - M2_WIRE // 2, lo, x + M2_WIRE // 2, hi)
