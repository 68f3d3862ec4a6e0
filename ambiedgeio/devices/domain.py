"""Supply domains: a column of transistors inside a ptap1 ring, the pmos of the domain in an
NWell inside an ntap1 ring, thick-oxide domains under one ThickGateOx.

Cells are one column wide: devices stack in y (the ring is 180 um deep) and signals run on
vertical Metal2 tracks to the right of the column, so the cell stays a few io sites wide.
The x plan is shared by all domains of a cell so that tracks run straight through them.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..rules import Rules
from . import mos as mosmod
from .canvas import Canvas, snap_up
from .taps import Ring, draw_ring, nwell_around, tap_width

# Margins that are our layout choice, not kit minima (each is above the rules it covers).
DEVICE_GAP = 500       # Activ to Activ between stacked devices
RING_TO_DEVICE = 400   # tap ring inner edge to device Activ (pSD.d, pSD.d1+pSD.c, M1.e)
TRACK_PITCH = 480      # Metal2 tracks: landing pads on neighbouring tracks never come closer than M1.b


def _hvlv(rules: Rules, hv: bool, hv_key: str, lv_key: str) -> int:
    return rules.nm(hv_key if hv else lv_key)


@dataclass
class DomainPlan:
    name: str
    hv: bool
    sections: list[tuple[str, list[mosmod.Mos]]]  # top to bottom: ('n'|'p', devices)
    ptap_net: str
    ntap_net: str

    def devices(self) -> list[mosmod.Mos]:
        return [m for _, ms in self.sections for m in ms]


@dataclass
class XPlan:
    """x geometry shared by the domains of a cell."""
    width: int
    ptap_left: int
    ptap_right: int
    nwell_left: dict[bool, int]
    nwell_right: dict[bool, int]
    column_left: int
    tracks: dict[str, int]


def x_plan(rules: Rules, plans: list[DomainPlan], track_nets: list[str], keep, site: int) -> XPlan:
    w = tap_width(rules)
    x_ptap = keep.feol
    nwell_left, column = {}, 0
    for hv in {p.hv for p in plans}:
        nw_f = _hvlv(rules, hv, "nwell_ptap_space_hv_min", "nwell_ptap_space_lv_min")
        nw_e = _hvlv(rules, hv, "nwell_enc_ntap_hv_min", "nwell_enc_ntap_lv_min")
        nl = max(x_ptap + w + nw_f, keep.nwell)
        nwell_left[hv] = nl
        ntap_inner = nl + nw_e + w
        psd_gate = _hvlv(rules, hv, "psd_enc_pgate_hv_min", "psd_enc_pgate_lv_min")
        column = max(column, ntap_inner + rules.nm("psd_nactiv_nwell_space_min") + psd_gate)
        ngate = _hvlv(rules, hv, "psd_ngate_space_hv_min", "psd_ngate_space_lv_min")
        column = max(column, x_ptap + w - rules.nm("psd_enc_pactiv_pwell_min") + ngate)
    wmax = max(m.wf for p in plans for m in p.devices())
    # first track: a Via1 landing pad (half width) one M1 space past the drain rows' Metal1
    pad_half = via1_pad(rules)[0] // 2
    row_end = rules.nm("activ_enc_cont_min") - rules.nm("metal1_endcap_cont_min")
    t0 = snap_up(column + wmax - row_end + rules.nm("metal1_space_min") + pad_half, rules.grid)
    tracks = {n: t0 + k * TRACK_PITCH for k, n in enumerate(track_nets)}
    inner_right = max(tracks.values()) + pad_half + rules.nm("metal1_space_wide_min")
    nwell_right, ptap_inner_right = {}, inner_right
    for hv in nwell_left:
        nw_f = _hvlv(rules, hv, "nwell_ptap_space_hv_min", "nwell_ptap_space_lv_min")
        nw_e = _hvlv(rules, hv, "nwell_enc_ntap_hv_min", "nwell_enc_ntap_lv_min")
        nwell_right[hv] = inner_right + w + nw_e
        ptap_inner_right = max(ptap_inner_right, nwell_right[hv] + nw_f)
    ptap_right = ptap_inner_right + w
    need = max(ptap_right + keep.feol, max(nwell_right.values()) + keep.nwell)
    width = -(-need // site) * site
    dx = (width - need) // 2 // rules.grid * rules.grid  # centre the slack
    return XPlan(width, x_ptap + dx, ptap_right + dx,
                 {k: v + dx for k, v in nwell_left.items()},
                 {k: v + dx for k, v in nwell_right.items()},
                 column + dx, {k: v + dx for k, v in tracks.items()})


def gate_pad_drop(rules: Rules) -> int:
    """How far below its via a gate's Metal1 pad reaches: the lone pad must hold M1.d's area.
    It grows downwards, towards the finger's source row, which leaves its Activ only leftwards."""
    px, py = via1_pad(rules)
    need = -(-round(rules["metal1_area_min"] * 1e6) // px)
    need = -(-need // rules.grid) * rules.grid
    return max(py, need) - py // 2


def via1_pad(rules: Rules) -> tuple[int, int]:
    """Metal1 landing pad for one Via1, (x, y) size: endcaps along x, V1.c along y."""
    v = rules.nm("via1_size")
    return v + 2 * rules.nm("metal1_endcap_via1_min"), v + 2 * rules.nm("metal1_enc_via1_min")


@dataclass
class Domain:
    plan: DomainPlan
    ptap: Ring
    ntap: Ring | None
    nwell: db.Box | None
    placed: dict[str, mosmod.Placed] = field(default_factory=dict)

    @property
    def bottom(self) -> int:
        return self.ptap.outer.bottom


def place_domain(cv: Canvas, plan: DomainPlan, top: int, xp: XPlan) -> Domain:
    """Draw the domain with its ptap ring's outer top edge at `top`."""
    r = cv.rules
    hv = plan.hv
    w = tap_width(r)
    nw_f = _hvlv(r, hv, "nwell_ptap_space_hv_min", "nwell_ptap_space_lv_min")
    nw_e = _hvlv(r, hv, "nwell_enc_ntap_hv_min", "nwell_enc_ntap_lv_min")
    nw_d = _hvlv(r, hv, "nwell_nactiv_space_hv_min", "nwell_nactiv_space_lv_min")
    placed: dict[str, mosmod.Placed] = {}
    y = top - w                      # ptap inner top
    prev = "ring"
    ntap_outer = nwell = None
    for kind, devs in plan.sections:
        if kind == "n":
            y -= RING_TO_DEVICE if prev == "ring" else nw_d
            for k, m in enumerate(devs):
                h = mosmod.height(r, m)
                placed[m.name] = mosmod.draw(cv, m, xp.column_left, y - h)
                y -= h + (DEVICE_GAP if k < len(devs) - 1 else 0)
            prev = "n"
        else:
            y -= nw_f if prev == "ring" else nw_d
            nwell_top = y
            y -= nw_e
            ntap_top = y
            y -= w + RING_TO_DEVICE
            pmos_top = y
            for k, m in enumerate(devs):
                h = mosmod.height(r, m)
                placed[m.name] = mosmod.draw(cv, m, xp.column_left, y - h, psd=False)
                y -= h + (DEVICE_GAP if k < len(devs) - 1 else 0)
            pmos_bottom = y
            _stack_psd(cv, devs, xp.column_left, pmos_top, pmos_bottom, hv)
            y -= RING_TO_DEVICE + w
            ntap_outer = db.Box(xp.nwell_left[hv] + nw_e, y, xp.nwell_right[hv] - nw_e, ntap_top)
            y -= nw_e
            nwell = db.Box(xp.nwell_left[hv], y, xp.nwell_right[hv], nwell_top)
            prev = "p"
    y -= RING_TO_DEVICE if prev == "n" else nw_f
    ptap_outer = db.Box(xp.ptap_left, y - w, xp.ptap_right, top)
    ptap = draw_ring(cv, "ptap", plan.ptap_net, ptap_outer)
    ntap = None
    if ntap_outer is not None:
        ntap = draw_ring(cv, "ntap", plan.ntap_net, ntap_outer)
        assert nwell_around(cv, ntap, hv) == nwell
        cv.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    if hv:
        # one ThickGateOx over the whole domain: drawn around the hv gates alone it fails TGO rules
        tgo = r.nm("tgo_ext_activ_min")
        o = ptap_outer
        cv.box("ThickGateOx", o.left - tgo, o.bottom - tgo, o.right + tgo, o.top + tgo)
    return Domain(plan, ptap, ntap, nwell, placed)


def _stack_psd(cv: Canvas, devs, x0: int, top: int, bottom: int, hv: bool) -> None:
    """One pSD box over a pmos stack (separate boxes would leave pSD.b notches between them)."""
    mx, my = mosmod.psd_margin(cv.rules, devs[0])
    wmax = max(m.wf for m in devs)
    cv.box("pSD", x0 - mx, bottom - my, x0 + wmax + mx, top + my)


def gap_between_domains(rules: Rules, upper: DomainPlan, lower: DomainPlan) -> int:
    """Outer ptap edge to outer ptap edge: a thick-oxide domain's ThickGateOx reaches TGO.a past its
    ring, and a thin-oxide ring must stay TGO.b clear of it."""
    if upper.hv == lower.hv:
        return RING_TO_DEVICE
    return rules.nm("tgo_ext_activ_min") + rules.nm("tgo_activ_space_min")
