"""The LEF view: OpenROAD reads it beside the kit's technology LEF and sg13g2_io LEF (in either
order: ORFS reads additional LEFs first), the macro is a CLASS PAD on sg13g2_ioSite, its pins
are the GDS's pins on the core edge and its supply pins the kit's rails on every layer."""
from __future__ import annotations

import re
import subprocess

import klayout.db as db
import pytest

from ambiedgeio.manifest import GROUNDS
from ambiedgeio.template.lef_read import rail_segments, read_lef
from ambiedgeio.views.lef import cell_pins

from .conftest import LAYOUT, VIEWS, over

pytestmark = over(LAYOUT)


def openroad(tmp_path, kit, order: list[str], cell: str) -> str:
    files = {"tech": kit.tech_lef, "io": kit.io_lef, "ours": VIEWS / f"{cell}.lef"}
    tcl = [f"read_lef {files[k]}" for k in order] + [
        "set m [[ord::get_db] findMaster " + cell + "]",
        'puts "MASTER [$m getWidth] [$m getHeight] [[$m getSite] getName] [$m getType]"',
        'foreach t [$m getMTerms] { puts "MTERM [$t getName] [$t getSigType] [$t getIoType]" }',
        "exit"]
    (tmp_path / "read.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


@pytest.mark.parametrize("order", [["tech", "ours", "io"], ["tech", "io", "ours"]], ids=["orfs", "after-io"])
def test_openroad_reads_the_lef(order, cell, tmp_path, kit, rules):
    out = openroad(tmp_path, kit, order, cell.name)
    assert "[ERROR" not in out and "[WARNING" not in out, out
    m = re.search(r"^MASTER (\d+) (\d+) (\S+) (\S+)", out, re.M)
    assert m, out
    w, h, site, kind = int(m.group(1)), int(m.group(2)), m.group(3), m.group(4)
    assert (h, site, kind) == (rules.nm("ring_depth"), "sg13g2_ioSite", "PAD")
    assert w % rules.nm("io_site_width") == 0
    terms = dict((n, (s, d)) for n, s, d in re.findall(r"^MTERM (\S+) (\S+) (\S+)", out, re.M))
    want = {p.name: ("SIGNAL", p.direction.upper()) for p in cell.pins.values()}
    # every rail of the ring is a supply pin, the ones passing over a cell too (connect_by_abutment
    # carries the ring's nets through it)
    ring = {net for net, _ in rules.rails()}
    assert set(cell.supplies) <= ring
    want.update({s: ("GROUND" if s in GROUNDS else "POWER", "INOUT") for s in ring})
    assert terms == want


def test_lef_pins_are_the_gds_pins(cell, cell_gds, layers, rules, kit):
    lef = read_lef(VIEWS / f"{cell.name}.lef").macros[cell.name]
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(cell.name)
    bnd = c.bbox_per_layer(layers.li(ly, "prBoundary.boundary")).to_dtype(ly.dbu)
    assert lef.size == (bnd.width(), bnd.height())
    assert (lef.cls, lef.site) == ("PAD", "sg13g2_ioSite")
    gds_pins = cell_pins(ly, c, layers, "Metal2")
    assert set(gds_pins) == set(cell.pins)
    for name in cell.pins:
        ports = lef.pins[name].ports
        assert [(p.layer, p.rect) for p in ports] == [
            ("Metal2", tuple(round(v, 3) for v in (b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3)))
            for b in gds_pins[name]]
        assert all(p.rect[3] == rules["ring_depth"] for p in ports)   # on the core edge
    kit_rails = rail_segments(read_lef(kit.io_lef).macros["sg13g2_Filler200"])
    assert rail_segments(lef) == kit_rails
    for net, pin in lef.pins.items():
        if net not in cell.pins:
            assert all(p.rect[0] == 0 and p.rect[2] == lef.size[0] for p in pin.ports)
