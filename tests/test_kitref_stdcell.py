"""A kit stdcell as a reference: sg13g2_dfrbp_1 extracted from the kit's stdcell GDS by our Magic
flow has the transistors (count, model, W, L) and ports of the kit's stdcell SPICE netlist, and
the extraction simulates as a flop (Q takes D at each rising CLK edge, and only then) at tt with
the spec's pre_layout.  A wrong cell name, a dropped or resized transistor, and a flop that does
not capture must each fail."""
from __future__ import annotations

import re

import pytest

from ambiedgeio.characterise import kitref, ngspice
from ambiedgeio.devices.schematic import read_cdl
from ambiedgeio.flow import ROOT

pytestmark = pytest.mark.xdist_group("kitref_stdcell")

CELL = "sg13g2_dfrbp_1"
PORTS = {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}
PERIOD_NS = 4.0
BITS = (1, 0, 1, 1, 0, 0, 1)      # D before each rising CLK edge


@pytest.fixture(scope="module")
def dfrbp(kit, work):
    return kitref.extract(kit, work / "kitref" / CELL, CELL)


def test_extraction_has_the_schematic_transistors_and_ports(kit, dfrbp):
    sch = read_cdl(kit.stdcell_spice, CELL)
    assert kitref.schematic(kit, CELL) == kit.stdcell_spice
    assert dfrbp.devices == len(sch.devices) == 34
    assert set(dfrbp.ports) == set(sch.ports) == PORTS
    assert kitref.device_set(dfrbp.netlist, CELL) == kitref.device_set(kit.stdcell_spice, CELL)
    assert kitref.differences(kit, dfrbp.netlist, CELL) == []


def test_the_kit_cell_lands_in_build_only(kit, dfrbp, work):
    """The cell is written to build/ as Magic's input, never into the library's folders."""
    gds = work / "kitref" / CELL / f"{CELL}.gds"
    assert gds.is_file() and dfrbp.netlist.parent == gds.parent / "pex"
    assert ROOT / "build" in gds.resolve().parents
    # the library holds our measurements of the kit cell (ambiedgeio/references/<cell>/: results,
    # plots, report), never its layout or netlist
    strays = [p for d in ("ambiedgeio", "views", "rules", "tests") for p in (ROOT / d).rglob(f"{CELL}*")
              if p.is_file() and p.suffix.lower() in (".gds", ".oas", ".mag", ".ext", ".spice", ".spi", ".cdl", ".lef")]
    assert strays == []


def _drop_one(text: str, name: str) -> str:
    return re.sub(rf"^{name} .*\n", "", text, count=1, flags=re.M)


def test_a_dropped_transistor_is_caught(kit, dfrbp, tmp_path):
    bad = tmp_path / "dropped.spice"
    bad.write_text(_drop_one(dfrbp.netlist.read_text(), "X5"))
    diff = kitref.differences(kit, bad, CELL)
    assert any("33 transistors (fingers) != schematic 34" in d for d in diff), diff


def test_a_resized_transistor_is_caught(kit, dfrbp, tmp_path):
    """Same count, one W a grid step off: the (model, W, L) multiset tells."""
    text = dfrbp.netlist.read_text()
    bad = tmp_path / "resized.spice"
    bad.write_text(re.sub(r"^(X5 .* w=)0\.74u", r"\g<1>0.745u", text, count=1, flags=re.M))
    assert bad.read_text() != text
    diff = kitref.differences(kit, bad, CELL)
    assert len(diff) == 1 and "(model, W nm, L nm) differ" in diff[0] and "745" in diff[0], diff


def test_a_renamed_port_is_caught(kit, dfrbp, tmp_path):
    bad = tmp_path / "renamed.spice"
    bad.write_text(re.sub(r"^(\.subckt \S+ .*)\bRESET_B\b", r"\1RN", dfrbp.netlist.read_text(), count=1,
                          flags=re.M | re.I))
    assert any(d.startswith("ports") for d in kitref.differences(kit, bad, CELL))


