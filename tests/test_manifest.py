"""The cell manifests (ambiedgeio/cells/<cell>/manifest.yaml) and what dispatches on them.

Every manifest of the library loads; a copy of the up-shifter's manifest loads too, and each
defect of one field (missing, unknown, a pin's domain that is no supply of the cell, an arc to an
unknown pin, a target with no bound ...) is refused with an error that names the file and the
field.  The flow dispatches on kind and stage: a kind with no bench, a bench module that is not
there yet, and a layout step on a cell without a layout each stop with a clear FlowError.

A cell of the mission not built yet is a folder with its manifest alone, at stage 'planned': it
loads as planned, is in no selection the flow or the tests build from, and is listed as planned
wherever the library's cells are (README, the command line's `cells`; UNMET.md: test_unmet.py).
A planned manifest moved on to 'layout' without its generator.py, one with a CDL or generator
beside it, and one without its issue are refused, naming the cell and what is wrong."""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest
import yaml

from ambiedgeio import cli, manifest, flow as flowmod
from ambiedgeio.flow import ROOT, Flow, FlowError

BASE = manifest.CELLS / "aeio_lsup_x1"


def test_every_manifest_of_the_library_loads():
    lib = manifest.library()
    assert "aeio_lsup_x1" in lib
    for name, c in lib.items():
        assert c.name == name == c.folder.name and c.schematic.is_file()
        assert c.kind in manifest.KINDS and c.stage in manifest.STAGES
        assert all(p.domain in c.supplies and p.ground in c.supplies for p in c.pins.values())


def test_the_up_shifter_s_manifest():
    c = manifest.get("aeio_lsup_x1")
    assert (c.kind, c.stage, c.supplies) == ("levelshifter", "layout", ("vdd", "vss", "iovdd", "iovss"))
    assert [(p.name, p.direction, p.domain, p.ground, p.role) for p in c.pins.values()] == [
        ("i", "input", "vdd", "vss", "data"), ("o", "output", "iovdd", "vss", "output")]
    assert [a.key for a in c.arcs] == ["i->o"] and c.pins["o"].function == "i"
    assert (c.compare_with.kit_cell, c.compare_with.library) == ("sg13g2_LevelUp", "sg13g2_io")
    assert [(t.figure, t.corner, t.ratio_max, t.issue) for t in c.targets] == [
        ("rise delay", "each", 0.5, 2), ("fall delay", "each", 0.5, 2),
        ("energy per cycle", "each", 0.35, 2), ("device region", None, 1.0, 2), ("SOA margin", "each", None, 7)]
    assert c.generator.CELL == c.name


def test_selection_by_stage_and_kind():
    layout = manifest.select(stage="layout")
    assert all(c.stage == "layout" for c in layout) and manifest.get("aeio_lsup_x1") in layout
    assert {c.name for c in manifest.select()} == set(manifest.library())
    assert all(c.kind == "sequential" for c in manifest.select(kind="sequential"))
    with pytest.raises(ValueError, match="'built' is none of layout, schematic"):
        manifest.select(stage="built")
    with pytest.raises(ValueError, match=r"'planned' is none of layout, schematic \(planned cells: manifest"):
        manifest.select(stage="planned")
    with pytest.raises(KeyError, match="unknown cell 'aeio_nope_x1'; cells: .*aeio_lsup_x1"):
        manifest.get("aeio_nope_x1")


