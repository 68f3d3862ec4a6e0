"""The kit's FO4 delay measured by our bench (ambiedgeio/characterise/fo4.py, the FO4 chain) at the
spec corners, held against the independent bench (tests/independent/fo4.py: the textbook chain of
stages each four times the size of the one before, its own deck and waveform reader) within 2 % on
the rise, the fall and their mean at each corner.  A chain of fan-out 3 must fail that comparison,
and one corner just past 2 % must fail it by name while the other, just inside, passes.

Our simulation of the kit's inverter is held to the kit's own characterisation where its table
is sharp: the independent bench's sg13g2_inv_1 driven by one like it and loaded by four like it
(its input edge on the table's first row), against cell_rise/cell_fall read at that edge's
transition (20-80 %, the kit Liberty's thresholds) and 4 x the Liberty's input capacitance, within
5 %; the same inverter into one load instead of four must fall out of that band.
The slow corner must be the slower."""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from ambiedgeio.characterise import fo4
from ambiedgeio.characterise.ngspice import SimError

from .independent import fo4 as own
from .kit_liberty import KitLiberty

pytestmark = pytest.mark.xdist_group("fo4")

CORNERS = ("tt", "ss")
# the independent bench's driven inverter against the kit's characterisation of the same netlist
# (measured: rise -1.3 %, fall +1.9 % at tt, +0.6 % and +2.0 % at ss; its ideal-ramp shaping and
# lumped pins differ from the kit's characteriser).  The FO4 chain itself is not read against the
# table: its edges (20-80 % in 58-67 ps at tt) fall between the table's first two rows, where the
# bilinear reading lies 6-7 % under the simulated point, and their long tails delay the inverter
# 10-15 % more than a ramp of the same 20-80 % time (measured at tt): the chain's check is the
# independent chain, within TOL.
BAND = 0.05
# our chain against the independent one: the same kit netlist and models, built, stimulated and
# read in two ways (measured: within 0.01 %); the fan-out-3 chain is 21 % quicker
TOL = 0.02


def kit_delays(kit, spec, corner, res: own.Driven, fanout: int = 4) -> dict[str, float]:
    lib = KitLiberty(kit.stdcell_liberty(spec.corners[corner].kit_stdcell))
    cap = fanout * float(lib.cell(fo4.INV).one("pin", "A").attrs["capacitance"])
    out = {}
    for kind, slew in (("cell_rise", res.input_fall), ("cell_fall", res.input_rise)):
        t = lib.table(fo4.INV, "Y", "A", "combinational", kind)
        # the driver's edge at tt (17-20 ps) may sit just under the table's first transition,
        # 18.6 ps: read it there (the delay moves 0.25 ps per ps of transition at that end)
        assert slew > 0.5 * t.index_1[0]
        out[kind] = t.interpolate(max(slew, t.index_1[0]), cap)
    return out


def slew_frac(kit, spec, corner) -> tuple[float, float]:
    lib = KitLiberty(kit.stdcell_liberty(spec.corners[corner].kit_stdcell))
    return tuple(float(lib.attr(f"slew_{s}_threshold_pct_rise")) / 100 for s in ("lower", "upper"))


def off_band(corner: str, res: own.Driven, kit: dict[str, float]) -> list[str]:
    bad = []
    for name, ours, theirs in (("rise", res.rise, kit["cell_rise"]), ("fall", res.fall, kit["cell_fall"])):
        if abs(ours / theirs - 1) > BAND:
            bad.append(f"{corner} {name}: ours {ours:.4f} ns, kit Liberty {theirs:.4f} ns")
    return bad


def off_independent(ours: dict, theirs: dict[str, own.FO4]) -> list[str]:
    """'<corner> <rise|fall|mean>: ...' for every delay more than TOL off the independent one."""
    if set(ours) != set(theirs):
        return [f"corners differ: ours {sorted(ours)}, independent {sorted(theirs)}"]
    bad = []
    for corner, ref in theirs.items():
        for q in ("rise", "fall", "mean"):
            a, b = getattr(ours[corner], q), getattr(ref, q)
            if abs(a / b - 1) > TOL:
                bad.append(f"{corner} {q}: ours {a * 1e3:.2f} ps, independent {b * 1e3:.2f} ps "
                           f"({100 * (a / b - 1):+.2f} %)")
    return bad


