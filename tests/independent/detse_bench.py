"""Own SPICE bench for the flip-flop characterisation (Nedovic and Oklobdzija, "Dual-Edge Triggered
Storage Elements and Clocking Strategy for Low-Power Systems", IEEE Transactions on VLSI Systems,
2005, section VI "Results"): the paper's bench as spec.yaml `sequential.bench` defines it, written,
run and read here.  Nothing is imported from the characteriser.

- Timing points: one deck per point: CLK and D ideal ramps (0-100 % in ideal_ramp_ns) through a
  pre-driver and a driver (kit sg13g2_inv_1), the cell, load_count x sg13g2_inv_1 on Q; .measure
  in the netlist gives the pin and Q crossings (50 % of vdd).  The old value is captured by the
  edge one bit period before the edge of interest (dual-edge: the opposite edge; single-edge: the
  previous rising edge).  Where D lands at the pin depends on the drivers, so each point's D
  source is moved until its pin edges are within ACCURACY_PS of the asked t_DC (and t_h), by
  count-limited fixed-point steps.  (Many copies in one netlist cost as much per copy: every copy
  then runs at the step the busiest one needs.)
- Energy: one copy with every supply on its own source (cell, CLK driver, D driver; pre-drivers
  and load on an auxiliary one) and 0 V sources in series with the CLK and D pins; the clock runs
  at the cell's rate, D follows the pattern cyclically (two warm-up bits), changing mid-way
  between capturing edges; waveforms are written with wrdata and integrated here.

t_DC = t(CLK pin) - t(D pin); t_h = t(D pin changes back) - t(CLK pin); t_CQ = t(Q's last crossing
towards the new value) - t(CLK pin), None when Q ends more than 10 % of vdd from the new rail.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import BenchError, _logical_lines, parse_measures  # noqa: F401 (BenchError: this bench's too)

KIT_MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGES = ("rising_edge", "falling_edge")
POLARITIES = ("rise", "fall")          # Q's direction (D going low -> high gives 'rise')

# The bench's own choices.  Maximum time step: on the example dual-edge flop at tt, against a
# 0.5 ps step, 4 ps moved t_CQ by <= 0.28 ps (2 ps: 0.04, 5 ps: 0.4, the characteriser's 10 ps:
# up to 2 ps near the failure edge) at 0.65 s a point; ngspice's own step control without it
# (tmax 20-50 ps) was off by 3-45 ps.  The energy run at 5 ps: energies within 0.21 %, pin
# charges within 0.04 % of a 1 ps run, in 5.5 s (2 ps: 13 s).
T_FIRST_NS = 0.4        # ideal-source time of the edge that captures the old value
TMAX_PS = 4.0           # maximum internal time step of the timing points
ENERGY_TMAX_PS = 5.0    # ... of the energy run
RETRIES = 2             # a run ngspice aborts ("timestep too small") is repeated this often,
RETRY_STEP = 0.97       # each time with the maximum step this much shorter
ACCURACY_PS = 0.5       # pin edges land this close to the asked t_DC / t_h
MAX_CALIBRATION = 5     # fixed-point steps of the D source times (a count, not a time)
SETTLE_FRAC = 0.1       # Q must end within this share of vdd of the new rail
# The energy window: 32 bit periods of a stimulus periodic in 32 bits, so where it starts does
# not matter once the cell runs periodically (a start 0.6 ns from the characteriser's moved no
# energy by more than its step effect); it starts this long after the last warm-up capture.
ENERGY_MARGIN_NS = 0.5


# --- netlists ------------------------------------------------------------------------------------
@dataclass
class Dut:
    name: str
    ports: list[str]
    text: str                   # .subckt ... .ends, ready to include
    mos: int


def read_subckt(netlist: Path, subckt: str, pre_layout: int) -> Dut:
    """The .subckt `subckt` of a CDL (M lines), kit SPICE (X lines) or Magic extraction (X and C
    lines): every kit MOS as an X call with pre_layout set, every node held only by capacitors
    tied to ground (ngspice cannot solve it).  Anything else is refused."""
    lines = _logical_lines(Path(netlist).read_text())
    start = next((k for k, l in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}(\s|$)", l, re.I)), None)
    if start is None:
        raise BenchError(f"{netlist}: no .subckt {subckt}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise BenchError(f"{netlist}: .subckt {subckt} has no .ends")
    ports = lines[start].split()[2:]
    devices, caps = [], []
    for line in lines[start + 1:end]:
        body = line.split("$", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        tok = body.split()
        first_param = next((k for k, t in enumerate(tok) if "=" in t), len(tok))
        kind = tok[0][0].upper()
        if kind in "MX" and first_param >= 6 and KIT_MOS.match(tok[first_param - 1]):
            params = [t for t in tok[first_param:] if not t.lower().startswith("pre_layout=")]
            name = tok[0] if kind == "X" else "X" + tok[0]
            devices.append([name] + tok[1:first_param] + params + [f"pre_layout={pre_layout}"])
        elif kind == "C" and len(tok) >= 4:
            caps.append(tok)
        else:
            raise BenchError(f"{netlist}: element this bench does not model: {body}")
    if not devices:
        raise BenchError(f"{netlist}: no kit MOS device in {subckt}")
    keep = {n for d in devices for n in d[1:5]} | set(ports) | {"0"}
    out = [f".subckt {subckt} {' '.join(ports)}"] + [" ".join(d) for d in devices]
    for c in caps:
        a, b = (n if n in keep else "0" for n in c[1:3])
        if a != b:
            out.append(f"{c[0]} {a} {b} {c[3]}")
    out.append(f".ends {subckt}")
    return Dut(subckt, ports, "\n".join(out) + "\n", len(devices))


# how the bench connects a flip-flop's pins (any case); asynchronous controls held inactive
ROLES = {"d": "d", "clk": "clk", "q": "q", "vdd": "vcell", "vss": "0"}
TIED_HIGH = ("reset_b", "set_b")
LEFT_OPEN = ("q_n",)
# the ring's 3.3 V rails, which pass over a 1.2 V cell without touching a device: only their
# coupling capacitance is in the extraction, and a constant supply is AC ground whatever its level
AC_GROUND = ("iovdd", "iovss")


def connections(dut: Dut, copy: str) -> list[str]:
    nets = []
    for p in dut.ports:
        low = p.lower()
        if low in ROLES:
            r = ROLES[low]
            nets.append(r if r in ("0", "vcell") else f"{r}{copy}")
        elif low in TIED_HIGH:
            nets.append("vcell")
        elif low in AC_GROUND:
            nets.append("0")
        elif low in LEFT_OPEN:
            nets.append(f"open_{low}{copy}")
        else:
            raise BenchError(f"{dut.name}: pin {p} unknown to this bench "
                             f"(ports: {' '.join(dut.ports)})")
    missing = set(ROLES) - {p.lower() for p in dut.ports}
    if missing:
        raise BenchError(f"{dut.name}: no pin {sorted(missing)} (ports: {' '.join(dut.ports)})")
    return nets


# --- conditions ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Setup:
    """One corner of the paper's bench, from spec.yaml (corners, sequential.bench)."""
    corner: str
    models: dict                # 'lv' / 'hv' -> section of cornerMOSlv.lib / cornerMOShv.lib
    vdd: float
    temperature: float
    edges: str                  # 'dual' | 'single'
    t_bit: float                # ns
    ramp: float                 # ns, 0-100 % of the ideal sources
    predriver: str
    driver: str
    load_cell: str
    load_count: int