# --- a copy of the up-shifter's manifest, one field wrong at a time -------------------------------
def manifest_copy(tmp_path, edit=None, name: str = "aeio_lsup_x1", generator: bool = True):
    """The up-shifter's folder as a new cell folder (manifest, CDL, generator) with `edit` applied
    to the manifest's data; returns the manifest's path."""
    folder = tmp_path / name
    folder.mkdir(parents=True)
    shutil.copy(BASE / "aeio_lsup_x1.cdl", folder / f"{name}.cdl")
    if generator:
        (folder / "generator.py").write_text("")
    data = yaml.safe_load((BASE / "manifest.yaml").read_text())
    data["cell"] = name
    if edit:
        edit(data)
    path = folder / "manifest.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _set(path: str, value):
    """An edit: set a field, by dotted path (list items by number); value DROP deletes it."""
    def edit(d):
        *up, last = path.split(".")
        for k in up:
            d = d[int(k)] if isinstance(d, list) else d[k]
        if value is DROP:
            del d[last]
        elif isinstance(d, list):
            d[int(last)] = value
        else:
            d[last] = value
    return edit


DROP = object()
SEQUENTIAL = {"kind": "sequential", "edges": "dual",
              "pins": {"D": {"direction": "input", "domain": "vdd", "ground": "vss", "role": "data"},
                       "CLK": {"direction": "input", "domain": "vdd", "ground": "vss", "role": "clock"},
                       "Q": {"direction": "output", "domain": "vdd", "ground": "vss", "role": "output",
                             "function": "IQ"}},
              "arcs": [{"from": "CLK", "to": "Q", "type": "rising_edge"},
                       {"from": "D", "to": "CLK", "type": "setup_rising"}]}


def _sequential(**more):
    def edit(d):
        d.update(SEQUENTIAL, **more)
        d["targets"] = [{"figure": "internal race immunity", "min": 0.05, "unit": "ns", "issue": 5}]
    return edit


