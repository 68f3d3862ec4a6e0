"""OpenSTA reads each corner's Liberty beside the kit's own libraries of that corner and times a
path through the cell on both edges; the arrival times are the Liberty's table entries."""
from __future__ import annotations

import re
import subprocess

import pytest

from .conftest import CELL
from .liberty_read import parse, table

NETLIST = f"""module top (a, y);
  input a;
  output y;
  {CELL} u1 (.i(a), .o(y));
endmodule
"""


def sta(tmp_path, libs, slew, load) -> str:
    (tmp_path / "top.v").write_text(NETLIST)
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


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_times_both_edges_through_the_cell(corner, tmp_path, spec, kit, committed_liberty):
    c = spec.corners[corner]
    # ours first: the first library read sets the thresholds that set_input_transition speaks in
    libs = [committed_liberty[corner], kit.stdcell_liberty(c.kit_stdcell), kit.io_liberty(c.kit_io)]
    for p in libs:
        assert p.is_file(), p
    slew, load = spec.reference["input_slew_ns"], spec.reference["load_pf"]
    out = sta(tmp_path, libs, slew, load)
    assert "Error" not in out and "Warning: " not in out, out
    arrivals = [float(v) for v in re.findall(r"^\s*([0-9.]+)\s+data arrival time", out, re.M)]
    assert len(arrivals) == 2, out
    assert re.search(rf"\^ u1/o \({CELL}\)", out) and re.search(rf"v u1/o \({CELL}\)", out)
    cell = parse(committed_liberty[corner].read_text()).one("cell", CELL)
    arc = cell.one("pin", "o").one("timing")
    i, j = spec.input_slews.index(slew), spec.loads.index(load)
    rise, fall = table(arc.one("cell_rise"))[i][j], table(arc.one("cell_fall"))[i][j]
    assert arrivals == pytest.approx([rise, fall], abs=1e-4)
    assert rise != pytest.approx(fall, rel=0.05)   # the edges are told apart
