"""Min and max in both orders: every worst, least or greatest value the project judges, reports or
writes to Liberty, computed by the product's own function on small unequal synthetic inputs given
in both orders (a list and its reverse, two edges or polarities exchanged, rise and fall swapped),
against the value it must be.  Each input is built so that the other extreme, or the first or last
element instead of the worst, gives a different number in at least one of the two orders: a min
taken for a max (or the reverse) fails its test.  No simulation, no file of the project written.

Where a value is the mean rather than an extreme (the reported C_CLK and C_D, the paper's clock
load), its test gives rise and fall unequal both ways round, so that neither edge alone nor their
larger or smaller passes."""
from __future__ import annotations

import copy
import dataclasses
import json
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest

from ambiedgeio import manifest
from ambiedgeio import report, report_sequential as rs
from ambiedgeio.characterise import detse, isolation, levelshifter, method, sequential_checks, soa
from ambiedgeio.flow import Flow
from ambiedgeio.signoff import area
from ambiedgeio.spec import SPEC, Spec
from ambiedgeio.views import liberty, sdc

from .test_method import hyperbola

ORDERS = ["given", "reversed"]
SW = Spec().data["sequential"]["sweep"]


def ordered(xs: list, order: str) -> list:
    return list(xs) if order == "given" else list(reversed(xs))


def both(name: str = "order"):
    return pytest.mark.parametrize(name, ORDERS)


# --- the method (characterise/method.py) --------------------------------------------------------------
@both()
def test_the_characteristic_starts_above_its_last_failure(order):
    """Curve.region / failure_edge: the region above the LAST failing t_DC (the first failure
    would take in the capture that fails again at 0.1 ns)."""
    xs = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
    ys = [None, 0.3, None, 0.25, 0.22, 0.21, 0.2]
    c = method.Curve(ordered(xs, order), ordered(ys, order))
    rx, ry = c.region()
    assert list(rx) == [0.15, 0.2, 0.25, 0.3] and list(ry) == [0.25, 0.22, 0.21, 0.2]
    assert c.failure_edge() == (0.1, 0.15)


@both()
def test_the_slower_polarity_over_the_common_region(order):
    """method.slower: the larger t_CQ of the two polarities where the slower one changes sides,
    over the region both cover (the later start, the earlier end)."""
    a = method.Curve([0.1, 0.2, 0.3, 0.4, 0.5], [0.4, 0.3, 0.2, 0.1, 0.0])
    b = method.Curve([0.2, 0.3, 0.4, 0.5, 0.6], [0.25] * 5)
    xs, ys = method.slower(*ordered([a, b], order))
    assert list(xs) == [0.2, 0.3, 0.4, 0.5]
    assert list(ys) == pytest.approx([0.3, 0.25, 0.25, 0.25])


@both()
def test_minimum_d_to_q_is_the_least_t_dc_plus_t_cq(order):
    """method.min_dq: t_DQ = 0.45, 0.40, 0.46, 0.55 ns: the least at t_DC = 0.2 ns."""
    xs, ys = [0.1, 0.2, 0.3, 0.4], [0.35, 0.2, 0.16, 0.15]
    m = method.min_dq(np.array(ordered(xs, order)), np.array(ordered(ys, order)))
    assert (m.t_dc, m.t_cq) == (0.2, 0.2)


@both()
def test_the_symmetric_overhead_is_the_larger_half(order):
    """SymmetricSetup.overhead: the larger of the two half-cycle overheads (eq. 16)."""
    half_r, half_f = ordered([0.3, 0.4], order)
    assert method.SymmetricSetup(0.1, 0.2, half_r, half_f).overhead == 0.4


# t_CQ,r = 0.35 - 0.5 t_DC,r and t_CQ,f = 0.25 - 0.5 t_DC,f on 0.1..0.3 ns: eq. 16's larger half,
# 0.35 - 0.5 x + y against 0.25 - 0.5 y + x, is least at (x, y) = (0.1 + 1/15, 0.1) ns, 0.3667 ns
# (its corner (0.1, 0.1) gives 0.4 ns; the least of the smaller half lies elsewhere)
LINE_R = (np.array([0.1, 0.3]), np.array([0.30, 0.20]))
LINE_F = (np.array([0.1, 0.3]), np.array([0.20, 0.10]))