@pytest.fixture(scope="module")
def measured(kit, spec, work) -> dict[str, fo4.FO4]:
    return {c: fo4.measure(kit, spec, c, work / "fo4" / c) for c in CORNERS}


@pytest.fixture(scope="module")
def independent(kit, spec, work) -> dict[str, own.FO4]:
    return {c: own.measure(kit, spec, c, work / "fo4_independent" / c) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_our_inverter_sits_on_the_kit_liberty(kit, spec, work, corner):
    res = own.driven(kit, spec, corner, 4, slew_frac(kit, spec, corner), work / "fo4_driven" / corner)
    assert off_band(corner, res, kit_delays(kit, spec, corner, res)) == []


def test_fanout_one_falls_out_of_the_band(kit, spec, work):
    """The band can fail: into one load the inverter is far quicker than the kit's delay at 4 x
    its input capacitance."""
    res = own.driven(kit, spec, "tt", 1, slew_frac(kit, spec, "tt"), work / "fo4_driven" / "tt_fo1")
    assert [b.split(":")[0] for b in off_band("tt", res, kit_delays(kit, spec, "tt", res))] == ["tt rise", "tt fall"]


def test_slow_corner_is_slower(measured):
    tt, ss = measured["tt"], measured["ss"]
    assert 1.2 < ss.mean / tt.mean < 2.5
    assert 0.01 < tt.mean < 0.1             # ns: a 130 nm inverter's FO4 is tens of ps


def test_fo4_matches_the_independent_chain(measured, independent):
    assert off_independent(measured, independent) == []


def test_fanout_three_fails_the_independent_comparison(kit, spec, work, independent):
    fo3 = fo4.measure(kit, spec, "tt", work / "fo4" / "tt_fo3", fanout=3)
    bad = off_independent({"tt": fo3}, {"tt": independent["tt"]})
    assert [b.split(":")[0] for b in bad] == ["tt rise", "tt fall", "tt mean"], bad


@pytest.mark.parametrize("corner, sign", [("tt", 1), ("ss", -1)])
def test_one_corner_just_past_the_limit_fails_by_name(measured, independent, corner, sign):
    """Every delay of one corner 0.1 % past the limit (above or below), the other corner's 0.1 %
    inside it on the other side: only the first corner fails, by name."""
    def scaled(c: str, k: float) -> fo4.FO4:
        ref = independent[c]
        return dataclasses.replace(measured[c], rise=k * ref.rise, fall=k * ref.fall, mean=k * ref.mean)
    ours = {c: scaled(c, 1 + sign * (TOL + 0.001) if c == corner else 1 - sign * (TOL - 0.001)) for c in CORNERS}
    bad = off_independent(ours, independent)
    assert [b.split(":")[0] for b in bad] == [f"{corner} rise", f"{corner} fall", f"{corner} mean"], bad
    assert off_independent({corner: ours[corner]}, independent) == [
        f"corners differ: ours ['{corner}'], independent {sorted(independent)}"]


def test_independent_reader_pairs_each_input_edge_with_the_output_s_answer():
    """The independent bench's reader on a synthetic waveform: the input rising at 1 ns and
    falling at 2 ns, the output answering 70 ps and 50 ps later; an output that never comes back
    is an error, not a delay."""
    t = np.linspace(0.0, 3.0, 3001)
    a = np.clip((t - 0.95) / 0.1, 0, 1) - np.clip((t - 1.95) / 0.1, 0, 1)
    y = 1 - np.clip((t - 1.02) / 0.1, 0, 1) + np.clip((t - 2.0) / 0.1, 0, 1)
    assert own.delays(t, a, y, 1.0) == pytest.approx((0.05, 0.07), abs=1e-9)
    with pytest.raises(own.BenchError, match="did not switch once each way"):
        own.delays(t, a, 1 - np.clip((t - 1.02) / 0.1, 0, 1), 1.0)


def test_unknown_corner_and_fanout_are_clear_errors(kit, spec, tmp_path):
    with pytest.raises(SimError, match="unknown corner 'xx'"):
        fo4.measure(kit, spec, "xx", tmp_path)
    with pytest.raises(SimError, match="fanout must be at least 1"):
        fo4.deck(kit, spec, spec.corners["tt"], fanout=0)
    assert list(tmp_path.iterdir()) == []
