"""aeio_lsup_x1: the 1.2 V to 3.3 V up-shifter, drawn from rules/sg13g2.csv and its CDL.

Floorplan (core edge at the top, y = ring depth):
  core domain   vdd/vss  : ptap ring; NWell(vdd) + ntap ring around MPI; MNI below
  I/O domain    iovdd/vss: under ThickGateOx; ptap ring; MN1, MN2, MNO; NWell(iovdd) + ntap
                           ring around MP1, MP2, MPO
  Metal2 tracks right of the device column: a, i_n, i, o, b; pins i and o at the core edge.
  vdd: ntap ring -> Metal3 vdd rail; vss: both ptap rings -> Metal3 vss rail;
  iovdd: I/O ntap ring -> a Metal2 strap down to the Metal3 iovdd rail (its own track).

`faults` (tests only) inject named errors in the drawing, never in the GDS afterwards.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ...devices import route
from ...devices.canvas import Canvas, known_faults
from ...devices.domain import DomainPlan, gap_between_domains, place_domain, x_plan
from ...devices.schematic import read_cdl
from ...layers import Layers
from ...rules import Rules
from ...template.ring import Frame

CELL = "aeio_lsup_x1"
SCHEMATIC = Path(__file__).with_name(f"{CELL}.cdl")
# Metal2 tracks, left to right.  Neighbours switch the same way when i rises (a with i_n; i, o, b)
# so their coupling is not Miller-doubled, except at i_n | i, which lv pads need in this order.
TRACKS = ["a", "i_n", "i", "o", "b"]
PINS = {"i": "i", "o": "o"}
FAULTS = {
    "swap_pulldown_gates": "MN1 and MN2 gates swapped: the output inverts",
    "open_ptap_ring": "a gap cut in each ptap ring",
    "ptap_without_psd": "ptap rings drawn without pSD",
    "ntap_outside_nwell": "NWell stops short of the ntap ring's top side",
    "rails_up": "every rail moved up one grid step",
    "rails_down": "every rail moved down one grid step",
}
# the mission's fault of this cell: drawn, it must fail LVS (tests/test_lvs.py)
LVS_FAULTS = ("swap_pulldown_gates",)


def build(kit, rules: Rules | None = None, faults: frozenset | set = frozenset(),
          schematic: Path = SCHEMATIC) -> db.Layout:
    """The cell's layout; `schematic` is its CDL (device sizes and fingers are read from it)."""
    rules = rules or Rules()
    faults = known_faults(faults, FAULTS)
    layers = Layers(kit)
    sch = read_cdl(schematic)
    dev = {m.name: m for m in sch.devices}
    if "swap_pulldown_gates" in faults:
        dev["MN1"].g, dev["MN2"].g = dev["MN2"].g, dev["MN1"].g

    core = DomainPlan("core", False, [("p", [dev["MPI"]]), ("n", [dev["MNI"]])], "vss", "vdd")
    io = DomainPlan("io", True, [("n", [dev["MN1"], dev["MN2"], dev["MNO"]]),
                                 ("p", [dev["MP1"], dev["MP2"], dev["MPO"]])], "vss", "iovdd")
    site = rules.nm("io_site_width")
    probe = Frame(rules, 1)
    xp = x_plan(rules, [core, io], TRACKS, probe.keepout, site)
    frame = Frame(rules, xp.width // site)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cv = Canvas(layout, cell, layers, rules)
    frame.draw(cv, shift=rules.grid * (("rails_up" in faults) - ("rails_down" in faults)))

    top = frame.depth - frame.keepout.core - rules.nm("psd_enc_pactiv_pwell_min")
    d_core = place_domain(cv, core, top, xp, faults)
    d_io = place_domain(cv, io, d_core.bottom - gap_between_domains(rules, core, io), xp, faults)

    _route_signals(cv, xp, [d_core, d_io], frame)
    _route_supplies(cv, frame, d_core, d_io)
    return layout


def _route_signals(cv: Canvas, xp, domains, frame: Frame) -> None:
    vias: dict[str, list[int]] = {n: [] for n in TRACKS}
    for d in domains:
        for p in d.placed.values():
            ring = d.ntap if p.mos.pol == "p" else d.ptap
            route.sources_to_ring(cv, p, ring)
            vias[p.mos.d] += route.drains_to_track(cv, p, xp.tracks[p.mos.d])
            vias[p.mos.g].append(route.gate_to_track(cv, p, xp.tracks[p.mos.g]))
    for net, ys in vias.items():
        route.track(cv, xp.tracks[net], ys, top=frame.depth if net in PINS else None)
    for net in PINS:
        x = xp.tracks[net]
        half = cv.rules.nm("metal2_width_min") // 2
        pin_len = 2 * cv.rules.nm("via1_size")
        cv.box("Metal2.pin", x - half, frame.depth - pin_len, x + half, frame.depth)
        cv.label("Metal2", PINS[net], x, frame.depth - pin_len // 2)


def _route_supplies(cv: Canvas, frame: Frame, d_core, d_io) -> None:
    w = d_core.ptap.width
    # vss: bridge the two ptap rings' left sides on Metal1, then the I/O ring to the vss rail
    ring = d_io.ptap
    left = ring.outer.left
    cv.box("Metal1", left, ring.outer.top - w, left + w, d_core.ptap.outer.bottom + w)
    side = (ring.outer.bottom + w, ring.outer.top - w)
    strap = (left, left + 3 * w)
    route.strap_to_rail(cv, ring, side, frame.rail("vss", "Metal3")[0], strap, (left + w, strap[1]))
    # vdd: the core ntap ring's left side into the vdd rail over it
    ring = d_core.ntap
    side = (ring.outer.bottom + w, ring.outer.top - w)
    strap = (ring.outer.left - 2 * w, ring.outer.left + w)
    route.strap_to_rail(cv, ring, side, frame.rail("vdd", "Metal3")[0], strap, (strap[0], ring.outer.left))
    # iovdd: the I/O ntap ring's left side down a Metal2 strap to the upper iovdd rail
    ring = d_io.ntap
    side = (ring.outer.bottom + w, ring.outer.top - w)
    strap = (ring.outer.left, ring.outer.left + w)
    route.strap_to_rail(cv, ring, side, max(frame.rail("iovdd", "Metal3")), strap, strap)
