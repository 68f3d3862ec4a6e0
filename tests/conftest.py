"""Shared fixtures.  Every pytest-xdist worker builds in its own folder, build/test-<worker>;
expensive results (DRC, LVS, extraction, characterisation) are made once per worker and cell, and
tests that share one carry the same xdist_group so they land on the same worker.

Tests run over the library's cells as their manifests select them (by stage and kind), never
over a cell named here: a module says which with `pytestmark = over(LAYOUT)` (or SHIFTERS), and
the fixture `cell` is then each of them in turn.  An empty selection fails at collection
(pyproject: empty_parameter_set_mark), so nothing is skipped by it."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.flow import ROOT, Flow
from ambiedgeio.layers import Layers
from ambiedgeio.rules import Rules
from ambiedgeio.spec import Spec

VIEWS = ROOT / "views"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
LAYOUT = [c.name for c in manifest.select(stage="layout")]                         # drawn and signed off
# ... and combinational between the domains: level shifters and isolation cells (which shift too)
SHIFTERS = [c.name for c in manifest.select(stage="layout") if c.kind in ("levelshifter", "isolation")]


def over(names: list[str]):
    """Run a test (or a module, as pytestmark) once per cell of `names`."""
    return pytest.mark.parametrize("cell", names, indirect=True)


@pytest.fixture(scope="session")
def cell(request) -> manifest.Cell:
    return manifest.get(request.param)


@pytest.fixture(scope="session")
def work(worker_id) -> Path:
    # AEIO_TEST_TAG keeps side-by-side pytest runs of one checkout out of each other's folders
    d = ROOT / "build" / f"test-{os.environ.get('AEIO_TEST_TAG', '')}{worker_id}"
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
def built(flow):
    """name -> (GDS, Magic extraction) of a layout cell, made once per worker on first use."""
    memo = {}

    def get(name: str):
        if name not in memo:
            gds = flow.gds(name)
            memo[name] = (gds, flow.pex(name, gds))
        return memo[name]
    return get


@pytest.fixture(scope="session")
def characterised(flow, built, spec):
    """name -> post-layout characterisation at every spec corner, {corner: {arc: Result}}: run
    now for a combinational cell (an isolation cell's clamp included), with its functional corners; a sequential cell's committed results (its whole characterisation
    takes some 6 CPU minutes), put where the flow keeps its own: every entry of the Liberty
    written from them is re-simulated on the extraction built here by the independent bench
    (test_independent_liberty_sequential.py), and its paper bench and Liberty-bench figures
    are run again by test_detse.py and test_liberty_sequential.py."""
    memo = {}

    def get(name: str):
        if name not in memo:
            c = manifest.get(name)
            netlist = built(name)[1].netlist
            if c.kind != "sequential":
                memo[name] = flow.characterise(name, netlist)
                flow.functional(name, netlist)           # the functional corners, every cell's
            else:
                for cn in spec.corners:
                    src = c.folder / "results" / f"pex_{cn}.json"
                    (flow.dir(name, "char", "pex") / f"{cn}.json").write_text(src.read_text())
                memo[name] = flow.results(name)
        return memo[name]
    return get


@pytest.fixture(scope="session")
def planted(work, spec):
    """A planted fault (tests/planted.py) -> the copy of the project with its patch applied, made
    once per worker under build/test-<worker>/planted/<patch>; its cells drawn on first use."""
    from .planted import planted_copy
    memo = {}

    def get(p):
        if p.name not in memo:
            memo[p.name] = planted_copy(p, work / "planted" / p.name, spec)
        return memo[p.name]
    return get


@pytest.fixture(scope="session")
def cell_gds(cell, built) -> Path:
    return built(cell.name)[0]


@pytest.fixture(scope="session")
def extracted(cell, built):
    return built(cell.name)[1]


@pytest.fixture(scope="session")
def char(cell, characterised):
    """Post-layout characterisation of the cell at every spec corner: {corner: {arc: Result}}."""
    return characterised(cell.name)


@pytest.fixture(scope="session")
def fresh_views(flow, characterised) -> dict[str, Path]:
    """Views of every layout cell written now from a fresh characterisation (the committed ones
    are in views/)."""
    for name in LAYOUT:
        characterised(name)
    return {p.name: p for p in flow.write_views(LAYOUT)}


@pytest.fixture(scope="session")
def committed_liberty(spec) -> dict[str, Path]:
    return {cn: VIEWS / f"{c.liberty}.lib" for cn, c in spec.corners.items()}


def cores() -> int:
    return os.cpu_count() or 1
