"""DRC probe structures drawn from the rule table: a Metal1 width (M1.a), a Metal2 spacing (M2.b)
and a Metal1 enclosure of Via1 (V1.c), each either exactly at its rule or one grid step under."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ambiedgeio.devices.canvas import Canvas

PROBED = {"width": "M1.a", "spacing": "M2.b", "enclosure": "V1.c"}
# A via off-centre by one step also breaks the paired end-cap rule of the same enclosure.
SAME_FAMILY = {"V1.c": {"V1.c1"}}


def draw(path: Path, top: str, kit, layers, rules, under: set[str]) -> Path:
    """`under`: which of width / spacing / enclosure to draw one grid step under its rule."""
    ly = db.Layout()
    ly.dbu = 0.001
    cv = Canvas(ly, ly.create_cell(top), layers, rules)
    g = rules.grid
    run = 2000
    # Metal1 width
    w = rules.nm("metal1_width_min") - (g if "width" in under else 0)
    cv.box("Metal1", 0, 0, w, run)
    # Metal2 spacing between two lines not wide enough for M2.e
    x0, mw = 5000, 300
    s = rules.nm("metal2_space_min") - (g if "spacing" in under else 0)
    cv.box("Metal2", x0, 0, x0 + mw, run)
    cv.box("Metal2", x0 + mw + s, 0, x0 + 2 * mw + s, run)
    # Metal1 enclosure of Via1: the long sides at V1.c, the ends far past V1.c1
    x0, v = 10000, rules.nm("via1_size")
    enc = rules.nm("metal1_enc_via1_min")
    shift = g if "enclosure" in under else 0
    cv.box("Metal1", x0, 0, x0 + v + 2 * enc, run)
    cv.box("Via1", x0 + enc - shift, 900, x0 + enc - shift + v, 900 + v)
    cv.box("Metal2", x0 - 100, 0, x0 + v + 2 * enc + 100, run)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
