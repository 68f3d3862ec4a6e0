"""OpenSTA times a chain of two of our dual-edge flip-flops (first Q to second D) at every spec
corner, our Liberty read beside the kit's libraries of that corner, under the SDC we emit from
spec.yaml `sta:`.  It must read with no warning, find the setup paths from each edge to the other
and the hold paths to the same edge, at the SDC's clock transition and load, and report
clock-to-Q, the D slew and the setup and hold times that the independent bench gives
(tests/independent/sta_check.py: its own simulations of the cell's extraction, not our Liberty,
whose round trip a view with its edges swapped would pass).

Failing cases: a copy of the Liberty without the falling checks (OpenSTA then drops those paths
without a word); a copy with the rising and falling edges' arcs swapped (every path's clock-to-Q
is the other edge's); for each edge pair, a copy whose check at that pair's capture edge is moved
just past the bench's band (that one path named); and each of the eight paths in turn with its
clock-to-Q, D slew or check time put just past the bench's band, above and below, the others as
timed (that path and that term named; just inside, nothing)."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.spec import Spec
from ambiedgeio.views import sdc

from .conftest import VIEWS
from .independent import detse_bench
from .independent import detse_liberty as dl
from .independent import seq_liberty as sq
from .independent import sta_check as sc
from .independent.liberty import read_seq_cell

# The library's dual-edge sequential cells, by manifest; their Liberty is the flow's, in views/.
DUAL = [c.name for c in manifest.select(kind="sequential") if c.edges == "dual"]
CORNERS = list(Spec().corners)

OTHER = sc.OTHER
ARROW = {"^": "rise", "v": "fall"}
DIGITS = 6                                  # the report's digits: below the Liberty's 5 figures


@pytest.fixture(scope="module")
def sta_spec(spec) -> sdc.Sta:
    return sdc.read(spec)


def roles(cell) -> tuple[str, str, str]:
    """(data, clock, output) pin names, by their roles in the manifest."""
    one = lambda role: [p.name for p in cell.pins.values() if p.role == role]  # noqa: E731
    d, c, q = one("data"), one("clock"), one("output")
    assert len(d) == len(c) == len(q) == 1, cell.pins
    return d[0], c[0], q[0]


def chain(cell, clock_port: str) -> str:
    d, c, q = roles(cell)
    return f"""module chain ({clock_port}, d, q);
  input {clock_port}, d;
  output q;
  wire q1;
  {cell.name} u1 (.{c}({clock_port}), .{d}(d), .{q}(q1));
  {cell.name} u2 (.{c}({clock_port}), .{d}(q1), .{q}(q));
