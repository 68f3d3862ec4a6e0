"""The Liberty views against the spec and the cells: one library per spec corner, its operating
conditions, voltage_map, thresholds, grid and limits equal to the spec's; it holds exactly the
library's cells with a layout; a cell's pg_pins are the ring's rails (its LEF pins: the manifest's
supplies, then the rails that only pass over it); every power group's related_pg_pin names a
pg_pin of the cell, and every pin's related power and ground pin is that pin's own supply and
ground, as its cell's CDL wires it (the sources of the transistors it drives or is driven by);
the level-shifter attributes say what the cell is.  A spec value moved just past the Liberty's,
either way, must fail, and so must a related pin that names no pg_pin or another pin's supply,
and a cell without one of its pg_pins."""
from __future__ import annotations

import copy

import pytest

from ambiedgeio import manifest
from ambiedgeio.devices.schematic import read_cdl

from .conftest import LAYOUT
from .liberty_read import Group, parse, pg_pins_expected


def _f(v) -> float:
    return float(v)


def own_supplies(cell: manifest.Cell) -> dict[str, tuple[set, set]]:
    """pin -> (powers, grounds) of the transistors whose gate (an input) or drain (an output) is
    the pin, read from the cell's schematic: the rails their pmos and nmos sources reach, through
    the series devices of a stack (a clocked inverter's data device sits on its clock device)."""
    devices = read_cdl(cell.schematic).devices
    out = {}
    for p in cell.pins.values():
        touch = [m for m in devices if (m.g if p.direction == "input" else m.d) == p.name]
        out[p.name] = tuple(_rails({m.s for m in touch if m.pol == pol}, devices, pol, set(cell.supplies))
                            for pol in ("p", "n"))
        if p.direction == "input" and touch and all(m.hv for m in touch):
            # an input that only gates thick oxide takes the I/O level (a down-shifter's or an
            # isolation cell's data input, 0..iovdd, whatever rail its receivers sit on)
            out[p.name] = ({"iovdd"}, out[p.name][1])
    return out


def _rails(nets: set, devices, pol: str, supplies: set) -> set:
    """The supplies reached from nets along the channels of pol devices, stopping at a supply."""
    seen, todo, rails = set(), list(nets), set()
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        if n in supplies:
            rails.add(n)
            continue
        todo += [m.s if m.d == n else m.d for m in devices if m.pol == pol and n in (m.d, m.s)]
    return rails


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
    # the templates of the combinational cells' tables span the spec's grid; a sequential cell's
    # (its own grid, spec sequential.liberty_grid) are held by test_liberty_sequential.py
    for tmpl in lib.find("lu_table_template") + lib.find("power_lut_template"):
        if tmpl.args[0] not in combinational_templates(lib):
            continue
        i1 = [float(v) for v in tmpl.complex["index_1"][0][0].split(",")]
        i2 = [float(v) for v in tmpl.complex["index_2"][0][0].split(",")]
        if i1 != spec.input_slews or i2 != spec.loads:
            bad.append(f"{tmpl.kind} {tmpl.args}: grid {i1} x {i2} is not the spec's")
    names = [g.args[0] for g in lib.find("cell")]
    if names != LAYOUT:
        bad.append(f"cells {names} are not the library's cells with a layout {LAYOUT}")
    for g in lib.find("cell"):
        if g.args[0] in LAYOUT:
            bad += [f"{g.args[0]}: {b}" for b in check_cell(g, manifest.get(g.args[0]), spec, lim)]
    return bad


def check_libraries(libs: dict[str, Group], spec) -> dict[str, list[str]]:
    """The check over every corner's library: corner -> what is wrong there (failing corners only)."""
    return {cn: bad for cn in spec.corners if (bad := check_library(libs[cn], spec, cn))}


