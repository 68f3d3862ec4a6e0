"""The combinational cells between the domains (kinds levelshifter and isolation) say in their
Liberty what their manifests and schematics say they are, so that a tool placing them between
a 1.2 V core and 3.3 V ring logic can tell the domains apart:

- the cell: dont_use and dont_touch; is_level_shifter with level_shifter_type LH or HL where a data
  pin's supply differs from its output's (LH when the data pin's supply is the lower at the corner);
  is_isolation_cell on an isolation cell only;
- each input: related_power_pin and related_ground_pin its manifest domain and ground (each a
  pg_pin of the cell), input_voltage the library group of its level, input_signal_level its supply;
  level_shifter_data_pin on a data pin that crosses domains; isolation_cell_data_pin and
  isolation_cell_enable_pin on an isolation cell's data and enable pins, on nothing else;
- each output: a function with the manifest's truth table, related power and ground pins,
  output_voltage the group of its level, and a power_down_function naming every supply the cell's
  transistors draw from (its schematic: a level shifter draws from both, our isolation cell only
  from its output's) and its ground;
- the library: an input_voltage and an output_voltage group per level ('core' for vdd, 'io' for
  iovdd), at that supply's voltage at the corner (vih, vimax, voh, vomax; the lows at 0).

Which Liberty: the committed one (views/) where it holds the cell, else (the cell is new) one
written now from a fresh characterisation (conftest `fresh_views`, shared with
test_views_current.py: hence the xdist group).  Each check has failing cases, made on a copy of
the same Liberty text: an attribute removed, its value swapped, a voltage one step (1 mV) off.

OpenSTA reads each Liberty beside the kit's stdcell and I/O Liberty of the same corner with no
warning and takes each cell as dont_use with the manifest's pins and function; yosys
`read_liberty -lib` reads it with no warning and imports each cell with its pins, and yosys
builds each cell's function (read without -lib) into the manifest's truth table."""
from __future__ import annotations

import itertools
import json
import re
import subprocess
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.manifest import GROUNDS, POWERS
from ambiedgeio.devices.schematic import read_cdl

from .liberty_read import parse

pytestmark = pytest.mark.xdist_group("char")      # fresh_views: once per worker, with test_views_current

BETWEEN = ("levelshifter", "isolation")
COMBINATIONAL = [c.name for c in manifest.select(stage="layout") if c.kind in BETWEEN]
CORNERS = ["tt", "ss"]
LEVEL = {"vdd": "core", "iovdd": "io"}            # a supply -> its input/output_voltage group
STEP_V = 0.001                                    # one step of a voltage: 1 mV
TOL_V = 1e-6


# --- which Liberty --------------------------------------------------------------------------------
def _holds(path: Path, names: list[str]) -> bool:
    text = path.read_text()
    return all(re.search(rf"^\s*cell \({n}\) \{{", text, re.M) for n in names)


def liberty(request, corner: str, names: list[str]) -> Path:
    """The committed Liberty of the corner if it holds every cell of `names`, else the fresh one."""
    committed = request.getfixturevalue("committed_liberty")[corner]
    if committed.is_file() and _holds(committed, names):
        return committed
    fresh = request.getfixturevalue("fresh_views")[committed.name]
    assert _holds(fresh, names), f"{fresh} lacks one of {names}"
    return fresh


# --- what the manifest and schematic imply ------------------------------------------------------
def truth(expr: str, inputs: list[str]) -> tuple[int, ...]:
    """The truth table of a Liberty boolean function (! ' & * space | + ^, parentheses) over
    `inputs`, rows in binary order of the inputs (the first is the most significant)."""
    toks = re.findall(r"[A-Za-z_]\w*|[!&*|+^()']|\S", expr)
    py, prev_operand = [], False
    for t in toks:
        operand = t not in "!&*|+^)'" and t not in ("(",)
        if (operand or t in ("(", "!")) and prev_operand:
            py.append(" and ")                     # juxtaposition is AND
        if t == "'":
            py.insert(len(py) - 1, " not ")       # postfix NOT of the last operand (names only)
            continue
        if t not in inputs and t not in "!&*|+^()":
            raise ValueError(f"'{t}' in '{expr}' is no input of the cell ({', '.join(inputs)})")
        py.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ", "^": " != "}.get(t, t))
        prev_operand = operand or t == ")"
    code = compile("".join(py).strip(), expr, "eval")
    return tuple(int(bool(eval(code, {"__builtins__": {}}, dict(zip(inputs, row)))))
                 for row in itertools.product((False, True), repeat=len(inputs)))


