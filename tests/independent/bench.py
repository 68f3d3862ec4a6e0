"""Own SPICE bench for the up-shifter: one ngspice deck per (corner, slew, load) point with a
PULSE input (one rising and one falling edge) and .measure statements in the netlist, plus a
DC deck per corner for the static currents.  Results are read from ngspice's stdout here.

Definitions (those the Liberty claims to follow):
- delay: input at 50 % of vdd to output at 50 % of iovdd; transition: output 10-90 % of iovdd.
- ramp: linear, 0-100 % in slew/0.8 (so 10-90 % takes `slew`; thresholds from Conditions).
- edge energy from a supply: integral of its power over the edge window, which starts at the
  start of the input ramp and ends WINDOW_NS later; the final state's static power times the
  window is removed, and for iovdd on a rising output also C_load * iovdd^2.
- input capacitance: charge delivered by the input source during its ramp, over vdd.
- leakage: static power per supply at a DC operating point, input low and input high.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

KIT_MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# --- the device under test ---------------------------------------------------------------------
@dataclass
class Dut:
    name: str
    ports: list[str]
    text: str                      # the cleaned .subckt ... .ends, ready to include
    grounded: list[str] = field(default_factory=list)   # capacitor-only nodes tied to 0
    mos: int = 0


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def load_dut(netlist: Path, subckt: str, pre_layout: int) -> Dut:
    """The extracted .subckt with pre_layout set on every kit MOS call, and every node that only
    capacitors hold (rail pieces touching no device, not a port) renamed to ground: ngspice
    cannot solve a node held only by capacitors."""
    lines = _logical_lines(Path(netlist).read_text())
    start = next((k for k, l in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(subckt)}(\s|$)", l, re.I)), None)
    if start is None:
        raise BenchError(f"{netlist}: no .subckt {subckt}")
    end = next(k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I))
    ports = lines[start].split()[2:]
    devices, caps = [], []
    for line in lines[start + 1:end]:
        body = line.split("$", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        kind = body[0].upper()
        if kind == "X":
            devices.append(body.split())
        elif kind == "C":
            caps.append(body.split())
        else:
            raise BenchError(f"{netlist}: element this bench does not model: {body}")
    device_nodes: set[str] = set()
    out = [f".subckt {subckt} {' '.join(ports)}"]
    mos = 0
    for tok in devices:
        first_param = next((k for k, t in enumerate(tok) if "=" in t), len(tok))
        model = tok[first_param - 1]
        device_nodes.update(tok[1:first_param - 1])
        if KIT_MOS.match(model):
            mos += 1
            tok = [t for t in tok if not t.lower().startswith("pre_layout=")]
            tok.append(f"pre_layout={pre_layout}")
        out.append(" ".join(tok))
    keep = device_nodes | set(ports) | {"0"}
    grounded = sorted({n for c in caps for n in c[1:3] if n not in keep})
    for c in caps:
        a, b = (n if n in keep else "0" for n in c[1:3])
        if a == b:          # both ends grounded (or a self-loop): carries no charge
            continue
        out.append(f"{c[0]} {a} {b} {c[3]}")
    out.append(f".ends {subckt}")
    if mos == 0:
        raise BenchError(f"{netlist}: no kit MOS device in {subckt}")
    return Dut(subckt, ports, "\n".join(out) + "\n", grounded, mos)


# --- decks -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Conditions:
    """One corner: model sections, supplies, temperature (from the spec)."""
    name: str
    lv: str
    hv: str
    vdd: float
    iovdd: float
    temperature: float
    delay_frac: float = 0.5        # delay threshold, share of each pin's own supply
    slew_lo: float = 0.1           # output transition thresholds, share of iovdd
    slew_hi: float = 0.9


WINDOW_NS = 8.0       # each edge gets this long to settle (the Liberty's own ~8 ns window)
T0_NS = 1.0           # first input edge; the circuit sits at its DC operating point before it
TSTEP_PS = 1.0        # print step; .measure interpolates between computed points
TMAX_PS = 2.0         # maximum internal step (2 ps against 1 ps moved no figure by 0.1 %)


def _header(kit, cond: Conditions, dut: Dut) -> list[str]:
    return [f"* independent bench: {dut.name} at {cond.name}",
            f".lib {kit.model_lib('lv')} {cond.lv}",
            f".lib {kit.model_lib('hv')} {cond.hv}",
            f".temp {cond.temperature:g}",
            dut.text.rstrip(),
            f"Vvdd nvdd 0 DC {cond.vdd:g}",
            f"Viovdd niovdd 0 DC {cond.iovdd:g}"]


def _instance(dut: Dut) -> str:
    # the bench's nets are named after the cell's pins; grounds go to 0
    conn = {"vdd": "nvdd", "iovdd": "niovdd", "vss": "0", "iovss": "0", "i": "nin", "o": "nout"}
    missing = [p for p in dut.ports if p.lower() not in conn]
    if missing:
        raise BenchError(f"{dut.name}: port(s) {missing} unknown to this bench")
    return "Xdut " + " ".join(conn[p.lower()] for p in dut.ports) + f" {dut.name}"


def edge_deck(kit, cond: Conditions, dut: Dut, slew_ns: float, load_pf: float) -> str:
    """One rising then one falling input edge, each followed by a WINDOW_NS settle window."""
    ramp = slew_ns / (cond.slew_hi - cond.slew_lo)        # 0-100 % of the linear ramp
    t_r, t_f = T0_NS, T0_NS + WINDOW_NS
    t_end = t_f + WINDOW_NS
    vdd, io = cond.vdd, cond.iovdd
    i50, o50 = cond.delay_frac * vdd, cond.delay_frac * io
    o10, o90 = cond.slew_lo * io, cond.slew_hi * io
    n = lambda t: f"{t:.6g}n"     # noqa: E731  (ns literal)
    lines = _header(kit, cond, dut) + [
        f"Vin nin 0 PULSE(0 {vdd:g} {n(t_r)} {n(ramp)} {n(ramp)} {n(WINDOW_NS - ramp)} "
        f"{n(4 * WINDOW_NS)})",
        _instance(dut),
        f"Cload nout 0 {load_pf:g}p",
        f".tran {TSTEP_PS:g}p {n(t_end)} 0 {TMAX_PS:g}p",
        # output levels: before the rise, at the end of each window (unateness, full swing)
        f".measure tran vo_start FIND v(nout) AT={n(t_r)}",
        f".measure tran vo_after_rise FIND v(nout) AT={n(t_f)}",
        f".measure tran vo_after_fall FIND v(nout) AT={n(t_end)}",
        # delays and transitions (first crossing after each input edge)
        f".measure tran cell_rise TRIG v(nin) VAL={i50:g} RISE=1 TARG v(nout) VAL={o50:g} RISE=1",
        f".measure tran cell_fall TRIG v(nin) VAL={i50:g} FALL=1 TARG v(nout) VAL={o50:g} FALL=1",
        f".measure tran rise_transition TRIG v(nout) VAL={o10:g} RISE=1 "
        f"TARG v(nout) VAL={o90:g} RISE=1",
        f".measure tran fall_transition TRIG v(nout) VAL={o90:g} FALL=1 "
        f"TARG v(nout) VAL={o10:g} FALL=1",
        # supply charge per window (i(V) is positive into the + node: a delivering supply is < 0)
        f".measure tran q_vdd_rise INTEG i(Vvdd) FROM={n(t_r)} TO={n(t_f)}",
        f".measure tran q_iovdd_rise INTEG i(Viovdd) FROM={n(t_r)} TO={n(t_f)}",
        f".measure tran q_vdd_fall INTEG i(Vvdd) FROM={n(t_f)} TO={n(t_end)}",
        f".measure tran q_iovdd_fall INTEG i(Viovdd) FROM={n(t_f)} TO={n(t_end)}",
        # input source charge over each ramp
        f".measure tran q_in_rise INTEG i(Vin) FROM={n(t_r)} TO={n(t_r + ramp)}",
        f".measure tran q_in_fall INTEG i(Vin) FROM={n(t_f)} TO={n(t_f + ramp)}",
        # supply currents in the last 0.5 ns of each window: settled means equal to the DC ones
        f".measure tran i_vdd_end_rise AVG i(Vvdd) FROM={n(t_f - 0.5)} TO={n(t_f)}",
        f".measure tran i_iovdd_end_rise AVG i(Viovdd) FROM={n(t_f - 0.5)} TO={n(t_f)}",
        f".measure tran i_vdd_end_fall AVG i(Vvdd) FROM={n(t_end - 0.5)} TO={n(t_end)}",
        f".measure tran i_iovdd_end_fall AVG i(Viovdd) FROM={n(t_end - 0.5)} TO={n(t_end)}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


EDGE_MEASURES = ("vo_start", "vo_after_rise", "vo_after_fall", "cell_rise", "cell_fall",
                 "rise_transition", "fall_transition", "q_vdd_rise", "q_iovdd_rise",
                 "q_vdd_fall", "q_iovdd_fall", "q_in_rise", "q_in_fall", "i_vdd_end_rise",
                 "i_iovdd_end_rise", "i_vdd_end_fall", "i_iovdd_end_fall")


def static_deck(kit, cond: Conditions, dut: Dut) -> str:
    """DC operating points with the input low and high: supply currents and output level."""
    vdd = cond.vdd
    lines = _header(kit, cond, dut) + [
        "Vin nin 0 DC 0",
        _instance(dut),
        f".dc Vin 0 {vdd:g} {vdd:g}",
        ".measure dc i_vdd_low FIND i(Vvdd) AT=0",
        ".measure dc i_iovdd_low FIND i(Viovdd) AT=0",
        ".measure dc vo_low FIND v(nout) AT=0",
        f".measure dc i_vdd_high FIND i(Vvdd) AT={vdd:g}",
        f".measure dc i_iovdd_high FIND i(Viovdd) AT={vdd:g}",
        f".measure dc vo_high FIND v(nout) AT={vdd:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


STATIC_MEASURES = ("i_vdd_low", "i_iovdd_low", "vo_low", "i_vdd_high", "i_iovdd_high", "vo_high")


# --- running ngspice ---------------------------------------------------------------------------
def run(kit, deck: str, folder: Path, expect: tuple[str, ...]) -> dict[str, float]:
    """Run one deck in batch in its own folder (one thread) and return the named measures."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = "\n".join(f"osdi '{p}'" for p in kit.osdi)
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.out").write_text(log)
    values = parse_measures(log)
    missing = [m for m in expect if m not in values]
    if proc.returncode != 0 or missing:
        raise BenchError(f"ngspice in {folder}: exit {proc.returncode}, missing {missing} "
                         f"(see {folder / 'ngspice.out'})")
    return values