@both("edges")
def test_symmetric_setup_minimises_the_larger_half(edges):
    swap = edges == "reversed"
    s = method.symmetric_setup(*((LINE_F, LINE_R) if swap else (LINE_R, LINE_F)))
    want = (0.1, 0.1 + 1 / 15) if swap else (0.1 + 1 / 15, 0.1)
    assert (s.t_dc_r, s.t_dc_f) == pytest.approx(want, abs=1e-3)
    assert s.overhead == pytest.approx(0.35 - 0.5 * (0.1 + 1 / 15) + 0.1, abs=2e-4)   # 0.3667 ns


@both()
def test_the_strict_hold_is_the_latest_change_that_keeps_the_limit(order):
    """method.hold: t_CQ breaks the 0.2 ns limit at -0.2, -0.1 and again at 0.1 ns: the strict
    hold lies after the last of them (0.2 ns), the first crossing after the first run of them."""
    t_h = [-0.2, -0.1, 0.0, 0.1, 0.2, 0.3]
    t_cq = [None, 0.25, 0.18, 0.3, 0.19, 0.185]
    h = method.hold(ordered(t_h, order), ordered(t_cq, order), 0.2)
    assert (h.strict, h.first, h.bracket) == (0.2, 0.0, (0.1, 0.2))


# t_CQ falling from 0.4 ns, rising again at the far end of the setup side
LATE_RISE = ([0.1, 0.2, 0.3, 0.4, 0.5], [0.4, 0.3, 0.25, 0.24, 0.26])


@both()
def test_the_hold_limit_is_the_largest_t_cq_on_the_setup_side(order):
    """setup_side_max: from the setup point on, the largest t_CQ (0.26 ns at the far end from
    0.3 ns; t_CQ at the point itself from 0.2 ns); hold_limit: the larger of that and t_CQ with
    data set up still earlier."""
    xs, ys = LATE_RISE
    c = method.Curve(ordered(xs, order), ordered(ys, order))
    assert method.setup_side_max(c, 0.3) == 0.26
    assert method.setup_side_max(c, 0.2) == 0.3
    assert method.hold_limit(c, 0.3, 0.27) == 0.27
    assert method.hold_limit(c, 0.3, 0.2) == 0.26


# --- the flip-flop's figures (characterise/detse.py) ------------------------------------------------------
DUAL, SINGLE = detse.Cell("synthetic", None, None, "dual"), detse.Cell("synthetic", None, None, "single")
# t_CQ = a + b / (t_DC - 0.05): minimum D-to-Q at t_DC = 0.09 ns, t_DQ = 0.13 + a ns
A = {"rising_edge": {"rise": 0.20, "fall": 0.25}, "falling_edge": {"rise": 0.30, "fall": 0.22}}


def flip(d: dict, key: str, swap: bool) -> dict:
    """The two edges (key 'edges') or, within each edge, the two polarities exchanged."""
    if not swap:
        return d
    if key == "edges":
        return {"rising_edge": d["falling_edge"], "falling_edge": d["rising_edge"]}
    return {e: {"rise": v["fall"], "fall": v["rise"]} for e, v in d.items()}


SWAPS = [("edges", False), ("edges", True), ("polarities", True)]
SWAP_IDS = ["given", "edges-exchanged", "polarities-exchanged"]


@pytest.mark.parametrize("key,swap", SWAPS, ids=SWAP_IDS)
def test_worse_edge_minimum_d_to_q(key, swap):
    """setup_figures: each edge's minimum D-to-Q on its slower polarity (0.38 ns rising, 0.43 ns
    falling), the worse edge's (0.43 ns) reported; a single-edge cell's setup overhead is its
    edge's (0.38 ns)."""
    a = flip(A, key, swap)
    curves = {e: {p: hyperbola(a[e][p], 0.0016) for p in v} for e, v in a.items()}
    f = detse.setup_figures(curves, DUAL, 2.0, SW)
    slow = {e: 0.13 + max(v.values()) for e, v in a.items()}
    for e in curves:
        assert f["min_dq_edge"][e]["t_dq"] == pytest.approx(slow[e], abs=1e-9)
        assert f["min_dq_edge"][e]["t_dc"] == pytest.approx(0.09, abs=1e-9)
        for p in ("rise", "fall"):
            assert f["min_dq"][e][p]["t_dq"] == pytest.approx(0.13 + a[e][p], abs=1e-9)
    assert f["worse_min_dq"] == pytest.approx(0.43, abs=1e-9)
    single = detse.setup_figures({"rising_edge": curves["rising_edge"]}, SINGLE, 4.0, SW)
    assert single["symmetric"]["overhead"] == pytest.approx(slow["rising_edge"], abs=1e-9)
    assert single["worse_min_dq"] == pytest.approx(slow["rising_edge"], abs=1e-9)