def crossing_arcs(man: manifest.Cell) -> list:
    """The arcs from a data pin into an output of another supply (the level-shifting arcs)."""
    return [a for a in man.arcs if man.pins[a.source].role == "data"
            and man.pins[a.source].domain != man.pins[a.sink].domain]


def shift_type(man: manifest.Cell, volts: dict[str, float]) -> str | None:
    kinds = {"LH" if volts[man.pins[a.source].domain] < volts[man.pins[a.sink].domain] else "HL"
             for a in crossing_arcs(man)}
    return None if not kinds else kinds.pop() if len(kinds) == 1 else "HL_LH"


def drawn_from(man: manifest.Cell) -> set[str]:
    """The supplies the cell's transistors (its schematic) have a channel terminal on."""
    nets = {n for m in read_cdl(man.schematic).devices for n in (m.s, m.d)}
    return nets & set(man.supplies)


def power_down(man: manifest.Cell) -> set[str]:
    used = drawn_from(man)
    return {f"!{s}" for s in used if s in POWERS} | {s for s in used if s in GROUNDS}


# --- the check -----------------------------------------------------------------------------------
def check(text: str, man: manifest.Cell, spec, corner: str) -> list[str]:
    """What the cell's group (and the library's voltage groups) in this Liberty text get wrong."""
    lib = parse(text)
    c = spec.corners[corner]
    volts = {"vdd": c.vdd, "iovdd": c.iovdd}
    bad: list[str] = []
    found = lib.find("cell", man.name)
    if len(found) != 1:
        return [f"{len(found)} cell groups {man.name}"]
    cell = found[0]

    def flag(where: str, g, attr: str, want: bool, why: str = ""):
        got = g.attrs.get(attr)
        if want and got != "true":
            bad.append(f"{where}: {attr} is {got}, not true{why}")
        elif not want and got not in (None, "false"):
            bad.append(f"{where}: {attr} {got}, but it is none{why}")

    # the library's levels
    vmap = {n: float(v) for n, v in lib.complex.get("voltage_map", [])}
    for s, name in LEVEL.items():
        for kind, lo, hi, vmin, vmax in (("input_voltage", "vil", "vih", "vimin", "vimax"),
                                         ("output_voltage", "vol", "voh", "vomin", "vomax")):
            gs = lib.find(kind, name)
            if len(gs) != 1:
                bad.append(f"library: {len(gs)} {kind}({name}) groups")
                continue
            for k, want in ((lo, 0.0), (hi, volts[s]), (vmin, 0.0), (vmax, volts[s])):
                got = gs[0].attrs.get(k)
                if got is None or abs(float(got) - want) > TOL_V:
                    bad.append(f"library: {kind}({name}) {k} {got}, not {want:g} ({s} at {corner})")
    # the cell
    where = man.name
    flag(where, cell, "dont_use", True)
    flag(where, cell, "dont_touch", True)
    shift = shift_type(man, volts)
    flag(where, cell, "is_level_shifter", shift is not None)
    if cell.attrs.get("level_shifter_type") != shift:
        bad.append(f"{where}: level_shifter_type {cell.attrs.get('level_shifter_type')}, not {shift}")
    flag(where, cell, "is_isolation_cell", man.kind == "isolation", f" (kind {man.kind})")
    pg = {g.args[0]: g.attrs for g in cell.find("pg_pin")}
    pins = {g.args[0]: g for g in cell.find("pin")}
    if sorted(pins) != sorted(man.pins):
        bad.append(f"{where}: pins {sorted(pins)}, manifest {sorted(man.pins)}")
    shifted = {a.source for a in crossing_arcs(man)}
    for p in man.pins.values():
        g = pins.get(p.name)
        if g is None:
            continue
        at = f"{where} pin {p.name}"
        if g.attrs.get("direction") != p.direction:
            bad.append(f"{at}: direction {g.attrs.get('direction')}, not {p.direction}")
        for attr, want in (("related_power_pin", p.domain), ("related_ground_pin", p.ground)):
            got = g.attrs.get(attr)
            if got != want:
                bad.append(f"{at}: {attr} {got}, manifest {want}")
            elif got not in pg:
                bad.append(f"{at}: {attr} {got} is no pg_pin of the cell")
        io = "input" if p.direction == "input" else "output"
        if g.attrs.get(f"{io}_voltage") != LEVEL[p.domain]:
            bad.append(f"{at}: {io}_voltage {g.attrs.get(f'{io}_voltage')}, not {LEVEL[p.domain]} ({p.domain})")
        if p.direction == "input":
            level = g.attrs.get("input_signal_level")
            if level != p.domain or abs(vmap.get(level, float("nan")) - volts[p.domain]) > TOL_V:
                bad.append(f"{at}: input_signal_level {level} (voltage_map {vmap.get(level)}), "
                           f"not {p.domain} at {volts[p.domain]:g}")
            flag(at, g, "level_shifter_data_pin", p.name in shifted, " (a data pin crossing domains)")
            iso = man.kind == "isolation"
            flag(at, g, "isolation_cell_data_pin", iso and p.role == "data", f" (role {p.role}, kind {man.kind})")
            flag(at, g, "isolation_cell_enable_pin", iso and p.role == "enable", f" (role {p.role}, kind {man.kind})")
        else:
            ins = [i.name for i in man.inputs]
            f = g.attrs.get("function")
            if f is None:
                bad.append(f"{at}: no function")
            elif truth(f, ins) != truth(p.function, ins):
                bad.append(f"{at}: function '{f}' is not the manifest's '{p.function}'")
            pdf = g.attrs.get("power_down_function")
            terms = None if pdf is None else {t.strip() for t in pdf.split("+")}
            if terms != power_down(man):
                bad.append(f"{at}: power_down_function {pdf!r}, not the supplies it draws from "
                           f"{' + '.join(sorted(power_down(man)))}")
    return bad


