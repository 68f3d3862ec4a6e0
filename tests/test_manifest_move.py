"""The up-shifter's move onto its manifest (issue 5) left its views and figures unchanged.

tests/fixtures/aeio_lsup_x1/ holds what the flow wrote before the move: the figures it measured
(premove_figures.json: our cell and the kit's sg13g2_LevelUp, extracted and schematic, at both
corners, with the areas and sign-off lines), and the views, report.md and UNMET.md it wrote from
them.  The writers of today, given the same figures and the cell's manifest, write every one of
those files byte for byte; the LEF, from the generator's layout.  A manifest changed in one field
changes what they write, so the comparison can fail."""
from __future__ import annotations

import dataclasses
import json

import pytest

from ambiedgeio import cells, report
from ambiedgeio.characterise.levelshifter import Result
from ambiedgeio.views import lef, liberty, verilog

from .conftest import FIXTURES

CELL = "aeio_lsup_x1"      # the cell that moved (a fact of history, not a selection)
BEFORE = FIXTURES / CELL


@pytest.fixture(scope="module")
def premove():
    return json.loads((BEFORE / "premove_figures.json").read_text())


def by_arc(cell: cells.Cell, per_corner: dict) -> dict:
    """The pre-move results (one per corner) keyed by the manifest's one arc, as the flow keys them now."""
    (arc,) = cell.arcs
    return {cn: {arc.key: Result.from_dict(dict(d))} for cn, d in per_corner.items()}


def written(cell: cells.Cell, data: dict, spec, tmp_path) -> dict[str, str]:
    """Liberty per corner, Verilog, report.md and UNMET.md written today from the pre-move figures."""
    ours, kit_pex, kit_sch = (by_arc(cell, data[k]) for k in ("ours", "kit_pex", "kit_sch"))
    out = {}
    for cn, corner in spec.corners.items():
        p = liberty.write(tmp_path / f"{corner.liberty}.lib", spec, corner, [(cell, ours[cn], data["area"])])
        out[p.name] = p.read_text()
    out["aeio.v"] = verilog.write(tmp_path / "aeio.v", [cell]).read_text()
    a = data["areas"]
    figs = report.figures(cell, ours, kit_pex, spec, a["ours"], a["kit"])
    out["report.md"] = report.cell_md(cell, figs, ours, kit_pex, kit_sch, spec, a, data["signoff"])
    out["UNMET.md"] = report.unmet_md(figs, spec, [cell])
    return out


def test_the_fixture_is_complete(spec):
    names = {f"{c.liberty}.lib" for c in spec.corners.values()} | {"aeio.v", f"{CELL}.lef", "report.md", "UNMET.md"}
    assert names <= {p.name for p in BEFORE.iterdir()}


def test_views_report_and_unmet_are_unchanged(premove, spec, tmp_path):
    for name, text in written(cells.get(CELL), premove, spec, tmp_path).items():
        assert text == (BEFORE / name).read_text(), f"{name} changed by the move"


def test_the_lef_is_unchanged(built, kit, rules, tmp_path):
    cell = cells.get(CELL)
    io = {p.name: p.direction.upper() for p in cell.pins.values()}
    path = lef.write(tmp_path / f"{CELL}.lef", built(CELL)[0], CELL, io, kit, rules)
    assert path.read_text() == (BEFORE / f"{CELL}.lef").read_text()


def _ground(cell):
    return dataclasses.replace(cell, pins={**cell.pins, "o": dataclasses.replace(cell.pins["o"], ground="iovss")})


def _issue(cell):
    return dataclasses.replace(cell, targets=tuple(dataclasses.replace(t, issue=3) for t in cell.targets))


def _title(cell):
    return dataclasses.replace(cell, title=cell.title.replace("x1", "x2"))


# (id, manifest edit, the files it must change)
EDITS = [("o-ground-iovss", _ground, {"lib", "v"}), ("issue-3", _issue, {"UNMET.md"}),
         ("title-x2", _title, {"report.md"})]


@pytest.mark.parametrize("edit", EDITS, ids=[e[0] for e in EDITS])
def test_a_changed_manifest_is_seen(premove, spec, tmp_path, edit):
    _, change, files = edit
    got = written(change(cells.get(CELL)), premove, spec, tmp_path)
    changed = {n for n, text in got.items() if text != (BEFORE / n).read_text()}
    assert {n.rsplit(".", 1)[-1] if n.endswith((".lib", ".v")) else n for n in changed} == files, changed
