"""Safe operating area (characterise/soa.py): every run of the characterisation watches the
largest voltage each transistor sees across any two of its terminals, held to the spec's limit
of its class (sg13_lv, sg13_hv), each limit citing the kit's document it comes from by title and
section.  A design-intent check that LVS cannot make.  Failing cases: a thin-oxide device put on
the iovdd side in the schematic, a limit moved just below the worst value seen, and a source cited
by file name, without its sections, or away from its limit."""
from __future__ import annotations

import re

import pytest

from ambiedgeio import manifest
from ambiedgeio.characterise import levelshifter, ngspice, soa

from .conftest import SHIFTERS, over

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
