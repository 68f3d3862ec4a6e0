"""The Liberty views against the spec: one library per spec corner, its operating conditions,
voltage_map, thresholds, grid and limits equal to the spec's; every pin's related power and ground
pin and every power group's related_pg_pin name a pg_pin of the cell; the level-shifter attributes
say what the cell is.  A spec value moved just past the Liberty's, either way, must fail."""
from __future__ import annotations

import copy

import pytest

from .conftest import CELL
from .liberty_read import Group, parse


def _f(v) -> float:
    return float(v)


def check_library(lib: Group, spec, corner: str) -> list[str]:
    c = spec.corners[corner]
    bad = []

    def eq(what, got, want, tol=1e-9):
        if abs(_f(got) - _f(want)) > tol:
            bad.append(f"{what}: Liberty {got}, spec {want}")

    if lib.args != [c.liberty]:
        bad.append(f"library name {lib.args} is not {c.liberty}")
    vmap = {n: v for n, v in lib.complex["voltage_map"]}
    for net, want in (("vdd", c.vdd), ("iovdd", c.iovdd), ("vss", 0), ("iovss", 0)):
        eq(f"voltage_map {net}", vmap.get(net, "nan"), want)
    oc = lib.one("operating_conditions", c.liberty)
    eq("temperature", oc.attrs["temperature"], c.temperature)
    eq("voltage", oc.attrs["voltage"], c.vdd)
    eq("nom_temperature", lib.attrs["nom_temperature"], c.temperature)
    eq("nom_voltage", lib.attrs["nom_voltage"], c.vdd)
    th = spec.thresholds
    for e in ("rise", "fall"):
        eq(f"input_threshold_pct_{e}", lib.attrs[f"input_threshold_pct_{e}"], th["delay_pct"])
        eq(f"output_threshold_pct_{e}", lib.attrs[f"output_threshold_pct_{e}"], th["delay_pct"])
        eq(f"slew_lower_threshold_pct_{e}", lib.attrs[f"slew_lower_threshold_pct_{e}"], th["slew_lower_pct"])
        eq(f"slew_upper_threshold_pct_{e}", lib.attrs[f"slew_upper_threshold_pct_{e}"], th["slew_upper_pct"])
    lim = spec.limits
    eq("default_max_transition", lib.attrs["default_max_transition"], lim["max_transition_ns"])
    eq("default_max_capacitance", lib.attrs["default_max_capacitance"], lim["max_capacitance_pf"])
    for tmpl in lib.find("lu_table_template") + lib.find("power_lut_template"):
        i1 = [float(v) for v in tmpl.complex["index_1"][0][0].split(",")]
        i2 = [float(v) for v in tmpl.complex["index_2"][0][0].split(",")]
        if i1 != spec.input_slews or i2 != spec.loads:
            bad.append(f"{tmpl.kind} {tmpl.args}: grid {i1} x {i2} is not the spec's")
    for cell in lib.find("cell"):
        bad += check_cell(cell, spec, lim)
    return bad


def check_cell(cell: Group, spec, lim) -> list[str]:
    bad = []
    pg = {g.args[0]: g.attrs for g in cell.find("pg_pin")}
    for name, a in pg.items():
        if a.get("pg_type") not in ("primary_power", "primary_ground"):
            bad.append(f"pg_pin {name}: pg_type {a.get('pg_type')}")
    for g in cell.walk():
        for attr in ("related_power_pin", "related_ground_pin", "related_pg_pin", "input_signal_level"):
            if attr in g.attrs and g.attrs[attr] not in pg:
                bad.append(f"{g.kind}({','.join(g.args)}): {attr} {g.attrs[attr]} is no pg_pin")
    for pin in cell.find("pin"):
        for attr in ("related_power_pin", "related_ground_pin"):
            if attr not in pin.attrs:
                bad.append(f"pin {pin.args[0]} has no {attr}")
        if abs(_f(pin.attrs["max_transition"]) - lim["max_transition_ns"]) > 1e-9:
            bad.append(f"pin {pin.args[0]} max_transition {pin.attrs['max_transition']}")
        if pin.attrs["direction"] == "output" and abs(_f(pin.attrs["max_capacitance"]) - lim["max_capacitance_pf"]) > 1e-12:
            bad.append(f"pin {pin.args[0]} max_capacitance {pin.attrs['max_capacitance']}")
    vdd = [c.vdd for c in spec.corners.values()]
    vio = [c.iovdd for c in spec.corners.values()]
    if cell.attrs.get("is_level_shifter") != "true" or cell.attrs.get("level_shifter_type") != "LH":
        bad.append("not marked as a low-to-high level shifter")
    for attr, want in (("input_voltage_range", (min(vdd), max(vdd))), ("output_voltage_range", (min(vio), max(vio)))):
        got = tuple(float(v) for v in cell.complex[attr][0])
        if got != want:
            bad.append(f"{attr} {got}, spec corners span {want}")
    i, o = cell.one("pin", "i"), cell.one("pin", "o")
    if (i.attrs.get("related_power_pin"), o.attrs.get("related_power_pin")) != ("vdd", "iovdd"):
        bad.append("input must refer to vdd and output to iovdd")
    if i.attrs.get("input_signal_level") != "vdd" or i.attrs.get("level_shifter_data_pin") != "true":
        bad.append("input pin lacks its level-shifter attributes")
    return bad


@pytest.fixture(scope="module")
def libs(committed_liberty):
    return {cn: parse(p.read_text()) for cn, p in committed_liberty.items()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_equals_the_spec(libs, spec, corner):
    assert set(libs) == set(spec.corners)
    assert libs[corner].find("cell", CELL)
    assert check_library(libs[corner], spec, corner) == []


MOVES = [("vdd", 0.001), ("iovdd", 0.001), ("temperature", 1.0)]
LIMITS = [("max_transition_ns", 0.001), ("max_capacitance_pf", 0.0001)]


@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field,step", MOVES)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_spec_corner_moved_just_past_fails(libs, spec, corner, field, step, sign):
    moved = copy.deepcopy(spec)
    c = moved.corners[corner]
    object.__setattr__(c, field, getattr(c, field) + sign * step)
    bad = check_library(libs[corner], moved, corner)
    assert bad, f"{field} moved by {sign * step} went unnoticed"


@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field,step", LIMITS)
def test_spec_limit_moved_just_past_fails(libs, spec, field, step, sign):
    moved = copy.deepcopy(spec)
    moved.limits[field] += sign * step
    for corner in spec.corners:
        assert check_library(libs[corner], moved, corner)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_spec_threshold_moved_fails(libs, spec, corner):
    moved = copy.deepcopy(spec)
    moved.thresholds["slew_lower_pct"] = 20
    assert any("slew_lower" in b for b in check_library(libs[corner], moved, corner))


@pytest.mark.parametrize("attr,to", [("related_power_pin : iovdd;", "related_power_pin : vddio;"),
                                     ("related_ground_pin : vss;", "related_ground_pin : gnd;"),
                                     ("related_pg_pin : vdd;", "related_pg_pin : vcc;")])
def test_related_pin_naming_no_pg_pin_fails(committed_liberty, spec, attr, to):
    text = committed_liberty["tt"].read_text()
    assert attr in text
    bad = check_library(parse(text.replace(attr, to, 1)), spec, "tt")
    assert any("is no pg_pin" in b for b in bad), bad