def parse_measures(log: str) -> dict[str, float]:
    """`name = value ...` lines of ngspice's measure report; the first number after '='."""
    out: dict[str, float] = {}
    for m in re.finditer(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})", log, re.M | re.I):
        out.setdefault(m.group(1).lower(), float(m.group(2)))
    return out


# --- from raw measures to Liberty quantities ---------------------------------------------------
@dataclass
class Static:
    """Static power per supply (pW) by input state ('i' high, '!i' low) and output levels."""
    power: dict[tuple[str, str], float]
    vo_low: float
    vo_high: float


def static_figures(cond: Conditions, raw: dict[str, float]) -> Static:
    pw = lambda v, i: -v * i * 1e12   # noqa: E731  (delivered power in pW)
    return Static({("!i", "vdd"): pw(cond.vdd, raw["i_vdd_low"]),
                   ("!i", "iovdd"): pw(cond.iovdd, raw["i_iovdd_low"]),
                   ("i", "vdd"): pw(cond.vdd, raw["i_vdd_high"]),
                   ("i", "iovdd"): pw(cond.iovdd, raw["i_iovdd_high"])},
                  raw["vo_low"], raw["vo_high"])


@dataclass
class Edge:
    """Liberty quantities of one point, in Liberty units (ns, pF, pJ)."""
    slew: float
    load: float
    values: dict[str, float]         # cell_rise, rise_power@iovdd, rise_capacitance, ...
    sense: str | None                # positive_unate / negative_unate / None (no clean swing)
    settled: dict[str, float]        # end-of-window / DC static power per supply (diagnostics)


