"""Characterise the combinational arcs of a cell between the supply domains (kinds 'levelshifter'
and 'isolation': up-shifters, down-shifters, isolation cells; e.g. i -> o, A -> X, ISO -> X, from
the cell's manifest): one ngspice session per corner that reads the leakage at every input state,
then sweeps each arc over the spec's input slews x loads with `alter`, measuring per point

  cell_rise / cell_fall       input 50 % to output 50 % (each of its own supply), by the output's
                              edge: a negative_unate arc's output rises on the input's fall
  rise/fall_transition        output 10-90 % of its own supply (spec thresholds)
  energy per supply per edge  integral of the supply currents over the edge's window (by output edge)
  input charge per edge       integral of the input source current over the input ramp, by the
                              input's own edge: the charge a driver must deliver during its own
                              transition, Miller charge included (rise/fall capacitance)
  output levels               output settled high / low: the rail-to-rail swing check

The arc's input swings over its own domain's supply (0..iovdd for an input from the I/O domain);
every other input sits at the level that lets the arc through (from the output's function: an
isolation cell's ISO at 0 for A -> X, A at 1 for ISO -> X).  Leakage is read by operating
points at every input state.  Both edges are driven and reported separately; nothing is
mirrored.  Every run also feeds the safe-operating-area watch (soa.py) when one is given.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..manifest import Arc, Cell
from ..kit import Kit
from ..spec import Corner, Spec
from . import ngspice
from .ngspice import Dut, SimError
from .soa import Watch

SUPPLIES = ("vdd", "iovdd")
SENTINEL = -1.0


@dataclass
class Point:
    slew: float            # ns, 10-90 % input transition
    load: float            # pF
    cell_rise: float       # ns, the output rising
    cell_fall: float
    rise_transition: float
    fall_transition: float
    energy: dict           # {'rise'|'fall' (output edge): {'vdd': pJ, 'iovdd': pJ}}, leakage removed
    input_charge: dict     # {'rise'|'fall' (input edge): pC} delivered by the input source
    v_high: float          # V, the output settled after it rose
    v_low: float           # V, the output settled after it fell


@dataclass
class Result:
    cell: str
    corner: str
    source: str
    vdd: float
    iovdd: float
    v_in: float = 0.0      # V: the arc input's swing (its domain's supply)
    v_out: float = 0.0     # V: the output's supply
    sense: str = "positive_unate"
    points: list[Point] = field(default_factory=list)
    leakage: dict = field(default_factory=dict)   # {Liberty 'when' of the inputs: {'vdd': W, 'iovdd': W}}
    soa: dict = field(default_factory=dict)       # soa.Watch.to_dict() of the runs (our cells)

    def point(self, slew: float, load: float) -> Point:
        for p in self.points:
            if abs(p.slew - slew) < 1e-9 and abs(p.load - load) < 1e-12:
                return p
        raise KeyError((slew, load))

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "Result":
        d = dict(d)
        pts = [Point(**p) for p in d.pop("points")]
        return cls(points=pts, **d)


# --- what the arc needs of the cell ------------------------------------------------------------
def evaluate(function: str, levels: dict[str, int]) -> int:
    """A Liberty boolean (&, |, !, parentheses, pin names) at the given pin levels."""
    if not re.fullmatch(r"[\w\s&|!()]+", function):
        raise SimError(f"cannot evaluate '{function}' (only &, |, ! and parentheses)")
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(bool(levels[m.group(0)])), function)
    expr = expr.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return int(eval(expr, {"__builtins__": {}}))  # noqa: S307 - True/False and operators only


def side_levels(cell: Cell, arc: Arc) -> dict[str, int]:
    """The other inputs' levels that let `arc` through: the output follows its input there."""
    others = [p.name for p in cell.inputs if p.name != arc.source]
    fn = cell.pins[arc.sink].function
    for combo in itertools.product((0, 1), repeat=len(others)):
        lv = dict(zip(others, combo))
        lo, hi = evaluate(fn, {**lv, arc.source: 0}), evaluate(fn, {**lv, arc.source: 1})
        if lo != hi and (hi > lo) == (arc.sense == "positive_unate"):
            return lv
    raise SimError(f"{cell.name}: no level of {', '.join(others)} lets {arc.key} through as {arc.sense}")


def when(levels: dict[str, int]) -> str:
    """Liberty 'when' of input levels: '!A & ISO'."""
    return " & ".join(p if v else f"!{p}" for p, v in levels.items())


def volts(corner: Corner, domain: str) -> float:
    return getattr(corner, domain)


def _timing(spec: Spec) -> tuple[float, float, float]:
    settle = float(spec.sim["settle_ns"])
    t1 = 1.0
    return t1, t1 + settle, t1 + 2 * settle