def cell_limits(man: manifest.Cell, spec, lim) -> tuple[float, float]:
    """(max_transition, max_capacitance) of a cell's pins: as far as its tables reach, the spec's
    limits for a cell on the main grid, the ends of the sequential grid for a sequential one."""
    if man.kind != "sequential":
        return lim["max_transition_ns"], lim["max_capacitance_pf"]
    g = spec.data["sequential"]["liberty_grid"]
    return max(g["d_slews_ns"] + g["clk_slews_ns"]), max(g["loads_pf"])


def combinational_templates(lib: Group) -> set[str]:
    """The templates that the tables of the library's non-sequential cells use (every one of them
    is one; a template no cell uses is not)."""
    used = set()
    for g in lib.find("cell"):
        if manifest.get(g.args[0]).kind != "sequential":
            used |= {t.args[0] for t in g.walk() if t is not g and t.args and t.kind.endswith(("_rise", "_fall",
                     "_transition", "_power", "_constraint"))}
    return used


def check_cell(cell: Group, man: manifest.Cell, spec, lim) -> list[str]:
    bad = []
    pg = {g.args[0]: g.attrs for g in cell.find("pg_pin")}
    rails = pg_pins_expected(man)
    if list(pg) != rails:
        bad.append(f"pg_pins {list(pg)} are not the cell's supplies and the ring's other rails {rails}")
    for name, a in pg.items():
        if a.get("pg_type") not in ("primary_power", "primary_ground"):
            bad.append(f"pg_pin {name}: pg_type {a.get('pg_type')}")
    for g in cell.walk():
        for attr in ("related_power_pin", "related_ground_pin", "related_pg_pin", "input_signal_level"):
            if attr in g.attrs and g.attrs[attr] not in pg:
                bad.append(f"{g.kind}({','.join(g.args)}): {attr} {g.attrs[attr]} is no pg_pin")
    own = own_supplies(man)
    # its signal pins (a statetable's internal pin is no pin of the cell: test_liberty_sequential.py)
    for pin in (p for p in cell.find("pin") if p.attrs.get("direction") != "internal"):
        name = pin.args[0]
        powers, grounds = own.get(name, (set(), set()))
        for attr, want, what in (("related_power_pin", powers, "supply"), ("related_ground_pin", grounds, "ground")):
            got = pin.attrs.get(attr)
            if got is None:
                bad.append(f"pin {name} has no {attr}")
            elif got in pg and {got} != want:        # (no pg_pin at all: reported above)
                bad.append(f"pin {name}: {attr} {got} is not its own {what} {sorted(want)} (schematic)")
        max_tr, max_cap = cell_limits(man, spec, lim)
        if abs(_f(pin.attrs["max_transition"]) - max_tr) > 1e-9:
            bad.append(f"pin {name} max_transition {pin.attrs['max_transition']}, not {max_tr}")
        if pin.attrs["direction"] == "output" and abs(_f(pin.attrs["max_capacitance"]) - max_cap) > 1e-12:
            bad.append(f"pin {name} max_capacitance {pin.attrs['max_capacitance']}, not {max_cap}")
    if man.kind == "levelshifter":
        bad += check_level_shifter(cell, man, spec)
    return bad


def check_level_shifter(cell: Group, man: manifest.Cell, spec) -> list[str]:
    bad = []
    data = [p for p in man.inputs if p.role == "data"]
    out = man.outputs[0].domain
    span = {s: (min(getattr(c, s) for c in spec.corners.values()), max(getattr(c, s) for c in spec.corners.values()))
            for s in ("vdd", "iovdd")}
    up = all(getattr(c, data[0].domain) < getattr(c, out) for c in spec.corners.values())
    if cell.attrs.get("is_level_shifter") != "true" or cell.attrs.get("level_shifter_type") != ("LH" if up else "HL"):
        bad.append(f"not marked as a {'low-to-high' if up else 'high-to-low'} level shifter")
    for attr, want in (("input_voltage_range", span[data[0].domain]), ("output_voltage_range", span[out])):
        got = tuple(float(v) for v in cell.complex[attr][0])
        if got != want:
            bad.append(f"{attr} {got}, spec corners span {want}")
    for p in data:
        i = cell.one("pin", p.name)
        if i.attrs.get("input_signal_level") != p.domain or i.attrs.get("level_shifter_data_pin") != "true":
            bad.append(f"input pin {p.name} lacks its level-shifter attributes")
    return bad


