"""One set of ports in every view of every cell with a layout: the Verilog model and the blackbox
stub with their power pins (USE_POWER_PINS, read by Verilator), the LEF macro's pins (read by
OpenROAD), the CDL's .SUBCKT ports (the LVS reference) and the Liberty cell's pins and pg_pins
(read by OpenSTA), at every corner.  The ring's rails pass over every ring cell, so each view has
all of them, used by the cell's devices or not: a netlist written with power pins (OpenROAD
write_verilog -include_pwr_gnd) connects every LEF pin, and OpenSTA links it against the Liberty
without a warning (a pg_pin missing there: STA-0201 "port ... not found", and OpenROAD drops the
connection from the netlist it writes).

Failing cases, each on a copy of one committed view: the blackbox stub without iovss, a LEF with
an extra pin, a CDL without its last port, a Liberty without its iovss pg_pin (which OpenSTA's
link of the power-pin netlist flags too)."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ambiedgeio import manifest
from ambiedgeio.template.ring import SUPPLIES as RING_RAILS

from .conftest import VIEWS, over

LAYOUT = [c.name for c in manifest.select(stage="layout")]
pytestmark = over(LAYOUT)


def _run(cmd: list[str], cwd: Path) -> tuple[int, str]:
    r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=300)
    return r.returncode, r.stdout + r.stderr


# --- each view's ports, read by a tool ------------------------------------------------------------
def verilog_ports(path: Path, cell: str, tmp: Path) -> set[str]:
    """The module's ports with USE_POWER_PINS, as Verilator elaborates it (--json-only)."""
    out = tmp / f"verilator_{path.stem}_{cell}"
    rc, log = _run(["verilator", "--json-only", "-DUSE_POWER_PINS", "-Wno-fatal", "--top-module", cell,
                    "--Mdir", str(out), str(path)], tmp)
    assert rc == 0, log
    tree = json.loads((out / f"V{cell}.tree.json").read_text())
    (mod,) = [m for m in tree["modulesp"] if m.get("name") == cell]
    return {s["name"] for s in mod["stmtsp"] if s.get("type") == "VAR" and s.get("direction") not in (None, "NONE")}


def lef_pins(path: Path, cell: str, kit, tmp: Path) -> set[str]:
    """The macro's pins, as OpenROAD reads it beside the kit's technology LEF."""
    (tmp / "lef.tcl").write_text("\n".join([
        f"read_lef {kit.tech_lef}", f"read_lef {path}", f"set m [[ord::get_db] findMaster {cell}]",
        'foreach t [$m getMTerms] { puts "MTERM [$t getName]" }', "exit"]) + "\n")
    rc, log = _run(["openroad", "-no_init", "-no_splash", "-exit", "lef.tcl"], tmp)
    assert rc == 0, log
    return set(re.findall(r"^MTERM (\S+)", log, re.M))


def cdl_ports(path: Path, cell: str) -> set[str]:
    """The .SUBCKT line's ports (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert m, f"{path}: no .SUBCKT {cell}"
    return {t for t in m.group(1).split() if "=" not in t}


def _sta(tcl: list[str], tmp: Path) -> str:
    (tmp / "sta.tcl").write_text("\n".join([*tcl, "exit"]) + "\n")
    rc, log = _run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], tmp)
    assert rc == 0, log
    return log


def liberty_pins(path: Path, cell: str, tmp: Path) -> set[str]:
    """The cell's signal pins and pg_pins as OpenSTA reports them (an internal pin is no port)."""
    lib = re.search(r"^library \((\w+)\)", path.read_text(), re.M).group(1)
    log = _sta([f"read_liberty {path}", f"report_lib_cell {lib}/{cell}"], tmp)
    return set(re.findall(r"^ (\w+) (?:input|output|inout|power|ground)\b", log, re.M))


def views(cell: str, spec, committed_liberty: dict[str, Path]) -> dict[str, Path]:
    return {"model": VIEWS / f"{spec.library}.v", "blackbox": VIEWS / f"{spec.library}_bb.v",
            "lef": VIEWS / f"{cell}.lef", "cdl": manifest.get(cell).schematic,
            **{f"liberty {cn}": p for cn, p in committed_liberty.items()}}


def port_sets(cell: str, paths: dict[str, Path], kit, tmp: Path) -> dict[str, set[str]]:
    out = {}
    for view, path in paths.items():
        if view in ("model", "blackbox"):
            out[view] = verilog_ports(path, cell, tmp)
        elif view == "lef":
            out[view] = lef_pins(path, cell, kit, tmp)
        elif view == "cdl":
            out[view] = cdl_ports(path, cell)
        else:
            out[view] = liberty_pins(path, cell, tmp)
    return out


def mismatches(sets: dict[str, set[str]]) -> list[str]:
    """Every view against the LEF (the ring's rails are its pins)."""
    ref = sets["lef"]
    return [f"{v}: {sorted(s - ref)} more, {sorted(ref - s)} fewer than the LEF" for v, s in sets.items() if s != ref]