# (id, edit, the field the error must name, words of the reason)
DEFECTS = [
    ("missing-kind", _set("kind", DROP), "kind", "missing"),
    ("missing-pins", _set("pins", DROP), "pins", "missing"),
    ("unknown-field", _set("colour", "red"), "colour", "unknown field"),
    ("kind-unknown", _set("kind", "amplifier"), "kind", "'amplifier' is none of"),
    ("stage-unknown", _set("stage", "drawn"), "stage", "'drawn' is none of"),
    ("release-a-word", _set("release", "one"), "release", "must be a whole number"),
    ("name-not-folder", _set("cell", "aeio_other_x1"), "cell", "is not the folder's name"),
    ("supply-no-rail", _set("supplies", ["vdd", "vss", "iovdd", "vpp"]), "supplies", "'vpp' is no rail"),
    ("supply-twice", _set("supplies", ["vdd", "vss", "iovdd", "vdd"]), "supplies", "listed twice"),
    ("domain-no-supply", _set("pins.i.domain", "vcc"), "pins.i.domain", "'vcc' is not a power supply"),
    ("domain-not-the-cell-s", _set("supplies", ["vdd", "vss", "iovss"]), "pins.o.domain",
     "'iovdd' is not a power supply of the cell"),
    ("domain-a-ground", _set("pins.i.domain", "vss"), "pins.i.domain", "'vss' is not a power supply"),
    ("ground-a-power", _set("pins.o.ground", "iovdd"), "pins.o.ground", "'iovdd' is not a ground supply"),
    ("pin-field-unknown", _set("pins.i.voltage", 1.2), "pins.i.voltage", "unknown field"),
    ("pin-direction", _set("pins.i.direction", "sideways"), "pins.i.direction", "'sideways' is none of"),
    ("pin-role", _set("pins.i.role", "reset"), "pins.i.role", "'reset' is none of"),
    ("input-role-output", _set("pins.i.role", "output"), "pins.i.role", "for outputs only"),
    ("output-without-function", _set("pins.o.function", DROP), "pins.o.function", "needs its function"),
    ("input-with-function", _set("pins.i.function", "o"), "pins.i.function", "only outputs have one"),
    ("arc-unknown-pin", _set("arcs.0.to", "y"), "arcs[0].to", "'y' is no pin of the cell"),
    ("arc-unknown-type", _set("arcs.0.type", "sideways"), "arcs[0].type", "'sideways' is none of"),
    ("arc-unknown-sense", _set("arcs.0.sense", "both"), "arcs[0].sense", "'both' is none of"),
    ("arc-without-sense", _set("arcs.0.sense", DROP), "arcs[0].sense", "missing"),
    ("arc-backwards", _set("arcs.0", {"from": "o", "to": "i", "type": "combinational",
                                      "sense": "positive_unate"}), "arcs[0].to", "from an input to an output"),
    ("arc-twice", _set("arcs", [{"from": "i", "to": "o", "type": "combinational", "sense": "positive_unate"}] * 2),
     "arcs", "declared twice"),
    ("edge-from-data", _set("arcs.0", {"from": "i", "to": "o", "type": "rising_edge"}), "arcs[0].from",
     "starts at a clock pin"),
    ("compare-library", _set("compare_with.library", "sg13g2_pr"), "compare_with.library", "is not sg13g2_io"),
    ("compare-without-cell", _set("compare_with.kit_cell", DROP), "compare_with.kit_cell", "missing"),
    ("ratio-without-kit-cell", _set("compare_with", DROP), "targets[0].ratio_max", "needs the kit cell"),
    ("target-without-bound", _set("targets.0.ratio_max", DROP), "targets[0].figure", "has no bound"),
    ("target-ratio-and-absolute", _set("targets.0.max", 0.4), "targets[0].max", "either against the kit"),
    ("target-absolute-without-unit", _set("targets.0", {"figure": "rise delay", "max": 0.4, "issue": 2}),
     "targets[0].unit", "missing"),
    ("target-ratio-with-unit", _set("targets.0.unit", "ns"), "targets[0].unit", "a ratio has no unit"),
    ("target-without-issue", _set("targets.1.issue", DROP), "targets[1].issue", "missing"),
    ("target-issue-a-word", _set("targets.1.issue", "two"), "targets[1].issue", "must be a whole number"),
    ("target-issue-zero", _set("targets.1.issue", 0), "targets[1].issue", "no issue number"),
    ("target-bound-a-word", _set("targets.1.ratio_max", "half"), "targets[1].ratio_max", "must be a number"),
    ("target-unknown-arc", _set("targets.0.arc", "i->q"), "targets[0].arc", "'i->q' is no arc"),
    ("target-field-unknown", _set("targets.2.weight", 3), "targets[2].weight", "unknown field"),
    ("edges-on-a-shifter", _set("edges", "dual"), "edges", "only a sequential cell"),
    ("sequential-without-edges", lambda d: (_sequential()(d), d.pop("edges")), "edges", "missing"),
    ("sequential-edges-unknown", _sequential(edges="both"), "edges", "'both' is none of dual, single"),
    ("sequential-check-between-data", _sequential(arcs=[{"from": "D", "to": "D", "type": "hold_rising"}]),
     "arcs[0].to", "between a clock pin and another input"),
    ("tie-to-no-supply", _set("compare_with.ties", {"RESET_B": "vcc"}), "compare_with.ties.RESET_B",
     "'vcc' is no supply"),
]


def test_the_unmodified_copy_loads(tmp_path):
    c = manifest.load(manifest_copy(tmp_path))
    assert dataclasses.replace(c, folder=BASE) == manifest.get("aeio_lsup_x1")


def test_a_sequential_cell_loads(tmp_path):
    c = manifest.load(manifest_copy(tmp_path, _sequential(state={"IQ": "D on both edges"})))
    assert (c.kind, c.edges, c.state) == ("sequential", "dual", {"IQ": "D on both edges"})
    assert [a.key for a in c.arcs] == ["CLK->Q rising_edge", "D->CLK setup_rising"]
    assert c.targets[0].met(0.051) and not c.targets[0].met(0.049)


@pytest.mark.parametrize("defect", DEFECTS, ids=[d[0] for d in DEFECTS])
def test_a_defect_is_refused_naming_file_and_field(tmp_path, defect):
    _, edit, field, reason = defect
    path = manifest_copy(tmp_path, edit)
    with pytest.raises(manifest.ManifestError) as exc:
        manifest.load(path)
    msg = str(exc.value)
    assert msg.startswith(f"{path}: {field}: ") and reason in msg, msg


