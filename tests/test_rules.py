"""The rule table against the kit: every drc row equals the kit DRC's own value, every lef row the
kit's sg13g2_io.lef, every gds row a fresh measurement of the kit's I/O GDS.  Any one value moved
one grid step up or down must fail its check, and only that row: tested on a copy of the table
whose every value is the kit's own (the checks alone, so that a real discrepancy in the committed
table shows in the committed table's tests only)."""
from __future__ import annotations

import csv
import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from ambiedgeio.rules import TABLE, Rules, json_key
from ambiedgeio.template.lef_read import rail_segments, read_lef

SITE_CELLS = "sg13g2_ioSite"


def kit_drc_values(kit) -> dict[str, float]:
    """The values the kit deck runs with: the pycell tech JSON merged under the deck's default
    JSON (the default wins, as ihp-sg13g2.drc merges them), plus rules whose value is written only
    in the extra-rules deck's messages."""
    tech = kit.tech / "klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    merged = {}
    if tech.is_file():
        merged.update(json.loads(tech.read_text()).get("drc_rules", {}))
    merged.update(json.loads(kit.drc_rule_values.read_text())["drc_rules"])
    out = {k: float(v) for k, v in merged.items() if isinstance(v, (int, float))}
    maximal = (kit.drc_rule_values.parent / "sg13g2_maximal.drc").read_text()
    for rule, val in re.findall(r'output\("([\w.]+)", "[^"]*= *([0-9.]+)"\)', maximal):
        out.setdefault("maximal:" + rule, float(val))
    return out


def kit_drc_value(rules: Rules, key: str, vals: dict) -> float | None:
    r = rules.rows[key]
    return vals.get(json_key(r.kit_rule), vals.get("maximal:" + r.kit_rule))


def check_drc_rows(rules: Rules, kit) -> list[str]:
    vals = kit_drc_values(kit)
    bad = []
    for r in rules.by_kind("drc"):
        kit_v = kit_drc_value(rules, r.key, vals)
        if kit_v is None:
            bad.append(f"{r.key}: kit has no rule {r.kit_rule}")
        elif abs(kit_v - r.value) > 1e-9:
            bad.append(f"{r.key} ({r.kit_rule}) = {r.value}, kit says {kit_v}")
    return bad


def lef_values(kit) -> dict[str, float]:
    """What every lef row must be, read from the kit's sg13g2_io.lef."""
    lef = read_lef(kit.io_lef)
    site = lef.sites[SITE_CELLS]
    expect = {"io_site_width": site[0], "ring_depth": site[1],
              "pad_pitch": lef.macros["sg13g2_IOPadOut4mA"].size[0],
              "corner_size": lef.sites["sg13g2_cornerSite"][0]}
    for (net, layer), segs in rail_segments(lef.macros["sg13g2_Filler200"]).items():
        for i, (y0, y1) in enumerate(segs):
            expect[f"rail.{net}.{layer}.{i}.y0"] = y0
            expect[f"rail.{net}.{layer}.{i}.y1"] = y1
    return expect


def check_lef_rows(rules: Rules, kit) -> list[str]:
    expect = lef_values(kit)
    got = {r.key: r.value for r in rules.by_kind("lef")}
    bad = [f"{k}: table {got.get(k)}, LEF {v}" for k, v in expect.items() if got.get(k) is None
           or abs(got[k] - v) > 1e-9]
    bad += [f"{k}: in the table, not in the LEF" for k in set(got) - set(expect)]
    return bad


def measure_reach(kit, layers) -> dict[str, float]:
    """How far each layer of the kit's ioSite cells reaches past their boundary, sideways."""
    ly = db.Layout()
    ly.read(str(kit.io_gds))
    lef = read_lef(kit.io_lef)
    bl = layers.li(ly, "prBoundary.boundary")
    out = {}
    for name in ("NWell", "pSD", "TopMetal1", "TopMetal2"):
        li = layers.li(ly, f"{name}.drawing")
        reach = 0
        for m in lef.macros.values():
            if m.site != SITE_CELLS or ly.cell(m.name) is None:
                continue
            c = ly.cell(m.name)
            b, e = c.bbox_per_layer(bl), c.bbox_per_layer(li)
            if not e.empty():
                reach = max(reach, b.left - e.left, e.right - b.right)
        out[f"neighbour_reach.{name}"] = reach * ly.dbu
    return out


