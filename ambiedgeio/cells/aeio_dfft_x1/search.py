"""The size search behind aeio_dfft_x1.cdl: the paper's figure of merit, worse-edge minimum D-to-Q
times energy per bit at the spec's data activity (characterise/detse.py figure_of_merit, the
paper's bench at tt), minimised by a coordinate search over groups of devices whose widths move
together.  Each round tries every group one step up and one step down (side by side, one ngspice
session per process) and takes the best move; the step shrinks when no move gains 0.5 %; the
number of rounds is fixed.  The CDL is rewritten with the result and search.md records every try.

--layout searches on the cell as drawn: each candidate is laid out by generator.py from its CDL,
extracted with Magic, and measured there; a candidate must also pass the function check of
characterise/sequential_checks.py at FUNCTION_POINTS post-layout (the weakest corners), else it
is refused.  Its log replaces the "Post-layout" section of search.md.

    .venv/bin/python ambiedgeio/cells/aeio_dfft_x1/search.py [--jobs N] [--rounds N] [--layout]
"""
from __future__ import annotations

import argparse
import multiprocessing as mp
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
CDL = HERE / "aeio_dfft_x1.cdl"
GROUPS = {
    "clock inverter": ["MNC", "MPC"],
    "shared clock pairs": ["MPH", "MNH", "MPL", "MNL"],
    "forward clock pairs": ["MPFWH", "MNFWH", "MPFWL", "MNFWL"],
    "forward data": ["MPDL", "MNDL", "MPDH", "MNDH"],
    "latch inverters": ["MPIL", "MNIL", "MPIH", "MNIH"],
    "mux data": ["MPML", "MNML", "MPMH", "MNMH"],
    "buffer 1": ["MNB", "MPB"],
    "buffer 2": ["MNQ", "MPQ"],
}
STEPS = (1.3, 1.12)          # width factor per move, coarse then fine
W_MIN, GRID = 0.15, 0.01     # um: the kit's minimum channel width, and our width grid
GAIN = 0.995                 # a move must gain 0.5 %
FUNCTION_POINTS = ("slow", "ss", "fs")   # where the drawn cell came closest to failing (search.md)


def widths(cdl: str) -> dict[str, float]:
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(M\w+) .*? W=([0-9.]+)u", cdl, re.M)}


def with_widths(cdl: str, w: dict[str, float]) -> str:
    def sub(m):
        return re.sub(r"W=[0-9.]+u", f"W={w[m.group(1)]:g}u", m.group(0))
    return re.sub(r"^(M\w+) .*$", sub, cdl, flags=re.M)


def moved(w: dict, group: str, k: float) -> dict:
    out = dict(w)
    for d in GROUPS[group]:
        out[d] = max(W_MIN, round(round(w[d] * k / GRID) * GRID, 2))
    return out


def evaluate(job: tuple[str, str, str, bool]) -> tuple[str, dict]:
    """One candidate in a process of its own (libngspice is one per process)."""
    from ambiedgeio.characterise import detse
    from ambiedgeio.spec import Spec
    tag, text, build, layout = job
    spec = Spec()
    run = Path(build) / tag
    run.mkdir(parents=True, exist_ok=True)
    (run / CDL.name).write_text(text)
    try:
        netlist, ties = _drawn(spec, run, run / CDL.name) if layout else (run / CDL.name, _ties(spec, run / CDL.name))
        cell = detse.load_cell(CDL.stem, netlist, detse.Pins(ties=ties), "dual", spec.pre_layout)
        return tag, detse.figure_of_merit(spec.kit(), spec, spec.corners["tt"], cell, run / "sim")
    except (detse.CharError, RuntimeError, ValueError) as exc:
        return tag, {"error": str(exc).splitlines()[0][:120]}


def _ties(spec, netlist: Path, subckt: str = CDL.stem) -> tuple:
    """The bench's ties of the ring's rails that pass over the cell unused (ports of its CDL and
    of its extraction alike)."""
    from ambiedgeio import manifest
    from ambiedgeio.characterise.ngspice import dut_from_file
    return tuple(manifest.get(CDL.stem).passing_rails(dut_from_file(netlist, subckt, spec.pre_layout).ports).items())


def _drawn(spec, run: Path, cdl: Path) -> tuple[Path, tuple]:
    """The candidate laid out, LVS-checked and extracted, and its function post-layout checked:
    (extracted netlist, rail ties for the bench)."""
    from ambiedgeio.cells.aeio_dfft_x1 import generator
    from ambiedgeio.characterise import sequential_checks as sc
    from ambiedgeio.signoff import lvs, pex
    kit = spec.kit()
    gds = run / f"{CDL.stem}.gds"
    generator.build(kit, schematic=cdl).write(str(gds))
    if not lvs.run_lvs(kit, gds, cdl, CDL.stem, run / "lvs").match:
        raise ValueError("drawn candidate does not match its CDL")
    ext = pex.extract(kit, gds, CDL.stem, run / "pex")
    ties = _ties(spec, ext.netlist, ext.subckt)
    seq = sc.load_cell(ext.netlist, spec, subckt=ext.subckt, edges="dual", ties=dict(ties), tag="cand")
    for point in FUNCTION_POINTS:
        bad = sc.function(kit, spec, seq, point, run / "function").failures
        if bad:
            raise ValueError(f"function at {point}: {len(bad)} failing edges")
    return ext.netlist, ties