@pytest.fixture(scope="module")
def libs(committed_liberty):
    return {cn: parse(p.read_text()) for cn, p in committed_liberty.items()}


def test_liberty_equals_the_spec(libs, spec):
    assert set(libs) == set(spec.corners)
    assert all([g.args[0] for g in lib.find("cell")] == LAYOUT for lib in libs.values())
    assert check_libraries(libs, spec) == {}


# One corner's library with one value just past the spec's (the check's tolerance is 1e-9), the
# other corners as committed: the check names that corner and that value, and only them; the
# same value moved within the tolerance passes.  value -> (where it sits in the library, one step)
def _simple(name):
    return lambda lib: (lib.attrs, name)


def _voltage_map(net):
    def at(lib):
        row = next(r for r in lib.complex["voltage_map"] if r[0] == net)
        return row, 1
    return at


def _operating(name):
    return lambda lib: (lib.one("operating_conditions").attrs, name)


LIBRARY_VALUES = {
    **{f"voltage_map {n}": (_voltage_map(n), 0.001) for n in ("vdd", "iovdd", "vss", "iovss")},
    "temperature": (_operating("temperature"), 0.1),
    "voltage": (_operating("voltage"), 0.001),
    "nom_temperature": (_simple("nom_temperature"), 0.1),
    "nom_voltage": (_simple("nom_voltage"), 0.001),
    **{f"{k}_{e}": (_simple(f"{k}_{e}"), 0.1) for k in ("input_threshold_pct", "output_threshold_pct",
                                                        "slew_lower_threshold_pct", "slew_upper_threshold_pct")
       for e in ("rise", "fall")},
    "default_max_transition": (_simple("default_max_transition"), 0.001),
    "default_max_capacitance": (_simple("default_max_capacitance"), 0.0001),
}
WITHIN = 1e-10             # inside the check's tolerance
SIDES = {"just past up": 1.0, "just past down": -1.0, "just inside": WITHIN}


def moved_value(lib: Group, where, by: float) -> Group:
    """A copy of one library with one value moved `by`."""
    out = copy.deepcopy(lib)
    holder, key = where(out)
    holder[key] = repr(float(holder[key]) + by)
    return out


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("value", list(LIBRARY_VALUES))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_one_library_value_just_past_at_one_corner(libs, spec, corner, value, side):
    where, step = LIBRARY_VALUES[value]
    by = SIDES[side] * (step if side != "just inside" else 1.0)
    got = check_libraries({**libs, corner: moved_value(libs[corner], where, by)}, spec)
    if side == "just inside":
        assert got == {}
    else:
        assert list(got) == [corner] and len(got[corner]) == 1, got
        assert got[corner][0].startswith(f"{value}: Liberty "), got


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_one_pin_limit_just_past_at_one_corner(libs, spec, corner):
    """Each pin of each cell with a layout in turn, its max_transition (an output's max_capacitance
    too) one step up and down at one corner: named by cell and pin there, nowhere else."""
    cases = 0
    for name in LAYOUT:
        for k, pin in enumerate(libs[corner].one("cell", name).find("pin")):
            if pin.attrs["direction"] == "internal":       # a state, no pin of the cell
                continue
            attrs = ["max_transition"] + (["max_capacitance"] if pin.attrs["direction"] == "output" else [])
            for attr in attrs:
                for by in (0.001, -0.001) if attr == "max_transition" else (0.0001, -0.0001):
                    at = lambda lib: (lib.one("cell", name).find("pin")[k].attrs, attr)  # noqa: E731
                    got = check_libraries({**libs, corner: moved_value(libs[corner], at, by)}, spec)
                    assert list(got) == [corner] and len(got[corner]) == 1, (name, pin.args, attr, got)
                    assert got[corner][0].startswith(f"{name}: pin {pin.args[0]} {attr} "), got
                    cases += 1
    assert cases >= 2 * len(LAYOUT)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_a_rail_without_its_pg_pin_fails(libs, spec, corner):
    """Each cell with a layout in turn, its last pg_pin removed (iovss: it passes over every cell
    of the library and feeds none)."""
    for name in LAYOUT:
        lib = copy.deepcopy(libs[corner])
        cell = lib.one("cell", name)
        last = cell.find("pg_pin")[-1]
        cell.groups.remove(last)
        bad = check_library(lib, spec, corner)
        assert len(bad) == 1 and bad[0].startswith(f"{name}: pg_pins"), (name, last.args, bad)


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
    assert any(b.split(":")[0].endswith(field) for b in bad), f"{field} moved by {sign * step} went unnoticed: {bad}"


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


