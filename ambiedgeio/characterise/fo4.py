"""The kit's FO4 delay, measured by our flow: the scale on which the sequential benches' delays are
read (Nedovic and Oklobdzija state their results in FO4).

Bench (kit stdcell SPICE netlist, spec pre_layout):

    ideal ramp -> sg13g2_inv_1 -> sg13g2_inv_1 -> [sg13g2_inv_1] -> 4 x sg13g2_inv_1
                  (pre-driver)    (driver)        (measured)        (load, outputs open)

The ideal ramp (0-100 % in sequential.bench.ideal_ramp_ns) is shaped by the two inverters, so the
measured inverter sees a real edge.  FO4 is the mean of its rise and fall delays, 50 % to 50 %.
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
EDGE_NS = 2.0          # time allowed for each edge of the chain to settle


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

    def inst(name: str, a: str, y: str) -> str:
        nets = {**pin, "A": a, "Y": y}
        return f"X{name} {' '.join(nets[p] for p in inv.ports)} {INV}"

    lines = [f"* FO4 of {INV}, corner {corner.name}", ngspice.models(kit, corner).rstrip(),
             f".temp {corner.temperature}", inv.text.rstrip(),
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"Vin in 0 PWL(0 0 {t1}n 0 {t1 + ramp}n {vdd} {t2}n {vdd} {t2 + ramp}n 0)",
             inst("pre", "in", "n1"), inst("drv", "n1", "a"), inst("dut", "a", "y")]
    lines += [inst(f"load{i}", "y", f"open{i}") for i in range(fanout)]
    # a rising ramp reaches the measured inverter's input rising (two inversions): its output falls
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
