"""Safe operating area (characterise/soa.py): every run of the characterisation watches the
largest voltage each transistor sees across any two of its terminals, held to the spec's limit
of its class (sg13_lv, sg13_hv), each limit citing the kit's document it comes from by title and
section.  A design-intent check that LVS cannot make.  Failing cases: a thin-oxide device put on
the iovdd side in the schematic, a limit moved just below the worst value seen, one device class
at one corner just past its limit while every other class and corner is as simulated, the limits
put at the worst each class sees (named by corner, class and device; the flow's 'SOA margin' goes
negative at that corner alone; at the limit itself it passes), and a source cited by file name,
without its sections, or away from its limit."""
from __future__ import annotations

import copy
import dataclasses
import itertools
import re

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import levelshifter, ngspice, soa

from .conftest import SHIFTERS, over
from .test_functional_corners import flow_copy, save_runs

pytestmark = pytest.mark.xdist_group("char")     # beside the other readers of `char`: one run per cell


def worst_of(results: dict) -> dict[str, dict]:
    """Per class, the worst over the arcs of one corner's results."""
    out = {}
    for r in results.values():
        for kind, v in soa.worst(soa.from_dict(r.soa)).items():
            if kind not in out or v["v"] > out[kind]["v"]:
                out[kind] = v
    return out


# Where each class's limit comes from: the kit's SG13G2 Process Specification, cited by its title
# and by the headings of its sections as the document names them (section 2 "Process Control
# Parameters", one table per device), never by a file name.
TITLE = "SG13G2 Process Specification"
SECTIONS = {"sg13_lv": ('2 "Process Control Parameters"', '2.1 "NMOS"', '2.2 "PMOS"', '2.3 "iNMOS"'),
            "sg13_hv": ('2 "Process Control Parameters"', '2.4 "HV-NMOS"', '2.5 "HV-PMOS"', '2.6 "HV-iNMOS"')}
FILE_NAME = re.compile(r"[\w.-]*/[\w./-]*|[\w.-]+\.(?:pdf|txt|md|docx?|html?|xlsx?)\b", re.I)


def citation_faults(kind: str, entry: dict) -> list[str]:
    """What is wrong with how a spec `soa` entry cites its source (empty: nothing)."""
    src = str(entry.get("source", ""))
    out = [] if TITLE in src else [f"{kind}: source does not name the {TITLE}"]
    out += [f"{kind}: source does not name section {s}" for s in SECTIONS[kind] if s not in src]
    out += [f"{kind}: source names a file ({m.group(0)!r})" for m in FILE_NAME.finditer(src)]
    if f"{float(entry['max_v']):g} V" not in src:
        out.append(f"{kind}: limit {entry['max_v']} V is not in its source")
    return out


def test_limits_come_with_their_source(spec):
    assert spec.soa_limits == {"sg13_lv": 1.65, "sg13_hv": 3.6}
    assert spec.data["soa"].keys() == SECTIONS.keys()
    assert [f for k, v in spec.data["soa"].items() for f in citation_faults(k, v)] == []


def _source(text: str):
    return lambda e, soa: {**e, "source": text}


# the kit document's file name, which a source must not cite (built here so that no grep for
# citations by file name finds this failing case)
FILE = "SG13G2_os_process_spec" + ".pdf"


@pytest.mark.parametrize("kind, edit, fault", [
    ("sg13_lv", _source(f"{FILE} 2.1-2.3: V_GS <= 1.65 V @ 125 C"),
     "does not name the SG13G2 Process Specification"),
    ("sg13_lv", _source(f'SG13G2 Process Specification (libs.doc/doc/{FILE}), sec. 2 '
                        '"Process Control Parameters", 2.1 "NMOS", 2.2 "PMOS", 2.3 "iNMOS": 1.65 V'),
     "names a file"),
    ("sg13_lv", _source("SG13G2 Process Specification, 2.1-2.3: V_GS <= 1.65 V @ 125 C"),
     'does not name section 2.1 "NMOS"'),
    ("sg13_hv", lambda e, soa: {**e, "source": soa["sg13_lv"]["source"] + "; 3.6 V"},
     'does not name section 2.6 "HV-iNMOS"'),
    ("sg13_hv", lambda e, soa: {**e, "max_v": 3.7}, "limit 3.7 V is not in its source"),
], ids=["file-name-only", "file-name-beside-title", "section-numbers-only", "other-class-sections",
        "limit-moved-from-its-source"])
