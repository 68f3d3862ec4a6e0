"""aeio_dfft_x1: the clocked-CMOS latch-MUX dual-edge flip-flop, drawn from rules/sg13g2.csv and
its CDL.

Floorplan (core edge at the top, y = ring depth), the 1.2 V domain only:
  ptap ring (vss) around everything; inside it the NWell with an ntap ring (vdd) around the
  pmos row and its channel; below the ntap ring the nmos channel and the nmos row.
  Rows: vertical gates, shared diffusion (devices/rows.py), islands in ISLANDS order, pmos and
  nmos column for column; channels: Metal1 tracks, Metal2/poly verticals, Metal2 feedthroughs
  across the ntap ring (devices/channel.py).  Pins D, CLK, Q on Metal2 at the core edge, on
  feedthrough columns carried up over the pmos row.
  vdd: the ntap ring's left side -> Via1/Via2 -> the Metal3 vdd rail over it; vss: the ptap
  ring's left side -> a Metal2 strap down to the Metal3 vss rail.  iovdd/iovss pass over.
"""
from __future__ import annotations

from itertools import permutations, product
from pathlib import Path

import klayout.db as db

from ...devices import channel as chmod
from ...devices import route
from ...devices import rows as rowmod
from ...devices.canvas import Canvas
from ...devices.schematic import read_cdl
from ...devices.taps import draw_ring, tap_width
from ...layers import Layers
from ...rules import Rules
from ...template.ring import Frame

CELL = "aeio_dfft_x1"
SCHEMATIC = Path(__file__).with_name(f"{CELL}.cdl")
PINS = ("D", "CLK", "Q")
# Islands (pmos chain, nmos chain), each a series/shared-diffusion chain; the pmos and nmos chains
# of an island have the same length so that their columns line up.  MPQ/MNQ are two fingers.
ISLANDS = [
    (["MPFWL", "MPDL", "MPFL", "MPH"], ["MNFWL", "MNDL", "MNFL", "MNH"]),   # latch L, its clock pair
    (["MPML", "MPMH"], ["MNML", "MNMH"]),                                  # the MUX
    (["MPL", "MPFH", "MPDH", "MPFWH"], ["MNL", "MNFH", "MNDH", "MNFWH"]),   # latch H, its clock pair
    (["MPIL", "MPIH"], ["MNIL", "MNIH"]),                                  # latch inverters
    (["MPB", "MPQ", "MPQ", "MPC"], ["MNB", "MNQ", "MNQ", "MNC"]),           # buffer, clock inverter
]
# nets whose capacitance sets the charge a data edge shares onto y while their clock pair is off
CHARGE_SHARING = ("ph", "nh", "pl", "nl", "y")
RING_TO_NROW = 400      # ptap ring inner edge to nmos Activ (pSD.j 0.30 + margin)


def build(kit, rules: Rules | None = None, schematic: Path = SCHEMATIC) -> db.Layout:
    rules = rules or Rules()
    sch = read_cdl(schematic)
    dev = {m.name: m for m in sch.devices}
    plan = _planned(schematic.read_text(), tuple((m.name, m.g) for m in sch.devices), rules)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cv = Canvas(layout, cell, Layers(kit), rules)
    _draw(cv, plan, rules)
    return layout


# --- planning: island order, feedthroughs, tracks ------------------------------------------------
class Plan:
    def __init__(self, prow: rowmod.Row, nrow: rowmod.Row, through: dict[str, int],
                 pch: chmod.Channel, nch: chmod.Channel):
        self.prow, self.nrow, self.through, self.pch, self.nch = prow, nrow, through, pch, nch

    def cost(self) -> tuple:
        """Wire on the floating clock-pair nodes and the MUX output first (their charge sharing
        is what a data edge during transparency puts on y), then tracks, then all wire."""
        span = {n: self._span(ch, n) for ch in (self.pch, self.nch) for n in ch.tracks}
        shared = sum(v for n, v in span.items() if n in CHARGE_SHARING)
        return (shared, self.pch.count() + self.nch.count(), sum(span.values()))

    @staticmethod
    def _span(ch, n):
        xs = ch.points(n)
        return xs[-1] - xs[0]


