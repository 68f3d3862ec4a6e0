"""The cell report (Markdown beside the cell, with a PNG of the layout) and UNMET.md: every target
figure not met today, with its target, today's value and its issue."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .characterise.levelshifter import Result
from .spec import Spec

ISSUE = 2  # the issue that set the up-shifter's targets


@dataclass
class Figure:
    cell: str
    corner: str
    name: str          # 'rise delay', 'fall delay', 'energy per cycle', 'device region'
    unit: str
    ours: float
    kit: float
    ratio_max: float

    @property
    def ratio(self) -> float:
        return self.ours / self.kit

    @property
    def met(self) -> bool:
        return self.ratio <= self.ratio_max

    def target_text(self) -> str:
        return f"<= {self.ratio_max:g} x kit ({self.ratio_max * self.kit:.4g} {self.unit})"


def ref_point(res: Result, spec: Spec):
    return res.point(spec.reference["input_slew_ns"], spec.reference["load_pf"])


def energy_per_cycle(p) -> float:
    """pJ: all supplies, both edges, load charging included (what a user pays per input cycle)."""
    return sum(p.energy["rise"].values()) + sum(p.energy["fall"].values())


def figures(cell: str, ours: dict[str, Result], kit: dict[str, Result], spec: Spec,
            area_ours: float, area_kit: float) -> list[Figure]:
    t = spec.targets
    out = []
    for cn in spec.corners:
        a, k = ref_point(ours[cn], spec), ref_point(kit[cn], spec)
        out += [Figure(cell, cn, "rise delay", "ns", a.cell_rise, k.cell_rise, t["delay_ratio_max"]),
                Figure(cell, cn, "fall delay", "ns", a.cell_fall, k.cell_fall, t["delay_ratio_max"]),
                Figure(cell, cn, "energy per cycle", "pJ", energy_per_cycle(a), energy_per_cycle(k),
                       t["energy_ratio_max"])]
    out.append(Figure(cell, "-", "device region", "um2", area_ours, area_kit, t["device_area_ratio_max"]))
    return out


def unmet_md(figs: list[Figure], spec: Spec) -> str:
    ref = spec.reference
    rows = [f for f in figs if not f.met]
    lines = ["# Figures not yet met", "",
             "Written by `make report` from the post-layout characterisation; CI prints it on every run.",
             f"Comparisons with the kit's {ref['kit_cell']} (extracted from the kit GDS by the same Magic flow)",
             f"at {ref['load_pf'] * 1e3:g} fF and {ref['input_slew_ns']:g} ns input slew. No release is cut while a row remains.",
             "", "| cell | corner | figure | target | today | issue |", "|---|---|---|---|---|---|"]
    for f in rows:
        lines.append(f"| {f.cell} | {f.corner} | {f.name} | {f.target_text()} | "
                     f"{f.ours:.4g} {f.unit} ({f.ratio:.2f} x) | #{ISSUE} |")
    if not rows:
        lines.append("| - | - | (none) | - | - | - |")
    return "\n".join(lines) + "\n"


def _fmt(v: float, unit: str) -> str:
    return f"{v * 1e3:.0f} ps" if unit == "ns" else (f"{v * 1e3:.0f} fJ" if unit == "pJ" else f"{v:.1f} um2")


def cell_md(mod, figs, ours, kit_pex, kit_sch, spec: Spec, areas: dict, signoff: dict) -> str:
    ref = spec.reference
    L = [f"# {mod.CELL}", "", mod.TITLE, "",
         f"Written by `make report`. Figures are post-layout: Magic-extracted netlist (wiring and coupling",
         f"capacitance) in ngspice with the kit models, pre_layout={spec.pre_layout} for ours and the kit's alike.",
         "", "![layout of the cell (upper metals hidden)](layout.png)", "",
         "![delay against load, post-layout, ours and the kit's](delay.png)", "",
         "## Sign-off", ""]
    L += [f"- {k}: {v}" for k, v in signoff.items()]
    L += ["", "## Area", "", f"| | {mod.CELL} | {ref['kit_cell']} (kit) |", "|---|---|---|",
          f"| ring footprint (boundary) | {areas['footprint']} | inside each kit pad |",
          f"| device region (front-end bounding box, tap rings included) | {areas['ours']:.1f} um2 | {areas['kit']:.1f} um2 |",
          f"| gate area (sum W x L) | {areas['gate_ours']:.2f} um2 | {areas['gate_kit']:.2f} um2 |", "",
          f"## At {ref['load_pf'] * 1e3:g} fF load, {ref['input_slew_ns'] * 1e3:g} ps input slew (10-90 %)", "",
          "| corner | figure | ours (layout) | kit (layout) | kit (schematic) | ours / kit layout | target | met |",
          "|---|---|---|---|---|---|---|---|"]
    for f in figs:
        if f.corner == "-":
            continue
        ks = ref_point(kit_sch[f.corner], spec)
        sch = {"rise delay": ks.cell_rise, "fall delay": ks.cell_fall,
               "energy per cycle": energy_per_cycle(ks)}[f.name]
        L.append(f"| {f.corner} | {f.name} | {_fmt(f.ours, f.unit)} | {_fmt(f.kit, f.unit)} | "
                 f"{_fmt(sch, f.unit)} | {f.ratio:.2f} | <= {f.ratio_max:g} | {'yes' if f.met else 'no'} |")
    slew = spec.reference["input_slew_ns"]
    L += ["", f"## Delay against load at {slew * 1e3:g} ps input slew (the points of delay.png)", "",
          "The whole grid, transitions and energies are in the Liberty views (views/).", "",
          "| corner | load | ours rise | ours fall | kit (layout) rise | kit (layout) fall |",
          "|---|---|---|---|---|---|"]
    for cn in spec.corners:
        for (load, r, f), (_, kr, kf) in zip(load_series(ours[cn], spec), load_series(kit_pex[cn], spec)):
            L.append(f"| {cn} | {load * 1e3:g} fF | {r * 1e3:.0f} ps | {f * 1e3:.0f} ps | "
                     f"{kr * 1e3:.0f} ps | {kf * 1e3:.0f} ps |")
    L.append("")
    return "\n".join(L)


def load_series(res: Result, spec: Spec) -> list[tuple[float, float, float]]:
    """(load, rise delay, fall delay) at the reference input slew, by load: the plot's points."""
    slew = spec.reference["input_slew_ns"]
    return [(p.load, p.cell_rise, p.cell_fall)
            for p in sorted((p for p in res.points if p.slew == slew), key=lambda p: p.load)]


