"""The kit's FO4 delay, measured by our flow: the scale on which the sequential benches' delays are
read (Nedovic and Oklobdzija state their results in FO4).

FO4 as the field measures it: the delay of an inverter in a chain in which every stage drives four
copies of itself, so that the measured inverter's input edge is itself an FO4 edge and the
inverters it drives are loaded as it is.  Bench (kit stdcell SPICE netlist, spec pre_layout), every
inverter a sg13g2_inv_1:

    ideal ramp -> c1 -> c2 -> c3 -> [dut] -> next -> 4 -> 16 (outputs open)

c1, c2, c3 and dut each drive the chain's next stage and three side copies of it; every side copy
drives four inverters, which drive four (outputs open), as `next` does.  Copies with one input and
equal loads switch alike, so a node's side copies are one instance of three in parallel (m=3) and
their loads one of 12, then 48: the bench is the whole tree, not a sample of it.

The depths, measured at tt and ss: three shaping stages hand the measured inverter the chain's own
edge (a fourth moved FO4 by +0.02 %, two instead of three by -0.4 %, an ideal ramp of 1 ps or
200 ps instead of the spec's 50 ps by under 0.01 %).  Every copy off the chain is followed by two
levels of copies: with one (its loads' outputs open) FO4 moved by -0.75 %, since an inverter with
an open output loads its driver more than one that drives four (its output swings within its
input's edge, so its gate-drain charge is drawn there); with three, by under 0.01 %.

`fanout` sets every stage's fan-out alike (fanout=3: each stage drives three copies of itself).
FO4 is the mean of the measured inverter's rise and fall delays, 50 % to 50 %.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..spec import Corner, Spec
from . import ngspice
from .ngspice import SimError

INV = "sg13g2_inv_1"
SENTINEL = -1.0
EDGE_NS = 1.0          # time allowed for each edge to settle (2 ns moved no delay by 0.001 ps)
SHAPING = 3            # FO-loaded stages between the ideal ramp and the measured inverter
TAIL = 2               # levels of copies behind every copy off the chain


@dataclass
class FO4:
    corner: str
    rise: float            # ns, output of the measured inverter rising
    fall: float            # ns
    mean: float            # ns, the FO4 delay
    input_rise: float      # ns, transition at the measured inverter's input (thresholds below)
    input_fall: float
    slew_pct: tuple[float, float]


def _corner(spec: Spec, corner: Corner | str) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in spec.corners:
        raise SimError(f"unknown corner '{corner}': spec.yaml has {', '.join(spec.corners)}")
    return spec.corners[corner]


def chain(fanout: int) -> list[tuple[str, str, str, int]]:
    """Every instance of the bench as (name, input net, output net, copies in parallel): the
    chain's own stages (c1.. ahead of the measured `dut`, `next` after it), each chain node's
    side copies, and the levels of copies behind every copy off the chain."""
    nodes = ["in"] + [f"s{k}" for k in range(1, SHAPING)] + ["a", "y", "z"]
    names = [f"c{k}" for k in range(1, SHAPING + 1)] + ["dut", "next"]
    out = [(name, a, y, 1) for name, a, y in zip(names, nodes, nodes[1:])]
    sides = fanout - 1
    if sides:
        for node in nodes[1:-1]:                 # s1.., a, y: each drives fanout copies of a stage
            out += [(f"{node}_side", node, f"{node}_s", sides)] + _tail(f"{node}_s", sides, fanout)
    return out + _tail("z", 1, fanout)


def _tail(node: str, copies: int, fanout: int) -> list[tuple[str, str, str, int]]:
    """What `copies` inverters at `node` drive: fanout copies each, TAIL levels deep, the last
    level's outputs open."""
    out, a = [], node
    for level in range(1, TAIL + 1):
        copies *= fanout
        out.append((f"{node}_t{level}", a, f"{node}_{level}", copies))
        a = f"{node}_{level}"
    return out


def deck(kit: Kit, spec: Spec, corner: Corner, fanout: int = 4,
         slew_pct: tuple[float, float] | None = None) -> str:
    if fanout < 1:
        raise SimError(f"fanout must be at least 1, not {fanout}")
    lo, hi = slew_pct or (100 * f for f in spec.slew_fraction())
    vdd = corner.vdd
    ramp = float(spec.data["sequential"]["bench"]["ideal_ramp_ns"])
    step = float(spec.sim["tstep_ns"])
    inv = ngspice.dut_from_file(kit.stdcell_spice, INV, spec.pre_layout)
    t1, t2 = 0.5, 0.5 + EDGE_NS
    tstop = t2 + EDGE_NS
    pin = {p: p for p in inv.ports}                      # Y A VDD VSS, by name

    # ngspice multiplies every device of an instance by its m: m=4 gave the delays of four separate
    # instances to the last digit printed (its warning that the kit MOS .subckt line's own m
    # overrides the hierarchy does not bite here)
    def inst(name: str, a: str, y: str, copies: int) -> str:
        nets = {**pin, "A": a, "Y": y}
        return f"X{name} {' '.join(nets[p] for p in inv.ports)} {INV}" + (f" m={copies}" if copies > 1 else "")

    lines = [f"* FO{fanout} chain of {INV}, corner {corner.name}", ngspice.models(kit, corner).rstrip(),
             f".temp {corner.temperature}", inv.text.rstrip(),
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"Vin in 0 PWL(0 0 {t1}n 0 {t1 + ramp}n {vdd} {t2}n {vdd} {t2 + ramp}n 0)"]
    lines += [inst(*i) for i in chain(fanout)]
    # whichever way the measured input moves first, y falls after a rises and rises after a falls
    meas = [f"meas tran tfall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
            f"meas tran trise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
            f"meas tran sa_r trig v(a) val={lo / 100 * vdd} rise=1 targ v(a) val={hi / 100 * vdd} rise=1",
            f"meas tran sa_f trig v(a) val={hi / 100 * vdd} fall=1 targ v(a) val={lo / 100 * vdd} fall=1"]
    names = ("trise", "tfall", "sa_r", "sa_f")
    lines += [".control", f"tran {step}n {tstop}n 0 {step}n"]
    lines += [f"let {n} = {SENTINEL}" for n in names] + meas
    lines += ["echo FO4 " + " ".join(f"$&{n}" for n in names), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(kit: Kit, spec: Spec, corner: Corner | str, run_dir: Path, fanout: int = 4,
            slew_pct: tuple[float, float] | None = None) -> FO4:
    """Simulate the bench at a spec corner; delays and transitions in ns."""
    c = _corner(spec, corner)
    pct = tuple(slew_pct or (100 * f for f in spec.slew_fraction()))
    out = ngspice.run(deck(kit, spec, c, fanout, pct), run_dir, kit, spec, name=f"fo{fanout}_{c.name}")
    m = re.search(r"^FO4 (\S+) (\S+) (\S+) (\S+)", out, re.M)
    if not m:
        raise SimError(f"FO4 bench at {c.name}: no result (see {run_dir})")
    trise, tfall, sr, sf = (float(v) * 1e9 for v in m.groups())
    if min(trise, tfall, sr, sf) <= 0:
        raise SimError(f"FO4 bench at {c.name}: the chain did not switch "
                       f"(rise {trise}, fall {tfall}, input {sr}/{sf} ns; see {run_dir})")
    return FO4(c.name, trise, tfall, (trise + tfall) / 2, sr, sf, pct)