endmodule
"""


def run_sta(folder: Path, libs: list[Path], cell, sta: sdc.Sta) -> str:
    """One OpenSTA run: the eight flop-to-flop queries (check x launch edge x data edge)."""
    folder.mkdir(parents=True, exist_ok=True)
    d, c, q = roles(cell)
    (folder / "chain.v").write_text(chain(cell, sta.clock_port))
    sdc.write(folder / "chain.sdc", sta)
    tcl = [f"read_liberty {p}" for p in libs] + [
        "read_verilog chain.v", "link_design chain", "read_sdc chain.sdc",
        # the net between the flops carries the SDC's load, pin load included, as an output port
        # does: the first flop's clock-to-Q is then a table entry too
        f"set_load -subtract_pin_load {sta.load} [get_nets q1]"]
    for (check, launch) in sc.CAPTURE:
        for q_edge in OTHER:
            tcl += [f'puts "QUERY {check} {launch} {q_edge}"',
                    f"report_checks -path_delay {'max' if check == 'setup' else 'min'} "
                    f"-{launch}_from [get_pins u1/{c}] -{q_edge}_through [get_pins u1/{q}] "
                    f"-to [get_pins u2/{d}] -fields {{slew cap}} -digits {DIGITS}"]
    tcl.append("exit")
    (folder / "run.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout + proc.stderr


@dataclass(frozen=True)
class Reported:
    """One reported flop-to-flop path."""
    query: tuple[str, str, str]    # (check, launch edge, data edge asked for)
    launch: str                    # clock edge at u1
    capture: str                   # clock edge at u2
    clk_slew: float                # at u1's clock pin
    q_edge: str
    q_cap: float
    clk_to_q: float
    d_slew: float                  # at u2's data pin
    check: float                   # setup or hold time, as the Liberty gives it
    line: str                      # the u1 clock-to-Q line, as printed


NUM = r"(-?[0-9.]+)"


def parse_report(out: str, cell, sta: sdc.Sta) -> dict[tuple, Reported | None]:
    d, c, q = roles(cell)
    found = {}
    for block in re.split(r"^QUERY ", out, flags=re.M)[1:]:
        head, body = block.split("\n", 1)
        key = tuple(head.split())
        if "No paths found" in body or "Startpoint" not in body:
            found[key] = None
            continue
        edges = re.findall(rf"clock {sta.clock_name} \((rise|fall) edge\)", body)
        clk = re.search(rf"^\s+{NUM}\s+{NUM}\s+{NUM}\s+[v^] u1/{c} ", body, re.M)
        qline = re.search(rf"^\s+{NUM}\s+{NUM}\s+{NUM}\s+{NUM}\s+([v^]) u1/{q} .*$", body, re.M)
        dline = re.search(rf"^\s+{NUM}\s+{NUM}\s+{NUM}\s+[v^] u2/{d} ", body, re.M)
        lib = re.search(rf"^\s+{NUM}\s+{NUM}\s+library (setup|hold) time", body, re.M)
        assert len(edges) >= 2 and clk and qline and dline and lib, body
        # OpenSTA prints the setup time subtracted from the required time, the hold time added
        check = -float(lib.group(1)) if lib.group(3) == "setup" else float(lib.group(1))
        found[key] = Reported(key, edges[0], edges[-1], float(clk.group(1)), ARROW[qline.group(5)],
                           float(qline.group(1)), float(qline.group(3)), float(dline.group(1)),
                           check, qline.group(0).strip())
    return found


# --- the bench side: tests/independent/sta_check.py ------------------------------------------------
def _source(c) -> str:
    return "pex" if c.stage == "layout" else "sch"


@pytest.fixture(scope="module")
def chain_sim(spec, kit, work, sta_spec, request):
    """(cell, corner) -> the independent bench's runs that the chain's paths read (sta_check.Sim),
    on the netlist its manifest's stage says, planned from the committed view.  The bench is the
    one the Liberty's own independent check uses on this worker (its xdist_group): the points are
    run once for both."""
    memo = {}

    def get(c, corner):
        if (c.name, corner) not in memo:
            if c.stage == "layout":
                ext = request.getfixturevalue("built")(c.name)[1]
                netlist, subckt = ext.netlist, ext.subckt
            else:
                netlist, subckt = c.schematic, c.name
            dut = detse_bench.read_subckt(netlist, subckt, spec.pre_layout)
            b = dl.shared_bench(kit, dl.setup_from_spec(spec, corner, c.edges), dut,
                                work / "independent_liberty_sequential" / c.name / corner / "points")
            view = read_seq_cell((VIEWS / f"{spec.corners[corner].liberty}.lib").read_text(), c.name)
            sdc_point = sc.Sdc(sta_spec.clock_transition, sta_spec.load, sta_spec.derate_early, sta_spec.derate_late)
            memo[(c.name, corner)] = sc.simulate(b, sq.plan(view, c.edges, spec), sdc_point)
        return memo[(c.name, corner)]
    return get


def as_bench(paths: dict[tuple, Reported | None]) -> dict[tuple, sc.Reported | None]:
    """The parsed report in the bench check's terms."""
    return {k: None if p is None else sc.Reported(k[0], p.launch, p.capture, p.q_edge, p.clk_to_q, p.d_slew, p.check)
            for k, p in paths.items()}