# --- text edits for the failing cases ------------------------------------------------------------
def span(text: str, header: str, within: tuple[int, int] | None = None) -> tuple[int, int]:
    """(start, end) of the one group whose header matches `header` in text[within]."""
    s, e = within or (0, len(text))
    found = list(re.compile(header, re.M).finditer(text, s, e))
    assert len(found) == 1, f"{len(found)} groups {header!r}"
    depth = 0
    for k in range(text.index("{", found[0].start()), e):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return found[0].start(), k + 1
    raise AssertionError(f"group {header!r} does not close")


def cell_span(text: str, cell: str) -> tuple[int, int]:
    return span(text, rf"^\s*cell \({cell}\) \{{")


def pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    return span(text, rf"^\s*pin \({pin}\) \{{", cell_span(text, cell))


def set_attr(text: str, where: tuple[int, int], attr: str, value: str | None) -> str:
    """The one `attr : ...;` line in text[where] set to value, or removed (None)."""
    found = list(re.compile(rf"^([ \t]*){attr} : [^;\n]*;\n", re.M).finditer(text, *where))
    assert len(found) == 1, f"{len(found)} '{attr}' lines to edit"
    m = found[0]
    new = "" if value is None else f"{m.group(1)}{attr} : {value};\n"
    return text[:m.start()] + new + text[m.end():]


def add_attr(text: str, where: tuple[int, int], attr: str, value: str) -> str:
    head = text.index("\n", where[0]) + 1
    return text[:head] + f"    {attr} : {value};\n" + text[head:]


def move_level(text: str, kind: str, name: str, key: str, dv: float) -> str:
    s, e = span(text, rf"^\s*{kind} \({name}\) \{{")
    m = re.compile(rf"\b{key} : ([^;]+);").search(text, s, e)
    return text[:m.start(1)] + f"{float(m.group(1)) + dv:g}" + text[m.end(1):]


OTHER_POWER = {"vdd": "iovdd", "iovdd": "vdd"}
OTHER_GROUND = {"vss": "iovss", "iovss": "vss"}


