"""Shared fixtures.  Every pytest-xdist worker builds in its own folder, build/test-<worker>;
expensive results (DRC, LVS, extraction, characterisation) are made once per worker, and tests
that share one carry the same xdist_group so they land on the same worker."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from ambiedgeio.flow import ROOT, Flow
from ambiedgeio.layers import Layers
from ambiedgeio.rules import Rules
from ambiedgeio.spec import Spec

CELL = "aeio_lsup_x1"
VIEWS = ROOT / "views"


@pytest.fixture(scope="session")
def work(worker_id) -> Path:
    d = ROOT / "build" / f"test-{worker_id}"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def spec() -> Spec:
    return Spec()


@pytest.fixture(scope="session")
def kit(spec):
    return spec.kit()


@pytest.fixture(scope="session")
def rules() -> Rules:
    return Rules()


@pytest.fixture(scope="session")
def layers(kit) -> Layers:
    return Layers(kit)


@pytest.fixture(scope="session")
def flow(work, spec) -> Flow:
    return Flow(spec, build=work, views=work / "views")


@pytest.fixture(scope="session")
def cell_gds(flow) -> Path:
    return flow.gds(CELL)


@pytest.fixture(scope="session")
def extracted(flow, cell_gds):
    return flow.pex(CELL, cell_gds)


@pytest.fixture(scope="session")
def char(flow, extracted):
    """Post-layout characterisation of the cell at every spec corner: {corner: Result}."""
    return flow.characterise(CELL, extracted.netlist, CELL)


@pytest.fixture(scope="session")
def fresh_views(flow, char) -> dict[str, Path]:
    """Views written now from the fresh characterisation (the committed ones are in views/)."""
    paths = flow.write_views([CELL])
    return {p.name: p for p in paths}


@pytest.fixture(scope="session")
def committed_liberty(spec) -> dict[str, Path]:
    return {cn: VIEWS / f"{c.liberty}.lib" for cn, c in spec.corners.items()}


def cores() -> int:
    return os.cpu_count() or 1