def test_a_cell_without_its_schematic_is_refused(tmp_path):
    path = manifest_copy(tmp_path)
    (path.parent / "aeio_lsup_x1.cdl").unlink()
    with pytest.raises(manifest.ManifestError, match=r"manifest.yaml: stage: aeio_lsup_x1 at stage 'layout' "
                                                     r"has no aeio_lsup_x1.cdl beside its manifest$"):
        manifest.load(path)


def test_a_layout_cell_without_a_generator_is_refused(tmp_path):
    path = manifest_copy(tmp_path, generator=False)
    with pytest.raises(manifest.ManifestError, match=r"manifest.yaml: stage: aeio_lsup_x1 at stage 'layout' "
                                                     r"has no generator.py beside its manifest$"):
        manifest.load(path)
    assert manifest.load(manifest_copy(tmp_path / "s", _set("stage", "schematic"), generator=False)).stage == "schematic"


def test_a_manifest_that_is_not_a_mapping_is_refused(tmp_path):
    path = manifest_copy(tmp_path)
    path.write_text("- just\n- a list\n")
    with pytest.raises(manifest.ManifestError, match=r"manifest.yaml: a manifest is a mapping"):
        manifest.load(path)


# --- the flow dispatches on kind and stage ----------------------------------------------------------
def _cell(tmp_path, edit) -> manifest.Cell:
    return manifest.load(manifest_copy(tmp_path, edit))


def test_a_kind_without_a_bench_stops_the_flow(tmp_path, monkeypatch):
    c = _cell(tmp_path, _set("kind", "isolation"))
    monkeypatch.delitem(flowmod.BENCHES, "isolation")
    with pytest.raises(FlowError, match="aeio_lsup_x1: no bench for kind 'isolation'"):
        flowmod.bench(c)
    monkeypatch.setitem(flowmod.BENCHES, "isolation", "clamp_low")
    with pytest.raises(FlowError, match=r"characterised by ambiedgeio/characterise/clamp_low.py, which is not there yet"):
        flowmod.bench(c)


def test_a_bench_the_flow_does_not_run_yet_stops_it(tmp_path, monkeypatch, spec):
    """A kind whose bench module is there but not yet driven by the flow: a clear error, before
    anything is written."""
    c = _cell(tmp_path, _set("kind", "isolation"))
    monkeypatch.delattr(Flow, "_characterise_isolation")
    monkeypatch.setattr(manifest, "library", lambda: {c.name: c})
    f = Flow(spec, build=tmp_path / "build", views=tmp_path / "views")
    with pytest.raises(FlowError, match="the flow does not run the 'isolation' bench"):
        f.main_job()
    assert not (tmp_path / "build").exists() and not (tmp_path / "views").exists()


def test_a_layout_step_on_a_schematic_cell_stops(tmp_path, monkeypatch, spec):
    c = _cell(tmp_path, _set("stage", "schematic"))
    monkeypatch.setattr(manifest, "library", lambda: {c.name: c})
    f = Flow(spec, build=tmp_path / "build", views=tmp_path / "views")
    for step in (f.gds, f.lvs):
        with pytest.raises(FlowError, match="aeio_lsup_x1 is at stage 'schematic': no layout"):
            step(c.name)
    with pytest.raises(FlowError, match="at stage 'schematic'"):
        f.write_views([c.name])
    assert f.figures(c.name)[0].ours is None          # its targets: not measured yet


