"""The SDC we emit (ambiedgeio/views/sdc.py) and the corner pairs (our Liberty, the kit's libraries
and RC rules of each corner) against spec.yaml `sta:`, read here by our own reader of the SDC and of
the raw spec.  Each value moved one step past either way must be caught, a pair the kit's own
librelane config does not make must be caught, and a spec whose limits reach past our grids or
whose delays leave no room in half a period is refused."""
from __future__ import annotations

import copy
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from ambiedgeio.spec import SPEC, Spec
from ambiedgeio.views import sdc

from .conftest import VIEWS

# field of sdc.Sta -> (its place in the raw spec's sta: section, one step: 1 ps, 0.1 fF, 0.001)
FIELDS = {"period": (("clock", "period_ns"), 0.001),
          "clock_transition": (("clock", "transition_ns"), 0.001),
          "input_delay": (("input_delay_ns",), 0.001),
          "output_delay": (("output_delay_ns",), 0.001),
          "input_transition": (("input_transition_ns",), 0.001),
          "load": (("load_pf",), 0.0001),
          "derate_early": (("derate", "early"), 0.001),
          "derate_late": (("derate", "late"), 0.001),
          "max_transition": (("limits", "max_transition_ns"), 0.001),
          "max_capacitance": (("limits", "max_capacitance_pf"), 0.0001)}
NUM = r"(-?[0-9.eE+-]+)"


def raw() -> dict:
    return yaml.safe_load(SPEC.read_text())


def at(d: dict, keys: tuple[str, ...]):
    for k in keys:
        d = d[k]
    return d


def read_sdc(text: str) -> dict:
    """Our reader of the SDC's values: field -> number (or the list of what it found)."""
    one = lambda pat: [m.groups() for m in re.finditer(pat, text, re.M)]  # noqa: E731
    clock = one(rf"^create_clock -name (\S+) -period {NUM} \[get_ports (\S+)\]$")
    ins = one(rf"^set_input_delay {NUM} -clock (\S+)( -clock_fall -add_delay)? \[all_inputs -no_clocks\]$")
    outs = one(rf"^set_output_delay {NUM} -clock (\S+)( -clock_fall -add_delay)? \[all_outputs\]$")
    got = {"clock": [(n, p) for n, _, p in clock], "period": [float(v) for _, v, _ in clock],
           "clock_transition": [float(v) for (v, _) in one(rf"^set_clock_transition {NUM} \[get_clocks (\S+)\]$")],
           "input_transition": [float(v) for (v,) in one(rf"^set_input_transition {NUM} \[all_inputs -no_clocks\]$")],
           "load": [float(v) for (v,) in one(rf"^set_load {NUM} \[all_outputs\]$")],
           "derate_early": [float(v) for (v,) in one(rf"^set_timing_derate -early {NUM}$")],
           "derate_late": [float(v) for (v,) in one(rf"^set_timing_derate -late {NUM}$")],
           "max_transition": [float(v) for (v,) in one(rf"^set_max_transition {NUM} \[current_design\]$")],
           "max_capacitance": [float(v) for (v,) in one(rf"^set_max_capacitance {NUM} \[current_design\]$")]}
    # data moves on both edges: one delay against each edge of the clock
    for f, found in (("input_delay", ins), ("output_delay", outs)):
        got[f] = sorted(float(v) for v, _, _ in found)
        got[f"{f} edges"] = sorted("fall" if e else "rise" for _, _, e in found)
        got[f"{f} clocks"] = sorted({c for _, c, _ in found})
    return got


def sdc_mismatches(text: str, spec_sta: dict) -> list[str]:
    got, bad = read_sdc(text), []
    clock = spec_sta["clock"]
    if got["clock"] != [(clock["name"], clock["port"])]:
        bad.append(f"clock {got['clock']}")
    for f, (keys, _) in FIELDS.items():
        want = [float(at(spec_sta, keys))] * (2 if f in ("input_delay", "output_delay") else 1)
        if got[f] != pytest.approx(want, abs=1e-9):
            bad.append(f"{f} {got[f]} != spec {want}")
    for f in ("input_delay", "output_delay"):
        if got[f"{f} edges"] != ["fall", "rise"] or got[f"{f} clocks"] != [clock["name"]]:
            bad.append(f"{f} against {got[f'{f} clocks']} {got[f'{f} edges']}, not both edges of {clock['name']}")
    return bad