def edge_figures(cond: Conditions, slew: float, load: float, raw: dict[str, float],
                 static: Static, high_frac: float, low_frac: float) -> Edge:
    w = WINDOW_NS * 1e-9
    vdd, io = cond.vdd, cond.iovdd
    p = static.power                                     # pW
    energy = lambda v, q: -v * q * 1e12                   # noqa: E731  pJ from charge (C)
    leak = lambda pw: pw * 1e-12 * w * 1e12               # noqa: E731  pJ over the window
    values = {
        "cell_rise": raw["cell_rise"] * 1e9,
        "cell_fall": raw["cell_fall"] * 1e9,
        "rise_transition": raw["rise_transition"] * 1e9,
        "fall_transition": raw["fall_transition"] * 1e9,
        # after the rising edge the input is high (state 'i'); after the falling one low ('!i')
        "rise_power@iovdd": energy(io, raw["q_iovdd_rise"]) - leak(p[("i", "iovdd")])
                            - load * io ** 2,
        "fall_power@iovdd": energy(io, raw["q_iovdd_fall"]) - leak(p[("!i", "iovdd")]),
        "rise_power@vdd": energy(vdd, raw["q_vdd_rise"]) - leak(p[("i", "vdd")]),
        "fall_power@vdd": energy(vdd, raw["q_vdd_fall"]) - leak(p[("!i", "vdd")]),
        "rise_capacitance": -raw["q_in_rise"] / vdd * 1e12,
        "fall_capacitance": raw["q_in_fall"] / vdd * 1e12,
    }
    low, high = low_frac * io, high_frac * io
    starts_low = raw["vo_start"] <= low
    if starts_low and raw["vo_after_rise"] >= high and raw["vo_after_fall"] <= low:
        sense = "positive_unate"
    elif raw["vo_start"] >= high and raw["vo_after_rise"] <= low and raw["vo_after_fall"] >= high:
        sense = "negative_unate"
    else:
        sense = None
    settled = {
        "vdd@i": -vdd * raw["i_vdd_end_rise"] * 1e12 / p[("i", "vdd")],
        "iovdd@i": -io * raw["i_iovdd_end_rise"] * 1e12 / p[("i", "iovdd")],
        "vdd@!i": -vdd * raw["i_vdd_end_fall"] * 1e12 / p[("!i", "vdd")],
        "iovdd@!i": -io * raw["i_iovdd_end_fall"] * 1e12 / p[("!i", "iovdd")],
    }
    return Edge(slew, load, values, sense, settled)
