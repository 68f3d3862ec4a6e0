"""The behavioural models in Icarus Verilog, cell by cell from the manifests: every output follows
its function over every input combination; with power pins, an output is X whenever a supply the
cell's pins use is down (or a ground up), and unmoved by a supply they do not use.

Sequential cells (the writer's model of each manifest, any stage) run the SPICE function check's
pattern (sequential_checks.function_stimulus) in iverilog and Verilator, Q compared bit by bit;
a model that captures on the rising edge only must fail.  The blackbox stubs hold every cell's
ports and nothing else.  yosys, with our Liberty read -lib, keeps a hand-instantiated (* keep *)
instance through synth, and its dfflibmap never takes the cell for a plain flop (the statetable);
as an ff group without dont_use it would."""
from __future__ import annotations

import itertools
import json
import re
import subprocess
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.manifest import GROUNDS
from ambiedgeio.characterise import sequential_checks as sc
from ambiedgeio.characterise.sequential_checks import function_stimulus
from ambiedgeio.template.ring import SUPPLIES as RING_RAILS
from ambiedgeio.views import verilog

from .conftest import VIEWS, over
from .test_sta_sequential import DUAL

MODELLED = [c.name for c in manifest.select(stage="layout") if c.kind in ("levelshifter", "isolation")]


def evaluate(function: str, values: dict[str, int]) -> int:
    """A Liberty boolean function (! + * ^, a space for *) at 0/1 input values, in Python."""
    py = re.sub(r"(?<=[\w)])\s+(?=[\w!(])", " * ", function)
    py = re.sub(r"\w+", lambda m: str(bool(values[m.group(0)])), py)
    # Python's not / and / or keep Liberty's precedence (! over & over |)
    py = py.replace("!", " not ").replace("+", " or ").replace("|", " or ").replace("*", " and ").replace("&", " and ")
    return int(eval(py, {"__builtins__": {}}))


def vectors(cell) -> list[dict[str, int]]:
    names = [p.name for p in cell.inputs]
    return [dict(zip(names, v)) for v in itertools.product((0, 1), repeat=len(names))]


def tb_text(cell) -> str:
    ins, outs = cell.inputs, cell.outputs
    show = " ".join(f"{p.name}=%b" for p in outs)
    args = ", ".join(p.name for p in outs)
    on = {s: int(s not in GROUNDS) for s in cell.supplies}
    L = ["`timescale 1ns/1ps", "module tb;", *[f"  reg {p.name};" for p in ins],
         *[f"  wire {p.name};" for p in outs],
         *[f"  reg {s}_r = {v};" for s, v in on.items()],
         *[f"  wire {s} = {s}_r;" for s in cell.supplies],      # supplies are nets
         "`ifdef USE_POWER_PINS",
         f"  {cell.name} dut ({', '.join(f'.{n}({n})' for n in [*cell.supplies, *cell.pins])});",
         "`else",
         f"  {cell.name} dut ({', '.join(f'.{n}({n})' for n in cell.pins)});",
         "`endif", "  initial begin"]
    for k, v in enumerate(vectors(cell)):
        L.append("    " + " ".join(f"{n} = {b};" for n, b in v.items()) +
                 f' #1 $display("CASE in{k} {show}", {args});')
    L.append("`ifdef USE_POWER_PINS")
    L.append("    " + " ".join(f"{p.name} = 1;" for p in ins))
    for s, v in on.items():
        L.append(f'    {s}_r = {1 - v}; #1 $display("CASE {s}_off {show}", {args}); {s}_r = {v};')
    L += ["`endif", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def expected(cell, power: bool) -> dict[str, str]:
    outs = cell.outputs
    row = lambda v: " ".join(f"{p.name}={evaluate(p.function, v)}" for p in outs)  # noqa: E731
    want = {f"in{k}": row(v) for k, v in enumerate(vectors(cell))}
    if power:
        used = {s for p in cell.pins.values() for s in (p.domain, p.ground)}
        high = {p.name: 1 for p in cell.inputs}
        for s in cell.supplies:
            want[f"{s}_off"] = " ".join(f"{p.name}=x" for p in outs) if s in used else row(high)
    return want


def run(tmp_path, cell, power: bool) -> dict[str, str]:
    (tmp_path / "tb.v").write_text(tb_text(cell))
    flags = ["-DUSE_POWER_PINS"] if power else []
    subprocess.run(["iverilog", "-g2012", *flags, "-o", "sim", "tb.v", str(VIEWS / "aeio.v")],
                   cwd=tmp_path, check=True, capture_output=True, timeout=120)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, check=True, capture_output=True,
                         text=True, timeout=120).stdout
    return {line.split()[1]: " ".join(line.split()[2:]) for line in out.splitlines() if line.startswith("CASE")}