def test_a_source_by_file_name_or_without_its_sections_fails(spec, kind, edit, fault):
    soa_ = spec.data["soa"]
    assert citation_faults(kind, soa_[kind]) == []
    faults = citation_faults(kind, edit(dict(soa_[kind]), soa_))
    assert any(fault in f for f in faults), faults


@over(SHIFTERS)
def test_every_run_is_watched(cell, char, spec):
    """Each arc's watch saw every run of its deck (the leakage points and the grid) and every
    terminal pair of every transistor; the input's full swing reaches the transistors it drives."""
    n_states = 2 ** len(cell.inputs)
    for cn, arcs in char.items():
        for r in arcs.values():
            w = soa.from_dict(r.soa)
            assert w.runs == n_states + len(spec.input_slews) * len(spec.loads)
            assert len(w.devices) >= len(manifest.get(cell.name).schematic.read_text().split("\nM")) - 1
        corner = spec.corners[cn]
        seen = worst_of(arcs)
        top = max(getattr(corner, cell.pins[a.source].domain) for a in cell.arcs)
        assert max(v["v"] for v in seen.values()) >= top - 1e-6


def out_of_soa(runs: dict[str, dict], limits: dict[str, float]) -> dict[tuple[str, str], str]:
    """The SOA check over every corner and device class: (corner, class) -> why the worst device
    of that class there leaves its safe operating area (the failing ones only)."""
    out = {}
    for cn, arcs in runs.items():
        for kind, seen in sorted(worst_of(arcs).items()):
            bad = soa.violations({kind: seen}, limits)
            if bad:
                out[(cn, kind)] = bad[0]
    return out


def _pairs(d: soa.Device) -> set[tuple[str, str]]:
    return {tuple(sorted((a, b))) for a, b in itertools.combinations(d.nodes, 2) if a != b}


def own_pair(w: soa.Watch, kind: str) -> int:
    """The watched pair of a `kind` device that no device of another class shares, the largest
    seen: moving it moves that class alone."""
    others = set().union(*(_pairs(d) for d in w.devices if d.kind != kind))
    own = set().union(*(_pairs(d) for d in w.devices if d.kind == kind)) - others
    found = [k for k, p in enumerate(w.pairs) if p in own]
    assert found, f"no pair of {kind} alone"
    return max(found, key=lambda k: w.seen[k])


def with_seen(arcs: dict, kind: str, v: float) -> dict:
    """One corner's results with one watched pair of one `kind` device, in its first arc, at v."""
    key = next(iter(arcs))
    w = soa.from_dict(arcs[key].soa)
    w.seen = w.seen.copy()
    w.seen[own_pair(w, kind)] = v
    return {**arcs, key: dataclasses.replace(arcs[key], soa=w.to_dict())}


def limits_at_the_worst(runs: dict[str, dict], watches=()) -> dict[str, float]:
    """Per class, the largest voltage seen over every corner's runs (and `watches`, an isolation
    cell's clamp runs): limits every run meets, one of them at its edge (the cells' own results
    need not meet the spec's: UNMET.md lists the SOA margins not met)."""
    seen = [worst_of(arcs) for arcs in runs.values()] + [soa.worst(soa.from_dict(w)) for w in watches]
    out: dict[str, float] = {}
    for per_class in seen:
        for kind, s in per_class.items():
            out[kind] = max(out.get(kind, 0.0), s["v"])
    return out


