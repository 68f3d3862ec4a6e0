"""The kit's FO4 delay measured by our bench (ambiedgeio/characterise/fo4.py) at the spec corners,
held against the kit's own Liberty: sg13g2_inv_1's cell_rise/cell_fall read at the transition
our bench puts on the measured inverter's input (20-80 %, the kit Liberty's thresholds) and at
4 x the Liberty's input capacitance of sg13g2_inv_1.  The same inverter into one load instead of
four must fall out of that band, and the slow corner must be the slower."""
from __future__ import annotations

import pytest

from ambiedgeio.characterise import fo4
from ambiedgeio.characterise.ngspice import SimError

from .kit_liberty import KitLiberty

pytestmark = pytest.mark.xdist_group("fo4")

# our schematic bench against the kit's characterisation of the same netlist (measured: within
# 2 % at tt and ss); ideal-ramp shaping and lumped pins differ from the kit's characteriser
BAND = 0.05


def kit_delays(kit, spec, corner, res: fo4.FO4, fanout: int = 4) -> dict[str, float]:
    lib = KitLiberty(kit.stdcell_liberty(spec.corners[corner].kit_stdcell))
    assert (float(lib.attr("slew_lower_threshold_pct_rise")),
            float(lib.attr("slew_upper_threshold_pct_rise"))) == res.slew_pct
    cap = fanout * float(lib.cell(fo4.INV).one("pin", "A").attrs["capacitance"])
    out = {}
    for kind, slew in (("cell_rise", res.input_fall), ("cell_fall", res.input_rise)):
        t = lib.table(fo4.INV, "Y", "A", "combinational", kind)
        # our driver's edge at tt (17-20 ps) may sit just under the table's first transition,
        # 18.6 ps: read it there (the delay moves 0.25 ps per ps of transition at that end)
        assert slew > 0.5 * t.index_1[0]
        out[kind] = t.interpolate(max(slew, t.index_1[0]), cap)
    return out


def off_band(res: fo4.FO4, kit: dict[str, float]) -> list[str]:
    bad = []
    for name, ours, theirs in (("rise", res.rise, kit["cell_rise"]), ("fall", res.fall, kit["cell_fall"])):
        if abs(ours / theirs - 1) > BAND:
            bad.append(f"{name}: ours {ours:.4f} ns, kit Liberty {theirs:.4f} ns")
    return bad


@pytest.fixture(scope="module")
def measured(kit, spec, work) -> dict[str, fo4.FO4]:
    return {c: fo4.measure(kit, spec, c, work / "fo4" / c, slew_pct=(20, 80)) for c in ("tt", "ss")}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fo4_sits_on_the_kit_liberty(kit, spec, measured, corner):
    res = measured[corner]
    assert res.corner == corner and res.mean == pytest.approx((res.rise + res.fall) / 2)
    assert off_band(res, kit_delays(kit, spec, corner, res)) == []


def test_slow_corner_is_slower(measured):
    tt, ss = measured["tt"], measured["ss"]
    assert 1.2 < ss.mean / tt.mean < 2.5
    assert 0.01 < tt.mean < 0.1             # ns: a 130 nm inverter's FO4 is tens of ps


def test_fanout_one_falls_out_of_the_band(kit, spec, work):
    """The band can fail: FO1 is far quicker than the kit's delay at 4 x its input capacitance."""
    res = fo4.measure(kit, spec, "tt", work / "fo4" / "tt_fo1", fanout=1, slew_pct=(20, 80))
    bad = off_band(res, kit_delays(kit, spec, "tt", res))
    assert len(bad) == 2, bad


def test_unknown_corner_and_fanout_are_clear_errors(kit, spec, tmp_path):
    with pytest.raises(SimError, match="unknown corner 'xx'"):
        fo4.measure(kit, spec, "xx", tmp_path)
    with pytest.raises(SimError, match="fanout must be at least 1"):
        fo4.deck(kit, spec, spec.corners["tt"], fanout=0)
    assert list(tmp_path.iterdir()) == []
