"""Characterise one arc of a non-inverting up-shifter (e.g. i -> o, from the cell's manifest): one
ngspice session per corner and arc that sweeps the spec's input slews x loads with `alter`,
measuring per point

  cell_rise / cell_fall       input 50 % to output 50 % (of each side's own supply)
  rise/fall_transition        output 10-90 % of iovdd (spec thresholds)
  energy per supply per edge  integral of the supply currents over the edge's window
  input charge per edge       integral of the input source current over the input ramp: the
                              charge a driver must deliver during its own transition, Miller
                              charge included (rise/fall capacitance)
  output levels               output settled high / low: the rail-to-rail swing check

and, by operating points, leakage per input state and supply.  Both edges are driven and
reported separately; nothing is mirrored from one edge to the other.
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..cells import Arc
from ..kit import Kit
from ..spec import Corner, Spec
from . import ngspice
from .ngspice import Dut, SimError

SUPPLIES = ("vdd", "iovdd")
SENTINEL = -1.0


@dataclass
class Point:
    slew: float            # ns, 10-90 % input transition
    load: float            # pF
    cell_rise: float       # ns
    cell_fall: float
    rise_transition: float
    fall_transition: float
    energy: dict           # {'rise'|'fall': {'vdd': pJ, 'iovdd': pJ}} from the supplies, leakage removed
    input_charge: dict     # {'rise'|'fall': pC} delivered by the input source
    v_high: float          # V, the output settled after the rising edge
    v_low: float           # V, the output settled after the falling edge


@dataclass
class Result:
    cell: str
    corner: str
    source: str
    vdd: float
    iovdd: float
    points: list[Point] = field(default_factory=list)
    leakage: dict = field(default_factory=dict)   # {'0'|'1': {'vdd': W, 'iovdd': W}}

    def point(self, slew: float, load: float) -> Point:
        for p in self.points:
            if abs(p.slew - slew) < 1e-9 and abs(p.load - load) < 1e-12:
                return p
        raise KeyError((slew, load))

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Result":
        pts = [Point(**p) for p in d.pop("points")]
        return cls(points=pts, **d)


def _timing(spec: Spec) -> tuple[float, float, float]:
    settle = float(spec.sim["settle_ns"])
    t1 = 1.0
    return t1, t1 + settle, t1 + 2 * settle


def deck(kit: Kit, spec: Spec, corner: Corner, dut: Dut, arc: Arc) -> str:
    """The whole sweep of one arc as one deck: the loop runs a fixed number of points, no time
    limits.  The arc's pins are the subcircuit's port names (ours and the kit cell's alike)."""
    i, o = arc.source, arc.sink
    t1, t2, tstop = _timing(spec)
    lo, hi = spec.slew_fraction()
    vdd, vio = corner.vdd, corner.iovdd
    step = float(spec.sim["tstep_ns"])
    ports = " ".join(dut.ports)
    lines = [f"* {dut.subckt} level-shifter characterisation, corner {corner.name}",
             ngspice.models(kit, corner).rstrip(), f".temp {corner.temperature}",
             dut.text.rstrip(),
             f"Vvdd vdd 0 {vdd}", f"Viovdd iovdd 0 {vio}", "Vvss vss 0 0", "Viovss iovss 0 0",
             f"Vin {i} 0 DC 0 PWL(0 0 {t1}n 0 {t1 + 0.1}n {vdd} {t2}n {vdd} {t2 + 0.1}n 0)",
             f"Cload {o} 0 {spec.loads[0]}p",
             f"X1 {ports} {dut.subckt}", ".control"]
    # leakage at each input state, by operating point
    for state, vin in (("0", 0.0), ("1", vdd)):
        lines += [f"alter vin dc = {vin}", "op",
                  f"echo LEAK {state} $&i(vvdd) $&i(viovdd)", "destroy all"]
    n = 0
    for slew in spec.input_slews:
        ramp = slew / (hi - lo)            # 0-100 % ramp for a 10-90 % transition
        for load in spec.loads:
            n += 1
            pwl = f"[ 0 0 {t1}n 0 {t1 + ramp}n {vdd} {t2}n {vdd} {t2 + ramp}n 0 {tstop}n 0 ]"
            w_r, w_f = (t1 - 0.05, t2 - 0.05), (t2 - 0.05, tstop - 0.05)
            lines += [f"alter @vin[pwl] = {pwl}", f"alter cload {load}p",
                      f"tran {step}n {tstop}n 0 {step}n"]
            names = ["tdr", "tdf", "ttr", "ttf", "evr", "eir", "evf", "eif", "qr", "qf", "vh", "vl"]
            lines += [f"let {v} = {SENTINEL}" for v in names]
            lines += [
                f"meas tran tdr trig v({i}) val={vdd / 2} rise=1 targ v({o}) val={vio / 2} rise=1",
                f"meas tran tdf trig v({i}) val={vdd / 2} fall=1 targ v({o}) val={vio / 2} fall=1",
                f"meas tran ttr trig v({o}) val={lo * vio} rise=1 targ v({o}) val={hi * vio} rise=1",
                f"meas tran ttf trig v({o}) val={hi * vio} fall=1 targ v({o}) val={lo * vio} fall=1",
                f"meas tran evr integ i(vvdd) from={w_r[0]}n to={w_r[1]}n",
                f"meas tran eir integ i(viovdd) from={w_r[0]}n to={w_r[1]}n",
                f"meas tran evf integ i(vvdd) from={w_f[0]}n to={w_f[1]}n",
                f"meas tran eif integ i(viovdd) from={w_f[0]}n to={w_f[1]}n",
                f"meas tran qr integ i(vin) from={t1}n to={t1 + ramp}n",
                f"meas tran qf integ i(vin) from={t2}n to={t2 + ramp}n",
                f"meas tran vh find v({o}) at={t2 - 0.1}n",
                f"meas tran vl find v({o}) at={tstop - 0.1}n",
                f"echo POINT {slew} {load} " + " ".join(f"$&{v}" for v in names),
                "destroy all"]
    lines += ["quit", ".endc", ".end"]
    if n != len(spec.input_slews) * len(spec.loads):
        raise SimError("sweep size mismatch")
    return "\n".join(lines) + "\n"


def characterise(kit: Kit, spec: Spec, corner: Corner, dut: Dut, run_dir: Path, arc: Arc) -> Result:
    out = ngspice.run(deck(kit, spec, corner, dut, arc), run_dir, kit, spec, name=f"char_{corner.name}")
    return parse(out, spec, corner, dut)


def parse(out: str, spec: Spec, corner: Corner, dut: Dut) -> Result:
    t1, t2, tstop = _timing(spec)
    res = Result(dut.subckt, corner.name, dut.source, corner.vdd, corner.iovdd)
    for state, i_vdd, i_io in re.findall(r"^LEAK (\S+) (\S+) (\S+)", out, re.M):
        res.leakage[state] = {"vdd": -float(i_vdd) * corner.vdd, "iovdd": -float(i_io) * corner.iovdd}
    if set(res.leakage) != {"0", "1"}:
        raise SimError(f"{dut.subckt} {corner.name}: leakage operating points missing")
    for m in re.finditer(r"^POINT (.*)$", out, re.M):
        vals = [float(v) for v in m.group(1).split()]
        slew, load, tdr, tdf, ttr, ttf, evr, eir, evf, eif, qr, qf, vh, vl = vals
        w_r, w_f = (t2 - t1) * 1e-9, (tstop - t2) * 1e-9
        leak1, leak0 = res.leakage["1"], res.leakage["0"]
        energy = {
            "rise": {"vdd": -evr * corner.vdd - leak1["vdd"] * w_r,
                     "iovdd": -eir * corner.iovdd - leak1["iovdd"] * w_r},
            "fall": {"vdd": -evf * corner.vdd - leak0["vdd"] * w_f,
                     "iovdd": -eif * corner.iovdd - leak0["iovdd"] * w_f}}
        energy = {e: {s: v * 1e12 for s, v in d.items()} for e, d in energy.items()}  # pJ
        res.points.append(Point(slew, load, tdr * 1e9, tdf * 1e9, ttr * 1e9, ttf * 1e9, energy,
                                {"rise": -qr * 1e12, "fall": qf * 1e12}, vh, vl))
    if len(res.points) != len(spec.input_slews) * len(spec.loads):
        raise SimError(f"{dut.subckt} {corner.name}: {len(res.points)} sweep points came back")
    return res


def functional_failures(res: Result, spec: Spec) -> list[str]:
    """Why the output does not follow the input rail to rail (empty: it does)."""
    th = spec.thresholds
    bad = []
    for p in res.points:
        at = f"slew {p.slew} ns, load {p.load} pF"
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = getattr(p, name)
            if v <= 0:
                bad.append(f"{name} not measured at {at}")
        if p.v_high < th["output_high_min_frac"] * res.iovdd:
            bad.append(f"output high only {p.v_high:.3f} V at {at}")
        if p.v_low > th["output_low_max_frac"] * res.iovdd:
            bad.append(f"output low still {p.v_low:.3f} V at {at}")
        if max(p.cell_rise, p.cell_fall) > float(spec.sim["settle_ns"]) / 2:
            bad.append(f"delay past half the settle window at {at}")
    return bad


def limit_failures(res: Result, spec: Spec) -> list[str]:
    """The Liberty's limits must hold for the cell itself: at max_capacitance and the slowest
    input the output's own transition stays within max_transition."""
    lim = spec.limits
    worst = max((p for p in res.points if p.load <= lim["max_capacitance_pf"] + 1e-15),
                key=lambda p: max(p.rise_transition, p.fall_transition))
    t = max(worst.rise_transition, worst.fall_transition)
    if t > lim["max_transition_ns"]:
        return [f"{res.corner}: output transition {t:.4g} ns at {worst.load} pF, input "
                f"{worst.slew} ns exceeds max_transition {lim['max_transition_ns']} ns"]
    return []
