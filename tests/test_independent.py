"""Every Liberty entry type of every drawn combinational cell (kinds levelshifter and isolation: the
up-shifter, the down-shifter, the clamp-low isolation cell) against an independent simulation of
its Magic-extracted layout: our own decks (tests/independent/bench.py: one deck per arc and point,
PULSE input over the input's own supply, the other inputs held where the output's function lets
the arc through, .measure in the netlist), our own Liberty reader and our own comparison.  Nothing
from the characteriser, the view writer or the report is imported; what each cell is (pins,
domains, arcs, functions) is read from its manifest.

Per corner the bench runs every arc at every point of the characterisation grid (every input slew
with every load), so every entry of every table is re-simulated and nothing is interpolated; the
pin capacitances (the worst case over the grid and the pin's arcs) come from the same runs, the
leakages and the functions from DC decks at every input state.  The same comparison must catch:
each entry scaled by 2 and by 0.5 (each table whole, and each single entry at every grid point,
found at that entry), rise and fall swapped, the supplies swapped, every arc's unateness swapped,
the function inverted, a min taken for a max, and a value just outside its band (and pass one just
inside), at every grid point.

The views checked are the committed ones (views/*.lib).  A cell they do not hold yet (a cell drawn
since they were last written) is checked in views written now from a fresh characterisation of the
same extraction (the flow's characterise and write_views), so that no drawn cell goes unchecked."""
from __future__ import annotations

import copy
import re

import pytest

from ambiedgeio import manifest
from ambiedgeio.flow import Flow
from ambiedgeio.spec import Spec

from .independent import bench, check, liberty

SPEC = Spec()
CORNERS = list(SPEC.corners)
# every grid point (the spec's reference point is one of them)
POINTS = tuple((slew, load) for slew in SPEC.input_slews for load in SPEC.loads)
# every drawn combinational cell, by its manifest
COMBINATIONAL = [c.name for kind in ("levelshifter", "isolation") for c in manifest.select(stage="layout", kind=kind)]
PLANS = {name: bench.plan(manifest.get(name)) for name in COMBINATIONAL}


def _group(name: str):
    # one worker per cell: its extraction, simulations and (while needed) fresh views are made once
    return pytest.mark.xdist_group(f"independent-{name}")


def per_cell(argnames: str = "", values=lambda name, plan: [()], ids=lambda plan, v: "-".join(map(str, v))):
    """Parametrize a test over every combinational cell and, per cell, over `values(name, plan)`
    (tuples for `argnames`, named by `ids(plan, tuple)`), each case on its cell's worker."""
    params = [pytest.param(name, *v, id="-".join([name] + ([ids(plan, v)] if argnames else [])),
                           marks=_group(name))
              for name, plan in PLANS.items() for v in values(name, plan)]
    names = "cell" + (f",{argnames}" if argnames else "")
    return pytest.mark.parametrize(names, params, indirect=["cell"])


def test_every_combinational_cell_is_benched():
    """Every drawn cell is benched here or is sequential (benched by the sequential files): a new
    kind with a Liberty group of its own cannot slip past; and both combinational kinds are here."""
    assert {c.name for c in manifest.select(stage="layout") if c.kind != "sequential"} == set(COMBINATIONAL)
    assert {manifest.get(n).kind for n in COMBINATIONAL} == {"levelshifter", "isolation"}


# --- fixtures: the plan, the netlist, the simulations, the views --------------------------------
@pytest.fixture(scope="module")
def plan(cell) -> bench.Plan:
    return PLANS[cell.name]


@pytest.fixture(scope="module")
def dut(spec, extracted) -> bench.Dut:
    return bench.load_dut(extracted.netlist, extracted.subckt, spec.pre_layout)


@pytest.fixture(scope="module")
def simulated(cell, plan, spec, kit, dut, work):
    """corner -> check.SimCorner, simulated once per worker on first use."""
    cache: dict[str, check.SimCorner] = {}

    def get(corner: str) -> check.SimCorner:
        if corner not in cache:
            cache[corner] = check.simulate(kit, spec, corner, dut, POINTS,
                                           work / "independent" / cell.name / corner, plan)
        return cache[corner]
    return get


