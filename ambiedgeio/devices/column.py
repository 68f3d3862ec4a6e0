"""A column cell: supply domains stacked under the core edge, one device column, Metal2 tracks to
its right, pins on the core edge (the up-shifter, the down-shifter, the isolation cell).  A
generator names its domains (top first), tracks and pins; this draws the ring frame, the
domains, the signal routing and the supply ties, all from the rule table."""
from __future__ import annotations

import klayout.db as db

from ..layers import Layers
from ..rules import Rules
from ..template.ring import Frame
from . import route
from .canvas import Canvas
from .domain import DomainPlan, gap_between_domains, place_domain, x_plan


def draw(kit, rules: Rules, name: str, plans: list[DomainPlan], tracks: list[str],
         pins: dict[str, str]) -> db.Layout:
    """The cell `name`: `plans` top to bottom (a core domain over a thick-oxide one), `tracks` the
    Metal2 track nets left to right, `pins` net -> label."""
    site = rules.nm("io_site_width")
    xp = x_plan(rules, plans, tracks, Frame(rules, 1).keepout, site)
    frame = Frame(rules, xp.width // site)
    layout = db.Layout()
    layout.dbu = 0.001
    cv = Canvas(layout, layout.create_cell(name), Layers(kit), rules)
    frame.draw(cv)
    top = frame.depth - frame.keepout.core - rules.nm("psd_enc_pactiv_pwell_min")
    domains = []
    for k, plan in enumerate(plans):
        if k:
            top = domains[-1].bottom - gap_between_domains(rules, plans[k - 1], plan)
        domains.append(place_domain(cv, plan, top, xp))
    route.column_signals(cv, xp, domains, frame.depth, pins)
    route.supplies_core_over_io(cv, frame, *domains)
    return layout
