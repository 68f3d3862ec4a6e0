"""The SDC a block that clocks our cells starts from, and the libraries and RC rules that time each
corner, from spec.yaml `sta:`.  Board data moves on both clock edges (what the library is for), so
every data port carries an input or output delay against the rising and the falling edge of the
clock."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..spec import Spec


class SdcError(ValueError):
    """spec.yaml `sta:` cannot make a consistent SDC: the message names the field."""


@dataclass(frozen=True)
class Sta:
    clock_name: str
    clock_port: str
    period: float              # ns
    clock_transition: float    # ns, 10-90 %
    input_delay: float         # ns after each clock edge
    output_delay: float        # ns before each clock edge
    input_transition: float    # ns
    load: float                # pF on every output port
    derate_early: float
    derate_late: float
    max_transition: float      # ns
    max_capacitance: float     # pF
    corners: dict              # spec corner -> {sta_corner, rcx_rules}


@dataclass(frozen=True)
class CornerPair:
    """What times one spec corner: our Liberty, the kit's at the same point, and the RC rules."""
    corner: str
    sta_corner: str            # the kit's name of the corner (librelane STA_CORNERS)
    liberty: tuple[Path, ...]  # ours first: it sets the thresholds the SDC's transitions speak in
    rcx_rules: Path


def read(spec: Spec) -> Sta:
    d = spec.data.get("sta")
    if not isinstance(d, dict):
        raise SdcError("spec.yaml has no sta: section")
    c, lim, der = d["clock"], d["limits"], d["derate"]
    sta = Sta(c["name"], c["port"], float(c["period_ns"]), float(c["transition_ns"]),
              float(d["input_delay_ns"]), float(d["output_delay_ns"]), float(d["input_transition_ns"]),
              float(d["load_pf"]), float(der["early"]), float(der["late"]),
              float(lim["max_transition_ns"]), float(lim["max_capacitance_pf"]), dict(d["corners"]))
    _check(sta, spec)
    return sta


def _grids(spec: Spec) -> dict[str, list[float]]:
    """Every slew and load grid our Liberty tables are characterised over."""
    g = spec.data["sequential"]["liberty_grid"]
    return {"slews": [spec.input_slews, g["d_slews_ns"], g["clk_slews_ns"]],
            "loads": [spec.loads, g["loads_pf"]]}


def bench_period(spec: Spec) -> float:
    """ns: the clock the sequential cells are benched at, dual-edge (spec sequential.bench
    clock_mhz.dual): a block that clocks them at another rate is timed where they were not."""
    return 1e3 / float(spec.data["sequential"]["bench"]["clock_mhz"]["dual"])


def _check(sta: Sta, spec: Spec) -> None:
    for f in ("period", "clock_transition", "input_transition", "load", "max_transition", "max_capacitance"):
        if getattr(sta, f) <= 0:
            raise SdcError(f"sta: {f} must be positive, not {getattr(sta, f)}")
    if abs(sta.period - bench_period(spec)) > 1e-9:
        raise SdcError(f"sta: period {sta.period:g} ns is not the bench clock's {bench_period(spec):g} ns "
                       "(sequential.bench.clock_mhz.dual)")
    half = sta.period / 2       # data moves on both edges: each bit has half a period
    for f in ("input_delay", "output_delay"):
        if not 0 <= getattr(sta, f) < half:
            raise SdcError(f"sta: {f} {getattr(sta, f)} ns lies outside [0, half the period {half} ns)")
    if not sta.derate_early <= 1.0 <= sta.derate_late:
        raise SdcError(f"sta: derate early {sta.derate_early} must be <= 1 <= late {sta.derate_late}")
    grids = _grids(spec)
    # a limit past a grid's end would let a block read our tables by extrapolation
    if sta.max_transition > min(max(g) for g in grids["slews"]):
        raise SdcError("sta: max_transition lies past the end of a characterised slew grid")
    if sta.max_capacitance > min(max(g) for g in grids["loads"]):
        raise SdcError("sta: max_capacitance lies past the end of a characterised load grid")
    for f in ("clock_transition", "input_transition"):
        if getattr(sta, f) > sta.max_transition:
            raise SdcError(f"sta: {f} exceeds max_transition")
    if sta.load > sta.max_capacitance:
        raise SdcError("sta: load exceeds max_capacitance")
    if set(sta.corners) != set(spec.corners):
        raise SdcError(f"sta: corners {sorted(sta.corners)} are not the spec's corners {sorted(spec.corners)}")


def _g(v: float) -> str:
    return f"{v:.6g}"


def text(sta: Sta) -> str:
    """The SDC, in OpenSTA's and ORFS's dialect."""
    clk, data_in = sta.clock_name, "[all_inputs -no_clocks]"
    L = ["# ambiedgeio: a block clocking our cells, from spec.yaml sta: (ns, pF)",
         f"create_clock -name {clk} -period {_g(sta.period)} [get_ports {sta.clock_port}]",
         f"set_clock_transition {_g(sta.clock_transition)} [get_clocks {clk}]"]
    for edge in ("", " -clock_fall -add_delay"):     # data on both edges
        L.append(f"set_input_delay {_g(sta.input_delay)} -clock {clk}{edge} {data_in}")
    for edge in ("", " -clock_fall -add_delay"):
        L.append(f"set_output_delay {_g(sta.output_delay)} -clock {clk}{edge} [all_outputs]")
    L += [f"set_input_transition {_g(sta.input_transition)} {data_in}",
          f"set_load {_g(sta.load)} [all_outputs]",
          f"set_timing_derate -early {_g(sta.derate_early)}",
          f"set_timing_derate -late {_g(sta.derate_late)}",
          f"set_max_transition {_g(sta.max_transition)} [current_design]",
          f"set_max_capacitance {_g(sta.max_capacitance)} [current_design]"]
    return "\n".join(L) + "\n"


def write(path: Path, sta: Sta) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(sta))
    return path


def corner_pairs(spec: Spec, kit: Kit, views: Path) -> dict[str, CornerPair]:
    """Spec corner -> our Liberty in `views` with the kit's libraries and RC rules at that corner."""
    sta = read(spec)
    out = {}
    for name, c in spec.corners.items():
        pair = sta.corners[name]
        out[name] = CornerPair(name, pair["sta_corner"],
                               (views / f"{c.liberty}.lib", kit.stdcell_liberty(c.kit_stdcell),
                                kit.io_liberty(c.kit_io)),
                               kit.root / pair["rcx_rules"])
    return out