# per edge and polarity: (a of t_CQ = a + 0.0016 / (t_DC - 0.05), strict hold)
HOLDS = {"rising_edge": {"rise": (0.20, 0.05), "fall": (0.25, 0.10)},
         "falling_edge": {"rise": (0.22, 0.15), "fall": (0.30, 0.00)}}


def hold_points(limit: float, strict: float) -> list[dict]:
    """A hold sweep whose t_CQ stays 50 ps above `limit` until `strict`, 10 ps below it after."""
    return [{"t_h": t, "t_cq": limit + (0.05 if t < strict - 1e-9 else -0.01)}
            for t in (-0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2)]


@pytest.mark.parametrize("key,swap", SWAPS, ids=SWAP_IDS)
def test_race_immunity_of_the_worse_edge(key, swap):
    """hold_figures: the strict hold is the latest change that keeps the limit; per edge t_CQ,min
    is its faster polarity's fastest (a + 0.0029 ns at the far end) and the race immunity is that
    less the edge's later strict hold: 0.2029 - 0.10 rising, 0.2229 - 0.15 falling; the worse
    edge's, 0.0729 ns, reported."""
    h = flip(HOLDS, key, swap)
    curves = {e: {p: hyperbola(a, 0.0016) for p, (a, _) in v.items()} for e, v in h.items()}
    setup = {"setup": {e: 0.09 for e in h}}
    raw = {e: {p: {"hold": hold_points(a + 0.0016 / 0.04, s)} for p, (a, s) in v.items()} for e, v in h.items()}
    f = detse.hold_figures(raw, curves, setup, DUAL, SW)
    far = 0.0016 / 0.55
    for e, v in h.items():
        for p, (a, s) in v.items():
            assert f["hold"][e][p]["strict"] == s and f["hold"][e][p]["limit"] == pytest.approx(a + 0.04)
        assert f["t_cq_min"][e] == pytest.approx(min(a for a, _ in v.values()) + far, abs=1e-12)
        assert f["race_immunity"][e] == pytest.approx(f["t_cq_min"][e] - max(s for _, s in v.values()), abs=1e-12)
    assert f["race_immunity"]["worse"] == pytest.approx(0.22 + far - 0.15, abs=1e-12)


def pulse_points(b: float) -> list[detse.Point]:
    c = hyperbola(0.2, b)
    return [detse.Point(x, None, y, s) for x, y, s in zip(c.t_dc, c.t_cq, c.swing)]


@both()
def test_min_pulse_width_is_the_slower_direction_s(order):
    """min_pulse: per Q direction the width minimising w + t_CQ(w) (0.09 ns and 0.11 ns), the
    larger written to Liberty."""
    pols = ordered(["rise", "fall"], order)
    per, worst = detse.min_pulse({pols[0]: pulse_points(0.0016), pols[1]: pulse_points(0.0036)})
    assert per[pols[0]] == pytest.approx(0.09, abs=1e-9) and per[pols[1]] == pytest.approx(0.11, abs=1e-9)
    assert worst == pytest.approx(0.11, abs=1e-9)


POWER_EVENTS = [{"pin": "clk", "dir": "rise", "charge_pc": q} for q in (0.020, 0.024, 0.022)] + \
               [{"pin": "clk", "dir": "fall", "charge_pc": q} for q in (-0.019, -0.025, -0.018)] + \
               [{"pin": "d", "dir": "rise", "charge_pc": q} for q in (0.010, 0.014)] + \
               [{"pin": "d", "dir": "fall", "charge_pc": q} for q in (-0.013, -0.011)]