def chain_failures(out: str, cell, sta: sdc.Sta, sim: sc.Sim) -> list[str]:
    """Everything wrong with one corner's run; empty when the chain is timed as the independent
    bench says, at the SDC's clock transition and load, with nothing said."""
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    tol = 10 ** -DIGITS
    paths = parse_report(out, cell, sta)
    for key, p in paths.items():
        if p is not None and (p.clk_slew != pytest.approx(sta.clock_transition, abs=tol)
                              or p.q_cap != pytest.approx(sta.load, abs=tol)):
            bad.append(f"{sc.path_name(*key)}: clock slew {p.clk_slew}, Q load {p.q_cap}, not the SDC's")
    return bad + sc.findings(as_bench(paths), sim)


def _timing_groups(text: str) -> list[tuple[int, int]]:
    """(start, end) of every timing group of a Liberty text."""
    out, pos = [], 0
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", text):
        if m.start() < pos:
            continue
        depth, k = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
        out.append((m.start(), k))
        pos = k
    return out


def without_falling_checks(text: str) -> str:
    """The Liberty with every setup_falling and hold_falling timing group cut out."""
    out, pos = [], 0
    for a, b in _timing_groups(text):
        if re.search(r"timing_type\s*:\s*(setup|hold)_falling\s*;", text[a:b]):
            out.append(text[pos:a])
            pos = b
    return "".join(out) + text[pos:]


SWAPPED = {"rising_edge": "falling_edge", "falling_edge": "rising_edge", "setup_rising": "setup_falling",
           "setup_falling": "setup_rising", "hold_rising": "hold_falling", "hold_falling": "hold_rising"}


def edges_swapped(text: str) -> str:
    """The Liberty with every arc of a clock edge given to the other edge: clock-to-Q, setup and
    hold (a view that times the cell's edges the wrong way round)."""
    return re.sub(r"(timing_type\s*:\s*)(\w+)", lambda m: m.group(1) + SWAPPED.get(m.group(2), m.group(2)), text)


