"""Every committed Liberty (views/*.lib) read by the tools of a real block flow, each with no error
and no warning in its log:

- yosys exactly as OpenROAD-flow-scripts reads every Liberty of a design before synthesis, the
  blackbox read and then the whitebox read over it:
      read_liberty -overwrite -setattr liberty_cell -lib <lib>
      read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses <lib>
  and every cell of the Liberty is then a liberty_cell module with its manifest's pins;
- yosys read_liberty -lib alone;
- OpenSTA read_liberty, then report_lib_cell of every cell (each reported);
- OpenROAD read_liberty (every cell read).

Why the ORFS whitebox read, and not a plain `read_liberty -wb`, is the reader to satisfy (yosys
0.69): a plain -wb read stops on the kit's own stdcell Liberty ("ERROR: Missing function on output
int_GATE of cell sg13g2_lgcp_1.": its statetable cell has an internal pin and a state_function,
no function), and it must stop on a statetable cell of ours too, since yosys has no dual-edge
cell type to build a flip-flop of both edges from.  With -ignore_miss_func,
as ORFS reads, yosys logs "Ignoring cell sg13g2_lgcp_1 with missing function on output int_GATE."
and keeps the blackbox of the -lib read; ours alike ("Ignoring cell aeio_dfft_x1 with missing
function on output IQ."), a blackbox liberty_cell with ports D, CLK, Q.  The old form of our
statetable output, `function : "IQ"` naming the statetable's node, stopped that read: "ERROR:
Can't resolve wire name IQ in aeio_dfft_x1." (an ORFS ihp-sg13g2 block stopped there).

Failing cases: a copy in that old form stops the ORFS read; a pin written twice stops the -lib
read; a statetable naming a pin the cell lacks, or an internal pin of a direction OpenSTA does not
know, makes OpenSTA and OpenROAD warn."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ambiedgeio import manifest

from .conftest import VIEWS

LIBS = sorted(VIEWS.glob("*.lib"))
IDS = [p.stem for p in LIBS]
ORFS_READ = ("read_liberty -overwrite -setattr liberty_cell -lib {lib}; "
             "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {lib}")
SEQUENTIAL = manifest.select(kind="sequential")


# --- the tools, each in its own folder on a copy named without a path ----------------------------
def _run(cmd: list[str], cwd: Path) -> tuple[int, str]:
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=300)
    return r.returncode, r.stdout + r.stderr


def flagged(log: str) -> list[str]:
    """What a log reports as an error or a warning: yosys 'ERROR:' and 'Warning:', OpenSTA
    'Warning 1298: ...', OpenROAD '[WARNING STA-1298] ...' and '[ERROR ...]'."""
    return [ln for ln in log.splitlines() if re.search(r"warning|error", ln, re.I)]


def placed(lib: Path, folder: Path) -> Path:
    """The Liberty copied into its own folder: the tools are given its bare name, so no word of
    the path can read as a warning in their logs."""
    folder.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copy(lib, folder / lib.name))


def cells_of(text: str) -> tuple[str, list[str]]:
    """The library's name and its cells, from the text."""
    return re.search(r"^library \((\w+)\)", text, re.M).group(1), re.findall(r"^  cell \((\w+)\)", text, re.M)


def yosys_orfs(lib: Path) -> list[str]:
    """ORFS's two reads, then every cell a liberty_cell module with the manifest's pins."""
    rc, log = _run(["yosys", "-p", ORFS_READ.format(lib=lib.name) + "; write_json design.json"], lib.parent)
    bad = ([f"yosys exit {rc}"] if rc else []) + flagged(log)
    if bad:
        return bad
    modules = json.loads((lib.parent / "design.json").read_text())["modules"]
    for name in cells_of(lib.read_text())[1]:
        m = modules.get(name, {"attributes": {}, "ports": {}})
        if "liberty_cell" not in m["attributes"]:
            bad.append(f"{name}: no liberty_cell module")
        if set(m["ports"]) != set(manifest.get(name).pins):
            bad.append(f"{name}: ports {sorted(m['ports'])}, manifest {sorted(manifest.get(name).pins)}")
    return bad


def yosys_lib(lib: Path) -> list[str]:
    rc, log = _run(["yosys", "-p", f"read_liberty -lib {lib.name}"], lib.parent)
    n = len(cells_of(lib.read_text())[1])
    return ([f"yosys exit {rc}"] if rc else []) + flagged(log) + \
        ([] if f"Imported {n} cell types" in log else [f"yosys did not import the {n} cells"])


