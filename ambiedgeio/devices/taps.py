"""ptap1 / ntap1 guard rings: closed Activ rings, contacted all round, Metal1 on top.

A ptap ring is P+ (pSD over the Activ) tying the substrate; an ntap ring is N+ Activ inside
the NWell it ties.  LVS does not prove these local ties, so tests/test_rings.py checks the
ring geometry itself.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .canvas import Canvas


@dataclass
class Ring:
    kind: str        # 'ptap' or 'ntap'
    net: str
    outer: db.Box
    inner: db.Box

    @property
    def width(self) -> int:
        return self.inner.left - self.outer.left


def tap_width(rules) -> int:
    """A tap ring's Activ width: one contact row with its Activ enclosure."""
    return rules.nm("cont_size") + 2 * rules.nm("activ_enc_cont_min")


def _ring_region(outer: db.Box, inner: db.Box) -> db.Region:
    return db.Region(outer) - db.Region(inner)


def draw_ring(cv: Canvas, kind: str, net: str, outer: db.Box) -> Ring:
    """Draw a tap ring whose Activ outer edge is `outer`."""
    r = cv.rules
    w = tap_width(r)
    inner = outer.enlarged(-w, -w)
    activ = _ring_region(outer, inner)
    cv.polygon("Activ", activ)
    cv.polygon("Metal1", activ.dup())
    if kind == "ptap":
        enc = r.nm("psd_enc_pactiv_pwell_min")
        cv.polygon("pSD", _ring_region(outer.enlarged(enc, enc), inner.enlarged(-enc, -enc)))
    _contacts(cv, outer, w)
    return Ring(kind, net, outer, inner)


def _contacts(cv: Canvas, outer: db.Box, w: int) -> None:
    r = cv.rules
    cnt, sp, enc = r.nm("cont_size"), r.nm("cont_space_min"), r.nm("activ_enc_cont_min")
    # top and bottom rows run corner to corner; side rows stop a contact space short of them
    for y0 in (outer.bottom, outer.top - w):
        _cuts_in(cv, outer.left, y0, outer.right, y0 + w, cnt, sp, enc)
    clear = w - 2 * enc + sp  # first side cut sits one contact space above the corner cut
    for x0 in (outer.left, outer.right - w):
        _cuts_in(cv, x0, outer.bottom + clear, x0 + w, outer.top - clear, cnt, sp, enc)


def _cuts_in(cv, x0, y0, x1, y1, cnt, sp, enc):
    """Cuts along one side of a ring."""
    for c in _plan(cv, x0, y0, x1, y1, cnt, sp, enc):
        cv.box("Cont", c.left, c.bottom, c.right, c.top)


def _plan(cv, x0, y0, x1, y1, cnt, sp, enc):
    from .canvas import _fit
    xs = _fit(x0 + enc, x1 - enc, cnt, sp, cv.grid)
    ys = _fit(y0 + enc, y1 - enc, cnt, sp, cv.grid)
    return [db.Box(x, y, x + cnt, y + cnt) for x in xs for y in ys]


def nwell_around(cv: Canvas, ring: Ring, hv: bool) -> db.Box:
    """The NWell an ntap ring ties, enclosing the ring by NW.e (NW.e1 under ThickGateOx)."""
    e = cv.rules.nm("nwell_enc_ntap_hv_min" if hv else "nwell_enc_ntap_lv_min")
    return ring.outer.enlarged(e, e)