def setup_from_spec(spec, corner: str, edges: str) -> Setup:
    if edges not in ("dual", "single"):
        raise BenchError(f"edges must be 'dual' or 'single', not {edges!r}")
    c = spec.corners[corner]
    b = spec.data["sequential"]["bench"]
    return Setup(corner, dict(c.models), float(c.vdd), float(c.temperature), edges,
                 1e3 / float(b["bit_rate_mbps"]), float(b["ideal_ramp_ns"]), b["predriver"],
                 b["driver"], b["load_cell"], int(b["load_count"]))


def _ns(t: float) -> str:
    return f"{t:.7g}n"


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{_ns(t)} {v:.6g}" for t, v in points)


def _ramp(t: float, a: float, b: float, ramp: float) -> list[tuple[float, float]]:
    """A linear 0-100 % ramp from a to b centred (50 %) at t."""
    return [(t - ramp / 2, a), (t + ramp / 2, b)]


def kit_cells(kit, s: Setup, pre_layout: int) -> list[Dut]:
    """The kit cells the bench is built of (pre-driver, driver, load), from the kit's netlist."""
    names = dict.fromkeys((s.predriver, s.driver, s.load_cell))
    return [read_subckt(kit.stdcell_spice, n, pre_layout) for n in names]


def _header(kit, s: Setup, dut: Dut, cells: list[Dut], title: str) -> list[str]:
    hv = [f".lib {kit.model_lib('hv')} {s.models['hv']}"] if re.search(r"\ssg13_hv_", dut.text) else []
    return [f"* {title}: {dut.name} at {s.corner}",
            f".lib {kit.model_lib('lv')} {s.models['lv']}", *hv,
            f".temp {s.temperature:g}",
            *(c.text.rstrip() for c in cells), dut.text.rstrip()]