@pytest.fixture(scope="module")
def liberty_texts(cell, committed_liberty, characterised, spec, work) -> dict[str, str]:
    """corner -> Liberty text holding the cell: the committed view, or, while the committed views
    do not hold the cell, one written now from its fresh characterisation (into the worker's
    folder, the cell alone)."""
    committed = {cn: p.read_text() for cn, p in committed_liberty.items()}
    if all(liberty.holds(t, cell.name) for t in committed.values()):
        return committed
    characterised(cell.name)
    flow = Flow(spec, build=work, views=work / "independent" / cell.name / "fresh_views")
    paths = {p.name: p for p in flow.write_views([cell.name])}
    return {cn: paths[f"{c.liberty}.lib"].read_text() for cn, c in spec.corners.items()}


@pytest.fixture(scope="module")
def view(cell, liberty_texts):
    """corner -> a fresh copy of the cell's view (read once per corner)."""
    cache: dict[str, liberty.CellView] = {}

    def get(corner: str) -> liberty.CellView:
        if corner not in cache:
            cache[corner] = liberty.read_cell(liberty_texts[corner], cell.name)
        return copy.deepcopy(cache[corner])
    return get


def agreement(findings: list[check.Finding]) -> str:
    rows = []
    for f in findings:
        if isinstance(f.lib, str):
            rows.append(f"{f.entry:52s} {f.lib!s:>14s} {f.sim!s:>14s}  "
                        f"{'ok' if f.ok else 'MISMATCH'}")
        else:
            rows.append(f"{f.entry:52s} {f.lib:14.6g} {f.sim:14.6g} {100 * f.rel:+8.3f} %"
                        f" (band {100 * f.tol:g} %)  {'ok' if f.ok else 'MISMATCH'}")
    return "\n".join([f"{'entry':52s} {'Liberty':>14s} {'simulated':>14s}"] + rows) + "\n"


# --- the bench itself ---------------------------------------------------------------------------
@per_cell()
def test_bench_netlist(spec, plan, extracted, dut):
    """The bench simulates the extracted cell as extracted: same ports in the same order, every
    kit MOS call with the spec's pre_layout, only capacitor-held nodes grounded; the supplies its
    devices sit on are the schematic's (those the plan gives internal energy and leakage for)."""
    assert dut.ports == extracted.ports
    assert bench.device_supplies(extracted.netlist, extracted.subckt) == plan.powered
    x_lines = [l for l in dut.text.splitlines() if l.startswith("X")]
    mos = [l for l in x_lines if re.search(r"\ssg13_(lv|hv)_[np]mos\s", l)]
    assert len(mos) == dut.mos == len(x_lines) > 0
    assert all(l.split()[-1] == f"pre_layout={spec.pre_layout}" for l in mos)
    device_nodes = {n for l in x_lines for n in l.split()[1:5]}
    assert not set(dut.grounded) & (device_nodes | set(dut.ports))
    assert not any(n in dut.text.split() for n in dut.grounded)


def _values(deck: str, pattern: str) -> list[str]:
    return re.findall(pattern, deck, re.M | re.I)


