"""Abutment gate: our cell between kit I/O cells read from the kit's sg13g2_io GDS (a pad on the
left, sg13g2_Filler200 on the right), as the ring places them; and two of our cells side by side
(`pair_gate`), as a ring of our cells places them.

Three checks, all must pass:
  boundaries   prBoundary.boundary boxes touch exactly: no overlap, no gap;
  rails        on every rail layer, the rail pieces meeting a shared edge from our side are
               exactly those meeting it from the neighbour's side (same y, same extent);
  DRC          the kit DRC (as the cell gate) on the assembled top cell is clean.
A DRC cannot make a misplaced cell pass, so it runs only when the geometry holds.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layers import Layers
from ..template.ring import rail_layers
from .drc import DrcResult, run_drc

LEFT = "sg13g2_IOPadOut4mA"
RIGHT = "sg13g2_Filler200"


@dataclass
class AbutResult:
    problems: list[str] = field(default_factory=list)
    drc: DrcResult | None = None

    @property
    def ok(self) -> bool:
        return not self.problems and self.drc is not None and self.drc.clean

    def summary(self) -> str:
        if self.problems:
            return "abutment broken: " + "; ".join(self.problems[:4])
        return f"abutment geometry holds; {self.drc.summary()}"


def assemble(kit, cell_gds: Path, cell: str, out: Path, offset_left: int = 0,
             offset_right: int = 0) -> Path:
    """Top cell: LEFT pad at x=0, our cell after it, RIGHT filler after ours.  The offsets (nm)
    are where our cell sits against its neighbours, into (+) or away from (-) each: a ring
    places it at 0, and the gate's failing cases one grid step off."""
    ours = db.Layout()
    ours.read(str(cell_gds))
    ly = db.Layout()
    ly.dbu = ours.dbu
    kit_io = _kit_io(str(kit.io_gds))
    pad, fill, ocell = _copied(ly, kit_io, LEFT), _copied(ly, kit_io, RIGHT), _copied(ly, ours, cell)
    top = ly.create_cell(f"{cell}_abut")
    layers = Layers(kit)
    bl = layers.li(ly, "prBoundary.boundary")
    pw = pad.bbox_per_layer(bl).width()
    cw = ocell.bbox_per_layer(bl).width()
    top.insert(db.CellInstArray(pad.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ocell.cell_index(), db.Trans(pw - offset_left, 0)))
    top.insert(db.CellInstArray(fill.cell_index(), db.Trans(pw - offset_left + cw + offset_right, 0)))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


@functools.lru_cache(maxsize=1)
def _kit_io(path: str) -> db.Layout:
    """The kit's I/O GDS, read once per process (some 70 MB: most of an abutment check's time)."""
    ly = db.Layout()
    ly.read(path)
    return ly


def _copied(ly: db.Layout, src: db.Layout, name: str) -> db.Cell:
    """`name` and the cells under it, from `src` into `ly`."""
    cell = ly.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


def _instances(ly: db.Layout, top: db.Cell) -> list[tuple[db.Cell, db.Trans]]:
    out = [(ly.cell(i.cell_index), i.trans) for i in top.each_inst()]
    return sorted(out, key=lambda ct: ct[1].disp.x)


def check_geometry(gds: Path, top_name: str, layers: Layers) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    insts = _instances(ly, top)
    bl = layers.li(ly, "prBoundary.boundary")
    problems = []
    boxes = [c.bbox_per_layer(bl).transformed(t) for c, t in insts]
    for (a, ca), (b, cb) in zip(zip(boxes, insts), zip(boxes[1:], insts[1:])):
        if a.right != b.left:
            kind = "overlaps" if a.right > b.left else "leaves a gap to"
            problems.append(f"{ca[0].name} {kind} {cb[0].name} by {abs(a.right - b.left)} nm")
    for (ca, ta), (cb, tb), a in zip(insts, insts[1:], boxes):
        edge = a.right
        for metal in rail_layers():
            li = layers.li(ly, f"{metal}.drawing")
            left = _edge_spans(ca, ta, li, edge, side=-1)
            right = _edge_spans(cb, tb, li, edge, side=+1)
            if left != right:     # the spans one side has and the other not: the rails that miss
                problems.append(f"{metal} rails at x={edge / 1000:g} um do not meet: "
                                f"{ca.name} {_fmt(sorted(set(left) - set(right)))} vs "
                                f"{cb.name} {_fmt(sorted(set(right) - set(left)))}")
    return problems