def _cell(attr, value=None):
    return lambda t, man, _: set_attr(t, cell_span(t, man.name), attr, value)


def _pin(attr, value=None):
    return lambda t, man, p: set_attr(t, pin_span(t, man.name, p), attr,
                                      value(man.pins[p]) if callable(value) else value)


def _swap_type(t, man, _):
    got = re.search(r"level_shifter_type : (\w+);", t[slice(*cell_span(t, man.name))]).group(1)
    return set_attr(t, cell_span(t, man.name), "level_shifter_type", {"LH": "HL", "HL": "LH"}[got])


def _negate(t, man, p):
    return set_attr(t, pin_span(t, man.name, p), "function", f'"!({man.pins[p].function})"')


def _level(kind, key, sign):
    return lambda t, man, name: move_level(t, kind, name, key, sign * STEP_V)


def _inputs(role=None, crossing=False):
    def targets(man):
        out = [p.name for p in man.inputs if role in (None, p.role)]
        return [p for p in out if p in {a.source for a in crossing_arcs(man)}] if crossing else out
    return targets


def _outputs(man):
    return [p.name for p in man.outputs]


def _levels(direction):
    return lambda man: sorted({LEVEL[p.domain] for p in man.pins.values() if p.direction == direction})


def _the_cell(kinds=BETWEEN, shifting=False):
    return lambda man: [man.name] if man.kind in kinds and (not shifting or crossing_arcs(man)) else []


# (what, the targets in a cell (pins, the cell, or library groups), the edit, what the check must say)
EDITS = [
    ("isolation_cell_enable_pin removed", _inputs("enable"), _pin("isolation_cell_enable_pin"),
     "isolation_cell_enable_pin"),
    ("isolation_cell_data_pin removed", lambda m: _inputs("data")(m) if m.kind == "isolation" else [],
     _pin("isolation_cell_data_pin"), "isolation_cell_data_pin"),
    ("related_power_pin on the other supply", _inputs(), _pin("related_power_pin", lambda p: OTHER_POWER[p.domain]),
     "related_power_pin"),
    ("output related_power_pin on the other supply", _outputs,
     _pin("related_power_pin", lambda p: OTHER_POWER[p.domain]), "related_power_pin"),
    ("related_ground_pin on the other ground", _inputs(), _pin("related_ground_pin", lambda p: OTHER_GROUND[p.ground]),
     "related_ground_pin"),
    ("output related_ground_pin on the other ground", _outputs,
     _pin("related_ground_pin", lambda p: OTHER_GROUND[p.ground]), "related_ground_pin"),
    ("input_voltage of the other level", _inputs(), _pin("input_voltage", lambda p: LEVEL[OTHER_POWER[p.domain]]),
     "input_voltage"),
    ("input_signal_level of the other supply", _inputs(), _pin("input_signal_level", lambda p: OTHER_POWER[p.domain]),
     "input_signal_level"),
    ("level_shifter_data_pin removed", _inputs("data", crossing=True), _pin("level_shifter_data_pin"),
     "level_shifter_data_pin"),
    ("level_shifter_type swapped", _the_cell(shifting=True), _swap_type, "level_shifter_type"),
    ("is_level_shifter removed", _the_cell(shifting=True), _cell("is_level_shifter"), "is_level_shifter"),
    ("is_isolation_cell removed", _the_cell(("isolation",)), _cell("is_isolation_cell"), "is_isolation_cell"),
    ("is_isolation_cell on a level shifter", _the_cell(("levelshifter",)),
     lambda t, man, _: add_attr(t, cell_span(t, man.name), "is_isolation_cell", "true"), "is_isolation_cell"),
    ("power_down_function removed", _outputs, _pin("power_down_function"), "power_down_function"),
    ("power_down_function without iovdd", _outputs, _pin("power_down_function", lambda p: f'"!{p.domain} + {p.ground}"'),
     "power_down_function"),
    ("power_down_function with iovdd too", _outputs, _pin("power_down_function",
                                                         lambda p: f'"!vdd + !iovdd + {p.ground}"'),
     "power_down_function"),
    ("function removed", _outputs, _pin("function"), "no function"),
    ("function negated", _outputs, _negate, "function"),
    ("output_voltage of the other level", _outputs, _pin("output_voltage", lambda p: LEVEL[OTHER_POWER[p.domain]]),
     "output_voltage"),
    ("dont_use removed", _the_cell(), _cell("dont_use"), "dont_use"),
    ("dont_touch removed", _the_cell(), _cell("dont_touch"), "dont_touch"),
    ("input_voltage vih one step up", _levels("input"), _level("input_voltage", "vih", +1), "vih"),
    ("input_voltage vih one step down", _levels("input"), _level("input_voltage", "vih", -1), "vih"),
    ("input_voltage vimax one step down", _levels("input"), _level("input_voltage", "vimax", -1), "vimax"),
    ("output_voltage voh one step up", _levels("output"), _level("output_voltage", "voh", +1), "voh"),
    ("output_voltage voh one step down", _levels("output"), _level("output_voltage", "voh", -1), "voh"),
]
# the power_down_function edits only where they change the expression
PDF_VALID = {"power_down_function without iovdd": lambda man: "!iovdd" in power_down(man),
             "power_down_function with iovdd too": lambda man: "!iovdd" not in power_down(man)}
