"""Design intent of our own, checked on the geometry: every gate on a net of the 3.3 V (iovdd)
domain is under ThickGateOx.  The kit's LVS only compares the oxide a device is drawn with against
the schematic, so a schematic that says thin where 3.3 V reaches passes it; DRC does not know
which nets carry 3.3 V at all.  This check asks the layout alone.

The iovdd domain: the net labelled iovdd, every net labelled with a pin whose manifest domain is
iovdd, and every net a transistor's channel joins to one of those (an hv pull-up's drain, and so
on), never crossing into a supply net.  A device with its gate, source or drain on the domain must
have its whole gate (GatPoly over Activ, every finger) inside ThickGateOx.  Devices are named by
the schematic name each generator writes on TEXT.drawing inside a device's first gate; its other
fingers take the name of the labelled finger with the same nets.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..manifest import Cell
from ..layers import Layers

DOMAIN = "iovdd"
SUPPLIES = ("vdd", "vss", "iovdd", "iovss")
# net labels (datatype 25, as the kit's LVS reads them) and the metal each names a net on
LABELS = (("Metal2.text", "Metal2.drawing"), ("Metal3.text", "Metal3.drawing"))
STACK = ("Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing",
         "Metal3.drawing")
SD_TERMINALS = ("S", "D")


class OxideError(RuntimeError):
    """A layout this check cannot read: never taken for a clean one."""


@dataclass
class Gate:
    """One extracted gate (a finger): its polygon (dbu), polarity and terminal nets."""
    kind: str                    # 'nmos' | 'pmos' (by pSD)
    polygon: db.Polygon
    nets: dict[str, int]         # 'G', 'S', 'D' -> net cluster id
    name: str | None = None      # schematic name, from TEXT.drawing

    def centre(self, dbu: float) -> db.DPoint:
        return self.polygon.bbox().center().to_dtype(dbu)


@dataclass
class Violation:
    name: str
    kind: str
    at: db.DPoint                # um
    nets: dict[str, str]         # 'gate' | 'source/drain' -> the domain net(s) there, described

    def __str__(self) -> str:
        on = ", ".join(f"{t} on iovdd-domain net(s) {n}" for t, n in self.nets.items())
        return (f"{self.name} (sg13 {self.kind} at {self.at.x:.3f}, {self.at.y:.3f} um): {on}; "
                f"gate not under ThickGateOx")


def check(gds_path: Path, cell: Cell, layers: Layers | None = None) -> list[str]:
    """One line per device that sees the iovdd domain with a gate (or part of one) outside
    ThickGateOx; [] when there is none.  OxideError for a layout that cannot be read."""
    return [str(v) for v in violations(gds_path, cell, layers)]


def violations(gds_path: Path, cell: Cell, layers: Layers | None = None) -> list[Violation]:
    layers = layers or _kit_layers()
    ly, top = _read(Path(gds_path), cell.name)
    l2n, metals, gates = _extract(ly, top, layers)
    labels = _net_labels(l2n, ly, top, layers, metals)
    _require_labels(labels, cell)
    _name_gates(gates, ly, top, layers)
    devices = _devices(gates, ly.dbu)
    why = _domain(gates, labels, cell)
    tgo = _region(ly, top, layers, "ThickGateOx.drawing")
    out = []
    for name, fingers in devices.items():
        v = _violation(name, fingers, why, labels, tgo, ly.dbu)
        if v:
            out.append(v)
    return out


def _kit_layers() -> Layers:
    from ..spec import Spec
    return Layers(Spec().kit())


def _read(gds: Path, name: str) -> tuple[db.Layout, db.Cell]:
    if not gds.is_file():
        raise OxideError(f"{gds}: no such GDS")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    if top is None:
        raise OxideError(f"{gds}: no cell {name}")
    top.flatten(True)    # one flat cell: texts and shapes in one coordinate system
    return ly, top


def _region(ly: db.Layout, top: db.Cell, layers: Layers, name: str) -> db.Region:
    r = db.Region(top.begin_shapes_rec(layers.li(ly, name)))
    r.merge()
    return r


def _extract(ly: db.Layout, top: db.Cell, layers: Layers):
    """The connectivity Activ/GatPoly-Cont-Metal1-...-Metal3 and one Gate per extracted finger."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(layers.li(ly, n), n) for n in
           ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing") + STACK}
    activ, poly, psd, nwell = (lay[n] for n in ("Activ.drawing", "GatPoly.drawing", "pSD.drawing",
                                                "NWell.drawing"))
    gate = activ & poly
    # taps (Activ islands with no gate) apart from source/drain; polarity by pSD alone, so that a
    # pmos drawn outside its NWell is still extracted (and checked) as a pmos
    diff, taps = activ.interacting(gate) - poly, activ.not_interacting(gate)
    parts = {"nsd": diff - psd, "psd": diff & psd, "ptap": taps & psd, "ntap": taps - psd,
             "ngate": gate.not_interacting(psd), "pgate": gate.interacting(psd),
             "pwell": activ - nwell}      # nmos bulk: a stand-in, the check never reads bulk
    for n, r in parts.items():
        l2n.register(r, n)
    kinds = (("nmos", parts["nsd"], parts["ngate"], parts["pwell"]),
             ("pmos", parts["psd"], parts["pgate"], nwell))
    for kind, sd, g, bulk in kinds:
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(kind),
                            {"SD": sd, "G": g, "P": poly, "W": bulk})
    _connect(l2n, parts, poly, nwell, [lay[n] for n in STACK])
    _no_errors(l2n)
    l2n.extract_netlist()
    _no_errors(l2n)
    metals = {n: lay[n] for n in ("Metal2.drawing", "Metal3.drawing")}
    gates = _gates(l2n, top.name, poly)
    if len(gates) != gate.count():
        raise OxideError(f"{top.name}: {gate.count()} gates (GatPoly over Activ) drawn, "
                         f"{len(gates)} extracted as MOS devices")
    return l2n, metals, gates


