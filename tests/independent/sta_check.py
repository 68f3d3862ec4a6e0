"""A chain of two flip-flops (the first one's Q on the second one's D, one clock) as a static
timer reports it, against this bench: what each flop-to-flop path must show at the clock
transition and load the SDC sets.  Nothing is imported from the characteriser, the view writer
or the SDC writer: the points are detse_liberty's decks (ideal ramps on the pins, a lumped load
on Q), what is simulated and how closely it must agree are seq_liberty's, and the view is read
by liberty.read_seq_cell.

Per path (check, launch edge at the first flop, capture edge at the second, Q's direction):
- clock-to-Q: the bench's t_CQ at the launch edge and Q's direction, at the SDC's clock
  transition and load, D at the view's setup: the largest over the view's D slews (the CLK->Q
  table's semantics), times the derate the check takes (late for a setup, early for a hold),
  within seq_liberty's t_CQ band;
- the second flop's D slew: the bench's Q transition there, the larger over the clock edges for
  a setup and the smaller for a hold (a pin has one slew per direction: a timer keeps the worse),
  within seq_liberty's transition band;
- the setup or hold time at the capture edge for D moving in Q's direction: the view's, which the
  bench confirms at each D slew of the grid at the SDC's clock transition (a setup a minimum of
  D-to-Q at every load, a hold bracketed at every load), taken between the grid's D slews at the
  reported D slew as a 1-D table is, within the band where the bench confirmed it (the setup's
  location step, the hold's bracket); a point the bench cannot confirm fails.
The plan comes from the view as read once (the committed one): a timer run on a changed copy
(its clock edges swapped, one table moved) is held to the same simulations.  A path a timer does
not report, or reports between other edges, fails as such."""
from __future__ import annotations

import math
from dataclasses import dataclass

from . import detse_liberty as dl
from . import seq_liberty as sq
from .detse_bench import BenchError

EDGE = {"rise": "rising_edge", "fall": "falling_edge"}
OTHER = {"rise": "fall", "fall": "rise"}
# (check, launch edge) -> capture edge: data launched on one edge is captured on the next, the
# other edge; it must hold past the same edge at the second flop
CAPTURE = {("setup", e): OTHER[e] for e in OTHER} | {("hold", e): e for e in OTHER}


@dataclass(frozen=True)
class Reported:
    """One flop-to-flop path as the timer reports it."""
    check: str                 # setup | hold
    launch: str                # rise | fall: the clock edge at the first flop
    capture: str               # the clock edge at the second
    q_edge: str                # rise | fall: Q of the first flop, so D of the second
    clk_to_q: float            # ns
    d_slew: float              # ns, at the second flop's D
    check_time: float          # ns, the setup or hold time the timer took


@dataclass(frozen=True)
class Sdc:
    """What the SDC sets that the bench needs."""
    clk_slew: float
    load: float
    derate_early: float
    derate_late: float


@dataclass
class Sim:
    """The bench's runs for one chain: setups[(edge, pol, d)] at the SDC's clock and load,
    holds[(edge, d_dir, d)] at the SDC's clock."""
    plan: sq.Plan
    sdc: Sdc
    setups: dict
    holds: dict


def simulate(bench: dl.Bench, plan: sq.Plan, sdc: Sdc) -> Sim:
    """Every setup point and hold bracket the chain's paths read, at the SDC's clock transition
    (which must be a grid point of the view, as the load must: the timer reads an entry there)."""
    if sdc.clk_slew not in plan.clk_slews or sdc.load not in plan.loads:
        raise BenchError(f"the SDC's clock transition {sdc.clk_slew} ns and load {sdc.load} pF are not a "
                         f"grid point of the view ({plan.clk_slews} x {plan.loads})")
    c = sdc.clk_slew
    setups = {(edge, pol, d): sq.simulate_setup(bench, plan, edge, pol, d, c, sdc.load)
              for edge in EDGE.values() for pol in OTHER for d in plan.d_slews}
    holds = {(edge, d_dir, d): sq.simulate_hold(bench, plan, edge, d_dir, d, c)
             for edge in EDGE.values() for d_dir in OTHER for d in plan.d_slews}
    return Sim(plan, sdc, setups, holds)


def path_name(check: str, launch: str, q_edge: str) -> str:
    return f"{check} {launch}->{CAPTURE[(check, launch)]} (Q {q_edge})"


