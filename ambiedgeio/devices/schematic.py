"""Read a cell's CDL schematic: its ports and its M-lines as Mos records."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .mos import MODELS, Mos

_MODEL_KIND = {v: k for k, v in MODELS.items()}
_SI = {"u": 1e3, "n": 1.0}  # to nm


class SchematicError(ValueError):
    pass


@dataclass
class Schematic:
    name: str
    ports: list[str]
    devices: list[Mos]
    path: Path

    def device(self, name: str) -> Mos:
        for m in self.devices:
            if m.name == name:
                return m
        raise SchematicError(f"{self.name}: no device {name}")


def _nm(val: str) -> int:
    m = re.fullmatch(r"([0-9.]+)([un]?)m?", val.lower())
    if not m:
        raise SchematicError(f"cannot read length '{val}'")
    return round(float(m.group(1)) * _SI.get(m.group(2) or "u", 1e3))


def read_cdl(path: str | Path, subckt: str | None = None) -> Schematic:
    """The first .SUBCKT (or the one named `subckt`) of a CDL or SPICE netlist; transistors may be
    M-lines (CDL) or X-lines calling the kit's MOS subcircuits."""
    path = Path(path)
    name, ports, devices = None, [], []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        toks = line.split()
        key = toks[0].upper()
        if key == ".SUBCKT":
            if subckt is None or toks[1] == subckt:
                name, ports = toks[1], toks[2:]
        elif name is None:
            continue
        elif key == ".ENDS":
            break
        elif key[0] in "MX" and len(toks) > 5 and toks[5] in _MODEL_KIND:
            d, g, s, b, model = toks[1:6]
            if model not in _MODEL_KIND:
                raise SchematicError(f"{path.name}: unknown model {model}")
            params = dict(t.split("=", 1) for t in toks[6:])
            params = {k.lower(): v for k, v in params.items()}
            nf = int(params.get("ng", "1"))
            w, l = _nm(params["w"]), _nm(params["l"])
            if w % nf:
                raise SchematicError(f"{toks[0]}: W {w} nm not divisible into {nf} fingers")
            pol, hv = _MODEL_KIND[model]
            devices.append(Mos(toks[0], pol, hv, w // nf, l, nf, d, g, s, b))
    if name is None:
        raise SchematicError(f"{path}: no .SUBCKT")
    return Schematic(name, ports, devices, path)