CASES = [(e, n, t) for e in EDITS for n in COMBINATIONAL
         if PDF_VALID.get(e[0], lambda m: True)(manifest.get(n)) for t in e[1](manifest.get(n))]


# --- the gate -------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", COMBINATIONAL)
def test_domain_attributes_are_the_manifests(request, spec, name, corner):
    path = liberty(request, corner, [name])
    bad = check(path.read_text(), manifest.get(name), spec, corner)
    assert bad == [], f"{path}: {len(bad)} problems:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edit,name,target", CASES,
                         ids=[f"{e[0]}-{n}-{t}" for e, n, t in CASES])
def test_an_edited_attribute_fails(request, spec, edit, name, target, corner):
    """Each edit, of one pin (the cell, one library group), adds a problem the check names (on top
    of whatever the unedited text has) for that pin alone, every other pin as written."""
    what, _, apply, reason = edit
    man = manifest.get(name)
    text = liberty(request, corner, [name]).read_text()
    edited = apply(text, man, target)
    assert edited != text, f"{what}: nothing edited"
    before = check(text, man, spec, corner)
    new = [b for b in check(edited, man, spec, corner) if b not in before]
    assert any(reason in b for b in new), f"{what} ({name} {target}) went unnoticed: {new}"
    assert [b for b in new if not names(b, man, target)] == [], f"{what} ({name} {target}): more named: {new}"


def names(problem: str, man: manifest.Cell, target: str) -> bool:
    """Whether the check's problem is of `target` alone: a pin of the cell, the cell, or one of
    the library's voltage groups."""
    if target in man.pins:
        return problem.startswith(f"{man.name} pin {target}: ")
    if target == man.name:
        return problem.startswith(f"{man.name}: ")
    return problem.startswith("library: ") and f"({target}) " in problem


def test_the_expectations_themselves():
    """The reference the check holds the Liberty to: truth tables, shift types, supplies drawn."""
    assert truth("A & !ISO", ["A", "ISO"]) == (0, 0, 1, 0)
    assert truth("A*ISO'", ["A", "ISO"]) == (0, 0, 1, 0)
    assert truth("!(A + B)", ["A", "B"]) == (1, 0, 0, 0)
    assert truth("A B", ["A", "B"]) == (0, 0, 0, 1)
    assert truth("A ^ B", ["A", "B"]) == (0, 1, 1, 0)
    with pytest.raises(ValueError):
        truth("A & C", ["A", "B"])
    typ = {"vdd": 1.2, "iovdd": 3.3}
    for name in COMBINATIONAL:
        man = manifest.get(name)
        data = [p for p in man.inputs if p.role == "data"]
        out = man.outputs[0]
        assert shift_type(man, typ) == ("LH" if data[0].domain == "vdd" else "HL"), name
        assert power_down(man) >= {f"!{out.domain}", out.ground}, name
        if man.kind == "isolation":      # clamps with the data pin's supply off: draws nothing from it
            assert f"!{data[0].domain}" not in power_down(man), name