@per_cell()
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_drives_each_pin_in_its_own_domain(cell, plan, kit, dut, corner):
    """Each arc's deck: the input ramps over its own domain's supply, every other input is held
    at the level (from the manifest's function) at which the output follows the arc's input, and
    the thresholds are 50 % of each pin's own supply (the output's 10/90 % of its own)."""
    cond = check.conditions(SPEC, corner)
    assert [a.key for a in plan.arcs] == [f"{a.source}->{a.sink}" for a in cell.arcs]
    for arc in plan.arcs:
        fn = cell.pins[arc.sink].function
        held = {p: bool(v) for p, v in arc.side}
        assert set(held) == {p.name for p in cell.inputs} - {arc.source}
        # held there, the output is the input (positive_unate) or its inverse (negative_unate), as
        # the manifest says: e.g. ISO low for A -> X and A high (at iovdd) for ISO -> X of X = A & !ISO
        sense = next(a.sense for a in cell.arcs if a.source == arc.source and a.sink == arc.sink)
        assert liberty.evaluate(fn, {**held, arc.source: True}) == (sense == "positive_unate")
        assert liberty.evaluate(fn, {**held, arc.source: False}) == (sense == "negative_unate")
        deck = bench.edge_deck(kit, cond, dut, 0.1, 0.01, plan, arc)
        vin = cond.volts(cell.pins[arc.source].domain)
        vout = cond.volts(cell.pins[arc.sink].domain)
        (pulse,) = _values(deck, rf"^Vin {bench.net(arc.source)} 0 PULSE\(0 (\S+) ")
        assert float(pulse) == pytest.approx(vin)
        for p, v in arc.side:
            (dc,) = _values(deck, rf"^Vside_{p} {bench.net(p)} 0 DC (\S+)$")
            assert float(dc) == pytest.approx(v * cond.volts(cell.pins[p].domain))
        ins = sorted({float(v) for v in _values(deck, rf"WHEN v\({bench.net(arc.source)}\)=(\S+)")})
        assert ins == pytest.approx([0.5 * vin])
        out = sorted({float(v) for v in _values(deck, rf"WHEN v\({bench.net(arc.sink)}\)=(\S+)")})
        assert out == pytest.approx(sorted(f * vout for f in (cond.slew_lo, cond.delay_frac, cond.slew_hi)))


@per_cell()
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_states(cell, plan, spec, simulated, corner):
    """At every input state the outputs sit at the rail the manifest's function names, and the
    cell draws static power from each supply its devices sit on, none from another."""
    s = simulated(corner).static
    th = spec.thresholds
    for state in plan.states():
        for o in plan.outputs:
            v = getattr(spec.corners[corner], cell.pins[o].domain)
            want = liberty.evaluate(cell.pins[o].function, plan.levels(state))
            level = s.levels[(state, o)]
            assert (level >= th["output_high_min_frac"] * v) if want else \
                (level <= th["output_low_max_frac"] * v), f"{o} = {level:.3g} V at {plan.when(state)}"
        for pg in check.SUPPLIES:
            assert s.power[(state, pg)] > 0 if pg in plan.powered else s.power[(state, pg)] == 0


# a supply no device sits on delivers round-off (1e-13 pJ and less seen): one aF switched by 1 V
# would be 1e-6 pJ
ROUND_OFF_PJ = 1e-9


@per_cell()
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_arcs_swing_with_their_sense(cell, plan, simulated, corner):
    """Every arc at every point moves its output rail to rail both ways, with the manifest's
    unateness (the enable arc of the isolation cell falls on its input's rise), and draws no
    energy from a supply no device sits on (which the Liberty leaves out)."""
    sim = simulated(corner)
    for a in cell.arcs:
        for e in sim.arcs[a.key]:
            assert e.sense == a.sense, f"{a.key} at {e.slew:g} ns / {e.load:g} pF: {e.sense}"
            # a delay may be negative (an input from iovdd meets a 1.2 V threshold before its own
            # 50 %), never earlier than the input's ramp starts; a transition is positive
            assert all(-e.slew < e.values[k] < bench.WINDOW_NS / 2 for k in ("cell_rise", "cell_fall"))
            assert all(0 < e.values[k] < bench.WINDOW_NS / 2 for k in ("rise_transition", "fall_transition"))
            for pg in set(check.SUPPLIES) - set(plan.powered):
                assert all(abs(e.values[f"{x}_power@{pg}"]) < ROUND_OFF_PJ for x in ("rise", "fall"))