@over(MODELLED)
def test_model_follows_its_function(tmp_path, cell):
    assert run(tmp_path, cell, power=False) == expected(cell, power=False)


@over(MODELLED)
def test_model_with_power_pins(tmp_path, cell):
    # e.g. the up-shifter: iovss does not feed it, it only passes through on the ring rails
    assert run(tmp_path, cell, power=True) == expected(cell, power=True)


@pytest.mark.parametrize("function,values,want", [
    ("i", {"i": 1}, 1), ("!i", {"i": 1}, 0), ("a*!b", {"a": 1, "b": 0}, 1), ("a b", {"a": 1, "b": 0}, 0),
    ("a+b", {"a": 0, "b": 0}, 0), ("!(a+b)", {"a": 0, "b": 0}, 1), ("a^b", {"a": 1, "b": 1}, 0)])
def test_the_function_reader(function, values, want):
    assert evaluate(function, values) == want


# --- sequential cells: the SPICE function check's pattern, Q bit by bit ---------------------------
SEQUENTIAL = [c.name for c in manifest.select(kind="sequential")]   # every stage: the writer takes any cell
SAMPLES = (0.25, 0.625, 0.99)      # where Q is read after each edge, as shares of the half period:
                                   # settled, inside a data pulse, just before the next edge


def pins_by_role(cell) -> dict[str, str]:
    return {p.role: p.name for p in cell.pins.values()}