@both()
def test_liberty_pin_capacitance_is_each_edge_s_largest_charge(order):
    """pin_capacitance (Liberty rise_capacitance / fall_capacitance of CLK and D): the largest
    charge of each pin's edges of each direction over vdd, a falling edge's charge by size."""
    caps = detse.pin_capacitance(ordered(POWER_EVENTS, order), 1.25)
    assert caps == {"clock": pytest.approx({"rise": 0.0192, "fall": 0.02}),
                    "data": pytest.approx({"rise": 0.0112, "fall": 0.0104})}


def pin_current(charges: list[float], t_step: float = 1e-12):
    """A pin current of one 100 ps triangle per charge (C; > 0 into the pin), 2 ns apart from
    1 ns on; (t, i, edge times in ns)."""
    t = np.arange(0, 2e-9 * (len(charges) + 1), t_step)
    i = np.zeros_like(t)
    edges = []
    for k, q in enumerate(charges):
        t0 = 1e-9 + 2e-9 * k
        i += np.clip(1 - np.abs(t - t0) / 50e-12, 0, None) * q / 50e-12
        edges.append(t0 * 1e9)
    return t, i, edges


@both()
def test_c_clk_and_c_d_are_the_mean_charge_per_edge(order):
    """_pin_caps (the energy run's C_CLK and C_D): per direction the mean charge of its edges
    over vdd (rising 10 and 14 fC, falling 9 and 11 fC at 1.2 V: 10 and 8.33 fF), and their
    mean (9.17 fF), whichever edge comes first."""
    t, i, edges = pin_current(ordered([10e-15, -9e-15, 14e-15, -11e-15], order))
    c = detse._pin_caps(t, i, 1.2, edges, 0.5)
    assert c == pytest.approx({"rise": 0.01, "fall": 0.01 / 1.2, "mean": (0.01 + 0.01 / 1.2) / 2}, rel=1e-6)


DFFT = manifest.get("aeio_dfft_x1")


@both()
def test_the_report_s_c_clk_and_c_d_are_the_means(order):
    """The report's rows and the UNMET target C_CLK read the mean of rise and fall (rise and
    fall unequal both ways round) and say so."""
    res = json.loads((DFFT.folder / "results" / "pex_tt.json").read_text())
    clk, d = ordered([0.020, 0.016], order), ordered([0.012, 0.010], order)
    res["figures"]["c_clk_pf"] = {"rise": clk[0], "fall": clk[1], "mean": 0.018}
    res["figures"]["c_d_pf"] = {"rise": d[0], "fall": d[1], "mean": 0.011}
    got = {name.split(" ")[0]: (name, v) for name, v, unit in rs.rows(res) if name.startswith("C_")}
    assert got["C_CLK"][1] == pytest.approx(18.0) and got["C_D"][1] == pytest.approx(11.0)
    assert all("mean of rise and fall" in name for name, _ in got.values())
    assert rs.FIGURES["C_CLK"][1](res) == 0.018
    assert "the mean of its" in " ".join(rs.PIN_LOAD_TEXT)


# --- Liberty (views/liberty.py) ----------------------------------------------------------------------
def shifter_point(slew=0.1, load=0.01, rise=0.1, fall=0.1, rise_tr=0.05, fall_tr=0.05, q_rise=0.0, q_fall=0.0):
    return levelshifter.Point(slew, load, rise, fall, rise_tr, fall_tr, {}, {"rise": q_rise, "fall": q_fall},
                              3.3, 0.0)


def shifter(points, v_in=1.2, corner="tt", leakage=None) -> levelshifter.Result:
    return levelshifter.Result("synthetic", corner, "pex", 1.2, 3.3, v_in, 3.3, points=list(points),
                               leakage=leakage or {})


@both()
def test_input_capacitance_is_each_edge_s_worst_over_every_arc(order):
    """input_caps: per input edge the largest charge over every point of every arc from the pin
    over its swing (rising 15 fF in one arc, falling 16 fF in the other); 'capacitance' the larger."""
    a = shifter(ordered([shifter_point(q_rise=0.012, q_fall=0.015), shifter_point(q_rise=0.018, q_fall=0.011)], order))
    b = shifter([shifter_point(q_rise=0.0168, q_fall=0.0192)])
    caps = liberty.input_caps(ordered([a, b], order))
    assert caps == pytest.approx({"rise_capacitance": 0.015, "fall_capacitance": 0.016, "capacitance": 0.016})


