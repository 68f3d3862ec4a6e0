"""Tap rings, checked as geometry (LVS does not prove local ties): closed, contacted, ptap under
pSD, ntap inside its NWell, every device inside its domain's rings.  Each planted ring fault (a
patch naming the gate rings, applied to a copy: a ptap ring opened, a ptap ring without pSD, an
NWell short of its ntap ring) must be caught in every cell it touches, with what its header says."""
from __future__ import annotations

import pytest

from ambiedgeio.signoff.rings import check

from . import planted as pl
from .conftest import LAYOUT, over


@over(LAYOUT)
def test_every_domain_is_ringed(cell, cell_gds, layers):
    assert check(cell_gds, cell.name, layers) == []


@pytest.mark.parametrize("fault,name", pl.cases("rings"))
def test_planted_ring_fault_is_caught(planted, fault, name, layers):
    problems = check(planted(fault).gds(name), name, layers)
    assert problems, f"{fault}: {fault.gates['rings']}"
    assert pl.reported(problems, fault.said("rings", name)) == [], problems