# --- the views against the bench ----------------------------------------------------------------
@per_cell()
@pytest.mark.parametrize("corner", CORNERS)
def test_views_match_independent_bench(cell, plan, view, simulated, work, corner):
    findings = check.compare(view(corner), simulated(corner))
    report = work / "independent" / cell.name / corner / "agreement.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(agreement(findings))
    assert {f.kind for f in findings} == check.entry_types(plan), "an entry type went unchecked"
    bad = [f for f in findings if not f.ok]
    assert not bad, f"{cell.name} {corner}: Liberty disagrees with the independent bench:\n" + \
        "\n".join(map(str, bad))


@per_cell()
@pytest.mark.parametrize("corner", CORNERS)
def test_bench_covers_every_grid_point(cell, plan, view, simulated, corner):
    """Every entry of every table the view holds was compared: the tables are those of the
    manifest's arcs, and the bench's points are the whole grid of each, read from the Liberty's
    own index (a grid grown without the bench fails); every input state's leakage on each supply
    was compared with one group of the view."""
    v = view(corner)
    findings = check.compare(v, simulated(corner))
    assert set(v.tables) == {(a.key, n) for a in plan.arcs for n in check.table_names(plan, a)}
    for (arc, name), t in v.tables.items():
        grid = {(x1, x2) for x1 in t.index_1 for x2 in t.index_2}
        seen = [f.point for f in findings if f.key == (arc, name)]
        assert sorted(seen) == sorted(grid), f"{arc} {name}: compared at {sorted(seen)}, grid {sorted(grid)}"
    leak = [f for f in findings if f.kind == "leakage_power" and not isinstance(f.lib, str)]
    assert len(leak) == len(plan.states()) * len(plan.powered) == len(v.leakage)
    assert sorted(f.key for f in leak) == sorted(v.leakage)


# --- corruptions the same comparison must catch -------------------------------------------------
def caught(v: liberty.CellView, sim: check.SimCorner, clean: liberty.CellView, touched=()) -> list[check.Finding]:
    """The corrupted view's mismatches: at the entries the corruption touched (keys, or (key,
    grid point) for one entry of a table), and elsewhere those the uncorrupted view does not
    have already (those are test_views_match_independent_bench's to report: a corruption case
    asks what the comparison sees of the corruption).  With views that agree, this is every
    mismatch."""
    before = {(f.kind, f.entry) for f in check.mismatches(clean, sim)}
    return [f for f in check.mismatches(v, sim)
            if f.key in touched or (f.key, f.point) in touched or (f.kind, f.entry) not in before]


def _leak_name(v: liberty.CellView, plan: bench.Plan, state, pg: str) -> str:
    """The view's leakage group of one input state and supply (read by its when)."""
    (name,) = [n for n, (w, p) in v.leakage.items() if p == pg and check.states_of(w, plan) == [state]]
    return name


def _entry(v: liberty.CellView, plan: bench.Plan, entry: tuple) -> tuple[dict, object]:
    """Where an entry of the view lives: ('table', arc, name), ('scalar', name) or
    ('leakage', state, pg) -> (the dict, its key)."""
    if entry[0] == "table":
        return v.tables, (entry[1], entry[2])
    if entry[0] == "leakage":
        return v.scalars, _leak_name(v, plan, entry[1], entry[2])
    return v.scalars, entry[1]


def _scale(entry: tuple, k: float):
    def corrupt(v: liberty.CellView, plan: bench.Plan) -> None:
        d, key = _entry(v, plan, entry)
        if isinstance(d[key], liberty.Table):
            d[key].values = [[x * k for x in row] for row in d[key].values]
        else:
            d[key] *= k
    return corrupt


def _swap(*pairs: tuple[tuple, tuple]):
    def corrupt(v: liberty.CellView, plan: bench.Plan) -> None:
        for a, b in pairs:
            (da, ka), (db, kb) = _entry(v, plan, a), _entry(v, plan, b)
            da[ka], db[kb] = db[kb], da[ka]
    return corrupt


def entries(plan: bench.Plan) -> list[tuple]:
    """Every numeric entry of a cell's view, as _entry names it."""
    out = [("table", a.key, n) for a in plan.arcs for n in check.table_names(plan, a)]
    out += [("scalar", f"{p}.{k}") for p in plan.inputs for k in check.CAPS]
    out += [("leakage", s, pg) for s in plan.states() for pg in plan.powered]
    return out + [("scalar", "cell_leakage_power")]


