"""The size search behind aeio_dfft_x1.cdl: the paper's figure of merit, worse-edge minimum D-to-Q
times energy per bit at the spec's data activity (characterise/detse.py figure_of_merit, the
paper's bench at tt), minimised by a coordinate search over groups of devices whose widths move
together.  Each round tries every group one step up and one step down (side by side, one ngspice
session per process) and takes the best move; the step shrinks when no move gains 0.5 %; the
number of rounds is fixed.  The CDL is rewritten with the result and search.md records every try.

    .venv/bin/python ambiedgeio/cells/aeio_dfft_x1/search.py [--jobs N] [--rounds N]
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


def evaluate(job: tuple[str, str, str]) -> tuple[str, dict]:
    """One candidate in a process of its own (libngspice is one per process)."""
    from ambiedgeio.characterise import detse
    from ambiedgeio.spec import Spec
    tag, text, build = job
    spec = Spec()
    run = Path(build) / tag
    run.mkdir(parents=True, exist_ok=True)
    (run / CDL.name).write_text(text)
    cell = detse.load_cell(CDL.stem, run / CDL.name, detse.Pins(), "dual", spec.pre_layout)
    try:
        return tag, detse.figure_of_merit(spec.kit(), spec, spec.corners["tt"], cell, run / "sim")
    except (detse.CharError, RuntimeError) as exc:
        return tag, {"error": str(exc).splitlines()[0][:120]}


def search(rounds: int, jobs: int, build: Path) -> list[str]:
    base = CDL.read_text()
    w = widths(base)
    log = ["| round | move | worse-edge min D-to-Q (ps) | energy per bit (fJ) | FOM (ps x fJ) | taken |",
           "|---|---|---|---|---|---|"]
    ctx = mp.get_context("spawn")
    with ProcessPoolExecutor(jobs, mp_context=ctx, max_tasks_per_child=1) as pool:
        _, best = pool.submit(evaluate, ("start", base, str(build))).result()
        log.append(_row(0, "start", best, True))
        step = 0
        for rnd in range(1, rounds + 1):
            k = STEPS[step]
            cands = {f"r{rnd}: {g} x{f:g}": moved(w, g, f) for g in GROUPS for f in (k, 1 / k)}
            cands = {t: c for t, c in cands.items() if c != w}
            res = dict(pool.map(evaluate, [(t.replace(": ", "_").replace(" ", "_"), with_widths(base, c), str(build))
                                           for t, c in cands.items()]))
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


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--rounds", type=int, default=12)
    ap.add_argument("--build", type=Path, default=HERE.parents[2] / "build" / "aeio_dfft_x1" / "search")
    a = ap.parse_args()
    log = search(a.rounds, a.jobs, a.build)
    (HERE / "search.md").write_text(
        "# aeio_dfft_x1: size search\n\nWritten by `search.py` (its docstring says how). Figure of merit of "
        "Nedovic and Oklobdzija: worse-edge minimum D-to-Q x energy per bit at 25 % data activity, the "
        "paper's bench, tt, schematic.  Groups of devices move together by the factor shown.\n\n"
        "Start: the sizes of an earlier search (5 rounds of x1.3 moves from hand sizes, which took the mux "
        "data devices down to the minimum width: FOM 8430 -> 7330 ps x fJ).\n\n" + "\n".join(log) + "\n")


if __name__ == "__main__":
    main()