def _between(xs: list[float], ys: list[float], x: float) -> float:
    """y at x on the polyline (xs, ys), its end segments extended, as a timer reads a table."""
    i = 0 if x <= xs[0] else len(xs) - 2 if x >= xs[-1] else max(k for k in range(len(xs) - 1) if xs[k] <= x)
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


def clock_to_q(sim: Sim, launch: str, q_edge: str) -> float:
    vals = [sim.setups[(EDGE[launch], q_edge, d)].at.t_cq for d in sim.plan.d_slews]
    return math.nan if None in vals else max(vals)


def q_slew(sim: Sim, edge: str, q_edge: str) -> float:
    vals = [sim.setups[(edge, q_edge, d)].at.q_slew for d in sim.plan.d_slews]
    return math.nan if None in vals else max(vals)


def _setup_confirmed(ss: sq.SetupSim) -> bool:
    dq = [ss.dq(m) for m in (ss.late, ss.at, ss.early)]
    return math.isfinite(dq[1]) and min(dq[0], dq[2]) >= dq[1] - sq.FLAT_NS


def check_time(sim: Sim, check: str, capture: str, d_dir: str, d_slew: float) -> tuple[float, float, str]:
    """(the check's time at D slew d_slew, its band, '' or why the bench does not confirm it)."""
    pl, c, edge = sim.plan, sim.sdc.clk_slew, EDGE[capture]
    if check == "setup":
        ys = [pl.setup[(edge, d_dir, d, c)] for d in pl.d_slews]
        # a setup is confirmed at every load (a constraint has no load axis): the SDC's is one of them
        bad = [d for d in pl.d_slews if not _setup_confirmed(sim.setups[(edge, d_dir, d)])]
        band = sq.MIN_STEP_NS
    else:
        ys = [pl.hold[(edge, d_dir, d, c)] for d in pl.d_slews]
        hs = [sim.holds[(edge, d_dir, d)] for d in pl.d_slews]
        bad = [d for d, h in zip(pl.d_slews, hs) if not h.resolved]
        band = max(h.step for h in hs)
    why = f"not confirmed by the bench at D slew {', '.join(f'{d:g}' for d in bad)} ns" if bad else ""
    return _between(pl.d_slews, ys, d_slew), band, why


def path_findings(p: Reported, sim: Sim) -> list[str]:
    """What is wrong with one reported path (empty: the bench's numbers)."""
    name = path_name(p.check, p.launch, p.q_edge)
    bad = []
    derate = sim.sdc.derate_late if p.check == "setup" else sim.sdc.derate_early
    want = derate * clock_to_q(sim, p.launch, p.q_edge)
    below, above = sq.TOLERANCE["t_cq"]
    if not -below <= p.clk_to_q - want <= above:
        bad.append(f"{name}: clock-to-Q {p.clk_to_q:.6f} ns, bench {want:.6f} ns (band -{below:g}/+{above:g})")
    slews = [q_slew(sim, e, p.q_edge) for e in EDGE.values()]
    d_slew = max(slews) if p.check == "setup" else min(slews)
    if not abs(p.d_slew - d_slew) <= sq.TOLERANCE["transition"] * d_slew:
        bad.append(f"{name}: D slew {p.d_slew:.6f} ns, bench {d_slew:.6f} ns "
                   f"(+-{100 * sq.TOLERANCE['transition']:g} %)")
    t, band, why = check_time(sim, p.check, p.capture, p.q_edge, p.d_slew)
    if why:
        bad.append(f"{name}: {p.check} {why}")
    if not abs(p.check_time - t) < band:
        bad.append(f"{name}: {p.check} {p.check_time:.6f} ns, bench {t:.6f} ns (+-{band * 1e3:g} ps)")
    return bad


def findings(reported: dict[tuple[str, str, str], Reported | None], sim: Sim) -> list[str]:
    """Every flop-to-flop path, (check, launch edge, Q's direction) -> what the timer reported
    (None: no path), against the bench; empty when every path is the bench's."""
    bad = []
    for check, launch in CAPTURE:
        for q_edge in OTHER:
            p = reported.get((check, launch, q_edge))
            name = path_name(check, launch, q_edge)
            if p is None:
                bad.append(f"{name}: no path")
            elif (p.launch, p.capture, p.q_edge) != (launch, CAPTURE[(check, launch)], q_edge):
                bad.append(f"{name}: reported {p.launch}->{p.capture} (Q {p.q_edge})")
            else:
                bad += path_findings(p, sim)
    return bad
