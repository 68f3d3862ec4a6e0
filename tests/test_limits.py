"""Timing limits: the spec's max_transition and max_capacitance hold for the cell at every corner
(the output's own transition at max_capacitance and the slowest input stays within
max_transition), a limit just past what the cell does, either side, is refused, and so is a limit
past the characterised grid."""
from __future__ import annotations

import copy

import pytest
import yaml

from ambiedgeio.characterise.levelshifter import limit_failures
from ambiedgeio.spec import SPEC, Spec, SpecError

from .conftest import SHIFTERS, over

pytestmark = pytest.mark.xdist_group("char")


def worst_transition(res, spec) -> float:
    return max(max(p.rise_transition, p.fall_transition) for p in res.points
               if p.load <= spec.limits["max_capacitance_pf"])


# The transitions themselves are checked against the independent bench (test_independent.py, 2 %).
@over(SHIFTERS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_limits_hold_for_the_cell(char, spec, corner):
    for res in char[corner].values():
        assert limit_failures(res, spec) == []


@over(SHIFTERS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_max_transition_just_under_the_cell_fails(char, spec, corner):
    for res in char[corner].values():
        tight = copy.deepcopy(spec)
        tight.limits["max_transition_ns"] = worst_transition(res, spec) * 0.999
        bad = limit_failures(res, tight)
        assert len(bad) == 1 and "exceeds max_transition" in bad[0]


@over(SHIFTERS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_max_transition_just_over_the_cell_passes(char, spec, corner):
    for res in char[corner].values():
        loose = copy.deepcopy(spec)
        loose.limits["max_transition_ns"] = worst_transition(res, spec) * 1.001
        assert limit_failures(res, loose) == []


# (limit, the grid it must lie in, one step past its end, the reason the spec names)
PAST_GRID = [("max_capacitance_pf", "loads_pf", 0.0001, "max_capacitance lies outside the characterised loads"),
             ("max_transition_ns", "input_slews_ns", 0.001, "max_transition lies outside the characterised slews")]


def spec_with(tmp_path, limit: str, value: float) -> Spec:
    data = yaml.safe_load(SPEC.read_text())
    data["limits"][limit] = value
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    return Spec(p)


@pytest.mark.parametrize("limit,grid,step,reason", PAST_GRID, ids=[p[0] for p in PAST_GRID])
def test_a_limit_past_the_characterised_grid_is_refused(tmp_path, limit, grid, step, reason):
    end = max(yaml.safe_load(SPEC.read_text())[grid])
    with pytest.raises(SpecError) as exc:
        spec_with(tmp_path, limit, end + step)
    assert str(exc.value) == reason


@pytest.mark.parametrize("limit,grid,step,reason", PAST_GRID, ids=[p[0] for p in PAST_GRID])
def test_a_limit_at_the_grid_s_end_is_taken(tmp_path, limit, grid, step, reason):
    end = max(yaml.safe_load(SPEC.read_text())[grid])
    assert spec_with(tmp_path, limit, end).limits[limit] == end
