"""Timing limits: the spec's max_transition and max_capacitance hold for the cell at every corner
(the output's own transition at max_capacitance and the slowest input stays within
max_transition), and a limit just past what the cell does, either side, is refused."""
from __future__ import annotations

import copy

import pytest

from ambiedgeio.characterise.levelshifter import limit_failures
from ambiedgeio.spec import SPEC, Spec, SpecError

pytestmark = pytest.mark.xdist_group("char")


def worst_transition(res, spec) -> float:
    return max(max(p.rise_transition, p.fall_transition) for p in res.points
               if p.load <= spec.limits["max_capacitance_pf"])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_limits_hold_for_the_cell(char, spec, corner):
    assert limit_failures(char[corner], spec) == []
    assert worst_transition(char[corner], spec) > 0.1 * spec.limits["max_transition_ns"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_max_transition_just_under_the_cell_fails(char, spec, corner):
    tight = copy.deepcopy(spec)
    tight.limits["max_transition_ns"] = worst_transition(char[corner], spec) * 0.999
    bad = limit_failures(char[corner], tight)
    assert len(bad) == 1 and "exceeds max_transition" in bad[0]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_max_transition_just_over_the_cell_passes(char, spec, corner):
    loose = copy.deepcopy(spec)
    loose.limits["max_transition_ns"] = worst_transition(char[corner], spec) * 1.001
    assert limit_failures(char[corner], loose) == []


@pytest.mark.parametrize("text,match", [
    ("max_capacitance_pf: 0.04", "max_capacitance_pf: 0.0401"),
    ("max_transition_ns: 1.2", "max_transition_ns: 1.201"),
], ids=["capacitance-past-grid", "transition-past-grid"])
def test_limits_past_the_characterised_grid_are_refused(tmp_path, text, match):
    spec_text = SPEC.read_text()
    assert text in spec_text
    p = tmp_path / "spec.yaml"
    p.write_text(spec_text.replace(text, match))
    with pytest.raises(SpecError, match="outside the characterised"):
        Spec(p)
