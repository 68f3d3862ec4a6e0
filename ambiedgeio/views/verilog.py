"""Behavioural Verilog of the library's cells, with optional power pins (USE_POWER_PINS):
the output is X unless every supply of the cell is up and its grounds are down."""
from __future__ import annotations

from pathlib import Path


def _cell(mod) -> str:
    (pin_in, in_sup), = mod.INPUTS.items()
    (pin_out, out_sup), = mod.OUTPUTS.items()
    supplies = list(mod.SUPPLIES)
    powers = [s for s in supplies if not s.endswith("ss")]
    grounds = [s for s in supplies if s.endswith("ss")]
    used = sorted({in_sup, out_sup, mod.GROUNDS[pin_in], mod.GROUNDS[pin_out]})
    good = " && ".join([f"({s} === 1'b1)" for s in used if s in powers] +
                       [f"({s} === 1'b0)" for s in used if s in grounds])
    return f"""// {mod.CELL}: {mod.FUNCTION}
`celldefine
module {mod.CELL} (
`ifdef USE_POWER_PINS
    inout {", ".join(supplies)},
`endif
    input  {pin_in},
    output {pin_out}
);
`ifdef USE_POWER_PINS
    wire power_good = {good};
    assign {pin_out} = power_good ? {pin_in} : 1'bx;
`else
    assign {pin_out} = {pin_in};
`endif
endmodule
`endcelldefine
"""


def write(path: Path, cells: list) -> Path:
    text = "// ambiedgeio behavioural models (timing lives in the Liberty views)\n`timescale 1ns/1ps\n\n"
    text += "\n".join(_cell(m) for m in cells)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