def pattern_tb(cell, spec) -> str:
    """The function check's bits, edges and data pulses (sequential_checks.function_stimulus);
    Q printed at SAMPLES after every edge.  With USE_POWER_PINS the supplies are nets, and the
    pattern ends with vdd off and on again: Q goes X and stays X until the next edge captures."""
    st = function_stimulus(spec)
    half, values, edges = st["half_ns"], st["values"], st["edges_ns"]
    r = pins_by_role(cell)
    d, clk, q = r["data"], r["clock"], r["output"]
    events = []                              # (time ns, order, statement)
    for j, t in enumerate(edges):
        events.append((t, 0, f"{clk} = {1 if j % 2 == 0 else 0};"))
        if j in st["pulses"]:
            events += [(t - half + sc.PULSE[0] * half, 0, f"{d} = {1 - values[j]};"),
                       (t - half + sc.PULSE[1] * half, 0, f"{d} = {values[j]};")]
        else:
            events.append((t - half / 2, 0, f"{d} = {values[j]};"))
        events += [(t + s * half, 1, f'$display("Q {j} {k} %b", {q});') for k, s in enumerate(SAMPLES)]
    end = edges[-1] + half
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {clk} = 0, {d} = {values[0]};", f"  wire {q};",
         *[f"  reg {s}_r = {int(s not in GROUNDS)};" for s in cell.supplies],
         *[f"  wire {s} = {s}_r;" for s in cell.supplies],
         "`ifdef USE_POWER_PINS",
         f"  {cell.name} dut ({', '.join(f'.{n}({n})' for n in [*cell.supplies, *cell.pins])});",
         "`else",
         f"  {cell.name} dut ({', '.join(f'.{n}({n})' for n in cell.pins)});",
         "`endif", "  initial begin"]
    now = 0.0
    for t, _, stmt in sorted(events):
        L.append(f"    #{t - now:.3f} {stmt}")
        now = t
    power = [s for s in cell.supplies if s not in GROUNDS][0]
    L += [f"    #{end - now:.3f};", "`ifdef USE_POWER_PINS",
          f'    {power}_r = 0; #1 $display("POWER off %b", {q});',
          f'    {power}_r = 1; #1 $display("POWER on %b", {q});',
          f'    {d} = ~{d}; #1 {clk} = ~{clk}; #1 $display("POWER edge %b %b", {q}, {d});',
          "`endif", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def expected_q(cell, spec) -> dict[tuple[int, int], str]:
    """What the cell holds after each edge: the bit at every edge it captures on (manifest edges)."""
    st, state, want = function_stimulus(spec), "x", {}
    for j, v in enumerate(st["values"]):
        if cell.edges == "dual" or j % 2 == 0:          # edge j is rising when j is even
            state = str(v)
        want.update({(j, k): state for k in range(len(SAMPLES))})
    return want


def simulate(tmp_path, cell, spec, model: Path, simulator: str, power: bool = False) -> str:
    (tmp_path / "tb.v").write_text(pattern_tb(cell, spec))
    flags = ["-DUSE_POWER_PINS"] if power else []
    if simulator == "iverilog":
        subprocess.run(["iverilog", "-g2012", *flags, "-o", "sim", "tb.v", str(model)],
                       cwd=tmp_path, check=True, capture_output=True, timeout=120)
        cmd = ["vvp", "-n", "sim"]
    else:
        proc = subprocess.run(["verilator", "--binary", "--timing", "--top-module", "tb", "--build-jobs", "1",
                               "-Mdir", "obj", *flags, "tb.v", str(model)],
                              cwd=tmp_path, capture_output=True, text=True, timeout=600)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        cmd = ["obj/Vtb"]
    return subprocess.run(cmd, cwd=tmp_path, check=True, capture_output=True, text=True, timeout=120).stdout


def q_seen(out: str) -> dict[tuple[int, int], str]:
    return {(int(w[1]), int(w[2])): w[3] for w in (ln.split() for ln in out.splitlines()) if w[:1] == ["Q"]}


def model(tmp_path, cell) -> Path:
    return verilog.write(tmp_path / "model.v", [cell])


def one_edge(path: Path) -> Path:
    """The model with its falling-edge capture cut out: it captures on the rising edge only."""
    text = path.read_text()
    assert text.count(" or negedge CLK") == 2, text            # with and without power pins
    path.write_text(text.replace(" or negedge CLK", ""))
    return path


@over(SEQUENTIAL)
@pytest.mark.parametrize("simulator", ["iverilog", "verilator"])
def test_sequential_model_follows_the_function_pattern(tmp_path, cell, spec, simulator):
    seen = q_seen(simulate(tmp_path, cell, spec, model(tmp_path, cell), simulator))
    want = expected_q(cell, spec)
    assert len(want) == len(function_stimulus(spec)["edges_ns"]) * len(SAMPLES)
    assert seen == want


@over(DUAL)
@pytest.mark.parametrize("simulator", ["iverilog", "verilator"])
def test_a_model_capturing_on_one_edge_fails(tmp_path, cell, spec, simulator):
    seen = q_seen(simulate(tmp_path, cell, spec, one_edge(model(tmp_path, cell)), simulator))
    want, values = expected_q(cell, spec), function_stimulus(spec)["values"]
    wrong = {j for (j, _), v in want.items() if seen[(j, 0)] != v}
    # wrong exactly after the falling edges that bring a new bit
    assert wrong == {j for j in range(1, len(values), 2) if values[j] != values[j - 1]} != set()


@over(SEQUENTIAL)
def test_sequential_model_with_power_pins(tmp_path, cell, spec):
    """Supplies up: the same Q; vdd down: Q is X, and stays X with vdd back until an edge captures."""
    out = simulate(tmp_path, cell, spec, model(tmp_path, cell), "iverilog", power=True)
    assert q_seen(out) == expected_q(cell, spec)
    power = {w[1]: w[2:] for w in (ln.split() for ln in out.splitlines()) if w[:1] == ["POWER"]}
    # the last edge of the pattern is falling: the extra edge is rising, a single-edge cell captures too
    assert power["off"] == ["x"] and power["on"] == ["x"] and power["edge"][0] == power["edge"][1] in ("0", "1")


# --- blackbox stubs ----------------------------------------------------------------------------------
def yosys(tmp_path, script: str) -> subprocess.CompletedProcess:
    return subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=300)