def test_the_bench_refuses_an_arc_its_function_does_not_pass(tmp_path, monkeypatch, spec):
    """An arc declared positive_unate on an output that inverts its input: no side level lets it
    through as declared, and the bench says which arc before it simulates anything."""
    c = _cell(tmp_path, lambda d: d["pins"]["o"].update(function="!i"))
    monkeypatch.setattr(manifest, "library", lambda: {c.name: c})
    f = Flow(spec, build=tmp_path / "build", views=tmp_path / "views")
    with pytest.raises(Exception, match=r"no level of .* lets i->o through as positive_unate"):
        f.characterise(c.name, c.schematic)


FLOORS = ("characterise", "signoff", "views", "devices", "template")


def imports_of_cells(pkg: Path) -> list[str]:
    """file:line of every import, in the floors below the cells, of ambiedgeio/cells."""
    import ast
    bad = []
    for floor in FLOORS:
        for f in sorted((pkg / floor).glob("*.py")):
            for node in ast.walk(ast.parse(f.read_text())):
                if isinstance(node, ast.Import):
                    mods = [a.name for a in node.names]
                elif isinstance(node, ast.ImportFrom):
                    base = "." * node.level + (node.module or "")
                    mods = [base] + [f"{base}.{a.name}" for a in node.names]
                else:
                    continue
                if any("cells" in m.lstrip(".").split(".") for m in mods):
                    bad.append(f"{f.relative_to(pkg)}:{node.lineno}")
    return bad


def test_the_lower_floors_read_manifests_not_the_cells_folder():
    """characterise/, signoff/, views/ (and devices/, template/) read a cell through
    ambiedgeio/manifest.py; only the manifest's Cell.generator imports from ambiedgeio/cells."""
    assert imports_of_cells(Path(manifest.__file__).parent) == []


@pytest.mark.parametrize("line", ["from ..cells import Cell", "from .. import cells",
                                  "import ambiedgeio.cells.aeio_lsup_x1.generator"])
def test_an_import_of_the_cells_folder_is_found(tmp_path, line):
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / "x.py").write_text(f"from ..manifest import Cell\n{line}\n")
    assert imports_of_cells(tmp_path) == ["views/x.py:2"]


# --- cells of the mission not built yet: stage planned ---------------------------------------------
PLANNED = manifest.planned()
ISSUE_14 = {"aeio_oreg_x1": 18, "aeio_tglm_x1": None, "aeio_tgpl_x1": None}   # named by issue 14, part 1


def test_every_cell_folder_is_built_or_planned():
    """Nothing dropped: each folder with a manifest is a built cell or a planned one, never both."""
    folders = {p.parent.name for p in manifest.CELLS.glob(f"*/{manifest.MANIFEST}")}
    built, later = set(manifest.library()), set(PLANNED)
    assert built | later == folders == set(manifest.catalogue()) and not built & later
    assert {c.name for c in manifest.select()} == built


def test_every_planned_cell_is_its_manifest_alone():
    assert PLANNED
    for name, c in PLANNED.items():
        assert (c.name, c.stage, c.folder.name) == (name, "planned", name)
        assert [p.name for p in c.folder.iterdir() if p.name != "__pycache__"] == ["manifest.yaml"], name
        assert c.kind in manifest.KINDS and c.release >= 1 and c.title and c.what, name
        assert c.issue is None or c.issue >= 1, name


def test_the_cells_issue_14_names_are_planned():
    assert {n: PLANNED[n].issue for n in ISSUE_14} == ISSUE_14
    assert PLANNED["aeio_oreg_x1"].issue_text == "#18" and PLANNED["aeio_tglm_x1"].issue_text == "none yet"


def test_a_planned_cell_is_no_cell_to_build():
    with pytest.raises(KeyError, match="aeio_tglm_x1 is planned \\(issue: none yet\\): no schematic or layout"):
        manifest.get("aeio_tglm_x1")
    with pytest.raises(KeyError, match="unknown cell 'aeio_nope_x1'; cells: .*; planned: .*aeio_tglm_x1"):
        manifest.get("aeio_nope_x1")
    assert not any(c.stage == "planned" for c in manifest.select())


