"""Running ngspice with the kit's models: one run folder per run, one thread, fixed stimulus.

A device-under-test is a .subckt (schematic CDL turned SPICE, kit I/O netlist, or Magic
extraction).  Before it is simulated every kit MOS instance gets the spec's pre_layout setting,
and extracted conductors that touch no device (the ring's upper-metal rail pieces, which the
ring's pads tie to supplies) are tied to AC ground, since ngspice cannot solve a node held only
by capacitors.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit
from ..spec import Corner, Spec


class SimError(RuntimeError):
    pass


@dataclass
class Dut:
    subckt: str
    ports: list[str]
    text: str          # SPICE text holding the .subckt (and nothing at top level)
    source: str        # where it came from, for reports


_MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)


def dut_from_file(path: Path, subckt: str, pre_layout: int, ground_floating: bool = True) -> Dut:
    text = Path(path).read_text()
    body = _subckt_body(text, subckt)
    if body is None:
        raise SimError(f"{path}: no .subckt {subckt}")
    header, lines = body
    ports = header.split()[2:]
    out = [header]
    floating = _floating_nodes(lines, ports) if ground_floating else set()
    for ln in lines:
        toks = ln.split()
        if toks and toks[0][0] in "Mm" and _MOS.search(ln):
            # CDL M-lines: the kit models are subcircuits, so instantiate them as X
            ln = "X" + ln[1:]
        if toks and toks[0][0] in "Xx" and _MOS.search(ln):
            ln = re.sub(r"\s+pre_layout=\S+", "", ln) + f" pre_layout={pre_layout}"
            ln = re.sub(r"\s+(ng|m)=1\b", "", ln, flags=re.I)
        elif toks and toks[0][0] in "Cc" and floating:
            ln = " ".join([toks[0]] + [("0" if t in floating else t) for t in toks[1:3]] + toks[3:])
        out.append(ln)
    out.append(f".ends {subckt}")
    return Dut(subckt, ports, "\n".join(out) + "\n", str(path))


def _subckt_body(text: str, name: str):
    lines, header, body = _join_continuations(text), None, []
    for ln in lines:
        toks = ln.split()
        if not toks:
            continue
        if toks[0].lower() == ".subckt" and toks[1] == name:
            header = " ".join(toks)
            continue
        if header is not None:
            if toks[0].lower() == ".ends":
                return header, body
            body.append(ln.split("$", 1)[0].rstrip())
    return None


def _join_continuations(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif not ln.startswith("*"):
            out.append(ln)
    return out


def _floating_nodes(lines: list[str], ports: list[str]) -> set[str]:
    device_nodes: set[str] = set()
    cap_nodes: set[str] = set()
    for ln in lines:
        toks = ln.split()
        if not toks:
            continue
        if toks[0][0] in "XxMm":
            device_nodes.update(t for t in toks[1:5])
        elif toks[0][0] in "Cc":
            cap_nodes.update(toks[1:3])
    return cap_nodes - device_nodes - set(ports) - {"0"}


def models(kit: Kit, corner: Corner) -> str:
    return (f".lib {kit.model_lib('lv')} {corner.models['lv']}\n"
            f".lib {kit.model_lib('hv')} {corner.models['hv']}\n")


def write_spiceinit(run_dir: Path, kit: Kit, spec: Spec) -> None:
    lines = [f"set num_threads={int(spec.sim['num_threads'])}", "set ngbehavior=hsa"]
    lines += [f"osdi '{p}'" for p in kit.osdi]
    (Path(run_dir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck: str, run_dir: Path, kit: Kit, spec: Spec, name: str = "bench", timeout: int = 900) -> str:
    """Run one deck in batch mode in `run_dir`; return stdout.  The timeout only guards a hang."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir, kit, spec)
    (run_dir / f"{name}.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": kit.name, "PDK_ROOT": str(kit.root.parent)}
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, capture_output=True,
                          text=True, env=env, timeout=timeout)
    (run_dir / f"{name}.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "Error" in proc.stderr and "fatal" in proc.stderr.lower():
        raise SimError(f"ngspice failed on {run_dir / name}.sp (see {name}.out)")
    return proc.stdout
