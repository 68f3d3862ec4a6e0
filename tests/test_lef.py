"""The LEF view: OpenROAD reads it beside the kit's technology LEF and sg13g2_io LEF (in either
order: ORFS reads additional LEFs first), the macro is a CLASS PAD on sg13g2_ioSite, its pins
are the GDS's pins on the core edge and its supply pins the kit's rails on every layer.

One item among many: on a copy of the committed LEF, one pin's rectangle one grid step off either
way (a signal pin sideways, one rail of a supply up or down), one pin missing, one signal pin's
DIRECTION the other way, one supply's USE the other kind, each pin in turn, every other pin as
written.  The check must name that pin, and only it."""
from __future__ import annotations

import re
import subprocess

import klayout.db as db
import pytest

from ambiedgeio.manifest import GROUNDS
from ambiedgeio.template.lef_read import Macro, rail_segments, read_lef
from ambiedgeio.template.ring import SUPPLIES
from ambiedgeio.views.lef import cell_pins

from .conftest import LAYOUT, VIEWS, over

pytestmark = over(LAYOUT)


def openroad(tmp_path, kit, files: list, masters: list[str]) -> str:
    """OpenROAD reads `files` in turn and prints each master and its terminals."""
    tcl = [f"read_lef {f}" for f in files]
    for m in masters:
        tcl += [f"set m [[ord::get_db] findMaster {m}]",
                f'puts "MASTER {m} [$m getWidth] [$m getHeight] [[$m getSite] getName] [$m getType]"',
                f'foreach t [$m getMTerms] {{ puts "MTERM {m} [$t getName] [$t getSigType] [$t getIoType]" }}']
    (tmp_path / "read.tcl").write_text("\n".join([*tcl, "exit"]) + "\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


def read_terms(out: str, master: str) -> dict[str, tuple[str, str]]:
    """pin -> (signal type, direction) of `master` as OpenROAD read it."""
    return {n: (s, d) for n, s, d in re.findall(rf"^MTERM {master} (\S+) (\S+) (\S+)", out, re.M)}


def wanted_terms(cell, rules) -> dict[str, tuple[str, str]]:
    """The manifest's signal pins, and every rail of the ring as a supply pin, the ones passing over
    a cell too (connect_by_abutment carries the ring's nets through it)."""
    ring = {net for net, _ in rules.rails()}
    want = {p.name: ("SIGNAL", p.direction.upper()) for p in cell.pins.values()}
    want.update({s: ("GROUND" if s in GROUNDS else "POWER", "INOUT") for s in ring})
    return want


def term_mismatches(got: dict, want: dict) -> list[str]:
    """Each pin whose type or direction differs, or that one side lacks, by name."""
    def say(terms: dict, n: str, none: str) -> str:
        return " ".join(terms[n]) if n in terms else none
    return [f"pin {n}: {say(got, n, 'not read')}, not {say(want, n, 'a pin')}"
            for n in sorted(set(got) | set(want)) if got.get(n) != want.get(n)]


@pytest.mark.parametrize("order", [["tech", "ours", "io"], ["tech", "io", "ours"]], ids=["orfs", "after-io"])
def test_openroad_reads_the_lef(order, cell, tmp_path, kit, rules):
    files = {"tech": kit.tech_lef, "io": kit.io_lef, "ours": VIEWS / f"{cell.name}.lef"}
    out = openroad(tmp_path, kit, [files[k] for k in order], [cell.name])
    assert "[ERROR" not in out and "[WARNING" not in out, out
    m = re.search(rf"^MASTER {cell.name} (\d+) (\d+) (\S+) (\S+)", out, re.M)
    assert m, out
    w, h, site, kind = int(m.group(1)), int(m.group(2)), m.group(3), m.group(4)
    assert (h, site, kind) == (rules.nm("ring_depth"), "sg13g2_ioSite", "PAD")
    assert w % rules.nm("io_site_width") == 0
    assert set(cell.supplies) <= {net for net, _ in rules.rails()}
    assert term_mismatches(read_terms(out, cell.name), wanted_terms(cell, rules)) == []


def _um(b: db.Box) -> tuple[float, ...]:
    return tuple(round(v / 1e3, 3) for v in (b.left, b.bottom, b.right, b.top))


def pin_mismatches(lef: Macro, cell, gds_pins: dict[str, list[db.Box]], kit_rails: dict, depth: float) -> list[str]:
    """What the macro's pins get wrong, each by its pin's name: a signal pin not the GDS's Metal2
    pin boxes or off the core edge; a supply pin not the kit's rails, layer by layer, or short of
    the cell's sides; a pin missing, or one the cell does not have."""
    bad, supplies = [], {n for n, _ in kit_rails}
    for name in sorted(set(cell.pins) | set(gds_pins)):
        pin, want = lef.pins.get(name), [("Metal2", _um(b)) for b in gds_pins.get(name, [])]
        got = None if pin is None else [(p.layer, p.rect) for p in pin.ports]
        if got != want:
            bad.append(f"pin {name}: LEF {got or 'none'}, GDS {want or 'none'}")
        elif any(p.rect[3] != depth for p in pin.ports):
            bad.append(f"pin {name}: not on the core edge")
    for net in sorted(supplies):
        if net not in lef.pins:
            bad.append(f"pin {net}: LEF none, the kit's rails")
            continue
        ours = rail_segments(lef, nets=(net,))
        for layer in sorted({lay for n, lay in set(ours) | set(kit_rails) if n == net}):
            if ours.get((net, layer)) != kit_rails.get((net, layer)):
                bad.append(f"pin {net} on {layer}: LEF {ours.get((net, layer))}, kit {kit_rails.get((net, layer))}")
        if any(p.rect[0] != 0 or p.rect[2] != lef.size[0] for p in lef.pins[net].ports):
            bad.append(f"pin {net}: a rail short of the cell's sides")
    bad += [f"pin {n}: in the LEF, not the cell's" for n in sorted(set(lef.pins) - set(cell.pins) - supplies)]
    return bad


def _gds(cell, cell_gds, layers):
    """The cell's boundary size (um) and its Metal2 pin boxes, as drawn."""
    ly = db.Layout()
    ly.read(str(cell_gds))
    c = ly.cell(cell.name)
    bnd = c.bbox_per_layer(layers.li(ly, "prBoundary.boundary")).to_dtype(ly.dbu)
    return (bnd.width(), bnd.height()), cell_pins(ly, c, layers, "Metal2")


def test_lef_pins_are_the_gds_pins(cell, cell_gds, layers, rules, kit):
    lef = read_lef(VIEWS / f"{cell.name}.lef").macros[cell.name]
    size, gds_pins = _gds(cell, cell_gds, layers)
    assert lef.size == size
    assert (lef.cls, lef.site) == ("PAD", "sg13g2_ioSite")
    assert set(gds_pins) == set(cell.pins)
    kit_rails = rail_segments(read_lef(kit.io_lef).macros["sg13g2_Filler200"])
    assert pin_mismatches(lef, cell, gds_pins, kit_rails, rules["ring_depth"]) == []


# --- one pin off: edits of the committed LEF's text -----------------------------------------------
def pin_span(text: str, pin: str) -> tuple[int, int]:
    m = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert m, f"no PIN {pin}"
    return m.span()


def without(pin: str):
    def edit(text: str) -> str:
        s, e = pin_span(text, pin)
        return text[:s] + text[e:]
    return edit


def moved(pin: str, dx: float, dy: float):
    """The pin's first RECT moved by (dx, dy) um."""
    def edit(text: str) -> str:
        s, e = pin_span(text, pin)
        m = re.compile(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;").search(text, s, e)
        x0, y0, x1, y1 = (float(v) for v in m.groups())
        return text[:m.start()] + f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;" + text[m.end():]
    return edit


def with_(pin: str, key: str, value: str):
    """The pin's `key` (DIRECTION, USE) set to value."""
    def edit(text: str) -> str:
        s, e = pin_span(text, pin)
        new, n = re.subn(rf"^(    {key}) \w+ ;$", rf"\1 {value} ;", text[s:e], flags=re.M)
        assert n == 1, f"PIN {pin}: {n} {key} lines"
        return text[:s] + new + text[e:]
    return edit


def edited(text: str, edit) -> str:
    new = edit(text)
    assert new != text, "the edit changed nothing"
    return new


STEPS = {"left": (-1, 0), "right": (+1, 0), "up": (0, +1), "down": (0, -1)}


def geometry_cases(cell, rules) -> dict[str, tuple[str, object]]:
    """case -> (the pin the check must name, the edit): each pin's first rectangle (a supply's
    first rail) one grid step each way; each pin missing."""
    g = rules["grid"]
    cases = {}
    for pin in [*cell.pins, *SUPPLIES]:
        for side, (dx, dy) in STEPS.items():
            cases[f"{pin} one grid step {side}"] = (pin, moved(pin, dx * g, dy * g))
        cases[f"{pin} missing"] = (pin, without(pin))
    return cases


def test_one_pin_off_fails_alone(cell, cell_gds, layers, rules, kit, tmp_path):
    """Each case on its own copy: the check names that pin and nothing else."""
    text = (VIEWS / f"{cell.name}.lef").read_text()
    _, gds_pins = _gds(cell, cell_gds, layers)
    kit_rails = rail_segments(read_lef(kit.io_lef).macros["sg13g2_Filler200"])
    wrong = {}
    for case, (pin, edit) in geometry_cases(cell, rules).items():
        copy = tmp_path / f"{cell.name}.lef"
        copy.write_text(edited(text, edit))
        bad = pin_mismatches(read_lef(copy).macros[cell.name], cell, gds_pins, kit_rails, rules["ring_depth"])
        if not bad or not all(b.startswith((f"pin {pin}:", f"pin {pin} on ")) for b in bad):
            wrong[case] = bad
    assert wrong == {}


def _other(value: str) -> str:
    return {"INPUT": "OUTPUT", "OUTPUT": "INPUT", "POWER": "GROUND", "GROUND": "POWER"}[value]


def read_cases(cell, rules) -> dict[str, tuple[str, object]]:
    """case -> (the pin OpenROAD's reading must show wrong, the edit): each signal pin's DIRECTION
    the other way, each supply's USE the other kind, each pin missing."""
    want = wanted_terms(cell, rules)
    cases = {}
    for pin in cell.pins:
        cases[f"{pin} DIRECTION {_other(want[pin][1])}"] = (pin, with_(pin, "DIRECTION", _other(want[pin][1])))
    for net in SUPPLIES:
        cases[f"{net} USE {_other(want[net][0])}"] = (net, with_(net, "USE", _other(want[net][0])))
    for pin in [*cell.pins, *SUPPLIES]:
        cases[f"{pin} missing"] = (pin, without(pin))
    return cases


def test_openroad_reads_one_pin_off_alone(cell, kit, rules, tmp_path):
    """Every case a macro of its own in one LEF (one OpenROAD run): in each, the pin edited is
    read wrong and every other pin right."""
    text = (VIEWS / f"{cell.name}.lef").read_text()
    s, e = re.search(rf"^MACRO {cell.name}\n.*?^END {cell.name}\n", text, re.M | re.S).span()
    cases = read_cases(cell, rules)
    masters = {case: f"{cell.name}_case{i}" for i, case in enumerate(cases)}
    macros = [edited(text[s:e], edit).replace(f"MACRO {cell.name}\n", f"MACRO {masters[case]}\n")
              .replace(f"END {cell.name}\n", f"END {masters[case]}\n") for case, (_, edit) in cases.items()]
    copy = tmp_path / "cases.lef"
    copy.write_text(text[:s] + "".join(macros) + text[e:])
    out = openroad(tmp_path, kit, [kit.tech_lef, copy], list(masters.values()))
    want = wanted_terms(cell, rules)
    wrong = {}
    for case, (pin, _) in cases.items():
        bad = term_mismatches(read_terms(out, masters[case]), want)
        if len(bad) != 1 or not bad[0].startswith(f"pin {pin}:"):
            wrong[case] = bad
    assert wrong == {}, out
