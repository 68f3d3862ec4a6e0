"""The kit's FO4 delay by a bench of its own (nothing of the characteriser): the textbook chain
in which every stage is FANOUT times the size of the one before it, so that each drives exactly
FANOUT copies of itself.  A stage of k x sg13g2_inv_1 in parallel switches as one inverter does
(its copies share input and output and switch alike), so the measured stage, whatever its size,
is one inverter driving four, driven by one that drives four.

    PULSE -> x1 -> x4 -> x16 -> [x64] -> x256 -> x1024 -> x4096 (outputs open)

Three stages ahead of the measured one turn the ideal edge into the chain's own, three behind it
load its load as the chain goes on (at tt and ss, four each way moved FO4 by +0.014 %, two ahead
by -0.38 %, two behind by +0.01 %, a 100 ps PULSE edge instead of 20 ps by under 0.001 ps).  A stage of
k copies is a renamed copy of the kit's sg13g2_inv_1 with the multiplier m of every kit MOS call
set to k (the kit MOS subcircuit passes it to PSP's mult: every current and charge times k).

The bench writes the measured stage's input and output with wrdata and finds their 50 % of vdd
crossings here (linear between points): fall is the output's falling crossing after the input's
rising one, rise the other way round; FO4 their mean.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .detse_bench import BenchError, Dut, _crossings, read_subckt, run

INV = "sg13g2_inv_1"
FANOUT = 4
AHEAD = 3              # stages between the source and the measured one
BEHIND = 3             # stages after it; the last one's outputs open
EDGE_PS = 20.0         # the PULSE's own rise and fall (0-100 %)
T0_NS = 0.2            # first edge of the PULSE
HOLD_NS = 1.2          # each edge's time to pass down the chain
TMAX_PS = 1.0          # maximum internal step (0.5 ps moved no delay by 0.002 ps)


@dataclass(frozen=True)
class FO4:
    corner: str
    rise: float            # ns, measured stage's output rising
    fall: float
    mean: float


def sized(inv: Dut, copies: int) -> Dut:
    """`inv` as `copies` inverters in parallel: every kit MOS call with m=copies."""
    name = f"{inv.name}_m{copies}"
    lines = []
    for line in inv.text.splitlines():
        tok = line.split()
        if tok[0].lower() in (".subckt", ".ends"):
            tok = [tok[0], name] + tok[2:]
        elif tok[0][0] in "Xx":
            tok = [t for t in tok if not t.lower().startswith("m=")] + [f"m={copies}"]
        lines.append(" ".join(tok))
    return Dut(name, inv.ports, "\n".join(lines) + "\n", inv.mos)


def _call(inv: Dut, name: str, a: str, y: str) -> str:
    nets = {"a": a, "y": y, "vdd": "vdd", "vss": "0"}
    try:
        return f"X{name} {' '.join(nets[p.lower()] for p in inv.ports)} {inv.name}"
    except KeyError as exc:
        raise BenchError(f"{inv.name}: port {exc} unknown to this bench (ports: {' '.join(inv.ports)})") from None


def deck(kit, spec, corner: str, inv: Dut) -> str:
    c = spec.corners[corner]
    sizes = [FANOUT ** k for k in range(AHEAD + 1 + BEHIND)]
    cells = [sized(inv, k) for k in sizes]
    nets = ["src"] + [f"n{k}" for k in range(1, len(sizes))] + ["open"]
    nets[AHEAD], nets[AHEAD + 1] = "a", "y"                  # the measured stage's input and output
    stop = T0_NS + 2 * (EDGE_PS * 1e-3 + HOLD_NS)
    lines = [f"* independent FO{FANOUT} chain of {INV} at {corner}",
             f".lib {kit.model_lib('lv')} {c.models['lv']}", f".temp {c.temperature:g}",
             *(x.text.rstrip() for x in cells),
             f"Vdd vdd 0 {c.vdd:g}",
             f"Vsrc src 0 PULSE(0 {c.vdd:g} {T0_NS:g}n {EDGE_PS:g}p {EDGE_PS:g}p {HOLD_NS:g}n {2 * stop:g}n)"]
    lines += [_call(x, f"s{k}", nets[k], nets[k + 1]) for k, x in enumerate(cells)]
    return "\n".join(lines + _transient(stop)) + "\n"


def _once(crossings: list[tuple[float, bool]]) -> list[tuple[float, bool]]:
    """A sample lying exactly on the level is two sign changes at one time: one crossing."""
    out = []
    for c in crossings:
        if not out or abs(c[0] - out[-1][0]) > 1e-12 or c[1] != out[-1][1]:
            out.append(c)
    return out


def _transient(stop: float) -> list[str]:
    """The run: the measured stage's input a and output y written to wave.txt for the reader."""
    return [f".tran {TMAX_PS:g}p {stop:.6g}n 0 {TMAX_PS:g}p",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
            "wrdata wave.txt v(a) v(y)", "quit", ".endc", ".end"]


