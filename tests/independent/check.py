"""Compare one cell's Liberty view with the independent bench, entry by entry.

Tolerances are relative to the simulated value, one per Liberty entry type.  The bench and the
characteriser run the same simulator, models and extracted netlist, so what may legitimately
differ is numerics: step control, where a .measure interpolates, the solver's tolerances, and the
exact edges of an integration window.  Measured on this bench (max step 2 ps against 1 ps and
0.5 ps, 5 ps against 1 ps): delays, transitions and energies move by at most 0.1 %, the input
charge by at most 0.1 % at 2 ps and 0.4 % at 5 ps (on the shortest ramp).
Every band below stays far inside a factor 2 and below the rise/fall gaps the swap cases need.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import bench
from .liberty import CellView

TOLERANCE = {
    # 50 %-crossing delays and 10-90 % transitions: 2 % is ~10 ps at 0.5 ns, >20x the step effect;
    # the smallest rise/fall gap a swap must show (ss, mid point, delay) is 6 %.
    "cell_rise": 0.02, "cell_fall": 0.02, "rise_transition": 0.02, "fall_transition": 0.02,
    # edge energies, pJ: integrals of a well-resolved supply current (step effect <= 0.1 %).  The
    # vdd ones are small net values (-7 / +30 fJ: charge drawn less charge the moving input
    # couples back into vdd), yet still far above integration noise; removing
    # leakage*window is at most 0.01 fJ at 1 nW x 8 ns, so where a window starts hardly matters.
    "rise_power@iovdd": 0.02, "fall_power@iovdd": 0.02,
    "rise_power@vdd": 0.02, "fall_power@vdd": 0.02,
    # input charge over the ramp / vdd: step effect <= 0.1 % (0.4 % at a 5 ps step); 1 %.  (This is
    # also what lets the ss min-for-max case, rise and fall 2 % apart, be seen.)
    "capacitance": 0.01, "rise_capacitance": 0.01, "fall_capacitance": 0.01,
    # static power: subthreshold and junction currents of pA; the iovdd one at tt (0.7 pA) is
    # below ngspice's abstol (1 pA), so two correct solution paths (op after alter, dc sweep)
    # differ by tenths of a percent, and a node not quite settled moves an exponential current.
    # 10 %: still far from a factor 2, and from the min-for-max gap (2x at tt, 5x at ss).
    "leakage_power": 0.10, "cell_leakage_power": 0.10,
}

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_power@iovdd", "fall_power@iovdd", "rise_power@vdd", "fall_power@vdd")
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
STATES = ("i", "!i")
SUPPLIES = ("vdd", "iovdd")
LEAKAGES = tuple(f"leakage@{s}@{p}" for s in STATES for p in SUPPLIES)
SCALARS = CAPS + LEAKAGES + ("cell_leakage_power",)
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1,pf"}
# the thresholds the Liberty declares must be those the bench measured with
THRESHOLDS = {f"{k}_{e}": k for k in ("input_threshold_pct", "output_threshold_pct",
                                      "slew_lower_threshold_pct", "slew_upper_threshold_pct")
              for e in ("rise", "fall")}
# every entry type the check must have compared for a view to count as checked
ENTRY_TYPES = set(TABLES) | set(CAPS) | {"leakage_power", "cell_leakage_power", "timing_sense",
                                         "function"} | set(UNITS) | set(THRESHOLDS)


def entry_type(name: str) -> str:
    return "leakage_power" if name.startswith("leakage@") else name


@dataclass
class SimCorner:
    cond: bench.Conditions
    edges: list[bench.Edge]
    static: bench.Static

    def pct(self, kind: str) -> float:
        c = self.cond
        return 100 * {"input_threshold_pct": c.delay_frac, "output_threshold_pct": c.delay_frac,
                      "slew_lower_threshold_pct": c.slew_lo,
                      "slew_upper_threshold_pct": c.slew_hi}[kind]


def simulate(kit, spec, corner_name: str, dut: bench.Dut, points, folder: Path) -> SimCorner:
    c = spec.corners[corner_name]
    th = spec.thresholds
    cond = bench.Conditions(c.name, c.models["lv"], c.models["hv"], c.vdd, c.iovdd, c.temperature,
                            th["delay_pct"] / 100, th["slew_lower_pct"] / 100,
                            th["slew_upper_pct"] / 100)
    raw = bench.run(kit, bench.static_deck(kit, cond, dut), folder / "static",
                    bench.STATIC_MEASURES)
    static = bench.static_figures(cond, raw)
    edges = []
    for slew, load in points:
        raw = bench.run(kit, bench.edge_deck(kit, cond, dut, slew, load),
                        folder / f"edge_{slew:g}ns_{load:g}pf", bench.EDGE_MEASURES)
        edges.append(bench.edge_figures(cond, slew, load, raw, static,
                                        th["output_high_min_frac"], th["output_low_max_frac"]))
    return SimCorner(cond, edges, static)


@dataclass
class Finding:
    kind: str                 # entry type (TOLERANCE key, or a text entry)
    entry: str                # entry and where: 'cell_rise @ 0.1ns/0.01pF'
    lib: float | str
    sim: float | str
    tol: float | None
    point: tuple[float, float] | None = None    # a table entry's grid point (slew, load)

    @property
    def rel(self) -> float | None:
        if isinstance(self.lib, str):
            return None
        if self.sim == 0:
            return 0.0 if self.lib == 0 else float("inf")
        return (self.lib - self.sim) / abs(self.sim)

    @property
    def ok(self) -> bool:
        if isinstance(self.lib, str):
            return self.lib == self.sim
        return abs(self.rel) <= self.tol

    def __str__(self) -> str:
        if isinstance(self.lib, str):
            return f"{self.entry}: Liberty {self.lib!r}, simulation {self.sim!r}"
        return (f"{self.entry}: Liberty {self.lib:.5g}, simulation {self.sim:.5g} "
                f"({100 * self.rel:+.2f} %, band {100 * self.tol:g} %)")


def sim_scalars(sim: SimCorner) -> dict[str, float]:
    """The bench's value for every scalar entry, by the Liberty's definitions (max over the
    simulated points for the pin capacitances, max over states for cell_leakage_power)."""
    out = {"rise_capacitance": max(e.values["rise_capacitance"] for e in sim.edges),
           "fall_capacitance": max(e.values["fall_capacitance"] for e in sim.edges)}
    out["capacitance"] = max(out["rise_capacitance"], out["fall_capacitance"])
    for s in STATES:
        for p in SUPPLIES:
            out[f"leakage@{s}@{p}"] = sim.static.power[(s, p)]
    out["cell_leakage_power"] = max(sum(sim.static.power[(s, p)] for p in SUPPLIES) for s in STATES)
    return out


def compare(view: CellView, sim: SimCorner) -> list[Finding]:
    out: list[Finding] = []
    for k, want in UNITS.items():
        out.append(Finding(k, k, view.library.get(k, ""), want, None))
    for k, kind in THRESHOLDS.items():
        out.append(Finding(k, k, _number(view.library.get(k, "")), f"{sim.pct(kind):g}", None))
    for e in sim.edges:
        at = f"{e.slew:g}ns/{e.load:g}pF"
        # unateness and function from what the output did (None: no clean rail-to-rail swing)
        sense = e.sense or "no rail-to-rail output"
        out.append(Finding("timing_sense", f"timing_sense @ {at}", view.timing_sense, sense, None,
                           (e.slew, e.load)))
        function = {"positive_unate": "i", "negative_unate": "!i"}.get(e.sense, sense)
        out.append(Finding("function", f"function @ {at}", view.function.replace(" ", ""),
                           function, None, (e.slew, e.load)))
        for name in TABLES:
            lib = view.tables[name].at(e.slew, e.load) if name in view.tables else float("nan")
            out.append(Finding(name, f"{name} @ {at}", lib, e.values[name], TOLERANCE[name],
                               (e.slew, e.load)))
    for name, value in sim_scalars(sim).items():
        kind = entry_type(name)
        lib = view.scalars.get(name, float("nan"))
        out.append(Finding(kind, name, lib, value, TOLERANCE[kind]))
    return out


def _number(s: str) -> str:
    try:
        return f"{float(s):g}"
    except ValueError:
        return s


def mismatches(view: CellView, sim: SimCorner) -> list[Finding]:
    # NaN (an entry the view lacks) compares False and so lands here too
    return [f for f in compare(view, sim) if not f.ok]