def stub_failures(tmp_path, path: Path, lib: list, power: bool) -> list[str]:
    """What yosys reads from the stub file against the manifests: a blackbox per cell, with the
    cell's pins (and, with USE_POWER_PINS, every rail of the ring, as its LEF has them) in their
    directions, and nothing inside."""
    proc = yosys(tmp_path, f"read_verilog {'-DUSE_POWER_PINS ' if power else ''}{path}; write_json stub.json")
    assert proc.returncode == 0, proc.stderr
    mods, text = json.loads((tmp_path / "stub.json").read_text())["modules"], path.read_text()
    bad = [f"{m}: no cell of the library" for m in mods if m not in {c.name for c in lib}]
    for c in lib:
        m = mods.get(c.name)
        if m is None:
            bad.append(f"{c.name}: no stub")
            continue
        want = {p.name: p.direction for p in c.pins.values()} | \
            ({s: "inout" for s in (*c.supplies, *RING_RAILS)} if power else {})
        got = {n: p["direction"] for n, p in m["ports"].items()}
        if got != want:
            bad.append(f"{c.name}: ports {got} != {want}")
        # yosys marks any empty module a blackbox: the attribute is read from the text
        if not re.search(rf"^\(\*\s*blackbox\s*\*\)\s*module\s+{c.name}\b", text, re.M):
            bad.append(f"{c.name}: not a blackbox")
        if m.get("cells"):
            bad.append(f"{c.name}: has cells inside")
    return bad


LIBRARY = list(manifest.library().values())      # every cell, at any stage


@pytest.mark.parametrize("power", [False, True], ids=["signals", "power_pins"])
def test_blackbox_stub_of_every_cell(tmp_path, power):
    path = verilog.write_blackbox(tmp_path / "aeio_bb.v", LIBRARY)
    assert stub_failures(tmp_path, path, LIBRARY, power) == []


@pytest.mark.parametrize("fault", ["no blackbox attribute", "a port dropped", "a cell missing"])
def test_a_wrong_stub_is_caught(tmp_path, fault):
    path = verilog.write_blackbox(tmp_path / "aeio_bb.v", LIBRARY)
    text = path.read_text()
    first = LIBRARY[0]
    if fault == "no blackbox attribute":
        text = text.replace("(* blackbox *)\n", "", 1)
    elif fault == "a port dropped":
        last = list(first.pins.values())[-1]
        text = text.replace(f",\n    {last.direction:<6} {last.name}\n", "\n", 1)
    else:
        text = text.split("\n\n", 1)[0] + "\n\n" + text.split("endmodule\n", 1)[1]
    assert text != path.read_text()
    path.write_text(text)
    bad = stub_failures(tmp_path, path, LIBRARY, power=False)
    assert len(bad) == 1 and bad[0].startswith(f"{first.name}: "), bad


# --- yosys with our Liberty --------------------------------------------------------------------------
def instance_design(cell, keep: bool, used: bool) -> str:
    r = pins_by_role(cell)
    q = "q" if used else "unused"
    return f"""module top (input clk, input d, output q);
  wire unused;
  {"(* keep *) " if keep else ""}{cell.name} u ({", ".join(
        f".{r[k]}({n})" for k, n in (("clock", "clk"), ("data", "d"), ("output", q)))});
{"" if used else "  assign q = d;"}
endmodule
"""


def kept(tmp_path, cell, lib: Path, keep: bool, used: bool) -> int:
    """How many instances of the cell yosys leaves after synth."""
    (tmp_path / "top.v").write_text(instance_design(cell, keep, used))
    proc = yosys(tmp_path, f"read_liberty -lib {lib}; read_verilog top.v; synth -top top; "
                           f"tee -q -o count.txt select -count t:{cell.name}")
    assert proc.returncode == 0 and not re.search(r"warning", proc.stderr, re.I), proc.stderr
    return int(re.search(r"(\d+) objects", (tmp_path / "count.txt").read_text()).group(1))


