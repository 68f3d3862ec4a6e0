"""Parasitic extraction with Magic: device netlist plus wiring and coupling capacitance of a
signed-off GDS, as a .subckt that ngspice simulates with the kit's models.

Magic's extresist crashes on the kit's antenna diodes, so resistance is not extracted: at these
wire lengths (tens of um of Metal2) the RC is a few fs against delays of hundreds of ps.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit


class PexError(RuntimeError):
    pass


@dataclass
class Extracted:
    netlist: Path
    subckt: str
    ports: list[str]
    devices: int
    seconds: float


SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


def extract(kit: Kit, gds: Path, top: str, run_dir: Path) -> Extracted:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}.pex.spice"
    if out.exists():
        out.unlink()
    tcl = run_dir / "extract.tcl"
    tcl.write_text(SCRIPT.format(gds=Path(gds).resolve(), top=top, out=out.name))
    t0 = time.monotonic()
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name],
                          cwd=run_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=600)
    seconds = time.monotonic() - t0
    (run_dir / "magic.out").write_text(proc.stdout + proc.stderr)
    if not out.is_file():
        raise PexError(f"Magic wrote no netlist for {top} (see {run_dir / 'magic.out'})")
    return summarise(out, top, seconds)


def summarise(path: Path, top: str, seconds: float = 0.0) -> Extracted:
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise PexError(f"{path}: no .subckt {top}")
    ports = m.group(1).split()
    devices = len(re.findall(r"^X\S*\s.*sg13_(lv|hv)_[np]mos", text, re.M))
    if devices == 0:
        raise PexError(f"{path}: no transistors extracted")
    return Extracted(path, top, ports, devices, seconds)