@both()
@pytest.mark.parametrize("powers,worst", [(["vdd", "iovdd"], 60.0), (["vdd"], 30.0)], ids=["both", "vdd"])
def test_cell_leakage_is_the_worst_state_over_the_cell_s_supplies(order, powers, worst):
    """leakage_pw's 'cell' (cell_leakage_power of a combinational cell): the largest total over
    the input states, of the supplies the cell draws from only."""
    states = ordered([("!A", {"vdd": 10e-12, "iovdd": 50e-12}), ("A", {"vdd": 30e-12, "iovdd": 5e-12})], order)
    leak = liberty.leakage_pw(shifter([], leakage=dict(states)), powers)
    assert leak["cell"] == pytest.approx(worst)
    assert all(set(s) == set(powers) for s in leak["states"].values())


@both()
def test_voltage_ranges_span_every_corner(order):
    corners = ordered([SimpleNamespace(vdd=1.2, iovdd=3.3), SimpleNamespace(vdd=1.08, iovdd=3.6),
                       SimpleNamespace(vdd=1.32, iovdd=3.0)], order)
    rng = liberty.supply_ranges(SimpleNamespace(corners=dict(enumerate(corners))))
    assert rng == {"vdd": (1.08, 1.32), "iovdd": (3.0, 3.6)}


def seq_spec(d=(0.02, 0.2), clk=(0.05, 0.3), loads=(0.005, 0.04)):
    return SimpleNamespace(data={"sequential": {"liberty_grid": {"d_slews_ns": list(d), "clk_slews_ns": list(clk),
                                                                 "loads_pf": list(loads)}}})


@both()
def test_sequential_limits_reach_as_far_as_the_tables(order):
    """seq_limits: max_transition the largest slew of either input's grid (the CLK grid's here),
    max_capacitance the largest load."""
    lim = liberty.seq_limits(seq_spec(ordered([0.02, 0.2], order), ordered([0.05, 0.3], order),
                                      ordered([0.005, 0.04], order)))
    assert lim == {"max_transition": 0.3, "max_capacitance": 0.04}


@both()
def test_a_sequential_table_entry_is_the_worst_over_its_third_axis(order):
    """_grid_table: each CLK slew x load entry the largest over the D slews (the one at the
    first D slew at one entry, the second at the others)."""
    g = seq_spec()
    v = {(0.02, 0.05, 0.005): 1.0, (0.2, 0.05, 0.005): 1.5, (0.02, 0.05, 0.04): 2.5, (0.2, 0.05, 0.04): 2.0,
         (0.02, 0.3, 0.005): 3.0, (0.2, 0.3, 0.005): 3.25, (0.02, 0.3, 0.04): 4.0, (0.2, 0.3, 0.04): 4.5}
    entries = ordered([{"d_slew": d, "clk_slew": c, "load": l, "arcs": {"x": x}} for (d, c, l), x in v.items()], order)
    res = {"cell": "synthetic", "corner": "tt", "liberty": entries}
    table = liberty._grid_table(res, g, "clk_slew", "load", "d_slew", lambda a: a["x"])
    assert table == [[1.5, 2.5], [3.25, 4.5]]


@both()
def test_a_flip_flop_pin_s_capacitance_is_its_larger_edge(order):
    rise, fall = ordered([0.02, 0.025], order)
    lines = liberty._caps({"pin_capacitance_pf": {"clock": {"rise": rise, "fall": fall}}}, "clock")
    assert lines == ["      capacitance : 0.025;", f"      rise_capacitance : {rise:.5g};",
                     f"      fall_capacitance : {fall:.5g};"]


# --- combinational cells' delays, limits and checks ------------------------------------------------------
@both()
def test_worse_edge_delay(order):
    """worse_edge (the report's worse-edge delay) and worst_delay (the functional corners'
    worst delay): the slower output edge, at the slowest point of every arc."""
    rise, fall = ordered([0.3, 0.2], order)
    p = shifter_point(rise=rise, fall=fall)
    assert levelshifter.worse_edge(p) == 0.3 and report.SHIFTER_FIGURES["worse-edge delay"][1](p) == 0.3
    arcs = [shifter(ordered([shifter_point(rise=0.1, fall=0.25), p], order)),
            shifter([shifter_point(rise=ordered([0.28, 0.05], order)[0], fall=ordered([0.28, 0.05], order)[1])])]
    assert levelshifter.worst_delay(ordered(arcs, order)) == 0.3