def _connect(l2n, parts: dict, poly, nwell, stack: list) -> None:
    """Diffusions and GatPoly up through Cont, then the metal stack to the Metal3 rails."""
    diffusions = [parts[n] for n in ("nsd", "psd", "ptap", "ntap")]
    for r in diffusions + [poly, nwell, parts["pwell"]] + stack:
        l2n.connect(r)
    for r in diffusions + [poly]:
        l2n.connect(r, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(nwell, parts["ntap"])     # the ntap ties its NWell (the pmos bulk)


def _no_errors(l2n) -> None:
    # the extractor only warns when it drops a gate ("touches no diffusion"): an unchecked gate
    bad = (db.Severity.Warning, db.Severity.Error)
    errors = sorted({e.message for e in l2n.each_log_entry() if e.severity in bad})
    if errors:
        raise OxideError("device extraction failed: " + "; ".join(errors[:4]))


def _gates(l2n, top_name: str, poly: db.Region) -> list[Gate]:
    """Each device's gate polygon: the MOS extractor puts it on the poly layer of the device's
    abstract cell, placed by the device's transformation."""
    circuit = l2n.netlist().circuit_by_name(top_name)
    il, pl = l2n.internal_layout(), l2n.layer_of(poly)
    gates = []
    for d in circuit.each_device() if circuit else []:
        shapes = db.Region(il.cell(d.device_abstract.cell_index()).begin_shapes_rec(pl))
        shapes.transform(d.trans.to_itrans(il.dbu))
        shapes.merge()
        nets = {t: _net_id(d, t) for t in ("G",) + SD_TERMINALS}
        gates += [Gate(d.device_class().name, p, nets) for p in shapes.each()]
    if not gates:
        raise OxideError(f"{top_name}: no MOS gate (GatPoly over Activ) found")
    return gates


def _net_id(device, terminal: str) -> int:
    tid = device.device_class().terminal_id(terminal)
    net = device.net_for_terminal(tid)
    # an unconnected terminal is a net of its own (negative: no cluster's id), never a domain net
    return net.cluster_id if net is not None else -(device.id() * 4 + tid + 1)


def _net_labels(l2n, ly, top, layers, metals) -> dict[int, set[str]]:
    """Net cluster id -> the labels on it.  A label touching no metal is an error: its net (a
    domain seed, perhaps) would vanish from the check."""
    out: dict[int, set[str]] = defaultdict(set)
    for text_layer, metal in LABELS:
        for it in top.begin_shapes_rec(layers.li(ly, text_layer)).each():
            if not it.shape().is_text():
                continue
            t = it.shape().text.transformed(it.trans())
            net = l2n.probe_net(metals[metal], t.trans.disp)
            if net is None:
                at = t.trans.disp.to_dtype(ly.dbu)
                raise OxideError(f"label {t.string} on {text_layer} at {at.x:g}, {at.y:g} um "
                                 f"touches no {metal} shape")
            out[net.cluster_id].add(t.string)
    return out


def _require_labels(labels: dict[int, set[str]], cell: Cell) -> None:
    found = set().union(*labels.values()) if labels else set()
    missing = ({DOMAIN} | set(cell.supplies) | set(cell.pins)) - found
    if missing:
        raise OxideError(f"{cell.name}: no label for {', '.join(sorted(missing))} on "
                         f"{' or '.join(t for t, _ in LABELS)}: its domain cannot be traced")


def _name_gates(gates: list[Gate], ly, top, layers) -> None:
    for it in top.begin_shapes_rec(layers.li(ly, "TEXT.drawing")).each():
        if not it.shape().is_text():
            continue
        t = it.shape().text.transformed(it.trans())
        for g in gates:
            if g.polygon.inside(t.trans.disp):
                if g.name and g.name != t.string:
                    raise OxideError(f"one gate named twice: {g.name} and {t.string}")
                g.name = t.string


def _devices(gates: list[Gate], dbu: float) -> dict[str, list[Gate]]:
    """Fingers by device name: an unlabelled finger takes the one name of the labelled fingers
    with its polarity and nets (a multi-finger device's other gates); else its position."""
    named: dict[tuple, set[str]] = defaultdict(set)
    for g in gates:
        if g.name:
            named[_signature(g)].add(g.name)
    out: dict[str, list[Gate]] = defaultdict(list)
    for g in sorted(gates, key=lambda g: g.name is None):
        names = named.get(_signature(g), set())
        if g.name is None:
            c = g.centre(dbu)
            g.name = next(iter(names)) if len(names) == 1 else f"unnamed gate at {c.x:.3f}, {c.y:.3f} um"
        out[g.name].append(g)
    return dict(sorted(out.items()))


def _signature(g: Gate) -> tuple:
    return g.kind, g.nets["G"], frozenset(g.nets[t] for t in SD_TERMINALS)


def _domain(gates: list[Gate], labels: dict[int, set[str]], cell: Cell) -> dict[int, str]:
    """Net -> why it is in the iovdd domain: '' for a labelled seed, else the device whose channel
    joins it to a domain net.  The walk never enters a supply net: a channel to vss does not put vss in."""
    seeds = {DOMAIN} | {p.name for p in cell.pins.values() if p.domain == DOMAIN}
    why = {n: "" for n, names in labels.items() if names & seeds}
    supply = {n for n, names in labels.items() if names & set(SUPPLIES)}
    channels: dict[int, list[tuple[int, Gate]]] = defaultdict(list)
    for g in gates:
        s, d = (g.nets[t] for t in SD_TERMINALS)
        channels[s].append((d, g))
        channels[d].append((s, g))
    todo = list(why)
    while todo:
        net = todo.pop()
        for other, g in channels[net]:
            if other not in why and other not in supply:
                why[other] = f"joined to {_describe(net, why, labels)} through {g.name}"
                todo.append(other)
    return why


def _describe(net: int, why: dict[int, str], labels: dict[int, set[str]]) -> str:
    if labels.get(net):
        return ",".join(sorted(labels[net]))
    return f"${net} ({why[net]})" if why.get(net) else f"${net}"


def _violation(name: str, fingers: list[Gate], why, labels, tgo: db.Region,
               dbu: float) -> Violation | None:
    on = {}
    for term, keys in (("gate", ("G",)), ("source/drain", SD_TERMINALS)):
        nets = sorted({f.nets[k] for f in fingers for k in keys if f.nets[k] in why})
        if nets:
            on[term] = ", ".join(_describe(n, why, labels) for n in nets)
    region = db.Region()
    for f in fingers:
        region.insert(f.polygon)
    if not on or (region - tgo).is_empty():
        return None
    return Violation(name, fingers[0].kind, fingers[0].centre(dbu), on)