# --- the tools ------------------------------------------------------------------------------------
def warnings(log: str) -> list[str]:
    return [ln for ln in log.splitlines() if "warning" in ln.lower() or "error" in ln.lower()]


def sta_read(tmp: Path, libs: list[Path], lib_name: str, names: list[str]) -> tuple[int, str]:
    tcl = [f"read_liberty {p}" for p in libs]
    for n in names:
        tcl += [f'puts "CELL {n} dont_use=[get_property [get_lib_cells {lib_name}/{n}] dont_use]"',
                f"report_lib_cell {lib_name}/{n}"]
    (tmp / "read.tcl").write_text("\n".join(tcl + ["exit"]) + "\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp,
                       capture_output=True, text=True, timeout=300)
    return r.returncode, r.stdout + r.stderr


def sta_cells(log: str) -> dict[str, dict]:
    """name -> {'dont_use': str, 'pins': {pin: (direction, function or None)}} from report_lib_cell."""
    out, cur = {}, None
    for ln in log.splitlines():
        m = re.match(r"CELL (\S+) dont_use=(\S*)", ln)
        if m:
            cur = out.setdefault(m.group(1), {"dont_use": m.group(2), "pins": {}})
            continue
        m = re.match(r"^ (\w+) (input|output|inout)\S*(?: [\d.\-]+)?(?: function=(.*))?$", ln)
        if m and cur is not None:
            cur["pins"][m.group(1)] = (m.group(2), m.group(3))
    return out


def kit_libs(spec, kit, corner: str) -> list[Path]:
    c = spec.corners[corner]
    return [kit.stdcell_liberty(c.kit_stdcell), kit.io_liberty(c.kit_io)]


def sta_problems(log: str, rc: int) -> list[str]:
    bad = [f"sta exit {rc}"] if rc else []
    bad += warnings(log)
    got = sta_cells(log)
    for n in COMBINATIONAL:
        man = manifest.get(n)
        ins = [p.name for p in man.inputs]
        if n not in got:
            bad.append(f"{n}: OpenSTA did not report it")
            continue
        if got[n]["dont_use"] != "1":
            bad.append(f"{n}: OpenSTA dont_use {got[n]['dont_use']!r}")
        if set(got[n]["pins"]) != set(man.pins):
            bad.append(f"{n}: OpenSTA pins {sorted(got[n]['pins'])}, manifest {sorted(man.pins)}")
        for p in man.pins.values():
            d, f = got[n]["pins"].get(p.name, (None, None))
            if d != p.direction:
                bad.append(f"{n} {p.name}: OpenSTA direction {d}, manifest {p.direction}")
            if p.direction == "output" and (f is None or truth(f, ins) != truth(p.function, ins)):
                bad.append(f"{n} {p.name}: OpenSTA function {f}, manifest {p.function}")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_it_beside_the_kit_without_warning(request, spec, kit, corner, tmp_path):
    ours = liberty(request, corner, COMBINATIONAL)
    libs = [ours, *kit_libs(spec, kit, corner)]
    for p in libs:
        assert p.is_file(), p
    rc, log = sta_read(tmp_path, libs, spec.corners[corner].liberty, COMBINATIONAL)
    assert sta_problems(log, rc) == [], log


@pytest.mark.parametrize("edit", ["level_shifter_type : XY", "dont_use : yes", "dont_use removed",
                                  "function negated"])
def test_opensta_check_fails(request, spec, kit, edit, tmp_path):
    """The OpenSTA check can fail: a level_shifter_type or a dont_use OpenSTA cannot read warns,
    a dont_use removed or a function changed is seen in what OpenSTA reports."""
    corner = CORNERS[0]
    text = liberty(request, corner, COMBINATIONAL).read_text()
    man = manifest.get(next(n for n in COMBINATIONAL if crossing_arcs(manifest.get(n))))
    where = cell_span(text, man.name)
    edited = {"level_shifter_type : XY": lambda: set_attr(text, where, "level_shifter_type", "XY"),
              "dont_use : yes": lambda: set_attr(text, where, "dont_use", "yes"),
              "dont_use removed": lambda: set_attr(text, where, "dont_use", None),
              "function negated": lambda: _negate(text, man, man.outputs[0].name)}[edit]()
    path = tmp_path / f"{spec.corners[corner].liberty}.lib"
    path.write_text(edited)
    rc, log = sta_read(tmp_path, [path, *kit_libs(spec, kit, corner)], spec.corners[corner].liberty,
                       COMBINATIONAL)
    assert sta_problems(log, rc), f"{edit} went unnoticed:\n{log}"


