"""The kit Liberty reader (tests/kit_liberty.py) reads known entries of sg13g2_dfrbp_1 from the
kit's typ library, and a missing cell, pin, timing group, table or grid point is a clear error."""
from __future__ import annotations

import pytest

from .kit_liberty import KitLiberty, KitLibertyError

CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def typ(kit) -> KitLiberty:
    return KitLiberty(kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C"))


def test_clock_to_q_table(typ):
    t = typ.table(CELL, "Q", "CLK", "rising_edge", "cell_rise")
    assert t.index_1 == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert t.index_2 == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert t.values[0][0] == 0.189861 and t.at(0.0186, 0.001) == 0.189861
    assert t.at(2.5074, 0.3) == 1.35755                     # last row, last column
    assert typ.table(CELL, "Q", "CLK", "rising_edge", "cell_fall").at(0.0966, 0.0234) == 0.261551


def test_setup_tables_by_edge(typ):
    """index_1 is D's transition, index_2 CLK's: a swapped index or edge reads another value."""
    rise = typ.table(CELL, "D", "CLK", "setup_rising", "rise_constraint")
    fall = typ.table(CELL, "D", "CLK", "setup_rising", "fall_constraint")
    assert rise.index_1 == rise.index_2 == (0.0186, 0.51636, 1.263, 2.5074)
    assert rise.at(0.0186, 0.0186) == 0.112479
    assert rise.at(2.5074, 0.0186) == 0.514559 and rise.at(0.0186, 2.5074) == -0.036949
    assert fall.at(0.51636, 1.263) == 0.088195
    assert typ.table(CELL, "D", "CLK", "hold_rising", "rise_constraint").at(0.0186, 0.0186) == -0.0562394


def test_interpolation_meets_the_grid_and_lies_between(typ):
    t = typ.table(CELL, "Q", "CLK", "rising_edge", "cell_rise")
    assert t.interpolate(0.0186, 0.001) == pytest.approx(0.189861, abs=1e-12)
    assert t.interpolate(2.5074, 0.3) == pytest.approx(1.35755, abs=1e-12)
    mid = t.interpolate((0.0186 + 0.0966) / 2, 0.001)
    assert mid == pytest.approx((0.189861 + 0.227802) / 2, abs=1e-12)
    with pytest.raises(KitLibertyError, match="outside index_2"):
        t.interpolate(0.0186, 0.5)


def test_library_thresholds(typ):
    assert typ.attr("slew_lower_threshold_pct_rise") == "20"
    assert typ.attr("slew_upper_threshold_pct_fall") == "80"


@pytest.mark.parametrize("ask, match", [
    (("sg13g2_dfrbp_9", "Q", "CLK", "rising_edge", "cell_rise"), "no cell sg13g2_dfrbp_9"),
    ((CELL, "QQ", "CLK", "rising_edge", "cell_rise"), "has no pin QQ"),
    ((CELL, "Q", "CLK", "falling_edge", "cell_rise"), "0 timing groups"),
    ((CELL, "Q", "CLK", "rising_edge", "rise_constraint"), "no rise_constraint table"),
    ((CELL, "D", "CLK", "setup_falling", "rise_constraint"), "0 timing groups"),
])
def test_missing_is_a_clear_error(typ, ask, match):
    with pytest.raises(KitLibertyError, match=match):
        typ.table(*ask)


def test_off_grid_point_and_missing_file(typ, tmp_path):
    t = typ.table(CELL, "Q", "CLK", "rising_edge", "cell_rise")
    with pytest.raises(KitLibertyError, match="not a point of index_2"):
        t.at(0.0186, 0.002)
    with pytest.raises(KitLibertyError, match="no Liberty file"):
        KitLiberty(tmp_path / "none.lib")
    with pytest.raises(KitLibertyError, match="no attribute"):
        typ.attr("no_such_attribute")