def delays(t: np.ndarray, a: np.ndarray, y: np.ndarray, vdd: float) -> tuple[float, float]:
    """(rise, fall) in ns: from each crossing of the input to the output's next crossing, which
    must go the other way."""
    ins, outs = _once(_crossings(t, a, vdd / 2, t[0], t[-1])), _once(_crossings(t, y, vdd / 2, t[0], t[-1]))
    if len(ins) != 2 or len(outs) != 2 or ins[0][1] == ins[1][1]:
        raise BenchError(f"the measured stage did not switch once each way (input {ins}, output {outs})")
    got = {}
    for tc, rising in ins:
        nxt = next((o for o in outs if o[0] > tc), None)
        if nxt is None or nxt[1] == rising:
            raise BenchError(f"no output edge against the input's at {tc:.4f} ns (output {outs})")
        got["fall" if rising else "rise"] = nxt[0] - tc
    return got["rise"], got["fall"]


def measure(kit, spec, corner: str, folder: Path) -> FO4:
    inv = read_subckt(kit.stdcell_spice, INV, spec.pre_layout)
    run(deck(kit, spec, corner, inv), kit, folder)
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    t, a, y = data[:, 0] * 1e9, data[:, 1], data[:, 2]
    rise, fall = delays(t, a, y, spec.corners[corner].vdd)
    return FO4(corner, rise, fall, (rise + fall) / 2)


# --- the kit's own characterisation, read where its table is sharp ----------------------------
def driven_deck(kit, spec, corner: str, inv: Dut, loads: int) -> str:
    """sg13g2_inv_1 driven by one like it (itself driven by one more from the PULSE) and loaded
    by `loads` like it, outputs open: its input edge is one inverter's into one gate, 18-21 ps
    (20-80 %) at tt, on the first row of the kit Liberty's table, where the input's shape moves
    the delay least."""
    c = spec.corners[corner]
    stop = T0_NS + 2 * (EDGE_PS * 1e-3 + HOLD_NS)
    lines = [f"* {INV} driven by one like it, {loads} like it as load, {corner}",
             f".lib {kit.model_lib('lv')} {c.models['lv']}", f".temp {c.temperature:g}",
             inv.text.rstrip(), f"Vdd vdd 0 {c.vdd:g}",
             f"Vsrc src 0 PULSE(0 {c.vdd:g} {T0_NS:g}n {EDGE_PS:g}p {EDGE_PS:g}p {HOLD_NS:g}n {2 * stop:g}n)",
             _call(inv, "pre", "src", "n1"), _call(inv, "drv", "n1", "a"), _call(inv, "dut", "a", "y")]
    lines += [_call(inv, f"load{k}", "y", f"open{k}") for k in range(loads)]
    return "\n".join(lines + _transient(stop)) + "\n"


def transitions(t: np.ndarray, a: np.ndarray, vdd: float, frac: tuple[float, float]) -> tuple[float, float]:
    """(rising, falling) transition of the input in ns between the fractions `frac` of vdd."""
    lo = _once(_crossings(t, a, frac[0] * vdd, t[0], t[-1]))
    hi = _once(_crossings(t, a, frac[1] * vdd, t[0], t[-1]))
    if len(lo) != 2 or len(hi) != 2:
        raise BenchError(f"the input did not pass {frac} of vdd once each way ({lo}, {hi})")
    return hi[0][0] - lo[0][0], lo[1][0] - hi[1][0]


@dataclass(frozen=True)
class Driven:
    rise: float            # ns, delays of the driven inverter
    fall: float
    input_rise: float      # ns, its input's transitions between the Liberty's slew thresholds
    input_fall: float


def driven(kit, spec, corner: str, loads: int, frac: tuple[float, float], folder: Path) -> Driven:
    inv = read_subckt(kit.stdcell_spice, INV, spec.pre_layout)
    run(driven_deck(kit, spec, corner, inv, loads), kit, folder)
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    t, a, y = data[:, 0] * 1e9, data[:, 1], data[:, 2]
    vdd = spec.corners[corner].vdd
    return Driven(*delays(t, a, y, vdd), *transitions(t, a, vdd, frac))