def entry_id(plan: bench.Plan, e: tuple) -> str:
    if e[0] == "table":
        return f"{e[1]}:{e[2]}"
    if e[0] == "leakage":
        return f"leakage[{plan.when(e[1]).replace(' ', '')}]@{e[2]}"
    return e[1]


def _cases(plan: bench.Plan) -> list[tuple]:
    """(id, corrupt(view, plan), entries that must be reported)"""
    out = []
    for e in entries(plan):
        for k in (2.0, 0.5):
            out.append((f"{entry_id(plan, e)}*{k:g}", _scale(e, k), [e]))
    for a in plan.arcs:
        pairs = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")]
        pairs += [(f"rise_power@{pg}", f"fall_power@{pg}") for pg in plan.supplies(a)]
        for x, y in pairs:
            ex, ey = ("table", a.key, x), ("table", a.key, y)
            out.append((f"swap-{a.key}:{x}-{y}", _swap((ex, ey)), [ex, ey]))
        if len(plan.supplies(a)) == 2:       # internal energy booked on the wrong supply
            moved = [("table", a.key, f"{e}_power@{pg}") for e in ("rise", "fall") for pg in check.SUPPLIES]
            out.append((f"swap-{a.key}:internal_power-vdd-iovdd",
                        _swap((moved[0], moved[1]), (moved[2], moved[3])), moved))
    for s in plan.states() if len(plan.powered) == 2 else []:
        pair = (("leakage", s, "vdd"), ("leakage", s, "iovdd"))
        out.append((f"swap-leakage[{plan.when(s).replace(' ', '')}]-vdd-iovdd", _swap(pair), list(pair)))
    return out


def _reported(plan: bench.Plan, v: liberty.CellView, entry: tuple) -> str:
    """The finding kind an entry's mismatch is reported under."""
    if entry[0] == "table":
        return entry[2]
    return check.entry_type(_entry(v, plan, entry)[1])


@per_cell("corner,case", lambda name, plan: [(cn, c) for cn in CORNERS for c in _cases(plan)],
          ids=lambda plan, v: f"{v[0]}-{v[1][0]}")
def test_corrupted_view_is_caught(cell, plan, view, simulated, corner, case):
    """Each corruption is reported at exactly the entry types it touched."""
    _, corrupt, touched = case
    v = view(corner)
    must = {_reported(plan, v, e) for e in touched}
    keys = [_entry(v, plan, e)[1] for e in touched]
    corrupt(v, plan)
    found = {f.kind for f in caught(v, simulated(corner), view(corner), keys)}
    assert found == must, f"expected a mismatch in exactly {must}, got {found or 'none'}"


def _move_at(arc: str, name: str, point: tuple[float, float], k: float):
    """Scale a single table entry, at `point`."""
    def corrupt(v: liberty.CellView) -> None:
        t = v.tables[(arc, name)]
        t.values[t.index_1.index(point[0])][t.index_2.index(point[1])] *= k
    return corrupt


@per_cell("corner,table,k", lambda name, plan: [(cn, (a.key, n), k) for cn in CORNERS for a in plan.arcs
                                                 for n in check.table_names(plan, a) for k in (2.0, 0.5)],
          ids=lambda plan, v: f"{v[0]}-{v[1][0]}:{v[1][1]}*{v[2]:g}")
def test_single_entry_scaled_is_caught_at_every_point(cell, plan, view, simulated, corner, table, k):
    """One entry x2 (x0.5), at each grid point in turn, is reported at that entry and nowhere
    else: no entry of any table rests on the characteriser's own staleness check."""
    sim = simulated(corner)
    for point in POINTS:
        v = view(corner)
        _move_at(*table, point, k)(v)
        found = [(f.kind, f.key, f.point) for f in caught(v, sim, view(corner), [(table, point)])]
        assert found == [(table[1], table, point)], f"{table} x{k:g} at {point}: reported {found or 'nothing'}"


