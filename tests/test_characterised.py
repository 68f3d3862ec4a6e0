"""Nothing the library reports is missing a characterisation: every sequential cell and the kit
cell it is compared with has a committed results file for each netlist it is measured on (its
schematic, and its extraction once drawn; the kit cell's SPICE netlist and its extraction from the
kit GDS) at each spec corner; every target of every cell is measured at each corner it names,
with a value (a ratio's own and kit values above zero).  Each check is a function returning what
is missing, by name; its failing cases take one item out of the complete set, each in turn, and
the function must name that item and nothing else.

The figures of a drawn combinational cell are measured by test_unmet.py on today's
characterisation; here the target check runs on every cell's complete set of target figures as
the report lays it out (report.not_measured, each given a value)."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from ambiedgeio import manifest, report

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "ambiedgeio"
SEQUENTIAL = manifest.select(kind="sequential")


# --- results files -------------------------------------------------------------------------------
def results_expected(cells: list[manifest.Cell], corners: list[str]) -> set[str]:
    """'<folder>/<netlist>_<corner>' of every results file the sequential cells need: each cell's
    schematic (and extraction once drawn), each kit cell's netlists as its comparer lists them."""
    want = set()
    for c in cells:
        tags = ["sch"] + (["pex"] if c.stage == "layout" else [])
        want |= {f"cells/{c.name}/{t}_{cn}" for t in tags for cn in corners}
        k = c.compare_with
        want |= {f"references/{k.kit_cell}/{t}_{cn}" for t in k.netlists for cn in corners}
    return want


def results_present(root: Path = PKG) -> set[str]:
    return {f"{p.parents[2].name}/{p.parents[1].name}/{p.stem}"
            for p in list(root.glob("cells/*/results/*.json")) + list(root.glob("references/*/results/*.json"))}


def missing_results(present: set[str], cells: list[manifest.Cell], corners: list[str]) -> list[str]:
    """The results files a sequential cell or its kit reference lacks, by name (empty: none)."""
    return sorted(results_expected(cells, corners) - present)


def test_every_sequential_cell_and_kit_reference_has_its_results(spec):
    assert SEQUENTIAL, "no sequential cell in the library"
    assert missing_results(results_present(), SEQUENTIAL, list(spec.corners)) == []


def test_one_results_file_missing_is_named(spec):
    """Each file (each cell or kit reference, netlist and corner) taken out in turn."""
    present = results_present()
    want = results_expected(SEQUENTIAL, list(spec.corners))
    assert want <= present and len(want) >= 4 * len(spec.corners)
    for item in sorted(want):
        assert missing_results(present - {item}, SEQUENTIAL, list(spec.corners)) == [item]


# --- targets measured ----------------------------------------------------------------------------------
def unmeasured(cell: manifest.Cell, figures: list[report.Figure], spec) -> list[str]:
    """Each target of `cell` not measured at a corner it names (no figure, no value, or a ratio
    without both values above zero), by name (empty: every one is)."""
    out = []
    for t in cell.targets:
        for cn in report.target_corners(t, spec):
            found = [f for f in figures if f.target == t and f.corner == cn]
            if len(found) != 1:
                out.append(f"{cell.name} {cn} '{t.figure}': {len(found)} figures")
            elif found[0].ours is None:
                out.append(f"{cell.name} {cn} '{t.figure}': not measured")
            elif t.is_ratio and not (found[0].ours > 0 and (found[0].kit or 0) > 0):
                out.append(f"{cell.name} {cn} '{t.figure}': ours {found[0].ours}, kit {found[0].kit}")
    return out


def complete(cell: manifest.Cell, spec) -> list[report.Figure]:
    """Every target figure of the cell as the report lays them out, each with a value."""
    return [dataclasses.replace(f, ours=1.0, kit=2.0 if f.target.is_ratio else None)
            for f in report.not_measured(cell, spec)]


CELLS = [c.name for c in manifest.library().values() if c.targets]


@pytest.mark.parametrize("name", CELLS)
def test_one_target_not_measured_is_named(name, spec):
    """Each target figure of the cell in turn: dropped, without a value, and (a ratio) without
    its kit value; the check names that cell, corner and figure, and nothing else."""
    c = manifest.get(name)
    figs = complete(c, spec)
    assert unmeasured(c, figs, spec) == []
    for k, f in enumerate(figs):
        at = f"{name} {f.corner} '{f.name}': "
        assert unmeasured(c, figs[:k] + figs[k + 1:], spec) == [at + "0 figures"]
        assert unmeasured(c, figs[:k] + [dataclasses.replace(f, ours=None)] + figs[k + 1:], spec) == \
            [at + "not measured"]
        if f.target.is_ratio:
            assert unmeasured(c, figs[:k] + [dataclasses.replace(f, kit=None)] + figs[k + 1:], spec) == \
                [at + "ours 1.0, kit None"]