@both()
@pytest.mark.parametrize("worst,fails", [(1.25, True), (1.15, False)], ids=["past", "within"])
def test_max_transition_is_judged_on_the_worst_transition(spec, order, worst, fails):
    """limit_failures: the largest transition, of either edge, of any point within
    max_capacitance (0.04 pF) against max_transition (1.2 ns); a point past max_capacitance is
    not judged."""
    tr = ordered([worst, 0.6], order)
    pts = [shifter_point(1.2, 0.04, rise_tr=tr[0], fall_tr=tr[1]), shifter_point(0.4, 0.04, rise_tr=0.9, fall_tr=0.8),
           shifter_point(1.2, 0.1, rise_tr=3.0, fall_tr=3.0)]
    bad = levelshifter.limit_failures(shifter(ordered(pts, order)), spec)
    assert bad == ([f"tt: output transition {worst:.4g} ns at 0.04 pF, input 1.2 ns exceeds max_transition 1.2 ns"]
                   if fails else [])


@both()
def test_sdc_limits_lie_within_the_shortest_grid(spec, order):
    """sdc._check: max_transition and max_capacitance no further than the end of the grid that
    ends first (the flip-flop's 0.2 ns slews, its 0.04 pF loads, the level shifters' reaching to
    1.2 ns and here 0.08 pF), whatever order the grids' values come in."""
    s = copy.deepcopy(spec)
    g = s.data["sequential"]["liberty_grid"]
    s.input_slews, s.loads = ordered(s.input_slews, order), ordered(s.loads + [0.08], order)
    for k in ("d_slews_ns", "clk_slews_ns", "loads_pf"):
        g[k] = ordered(g[k], order)
    ok = dataclasses.replace(sdc.read(spec), max_transition=max(g["d_slews_ns"]), max_capacitance=max(g["loads_pf"]))
    sdc._check(ok, s)
    for field, value, why in (("max_transition", ok.max_transition + 0.001, "slew grid"),
                              ("max_capacitance", ok.max_capacitance + 0.0001, "load grid")):
        with pytest.raises(sdc.SdcError, match=why):
            sdc._check(dataclasses.replace(ok, **{field: value}), s)


def test_spec_limits_inside_the_grid_are_taken(tmp_path):
    """Spec: a limit at an inner point of its grid lies inside it (the grid's largest bounds it)."""
    import yaml
    data = yaml.safe_load(SPEC.read_text())
    data["limits"] = {**data["limits"], "max_transition_ns": data["input_slews_ns"][1],
                      "max_capacitance_pf": data["loads_pf"][1]}
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(data))
    s = Spec(tmp_path / "spec.yaml")
    assert s.limits["max_transition_ns"] < max(s.input_slews) and s.limits["max_capacitance_pf"] < max(s.loads)


@both()
def test_a_target_between_its_bounds(order):
    """Target.met: at most `max` and at least `min` (ratio or absolute)."""
    absolute, ratio = manifest.Target("x", 1, min=1.0, max=2.0), manifest.Target("x", 1, ratio_min=1.0, ratio_max=2.0)
    for v, met in ordered([(1.5, True), (2.5, False), (0.5, False)], order):
        assert absolute.met(v) is met and ratio.met(v * 3.0, 3.0) is met


# --- the safe operating area (characterise/soa.py) --------------------------------------------------------
DEVICES = [soa.Device("M1", "sg13_lv_nmos", ("v(a)", "v(b)", "0", "0")),
           soa.Device("M2", "sg13_lv_pmos", ("v(b)", "v(c)", "v(vdd)", "v(vdd)")),
           soa.Device("M3", "sg13_hv_nmos", ("v(io)", "v(c)", "0", "0"))]


def watch(seen: dict[tuple[str, str], float], devices=DEVICES) -> soa.Watch:
    pairs = sorted({soa._key(a, b) for d in devices for i, a in enumerate(d.nodes) for b in d.nodes[i + 1:]
                    if a != b})
    return soa.Watch(list(devices), pairs, np.array([seen.get(p, 0.0) for p in pairs]))