_PLANS: dict = {}


def _planned(text: str, gates: tuple, rules: Rules) -> Plan:
    """best_plan, once per schematic and gate wiring; a fresh copy each time, since drawing fills
    in coordinates."""
    import copy
    key = (text, gates, id(rules))
    if key not in _PLANS:
        sch = read_cdl_text(text)
        for m in sch.devices:
            m.g = dict(gates)[m.name]
        _PLANS[key] = best_plan(sch.devices, rowmod.internal_nets(sch.devices, sch.ports), rules)
    return copy.deepcopy(_PLANS[key])


def read_cdl_text(text: str):
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        f = Path(d) / f"{CELL}.cdl"
        f.write_text(text)
        return read_cdl(f)


def best_plan(devices, internal: set[str], rules: Rules) -> Plan:
    """The island order and orientation with the fewest tracks, then the shortest (deterministic:
    ties keep the first in enumeration order)."""
    best = None
    for order in permutations(range(len(ISLANDS))):
        for flips in product((False, True), repeat=len(ISLANDS)):
            try:
                plan = _plan(devices, internal, rules, order, flips)
            except _NoFeedthrough:
                continue
            if best is None or plan.cost() < best.cost():
                best = plan
    if best is None:
        raise ValueError(f"{CELL}: no island order leaves a feedthrough for every net")
    return best


class _NoFeedthrough(Exception):
    pass


def _plan(devices, internal, rules, order, flips) -> Plan:
    """Rows at x0 = 0 (x in nm from column 0), feedthroughs and tracks."""
    rows = []
    for side in (0, 1):
        islands = []
        for i, flip in zip(order, flips):
            names = ISLANDS[i][side]
            islands.append(rowmod.chain(devices, names[::-1] if flip else names, internal))
        row = rowmod.Row("p" if side == 0 else "n", islands, pitch=rowmod.half_pitch(rules))
        rowmod.number(row, rules)
        rows.append(row)
    prow, nrow = rows
    through = _feedthroughs(prow, nrow)
    chans = []
    for row in rows:
        terms = _planned_terminals(row)
        nets = {t.net for t in terms}
        ch = chmod.Channel(terms, {n: x for n, x in through.items() if n in nets or n in PINS}, down=True)
        chmod.assign(ch, rules)
        chans.append(ch)
    return Plan(prow, nrow, through, *chans)


def _planned_terminals(row: rowmod.Row) -> list[chmod.Terminal]:
    """The row's terminals by column (y not known yet): enough to plan tracks."""
    out = [chmod.Terminal(row.x(d.k), d.net, "diff", 0) for d in row.diffusions()
           if d.contacted and d.net not in rowmod.SUPPLY_NETS]
    out += [chmod.Terminal(row.x(f.k), f.gate, "gate", 0) for f in row.fingers()]
    return out