def planned_copy(tmp_path, name: str = "aeio_oreg_x1", edit=None, files: tuple[str, ...] = ()) -> Path:
    """A planned cell's folder copied as it is (its manifest alone), `edit` applied to the
    manifest's data and `files` ('cdl', 'generator') written beside it; the manifest's path."""
    folder = tmp_path / name
    folder.mkdir(parents=True)
    data = yaml.safe_load((manifest.CELLS / name / manifest.MANIFEST).read_text())
    if edit:
        edit(data)
    for f in files:
        (folder / {"cdl": f"{name}.cdl", "generator": "generator.py"}[f]).write_text("")
    path = folder / manifest.MANIFEST
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("name", list(PLANNED))
def test_the_unmodified_planned_copy_loads(tmp_path, name):
    c = manifest.load(planned_copy(tmp_path, name))
    assert dataclasses.replace(c, folder=PLANNED[name].folder) == PLANNED[name]


@pytest.mark.parametrize("files", [(), ("cdl",)], ids=["nothing-beside", "its-cdl-beside"])
@pytest.mark.parametrize("name", list(PLANNED))
def test_a_planned_cell_at_stage_layout_without_a_generator_is_refused(tmp_path, name, files):
    """Moved on to 'layout' with no generator.py: the error names the cell and generator.py before
    anything the manifest of a built cell still lacks (supplies, pins ...)."""
    path = planned_copy(tmp_path, name, _set("stage", "layout"), files)
    with pytest.raises(manifest.ManifestError) as exc:
        manifest.load(path)
    msg = str(exc.value)
    assert msg.startswith(f"{path}: stage: {name} at stage 'layout' has no ") and "no generator.py" in msg, msg
    assert (f"no {name}.cdl" in msg) is (files == ()), msg


# (id, edit, files beside, the field the error must name, words of the reason)
PLANNED_DEFECTS = [
    ("schematic-without-cdl", _set("stage", "schematic"), (), "stage",
     "aeio_oreg_x1 at stage 'schematic' has no aeio_oreg_x1.cdl beside its manifest"),
    ("with-its-cdl", None, ("cdl",), "stage", "aeio_oreg_x1 is planned, yet its folder has aeio_oreg_x1.cdl"),
    ("with-a-generator", None, ("generator",), "stage", "aeio_oreg_x1 is planned, yet its folder has generator.py"),
    ("with-both", None, ("cdl", "generator"), "stage", "has aeio_oreg_x1.cdl and generator.py"),
    ("without-issue", _set("issue", DROP), (), "issue", "missing"),
    ("issue-empty", _set("issue", None), (), "issue", "None is neither an issue number nor 'none yet'"),
    ("issue-zero", _set("issue", 0), (), "issue", "0 is neither an issue number"),
    ("issue-a-word", _set("issue", "later"), (), "issue", "'later' is neither an issue number"),
    ("issue-none-alone", _set("issue", "none"), (), "issue", "'none' is neither an issue number"),
    ("issue-true", _set("issue", True), (), "issue", "True is neither an issue number"),
    ("without-what", _set("what", DROP), (), "what", "missing"),
    ("what-a-list", _set("what", ["a", "b"]), (), "what", "must be a word"),
    ("without-release", _set("release", DROP), (), "release", "missing"),
    ("with-pins", _set("pins", {}), (), "pins", "unknown field"),
    ("kind-unknown", _set("kind", "amplifier"), (), "kind", "'amplifier' is none of"),
    ("name-not-folder", _set("cell", "aeio_other_x1"), (), "cell", "is not the folder's name"),
    ("without-stage", _set("stage", DROP), (), "stage", "missing"),
]


@pytest.mark.parametrize("defect", PLANNED_DEFECTS, ids=[d[0] for d in PLANNED_DEFECTS])
def test_a_planned_defect_is_refused_naming_file_and_field(tmp_path, defect):
    _, edit, files, field, reason = defect
    path = planned_copy(tmp_path, "aeio_oreg_x1", edit, files)
    with pytest.raises(manifest.ManifestError) as exc:
        manifest.load(path)
    msg = str(exc.value)
    assert msg.startswith(f"{path}: {field}: ") and reason in msg, msg