def layout_png(gds: Path, cell: str, kit, out: Path, zoom=None) -> Path:
    """A picture of the cell's device region with the rail metals hidden."""
    import klayout.db as db
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.load_layout(str(gds), True)
    lv.load_layer_props(str(kit.layer_props))
    lv.max_hier()
    from .layers import Layers
    layers = Layers(kit)
    hidden = {layers[f"{m}.drawing"][0] for m in ("Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
                                                  "TopMetal1", "TopVia2", "TopMetal2")}
    it = lv.begin_layers()
    while not it.at_end():
        node = it.current()
        if node.source_layer in hidden:
            node.visible = False
        it.next()
    if zoom:
        lv.zoom_box(db.DBox(*zoom))
    else:
        lv.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image(str(out), 700, 1100)
    return out


def delay_plot(ours: dict[str, Result], kit: dict[str, Result], spec: Spec, out: Path,
               cell: str, kit_cell: str) -> Path:
    """Delay against load at the reference input slew, each edge and corner on its own."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    slew = spec.reference["input_slew_ns"]
    fig, axes = plt.subplots(1, len(spec.corners), figsize=(4.2 * len(spec.corners), 3.4), sharey=False)
    for ax, cn in zip(axes, spec.corners):
        for res, name, style in ((ours[cn], cell, "-"), (kit[cn], f"{kit_cell} (kit layout)", "--")):
            loads, rise, fall = zip(*load_series(res, spec))
            ax.plot([c * 1e3 for c in loads], [t * 1e3 for t in rise], "o" + style, color="tab:red",
                    label=f"{name} rise")
            ax.plot([c * 1e3 for c in loads], [t * 1e3 for t in fall], "s" + style, color="tab:blue",
                    label=f"{name} fall")
        c = spec.corners[cn]
        ax.set_title(f"{cn}: {c.vdd:g} V / {c.iovdd:g} V, {c.temperature:g} C", fontsize=9)
        ax.set_xlabel("load (fF)")
        ax.set_ylabel(f"delay (ps), input slew {slew * 1e3:g} ps")
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out
