"""The behavioural models in Icarus Verilog, cell by cell from the manifests: every output follows
its function over every input combination; with power pins, an output is X whenever a supply the
cell's pins use is down (or a ground up), and unmoved by a supply they do not use."""
from __future__ import annotations

import itertools
import re
import subprocess

import pytest

from ambiedgeio import cells
from ambiedgeio.cells import GROUNDS

from .conftest import VIEWS, over

MODELLED = [c.name for c in cells.select(stage="layout") if c.kind in ("levelshifter", "isolation")]


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty boolean function (! + * ^, a space for *) at 0/1 input values, in Python."""
    py = re.sub(r"(?<=[\w)])\s+(?=[\w!(])", " * ", function)
    py = re.sub(r"\w+", lambda m: str(values[m.group(0)]), py)
    py = py.replace("!", " 1 ^ ").replace("+", " | ").replace("*", " & ")
    return int(eval(py, {"__builtins__": {}})) & 1


def vectors(cell) -> list[dict[str, int]]:
    names = [p.name for p in cell.inputs]
    return [dict(zip(names, v)) for v in itertools.product((0, 1), repeat=len(names))]


def tb_text(cell) -> str:
    ins, outs = cell.inputs, cell.outputs
    show = " ".join(f"{p.name}=%b" for p in outs)
    args = ", ".join(p.name for p in outs)
    on = {s: int(s not in GROUNDS) for s in cell.supplies}
    L = ["`timescale 1ns/1ps", "module tb;", *[f"  reg {p.name};" for p in ins],
         *[f"  wire {p.name};" for p in outs],
         *[f"  reg {s}_r = {v};" for s, v in on.items()],
         *[f"  wire {s} = {s}_r;" for s in cell.supplies],      # supplies are nets
         "`ifdef USE_POWER_PINS",
         f"  {cell.name} dut ({', '.join(f'.{n}({n})' for n in [*cell.supplies, *cell.pins])});",
         "`else",
         f"  {cell.name} dut ({', '.join(f'.{n}({n})' for n in cell.pins)});",
         "`endif", "  initial begin"]
    for k, v in enumerate(vectors(cell)):
        L.append("    " + " ".join(f"{n} = {b};" for n, b in v.items()) +
                 f' #1 $display("CASE in{k} {show}", {args});')
    L.append("`ifdef USE_POWER_PINS")
    L.append("    " + " ".join(f"{p.name} = 1;" for p in ins))
    for s, v in on.items():
        L.append(f'    {s}_r = {1 - v}; #1 $display("CASE {s}_off {show}", {args}); {s}_r = {v};')
    L += ["`endif", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def expected(cell, power: bool) -> dict[str, str]:
    outs = cell.outputs
    row = lambda v: " ".join(f"{p.name}={evaluate(p.function, v)}" for p in outs)  # noqa: E731
    want = {f"in{k}": row(v) for k, v in enumerate(vectors(cell))}
    if power:
        used = {s for p in cell.pins.values() for s in (p.domain, p.ground)}
        high = {p.name: 1 for p in cell.inputs}
        for s in cell.supplies:
            want[f"{s}_off"] = " ".join(f"{p.name}=x" for p in outs) if s in used else row(high)
    return want


def run(tmp_path, cell, power: bool) -> dict[str, str]:
    (tmp_path / "tb.v").write_text(tb_text(cell))
    flags = ["-DUSE_POWER_PINS"] if power else []
    subprocess.run(["iverilog", "-g2012", *flags, "-o", "sim", "tb.v", str(VIEWS / "aeio.v")],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, check=True, capture_output=True,
                         text=True, timeout=120).stdout
    return {line.split()[1]: " ".join(line.split()[2:]) for line in out.splitlines() if line.startswith("CASE")}


@over(MODELLED)
def test_model_follows_its_function(tmp_path, cell):
    assert run(tmp_path, cell, power=False) == expected(cell, power=False)


@over(MODELLED)
def test_model_with_power_pins(tmp_path, cell):
    # e.g. the up-shifter: iovss does not feed it, it only passes through on the ring rails
    assert run(tmp_path, cell, power=True) == expected(cell, power=True)


@pytest.mark.parametrize("function,values,want", [
    ("i", {"i": 1}, 1), ("!i", {"i": 1}, 0), ("a*!b", {"a": 1, "b": 0}, 1), ("a b", {"a": 1, "b": 0}, 0),
    ("a+b", {"a": 0, "b": 0}, 0), ("!(a+b)", {"a": 0, "b": 0}, 1), ("a^b", {"a": 1, "b": 1}, 0)])
def test_the_function_reader(function, values, want):
    assert evaluate(function, values) == want
