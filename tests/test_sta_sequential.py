"""OpenSTA times a chain of two of our dual-edge flip-flops (first Q to second D) at every spec
corner, our Liberty read beside the kit's libraries of that corner, under the SDC we emit from
spec.yaml `sta:`.  It must read with no warning, find the setup paths from each edge to the other
and the hold paths to the same edge, and report clock-to-Q, setup and hold equal to the Liberty's
tables at the slews and loads the SDC sets.  A copy of the Liberty without the falling checks
(OpenSTA then drops those paths without a word) must fail."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.views import sdc

from .conftest import VIEWS, over
from .liberty_read import Group, parse, table

# The library's dual-edge sequential cells, by manifest; their Liberty is the flow's, in views/.
DUAL = [c.name for c in manifest.select(kind="sequential") if c.edges == "dual"]
pytestmark = over(DUAL)

OTHER = {"rise": "fall", "fall": "rise"}
# (check, launch edge) -> capture edge: data launched on one edge is captured on the next, the
# other edge, half a period later; it must hold until the same edge has passed at the second flop
PATHS = {("setup", e): OTHER[e] for e in OTHER} | {("hold", e): e for e in OTHER}
ARROW = {"^": "rise", "v": "fall"}
DIGITS = 6                                  # the report's digits: below the Liberty's 5 figures


@pytest.fixture(scope="module")
def liberty(spec) -> dict[str, Path]:
    """Our Liberty of each corner, as the flow names it (spec corners.*.liberty)."""
    return {cn: VIEWS / f"{c.liberty}.lib" for cn, c in spec.corners.items()}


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
    for (check, launch) in PATHS:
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


# --- the Liberty side: the reader is tests/liberty_read.py, the interpolation is OpenSTA's -----------
def axes(lib: Group, tbl: Group) -> dict[str, list[float]]:
    """variable -> index values of a table (its own index_n, else its template's)."""
    tmpl = lib.one("lu_table_template", tbl.args[0])
    out = {}
    for n in (1, 2):
        idx = tbl.complex.get(f"index_{n}") or tmpl.complex[f"index_{n}"]
        out[tmpl.attrs[f"variable_{n}"]] = [float(v) for v in idx[0][0].split(",")]
    return out


def _segment(axis: list[float], x: float) -> tuple[int, float]:
    """The axis segment OpenSTA interpolates in (the end ones extrapolate) and x's place in it."""
    i = 0 if x <= axis[0] else len(axis) - 2 if x >= axis[-1] else max(k for k in range(len(axis) - 1) if axis[k] <= x)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def lookup(lib: Group, tbl: Group, at: dict[str, float]) -> float:
    """A 2-D table at `at` (variable -> value), bilinear as OpenSTA's Table2::findValue."""
    ax = axes(lib, tbl)
    (v1, a1), (v2, a2) = ax.items()
    vals = table(tbl)
    (i, f), (j, g) = _segment(a1, at[v1]), _segment(a2, at[v2])
    return ((1 - f) * (1 - g) * vals[i][j] + f * (1 - g) * vals[i + 1][j]
            + f * g * vals[i + 1][j + 1] + (1 - f) * g * vals[i][j + 1])


def entry(lib: Group, tbl: Group, at: dict[str, float]) -> float:
    """A table entry: `at` must be a grid point (no interpolation)."""
    ax = axes(lib, tbl)
    for v, axis in ax.items():
        assert at[v] in axis, f"{v} {at[v]} is no grid point of {axis}"
    return lookup(lib, tbl, at)


def timing(lib: Group, cell, pin: str, timing_type: str) -> Group:
    found = [t for t in lib.one("cell", cell.name).one("pin", pin).find("timing")
             if t.attrs.get("timing_type") == timing_type]
    assert len(found) == 1, f"{len(found)} {timing_type} groups on {pin}"
    return found[0]


def expected(lib: Group, cell, sta: sdc.Sta, p: Reported) -> dict[str, float]:
    """What the Liberty says for path p at the SDC's clock transition and load."""
    d, c, q = roles(cell)
    delay_at = {"input_net_transition": sta.clock_transition, "total_output_net_capacitance": sta.load}
    arc = timing(lib, cell, q, f"{'rising' if p.launch == 'rise' else 'falling'}_edge")
    derate = sta.derate_late if p.query[0] == "setup" else sta.derate_early
    # a pin has one slew per transition: the worse of both clock edges' arcs (max for setup, min
    # for hold), whichever edge launched
    slews = [entry(lib, timing(lib, cell, q, f"{e}_edge").one(f"{p.q_edge}_transition"), delay_at)
             for e in ("rising", "falling")]
    d_slew = max(slews) if p.query[0] == "setup" else min(slews)
    chk = timing(lib, cell, d, f"{p.query[0]}_{'rising' if p.capture == 'rise' else 'falling'}")
    return {"clk_to_q": derate * entry(lib, arc.one(f"cell_{p.q_edge}"), delay_at),
            "d_slew": d_slew,
            "check": lookup(lib, chk.one(f"{p.q_edge}_constraint"),
                            {"constrained_pin_transition": d_slew,
                             "related_pin_transition": sta.clock_transition})}


def chain_failures(out: str, lib_path: Path, cell, sta: sdc.Sta) -> list[str]:
    """Everything wrong with one corner's run; empty when the chain is timed as the Liberty says."""
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error", ln, re.I)]
    lib = parse(lib_path.read_text())
    tol = 10 ** -DIGITS
    for key, p in parse_report(out, cell, sta).items():
        check, launch, q_edge = key
        name = f"{check} {launch}->{PATHS[(check, launch)]} (Q {q_edge})"
        if p is None:
            bad.append(f"{name}: no path")
            continue
        if (p.launch, p.capture, p.q_edge) != (launch, PATHS[(check, launch)], q_edge):
            bad.append(f"{name}: reported {p.launch}->{p.capture} (Q {p.q_edge})")
            continue
        if p.clk_slew != pytest.approx(sta.clock_transition, abs=tol) or p.q_cap != pytest.approx(sta.load, abs=tol):
            bad.append(f"{name}: clock slew {p.clk_slew}, Q load {p.q_cap}, not the SDC's")
        want = expected(lib, cell, sta, p)
        for k, v in want.items():
            # one unit of the report's last digit: half for its rounding, the rest for OpenSTA's
            # single-precision times (2 ns in float: 1e-7 ns)
            if abs(getattr(p, k) - v) > tol:
                bad.append(f"{name}: {k} {getattr(p, k)} != Liberty {v:.{DIGITS + 1}f}")
    return bad


def without_falling_checks(text: str) -> str:
    """The Liberty with every setup_falling and hold_falling timing group cut out."""
    out, pos = [], 0
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", text):
        if m.start() < pos:
            continue
        depth, k = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
        if re.search(r"timing_type\s*:\s*(setup|hold)_falling\s*;", text[m.start():k]):
            out.append(text[pos:m.start()])
            pos = k
    return "".join(out) + text[pos:]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_chain_is_timed_on_both_edges_as_the_liberty_says(cell, corner, tmp_path, spec, kit, liberty, sta_spec):
    pair = sdc.corner_pairs(spec, kit, liberty[corner].parent)[corner]
    for p in pair.liberty:
        assert p.is_file(), p
    out = run_sta(tmp_path, list(pair.liberty), cell, sta_spec)
    assert chain_failures(out, pair.liberty[0], cell, sta_spec) == [], out
    paths = parse_report(out, cell, sta_spec)
    assert len(paths) == 8
    # the cell is asymmetric (one local clock inverter): the edges are told apart somewhere
    setups = {k[1:]: p.check for k, p in paths.items() if k[0] == "setup"}
    assert len(set(round(v, 4) for v in setups.values())) > 1, setups


@pytest.mark.parametrize("corner", ["tt"])
def test_derates_reach_the_report(cell, corner, tmp_path, spec, kit, liberty, sta_spec):
    """The SDC's derates are read: moved off 1, clock-to-Q moves by them and checks do not."""
    pair = sdc.corner_pairs(spec, kit, liberty[corner].parent)[corner]
    moved = replace(sta_spec, derate_early=0.9, derate_late=1.1)
    out = run_sta(tmp_path, list(pair.liberty), cell, moved)
    assert chain_failures(out, pair.liberty[0], cell, moved) == [], out
    plain = run_sta(tmp_path / "plain", list(pair.liberty), cell, sta_spec)
    a, b = parse_report(out, cell, moved), parse_report(plain, cell, sta_spec)
    for k in a:
        factor = moved.derate_late if k[0] == "setup" else moved.derate_early
        assert a[k].clk_to_q == pytest.approx(factor * b[k].clk_to_q, abs=2e-6)
        assert a[k].check == b[k].check


@pytest.mark.parametrize("corner", ["tt"])
def test_without_the_falling_checks_the_chain_fails(cell, corner, tmp_path, spec, kit, liberty, sta_spec):
    pair = sdc.corner_pairs(spec, kit, liberty[corner].parent)[corner]
    text = pair.liberty[0].read_text()
    cut = without_falling_checks(text)
    assert cut.count("setup_falling") == cut.count("hold_falling") == 0
    assert text.count("setup_rising") == cut.count("setup_rising") >= 1
    ours = tmp_path / pair.liberty[0].name
    ours.write_text(cut)
    out = run_sta(tmp_path / "run", [ours, *pair.liberty[1:]], cell, sta_spec)
    bad = chain_failures(out, ours, cell, sta_spec)
    assert not any(re.search(r"warning|error", ln, re.I) for ln in out.splitlines()), out  # silently
    # what goes: the setup from the rising edge to the falling one (now checked against the next
    # rising edge, a period later) and the hold at the falling edge (now against the rising one)
    assert bad == [f"setup rise->fall (Q {e}): reported rise->rise (Q {e})" for e in OTHER] + \
                  [f"hold fall->fall (Q {e}): reported fall->rise (Q {e})" for e in OTHER], bad
