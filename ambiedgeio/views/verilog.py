"""Behavioural Verilog of the library's cells, from their manifests, with optional power pins
(USE_POWER_PINS): an output is X unless every supply its pins use is up and its grounds are down."""
from __future__ import annotations

import re
from pathlib import Path

from ..cells import GROUNDS, Cell

COMBINATIONAL = ("levelshifter", "isolation")      # kinds whose outputs are their functions


def expression(function: str) -> str:
    """A Liberty boolean function in Verilog: ! -> ~, + -> |, * or a space -> &."""
    f = re.sub(r"\s*\*\s*|(?<=[\w)])\s+(?=[\w!(])", " & ", function.strip())
    return re.sub(r"\s*\+\s*", " | ", f).replace("!", "~")


def _cell(cell: Cell) -> str:
    if cell.kind not in COMBINATIONAL:
        raise ValueError(f"{cell.name}: no Verilog model for kind '{cell.kind}' yet")
    signals = [p for p in cell.pins.values()]
    used = sorted({s for p in signals for s in (p.domain, p.ground)})
    good = " && ".join([f"({s} === 1'b1)" for s in used if s not in GROUNDS] +
                       [f"({s} === 1'b0)" for s in used if s in GROUNDS])
    ports = ",\n".join(f"    {p.direction:<6} {p.name}" for p in signals)
    outs = cell.outputs
    powered = "\n".join(f"    assign {p.name} = power_good ? {expression(p.function)} : 1'bx;" for p in outs)
    plain = "\n".join(f"    assign {p.name} = {expression(p.function)};" for p in outs)
    return f"""// {cell.name}: {cell.function}
`celldefine
module {cell.name} (
`ifdef USE_POWER_PINS
    inout {", ".join(cell.supplies)},
`endif
{ports}
);
`ifdef USE_POWER_PINS
    wire power_good = {good};
{powered}
`else
{plain}
`endif
endmodule
`endcelldefine
"""


def write(path: Path, cells: list[Cell]) -> Path:
    text = "// ambiedgeio behavioural models (timing lives in the Liberty views)\n`timescale 1ns/1ps\n\n"
    text += "\n".join(_cell(c) for c in cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