def _span(text: str, kind: str, args: str | None, a: int = 0, b: int | None = None) -> list[tuple[int, int]]:
    """Where each `kind (args) { ... }` group lies within text[a:b] (braces counted)."""
    b = len(text) if b is None else b
    pat = rf"\b{kind}\s*\(\s*" + (rf"\"?{re.escape(args)}\"?" if args is not None else r"[^)]*") + r"\s*\)\s*\{"
    out = []
    for m in re.finditer(pat, text[a:b]):
        depth, i = 1, a + m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((a + m.start(), i))
    return out


def _sub_in(text: str, span: tuple[int, int], pattern: str, repl) -> str:
    a, b = span
    out, n = re.subn(pattern, repl, text[a:b], count=1)
    assert n == 1, f"corruption pattern {pattern!r} not found"
    return text[:a] + out + text[b:]


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    (span,) = _span(text, "cell", cell)
    return span


def _arc_span(text: str, cell: str, arc: bench.Arc) -> tuple[int, int]:
    (pin,) = _span(text, "pin", arc.sink, *_cell_span(text, cell))
    found = [s for s in _span(text, "timing", None, *pin)
             if re.search(rf"related_pin\s*:\s*\"?{re.escape(arc.source)}\"?\s*;", text[s[0]:s[1]])]
    assert len(found) == 1, f"{len(found)} timing groups {arc.key}"
    return found[0]


FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def _flip_sense(arc: bench.Arc):
    def edit(text: str, cell: str) -> str:
        return _sub_in(text, _arc_span(text, cell, arc), r"timing_sense\s*:\s*(\w+)",
                       lambda m: f"timing_sense : {FLIP.get(m.group(1), 'positive_unate')}")
    return edit


def _invert_function(out: str):
    def edit(text: str, cell: str) -> str:
        (pin,) = _span(text, "pin", out, *_cell_span(text, cell))
        return _sub_in(text, pin, r'function\s*:\s*"([^"]*)"', lambda m: f'function : "!({m.group(1)})"')
    return edit


def _widen_first_when(text: str, cell: str) -> str:
    # the first leakage group's when made to hold at every state: it names no one state any more
    first = _span(text, "leakage_power", None, *_cell_span(text, cell))[0]
    return _sub_in(text, first, r'when\s*:\s*"([^"]*)"', lambda m: f'when : "({m.group(1)}) | !({m.group(1)})"')


def _library(pattern: str, repl: str):
    def edit(text: str, cell: str) -> str:
        # a library attribute: the one match in the whole text
        out, n = re.subn(pattern, repl, text)
        assert n == 1, f"corruption pattern {pattern!r} matched {n} times"
        return out
    return edit


