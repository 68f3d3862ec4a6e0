"""Function and static-hold checks for sequential cells with pins D, CLK and Q (dual- or single-edge),
at the bench of spec.yaml `sequential:` (Nedovic and Oklobdzija, "Dual-Edge Triggered Storage
Elements and Clocking Strategy for Low-Power Systems", section VI "Results"): CLK and D each from an
ideal ramp through a pre-driver and a driver (kit stdcells), Q loaded by load_count x load_cell.
The cell has its own vdd source; drivers and loads have theirs.

Each check is one ngspice run in its own folder, <build>/<cell tag>-<check>-<point>, and returns
a Check: what it saw (values) and what failed (failures, empty = pass).

  function     the spec's pseudo-random bits, D changing once per half clock period (mid-way
               between edges), captured on alternating rising and falling edges; Q after each edge
               must be the bit the cell captures (both edges for `dual`, rising only for `single`),
               within SWING of its rail from SETTLE of a half period after the edge up to the next
               edge.  Where a bit equals the one before, D pulses to the other value and back inside
               the half period (PULSE); the pulse must not reach Q.
  static_hold  the clock stopped high, then low, then high, then low, each for hold_us, with D at
               the other value from the one captured (both stored values at both clock levels):
               Q holds from a half period after the edge to the end of the hold, and the cell's
               vdd current over the last quarter of each hold (settled) stays below
               max_supply_current_ua, average and maximum.
"""
from __future__ import annotations

import random
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..kit import Kit
from ..manifest import passing_rails
from ..spec import Spec
from . import ngspice
from .ngspice import Dut, SimError

SWING = 0.10            # Q within this share of vdd of its rail
SETTLE = 0.5            # Q judged from mid-way after an edge (where D moves) to the next edge ...
PULSE = (0.5, 0.75)     # ... and a data pulse inside the half period, between these shares
HOLD_SETTLED = 0.75     # supply current judged over the last quarter of each hold
# Function checks levels, not delays, but a capture edge is a race (see the cell's CDL): a design
# on its edge came out the same at 2, 5 and 10 ps steps at most, not at 20 ps.
FUNCTION_TMAX_NS = 0.01
SUPPLIES = ("vdd", "vss")
TIES = ("vdd", "vss", "open")


@dataclass(frozen=True)
class Condition:
    """A simulation point: model corner of the lv devices, vdd, temperature."""
    name: str
    models: str
    vdd: float
    temperature: float


def function_points(spec: Spec) -> dict[str, Condition]:
    pts = spec.data["sequential"]["function"]["points"]
    return {n: Condition(n, p["models"], float(p["vdd"]), float(p["temperature"]))
            for n, p in pts.items()}


def corner_condition(spec: Spec, corner: str) -> Condition:
    c = spec.corners[corner]
    return Condition(corner, c.models["lv"], float(c.vdd), float(c.temperature))


@dataclass
class SeqCell:
    """A cell under test: its SPICE subckt, how it captures, and what its other pins get."""
    tag: str                      # names the run folders
    dut: Dut
    edges: str                    # 'dual' or 'single' (rising edges)
    ties: dict = field(default_factory=dict)   # extra port -> 'vdd' | 'vss' | 'open'

    def instance(self, nodes: dict) -> str:
        """X-line in the subckt's own pin order; nodes maps D, CLK, Q, vdd, vss to bench nets."""
        conn = []
        for p in self.dut.ports:
            key = p.lower() if p.lower() in SUPPLIES else p
            if key in nodes:
                conn.append(nodes[key])
            elif self.ties.get(p) == "open":
                conn.append(f"open_{p.lower()}")
            else:
                conn.append(nodes[self.ties[p]])
        return f"Xdut {' '.join(conn)} {self.dut.subckt}"


