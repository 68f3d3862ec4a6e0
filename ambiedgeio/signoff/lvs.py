"""LVS gate: the kit's run_lvs.py against the cell's CDL, as a block instantiates it.

The kit's compare pairs a top cell's pins with the schematic's ports by name, so a CDL whose
.SUBCKT line lists the right ports in the wrong order passes alone; a block whose netlist
instantiates the cell by position would wire it wrongly.  So the run is the cell inside a block:
a top cell of its own that places the cell and labels its nets on the cell's pin labels (binding
by name, as geometry does in a block), against a schematic that instantiates the CDL's subcircuit
by position in the library's port order (`block_ports`).  Flattened (the kit's default mode), the
block is the cell, so its own check is unchanged; a port order off the library's puts the block's
nets on the wrong ports and the compare names them ('Port mismatch').  Two ports that no device
uses (a ring rail that only passes over the cell) are dropped by the kit's extraction: exchanging
them changes no circuit, and no LVS sees it.

run_lvs.py exits 0 on a mismatch, and its log file is appended to across runs, so the run folder
is emptied first and the verdict is read from the .lvsdb (every circuit pair matched, every net,
pin and device cross-referenced as a match, no error entry 'M(E ...') and from this run's log.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import manifest
from ..kit import Kit
from ..views.ports import supply_pins


class LvsError(RuntimeError):
    """The LVS did not produce a verdict."""


@dataclass
class LvsResult:
    match: bool
    reasons: list[str]
    lvsdb: Path
    seconds: float

    def summary(self) -> str:
        return "LVS match" if self.match else "LVS mismatch: " + "; ".join(self.reasons[:6])


def block_ports(cell: manifest.Cell) -> tuple[str, ...]:
    """The order a block instantiates the cell's CDL by, and every CDL of the library lists: the
    manifest's pins in their order, then the supplies as every view has them."""
    return (*cell.pins, *supply_pins(cell))


def run_lvs(kit: Kit, gds: Path, cdl: Path, top: str, run_dir: Path, attempts: int = 2) -> LvsResult:
    """The cell `top` placed in a block that instantiates it in the library's port order.  A run
    that leaves no verdict (a KLayout crash) is run again, up to `attempts` times."""
    ports = block_ports(manifest.get(top))
    for n in range(1, attempts + 1):
        try:
            return _run_once(kit, gds, cdl, top, ports, Path(run_dir))
        except LvsError:
            if n == attempts:
                raise
    raise AssertionError("unreachable")


def block_name(top: str) -> str:
    return f"{top}_in_block"


def write_block_gds(gds: Path, top: str, ports: tuple[str, ...], path: Path) -> None:
    """A top cell with `top` placed at the origin and each of its pin labels (the texts named as
    a port) copied onto it: the block's nets, named by the pins they reach."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if cell is None:
        raise LvsError(f"{gds} has no cell {top}")
    block = layout.create_cell(block_name(top))
    block.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    for li in layout.layer_indexes():
        for s in cell.shapes(li).each(db.Shapes.STexts):
            if s.text_string in ports:
                block.shapes(li).insert(s.text)
    layout.write(str(path))


def write_block_cdl(cdl: Path, top: str, ports: tuple[str, ...], path: Path) -> None:
    """The block's schematic: the CDL's subcircuit instantiated by position, before the CDL."""
    name = block_name(top)
    path.write_text(f"* {top} as a block instantiates it: by position, in the library's port order\n"
                    f".SUBCKT {name} {' '.join(ports)}\nX1 {' '.join(ports)} {top}\n.ENDS {name}\n\n"
                    + Path(cdl).read_text())


def _run_once(kit: Kit, gds: Path, cdl: Path, top: str, ports: tuple[str, ...], run_dir: Path) -> LvsResult:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    run_dir = run_dir.resolve()
    block_gds, block_cdl = run_dir / f"{block_name(top)}.gds", run_dir / f"{block_name(top)}.cdl"
    write_block_gds(Path(gds), top, ports, block_gds)
    write_block_cdl(Path(cdl), top, ports, block_cdl)
    cmd = [sys.executable, str(kit.lvs_script), f"--layout={block_gds}", f"--netlist={block_cdl}",
           f"--run_dir={run_dir}", f"--topcell={block_name(top)}"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - t0
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    return read_verdict(run_dir, block_gds.stem, seconds)


_XREF_CIRCUIT = re.compile(r"^ X\((\S+) (\S+) (\S+)", re.M)
_XREF_ENTRY = re.compile(r"^   ([NPDX])\((\S+) (\S+) (\S+)\)", re.M)


def _kit_error(run_dir: Path) -> str:
    """The kit's first error line, if the run said one (e.g. the block's schematic unreadable: a
    CDL with more or fewer ports than the block instantiates)."""
    out = run_dir / "run_lvs.out"
    m = re.search(r"^ERROR: (.*)$", out.read_text(errors="replace"), re.M) if out.is_file() else None
    return f": {m.group(1)}" if m else ""


def read_verdict(run_dir: Path, stem: str, seconds: float = 0.0) -> LvsResult:
    """`stem`: the layout file's name without .gds, which the kit's script names its outputs by."""
    run_dir = Path(run_dir)
    lvsdb, log = run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log"
    if not lvsdb.is_file() or not log.is_file():
        raise LvsError(f"LVS left no {lvsdb.name} / {log.name} in {run_dir}{_kit_error(run_dir)}")
    text, logtext = lvsdb.read_text(errors="replace"), log.read_text(errors="replace")
    reasons = []
    if "Z(" not in text:
        raise LvsError(f"{lvsdb} holds no cross-reference: the comparison did not run")
    xref = text[text.index("\nZ(") if "\nZ(" in text else text.index("Z("):]
    circuits = _XREF_CIRCUIT.findall(xref)
    if not circuits:
        raise LvsError(f"{lvsdb}: no circuit pairs in the cross-reference")
    for lay, sch, status in circuits:
        if status != "1":
            reasons.append(f"circuit {lay} vs {sch}: status {status}")
    for kind, a, b, status in _XREF_ENTRY.findall(xref):
        if status != "1" or "()" in (a, b):  # '()': no partner on one side
            reasons.append(f"{ {'N': 'net', 'P': 'pin', 'D': 'device', 'X': 'subcircuit'}[kind]} {a} vs {b}: {status}")
    for m in re.finditer(r"M\(E B\('([^']*(?:\\'[^']*)*)'\)", text):
        reasons.append(m.group(1).replace("\\'", "'"))
    if "Netlists don't match" in logtext:
        reasons.append("log: netlists don't match")
    if "Netlists match" not in logtext and not reasons:
        raise LvsError(f"{log}: no verdict line")
    return LvsResult(not reasons, reasons, lvsdb, seconds)