def _text_cases(plan: bench.Plan) -> list[tuple]:
    """(id, edit(text, cell), entry types that must be reported)"""
    out = [(f"sense-{a.key}-swapped", _flip_sense(a), {"timing_sense"}) for a in plan.arcs]
    out += [(f"function-{o}-inverted", _invert_function(o), {"function"}) for o in plan.outputs]
    out += [("leakage-when-every-state", _widen_first_when, {"leakage_power"}),
            ("time_unit-ps", _library(r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"'), {"time_unit"}),
            ("slew_lower-20pct", _library(r"slew_lower_threshold_pct_rise\s*:\s*10\b",
                                          "slew_lower_threshold_pct_rise : 20"), {"slew_lower_threshold_pct_rise"}),
            ("output_threshold-40pct", _library(r"output_threshold_pct_fall\s*:\s*50\b",
                                                "output_threshold_pct_fall : 40"), {"output_threshold_pct_fall"})]
    return out


@per_cell("corner,case", lambda name, plan: [(cn, c) for cn in CORNERS for c in _text_cases(plan)],
          ids=lambda plan, v: f"{v[0]}-{v[1][0]}")
def test_edited_text_is_caught(cell, liberty_texts, view, simulated, corner, case):
    """Edits of the Liberty text, read back by our reader: every arc's unateness swapped (the
    isolation cell's negative_unate ISO -> X made positive_unate), each function inverted, a
    leakage condition that names no single state, units and thresholds."""
    _, edit, kinds = case
    text = edit(liberty_texts[corner], cell.name)
    found = {f.kind for f in caught(liberty.read_cell(text, cell.name), simulated(corner), view(corner))}
    assert found == kinds, f"expected a mismatch in exactly {kinds}, got {found or 'none'}"


@per_cell()
@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_leakage_is_caught(cell, plan, view, simulated, corner):
    v = view(corner)
    sums = {s: sum(v.scalars[_leak_name(v, plan, s, pg)] for pg in plan.powered) for s in plan.states()}
    lo, hi = min(sums.values()), max(sums.values())
    # the case means something only if the states differ by more than the band
    assert (hi - lo) / hi > check.TOLERANCE["cell_leakage_power"]
    v.scalars["cell_leakage_power"] = lo
    found = {f.kind for f in caught(v, simulated(corner), view(corner), ["cell_leakage_power"])}
    assert found == {"cell_leakage_power"}


# A pin capacitance is the worst case over the grid (and the pin's arcs).  Taken as the best case
# instead, each of capacitance, rise_ and fall_capacitance drops by the input charge's spread over
# the grid (8-37 % on these cells, asserted per case).  (Rise and fall alone are too close on the
# down-shifter, 0.04-0.7 %, inside the 1 % band, for a min of the two edges to show.)
@per_cell("corner,pin,attr", lambda name, plan: [(cn, p, a) for cn in CORNERS for p in plan.inputs
                                                 for a in check.CAPS])
def test_min_for_max_capacitance_is_caught(cell, plan, view, simulated, corner, pin, attr):
    sim = simulated(corner)
    edges = [e for a in plan.arcs if a.source == pin for e in sim.arcs[a.key]]
    pols = ["rise_capacitance", "fall_capacitance"] if attr == "capacitance" else [attr]
    worst = max(e.values[p] for e in edges for p in pols)
    best = min(e.values[p] for e in edges for p in pols)
    assert (worst - best) / worst > 2 * check.TOLERANCE[attr]
    v = view(corner)
    v.scalars[f"{pin}.{attr}"] *= best / worst          # what a writer taking the min would write
    found = [(f.kind, f.key) for f in caught(v, sim, view(corner), [f"{pin}.{attr}"])]
    assert found == [(attr, f"{pin}.{attr}")]


# --- the edge of each band ----------------------------------------------------------------------
@per_cell("corner,entry,side,reach",
          lambda name, plan: [(cn, e, s, r) for cn in CORNERS for e in entries(plan) for s in (+1, -1)
                              for r in (0.5, 1.5)],
          ids=lambda plan, v: f"{v[0]}-{entry_id(plan, v[1])}{'+' if v[2] > 0 else '-'}{v[3]:g}tol")
def test_band_edge(cell, plan, view, simulated, corner, entry, side, reach):
    """A value moved by 1.5 x its band from the simulated one must fail, one moved by 0.5 x its
    band must pass: a table's entry at every grid point in turn, or a scalar."""
    sim = simulated(corner)
    for point in POINTS if entry[0] == "table" else [None]:
        v = view(corner)
        d, key = _entry(v, plan, entry)
        f = next(f for f in check.compare(v, sim) if f.key == key and f.point == point
                 and not isinstance(f.lib, str))
        # from the simulated value, so that the case does not lean on today's small deviation
        value = f.sim + side * reach * f.tol * abs(f.sim)
        if point is None:
            d[key] = value
        else:
            t = d[key]
            t.values[t.index_1.index(point[0])][t.index_2.index(point[1])] = value
        found = [(g.kind, g.key, g.point) for g in caught(v, sim, view(corner), [(key, point) if point else key])]
        assert found == ([(f.kind, key, point)] if reach > 1 else []), \
            f"{entry} at {point} moved {side * reach:+g} x its band: reported {found or 'nothing'}"
