"""LVS gate: the kit's run_lvs.py against the cell's CDL.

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

from ..kit import Kit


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


def run_lvs(kit: Kit, gds: Path, cdl: Path, top: str, run_dir: Path, attempts: int = 2) -> LvsResult:
    """A run that leaves no verdict (a KLayout crash) is run again, up to `attempts` times."""
    for n in range(1, attempts + 1):
        try:
            return _run_once(kit, gds, cdl, top, Path(run_dir))
        except LvsError:
            if n == attempts:
                raise
    raise AssertionError("unreachable")


def _run_once(kit: Kit, gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    cmd = [sys.executable, str(kit.lvs_script), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir.resolve()}", f"--topcell={top}"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - t0
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    return read_verdict(run_dir, gds.stem, seconds)


_XREF_CIRCUIT = re.compile(r"^ X\((\S+) (\S+) (\S+)", re.M)
_XREF_ENTRY = re.compile(r"^   ([NPDX])\((\S+) (\S+) (\S+)\)", re.M)


def read_verdict(run_dir: Path, stem: str, seconds: float = 0.0) -> LvsResult:
    """`stem`: the layout file's name without .gds, which the kit's script names its outputs by."""
    run_dir = Path(run_dir)
    db, log = run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log"
    if not db.is_file() or not log.is_file():
        raise LvsError(f"LVS left no {db.name} / {log.name} in {run_dir}")
    text, logtext = db.read_text(errors="replace"), log.read_text(errors="replace")
    reasons = []
    if "Z(" not in text:
        raise LvsError(f"{db} holds no cross-reference: the comparison did not run")
    xref = text[text.index("\nZ(") if "\nZ(" in text else text.index("Z("):]
    circuits = _XREF_CIRCUIT.findall(xref)
    if not circuits:
        raise LvsError(f"{db}: no circuit pairs in the cross-reference")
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
    return LvsResult(not reasons, reasons, db, seconds)