def load_cell(cdl: Path, spec: Spec, subckt: str | None = None, edges: str | None = None,
              ties: dict | None = None, tag: str | None = None) -> SeqCell:
    """Read a cell for the checks.  The subckt defaults to the file's only .SUBCKT; edges and the
    direction of extra pins come from a manifest.yaml beside the file unless given, and so do the
    ring's rails that only pass over the cell (kit cells and copies elsewhere: give edges, and ties
    such as {'RESET_B': 'vdd', 'Q_N': 'open'})."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise SimError(f"{cdl}: no such netlist")
    if subckt is None:
        names = re.findall(r"^\s*\.subckt\s+(\S+)", cdl.read_text(), re.I | re.M)
        if len(names) != 1:
            raise SimError(f"{cdl}: {len(names)} subckts; name the one to check")
        subckt = names[0]
    manifest = _manifest(cdl, subckt)
    ties = dict(ties or {})
    if manifest:
        edges = edges or manifest.get("edges")
        for pin, attrs in (manifest.get("pins") or {}).items():
            if pin not in ("D", "CLK", "Q") and attrs.get("direction") == "output":
                ties.setdefault(pin, "open")
    if edges not in ("dual", "single"):
        raise SimError(f"{subckt}: edges must be 'dual' or 'single' (manifest or argument), not {edges!r}")
    dut = ngspice.dut_from_file(cdl, subckt, spec.pre_layout)
    ports = dut.ports
    if manifest:
        ground = next(a["ground"] for a in manifest["pins"].values() if a.get("direction") == "output")
        ties = {**passing_rails(manifest.get("supplies", ()), ground, ports), **ties}
    for pin in ("D", "CLK", "Q"):
        if pin not in ports:
            raise SimError(f"{subckt}: no pin {pin} among {ports}")
    if sorted(p.lower() for p in ports if p.lower() in SUPPLIES) != list(SUPPLIES):
        raise SimError(f"{subckt}: supply pins vdd and vss expected among {ports}")
    for pin, to in ties.items():
        if pin not in ports or to not in TIES:
            raise SimError(f"{subckt}: cannot tie {pin} to {to!r} (pins {ports}, ties {TIES})")
    loose = [p for p in ports if p not in ("D", "CLK", "Q") and p.lower() not in SUPPLIES
             and p not in ties]
    if loose:
        raise SimError(f"{subckt}: pins {loose} have no connection; tie them (vdd, vss or open)")
    return SeqCell(tag or cdl.stem, dut, edges, ties)


def _manifest(cdl: Path, subckt: str) -> dict | None:
    path = cdl.parent / "manifest.yaml"
    if not path.is_file():
        return None
    data = yaml.safe_load(path.read_text()) or {}
    return data if data.get("cell") == subckt else None


@dataclass
class Check:
    check: str
    cell: str
    point: str
    values: dict
    failures: list[str]

    @property
    def passed(self) -> bool:
        return not self.failures


# --- the bench ------------------------------------------------------------------------------------

def _bench(kit: Kit, spec: Spec, cell: SeqCell, cond: Condition, clk_pwl: str, d_pwl: str) -> list[str]:
    b = spec.data["sequential"]["bench"]
    cells = {b["predriver"], b["driver"], b["load_cell"]}
    lib = [ngspice.dut_from_file(kit.stdcell_spice, c, spec.pre_layout).text.rstrip() for c in sorted(cells)]
    lines = [f"* {cell.dut.subckt} ({cell.tag}) at {cond.name}",
             f".lib {kit.model_lib('lv')} {cond.models}", f".temp {cond.temperature}",
             *lib, cell.dut.text.rstrip(),
             f"Vcell vcell 0 {cond.vdd}", f"Vdrv vdrv 0 {cond.vdd}", f"Vload vload 0 {cond.vdd}",
             f"Vclk clk_src 0 PWL({clk_pwl})", f"Vd d_src 0 PWL({d_pwl})"]
    # pre-driver then driver: two inversions, so the pin follows its ideal source
    for sig in ("clk", "d"):
        lines += [f"X{sig}_pre {sig}_pre {sig}_src vdrv 0 {b['predriver']}",
                  f"X{sig}_drv {sig} {sig}_pre vdrv 0 {b['driver']}"]
    lines.append(cell.instance({"D": "d", "CLK": "clk", "Q": "q", "vdd": "vcell", "vss": "0"}))
    lines += [f"Xload{i} load{i} q vload 0 {b['load_cell']}" for i in range(int(b["load_count"]))]
    return lines


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def _ramped(levels: list[tuple[float, int]], v0: int, vdd: float, ramp: float) -> str:
    """PWL of a logic signal starting at v0 that takes level v at each t (ns, 50 % of the ramp)."""
    pts, cur = [(0.0, v0 * vdd)], v0
    for t, v in levels:
        if v != cur:
            pts += [(t - ramp / 2, cur * vdd), (t + ramp / 2, v * vdd)]
            cur = v
    return _pwl(pts)


def _run(kit, spec, cell, cond, check, build, lines, tran, probes) -> tuple[Path, list[list[float]]]:
    run_dir = Path(build) / f"{cell.tag}-{check}-{cond.name}"
    dat = f"{check}.dat"
    # gear: trapezoidal integration rings in the supply current over the long steps of a hold
    lines = lines + [".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames", tran,
                     f"wrdata {dat} {' '.join(probes)}", "quit", ".endc", ".end"]
    (run_dir / dat).unlink(missing_ok=True)
    ngspice.run("\n".join(lines) + "\n", run_dir, kit, spec, name=check)
    path = run_dir / dat
    if not path.is_file():
        raise SimError(f"{run_dir}: ngspice wrote no {dat} (see {check}.out)")
    rows = [[float(x) for x in ln.split()] for ln in path.read_text().splitlines()[1:] if ln.strip()]
    if not rows:
        raise SimError(f"{path}: empty")
    return run_dir, rows


def _window(rows, col: int, t0: float, t1: float) -> list[float]:
    """Samples of column col with t0 <= time <= t1 (times in ns)."""
    return [r[col] for r in rows if t0 * 1e-9 <= r[0] <= t1 * 1e-9]


def _level_failure(q: list[float], want: int, vdd: float) -> str | None:
    if not q:
        return "no samples"
    if want and min(q) < (1 - SWING) * vdd:
        return f"Q fell to {min(q):.3f} V (high wanted, >= {(1 - SWING) * vdd:.3f} V)"
    if not want and max(q) > SWING * vdd:
        return f"Q rose to {max(q):.3f} V (low wanted, <= {SWING * vdd:.3f} V)"
    return None


def _capture(cell: SeqCell, rising: bool) -> bool:
    return cell.edges == "dual" or rising


# --- function -------------------------------------------------------------------------------------

WARMUP_EDGES = 2   # one rising, one falling, D at !bits[0]: a known state before the data


def function_stimulus(spec: Spec) -> dict:
    """The function pattern (independent of the cell): bits, slot values, pulses, and coverage."""
    f = spec.data["sequential"]["function"]
    rng = random.Random(int(f["seed"]))
    bits = [rng.getrandbits(1) for _ in range(int(f["bits"]))]
    half = 1e3 / float(f["clock_mhz"]) / 2          # ns
    t_first = half                                  # first (rising) edge, CLK low before
    values = [1 - bits[0]] * WARMUP_EDGES + bits    # value captured at edge j
    edges = [t_first + j * half for j in range(len(values))]
    pulses = [j for j in range(WARMUP_EDGES + 1, len(values)) if values[j] == values[j - 1]]
    cover = {k: 0 for k in (f"{e} {a}->{b}" for e in ("rising", "falling") for a in (0, 1) for b in (0, 1))}
    cover.update({f"pulse {v}->{1 - v} with CLK {lvl}": 0 for v in (0, 1) for lvl in ("low", "high")})
    for j in range(WARMUP_EDGES, len(values)):
        cover[f"{'rising' if j % 2 == 0 else 'falling'} {values[j - 1]}->{values[j]}"] += 1
    for j in pulses:  # slot j lies between edge j-1 and edge j; CLK low before a rising edge
        cover[f"pulse {values[j]}->{1 - values[j]} with CLK {'low' if j % 2 == 0 else 'high'}"] += 1
    return {"bits": bits, "half_ns": half, "values": values, "edges_ns": edges, "pulses": pulses,
            "coverage": cover}


def function(kit: Kit, spec: Spec, cell: SeqCell, point: str | Condition, build: Path) -> Check:
    cond = point if isinstance(point, Condition) else function_points(spec)[point]
    st = function_stimulus(spec)
    half, values, edges = st["half_ns"], st["values"], st["edges_ns"]
    ramp = float(spec.data["sequential"]["bench"]["ideal_ramp_ns"])
    clk = [(t, 1 if j % 2 == 0 else 0) for j, t in enumerate(edges)]
    d = []
    for j, t in enumerate(edges):
        if j in st["pulses"]:
            d += [(t - half + PULSE[0] * half, 1 - values[j]), (t - half + PULSE[1] * half, values[j])]
        else:
            d.append((t - half / 2, values[j]))
    t_end = edges[-1] + half
    lines = _bench(kit, spec, cell, cond, _ramped(clk, 0, cond.vdd, ramp),
                   _ramped(d, values[0], cond.vdd, ramp))
    run_dir, rows = _run(kit, spec, cell, cond, "function", build, lines,
                         f"tran {FUNCTION_TMAX_NS}n {t_end}n 0 {FUNCTION_TMAX_NS}n",
                         ["v(q)", "v(clk)", "v(d)"])
    failures, expected, sampled, highs, lows = [], [], [], [], []
    state = None
    for j, t in enumerate(edges):
        rising = j % 2 == 0
        if _capture(cell, rising):
            state = values[j]
        nxt = edges[j + 1] if j + 1 < len(edges) else t_end
        q = _window(rows, 1, t + SETTLE * half, nxt)
        expected.append(state)
        sampled.append(q[-1] if q else None)
        if q:
            (highs if state else lows).append(min(q) if state else max(q))
        why = _level_failure(q, state, cond.vdd)
        if why:
            kind = "pulse slot" if j + 1 in st["pulses"] else "slot"
            failures.append(f"edge {j} ({'rising' if rising else 'falling'}, D={values[j]}), {kind} "
                            f"{t + SETTLE * half:.2f}-{nxt:.2f} ns: {why}")
    missing = [k for k, n in st["coverage"].items() if n == 0]
    if missing:
        failures.append(f"stimulus does not cover: {', '.join(missing)}")
    values_out = {"point": cond.name, "vdd": cond.vdd, "edges": cell.edges, "clock_mhz": 500 / half,
                  "bits": st["bits"], "expected_q": expected, "q_before_next_edge": sampled,
                  "q_high_min": min(highs) if highs else None, "q_low_max": max(lows) if lows else None,
                  "pulses": len(st["pulses"]), "edges_checked": len(edges),
                  "errors": len(failures), "run_dir": str(run_dir)}
    return Check("function", cell.tag, cond.name, values_out, failures)


# --- static hold ----------------------------------------------------------------------------------

# (CLK level during the hold, D set up for the edge that starts it).  A dual-edge cell stores
# 1, 0, 0, 1; a single-edge one 1, 1, 0, 0: both values at both clock levels either way.
HOLD_PHASES = [(1, 1), (0, 0), (1, 0), (0, 1)]


def static_hold(kit: Kit, spec: Spec, cell: SeqCell, corner: str | Condition, build: Path,
                max_current_ua: float | None = None) -> Check:
    cond = corner if isinstance(corner, Condition) else corner_condition(spec, corner)
    sh = spec.data["sequential"]["static_hold"]
    hold = float(sh["hold_us"]) * 1e3                            # ns
    limit = float(sh["max_supply_current_ua"] if max_current_ua is None else max_current_ua)
    half = 1e3 / float(spec.data["sequential"]["function"]["clock_mhz"]) / 2
    ramp = float(spec.data["sequential"]["bench"]["ideal_ramp_ns"])
    starts = [half + i * hold for i in range(len(HOLD_PHASES))]  # the edge starting each hold
    t_end = starts[-1] + hold
    clk, d, held, state = [], [], [], None
    for (lvl, cap), t in zip(HOLD_PHASES, starts):
        clk.append((t, lvl))
        if _capture(cell, lvl == 1):
            d.append((t - half / 2, cap))                        # set up, captured ...
            state = cap
        d.append((t + half / 2, 1 - state))                     # ... then held against the other value
        held.append(state)
    lines = _bench(kit, spec, cell, cond, _ramped(clk, 0, cond.vdd, ramp),
                   _ramped(d, 1 - HOLD_PHASES[0][1], cond.vdd, ramp))
    run_dir, rows = _run(kit, spec, cell, cond, "static_hold", build, lines,
                         f"tran {half / 100}n {t_end}n 0 {hold / 200}n",
                         ["v(q)", "i(vcell)"])
    failures, phases = [], []
    for (lvl, _), t, state in zip(HOLD_PHASES, starts, held):
        t1 = t + hold
        # Q judged from a half period after the edge (when a running clock's next edge would come:
        # the first edge after a stop is the slowest, its shared nodes having leaked) to the end
        q = _window(rows, 1, t + half, t1)
        # settled: the last quarter, ending a half period before the next edge (before D moves)
        cur = [(r[0], -r[2]) for r in rows
               if (t + HOLD_SETTLED * hold) * 1e-9 <= r[0] <= (t1 - half) * 1e-9]
        name = f"CLK {'high' if lvl else 'low'}, Q={state}, D={1 - state}"
        if not q or len(cur) < 2:
            raise SimError(f"{run_dir}: no samples in hold phase '{name}'")
        avg, peak = _average(cur), max(abs(c) for _, c in cur)
        phases.append({"phase": name, "expected_q": state, "q_min": min(q), "q_max": max(q),
                       "current_avg_na": avg * 1e9, "current_max_na": peak * 1e9})
        why = _level_failure(q, state, cond.vdd)
        if why:
            failures.append(f"{name}: {why}")
        if avg * 1e6 >= limit or peak * 1e6 >= limit:
            failures.append(f"{name}: vdd current {avg * 1e9:.4g} nA average, {peak * 1e9:.4g} nA "
                            f"maximum, limit {limit * 1e3:.4g} nA")
    vals = {"corner": cond.name, "vdd": cond.vdd, "edges": cell.edges, "hold_us": hold / 1e3,
            "limit_ua": limit, "phases": phases,
            "current_max_na": max(p["current_max_na"] for p in phases), "run_dir": str(run_dir)}
    return Check("static_hold", cell.tag, cond.name, vals, failures)


def _average(samples: list[tuple[float, float]]) -> float:
    area = sum((t1 - t0) * (a + b) / 2 for (t0, a), (t1, b) in zip(samples, samples[1:]))
    return area / (samples[-1][0] - samples[0][0])
