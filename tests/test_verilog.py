"""The behavioural model in Icarus Verilog: o follows i; with power pins, o is X whenever a supply
the cell uses is down."""
from __future__ import annotations

import subprocess


from .conftest import CELL, VIEWS

TB = f"""`timescale 1ns/1ps
module tb;
  reg i;
  reg vdd_r = 1, iovdd_r = 1, vss_r = 0, iovss_r = 0;
  wire vdd = vdd_r, iovdd = iovdd_r, vss = vss_r, iovss = iovss_r;  // supplies are nets
  wire o;
`ifdef USE_POWER_PINS
  {CELL} dut (.vdd(vdd), .vss(vss), .iovdd(iovdd), .iovss(iovss), .i(i), .o(o));
`else
  {CELL} dut (.i(i), .o(o));
`endif
  initial begin
    i = 0; #1 $display("CASE i=0 o=%b", o);
    i = 1; #1 $display("CASE i=1 o=%b", o);
`ifdef USE_POWER_PINS
    vdd_r = 0; #1 $display("CASE vdd_off o=%b", o);
    vdd_r = 1; iovdd_r = 0; #1 $display("CASE iovdd_off o=%b", o);
    iovdd_r = 1; vss_r = 1; #1 $display("CASE vss_up o=%b", o);
    vss_r = 0; iovss_r = 1; #1 $display("CASE iovss_up o=%b", o);
`endif
    $finish;
  end
endmodule
"""


def run(tmp_path, power: bool) -> dict[str, str]:
    (tmp_path / "tb.v").write_text(TB)
    flags = ["-DUSE_POWER_PINS"] if power else []
    subprocess.run(["iverilog", "-g2012", *flags, "-o", "sim", "tb.v", str(VIEWS / "aeio.v")],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, check=True, capture_output=True,
                         text=True, timeout=120).stdout
    return dict(line.split()[1:3] for line in out.splitlines() if line.startswith("CASE"))


def test_model_follows_its_input(tmp_path):
    assert run(tmp_path, power=False) == {"i=0": "o=0", "i=1": "o=1"}


def test_model_with_power_pins(tmp_path):
    got = run(tmp_path, power=True)
    # iovss does not feed this cell: it only passes through on the ring rails
    assert got == {"i=0": "o=0", "i=1": "o=1", "vdd_off": "o=x", "iovdd_off": "o=x",
                   "vss_up": "o=x", "iovss_up": "o=1"}