# --- timing points -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    edge: str                   # rising_edge | falling_edge
    pol: str                    # rise | fall (Q's direction)
    t_dc: float                 # ns, asked
    t_h: float | None = None    # ns, asked (None: D never changes back)


@dataclass
class Measured:
    t_dc: float                 # ns, at the pins
    t_h: float | None
    t_cq: float | None          # None: capture failed
    q_end: float                # V at the end of the window


@dataclass
class _Copy:
    point: Point
    t_new: float                # ns, ideal D source: the change to the new value
    t_back: float | None        # ns, ideal D source: the change back


def _edge_time(s: Setup) -> float:
    return T_FIRST_NS + s.t_bit


def _clock_points(s: Setup, edge: str) -> list[tuple[float, float]]:
    return capture_clock(s.vdd, s.edges, edge, T_FIRST_NS, _edge_time(s), s.ramp)


def capture_clock(v: float, edges: str, edge: str, t0: float, te: float, ramp: float) -> list[tuple[float, float]]:
    """The clock of one sweep point: an edge at t0 captures the old value, the edge of interest
    at te (a single-edge cell rises at both, falling half-way between)."""
    if edges == "dual":
        a, b = (v, 0.0) if edge == "rising_edge" else (0.0, v)     # the first edge: the opposite
        return [(0.0, a), *_ramp(t0, a, b, ramp), *_ramp(te, b, a, ramp)]
    if edge != "rising_edge":
        raise BenchError("a single-edge cell has no falling capture edge")
    mid = (t0 + te) / 2
    return [(0.0, 0.0), *_ramp(t0, 0.0, v, ramp), *_ramp(mid, v, 0.0, ramp), *_ramp(te, 0.0, v, ramp)]


def _data_points(s: Setup, c: _Copy) -> list[tuple[float, float]]:
    old, new = (0.0, s.vdd) if c.point.pol == "rise" else (s.vdd, 0.0)
    pts = [(0.0, old), *_ramp(c.t_new, old, new, s.ramp)]
    if c.t_back is not None:
        pts += _ramp(c.t_back, new, old, s.ramp)
    return pts


def _stop(s: Setup, c: _Copy) -> float:
    """The end of a point's window: Q must have settled by then (as long as the characteriser's)."""
    return _edge_time(s) + max(s.t_bit / 2 + 0.2, (c.point.t_h or 0.0) + 0.6)


def point_deck(kit, s: Setup, dut: Dut, cells: list[Dut], c: _Copy) -> str:
    """One timing point: the bench, its stimuli and the crossings it is read by."""
    half, v, p = s.vdd / 2, s.vdd, c.point
    te, stop = _edge_time(s), _stop(s, c)
    ck_dir = "RISE" if p.edge == "rising_edge" else "FALL"
    d_dir, back_dir = ("RISE", "FALL") if p.pol == "rise" else ("FALL", "RISE")
    lines = _header(kit, s, dut, cells, f"independent bench, {p}")
    lines += [f"Vsup vsup 0 {v:g}", f"Vcell vcell 0 {v:g}",
              f"Vcks cks 0 PWL({_pwl(_clock_points(s, p.edge))})",
              f"Vds ds 0 PWL({_pwl(_data_points(s, c))})",
              f"Xckp ckp cks vsup 0 {s.predriver}", f"Xckd clk0 ckp vsup 0 {s.driver}",
              f"Xdp dp ds vsup 0 {s.predriver}", f"Xdd d0 dp vsup 0 {s.driver}",
              f"Xdut {' '.join(connections(dut, '0'))} {dut.name}",
              f"Xld ql q0 vsup 0 {s.load_cell} m={s.load_count}",
              f".tran {TMAX_PS:g}p {_ns(stop)} 0 {TMAX_PS:g}p",
              # pin edges (the first after each source edge) and Q's last crossing towards the new
              # value after the old value's capture; Q before the edge and at the end
              f".measure tran tck WHEN v(clk0)={half:g} {ck_dir}=1 TD={_ns(te - 0.3)}",
              f".measure tran td WHEN v(d0)={half:g} {d_dir}=1 TD={_ns(c.t_new - 0.3)}",
              f".measure tran tq WHEN v(q0)={half:g} {d_dir}=LAST TD={_ns(T_FIRST_NS + 0.3)}",
              f".measure tran qo FIND v(q0) AT={_ns(te)}",
              f".measure tran qe FIND v(q0) AT={_ns(stop - 0.01)}"]
    if c.t_back is not None:
        lines.append(f".measure tran tdb WHEN v(d0)={half:g} {back_dir}=1 TD={_ns(c.t_back - 0.3)}")
    return "\n".join(lines + [".end"]) + "\n"