def _feedthroughs(prow: rowmod.Row, nrow: rowmod.Row) -> dict[str, int]:
    """Net -> x of its Metal2 feedthrough across the ntap ring (and up to the core edge for a
    pin): every net with terminals in both channels, and every pin.  A diffusion column qualifies
    where each row's diffusion there is that net, a supply, or uncontacted; the net's own column in
    both rows first, else the one nearest the net's terminals."""
    pdiff = {d.k: d.net for d in prow.diffusions() if d.contacted}
    ndiff = {d.k: d.net for d in nrow.diffusions() if d.contacted}
    cols = sorted({d.k for d in prow.diffusions()} & {d.k for d in nrow.diffusions()})
    pterms, nterms = _planned_terminals(prow), _planned_terminals(nrow)
    want = sorted(({t.net for t in pterms} & {t.net for t in nterms}) | set(PINS))
    free = (None, *rowmod.SUPPLY_NETS)

    def direct(k: int, net: str) -> bool:
        return pdiff.get(k) == net == ndiff.get(k)

    used: set[int] = set()
    out: dict[str, int] = {}
    for net in sorted(want, key=lambda n: (not any(direct(k, n) for k in cols), n)):
        xs = [t.x for t in pterms + nterms if t.net == net]
        cands = [k for k in cols if k not in used
                 and pdiff.get(k) in (net, *free) and ndiff.get(k) in (net, *free)]
        if not cands:
            raise _NoFeedthrough(net)
        k = min(cands, key=lambda k: (not direct(k, net), sum(abs(prow.x(k) - x) for x in xs), k))
        used.add(k)
        out[net] = prow.x(k)
    return out


