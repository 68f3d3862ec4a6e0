"""OpenSTA reads each corner's Liberty beside the kit's own libraries of that corner and times a
path through the cell on both edges; the arrival times are the Liberty's table entries, each
input edge reaching the output edge the arc's sense gives (rise->rise and fall->fall, or rise->fall
and fall->rise).  Failing cases, each one edge pair of one arc among the others as timed: its
arrival just past the report's last digit above and below the Liberty's (just inside passes), its
output edge the other one, and its path missing; each is named by arc and edge pair."""
from __future__ import annotations

import re
import subprocess

import pytest

from .conftest import SHIFTERS, over
from .liberty_read import parse, table

ARROW = {"^": "rise", "v": "fall"}
TOL_NS = 1e-4                   # the report's last digit (-digits 4)


def netlist(cell: str, arc) -> str:
    """A top holding one instance, the arc's input on port a, its output on port y."""
    return f"""module top (a, y);
  input a;
  output y;
  {cell} u1 (.{arc.source}(a), .{arc.sink}(y));
endmodule
"""


def sta(tmp_path, libs, slew, load, verilog: str) -> str:
    (tmp_path / "top.v").write_text(verilog)
    tcl = [f"read_liberty {p}" for p in libs] + [
        "read_verilog top.v", "link_design top",
        f"set_input_transition {slew} [get_ports a]", f"set_load {load} [get_ports y]",
        "report_checks -unconstrained -rise_from [get_ports a] -digits 4",
        "report_checks -unconstrained -fall_from [get_ports a] -digits 4", "exit"]
    (tmp_path / "run.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout + proc.stderr


def reported(out: str, cell: str, arc) -> dict[tuple[str, str], float]:
    """(input edge, output edge) -> arrival (ns) of each path the report holds."""
    found = {}
    for block in out.split("Startpoint:")[1:]:
        i = re.search(r"^\s+\S+\s+\S+ ([v^]) a \(in\)", block, re.M)
        o = re.search(rf"^\s+\S+\s+\S+ ([v^]) u1/{arc.sink} \({cell}\)", block, re.M)
        t = re.search(r"^\s*([0-9.]+)\s+data arrival time", block, re.M)
        assert i and o and t, block
        found[(ARROW[i.group(1)], ARROW[o.group(1)])] = float(t.group(1))
    return found


def edge_pairs(arc) -> list[tuple[str, str]]:
    """(input edge, output edge) of the arc by its sense."""
    if arc.sense == "positive_unate":
        return [("rise", "rise"), ("fall", "fall")]
    return [("rise", "fall"), ("fall", "rise")]


def liberty_arrivals(lib_text: str, cell: str, arc, i: int, j: int) -> dict[tuple[str, str], float]:
    """What the Liberty says each edge pair's arrival is at grid point (i, j)."""
    timing = [t for t in parse(lib_text).one("cell", cell).one("pin", arc.sink).find("timing")
              if t.attrs["related_pin"] == arc.source]
    assert len(timing) == 1
    return {(a, b): table(timing[0].one(f"cell_{b}"))[i][j] for a, b in edge_pairs(arc)}


def arc_failures(got: dict[tuple[str, str], float], want: dict[tuple[str, str], float], arc) -> list[str]:
    """Each edge pair of the arc the report does not time as the Liberty says, by name."""
    bad = [f"{arc.key} {a}->{b}: no path" for (a, b) in want if (a, b) not in got]
    bad += [f"{arc.key} {a}->{b}: an edge pair the arc's sense ({arc.sense}) does not make" for (a, b) in got
            if (a, b) not in want]
    bad += [f"{arc.key} {a}->{b}: arrival {got[(a, b)]:.4f} ns, Liberty {w:.5f} ns" for (a, b), w in want.items()
            if (a, b) in got and abs(got[(a, b)] - w) > TOL_NS]
    return bad


def libraries(spec, kit, committed_liberty, corner: str) -> list:
    c = spec.corners[corner]
    # ours first: the first library read sets the thresholds that set_input_transition speaks in
    libs = [committed_liberty[corner], kit.stdcell_liberty(c.kit_stdcell), kit.io_liberty(c.kit_io)]
    for p in libs:
        assert p.is_file(), p
    return libs


@pytest.fixture(scope="module")
def timed(tmp_path_factory, spec, kit, committed_liberty):
    """(cell, corner) -> {arc: (the report's edge pairs, the Liberty's)} at the spec's reference
    point, one OpenSTA run per arc, made once."""
    slew, load = spec.reference["input_slew_ns"], spec.reference["load_pf"]
    i, j = spec.input_slews.index(slew), spec.loads.index(load)
    memo = {}

    def get(cell, corner: str) -> dict:
        if (cell.name, corner) not in memo:
            text = committed_liberty[corner].read_text()
            out = {}
            for arc in cell.arcs:
                run = sta(tmp_path_factory.mktemp("sta"), libraries(spec, kit, committed_liberty, corner),
                          slew, load, netlist(cell.name, arc))
                assert "Error" not in run and "Warning: " not in run, run
                out[arc] = (reported(run, cell.name, arc), liberty_arrivals(text, cell.name, arc, i, j))
            memo[(cell.name, corner)] = out
        return memo[(cell.name, corner)]
    return get


@over(SHIFTERS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_times_both_edges_through_the_cell(cell, corner, timed):
    for arc, (got, want) in timed(cell, corner).items():
        assert arc_failures(got, want, arc) == []
        assert len(got) == 2
        rise, fall = (want[p] for p in edge_pairs(arc))
        assert rise != pytest.approx(fall, rel=0.05)   # the edges are told apart


# one edge pair moved, the others as timed: (what, how the report is changed, what is named)
def _arrival(by: float):
    return lambda got, pair: {**got, pair: got[pair] + by}


def _other_output_edge(got, pair):
    a, b = pair
    return {**{k: v for k, v in got.items() if k != pair}, (a, "fall" if b == "rise" else "rise"): got[pair]}


ONE_PAIR = {
    "arrival just past above": (_arrival(TOL_NS + 1e-6), "arrival"),
    "arrival just past below": (_arrival(-TOL_NS - 1e-6), "arrival"),
    "arrival just inside above": (_arrival(TOL_NS - 1e-6), None),
    "arrival just inside below": (_arrival(-TOL_NS + 1e-6), None),
    "the other output edge": (_other_output_edge, "no path"),
    "path missing": (lambda got, pair: {k: v for k, v in got.items() if k != pair}, "no path"),
}


@over(SHIFTERS)
@pytest.mark.parametrize("case", list(ONE_PAIR))
def test_one_edge_pair_of_one_arc_just_past(cell, timed, case):
    """At tt, each edge pair of each arc in turn changed as the case says, every other edge pair
    of every arc as timed: that arc and edge pair is named, and nothing else."""
    edit, says = ONE_PAIR[case]
    runs = timed(cell, "tt")
    for arc, (got, want) in runs.items():
        # the Liberty's value, which the report rounds: the case is built on it
        exact = {p: want[p] for p in got}
        for pair in want:
            bad = [b for a, (g, w) in runs.items() if a is not arc for b in arc_failures(g, w, a)]
            bad += arc_failures(edit(exact, pair), want, arc)
            if says is None:
                assert bad == [], (arc.key, pair, bad)
                continue
            name = f"{arc.key} {pair[0]}->{pair[1]}: "
            assert bad and bad[0].startswith(name + says), (arc.key, pair, bad)
            assert all(b.startswith(f"{arc.key} ") for b in bad), bad
            assert len(bad) == (2 if case == "the other output edge" else 1), bad