def table_moved(text: str, cell: str, pin: str, timing_type: str, table: str, by: float) -> str:
    """The Liberty with every value of one table of one pin's timing group moved by `by` ns."""
    cell_at = re.search(rf"cell\s*\(\s*{cell}\s*\)", text).end()
    at = re.search(rf"pin\s*\(\s*{pin}\s*\)\s*\{{", text[cell_at:]).end() + cell_at
    for a, b in _timing_groups(text):
        if a > at and re.search(rf"timing_type\s*:\s*{timing_type}\s*;", text[a:b]):
            g = text[a:b]
            t = re.search(rf"{table}\s*\([^)]*\)\s*\{{\s*values\s*\((.*?)\);", g, re.S)
            vals = re.sub(r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?", lambda m: f"{float(m.group(0)) + by:.6f}", t.group(1))
            return text[:a] + g[:t.start(1)] + vals + g[t.end(1):] + text[b:]
    raise AssertionError(f"no {timing_type} {table} on pin {pin}")


# one param per (cell, corner), in the xdist_group of the Liberty's independent check of the same
# cell, netlist and corner (test_independent_liberty_sequential.py), whose bench runs it shares
def over_corners(corners: list[str]):
    return pytest.mark.parametrize("cell,corner", [
        pytest.param(name, cn, id=f"{name}-{cn}",
                     marks=pytest.mark.xdist_group(f"detse-{name}-{_source(manifest.get(name))}_{cn}"))
        for name in DUAL for cn in corners], indirect=["cell"])


def timed(tmp_path, libs: list[Path], cell, sta_spec, folder: str = "run") -> tuple[str, dict]:
    out = run_sta(tmp_path / folder, libs, cell, sta_spec)
    return out, parse_report(out, cell, sta_spec)


@over_corners(CORNERS)
def test_chain_is_timed_on_both_edges_as_the_bench_says(cell, corner, tmp_path, spec, kit, sta_spec, chain_sim):
    pair = sdc.corner_pairs(spec, kit, VIEWS)[corner]
    for p in pair.liberty:
        assert p.is_file(), p
    out, paths = timed(tmp_path, list(pair.liberty), cell, sta_spec)
    assert chain_failures(out, cell, sta_spec, chain_sim(cell, corner)) == [], out
    assert len(paths) == 8
    # the cell is asymmetric (one local clock inverter): the edges are told apart somewhere
    setups = {k[1:]: p.check for k, p in paths.items() if k[0] == "setup"}
    assert len(set(round(v, 4) for v in setups.values())) > 1, setups


@over_corners(["tt"])
def test_derates_reach_the_report(cell, corner, tmp_path, spec, kit, sta_spec, chain_sim):
    """The SDC's derates are read: moved off 1, clock-to-Q moves by them and checks do not."""
    pair = sdc.corner_pairs(spec, kit, VIEWS)[corner]
    moved = replace(sta_spec, derate_early=0.9, derate_late=1.1)
    sim = chain_sim(cell, corner)
    out, a = timed(tmp_path, list(pair.liberty), cell, moved, "derated")
    derated = replace(sim, sdc=replace(sim.sdc, derate_early=moved.derate_early, derate_late=moved.derate_late))
    assert chain_failures(out, cell, moved, derated) == [], out
    plain, b = timed(tmp_path, list(pair.liberty), cell, sta_spec, "plain")
    for k in a:
        factor = moved.derate_late if k[0] == "setup" else moved.derate_early
        assert a[k].clk_to_q == pytest.approx(factor * b[k].clk_to_q, abs=2e-6)
        assert a[k].check == b[k].check


@over_corners(["tt"])
def test_without_the_falling_checks_the_chain_fails(cell, corner, tmp_path, spec, kit, sta_spec, chain_sim):
    pair = sdc.corner_pairs(spec, kit, VIEWS)[corner]
    text = pair.liberty[0].read_text()
    cut = without_falling_checks(text)
    assert cut.count("setup_falling") == cut.count("hold_falling") == 0
    assert text.count("setup_rising") == cut.count("setup_rising") >= 1
    ours = tmp_path / pair.liberty[0].name
    ours.write_text(cut)
    out, _ = timed(tmp_path, [ours, *pair.liberty[1:]], cell, sta_spec)
    bad = chain_failures(out, cell, sta_spec, chain_sim(cell, corner))
    assert not any(re.search(r"warning|error", ln, re.I) for ln in out.splitlines()), out  # silently
    # what goes: the setup from the rising edge to the falling one (now checked against the next
    # rising edge, a period later) and the hold at the falling edge (now against the rising one)
    assert bad == [f"setup rise->fall (Q {e}): reported rise->rise (Q {e})" for e in OTHER] + \
                  [f"hold fall->fall (Q {e}): reported fall->rise (Q {e})" for e in OTHER], bad


@over_corners(CORNERS)
def test_clock_edges_swapped_fail(cell, corner, tmp_path, spec, kit, sta_spec, chain_sim):
    """A view whose rising-edge arcs (clock-to-Q, setup, hold) are the falling edge's and the
    reverse reads as well as the right one and times the same eight paths; held to the bench,
    the clock-to-Q of every path is the other edge's and fails."""
    pair = sdc.corner_pairs(spec, kit, VIEWS)[corner]
    swapped = tmp_path / pair.liberty[0].name
    swapped.write_text(edges_swapped(pair.liberty[0].read_text()))
    out, paths = timed(tmp_path, [swapped, *pair.liberty[1:]], cell, sta_spec)
    assert not any(re.search(r"warning|error", ln, re.I) for ln in out.splitlines()), out
    assert all(p is not None for p in paths.values()) and len(paths) == 8
    bad = chain_failures(out, cell, sta_spec, chain_sim(cell, corner))
    named = {b.split(": ")[0] for b in bad if ": clock-to-Q " in b}
    assert named == {sc.path_name(*k) for k in paths}, bad


# --- one path among eight, each term of its verdict just past its band --------------------------------
BAND_STEP = 1e-4                # ns (0.1 ps): just past, or just inside, a band


def _moved(p: sc.Reported, sim: sc.Sim, term: str, side: str, direction: int) -> sc.Reported:
    """The path with one reported number put just past (or just inside) its band, above it
    (direction +1) or below it (-1)."""
    reach = BAND_STEP if side == "just past" else -BAND_STEP
    if term == "clock-to-Q":
        derate = sim.sdc.derate_late if p.check == "setup" else sim.sdc.derate_early
        below, above = sq.TOLERANCE["t_cq"]
        want = derate * sc.clock_to_q(sim, p.launch, p.q_edge)
        return replace(p, clk_to_q=want + direction * ((above if direction > 0 else below) + reach))
    if term == "D slew":
        slews = [sc.q_slew(sim, e, p.q_edge) for e in sc.EDGE.values()]
        want = max(slews) if p.check == "setup" else min(slews)
        return replace(p, d_slew=want * (1 + direction * sq.TOLERANCE["transition"]) + direction * reach)
    t, band, _ = sc.check_time(sim, p.check, p.capture, p.q_edge, p.d_slew)
    return replace(p, check_time=t + direction * (band + reach))


TERMS = {"clock-to-Q": ": clock-to-Q ", "D slew": ": D slew ", "check": None}


@over_corners(CORNERS)
@pytest.mark.parametrize("side", ["just past", "just inside"])
@pytest.mark.parametrize("term", list(TERMS))
def test_one_path_just_past_its_band(cell, corner, tmp_path, spec, kit, sta_spec, chain_sim, term, side):
    """Each of the eight paths (every edge pair: setup rise->fall and fall->rise, hold rise->rise
    and fall->fall, with Q rising and falling) in turn, one reported number (its clock-to-Q, its
    D slew, its setup or hold time) put just past the bench's band above and below it while the
    seven other paths are as timed: the check names that path and that term alone.  Just inside
    the band, nothing is named."""
    pair = sdc.corner_pairs(spec, kit, VIEWS)[corner]
    sim = chain_sim(cell, corner)
    _, paths = timed(tmp_path, list(pair.liberty), cell, sta_spec)
    timed_as = as_bench(paths)
    assert sc.findings(timed_as, sim) == []
    for key, p in timed_as.items():
        for direction in (1, -1):
            got = sc.findings({**timed_as, key: _moved(p, sim, term, side, direction)}, sim)
            if side == "just inside":
                assert got == [], (key, direction, got)
                continue
            says = TERMS[term] or f": {p.check} "
            assert len(got) == 1 and got[0].startswith(sc.path_name(*key) + says), (key, direction, got)


# (check, capture edge) -> the Liberty's timing group of that check at that edge
CHECK_GROUP = {(c, e): f"{c}_{'rising' if e == 'rise' else 'falling'}" for c in ("setup", "hold") for e in OTHER}


@over_corners(["tt"])
@pytest.mark.parametrize("check,launch", list(sc.CAPTURE), ids=[sc.path_name(c, e, "-").split(" (")[0]
                                                                 for c, e in sc.CAPTURE])
def test_one_edge_pair_mistimed_in_the_view_fails(cell, corner, tmp_path, spec, kit, sta_spec, chain_sim,
                                                   check, launch):
    """Each edge pair in turn: a copy of the view whose check at the pair's capture edge, for D
    rising, is moved just past the bench's band (every entry of the table by as much): OpenSTA
    times that one path (Q rising) just past it, and the check names that path alone."""
    pair = sdc.corner_pairs(spec, kit, VIEWS)[corner]
    sim = chain_sim(cell, corner)
    _, paths = timed(tmp_path, list(pair.liberty), cell, sta_spec)
    key = (check, launch, "rise")
    p = as_bench(paths)[key]
    t, band, _ = sc.check_time(sim, check, p.capture, "rise", p.d_slew)
    # the check time as reported (a setup, a hold) moves as its table does
    by = t + band + 2 * BAND_STEP - p.check_time
    moved = tmp_path / pair.liberty[0].name
    d, _, _ = roles(cell)
    moved.write_text(table_moved(pair.liberty[0].read_text(), cell.name, d, CHECK_GROUP[(check, p.capture)],
                                 "rise_constraint", by))
    out, _ = timed(tmp_path, [moved, *pair.liberty[1:]], cell, sta_spec, "moved")
    bad = chain_failures(out, cell, sta_spec, sim)
    assert len(bad) == 1 and bad[0].startswith(f"{sc.path_name(*key)}: {check} "), bad
