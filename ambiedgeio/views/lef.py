"""LEF of a ring cell, read back from its signed-off GDS: size from prBoundary.boundary, signal
pins from the Metal2.pin shapes and their Metal2.text labels, supply pins from the rails of the
ring template on every layer.  CLASS PAD on SITE sg13g2_ioSite, like the kit's I/O cells.
The SITE is defined here too (from the rule table), because ORFS reads additional LEFs before
the kit's sg13g2_io.lef."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..layers import METALS, Layers
from ..rules import Rules
from ..template.ring import SUPPLIES

USE = {"iovdd": "POWER", "vdd": "POWER", "iovss": "GROUND", "vss": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(b: db.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def cell_pins(layout: db.Layout, cell: db.Cell, layers: Layers, layer: str) -> dict[str, list[db.Box]]:
    """Pin boxes of `layer` named by the text labels that sit on them."""
    pins = cell.shapes(layers.li(layout, f"{layer}.pin"))
    texts = [s.text for s in cell.shapes(layers.li(layout, f"{layer}.text")).each() if s.is_text()]
    out: dict[str, list[db.Box]] = {}
    for shape in pins.each():
        box = shape.box
        names = {t.string for t in texts if box.contains(t.trans.disp.to_p())}
        if len(names) == 1:
            out.setdefault(names.pop(), []).append(box)
    return out


def write(path: Path, gds: Path, cell_name: str, cells_io: dict, kit, rules: Rules) -> Path:
    """cells_io: {pin: 'INPUT'|'OUTPUT'} of the signal pins."""
    layers = Layers(kit)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    bnd = cell.bbox_per_layer(layers.li(layout, "prBoundary.boundary"))
    site_w, depth = rules.nm("io_site_width"), rules.nm("ring_depth")
    if bnd.height() != depth or bnd.width() % site_w:
        raise ValueError(f"{cell_name}: boundary {bnd} is not a whole number of io sites")
    signals = cell_pins(layout, cell, layers, "Metal2")
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
         "END UNITS", "", "SITE sg13g2_ioSite", "  CLASS PAD ;", "  SYMMETRY R90 ;",
         f"  SIZE {_um(site_w)} BY {_um(depth)} ;", "END sg13g2_ioSite", "",
         f"MACRO {cell_name}", "  CLASS PAD ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
         f"  SIZE {_um(bnd.width())} BY {_um(bnd.height())} ;", "  SYMMETRY X Y R90 ;",
         "  SITE sg13g2_ioSite ;"]
    for pin, direction in cells_io.items():
        if pin not in signals:
            raise ValueError(f"{cell_name}: no Metal2 pin labelled '{pin}'")
        L += [f"  PIN {pin}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT"]
        L += [f"      LAYER Metal2 ;", *[f"        {_rect(b)}" for b in signals[pin]], "    END", f"  END {pin}"]
    rails = rules.rails()
    for net in SUPPLIES:
        L += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {USE[net]} ;"]
        for metal in METALS:
            for y0, y1 in rails.get((net, metal), []):
                L += ["    PORT", f"      LAYER {metal} ;",
                      f"        {_rect(db.Box(0, y0, bnd.width(), y1))}", "    END"]
        L.append(f"  END {net}")
    L.append("  OBS")
    for metal in ("Metal1", "Via1", "Metal2", "Via2"):
        L += [f"    LAYER {metal} ;", f"      {_rect(bnd)}"]
    for metal in METALS[2:]:
        ext = cell.bbox_per_layer(layers.li(layout, f"{metal}.drawing"))
        if not ext.empty():
            L += [f"    LAYER {metal} ;", f"      {_rect(db.Box(0, ext.bottom, bnd.width(), ext.top))}"]
    L += ["  END", f"END {cell_name}", "", "END LIBRARY"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path
