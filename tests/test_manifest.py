"""The cell manifests (ambiedgeio/cells/<cell>/manifest.yaml) and what dispatches on them.

Every manifest of the library loads; a copy of the up-shifter's manifest loads too, and each
defect of one field (missing, unknown, a pin's domain that is no supply of the cell, an arc to an
unknown pin, a target with no bound ...) is refused with an error that names the file and the
field.  The flow dispatches on kind and stage: a kind with no bench, a bench module that is not
there yet, and a layout step on a cell without a layout each stop with a clear FlowError."""
from __future__ import annotations

import dataclasses
import shutil
from pathlib import Path

import pytest
import yaml

from ambiedgeio import manifest, flow as flowmod
from ambiedgeio.flow import Flow, FlowError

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
    with pytest.raises(manifest.ManifestError, match=r"manifest.yaml: cell: no schematic aeio_lsup_x1.cdl"):
        manifest.load(path)


def test_a_layout_cell_without_a_generator_is_refused(tmp_path):
    path = manifest_copy(tmp_path, generator=False)
    with pytest.raises(manifest.ManifestError, match=r"manifest.yaml: stage: 'layout' needs a generator.py"):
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
