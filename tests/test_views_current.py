"""The committed views and report are what the flow writes today: a fresh extraction and
characterisation of the generator's layout gives the same Liberty (every number within 0.1 %:
ngspice repeats to far better than that), and the same LEF and Verilog."""
from __future__ import annotations

import re

import pytest

from .conftest import VIEWS

pytestmark = pytest.mark.xdist_group("char")
NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def numbers_and_text(text: str):
    return NUM.sub("#", text), [float(v) for v in NUM.findall(text)]


def test_views_are_the_flow_output(fresh_views):
    names = sorted(p.name for p in VIEWS.iterdir())
    assert sorted(fresh_views) == names
    for name, fresh in fresh_views.items():
        committed = (VIEWS / name).read_text()
        if name.endswith(".lib"):
            ct, cv = numbers_and_text(committed)
            ft, fv = numbers_and_text(fresh.read_text())
            assert ct == ft, f"{name}: structure differs"
            off = [(a, b) for a, b in zip(cv, fv) if abs(a - b) > 1e-3 * max(abs(a), abs(b), 1e-9)]
            assert off == [], f"{name}: {len(off)} numbers moved, e.g. {off[:3]}"
        else:
            assert committed == fresh.read_text(), name


def test_a_stale_number_is_seen(fresh_views):
    """The comparison itself must fail on a value 0.2 % off."""
    name = next(n for n in fresh_views if n.endswith(".lib"))
    text = (VIEWS / name).read_text()
    m = re.search(r"cell_rise \(\w+\) \{\s*values \( \\\s*\"([0-9.]+)", text)
    v = float(m.group(1))
    stale = text.replace(m.group(1), f"{v * 1.002:.5g}", 1)
    _, cv = numbers_and_text(stale)
    _, fv = numbers_and_text(fresh_views[name].read_text())
    assert any(abs(a - b) > 1e-3 * max(abs(a), abs(b)) for a, b in zip(cv, fv))