@over(DUAL)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_keeps_a_hand_instantiated_cell(tmp_path, cell, spec, corner):
    lib = VIEWS / f"{spec.corners[corner].liberty}.lib"
    assert kept(tmp_path, cell, lib, keep=True, used=True) == 1
    assert kept(tmp_path, cell, lib, keep=True, used=False) == 1       # kept for the keep alone


@over(DUAL)
def test_without_keep_an_unused_cell_is_removed(tmp_path, cell, spec):
    """The failing case of the above: what (* keep *) protects against is real."""
    lib = VIEWS / f"{spec.corners['tt'].liberty}.lib"
    assert kept(tmp_path, cell, lib, keep=False, used=False) == 0


PLAIN_FLOP = "module plain (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n"


def dfflibmap(folder: Path, libs: list[Path], cell) -> tuple[dict[str, int], str]:
    """A plain rising-edge flop through synth and dfflibmap: instances of our cell and of kit
    cells left, and yosys' errors.  No count when yosys stops."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plain.v").write_text(PLAIN_FLOP)
    counts = {"ours": f"t:{cell.name}", "kit": "t:sg13g2_*"}
    script = (f"read_verilog plain.v; synth -top plain; dfflibmap {' '.join(f'-liberty {p}' for p in libs)}; " +
              "; ".join(f"tee -q -o {k}.txt select -count {sel}" for k, sel in counts.items()))
    proc = yosys(folder, script)
    n = {k: int(re.search(r"(\d+) objects", (folder / f"{k}.txt").read_text()).group(1))
         for k in counts} if proc.returncode == 0 else {}
    return n, proc.stderr


def without_dont_use(text: str) -> str:
    cut = re.sub(r"^\s*dont_use\s*:\s*true\s*;\s*$\n?", "", text, flags=re.M)
    cut = re.sub(r"\bdont_use\s*:\s*true\s*;", "", cut)
    assert "dont_use" not in cut
    return cut


def as_ff(text: str, cell) -> str:
    """The cell's statetable replaced by an ff group clocked on CLK, which yosys dfflibmap takes for a rising-edge flop;
    the ff's variable is the state, which Q's function names then (no internal pin)."""
    r = pins_by_role(cell)
    (state,) = cell.state
    new, n = re.subn(r'statetable\s*\(\s*"[^"]*"\s*,\s*"(\w+)"\s*\)\s*\{[^{}]*\}',
                     lambda m: f'ff ({m.group(1)}, {m.group(1)}N) {{ clocked_on : "{r["clock"]}"; '
                               f'next_state : "{r["data"]}"; }}', text)
    new, pins = re.subn(rf"\n\s*pin \({state}\) \{{[^{{}}]*\}}", "", new)
    new, functions = re.subn(rf'state_function : "{state}"', f'function : "{state}"', new)
    assert n == 1 and pins == functions == 1, "one statetable, its internal pin and Q's state_function expected"
    return new


@over(DUAL)
def test_dfflibmap_does_not_take_the_cell_for_a_plain_flop(tmp_path, cell, spec, kit):
    c = spec.corners["tt"]
    ours = VIEWS / f"{c.liberty}.lib"
    n, err = dfflibmap(tmp_path / "both", [kit.stdcell_liberty(c.kit_stdcell), ours], cell)
    assert n == {"ours": 0, "kit": 1}, err
    # ours alone, even without dont_use: the statetable offers nothing to map a flop onto
    bare = tmp_path / "bare.lib"
    bare.write_text(without_dont_use(ours.read_text()))
    n, err = dfflibmap(tmp_path / "bare", [bare], cell)
    assert n == {} and "D flip-flops are not supported" in err, err


@over(DUAL)
def test_an_ff_model_would_be_taken_for_a_plain_flop(tmp_path, cell, spec):
    """The failing case: the same cell as an ff group (no dont_use) is mapped onto."""
    ours = VIEWS / f"{spec.corners['tt'].liberty}.lib"
    ff = tmp_path / "ff.lib"
    ff.write_text(as_ff(without_dont_use(ours.read_text()), cell))
    n, err = dfflibmap(tmp_path / "ff", [ff], cell)
    assert n == {"ours": 1, "kit": 0}, err