def _read(s: Setup, c: _Copy, raw: dict[str, float]) -> Measured:
    v = s.vdd
    old, new = (0.0, v) if c.point.pol == "rise" else (v, 0.0)
    for name in ("tck", "td", "qo", "qe") + (("tdb",) if c.t_back is not None else ()):
        if name not in raw:
            raise BenchError(f"{c.point}: no measure {name}: a pin edge is missing")
    if abs(raw["qo"] - old) > SETTLE_FRAC * v:
        raise BenchError(f"{c.point}: Q is {raw['qo']:.3g} V before the edge of interest: the old "
                         f"value was not captured")
    t_ck = raw["tck"] * 1e9
    settled = abs(raw["qe"] - new) <= SETTLE_FRAC * v
    return Measured(t_ck - raw["td"] * 1e9,
                    None if c.t_back is None else raw["tdb"] * 1e9 - t_ck,
                    raw["tq"] * 1e9 - t_ck if settled and "tq" in raw else None, raw["qe"])


@dataclass
class Cost:
    decks: int = 0
    seconds: float = 0.0        # ngspice wall time (one thread: about its CPU time)
    cpu: float = 0.0            # ngspice user + system CPU time


def simulate_points(kit, s: Setup, dut: Dut, cells: list[Dut], points: list[Point], folder: Path,
                    cost: Cost | None = None) -> dict[Point, Measured]:
    """Every point at its asked t_DC (and t_h) at the pins, within ACCURACY_PS: one deck per point.
    The first point of each (edge, polarity) teaches the drivers' delays to the others; then each
    point's D source moves by its own miss until it lands (a fixed-point step, count-limited)."""
    te = _edge_time(s)
    delay: dict[str, float] = {}         # 'clk.<edge>', 'd.<direction>': pin time - source time
    done: dict[Point, Measured] = {}
    order = list(dict.fromkeys(points))
    first = {}
    for p in order:
        first.setdefault((p.edge, p.pol), p)
    for p in list(first.values()) + [p for p in order if p not in first.values()]:
        back = "fall" if p.pol == "rise" else "rise"
        d_ck = delay.get(f"clk.{p.edge}", 0.0)
        c = _Copy(p, te + d_ck - delay.get(f"d.{p.pol}", 0.0) - p.t_dc,
                  None if p.t_h is None else te + d_ck - delay.get(f"d.{back}", 0.0) + p.t_h)
        tag = f"{p.edge}_{p.pol}_dc{p.t_dc * 1e3:.3f}" + \
            ("" if p.t_h is None else f"_h{p.t_h * 1e3:.3f}")
        for it in range(MAX_CALIBRATION):
            raw = run(point_deck(kit, s, dut, cells, c), kit, folder / tag / str(it), cost)
            m = _read(s, c, raw)
            delay[f"clk.{p.edge}"] = raw["tck"] * 1e9 - te
            delay[f"d.{p.pol}"] = raw["td"] * 1e9 - c.t_new
            if c.t_back is not None:
                delay[f"d.{back}"] = raw["tdb"] * 1e9 - c.t_back
            e_dc = m.t_dc - p.t_dc
            e_h = 0.0 if m.t_h is None else m.t_h - p.t_h
            if abs(e_dc) * 1e3 <= ACCURACY_PS and abs(e_h) * 1e3 <= ACCURACY_PS:
                done[p] = m
                break
            c.t_new += e_dc                  # D later lowers t_DC
            if c.t_back is not None:
                c.t_back -= e_h              # the change back earlier lowers t_h
        else:
            raise BenchError(f"{p}: pin edges not within {ACCURACY_PS} ps of the asked times after "
                             f"{MAX_CALIBRATION} steps (see {folder / tag})")
    return done