def test_every_view_has_the_same_ports(cell, spec, committed_liberty, kit, tmp_path):
    sets = port_sets(cell.name, views(cell.name, spec, committed_liberty), kit, tmp_path)
    assert mismatches(sets) == []
    # ... and they are the manifest's pins and every rail of the ring
    assert sets["lef"] == set(cell.pins) | set(RING_RAILS)


# --- OpenSTA links a netlist with power pins -------------------------------------------------------
def power_netlist(cell: str, ports: set[str]) -> str:
    """A top module with one instance of the cell, every port (power pins too) on a net of its name."""
    nets = sorted(ports)
    return "\n".join([f"module top ({', '.join(nets)});", *[f"  inout {n};" for n in nets],
                      f"  {cell} u0 ({', '.join(f'.{n}({n})' for n in nets)});", "endmodule", ""])


def link_problems(liberty: Path, cell: str, ports: set[str], tmp: Path) -> list[str]:
    (tmp / "top.v").write_text(power_netlist(cell, ports))
    log = _sta([f"read_liberty {liberty}", "read_verilog top.v", "link_design top"], tmp)
    return [ln for ln in log.splitlines() if re.search(r"warning|error", ln, re.I)]


def test_opensta_links_a_netlist_with_every_power_pin(cell, spec, committed_liberty, tmp_path):
    ports = verilog_ports(VIEWS / f"{spec.library}_bb.v", cell.name, tmp_path)
    for cn, lib in committed_liberty.items():
        assert link_problems(lib, cell.name, ports, tmp_path) == [], cn


# --- failing cases: copies of the committed views, each one edit --------------------------------
def copied(path: Path, tmp: Path, edit) -> Path:
    text = path.read_text()
    new = edit(text)
    assert new != text, f"the edit changed nothing in {path.name}"
    out = tmp / "copies" / path.name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out


def _module(text: str, cell: str) -> tuple[int, int]:
    s = text.index(f"module {cell} (")
    return s, text.index("endmodule", s)


def stub_without_iovss(cell: str):
    def edit(text: str) -> str:
        s, e = _module(text, cell)
        return text[:s] + re.sub(r",\s*iovss\b", "", text[s:e], count=1) + text[e:]
    return edit


def lef_with_an_extra_pin(cell: str):
    """The macro's iovss pin once more, named iovss2."""
    def edit(text: str) -> str:
        m = re.search(r"^  PIN iovss\n.*?^  END iovss\n", text, re.M | re.S)
        extra = m.group(0).replace("PIN iovss", "PIN iovss2").replace("END iovss", "END iovss2")
        return text[:m.end()] + extra + text[m.end():]
    return edit


def cdl_without_its_last_port(cell: str):
    def edit(text: str) -> str:
        return re.sub(rf"^(\.SUBCKT\s+{cell}\s+.*?)\s+\S+$", r"\1", text, count=1, flags=re.M | re.I)
    return edit


def liberty_without_iovss(cell: str):
    def edit(text: str) -> str:
        s = text.index(f"  cell ({cell}) {{")
        m = re.compile(r"    pg_pin \(iovss\) \{[^{}]*\}\n").search(text, s)
        return text[:m.start()] + text[m.end():]
    return edit


COPIES = {"blackbox without iovss": ("blackbox", stub_without_iovss, {"iovss"}),
          "LEF with an extra pin": ("lef", lef_with_an_extra_pin, {"iovss2"}),
          "CDL without its last port": ("cdl", cdl_without_its_last_port, None),
          "Liberty without its iovss pg_pin": ("liberty", liberty_without_iovss, {"iovss"})}


@pytest.mark.parametrize("case", list(COPIES))
def test_a_view_with_one_port_off_fails(cell, spec, committed_liberty, kit, tmp_path, case):
    view, edit, moved = COPIES[case]
    paths = views(cell.name, spec, committed_liberty)
    if view == "liberty":              # the first corner's
        view = next(v for v in paths if v.startswith("liberty "))
    original = paths[view]
    paths[view] = copied(original, tmp_path, edit(cell.name))
    if moved is None:      # the CDL's last port, whichever the cell's is: the one the edit took
        moved = cdl_ports(original, cell.name) - cdl_ports(paths[view], cell.name)
        assert len(moved) == 1, moved
    bad = mismatches(port_sets(cell.name, paths, kit, tmp_path))
    if view == "lef":      # the LEF is the reference: every other view differs from it
        assert len(bad) == len(paths) - 1 and all(f"{sorted(moved)} fewer" in b for b in bad), bad
    else:
        assert len(bad) == 1 and bad[0].startswith(f"{view}: "), bad
        assert f"{sorted(moved)} fewer" in bad[0], bad


def test_a_liberty_without_a_pg_pin_fails_the_link(cell, spec, committed_liberty, tmp_path):
    ports = verilog_ports(VIEWS / f"{spec.library}_bb.v", cell.name, tmp_path)
    lib = copied(next(iter(committed_liberty.values())), tmp_path, liberty_without_iovss(cell.name))
    bad = link_problems(lib, cell.name, ports, tmp_path)
    assert len(bad) == 1 and "port iovss not found" in bad[0], bad