def yosys(script: str, cwd: Path) -> tuple[int, str]:
    r = subprocess.run(["yosys", "-p", script], cwd=cwd, capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout + r.stderr


def yosys_lib_problems(path: Path, tmp: Path) -> list[str]:
    """read_liberty -lib: no warning, every cell group imported, each combinational cell with the
    manifest's ports and directions."""
    rc, log = yosys(f"read_liberty -lib {path}; write_json -compat-int lib.json", tmp)
    bad = ([f"yosys exit {rc}"] if rc else []) + warnings(log)
    if rc:
        return bad + [log[-2000:]]
    groups = len(re.findall(r"^\s*cell \(", path.read_text(), re.M))
    if f"Imported {groups} cell types" not in log:
        bad.append(f"yosys did not import the {groups} cell groups")
    modules = json.loads((tmp / "lib.json").read_text())["modules"]
    for n in COMBINATIONAL:
        man = manifest.get(n)
        ports = {k: v["direction"] for k, v in modules.get(n, {}).get("ports", {}).items()}
        if ports != {p.name: p.direction for p in man.pins.values()}:
            bad.append(f"{n}: yosys ports {ports}")
    return bad


def only(text: str, names: list[str]) -> str:
    """The Liberty text with only the cell groups of `names` (yosys builds no statetable cell)."""
    for g in re.findall(r"^\s*cell \((\w+)\) \{", text, re.M):
        if g not in names:
            s, e = cell_span(text, g)
            text = text[:s] + text[e:].lstrip("\n")
    return text


def yosys_function_problems(text: str, tmp: Path) -> list[str]:
    """read_liberty (no -lib) builds each cell from its function: the manifest's truth table."""
    (tmp / "comb.lib").write_text(only(text, COMBINATIONAL))
    bad = []
    for n in COMBINATIONAL:
        man = manifest.get(n)
        ins = [p.name for p in man.inputs]
        for p in man.outputs:
            rc, log = yosys(f"read_liberty comb.lib; hierarchy -top {n}; "
                            f"eval -table {','.join(ins)} -show {p.name}", tmp)
            if rc or warnings(log):
                bad.append(f"{n}: yosys exit {rc}: {warnings(log)}")
                continue
            rows = re.findall(r"^\s*((?:1'[01]\s+)+)\|\s*1'([01])\s*$", log, re.M)
            table = {tuple(int(v) for v in re.findall(r"1'([01])", r)): int(o) for r, o in rows}
            got = tuple(table.get(row) for row in itertools.product((0, 1), repeat=len(ins)))
            if got != truth(p.function, ins):
                bad.append(f"{n} {p.name}: yosys builds {got}, manifest {p.function} is {truth(p.function, ins)}")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_it_without_warning(request, corner, tmp_path):
    path = liberty(request, corner, COMBINATIONAL)
    assert yosys_lib_problems(path, tmp_path) == []
    assert yosys_function_problems(path.read_text(), tmp_path) == []


def test_yosys_checks_fail(request, tmp_path):
    """The yosys checks can fail: a pin written twice stops read_liberty -lib; an output without
    its function stops read_liberty; a negated function builds another truth table."""
    text = liberty(request, CORNERS[0], COMBINATIONAL).read_text()
    man = manifest.get(COMBINATIONAL[-1])
    o, i = man.outputs[0].name, man.inputs[0].name
    s, e = cell_span(text, man.name)
    twice = tmp_path / "twice.lib"
    twice.write_text(text[:s] + text[s:e].replace(f"    pin ({o}) {{", f"    pin ({i}) {{", 1) + text[e:])
    assert yosys_lib_problems(twice, tmp_path)
    no_function = _pin("function")(text, man, o)
    assert any("exit" in b for b in yosys_function_problems(no_function, tmp_path))
    assert any("yosys builds" in b for b in yosys_function_problems(_negate(text, man, o), tmp_path))