# per device class: the pair that carries its worst (1.4 V across M2's gate and source) and others
SEEN = {("v(a)", "v(b)"): 1.1, ("0", "v(a)"): 0.9, ("v(b)", "v(vdd)"): 1.2, ("v(c)", "v(vdd)"): 1.4,
        ("0", "v(io)"): 3.3, ("v(c)", "v(io)"): 3.45, ("0", "v(c)"): 1.0}


@both()
def test_a_watch_keeps_each_pair_s_largest_voltage(order):
    w = watch({})
    runs = [np.linspace(0.1, 1.0, len(w.pairs)), np.linspace(1.0, 0.1, len(w.pairs))]
    for v in ordered(runs, order):
        w.update(v)
    assert list(w.seen) == pytest.approx(list(np.maximum(*runs)))


@both()
def test_a_pair_s_voltage_is_its_largest_difference_either_way(order):
    w = soa.Watch([], [("v(a)", "v(b)")])
    a, b = ordered([np.array([0.0, 1.0, 0.0, 0.0]), np.array([0.0, 0.0, 0.0, 1.5])], order)
    w.update_from_vectors({"v(a)": a, "v(b)": b})
    assert list(w.seen) == [1.5]


@both()
def test_soa_worst_and_margin_per_device_class(order):
    """worst: per class the largest voltage across two terminals of one of its devices, and
    where; margins: limit less that; violations: the class over its limit only."""
    w = watch(SEEN, ordered(DEVICES, order))
    worst = soa.worst(w)
    assert worst["sg13_lv"] == {"v": 1.4, "device": "M2", "model": "sg13_lv_pmos", "across": ["v(c)", "v(vdd)"]}
    assert worst["sg13_hv"]["v"] == 3.45 and worst["sg13_hv"]["device"] == "M3"
    limits = {"sg13_lv": 1.35, "sg13_hv": 3.6}
    assert soa.margins(worst, limits) == pytest.approx({"sg13_lv": -0.05, "sg13_hv": 0.15})
    assert [v.split(" ")[0] for v in soa.violations(worst, limits)] == ["M2"]


def runs_of(lv: float, hv: float) -> dict:
    """A run's stored watch whose worst is lv across M2, hv across M3."""
    return watch({("v(c)", "v(vdd)"): lv, ("v(c)", "v(io)"): hv}).to_dict()


def with_soa(watch_dict: dict, points=()) -> levelshifter.Result:
    r = shifter(points)
    r.soa = watch_dict
    return r


LSUP = manifest.get("aeio_lsup_x1")


@pytest.fixture
def synthetic_flow(spec, tmp_path, monkeypatch):
    """A flow whose saved runs are synthetic (two arcs, per corner of the characterisation and
    of the functional runs: each arc's SOA worst and delays given)."""
    f = Flow(spec, build=tmp_path)
    state = {}
    monkeypatch.setattr(f, "results", lambda cell, *a: state["char"])
    monkeypatch.setattr(f, "functional_results", lambda cell: state["functional"])
    return f, state


@both()
def test_the_soa_margin_is_the_least_over_every_run_and_class(synthetic_flow, spec, order):
    """Flow.checks' SOA margin per corner: limit less worst, the least over device classes and
    runs (1.65 - 1.5 V of the second arc's sg13_lv; the first arc's least is its sg13_hv's, 0.3 V)."""
    f, state = synthetic_flow
    arcs = ordered([("a", runs_of(1.2, 3.3)), ("b", runs_of(1.5, 2.9))], order)
    state["char"] = {cn: {k: with_soa(d) for k, d in arcs} for cn in spec.corners}
    margins = f.checks(LSUP)["SOA margin"]
    assert margins == pytest.approx({cn: 1.65 - 1.5 for cn in spec.corners})