def check_gds_rows(rules: Rules, kit, layers) -> list[str]:
    meas = measure_reach(kit, layers)
    got = {r.key: r.value for r in rules.by_kind("gds")}
    return [f"{k}: table {got.get(k)}, kit GDS {v:g}" for k, v in meas.items()
            if got.get(k) is None or abs(got[k] - v) > 1e-9]


def table_with(tmp: Path, values: dict[str, float], source: Path = TABLE, name: str = "table") -> Rules:
    """A copy of the rule table `source` with the rows `values` names set to those values."""
    out = []
    for ln in source.read_text().splitlines():
        key = ln.split(",", 1)[0]
        if key in values:
            rec = next(csv.reader([ln]))
            rec[3] = repr(round(values[key], 6))
            buf = []
            csv.writer(_Lines(buf), lineterminator="").writerow(rec)
            ln = buf[0]
        out.append(ln)
    p = tmp / f"{name}.csv"
    p.write_text("\n".join(out) + "\n")
    return Rules(p)


def moved_table(tmp: Path, key: str, steps: int, grid: float, source: Path = TABLE) -> Rules:
    return table_with(tmp, {key: Rules(source)[key] + steps * grid}, source, f"moved_{key}_{steps}")


class _Lines:
    def __init__(self, buf):
        self.buf = buf

    def write(self, s):
        self.buf.append(s)


# --- the table as committed --------------------------------------------------------------

def test_every_drc_row_is_the_kit_value(rules, kit):
    assert len(rules.by_kind("drc")) > 50
    assert check_drc_rows(rules, kit) == []


def test_every_template_row_is_the_kit_lef(rules, kit):
    assert rules["ring_depth"] == 180 and rules["io_site_width"] == 1
    assert len(rules.by_kind("lef")) > 40
    assert check_lef_rows(rules, kit) == []


def test_every_gds_row_is_measured_on_the_kit(rules, kit, layers):
    assert rules["neighbour_reach.NWell"] > 0
    assert check_gds_rows(rules, kit, layers) == []


def test_every_kit_signal_cell_carries_the_same_rails(kit):
    """The template takes the rails from one cell; every pad and filler of the ring must agree."""
    lef = read_lef(kit.io_lef)
    ref = rail_segments(lef.macros["sg13g2_Filler200"])
    power_pads = {"sg13g2_IOPadIOVss", "sg13g2_IOPadIOVdd", "sg13g2_IOPadVss", "sg13g2_IOPadVdd"}
    others = [m for m in lef.macros.values() if m.site == SITE_CELLS and m.name not in power_pads]
    assert len(others) >= 15
    assert [m.name for m in others if rail_segments(m) != ref] == []


# --- one grid step off, either way, on every row, must fail -------------------------------

ALL_ROWS = [r.key for r in Rules().rows.values()]


@pytest.fixture(scope="module")
def kit_table(tmp_path_factory, kit, layers) -> Path:
    """The rule table with every value the kit's own, as the checks read the kit."""
    rules = Rules()
    vals = kit_drc_values(kit)
    own = {k: kit_drc_value(rules, k, vals) for k in (r.key for r in rules.by_kind("drc"))}
    own.update(lef_values(kit))
    own.update(measure_reach(kit, layers))
    own = {k: v for k, v in own.items() if v is not None and k in rules.rows}
    return table_with(tmp_path_factory.mktemp("kit_table"), own, name="kit").path


def test_the_kit_s_own_table_passes_every_check(kit_table, kit, layers):
    ours = Rules(kit_table)
    assert len(ours.rows) == len(Rules().rows)
    assert check_drc_rows(ours, kit) == check_lef_rows(ours, kit) == check_gds_rows(ours, kit, layers) == []


@pytest.mark.parametrize("steps", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("key", ALL_ROWS)
def test_row_moved_one_grid_step_fails(key, steps, kit_table, tmp_path, kit, layers, rules):
    moved = moved_table(tmp_path, key, steps, rules["grid"], kit_table)
    assert moved[key] != Rules(kit_table)[key]
    kind = moved.rows[key].kind
    if key == "grid":
        bad = check_drc_rows(moved, kit)
    elif kind == "drc":
        bad = check_drc_rows(moved, kit)
    elif kind == "lef":
        bad = check_lef_rows(moved, kit)
    else:
        bad = check_gds_rows(moved, kit, layers)
    assert len(bad) == 1 and bad[0].startswith(key), bad