def test_no_issue_yet_is_said_so(tmp_path):
    c = manifest.load(planned_copy(tmp_path, "aeio_oreg_x1", _set("issue", "none yet")))
    assert (c.issue, c.issue_text) == (None, "none yet")


# --- every listing of the library's cells shows the planned ones as planned -------------------------
def stage_words(c) -> str:
    """How a listing names a cell's stage: 'layout', or 'planned, issue #18'."""
    return f"planned, issue {c.issue_text}" if c.stage == "planned" else c.stage


def listing_failures(listed: dict[str, tuple[int, str]], where: str) -> list[str]:
    """listed: cell -> (release, stage words) as a listing shows them, against the manifests."""
    want = {n: (c.release, stage_words(c)) for n, c in manifest.catalogue().items()}
    bad = [f"{where} has no row for {n} ({want[n][1]})" for n in want if n not in listed]
    bad += [f"{where} lists {n}, which has no manifest" for n in listed if n not in want]
    bad += [f"{where}: {n} is shown as release {listed[n][0]}, {listed[n][1]}; its manifest says release "
            f"{want[n][0]}, {want[n][1]}" for n in want if n in listed and listed[n] != want[n]]
    return bad


README_ROW = re.compile(r"^\| `(aeio_\w+)` \| (\d+) \| ([^|]+?) \|", re.M)


def readme_cells(text: str) -> dict[str, tuple[int, str]]:
    section = text.split("\n## The cells\n", 1)[1].split("\n## ", 1)[0]
    return {n: (int(r), stage) for n, r, stage in README_ROW.findall(section)}


def test_the_readme_lists_every_cell_with_its_stage():
    assert listing_failures(readme_cells((ROOT / "README.md").read_text()), "README") == []


def test_a_readme_without_a_planned_row_or_showing_it_built_is_caught():
    text = (ROOT / "README.md").read_text()
    row = next(l for l in text.splitlines(keepends=True) if l.startswith("| `aeio_tglm_x1` |"))
    assert listing_failures(readme_cells(text.replace(row, "")), "README") == [
        "README has no row for aeio_tglm_x1 (planned, issue none yet)"]
    shown_built = text.replace(row, row.replace("planned, issue none yet", "layout"))
    assert listing_failures(readme_cells(shown_built), "README") == [
        "README: aeio_tglm_x1 is shown as release 2, layout; its manifest says release 2, planned, issue none yet"]


def cli_cells(out: str) -> dict[str, tuple[int, str]]:
    rows = (re.fullmatch(r"(aeio_\w+)  release (\d+)  (.+?)  (?:levelshifter|isolation|sequential)  .*", l)
            for l in out.splitlines())
    return {m.group(1): (int(m.group(2)), m.group(3)) for m in rows if m}


def test_the_command_line_lists_every_cell_with_its_stage(capsys):
    assert cli.main(["cells"]) == 0
    out = capsys.readouterr().out
    assert len(out.splitlines()) == len(manifest.catalogue())
    assert listing_failures(cli_cells(out), "ambiedgeio cells") == []
    dropped = "".join(l for l in out.splitlines(keepends=True) if not l.startswith("aeio_oreg_x1 "))
    assert listing_failures(cli_cells(dropped), "ambiedgeio cells") == [
        "ambiedgeio cells has no row for aeio_oreg_x1 (planned, issue #18)"]


def test_a_step_on_a_planned_cell_stops_with_its_issue(capsys):
    assert cli.main(["gds", "--cell", "aeio_oreg_x1"]) == 1
    assert "aeio_oreg_x1 is planned (issue: #18): no schematic or layout to build yet" in capsys.readouterr().err
