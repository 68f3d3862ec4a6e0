"""Rows of transistors with vertical gates and shared diffusion: series stacks whose middle nodes
stay internal, for cells with more devices than one column holds (the flip-flops).

A row is a run of islands, each one Activ: diffusion, gate, diffusion, gate, ... diffusion.  Each
island is a chain of schematic devices in which neighbours share the diffusion between them (a
device named twice is drawn as two fingers of half its width each).  Columns sit on one pitch:
diffusion and gate centres alternate `half_pitch(rules)` apart, and islands are one empty gate
slot apart, so that the pmos row and the nmos row line up column for column.

Widths run along y.  A diffusion that carries a contact is widened to hold it (a dog-bone: the
gate stays its schematic width), and the widening keeps Gat.d clear of both gates.  A diffusion
whose net is a stack's middle node (two device terminals, no port, no gate) is drawn without a
contact: it is internal.  The row is aligned on one edge (the pmos row on its top, the nmos row on
its bottom), the edge that faces its tap ring; the other edge faces the routing channel.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from ..rules import Rules
from .canvas import Canvas, GeometryError
from .mos import Mos

SUPPLY_NETS = ("vdd", "vss", "iovdd", "iovss")


def half_pitch(rules: Rules, l: int | None = None) -> int:
    """Diffusion centre to gate centre: half the gate length, Gat.d from the gate to a widened
    diffusion, Cnt.c around the contact, half a contact."""
    l = rules.nm("gate_length_lv_min") if l is None else l
    return l // 2 + rules.nm("poly_activ_space_min") + rules.nm("activ_enc_cont_min") + rules.nm("cont_size") // 2


def contact_width(rules: Rules) -> int:
    """The Activ width a contacted diffusion needs: one contact and Cnt.c on both sides."""
    return rules.nm("cont_size") + 2 * rules.nm("activ_enc_cont_min")


@dataclass
class Finger:
    mos: Mos
    w: int          # this finger's width (nm)
    k: int = 0      # column index (odd: gate slots)

    @property
    def gate(self) -> str:
        return self.mos.g


@dataclass
class Diffusion:
    net: str
    contacted: bool
    k: int = 0      # column index (even: diffusion slots)
    width: int = 0  # Activ extent in y


@dataclass
class Island:
    diffusions: list[Diffusion]
    fingers: list[Finger]


def chain(devices: list[Mos], names: list[str], internal: set[str]) -> Island:
    """The island of `names` (left to right; a name given n times is its n fingers, as many as
    the schematic's ng), each device turned so that it shares its left diffusion with its left
    neighbour."""
    by_name = {m.name: m for m in devices}
    count = Counter(names)
    fingers: list[Finger] = []
    for n in names:
        if n not in by_name:
            raise GeometryError(f"no device {n} in the schematic")
        m = by_name[n]
        if count[n] != m.nf:      # the LVS reference and the extraction must see the same fingers
            raise GeometryError(f"{n}: drawn as {count[n]} finger(s), the schematic says ng={m.nf}")
        fingers.append(Finger(m, m.wf))
    nets = _orient([(f.mos.s, f.mos.d) for f in fingers], names)
    diffs = []
    for i, net in enumerate(nets):
        middle = 0 < i < len(nets) - 1
        diffs.append(Diffusion(net, not (middle and net in internal)))
    return Island(diffs, fingers)


def _orient(ends: list[tuple[str, str]], names: list[str]) -> list[str]:
    """The diffusion nets left to right, each device's (s, d) turned to join its neighbours."""
    for first in (ends[0], ends[0][::-1]):
        nets = list(first)
        for (a, b) in ends[1:]:
            if a == nets[-1]:
                nets.append(b)
            elif b == nets[-1]:
                nets.append(a)
            else:
                break
        else:
            return nets
    raise GeometryError(f"devices {names} do not chain through shared diffusions")


def internal_nets(devices: list[Mos], ports: list[str]) -> set[str]:
    """Nets that are only the shared node of two series devices: no port, no gate, two terminals."""
    terms = Counter()
    gates = set()
    for m in devices:
        terms[m.s] += 1
        terms[m.d] += 1
        gates.add(m.g)
    return {n for n, c in terms.items() if c == 2 and n not in gates and n not in ports
            and n not in SUPPLY_NETS}


@dataclass
class Row:
    pol: str
    islands: list[Island]
    x0: int = 0                 # x of column 0
    pitch: int = 0              # column to column (diffusion to gate)
    edge: int = 0               # y of the aligned Activ edge
    top: bool = True            # aligned on its top edge (else bottom)
    activ: list[db.Box] = field(default_factory=list)

    def columns(self) -> int:
        return sum(2 * len(i.fingers) + 1 for i in self.islands) + len(self.islands) - 1

    def x(self, k: int) -> int:
        return self.x0 + k * self.pitch

    def diffusions(self) -> list[Diffusion]:
        return [d for i in self.islands for d in i.diffusions]

    def fingers(self) -> list[Finger]:
        return [f for i in self.islands for f in i.fingers]

    def channel_edge(self) -> int:
        """The Activ edge that faces the channel (the lowest bottom of a top-aligned row)."""
        widths = [d.width for d in self.diffusions()] + [f.w for f in self.fingers()]
        return self.edge - max(widths) if self.top else self.edge + max(widths)

    def inward(self, y: int, d: int) -> int:
        """y moved by d from the aligned edge towards the channel."""
        return y - d if self.top else y + d


def number(row: Row, rules: Rules) -> None:
    """Column indices and diffusion widths."""
    k = 0
    need = contact_width(rules)
    for isl in row.islands:
        for i, d in enumerate(isl.diffusions):
            d.k = k
            near = [f.w for f in isl.fingers[max(0, i - 1):i + 1]]
            d.width = max(near + ([need] if d.contacted else []))
            if i < len(isl.fingers):
                isl.fingers[i].k = k + 1
            k += 2
        # the island's last diffusion took k - 2: k - 1 stays an empty gate slot between islands


def draw(cv: Canvas, row: Row) -> None:
    """Activ, gates (with the aligned-side end cap), contacts; pSD over a pmos row."""
    r = cv.rules
    half_l = r.nm("gate_length_lv_min") // 2
    gate_half = half_l + r.nm("poly_activ_space_min")       # the gate's own Activ either side
    diff_half = contact_width(r) // 2
    endcap = r.nm("poly_endcap_min")
    for isl in row.islands:
        boxes = []
        for d in isl.diffusions:
            boxes.append(_span(cv, row, row.x(d.k) - diff_half, row.x(d.k) + diff_half, d.width))
        for f in isl.fingers:
            boxes.append(_span(cv, row, row.x(f.k) - gate_half, row.x(f.k) + gate_half, f.w))
        reg = db.Region()
        for b in boxes:
            reg.insert(b)
        reg.merge()
        cv.polygon("Activ", reg)
        row.activ.append(reg.bbox())
        for f in isl.fingers:
            x = row.x(f.k)
            far = row.inward(row.edge, f.w)
            y_out = row.edge + endcap if row.top else row.edge - endcap
            cv.box("GatPoly", x - half_l, y_out, x + half_l, row.inward(far, endcap))
        for d in isl.diffusions:
            if d.contacted:
                _contacts(cv, row, d)
    if row.pol == "p":
        enc = max(r.nm("psd_enc_pgate_lv_min"), r.nm("psd_enc_pactiv_nwell_min"))
        box = db.Box()
        for b in row.activ:
            box += b
        cv.box("pSD", box.left - enc, box.bottom - enc, box.right + enc, box.top + enc)


def _span(cv: Canvas, row: Row, x0: int, x1: int, w: int) -> db.Box:
    y1 = row.inward(row.edge, w)
    return db.Box(x0, min(row.edge, y1), x1, max(row.edge, y1))


def _contacts(cv: Canvas, row: Row, d: Diffusion) -> None:
    r = cv.rules
    c, enc = r.nm("cont_size"), r.nm("activ_enc_cont_min")
    x = row.x(d.k)
    y1 = row.inward(row.edge, d.width)
    lo, hi = min(row.edge, y1), max(row.edge, y1)
    cv.cut_row("Cont", c, r.nm("cont_space_min"), x - c // 2 - enc, x + c // 2 + enc, lo, hi, enc)


def contact_span(row: Row, d: Diffusion, rules: Rules) -> tuple[int, int]:
    """(y nearest the aligned edge, y nearest the channel) of the contacts' centres."""
    from .canvas import _fit
    c, enc = rules.nm("cont_size"), rules.nm("activ_enc_cont_min")
    y1 = row.inward(row.edge, d.width)
    lo, hi = min(row.edge, y1), max(row.edge, y1)
    ys = _fit(lo + enc, hi - enc, c, rules.nm("cont_space_min"), rules.grid)
    centres = [y + c // 2 for y in ys]
    return (max(centres), min(centres)) if row.top else (min(centres), max(centres))