# --- drawing ---------------------------------------------------------------------------------------
def _draw(cv: Canvas, plan: Plan, rules: Rules) -> None:
    r = rules
    w = tap_width(r)
    nw_f, nw_e = r.nm("nwell_ptap_space_lv_min"), r.nm("nwell_enc_ntap_lv_min")
    psd_out = max(r.nm("psd_enc_pgate_lv_min"), r.nm("psd_enc_pactiv_nwell_min")) + r.nm("psd_nactiv_space_min")
    pitch = rowmod.half_pitch(r)
    half_diff = rowmod.contact_width(r) // 2
    site = r.nm("io_site_width")
    probe = Frame(r, 1)
    keep = probe.keepout

    # x: ptap ring at the feol keepout, NWell (clear of the side edges) and ntap ring inside it,
    # the rows inside those; then the whole centred in a whole number of io sites
    ncols = plan.prow.columns()
    x_ptap0 = keep.feol
    nwell_l = max(x_ptap0 + w + nw_f, keep.nwell)
    x0 = max(nwell_l + nw_e + w + psd_out, x_ptap0 + w + RING_TO_NROW) + half_diff
    x_last = x0 + (ncols - 1) * pitch
    nwell_r = x_last + half_diff + psd_out + w + nw_e
    x_ptap1 = max(nwell_r + nw_f, x_last + half_diff + RING_TO_NROW) + w
    need = max(x_ptap1 + keep.feol, nwell_r + keep.nwell)
    width = -(-need // site) * site
    shift = (width - need) // 2 // r.grid * r.grid
    x0, x_ptap0, x_ptap1, nwell_l, nwell_r = (v + shift for v in (x0, x_ptap0, x_ptap1, nwell_l, nwell_r))
    frame = Frame(r, width // site)
    frame.draw(cv)
    for row in (plan.prow, plan.nrow):
        row.x0 = x0
    pch, nch = plan.pch, plan.nch
    for ch in (pch, nch):
        ch.through = {n: x + x0 for n, x in ch.through.items()}
    through = {n: x + x0 for n, x in plan.through.items()}

    # y, from the core edge down
    top = frame.depth - keep.core - r.nm("psd_enc_pactiv_pwell_min")
    nwell_top = top - w - nw_f
    ntap_top = nwell_top - nw_e
    prow = plan.prow
    prow.edge, prow.top = ntap_top - w - psd_out, True
    tp = chmod.track_pitch(r)
    pch.pitch, nch.pitch = tp, tp
    # a track clears the row: its poly pads Gat.d and Cnt.e, its Metal1 the contact stubs (M1.b)
    first_gap = max(r.nm("cont_on_poly_activ_space_min") + r.nm("cont_size") // 2,
                    chmod.poly_pad(r) // 2 + r.nm("poly_activ_space_min"),
                    r.nm("metal1_space_min") + chmod.M1_WIRE // 2)
    # a track clears the ntap ring: Metal1 by M1.e (the ring is wide metal), poly pads by Gat.d
    ring_clear = max(chmod.M1_WIRE // 2 + r.nm("metal1_space_wide_min"),
                     chmod.poly_pad(r) // 2 + r.nm("poly_activ_space_min"))
    pch.first = (prow.channel_edge() - first_gap) // r.grid * r.grid
    p_last = pch.first - max(pch.count() - 1, 0) * tp
    ntap_bottom = p_last - ring_clear - w
    nch.first = ntap_bottom - ring_clear
    n_last = nch.first - max(nch.count() - 1, 0) * tp
    nrow = plan.nrow
    nrow.top = False
    widest_n = max([d.width for d in nrow.diffusions()] + [f.w for f in nrow.fingers()])
    nrow.edge = n_last - first_gap - widest_n
    ptap_bottom = nrow.edge - RING_TO_NROW - w

    # rings
    ptap = draw_ring(cv, "ptap", "vss", db.Box(x_ptap0, ptap_bottom, x_ptap1, top))
    ntap_outer = db.Box(nwell_l + nw_e, ntap_bottom, nwell_r - nw_e, ntap_top)
    ntap = draw_ring(cv, "ntap", "vdd", ntap_outer)
    nwell = ntap_outer.enlarged(nw_e, nw_e)
    cv.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    # rows, their stubs and terminals, channels
    rowmod.draw(cv, prow)
    rowmod.draw(cv, nrow)
    pch.terminals = chmod.terminals(cv, prow, ntap.inner.top + w // 2)
    nch.terminals = chmod.terminals(cv, nrow, ptap.inner.bottom - w // 2)
    chmod.draw(cv, pch)
    chmod.draw(cv, nch)

    # feedthroughs: from the lowest to the highest point of the net, up to the core edge for pins
    for net, x in through.items():
        ys = [ch.y(net) for ch in (pch, nch) if net in ch.tracks]
        ys += [t.y for ch in (pch, nch) for t in ch.terminals if t.net == net and t.x == x and t.kind == "diff"]
        lo, hi = min(ys), max(ys)
        if net in PINS:
            hi = frame.depth
            _pin(cv, x, frame.depth, net)
            cv.box("Metal2", x - chmod.M2_WIRE // 2, lo - chmod.end_ext(r), x + chmod.M2_WIRE // 2, hi)
        else:
            chmod.m2_line(cv, x, lo, hi)
    _supplies(cv, frame, ptap, ntap)


def _pin(cv: Canvas, x: int, depth: int, net: str) -> None:
    r = cv.rules
    half = chmod.M2_WIRE // 2
    pin_len = 2 * r.nm("via1_size")
    cv.box("Metal2.pin", x - half, depth - pin_len, x + half, depth)
    cv.label("Metal2", net, x, depth - pin_len // 2)


def _supplies(cv: Canvas, frame: Frame, ptap, ntap) -> None:
    w = ptap.width
    # vss: the ptap ring's left side down a Metal2 strap to the Metal3 vss rail below
    side = (ptap.outer.bottom + w, ptap.outer.top - w)
    strap = (ptap.outer.left, ptap.outer.left + w)
    route.strap_to_rail(cv, ptap, side, frame.rail("vss", "Metal3")[0], strap, strap)
    # vdd: the ntap ring's left side, Via1s on its lower half and Via2s to the vdd rail on its upper
    lo, hi = ntap.outer.bottom + w, ntap.outer.top - w
    mid = (lo + hi) // 2 // cv.grid * cv.grid
    x0, x1 = ntap.outer.left, ntap.outer.left + w
    r0, r1 = frame.rail("vdd", "Metal3")[0]
    if not (r0 <= mid and hi <= r1):
        raise ValueError("the ntap ring is not under the Metal3 vdd rail")
    route.via_column(cv, "Via1", x0, x1, lo, mid)
    route.via_column(cv, "Via2", x0, x1, mid, hi)
    cv.box("Metal2", x0, lo, x1, hi)