def test_a_wrong_cell_name_is_a_clear_error(kit, tmp_path):
    with pytest.raises(kitref.KitRefError, match="no cell sg13g2_dfrbp_9 in the kit GDS"):
        kitref.gds(kit, tmp_path, "sg13g2_dfrbp_9")
    with pytest.raises(kitref.KitRefError, match="no .subckt sg13g2_dfrbp_9"):
        kitref.schematic(kit, "sg13g2_dfrbp_9")
    with pytest.raises(kitref.KitRefError, match="unknown kit library 'core'"):
        kitref.gds(kit, tmp_path, CELL, library="core")
    with pytest.raises(kitref.KitRefError, match="no cell sg13g2_LevelUp"):
        kitref.gds(kit, tmp_path, "sg13g2_LevelUp", library="stdcell")
    assert list(tmp_path.iterdir()) == []


# --- the extraction simulates as a flop (a bench of its own) -----------------------------------
def _bench(kit, spec, dut, reset_b: str) -> tuple[list[float], list[float]]:
    """CLK of PERIOD_NS, rising edge k at (k + 1) periods; D takes BITS[k] a quarter period
    before edge k.  Q is sampled late in the CLK-high phase after edge k and just before edge
    k + 1, when D has already moved on to the next bit."""
    c = spec.corners["tt"]
    vdd, p, r = c.vdd, PERIOD_NS, 0.05
    clk = ["0 0"]
    for k in range(len(BITS)):                     # rising edge k at (k + 1) * p
        t = (k + 1) * p
        clk += [f"{t - r / 2:.3f}n 0", f"{t + r / 2:.3f}n {vdd}", f"{t + p / 2 - r / 2:.3f}n {vdd}",
                f"{t + p / 2 + r / 2:.3f}n 0"]
    d = ["0 0"]
    for k, b in enumerate(BITS):                   # D settles a quarter period before edge k
        t = (k + 1) * p - p / 4
        d += [f"{t - r:.3f}n {d[-1].split()[1]}", f"{t:.3f}n {b * vdd}"]
    tstop = (len(BITS) + 1) * p
    rst = vdd if reset_b == "VDD" else 0
    lines = ["* dfrbp_1 extraction: Q follows D on the rising CLK edge", ngspice.models(kit, c).rstrip(),
             f".temp {c.temperature}", dut.text.rstrip(),
             f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0", f"VRB RESET_B 0 {rst}",
             f"VCLK CLK 0 PWL({' '.join(clk)})", f"VD D 0 PWL({' '.join(d)})", "CQ Q 0 5f",
             f"X1 {' '.join(dut.ports)} {dut.subckt}", ".control", f"tran 5p {tstop}n"]
    for k in range(len(BITS)):
        t = (k + 1) * p
        lines += [f"meas tran qr{k} find v(Q) at={t + p / 2 - 0.2:.3f}n",       # before the fall
                  f"meas tran qf{k} find v(Q) at={t + p - 0.3:.3f}n",           # after it, D changed
                  f"echo Q {k} $&qr{k} $&qf{k}"]
    lines += ["quit", ".endc", ".end"]
    return lines


def simulate(kit, spec, netlist, run_dir, reset_b="VDD") -> list[tuple[float, float]]:
    dut = ngspice.dut_from_file(netlist, CELL, pre_layout=spec.pre_layout)
    out = ngspice.run("\n".join(_bench(kit, spec, dut, reset_b)) + "\n", run_dir, kit, spec, name="flop")
    got = [(float(a), float(b)) for _, a, b in re.findall(r"^Q (\d+) (\S+) (\S+)", out, re.M)]
    assert len(got) == len(BITS), out[-2000:]
    return got


def follows_d(got: list[tuple[float, float]], vdd: float) -> list[str]:
    bad = []
    for k, (b, (q_high, q_low)) in enumerate(zip(BITS, got)):
        for phase, q in (("CLK high", q_high), ("CLK low", q_low)):
            if abs(q - b * vdd) > 0.1 * vdd:
                bad.append(f"edge {k}: D={b}, Q={q:.3f} V while {phase}")
    return bad


def test_extraction_captures_d_on_the_rising_edge(kit, spec, dfrbp, work):
    got = simulate(kit, spec, dfrbp.netlist, work / "kitref" / CELL / "sim_ext")
    assert follows_d(got, spec.corners["tt"].vdd) == []


def test_a_flop_held_in_reset_does_not_follow_d(kit, spec, dfrbp, work):
    """The check can fail: RESET_B low holds Q at 0 whatever D is."""
    got = simulate(kit, spec, dfrbp.netlist, work / "kitref" / CELL / "sim_reset", reset_b="VSS")
    bad = follows_d(got, spec.corners["tt"].vdd)
    assert len(bad) == 2 * sum(BITS) and all("D=1" in b for b in bad)