def deck(kit: Kit, spec: Spec, corner: Corner, dut: Dut, cell: Cell, arcs: list[Arc],
         port=lambda p: p, watch: Watch | None = None, points=None, extra: list[str] = ()) -> str:
    """One corner's whole characterisation as one deck, one ngspice session: the leakage operating
    points at every input state, then every arc's sweep (a fixed number of points, no time
    limits), then `extra` control lines (an isolation cell's clamp runs).  Every input has its
    own source, held or ramped per arc.  `port` maps our pin names to the subcircuit's (a kit
    cell's may differ); the deck's nets carry the subcircuit's port names.  `watch`: after every
    run, its SOA line tagged 'leak' or 'arc<k>'.  `points`: (slew, load), default the grid."""
    inputs = [p.name for p in cell.inputs if port(p.name) is not None]
    outs = {port(a.sink) for a in arcs} or {port(cell.outputs[0].name)}
    lines = [f"* {dut.subckt} characterisation at corner {corner.name}: {', '.join(a.key for a in arcs)}",
             ngspice.models(kit, corner, dut).rstrip(), f".temp {corner.temperature}",
             dut.text.rstrip(), *ngspice.supplies(corner, dut),
             *(f"V_{port(p)} {port(p)} 0 DC 0 PWL(0 0 1n 0)" for p in inputs),
             *(f"Cload_{o} {o} 0 {spec.loads[0]}p" for o in sorted(outs)),
             f"X1 {' '.join(dut.ports)} {dut.subckt}", ".control"]
    soa = (lambda tag: watch.control_lines(tag)) if watch else (lambda tag: [])
    for k, lv in enumerate(_states(cell, port)):           # leakage at each input state
        lines += [f"alter v_{port(p)} dc = {volts(corner, cell.pins[p].domain) * v}" for p, v in lv.items()]
        lines += ["op", f"echo LEAK {k} $&i(vvdd) $&i(viovdd)", *soa("leak"), "destroy all"]
    for a, arc in enumerate(arcs):
        lines += _arc_lines(spec, corner, cell, arc, a, port, points, soa(f"arc{a}"))
    lines += [*extra, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _arc_lines(spec: Spec, corner: Corner, cell: Cell, arc: Arc, a: int, port, points, soa: list[str]) -> list[str]:
    """One arc's sweep: the other inputs held where they let it through, its input ramped."""
    i, o = port(arc.source), port(arc.sink)
    vin, vout = volts(corner, cell.pins[arc.source].domain), volts(corner, cell.pins[arc.sink].domain)
    t1, t2, tstop = _timing(spec)
    lo, hi = spec.slew_fraction()
    step = float(spec.sim["tstep_ns"])
    lines = []
    for p, v in side_levels(cell, arc).items():
        if port(p) is not None:                  # a kit cell without our enable has nothing to hold
            level = volts(corner, cell.pins[p].domain) * v
            lines.append(f"alter @v_{port(p)}[pwl] = [ 0 {level} {tstop}n {level} ]")
    up, dn = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    # window 1 holds the input's rise, window 2 its fall; the output's edges follow the sense
    w1, w2 = (t1 - 0.05, t2 - 0.05), (t2 - 0.05, tstop - 0.05)
    wr, wf = (w1, w2) if arc.sense == "positive_unate" else (w2, w1)
    out_rise_t, out_fall_t = (t2, tstop) if arc.sense == "positive_unate" else (tstop, t2)
    win = {"r": f"from={wr[0]}n to={wr[1]}n", "f": f"from={wf[0]}n to={wf[1]}n"}
    names = ["tdr", "tdf", "ttr", "ttf", "evr", "eir", "evf", "eif", "qr", "qf", "vh", "vl"]
    for slew, load in points or [(s, c) for s in spec.input_slews for c in spec.loads]:
        ramp = slew / (hi - lo)            # 0-100 % ramp for a 10-90 % transition
        pwl = f"[ 0 0 {t1}n 0 {t1 + ramp}n {vin} {t2}n {vin} {t2 + ramp}n 0 {tstop}n 0 ]"
        lines += [f"alter @v_{i}[pwl] = {pwl}", f"alter cload_{o} {load}p", f"tran {step}n {tstop}n 0 {step}n"]
        lines += [f"let {v} = {SENTINEL}" for v in names]
        # each edge inside its own window, at the output's last crossing of each threshold there:
        # a glitch that a fast 3.3 V input couples onto the output ahead of its edge is not the edge
        lines += [
            f"meas tran ti_r when v({i})={vin / 2} {up}=1 {win['r']}",
            f"meas tran ti_f when v({i})={vin / 2} {dn}=1 {win['f']}",
            f"meas tran to_r when v({o})={vout / 2} rise=last {win['r']}",
            f"meas tran to_f when v({o})={vout / 2} fall=last {win['f']}",
            f"meas tran lo_r when v({o})={lo * vout} rise=last {win['r']}",
            f"meas tran hi_r when v({o})={hi * vout} rise=last {win['r']}",
            f"meas tran hi_f when v({o})={hi * vout} fall=last {win['f']}",
            f"meas tran lo_f when v({o})={lo * vout} fall=last {win['f']}",
            "let tdr = to_r - ti_r", "let tdf = to_f - ti_f", "let ttr = hi_r - lo_r", "let ttf = lo_f - hi_f",
            f"meas tran evr integ i(vvdd) from={wr[0]}n to={wr[1]}n",
            f"meas tran eir integ i(viovdd) from={wr[0]}n to={wr[1]}n",
            f"meas tran evf integ i(vvdd) from={wf[0]}n to={wf[1]}n",
            f"meas tran eif integ i(viovdd) from={wf[0]}n to={wf[1]}n",
            f"meas tran qr integ i(v_{i}) from={t1}n to={t1 + ramp}n",
            f"meas tran qf integ i(v_{i}) from={t2}n to={t2 + ramp}n",
            f"meas tran vh find v({o}) at={out_rise_t - 0.1}n",
            f"meas tran vl find v({o}) at={out_fall_t - 0.1}n",
            f"echo POINT {a} {slew} {load} " + " ".join(f"$&{v}" for v in names), *soa,
            "destroy all"]
    # the input back to rest: the next arc holds it as a side input or ramps it itself
    return lines + [f"alter @v_{i}[pwl] = [ 0 0 {tstop}n 0 ]"]


def characterise(kit: Kit, spec: Spec, corner: Corner, dut: Dut, run_dir: Path, cell: Cell, arcs: list[Arc],
                 port=lambda p: p, watch: Watch | None = None, points=None,
                 extra: list[str] = ()) -> tuple[dict[str, "Result"], str]:
    """Every arc at one corner in one session: {arc key: Result} (each with the SOA of the
    leakage points and its own runs, where a `watch` is given), and ngspice's output, which
    the `extra` runs' own parser reads."""
    text = deck(kit, spec, corner, dut, cell, arcs, port, watch, points, extra)
    out = ngspice.run(text, run_dir, kit, spec, name=f"char_{corner.name}")
    res = {}
    for a, arc in enumerate(arcs):
        res[arc.key] = parse(out, spec, corner, dut, cell, arc, a, port, points)
        if watch is not None:
            w = watch.copy()
            w.update_from_output(out, ("leak", f"arc{a}"))
            res[arc.key].soa = w.to_dict()
    return res, out


def parse(out: str, spec: Spec, corner: Corner, dut: Dut, cell: Cell, arc: Arc, a: int, port=lambda p: p,
          points=None) -> Result:
    t1, t2, tstop = _timing(spec)
    res = Result(dut.subckt, corner.name, dut.source, corner.vdd, corner.iovdd,
                 volts(corner, cell.pins[arc.source].domain), volts(corner, cell.pins[arc.sink].domain),
                 arc.sense)
    states = _states(cell, port)
    for k, i_vdd, i_io in re.findall(r"^LEAK (\d+) (\S+) (\S+)", out, re.M):
        res.leakage[when(states[int(k)])] = {"vdd": -float(i_vdd) * corner.vdd,
                                             "iovdd": -float(i_io) * corner.iovdd}
    if not res.leakage:
        raise SimError(f"{dut.subckt} {corner.name}: leakage operating points missing")
    settled = {e: _settled(cell, arc, port, e) for e in ("rise", "fall")}
    missing = [w for w in settled.values() if w not in res.leakage]
    if missing:
        raise SimError(f"{dut.subckt} {corner.name}: no leakage state {missing[0]}")
    for m in re.finditer(rf"^POINT {a} (.*)$", out, re.M):
        vals = [float(v) for v in m.group(1).split()]
        slew, load, tdr, tdf, ttr, ttf, evr, eir, evf, eif, qr, qf, vh, vl = vals
        w_in_rise, w_in_fall = (t2 - t1) * 1e-9, (tstop - t2) * 1e-9
        w_r, w_f = (w_in_rise, w_in_fall) if arc.sense == "positive_unate" else (w_in_fall, w_in_rise)
        leak_r, leak_f = res.leakage[settled["rise"]], res.leakage[settled["fall"]]
        energy = {
            "rise": {"vdd": -evr * corner.vdd - leak_r["vdd"] * w_r,
                     "iovdd": -eir * corner.iovdd - leak_r["iovdd"] * w_r},
            "fall": {"vdd": -evf * corner.vdd - leak_f["vdd"] * w_f,
                     "iovdd": -eif * corner.iovdd - leak_f["iovdd"] * w_f}}
        energy = {e: {s: v * 1e12 for s, v in d.items()} for e, d in energy.items()}  # pJ
        res.points.append(Point(slew, load, tdr * 1e9, tdf * 1e9, ttr * 1e9, ttf * 1e9, energy,
                                {"rise": -qr * 1e12, "fall": qf * 1e12}, vh, vl))
    want = len(points) if points else len(spec.input_slews) * len(spec.loads)
    if len(res.points) != want:
        raise SimError(f"{dut.subckt} {corner.name}: {len(res.points)} sweep points came back, not {want}")
    return res


def _states(cell: Cell, port) -> list[dict[str, int]]:
    """Every state of the inputs the DUT has, in a fixed order (the leakage operating points)."""
    inputs = [p.name for p in cell.inputs if port(p.name) is not None]
    return [dict(zip(inputs, combo)) for combo in itertools.product((0, 1), repeat=len(inputs))]


def _settled(cell: Cell, arc: Arc, port, out_edge: str) -> str:
    """The input state (a leakage key) the cell rests in after the output's `out_edge`: its
    leakage is what the edge's energy window holds besides the edge."""
    lv = side_levels(cell, arc)
    src = int((out_edge == "rise") == (arc.sense == "positive_unate"))
    return when({p.name: (src if p.name == arc.source else lv[p.name])
                 for p in cell.inputs if port(p.name) is not None})


def functional_failures(res: Result, spec: Spec) -> list[str]:
    """Why the output does not follow the input rail to rail (empty: it does), each reason naming
    its point and the output's edge."""
    th = spec.thresholds
    half = float(spec.sim["settle_ns"]) / 2
    bad = []
    for p in res.points:
        at = f"slew {p.slew} ns, load {p.load} pF"
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = getattr(p, name)
            # a delay may be negative (a down-shifter switches before its 3.3 V input is half-way
            # on a slow edge); the sentinel of a failed measurement is far below any delay
            if v <= (SENTINEL * 1e9 if name.startswith("cell_") else 0):
                bad.append(f"{name} not measured at {at}")
            elif name.startswith("cell_") and v > half:
                bad.append(f"{name} {v:.6g} ns past half the settle window ({half:g} ns) at {at}")
        high, low = th["output_high_min_frac"] * res.v_out, th["output_low_max_frac"] * res.v_out
        if p.v_high < high:
            bad.append(f"output high only {p.v_high:.4f} V (under {high:.4g} V) after its rise at {at}")
        if p.v_low > low:
            bad.append(f"output low still {p.v_low:.4f} V (over {low:.4g} V) after its fall at {at}")
    return bad


def not_functional(runs: dict[str, dict[str, Result]], spec: Spec) -> dict[tuple[str, str], list[str]]:
    """The functional gate over every corner and arc: (corner, arc) -> why that arc does not
    follow its input there (functional_failures), only the failing ones.  Keyed by both, so that
    one failing arc of a corner is never hidden by another that passes."""
    out = {}
    for cn, arcs in runs.items():
        for key, r in arcs.items():
            bad = functional_failures(r, spec)
            if bad:
                out[(cn, key)] = bad
    return out


def missing_runs(runs: dict[str, dict[str, Result]], arcs: list[str], corners: dict[str, Corner],
                 points: list[tuple[float, float]]) -> list[str]:
    """What a set of runs lacks to be every arc at every corner (at its supplies) and every point:
    each missing corner, arc of a corner and point of an arc, by name (empty: nothing), so that
    a gate over the runs cannot pass what was never run."""
    out = [f"{cn}: not run" for cn in corners if cn not in runs]
    out += [f"{cn}: no corner of the spec" for cn in runs if cn not in corners]
    for cn, got in runs.items():
        if cn not in corners:
            continue
        out += [f"{cn} {a}: not run" for a in arcs if a not in got]
        out += [f"{cn} {a}: no arc of the cell" for a in got if a not in arcs]
        for a, r in got.items():
            ran = [(p.slew, p.load) for p in r.points]
            out += [f"{cn} {a}: slew {s} ns, load {c} pF not run" for s, c in points if (s, c) not in ran]
            out += [f"{cn} {a}: slew {s} ns, load {c} pF is no point asked for" for s, c in ran
                    if (s, c) not in points]
            fc = corners[cn]
            if (r.vdd, r.iovdd) != (fc.vdd, fc.iovdd):
                out.append(f"{cn} {a}: run at vdd {r.vdd} V, iovdd {r.iovdd} V, not the corner's "
                           f"{fc.vdd} V, {fc.iovdd} V")
    return out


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


def worse_edge(p: Point) -> float:
    """ns: the slower of the output's two edges at one point."""
    return max(p.cell_rise, p.cell_fall)


def worst_delay(results) -> float:
    """ns: the slower output edge at the slowest point of every Result given (a functional
    corner's arcs)."""
    return max(worse_edge(p) for r in results for p in r.points)