def opensta(lib: Path) -> list[str]:
    name, cells = cells_of(lib.read_text())
    tcl = [f"read_liberty {lib.name}", *[f"report_lib_cell {name}/{c}" for c in cells], "exit"]
    (lib.parent / "sta.tcl").write_text("\n".join(tcl) + "\n")
    rc, log = _run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], lib.parent)
    missing = [c for c in cells if not re.search(rf"^Cell {c}$", log, re.M)]
    return ([f"sta exit {rc}"] if rc else []) + flagged(log) + [f"{c}: not reported" for c in missing]


def openroad(lib: Path) -> list[str]:
    n = len(cells_of(lib.read_text())[1])
    tcl = [f"read_liberty {lib.name}", 'puts "CELLS [llength [get_lib_cells *]]"', "exit"]
    (lib.parent / "openroad.tcl").write_text("\n".join(tcl) + "\n")
    rc, log = _run(["openroad", "-no_init", "-no_splash", "-exit", "openroad.tcl"], lib.parent)
    return ([f"openroad exit {rc}"] if rc else []) + flagged(log) + \
        ([] if f"CELLS {n}" in log else [f"openroad did not read the {n} cells"])


READERS = {"yosys-orfs": yosys_orfs, "yosys-lib": yosys_lib, "opensta": opensta, "openroad": openroad}


@pytest.mark.parametrize("reader", list(READERS))
@pytest.mark.parametrize("lib", LIBS, ids=IDS)
def test_every_reader_takes_the_committed_liberty(lib, reader, tmp_path):
    assert READERS[reader](placed(lib, tmp_path)) == []


# --- failing cases: edited copies of the committed Liberty --------------------------------------
def edited(lib: Path, folder: Path, edit) -> Path:
    path = placed(lib, folder)
    text = path.read_text()
    new = edit(text)
    assert new != text
    path.write_text(new)
    return path


def old_form(text: str) -> str:
    """Each statetable output as it was written: `function` naming the state, `internal_node` on
    the output, no internal pin."""
    for c in SEQUENTIAL:
        (state,) = c.state
        text, pins = re.subn(rf"\n    pin \({state}\) \{{\n      direction : internal;\n"
                             rf"      internal_node : \"{state}\";\n    \}}", "", text)
        text, outs = re.subn(rf'state_function : "{state}";',
                             f'function : "{state}";\n      internal_node : "{state}";', text)
        assert pins == outs == 1, (c.name, pins, outs)
    return text


@pytest.mark.parametrize("lib", LIBS, ids=IDS)
def test_the_old_statetable_output_stops_the_orfs_read(lib, tmp_path):
    bad = yosys_orfs(edited(lib, tmp_path, old_form))
    assert any("Can't resolve wire name" in b for b in bad), bad


def pin_twice(text: str) -> str:
    """A cell's output pin renamed to its first input: two pins of one name."""
    c = SEQUENTIAL[0]
    return text.replace(f"    pin ({c.outputs[0].name}) {{", f"    pin ({c.inputs[0].name}) {{", 1)


def test_a_pin_written_twice_stops_the_lib_read(tmp_path):
    bad = yosys_lib(edited(LIBS[0], tmp_path, pin_twice))
    assert any("yosys exit" in b for b in bad) and any("ERROR" in b for b in bad), bad


def statetable_naming_no_pin(text: str) -> str:
    c = SEQUENTIAL[0]
    clock = next(p.name for p in c.pins.values() if p.role == "clock")
    data = next(p.name for p in c.pins.values() if p.role == "data")
    return text.replace(f'statetable ("{clock} {data}"', f'statetable ("{clock} {data}X"', 1)


def internal_pin_of_unknown_direction(text: str) -> str:
    return text.replace("direction : internal;", "direction : interior;", 1)


STA_EDITS = {"statetable naming no pin": (statetable_naming_no_pin, "1298"),
             "internal pin of an unknown direction": (internal_pin_of_unknown_direction, "1240")}


@pytest.mark.parametrize("reader", ["opensta", "openroad"])
@pytest.mark.parametrize("edit", list(STA_EDITS))
def test_opensta_and_openroad_flag_an_edited_copy(edit, reader, tmp_path):
    change, message_id = STA_EDITS[edit]
    bad = READERS[reader](edited(LIBS[0], tmp_path, change))
    assert any(message_id in b for b in bad), bad