def _edge_spans(cell: db.Cell, t: db.Trans, li: int, x: int, side: int) -> list[tuple[int, int]]:
    """y spans of the cell's shapes on `li` that reach the line x from the given side
    (within the cell's own boundary: overhangs past it do not count)."""
    reg = db.Region(cell.begin_shapes_rec(li)).transformed(t)
    reg.merge()
    strip = db.Box(x - 1, -10**9, x, 10**9) if side < 0 else db.Box(x, -10**9, x + 1, 10**9)
    return sorted((p.bbox().bottom, p.bbox().top) for p in (reg & db.Region(strip)).merged().each())


def _fmt(spans) -> str:
    return "[" + ", ".join(f"{a / 1000:g}-{b / 1000:g}" for a, b in spans) + "]"


def gate(kit, cell_gds: Path, cell: str, run_dir: Path, offset_left: int = 0,
         offset_right: int = 0) -> AbutResult:
    run_dir = Path(run_dir)
    top = f"{cell}_abut"
    gds = assemble(kit, cell_gds, cell, run_dir / f"{top}.gds", offset_left, offset_right)
    res = AbutResult(check_geometry(gds, top, Layers(kit)))
    if not res.problems:
        res.drc = run_drc(kit, gds, top, run_dir / "drc")
    return res


def assemble_pair(layers: Layers, left: tuple[Path, str], right: tuple[Path, str], out: Path,
                  offset: int = 0) -> Path:
    """Top cell: our `left` cell at x=0 and our `right` cell (maybe the same cell) after it;
    `offset` (nm) is where the right one sits against the left, into (+) or away from (-) it (a
    ring places it at 0)."""
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {}
    for gds, name in (left, right):
        if (gds, name) not in cells:
            src = db.Layout()
            src.read(str(gds))
            # the same cell from two files (a fault case beside the good one) needs two names
            taken = any(n == name for _, n in cells)
            cells[(gds, name)] = ly.create_cell(f"{name}_2" if taken else name)
            cells[(gds, name)].copy_tree(src.cell(name))
    a, b = cells[left], cells[right]
    top = ly.create_cell(f"{left[1]}__{right[1]}_abut")
    w = a.bbox_per_layer(layers.li(ly, "prBoundary.boundary")).width()
    top.insert(db.CellInstArray(a.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(b.cell_index(), db.Trans(w - offset, 0)))
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.clear_cells()
    opt.add_cell(top.cell_index())
    ly.write(str(out), opt)
    return out


def pair_gate(kit, left: tuple[Path, str], right: tuple[Path, str], run_dir: Path,
              offset: int = 0) -> AbutResult:
    """Two of our cells abutted: boundaries and rails meet, and the kit DRC on the pair is clean."""
    layers = Layers(kit)
    run_dir = Path(run_dir)
    top = f"{left[1]}__{right[1]}_abut"
    gds = assemble_pair(layers, left, right, run_dir / f"{top}.gds", offset)
    res = AbutResult(check_geometry(gds, top, layers))
    if not res.problems:
        res.drc = run_drc(kit, gds, top, run_dir / "drc")
    return res


def run(flow, cell: str) -> AbutResult:
    gds = flow.gds(cell)
    return gate(flow.kit, gds, cell, flow.dir(cell, "abut"))


ROW_GAP_NM = 20_000      # between rows of pairs: past every spacing rule of the deck (no density)


@dataclass
class LibraryAbutResult:
    problems: dict          # (left, right) -> the pair's geometry problems
    drc: DrcResult | None   # one kit DRC run over every pair, each in its own row

    @property
    def ok(self) -> bool:
        return not any(self.problems.values()) and self.drc is not None and self.drc.clean


def library_gate(kit, cells: list[tuple[Path, str]], run_dir: Path) -> LibraryAbutResult:
    """Every ordered pair of `cells` (a cell beside itself included) abutted: each pair's
    boundaries and rails meet, and the kit DRC is clean on one layout holding every pair in a
    row of its own (one DRC run instead of one per pair: the deck's start-up is most of a run)."""
    layers = Layers(kit)
    run_dir = Path(run_dir)
    pairs = [(a, b) for a in cells for b in cells]
    problems, tops = {}, []
    for left, right in pairs:
        top = f"{left[1]}__{right[1]}_abut"
        gds = assemble_pair(layers, left, right, run_dir / f"{top}.gds")
        problems[(left[1], right[1])] = check_geometry(gds, top, layers)
        tops.append((gds, top))
    out = LibraryAbutResult(problems, None)
    if not any(problems.values()):
        gds = _rows(tops, run_dir / "library_abut.gds")
        out.drc = run_drc(kit, gds, "library_abut", run_dir / "drc")
    return out


def _rows(tops: list[tuple[Path, str]], out: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("library_abut")
    y = 0
    for gds, name in tops:
        src = db.Layout()
        src.read(str(gds))
        cell = ly.create_cell(name)
        cell.copy_tree(src.cell(name))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, y)))
        y += cell.bbox().height() + ROW_GAP_NM
    ly.write(str(out))
    return out
