"""Tap rings, checked as geometry (LVS does not prove local ties): closed, contacted, ptap under
pSD, ntap inside its NWell, every device inside its domain's rings.  Each named fault, drawn by the
generator, must be caught."""
from __future__ import annotations

import pytest

from ambiedgeio.signoff.rings import check

from .conftest import LAYOUT, over

pytestmark = over(LAYOUT)


def test_every_domain_is_ringed(cell, cell_gds, layers):
    assert check(cell_gds, cell.name, layers) == []


@pytest.mark.parametrize("fault,expect", [
    ("open_ptap_ring", "not inside a closed ptap ring"),
    ("ptap_without_psd", "neither ptap"),
    ("ntap_outside_nwell", "not inside a closed ntap ring"),
])
def test_broken_ring_is_caught(fault, expect, cell, flow, layers):
    gds = flow.gds(cell.name, faults={fault}, name=f"{cell.name}_{fault}")
    problems = check(gds, cell.name, layers)
    assert any(expect in p for p in problems), problems
