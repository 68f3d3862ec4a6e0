"""Behavioural Verilog of the library's cells, from their manifests, with optional power pins
(USE_POWER_PINS: every rail of the ring, as the LEF has them, views/ports.py): an output is X
unless every supply its pins use is up and its grounds are down.
A sequential cell holds its state in a reg named as the manifest's state and captures its data
pin on the clock edges its manifest gives (dual: both, an always block on posedge and negedge,
which iverilog and Verilator simulate and yosys refuses).  Beside the models, a blackbox stub of
every cell (ports only) for the tools that read a netlist: yosys, OpenSTA, OpenROAD."""
from __future__ import annotations

import re
from pathlib import Path

from ..manifest import GROUNDS, Cell
from .ports import supply_pins

COMBINATIONAL = ("levelshifter", "isolation")      # kinds whose outputs are their functions
EVENTS = {"dual": "posedge {c} or negedge {c}", "single": "posedge {c}"}   # edges -> capture event


def expression(function: str) -> str:
    """A Liberty boolean function in Verilog: ! -> ~, + -> |, * or a space -> &."""
    f = re.sub(r"\s*\*\s*|(?<=[\w)])\s+(?=[\w!(])", " & ", function.strip())
    return re.sub(r"\s*\+\s*", " | ", f).replace("!", "~")


def _power_good(cell: Cell) -> str:
    used = sorted({s for p in cell.pins.values() for s in (p.domain, p.ground)})
    return " && ".join([f"({s} === 1'b1)" for s in used if s not in GROUNDS] +
                       [f"({s} === 1'b0)" for s in used if s in GROUNDS])


def _header(cell: Cell) -> str:
    ports = ",\n".join(f"    {p.direction:<6} {p.name}" for p in cell.pins.values())
    return f"""module {cell.name} (
`ifdef USE_POWER_PINS
    inout {", ".join(supply_pins(cell))},
`endif
{ports}
);"""


def _assigns(cell: Cell) -> tuple[str, str]:
    """Each output's function, (with power pins, without)."""
    outs = cell.outputs
    return ("\n".join(f"    assign {p.name} = power_good ? {expression(p.function)} : 1'bx;" for p in outs),
            "\n".join(f"    assign {p.name} = {expression(p.function)};" for p in outs))


def _combinational(cell: Cell) -> str:
    powered, plain = _assigns(cell)
    return f"""`ifdef USE_POWER_PINS
    wire power_good = {_power_good(cell)};
{powered}
`else
{plain}
`endif"""


def _role(cell: Cell, role: str) -> str:
    pins = [p.name for p in cell.pins.values() if p.role == role]
    if len(pins) != 1:
        raise ValueError(f"{cell.name}: a sequential model needs one {role} pin, not {pins}")
    return pins[0]


def _sequential(cell: Cell) -> str:
    if len(cell.state or {}) != 1:
        raise ValueError(f"{cell.name}: a sequential model needs one state variable, not {cell.state}")
    (state, holds), = cell.state.items()
    d, event = _role(cell, "data"), EVENTS[cell.edges].format(c=_role(cell, "clock"))
    powered, plain = _assigns(cell)
    return f"""    reg {state};   // {holds}
`ifdef USE_POWER_PINS
    wire power_good = {_power_good(cell)};
    // a cell that loses its supply loses its state
    always @({event} or negedge power_good)
        {state} <= power_good ? {d} : 1'bx;
{powered}
`else
    always @({event})
        {state} <= {d};
{plain}
`endif"""


MODELS = {"levelshifter": _combinational, "isolation": _combinational, "sequential": _sequential}


def _cell(cell: Cell) -> str:
    if cell.kind not in MODELS:
        raise ValueError(f"{cell.name}: no Verilog model for kind '{cell.kind}' yet")
    return f"""// {cell.name}: {cell.function}
`celldefine
{_header(cell)}
{MODELS[cell.kind](cell)}
endmodule
`endcelldefine
"""


def _stub(cell: Cell) -> str:
    return f"""// {cell.name}: {cell.function}
(* blackbox *)
{_header(cell)}
endmodule
"""


def write(path: Path, cells: list[Cell]) -> Path:
    text = "// ambiedgeio behavioural models (timing lives in the Liberty views)\n`timescale 1ns/1ps\n\n"
    text += "\n".join(_cell(c) for c in cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_blackbox(path: Path, cells: list[Cell]) -> Path:
    """Ports only, every cell: what a netlist tool reads in place of the behavioural models."""
    text = "// ambiedgeio blackbox stubs: ports only (models in the library's .v, timing in its Liberty)\n\n"
    text += "\n".join(_stub(c) for c in cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