@pytest.fixture(scope="module")
def sta_spec(spec) -> sdc.Sta:
    return sdc.read(spec)


def test_emitted_sdc_is_the_spec(sta_spec, tmp_path):
    path = sdc.write(tmp_path / "aeio.sdc", sta_spec)
    assert sdc_mismatches(path.read_text(), raw()["sta"]) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("field", list(FIELDS))
def test_a_value_one_step_off_is_caught(sta_spec, field, sign):
    step = FIELDS[field][1]
    moved = replace(sta_spec, **{field: getattr(sta_spec, field) + sign * step})
    bad = sdc_mismatches(sdc.text(moved), raw()["sta"])
    assert len(bad) == 1 and bad[0].startswith(f"{field} "), bad


@pytest.mark.parametrize("cut", ["set_input_delay", "set_output_delay"])
def test_a_delay_against_one_edge_only_is_caught(sta_spec, cut):
    lines = [ln for ln in sdc.text(sta_spec).splitlines() if not (ln.startswith(cut) and "-clock_fall" in ln)]
    bad = sdc_mismatches("\n".join(lines) + "\n", raw()["sta"])
    assert any("not both edges" in b for b in bad) and len(bad) == 2, bad


def test_sdc_is_read_by_opensta_without_a_word(sta_spec, tmp_path, spec, kit):
    """The emitted SDC on a small block of kit cells: every command taken, nothing said."""
    c = spec.corners["tt"]
    (tmp_path / "top.v").write_text(f"module top ({sta_spec.clock_port}, d, q);\n  input {sta_spec.clock_port}, d;\n"
                                    f"  output q;\n  sg13g2_dfrbp_1 r (.CLK({sta_spec.clock_port}), .D(d), "
                                    ".RESET_B(1'b1), .Q(q), .Q_N());\nendmodule\n")
    sdc.write(tmp_path / "top.sdc", sta_spec)
    tcl = [f"read_liberty {kit.stdcell_liberty(c.kit_stdcell)}", "read_verilog top.v", "link_design top",
           "read_sdc top.sdc", "report_checks -path_delay max -from [get_ports d] -digits 4", "exit"]
    (tmp_path / "run.tcl").write_text("\n".join(tcl) + "\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"warning|error", out, re.I), out
    # the input delay against the falling edge makes the worst path from d start at that edge
    assert re.search(r"clock clk \(fall edge\)", out) and f"{sta_spec.input_delay:.4f}" in out, out


# --- the spec's own checks (sdc.read) --------------------------------------------------------------
def spec_with(tmp_path, keys: tuple[str, ...], value) -> Spec:
    data = raw()
    d = data["sta"]
    for k in keys[:-1]:
        d = d[k]
    d[keys[-1]] = value
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    return Spec(p)


def grid_end(kind: str) -> float:
    d = raw()
    g = d["sequential"]["liberty_grid"]
    grids = ([d["input_slews_ns"], g["d_slews_ns"], g["clk_slews_ns"]] if kind == "slews"
             else [d["loads_pf"], g["loads_pf"]])
    return min(max(x) for x in grids)


def bench_clock_period() -> float:
    """ns, from the raw spec: the sequential cells' dual-edge bench clock."""
    return 1e3 / raw()["sequential"]["bench"]["clock_mhz"]["dual"]


# (keys, the limit's edge, one step past it, the way past it, the reason)
EDGES = [(("clock", "period_ns"), bench_clock_period, 0.001, 1, "is not the bench clock's"),
         (("clock", "period_ns"), bench_clock_period, 0.001, -1, "is not the bench clock's"),
(("limits", "max_transition_ns"), lambda: grid_end("slews"), 0.001, 1, "past the end of a characterised slew grid"),
         (("limits", "max_capacitance_pf"), lambda: grid_end("loads"), 0.0001, 1, "past the end of a characterised load grid"),
         (("input_delay_ns",), lambda: raw()["sta"]["clock"]["period_ns"] / 2, 0.0, 1, "outside [0, half the period"),
         (("output_delay_ns",), lambda: raw()["sta"]["clock"]["period_ns"] / 2, 0.0, 1, "outside [0, half the period"),
         (("input_delay_ns",), lambda: 0.0, 0.001, -1, "outside [0, half the period"),
         (("derate", "early"), lambda: 1.0, 0.001, 1, "must be <= 1 <= late"),
         (("derate", "late"), lambda: 1.0, 0.001, -1, "must be <= 1 <= late"),
         (("input_transition_ns",), lambda: raw()["sta"]["limits"]["max_transition_ns"], 0.001, 1, "input_transition exceeds max_transition"),
         (("load_pf",), lambda: raw()["sta"]["limits"]["max_capacitance_pf"], 0.0001, 1, "load exceeds max_capacitance")]
IDS = [f"{'.'.join(k)}{'+' if s > 0 else '-'}" for k, _, _, s, _ in EDGES]


@pytest.mark.parametrize("keys,edge,step,sign,reason", EDGES, ids=IDS)
def test_a_value_past_its_edge_is_refused(tmp_path, keys, edge, step, sign, reason):
    # the delays' edge (half the period) is itself outside: a bit has no time left there
    with pytest.raises(sdc.SdcError, match=re.escape(reason)):
        sdc.read(spec_with(tmp_path, keys, edge() + sign * step))


@pytest.mark.parametrize("keys,edge,step,sign,reason", EDGES, ids=IDS)
def test_a_value_at_its_edge_is_taken(tmp_path, keys, edge, step, sign, reason):
    at_edge = edge() if step else edge() - 0.001       # half a period: one step inside
    sta = sdc.read(spec_with(tmp_path, keys, at_edge))
    field = {v[0]: f for f, v in FIELDS.items()}[keys]
    assert getattr(sta, field) == pytest.approx(at_edge)


def test_the_sdc_clock_is_the_bench_clock(sta_spec):
    """The period the SDC writes is the clock the sequential cells were benched at; a period one
    step (1 ps) off either way is told apart."""
    assert read_sdc(sdc.text(sta_spec))["period"] == [pytest.approx(bench_clock_period(), abs=1e-9)]
    for by in (0.001, -0.001):
        moved = read_sdc(sdc.text(replace(sta_spec, period=sta_spec.period + by)))["period"]
        assert moved != [pytest.approx(bench_clock_period(), abs=1e-9)]


@pytest.mark.parametrize("by", [1, -1], ids=["up", "down"])
def test_a_bench_clock_moved_from_the_sdc_s_is_refused(tmp_path, by):
    """The other side of the tie: the bench's dual-edge clock one MHz off the SDC's period."""
    data = raw()
    data["sequential"]["bench"]["clock_mhz"]["dual"] += by
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    period = raw()["sta"]["clock"]["period_ns"]
    with pytest.raises(sdc.SdcError, match=f"period {period:g} ns is not the bench clock's"):
        sdc.read(Spec(p))


def test_corners_must_be_the_spec_s(tmp_path):
    data = raw()["sta"]["corners"]
    one = {"tt": data["tt"]}
    with pytest.raises(sdc.SdcError, match="are not the spec's corners"):
        sdc.read(spec_with(tmp_path, ("corners",), one))


# --- corner pairs: against the spec and against the kit's own librelane config --------------------
def kit_pairs(kit) -> dict:
    """The kit's librelane config.tcl: STA corners, libraries by corner pattern, RC rules by pattern
    (live lines only: the commented alternatives are not the kit's choice)."""
    text = "\n".join(ln for ln in (kit.root / "libs.tech/librelane/config.tcl").read_text().splitlines()
                     if not ln.lstrip().startswith("#"))
    text = text.replace("\\\n", " ")
    corners = re.search(r'set ::env\(STA_CORNERS\) "([^"]*)"', text).group(1).split()
    libs = {p: [Path(f).name for f in files.split()]
            for p, files in re.findall(r'dict set ::env\(LIB\) "([^"]+)" "([^"]*)"', text)}
    rcx = {p: f.split("$::env(PDK)/", 1)[1] for p, f in re.findall(r'dict set ::env\(RCX_RULESETS\) "([^"]+)" "([^"]*)"', text)}
    return {"corners": corners, "libs": libs, "rcx": rcx}


def _matches(pattern: str, name: str) -> bool:
    return re.fullmatch(pattern.replace("*", ".*"), name) is not None


def pair_mismatches(pairs: dict[str, sdc.CornerPair], data: dict, kit, views: Path) -> list[str]:
    bad, kp = [], kit_pairs(kit)
    if set(pairs) != set(data["corners"]):
        bad.append(f"corners {sorted(pairs)} != spec {sorted(data['corners'])}")
    for name, p in pairs.items():
        c, s = data["corners"][name], data["sta"]["corners"][name]
        want = (views / f"{c['liberty']}.lib", kit.stdcell_liberty(c["kit_stdcell"]), kit.io_liberty(c["kit_io"]))
        if p.liberty != want:
            bad.append(f"{name}: libraries {[x.name for x in p.liberty]} != spec {[x.name for x in want]}")
        if (p.sta_corner, p.rcx_rules) != (s["sta_corner"], kit.root / s["rcx_rules"]):
            bad.append(f"{name}: {p.sta_corner} with {p.rcx_rules} is not the spec's pair")
        # the kit's own pairing: its STA corner, its libraries there, and that corner's RC rules
        if p.sta_corner not in kp["corners"]:
            bad.append(f"{name}: {p.sta_corner} is no STA corner of the kit")
        kit_libs = [f for pat, fs in kp["libs"].items() if _matches(pat, p.sta_corner) for f in fs]
        if sorted(kit_libs) != sorted(x.name for x in p.liberty[1:]):
            bad.append(f"{name}: the kit times {p.sta_corner} with {kit_libs}, not {[x.name for x in p.liberty[1:]]}")
        kit_rc = [f for pat, f in kp["rcx"].items() if _matches(pat, p.sta_corner)]
        if [kit.root / f for f in kit_rc] != [p.rcx_rules]:
            bad.append(f"{name}: the kit extracts {p.sta_corner} with {kit_rc}, not {p.rcx_rules}")
        if not p.rcx_rules.is_file():
            bad.append(f"{name}: no RC rules {p.rcx_rules}")
    return bad


def test_corner_pairs_are_the_spec_s_and_the_kit_s(spec, kit):
    pairs = sdc.corner_pairs(spec, kit, VIEWS)
    assert pair_mismatches(pairs, raw(), kit, VIEWS) == []
    assert [p.liberty[0] for p in pairs.values()] == [VIEWS / f"{c.liberty}.lib" for c in spec.corners.values()]


# (what is changed in the spec, the complaint)
PAIR_FAULTS = {
    "ss timed at the kit's typical corner": (("sta", "corners", "ss", "sta_corner"), "nom_typ_1p20V_25C", "the kit times nom_typ_1p20V_25C"),
    "tt with the 1.5 V I/O library": (("corners", "tt", "kit_io"), "sg13g2_io_typ_1p5V_3p3V_25C", "the kit times nom_typ_1p20V_25C"),
    "ss with the fast stdcell library": (("corners", "ss", "kit_stdcell"), "sg13g2_stdcell_fast_1p32V_m40C", "the kit times nom_slow_1p08V_125C"),
    "tt with the max RC rules": (("sta", "corners", "tt", "rcx_rules"), "libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules", "the kit extracts nom_typ_1p20V_25C"),
    "a corner the kit does not time": (("sta", "corners", "tt", "sta_corner"), "max_typ_1p20V_25C", "is no STA corner of the kit"),
}


@pytest.mark.parametrize("fault", list(PAIR_FAULTS))
def test_a_pair_the_kit_does_not_make_is_caught(tmp_path, kit, fault):
    keys, value, complaint = PAIR_FAULTS[fault]
    data = copy.deepcopy(raw())
    d = data
    for k in keys[:-1]:
        d = d[k]
    d[keys[-1]] = value
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    moved = Spec(p)
    bad = pair_mismatches(sdc.corner_pairs(moved, kit, VIEWS), data, kit, VIEWS)
    assert any(complaint in b for b in bad), bad
    # and against the committed spec, the moved pair differs from the spec's
    assert pair_mismatches(sdc.corner_pairs(moved, kit, VIEWS), raw(), kit, VIEWS) != []