# --- energy and pin capacitance --------------------------------------------------------------------
@dataclass
class Energy:
    window_ns: tuple[float, float]
    joules: dict[str, float]            # cell, clk_driver, d_driver over the window
    c_clk: dict[str, float]             # pF: rise, fall (mean charge per pin edge / vdd)
    c_d: dict[str, float]
    edges: dict[str, int]               # pin edges counted: clk_rise, clk_fall, d_rise, d_fall
    captured: list[int]                 # Q half a bit after each capturing edge of the window


def _pwl_lines(head: str, pts: list[tuple[float, float]]) -> list[str]:
    """A long PWL over continuation lines."""
    return [f"{head} PWL("] + [f"+ {_pwl(pts[i:i + 6])}" for i in range(0, len(pts), 6)] + ["+ )"]


def _capture_times(s: Setup, n: int) -> list[float]:
    return [T_FIRST_NS + k * s.t_bit for k in range(n)]


def energy_deck(kit, s: Setup, dut: Dut, cells: list[Dut], pattern: str, warm: int,
                out: str) -> tuple[str, tuple]:
    """The clock at the cell's rate, D following the pattern; every supply on its own source."""
    bits = [int(b) for b in pattern]
    stream = [bits[k % len(bits)] for k in range(-warm, len(bits))]    # cyclic warm-up
    v, r = s.vdd, s.ramp
    caps = _capture_times(s, len(stream) + 1)
    # clock: dual-edge cells capture on every edge, a single-edge one on its rising edges and falls
    # mid-way between them; D changes mid-way between capturing edges
    ck, level = [(0.0, 0.0)], 0.0
    for k, t in enumerate(caps):
        if s.edges == "single":
            if k:
                ck += _ramp(t - s.t_bit / 2, v, 0.0, r)
            ck += _ramp(t, 0.0, v, r)
        else:
            ck += _ramp(t, level, v - level, r)
            level = v - level
    d = [(0.0, stream[0] * v)]
    for k in range(1, len(stream)):
        if stream[k] != stream[k - 1]:
            d += _ramp(caps[k] - s.t_bit / 2, stream[k - 1] * v, stream[k] * v, r)
    t0 = caps[warm - 1] + ENERGY_MARGIN_NS
    t1 = t0 + len(bits) * s.t_bit
    stop = t1 + 0.05
    lines = _header(kit, s, dut, cells, "independent energy bench")
    lines += [f"Vcell vcell 0 {v:g}", f"Vaux vaux 0 {v:g}", f"Vckdrv vckdrv 0 {v:g}",
              f"Vddrv vddrv 0 {v:g}",
              *_pwl_lines("Vcks cks 0", ck), *_pwl_lines("Vds ds 0", d),
              f"Xckp ckp cks vaux 0 {s.predriver}", f"Xckd ckout ckp vckdrv 0 {s.driver}",
              "Vckpin ckout clk0 0",
              f"Xdp dp ds vaux 0 {s.predriver}", f"Xdd dout dp vddrv 0 {s.driver}",
              "Vdpin dout d0 0",
              f"Xdut {' '.join(connections(dut, '0'))} {dut.name}",
              f"Xld ql q0 vaux 0 {s.load_cell} m={s.load_count}",
              f".tran {ENERGY_TMAX_PS:g}p {_ns(stop)} 0 {ENERGY_TMAX_PS:g}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
              f"wrdata {out} v(clk0) v(d0) v(q0) i(vckpin) i(vdpin) i(vcell) i(vckdrv) i(vddrv)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", (t0, t1, caps[warm:warm + len(bits)])


def simulate_energy(kit, s: Setup, dut: Dut, cells: list[Dut], pattern: str, warm: int, folder: Path,
                    cost: Cost | None = None) -> Energy:
    deck, (t0, t1, caps) = energy_deck(kit, s, dut, cells, pattern, warm, "wave.txt")
    run(deck, kit, folder, cost)
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    t = data[:, 0] * 1e9
    if t[-1] < t1:
        raise BenchError(f"{folder}: the energy run ended at {t[-1]:.3f} ns, before {t1:.3f} ns")
    vck, vd, vq, ick, idd, icell, ickdrv, iddrv = data[:, 1:9].T
    w = (t >= t0) & (t <= t1)

    def joules(i: np.ndarray) -> float:       # delivered by a source: -v * integral of i(V)
        return float(-_trapezoid(i[w], t[w] * 1e-9) * s.vdd)
    caps_pf, counts = {}, {}
    for pin, (vp, ip) in {"clk": (vck, ick), "d": (vd, idd)}.items():
        per = {"rise": [], "fall": []}
        for tc, rising in _crossings(t, vp, s.vdd / 2, t0, t1):
            win = (t >= tc - s.t_bit / 4) & (t <= tc + s.t_bit / 4)
            per["rise" if rising else "fall"].append(float(_trapezoid(ip[win], t[win] * 1e-9)))
        for k in per:
            counts[f"{pin}_{k}"] = len(per[k])
        # charge flows into the pin on its rising edges and out on its falling ones
        if any(q <= 0 for q in per["rise"]) or any(q >= 0 for q in per["fall"]):
            raise BenchError(f"{folder}: charge into {pin} against the direction of its edge")
        caps_pf[pin] = {k: (abs(float(np.mean(x))) / s.vdd * 1e12 if x else float("nan"))
                        for k, x in per.items()}
    captured = [int(np.interp(tc + s.t_bit / 2 - 0.05, t, vq) > s.vdd / 2) for tc in caps]
    joules_by = {"cell": joules(icell), "clk_driver": joules(ickdrv), "d_driver": joules(iddrv)}
    return Energy((t0, t1), joules_by, caps_pf["clk"], caps_pf["d"], counts, captured)


def _trapezoid(y: np.ndarray, x: np.ndarray) -> float:
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def _crossings(t, v, level, t0, t1) -> list[tuple[float, bool]]:
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    out = []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if t0 < tc < t1:
            out.append((float(tc), bool(v[i + 1] > v[i])))
    return out


# --- running ngspice -----------------------------------------------------------------------------
TRAN = re.compile(rf"^\.tran\s+({NUMBER})p\s+(\S+)\s+0\s+({NUMBER})p$", re.M)


def run(deck: str, kit, folder: Path, cost: Cost | None = None) -> dict[str, float]:
    """One deck in batch in its own folder, one thread; the measures it printed.  ngspice sometimes
    aborts a transient on a step shorter than its minimum next to a source's breakpoint (exit code
    0, or 1 in a deck with .measure only): such a run is repeated with a slightly shorter maximum step, RETRIES times at most."""
    for attempt in range(RETRIES + 1):
        log = _run_once(deck, kit, folder, cost)
        if not re.search(r"timestep too small|simulation\(s\) aborted", log, re.I):
            return parse_measures(log)
        deck = TRAN.sub(lambda m: f".tran {float(m.group(1)) * RETRY_STEP:.6g}p {m.group(2)} 0 "
                                  f"{float(m.group(3)) * RETRY_STEP:.6g}p", deck)
    raise BenchError(f"ngspice in {folder} aborted the transient {RETRIES + 1} times "
                     f"(see {folder / 'ngspice.out'})")


def _run_once(deck: str, kit, folder: Path, cost: Cost | None) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    osdi = "\n".join(f"osdi '{p}'" for p in kit.osdi)
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    t0, r0 = time.monotonic(), os.times()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=1200)
    r1 = os.times()
    log = proc.stdout + proc.stderr
    (folder / "ngspice.out").write_text(log)
    if cost is not None:
        cost.decks += 1
        cost.seconds += time.monotonic() - t0
        cost.cpu += (r1.children_user - r0.children_user) + (r1.children_system - r0.children_system)
    # an aborted transient may also exit non-zero: run() repeats it with a shorter step
    if proc.returncode != 0 and not re.search(r"timestep too small", log, re.I):
        raise BenchError(f"ngspice in {folder}: exit {proc.returncode} (see {folder / 'ngspice.out'})")
    return log