# Edits of the parsed view (not of its text, so that no edit can miss): (what, where, attribute,
# new value, the reason the check must give).  Each cell of the library with a layout, each
# output pin, each input pin, and each internal_power group in turn.
def _outputs(g: Group) -> list[Group]:
    return [p for p in g.find("pin") if p.attrs["direction"] == "output"]


def _inputs(g: Group) -> list[Group]:
    return [p for p in g.find("pin") if p.attrs["direction"] == "input"]


def _powers(g: Group) -> list[Group]:
    return [ip for p in _outputs(g) for ip in p.find("internal_power")]


OTHER = None       # the edit's value: another pg_pin of the cell, of the attribute's type
EDITS = [
    ("output power names no pg_pin", _outputs, "related_power_pin", "vddio", "is no pg_pin"),
    ("output ground names no pg_pin", _outputs, "related_ground_pin", "gnd", "is no pg_pin"),
    ("internal power names no pg_pin", _powers, "related_pg_pin", "vcc", "is no pg_pin"),
    ("output ground is another pin's", _outputs, "related_ground_pin", OTHER, "is not its own ground"),
    ("input ground is another pin's", _inputs, "related_ground_pin", OTHER, "is not its own ground"),
    ("input power is another pin's", _inputs, "related_power_pin", OTHER, "is not its own supply"),
    ("output power is another pin's", _outputs, "related_power_pin", OTHER, "is not its own supply"),
]
PG_TYPE = {"related_power_pin": "primary_power", "related_ground_pin": "primary_ground"}


def _others(cell: Group, attr: str, now: str) -> list[str]:
    """The cell's other pg_pins of the attribute's type (a one-supply cell has none)."""
    return [g.args[0] for g in cell.find("pg_pin") if g.attrs.get("pg_type") == PG_TYPE[attr] and g.args[0] != now]


@pytest.mark.parametrize("edit", EDITS, ids=[e[0] for e in EDITS])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_related_pin_edited_fails_for_its_reason(libs, spec, corner, edit):
    """Each pin (power group) of each cell with a layout in turn; "another pin's" takes each other
    pg_pin of that type the cell has, and must find at least one somewhere in the library."""
    _, where, attr, to, reason = edit
    cases = 0
    for name in LAYOUT:
        for k, group in enumerate(where(libs[corner].one("cell", name))):
            for value in [to] if to is not OTHER else _others(libs[corner].one("cell", name), attr, group.attrs[attr]):
                lib = copy.deepcopy(libs[corner])
                group = where(lib.one("cell", name))[k]
                assert group.attrs[attr] != value
                group.attrs[attr] = value
                bad = check_library(lib, spec, corner)
                assert len(bad) == 1 and reason in bad[0], (name, bad)
                cases += 1
    assert cases, f"no pin of the library to edit for '{edit[0]}'"


def test_own_supplies_come_from_the_schematic():
    """The reference itself: the up-shifter's i sits on vdd/vss, its o on iovdd/vss."""
    for c in manifest.select(stage="layout", kind="levelshifter"):
        own = own_supplies(c)
        for p in c.pins.values():
            assert own[p.name] == ({p.domain}, {p.ground}), (c.name, p.name)