@both()
def test_the_functional_corners_row_holds_each_worst(synthetic_flow, spec, order):
    """_checks_md: a functional corner's worst delay (the slower edge at the slowest point of
    either arc, 300 ps) and per device class the worst voltage of either arc (1.5 V lv of one,
    3.1 V hv of the other)."""
    f, state = synthetic_flow
    slow = ordered([shifter_point(rise=0.3, fall=0.1), shifter_point(rise=0.12, fall=0.2)], order)
    arcs = ordered([("a", with_soa(runs_of(1.2, 3.1), slow)),
                    ("b", with_soa(runs_of(1.5, 2.9), [shifter_point(rise=0.25, fall=0.28)]))], order)
    cn = next(iter(spec.functional_corners))
    state["functional"] = {cn: dict(arcs)}
    state["char"] = {}
    row = next(ln for ln in f._checks_md(LSUP) if ln.startswith(f"| {cn} |"))
    assert row.split(" | ")[5:8] == ["300 ps", "1.500 V", "3.100 V"]


# --- the clamp of an isolation cell (characterise/isolation.py) ------------------------------------------
def clamp(level: int, runs: list[tuple[float, float, float]]) -> isolation.Clamp:
    """runs: (out_max_v, out_min_v, i_dev_a) per run."""
    return isolation.Clamp("synthetic", "tt", 1.2, level, 1e-11,
                           {name: {"out_max_v": hi, "out_min_v": lo, "i_dev_a": i}
                            for name, (hi, lo, i) in zip(isolation.RUNS, runs)})


@both()
@pytest.mark.parametrize("level,excursion", [(0, 0.06), (1, 0.09)], ids=["clamp-low", "clamp-high"])
def test_the_clamp_s_worst_excursion_and_current(order, level, excursion):
    """Clamp.out_frac: the output's largest distance from its clamp level over every run (up from
    0 V, or down from vdd), as a share of vdd; current_na the largest current off the leakage."""
    runs = [(0.01, 1.19, 1e-10), (0.06, 1.15, 3e-10), (0.02, 1.11, 2e-10), (0.03, 1.18, 0.5e-10)]
    c = clamp(level, ordered(runs, order))
    assert c.out_frac == pytest.approx(excursion / 1.2)
    assert c.current_na == pytest.approx(0.3)


@both()
def test_a_clamp_run_s_current_is_its_largest_distance_from_the_reference(order):
    """isolation.parse: per run the vdd current's largest distance from the reference point's,
    above or below it (2 nA below in one run, 1.5 nA above in another)."""
    ref = -1e-9
    lows = ordered([(-0.5e-9, -3e-9), (0.5e-9, -1.2e-9)], order)     # (imax, imin): 2 nA below, 1.5 nA above
    text = "\n".join([f"REF {ref}"] + [f"RUN {run} 0.01 0.0 {imax} {imin}"
                                       for run, (imax, imin) in zip(isolation.RUNS, lows + [(ref, ref)] * 2)])
    res = isolation.parse(text, SimpleNamespace(name="tt", vdd=1.2), manifest.get("aeio_isolo_x1"), "synthetic")
    got = [res.runs[run]["i_dev_a"] for run in isolation.RUNS[:2]]
    assert got == pytest.approx([2e-9 if imin == -3e-9 else 1.5e-9 for _, imin in lows])
    assert res.current_na == pytest.approx(2.0)


# --- a flip-flop's output level (characterise/sequential_checks.py) ---------------------------------------
@both()
@pytest.mark.parametrize("want,q,why", [(1, [1.15, 1.05, 1.18], "Q fell to 1.050 V"),
                                        (0, [0.02, 0.15, 0.05], "Q rose to 0.150 V")], ids=["high", "low"])
def test_a_level_is_judged_by_its_worst_sample(order, want, q, why):
    """_level_failure: Q wanted high fails on its lowest sample, wanted low on its highest."""
    assert sequential_checks._level_failure(ordered(q, order), want, 1.2).startswith(why)
    assert sequential_checks._level_failure([x for x in q if x != q[1]], want, 1.2) is None


# --- the device region (signoff/area.py) ------------------------------------------------------------
@both()
def test_the_device_region_bounds_every_front_end_layer(order):
    """bounding_box: the union of each layer's bounding box (Activ low left, NWell up right,
    overlapping), not one layer's, not their overlap."""
    ly = db.Layout()
    c = ly.create_cell("synthetic")
    a, n = ly.layer(1, 0), ly.layer(31, 0)
    c.shapes(a).insert(db.Box(0, 0, 2000, 1000))
    c.shapes(n).insert(db.Box(1500, 500, 3000, 4000))
    assert area.bounding_box(c, ordered([a, n], order)) == db.Box(0, 0, 3000, 4000)
