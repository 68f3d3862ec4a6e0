"""The clamp of an isolation cell (kind 'isolation'): with its enable asserted, the output stays
at its clamp level and the core supply draws no more than the cell's own leakage, whatever the
I/O domain does.  Run at the end of each corner's characterisation deck (one ngspice session per
corner, characterise/levelshifter.py), the enable held asserted throughout:

  reference     operating point, data input low: the cell's leakage from vdd
  dc            data input swept 0..iovdd (spec isolation.clamp.dc_step_v), iovdd on
  dc_iovdd_off  the same sweep with iovdd at 0 V: a floating input may sit anywhere in that range
  ramp          data input ramped 0 -> iovdd -> 0 over ramp_us, iovdd on
  ramp_iovdd_off  the same ramp with iovdd at 0 V (a floating input drifting)

Per run: the output's highest level and the vdd current's largest distance from the reference.
The ramp is slow enough that the input's own displacement current through the gates stays far
below the current limit (spec).  Every run feeds the safe-operating-area watch.
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..manifest import Cell
from ..kit import Kit
from ..spec import Corner, Spec
from .ngspice import Dut, SimError
from .soa import Watch

RUNS = ("dc", "dc_iovdd_off", "ramp", "ramp_iovdd_off")


@dataclass
class Clamp:
    cell: str
    corner: str
    vdd: float
    clamp_level: int               # the output's level while isolated (0: clamp-low)
    leakage_a: float               # A, vdd current at the reference point
    runs: dict = field(default_factory=dict)   # run -> {'out_max_v', 'out_min_v', 'i_dev_a'}
    soa: dict = field(default_factory=dict)

    @property
    def out_frac(self) -> float:
        """The output's worst distance from its clamp level, as a share of vdd."""
        worst = max((r["out_max_v"] if self.clamp_level == 0 else self.vdd - r["out_min_v"])
                    for r in self.runs.values())
        return worst / self.vdd

    @property
    def current_na(self) -> float:
        """The vdd current's largest distance from the cell's leakage, nA."""
        return max(r["i_dev_a"] for r in self.runs.values()) * 1e9

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Clamp":
        return cls(**d)


def pins(cell: Cell) -> tuple[str, str, str]:
    """(data, enable, output) of an isolation cell."""
    role = {p.role: p.name for p in cell.pins.values()}
    if {"data", "enable", "output"} - set(role):
        raise SimError(f"{cell.name}: an isolation cell has a data, an enable and an output pin")
    return role["data"], role["enable"], role["output"]


def clamp_level(cell: Cell) -> int:
    """The output's level with the enable asserted (1), from its function."""
    from .levelshifter import evaluate
    a, en, x = pins(cell)
    levels = {evaluate(cell.pins[x].function, {a: v, en: 1}) for v in (0, 1)}
    if len(levels) != 1:
        raise SimError(f"{cell.name}: {x} = {cell.pins[x].function} still follows {a} with {en} = 1")
    return levels.pop()


def control_lines(spec: Spec, corner: Corner, cell: Cell, watch: Watch | None = None) -> list[str]:
    """The clamp runs, for the end of the corner's characterisation deck (levelshifter.deck:
    every input has its own source V_<pin>, the output its load Cload_<pin>): the enable held
    asserted, the reference point, then each run; SOA lines tagged 'clamp'."""
    a, en, x = pins(cell)
    c = spec.data["isolation"]["clamp"]
    vio, step = corner.iovdd, float(c["dc_step_v"])
    ramp = float(c["ramp_us"])
    tmax = ramp / float(c["ramp_steps"])
    v_en = getattr(corner, cell.pins[en].domain)
    soa = watch.control_lines("clamp") if watch else []
    lines = [f"alter v_{en} dc = {v_en}", f"alter @v_{en}[pwl] = [ 0 {v_en} {2 * ramp}u {v_en} ]",
             f"alter v_{a} dc = 0", f"alter @v_{a}[pwl] = [ 0 0 {ramp}u {vio} {2 * ramp}u 0 ]",
             f"alter cload_{x} {spec.reference['load_pf']}p",
             "op", "echo REF $&i(vvdd)", *soa, "destroy all"]
    for run in RUNS:
        lines.append(f"alter viovdd dc = {0 if run.endswith('iovdd_off') else vio}")
        lines.append(f"dc v_{a} 0 {vio} {step}" if run.startswith("dc") else f"tran {tmax}u {2 * ramp}u 0 {tmax}u")
        lines += [f"let xmax = vecmax(v({x}))", f"let xmin = vecmin(v({x}))", "let imax = vecmax(i(vvdd))",
                  "let imin = vecmin(i(vvdd))", f"echo RUN {run} $&xmax $&xmin $&imax $&imin", *soa, "destroy all"]
    return lines + [f"alter viovdd dc = {vio}"]


def parse(out: str, corner: Corner, cell: Cell, subckt: str, watch: Watch | None = None) -> Clamp:
    """The clamp runs of a deck's output (control_lines)."""
    ref = re.search(r"^REF (\S+)", out, re.M)
    runs = {m.group(1): [float(v) for v in m.group(2).split()] for m in re.finditer(r"^RUN (\S+) (.*)$", out, re.M)}
    if ref is None or set(runs) != set(RUNS):
        raise SimError(f"{subckt} {corner.name}: clamp runs missing ({sorted(runs)})")
    i_ref = float(ref.group(1))
    res = Clamp(subckt, corner.name, corner.vdd, clamp_level(cell), -i_ref)
    for run, (xmax, xmin, imax, imin) in runs.items():
        res.runs[run] = {"out_max_v": xmax, "out_min_v": xmin,
                         "i_dev_a": max(abs(imax - i_ref), abs(imin - i_ref))}
    if watch is not None:
        w = watch.copy()
        w.update_from_output(out, ("clamp",))
        res.soa = w.to_dict()
    return res


def check(kit: Kit, spec: Spec, corner: Corner, dut: Dut, cell: Cell, run_dir: Path,
          watch: Watch | None = None) -> Clamp:
    """The clamp alone (a session of its own, for a cell on its own: a planted fault's check); the flow runs it at the end
    of each corner's characterisation deck instead."""
    from . import levelshifter
    _, out = levelshifter.characterise(kit, spec, corner, dut, run_dir, cell, [], watch=watch,
                                       extra=control_lines(spec, corner, cell, watch))
    return parse(out, corner, cell, dut.subckt, watch)


def failures(res: Clamp, spec: Spec) -> list[str]:
    """Why the clamp does not hold (empty: it does)."""
    c = spec.data["isolation"]["clamp"]
    bad = []
    if res.out_frac > float(c["output_max_frac"]):
        bad.append(f"{res.corner}: output {res.out_frac:.3g} x vdd from its clamp level "
                   f"(limit {c['output_max_frac']:g})")
    if res.current_na > float(c["current_max_na"]):
        bad.append(f"{res.corner}: vdd current {res.current_na:.3g} nA off the cell's leakage "
                   f"(limit {c['current_max_na']:g} nA)")
    return bad