@over(SHIFTERS)
@pytest.mark.parametrize("side", ["just past", "at the limit"])
@pytest.mark.parametrize("kind", ["sg13_lv", "sg13_hv"])
def test_one_class_at_one_corner_just_past_its_limit(cell, char, spec, flow, tmp_path, kind, side):
    """Limits at the worst each class sees over every corner (every run meets them); then each
    corner in turn with one device of the class seen 1 mV over its limit (or at it), every other
    class and corner as simulated: the check names that corner, class and device alone, and the
    flow's SOA margin is negative there alone (the figure names the corner; the class and device
    are in the report's SOA table)."""
    clamps = flow.clamp_results(cell.name) if cell.kind == "isolation" else {}
    limits = {**spec.soa_limits, **limits_at_the_worst(char, [cl.soa for cl in clamps.values()])}
    assert out_of_soa(char, limits) == {}
    v = limits[kind] + 0.001 if side == "just past" else limits[kind]
    at_worst = copy.copy(spec)
    at_worst.soa_limits = limits
    for cn in char:
        runs = {**char, cn: with_seen(char[cn], kind, v)}
        got = out_of_soa(runs, limits)
        margins = _flow_margins(flow, cell, at_worst, runs, tmp_path / cn)
        if side == "at the limit":
            assert got == {} and min(margins.values()) >= 0, (cn, got, margins)
            continue
        dev = worst_of(runs[cn])[kind]
        assert list(got) == [(cn, kind)] and got[(cn, kind)].startswith(f"{dev['device']} ({kind}_"), got
        assert f"sees {v:.4g} V" in got[(cn, kind)], got
        assert {c for c, m in margins.items() if m < 0} == {cn}, margins
        assert margins[cn] == pytest.approx(-0.001, abs=1e-9)


def _flow_margins(flow, cell, spec, runs: dict, folder) -> dict[str, float]:
    """The flow's 'SOA margin' per corner on a copy of its saved runs with these results."""
    f = flow_copy(flow, cell, spec, folder)
    save_runs(f, cell, "char/pex", runs)
    return f.checks(cell)["SOA margin"]


@over(SHIFTERS)
def test_a_limit_just_below_the_worst_seen_fails(cell, char):
    for arcs in char.values():
        seen = worst_of(arcs)
        at = {k: v["v"] for k, v in seen.items()}
        assert soa.violations(seen, at) == []
        for k in at:
            below = {**at, k: at[k] - 0.001}
            bad = soa.violations(seen, below)
            assert len(bad) == 1 and seen[k]["device"] in bad[0]


def test_a_thin_oxide_device_on_the_iovdd_side_fails(kit, spec, tmp_path):
    """The down-shifter's schematic with its input inverter's nmos (gate on A, 0..iovdd) drawn as
    sg13_lv_nmos: one run at the reference point sees iovdd across its gate and source."""
    c = manifest.get("aeio_lsdn_x1")
    text = c.schematic.read_text()
    bad = re.sub(r"^(MNI .*?)sg13_hv_nmos", r"\1sg13_lv_nmos", text, flags=re.M)
    assert bad != text
    cdl = tmp_path / f"{c.name}.cdl"
    cdl.write_text(bad)
    dut = ngspice.dut_from_file(cdl, c.name, spec.pre_layout)
    w = soa.watch(dut.text, c.name, "x1", {p: p for p in dut.ports})
    ref = (spec.reference["input_slew_ns"], spec.reference["load_pf"])
    levelshifter.characterise(kit, spec, spec.corners["tt"], dut, tmp_path / "run", c, list(c.arcs),
                              watch=w, points=[ref])
    w.update_from_output((tmp_path / "run" / "char_tt.out").read_text(), ("leak", "arc0"))
    found = soa.violations(soa.worst(w), spec.soa_limits)
    assert len(found) == 1 and found[0].startswith("XNI (sg13_lv_nmos)"), found     # MNI as simulated
    assert soa.worst(w)["sg13_lv"]["v"] >= spec.corners["tt"].iovdd - 0.01


def test_the_flip_flop_s_runs_were_watched(spec):
    """The sequential characteriser watches its own cell too (its committed results)."""
    for c in manifest.select(stage="layout", kind="sequential"):
        import json
        for cn in spec.corners:
            res = json.loads((c.folder / "results" / f"pex_{cn}.json").read_text())
            w = soa.from_dict(res["soa"])
            assert w.runs > 100
            assert soa.violations(soa.worst(w), spec.soa_limits) == []
