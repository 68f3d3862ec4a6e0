"""The main job, step by step: layout -> DRC -> LVS -> extraction -> characterisation per corner
-> views -> report.  Big outputs (GDS, run folders, netlists, raw results) stay in build/; the
small views and the reports are written where they are committed (views/, each cell's folder).
Each step refuses to go on from a failed one."""
from __future__ import annotations

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells as cellreg
from .characterise import levelshifter, ngspice
from .kit import Kit
from .rules import Rules
from .signoff import drc, lvs, pex
from .spec import Spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
VIEWS = ROOT / "views"


class FlowError(RuntimeError):
    pass


class Flow:
    def __init__(self, spec: Spec | None = None, build: Path = BUILD, views: Path = VIEWS):
        self.spec = spec or Spec()
        self.kit: Kit = self.spec.kit()          # an unknown kit stops here, before any output
        self.rules = Rules()
        self.build = Path(build)
        self.views = Path(views)
        self.log: dict[str, float] = {}

    def dir(self, cell: str, *parts: str) -> Path:
        d = self.build.joinpath(cell, *parts)
        d.mkdir(parents=True, exist_ok=True)
        return d

    def _timed(self, key: str, t0: float) -> None:
        self.log[key] = time.monotonic() - t0

    # --- layout and sign-off ------------------------------------------------------
    def gds(self, cell: str, faults=frozenset(), name: str | None = None) -> Path:
        mod = cellreg.get(cell)
        t0 = time.monotonic()
        layout = mod.build(self.kit, self.rules, faults)
        path = self.dir(cell) / f"{name or cell}.gds"
        layout.write(str(path))
        self._timed(f"{cell}.gds", t0)
        return path

    def drc(self, cell: str, gds: Path | None = None) -> drc.DrcResult:
        gds = gds or self.gds(cell)
        res = drc.run_drc(self.kit, gds, cell, self.dir(cell, "drc", gds.stem))
        self.log[f"{cell}.drc"] = res.seconds
        return res

    def lvs(self, cell: str, gds: Path | None = None, cdl: Path | None = None) -> lvs.LvsResult:
        mod = cellreg.get(cell)
        gds = gds or self.gds(cell)
        res = lvs.run_lvs(self.kit, gds, cdl or mod.SCHEMATIC, cell, self.dir(cell, "lvs", gds.stem))
        self.log[f"{cell}.lvs"] = res.seconds
        return res

    def pex(self, cell: str, gds: Path | None = None) -> pex.Extracted:
        gds = gds or self.gds(cell)
        ext = pex.extract(self.kit, gds, cell, self.dir(cell, "pex", gds.stem))
        self.log[f"{cell}.pex"] = ext.seconds
        return ext

    def signoff(self, cell: str) -> tuple[pex.Extracted, dict[str, str]]:
        """Layout that passed DRC and LVS, its extraction (the input of characterisation), and
        what the sign-off said, for the report."""
        gds = self.gds(cell)
        d = self.drc(cell, gds)
        if not d.clean:
            raise FlowError(f"{cell}: {d.summary()}")
        v = self.lvs(cell, gds)
        if not v.match:
            raise FlowError(f"{cell}: {v.summary()}")
        ext = self.pex(cell, gds)
        said = {"DRC (main + extra + antenna, no density)": d.summary(),
                "LVS (kit run_lvs.py against the CDL)": f"{v.summary()} ({v.seconds:.1f} s)",
                "extraction (Magic)": f"{ext.devices} transistor fingers, {ext.seconds:.1f} s"}
        return ext, said

    # --- characterisation -------------------------------------------------------------
    def characterise(self, cell: str, netlist: Path, subckt: str, tag: str = "pex",
                     corners: list[str] | None = None) -> dict[str, levelshifter.Result]:
        dut = ngspice.dut_from_file(netlist, subckt, self.spec.pre_layout)

        def one(cn: str) -> levelshifter.Result:
            t0 = time.monotonic()
            res = levelshifter.characterise(self.kit, self.spec, self.spec.corners[cn], dut,
                                            self.dir(cell, "char", tag, cn))
            self._timed(f"{cell}.char.{tag}.{cn}", t0)
            return res

        names = corners or list(self.spec.corners)
        # one ngspice (one thread) per corner, side by side, never more than the cores
        with ThreadPoolExecutor(max_workers=max(1, min(len(names), os.cpu_count() or 1))) as pool:
            results = dict(zip(names, pool.map(one, names)))
        for cn, res in results.items():
            bad = levelshifter.functional_failures(res, self.spec)
            if cell in cellreg.RELEASE:
                bad += levelshifter.limit_failures(res, self.spec)
            if bad:
                raise FlowError(f"{cell} ({tag}, {cn}) does not follow its input: {bad[0]}")
            (self.dir(cell, "char", tag) / f"{cn}.json").write_text(json.dumps(res.to_dict(), indent=1))
        return results

    def results(self, cell: str, tag: str = "pex") -> dict[str, levelshifter.Result]:
        out = {}
        for cn in self.spec.corners:
            f = self.build / cell / "char" / tag / f"{cn}.json"
            if not f.is_file():
                raise FlowError(f"no characterisation of {cell} ({tag}, {cn}): run `make char`")
            out[cn] = levelshifter.Result.from_dict(json.loads(f.read_text()))
        return out

    # --- the kit's reference cell -----------------------------------------------------
    def kit_reference(self) -> dict[str, dict[str, levelshifter.Result]]:
        from .characterise import kitref
        cell = kitref.CELL
        ext = kitref.extract(self.kit, self.dir(cell))
        sources = {"pex": ext.netlist, "sch": self.kit.io_spice}
        # each source fans out over the corners: run both side by side only with cores to spare
        with ThreadPoolExecutor(max_workers=2 if (os.cpu_count() or 1) >= 4 else 1) as pool:
            runs = {tag: pool.submit(self.characterise, cell, path, cell, tag) for tag, path in sources.items()}
            return {tag: run.result() for tag, run in runs.items()}

    # --- views and reports --------------------------------------------------------------
    def area(self, cell: str) -> float:
        from .signoff.area import footprint
        from .layers import Layers
        b = footprint(self.build / cell / f"{cell}.gds", cell, Layers(self.kit))
        return round(b.width() * b.height(), 3)

    def write_views(self, cells: list[str] | None = None) -> list[Path]:
        from .views import lef, liberty, verilog
        cells = cells or cellreg.RELEASE
        mods = [cellreg.get(c) for c in cells]
        res = {c: self.results(c) for c in cells}
        out = []
        for cn, corner in self.spec.corners.items():
            out.append(liberty.write(self.views / f"{corner.liberty}.lib", self.spec, corner,
                                     [(m, res[m.CELL][cn], self.area(m.CELL)) for m in mods]))
        for m in mods:
            io = {**{p: "INPUT" for p in m.INPUTS}, **{p: "OUTPUT" for p in m.OUTPUTS}}
            out.append(lef.write(self.views / f"{m.CELL}.lef", self.build / m.CELL / f"{m.CELL}.gds",
                                 m.CELL, io, self.kit, self.rules))
        out.append(verilog.write(self.views / f"{self.spec.library}.v", mods))
        return out

    def write_report(self, cell: str, signoff: dict[str, str] | None = None) -> tuple[Path, list]:
        from . import report
        from .characterise import kitref
        from .devices.schematic import read_cdl
        from .layers import Layers
        from .signoff.area import device_region, gate_area
        mod = cellreg.get(cell)
        saved = self.build / cell / "signoff.json"
        if signoff:
            saved.write_text(json.dumps(signoff, indent=1))
        elif saved.is_file():
            signoff = json.loads(saved.read_text())
        else:
            raise FlowError(f"no sign-off of {cell} on record: run `make` first")
        layers = Layers(self.kit)
        kcell = kitref.CELL
        ours, kit_pex, kit_sch = self.results(cell), self.results(kcell, "pex"), self.results(kcell, "sch")
        r_ours = device_region(self.build / cell / f"{cell}.gds", cell, layers)
        r_kit = device_region(self.build / kcell / f"{kcell}.gds", kcell, layers)
        areas = {"ours": r_ours.width() * r_ours.height(), "kit": r_kit.width() * r_kit.height(),
                 "gate_ours": gate_area(read_cdl(mod.SCHEMATIC).devices),
                 "gate_kit": gate_area(read_cdl(self.kit.io_spice, kcell).devices),
                 "footprint": f"{self.area(cell) / self.rules['ring_depth']:g} x {self.rules['ring_depth']:g} um"
                              f" = {self.area(cell):g} um2"}
        figs = report.figures(cell, ours, kit_pex, self.spec, areas["ours"], areas["kit"])
        folder = Path(mod.__file__).parent
        report.layout_png(self.build / cell / f"{cell}.gds", cell, self.kit, folder / "layout.png",
                          zoom=(r_ours.left - 1, r_ours.bottom - 1, r_ours.right + 1, r_ours.top + 1))
        report.delay_plot(ours, kit_pex, self.spec, folder / "delay.png", cell, kcell)
        (folder / "report.md").write_text(report.cell_md(mod, figs, ours, kit_pex, kit_sch, self.spec,
                                                          areas, signoff))
        return folder / "report.md", figs

    def main_job(self, cells: list[str] | None = None) -> None:
        """Build, sign off and characterise the release cells; write views, reports, UNMET.md."""
        cells = cells or cellreg.RELEASE
        signoff = {}
        for cell in cells:
            ext, signoff[cell] = self.signoff(cell)
            self.characterise(cell, ext.netlist, cell)
        self.kit_reference()
        self.write_views(cells)
        self.write_reports(cells, signoff)

    def write_reports(self, cells: list[str], signoff: dict | None = None) -> list[Path]:
        """Each cell's report, and UNMET.md over all of them."""
        from . import report
        figs, paths = [], []
        for cell in cells:
            path, f = self.write_report(cell, (signoff or {}).get(cell))
            paths.append(path)
            figs += f
        (ROOT / "UNMET.md").write_text(report.unmet_md(figs, self.spec))
        return paths + [ROOT / "UNMET.md"]
