"""A small reader for the parts of a LEF that the ring template needs: SITEs, MACRO sizes,
and pin port rectangles. Enough for the kit's sg13g2_io.lef and for our own LEF views."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Port:
    layer: str
    rect: tuple[float, float, float, float]  # x0 y0 x1 y1, um


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    ports: list[Port] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    cls: str = ""
    size: tuple[float, float] = (0.0, 0.0)
    site: str = ""
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: list[Port] = field(default_factory=list)


@dataclass
class Lef:
    sites: dict[str, tuple[float, float]] = field(default_factory=dict)
    site_class: dict[str, str] = field(default_factory=dict)
    macros: dict[str, Macro] = field(default_factory=dict)


def _statements(text: str):
    """Yield token lists: one per ';'-terminated statement, and one per END line."""
    pending: list[str] = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        toks = line.split()
        if not toks:
            continue
        if toks[0] == "END" and not pending:
            yield toks
            continue
        for tok in re.split(r"(;)", " ".join(toks)):
            if tok == ";":
                if pending:
                    yield pending
                pending = []
            else:
                pending.extend(tok.split())


def read_lef(path: str | Path) -> Lef:
    lef = Lef()
    site = macro = pin = None
    layer = None
    in_obs = False
    for t in _statements(Path(path).read_text()):
        # An END line is followed (without ';') by the next keyword; split them.
        key = t[0]
        if key == "SITE" and macro is None:
            site = t[1]
            rest = t[2:]
            if rest:
                _site_attr(lef, site, rest)
            continue
        if key == "END":
            name = t[1] if len(t) > 1 else ""
            if pin is not None and name == pin.name:
                pin = None
            elif macro is not None and name == macro.name:
                macro = None
                in_obs = False
            elif site is not None and name == site:
                site = None
            elif name == "" and in_obs:
                in_obs = False
            continue
        if site is not None and macro is None:
            _site_attr(lef, site, t)
            continue
        if key == "MACRO":
            macro = Macro(t[1])
            lef.macros[macro.name] = macro
            t = t[2:]  # the first attribute follows the name without a ';'
            if not t:
                continue
            key = t[0]
        if macro is None:
            continue
        if key == "CLASS" and pin is None:
            macro.cls = " ".join(t[1:])
        elif key == "SIZE":
            macro.size = (float(t[1]), float(t[3]))
        elif key == "SITE":
            macro.site = t[1]
        elif key == "PIN":
            pin = Pin(t[1])
            macro.pins[pin.name] = pin
            # a PIN line may run on into DIRECTION (no ';' after PIN name)
            rest = t[2:]
            if rest[:1] == ["DIRECTION"]:
                pin.direction = rest[1]
        elif key == "DIRECTION" and pin is not None:
            pin.direction = t[1]
        elif key == "USE" and pin is not None:
            pin.use = t[1]
        elif key == "OBS":
            in_obs = True
            if t[1:2] == ["LAYER"]:
                layer = t[2]
        elif key in ("PORT", "LAYER"):
            if key == "PORT":
                t = t[1:]
            if t[:1] == ["LAYER"]:
                layer = t[1]
        elif key == "RECT":
            rect = tuple(float(v) for v in t[1:5])
            if in_obs:
                macro.obs.append(Port(layer, rect))
            elif pin is not None:
                pin.ports.append(Port(layer, rect))
    return lef


def _site_attr(lef: Lef, site: str, t: list[str]) -> None:
    if t[0] == "SIZE":
        lef.sites[site] = (float(t[1]), float(t[3]))
    elif t[0] == "CLASS":
        lef.site_class[site] = t[1]


def rail_segments(macro: Macro, nets=("iovdd", "iovss", "vdd", "vss")) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """{(net, layer): [(y0, y1), ...] sorted by y} for the supply pins of a ring macro."""
    out: dict[tuple[str, str], list[tuple[float, float]]] = {}
    for net in nets:
        for port in macro.pins[net].ports:
            out.setdefault((net, port.layer), []).append((port.rect[1], port.rect[3]))
    return {k: sorted(v) for k, v in sorted(out.items())}