def search(rounds: int, jobs: int, build: Path, layout: bool = False) -> list[str]:
    base = CDL.read_text()
    w = widths(base)
    log = ["| round | move | worse-edge min D-to-Q (ps) | energy per bit (fJ) | FOM (ps x fJ) | taken |",
           "|---|---|---|---|---|---|"]
    ctx = mp.get_context("spawn")
    with ProcessPoolExecutor(jobs, mp_context=ctx, max_tasks_per_child=1) as pool:
        _, best = pool.submit(evaluate, ("start", base, str(build), layout)).result()
        if "fom" not in best:
            raise SystemExit(f"the starting sizes fail: {best['error']}")
        log.append(_row(0, "start", best, True))
        step = 0
        for rnd in range(1, rounds + 1):
            k = STEPS[step]
            cands = {f"r{rnd}: {g} x{f:g}": moved(w, g, f) for g in GROUPS for f in (k, 1 / k)}
            cands = {t: c for t, c in cands.items() if c != w}
            res = dict(pool.map(evaluate, [(t.replace(": ", "_").replace(" ", "_"), with_widths(base, c), str(build),
                                            layout) for t, c in cands.items()]))
            res = {t: res[t.replace(": ", "_").replace(" ", "_")] for t in cands}
            ok = {t: r for t, r in res.items() if "fom" in r}
            win = min(ok, key=lambda t: ok[t]["fom"]) if ok else None
            take = win is not None and ok[win]["fom"] < best["fom"] * GAIN
            log += [_row(rnd, t, r, take and t == win) for t, r in res.items()]
            if take:
                best, w = ok[win], cands[win]
            elif step + 1 < len(STEPS):
                step += 1
            else:
                break
    CDL.write_text(with_widths(base, w))
    return log + ["", f"Result: worse-edge minimum D-to-Q {best['worse_min_dq_ns'] * 1e3:.1f} ps, energy per bit "
                      f"{best['energy_per_bit_pj'] * 1e3:.2f} fJ, FOM {best['fom'] * 1e6:.3f} ps x fJ."]


def _row(rnd: int, move: str, r: dict, taken: bool) -> str:
    if "fom" not in r:
        return f"| {rnd} | {move} | failed: {r['error']} | | | |"
    return (f"| {rnd} | {move} | {r['worse_min_dq_ns'] * 1e3:.1f} | {r['energy_per_bit_pj'] * 1e3:.2f} | "
            f"{r['fom'] * 1e6:.3f} | {'yes' if taken else ''} |")


POST_LAYOUT = """## Post-layout

The sizes above were searched on the schematic alone.  Drawn (generator.py) and extracted with
Magic, the latch, MUX and clock nodes carry 5-10 fF each (wiring, coupling to D and CLK, the
0.3 um contact regions that a 0.15 um device needs), and the cell failed its function check:
Q settled after the slot began at ss and at slow, and the D edge in the slot kicked the
MUX output (coupling, and the charge of the floating shared clock-pair nodes).  By hand, on the
extracted layout (failing edges of 34 at ss / fs / slow; tt, ff, sf and fast_cold passed below the
first row): search sizes 17 / 9 / 21; MUX and shared pairs 0.3 um 17 / 7 / 21, and buffer
0.6/0.4 11 / 0 / 20; all latch, MUX and pair devices 0.3 um, clock inverter 0.4/0.6 6 / 0 / 20;
n 0.45 / p 0.6, buffer 0.9/0.6, clock inverter 0.5/0.75 0 / 0 / 17; clock inverter 1.0/1.5,
buffer 1.2/0.8, output 3/2 0 / 0 / 2; n 0.6 / p 0.8, clock inverter 0.8/1.2 0 / 0 / 0.  A wider
track pitch (0.6 and 1.0 um spaces) did not help: the channels grow and the verticals lengthen.
From there, `search.py --layout` (figure of merit on the extraction at tt, each candidate also
through the function check at """ + ", ".join(FUNCTION_POINTS) + """):

"""


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--rounds", type=int, default=12)
    ap.add_argument("--build", type=Path, default=HERE.parents[2] / "build" / "aeio_dfft_x1" / "search")
    ap.add_argument("--layout", action="store_true", help="search on the drawn, extracted cell")
    a = ap.parse_args()
    log = search(a.rounds, a.jobs, a.build / ("layout" if a.layout else "schematic"), a.layout)
    if a.layout:
        md = (HERE / "search.md").read_text()
        head = md.split("\n## Post-layout")[0].rstrip("\n")
        (HERE / "search.md").write_text(head + "\n\n" + POST_LAYOUT + "\n".join(log) + "\n")
        return
    (HERE / "search.md").write_text(
        "# aeio_dfft_x1: size search\n\nWritten by `search.py` (its docstring says how). Figure of merit of "
        "Nedovic and Oklobdzija: worse-edge minimum D-to-Q x energy per bit at 25 % data activity, the "
        "paper's bench, tt, schematic.  Groups of devices move together by the factor shown.\n\n"
        "Start: the sizes of an earlier search (5 rounds of x1.3 moves from hand sizes, which took the mux "
        "data devices down to the minimum width: FOM 8430 -> 7330 ps x fJ).\n\n" + "\n".join(log) + "\n")


if __name__ == "__main__":
    main()
