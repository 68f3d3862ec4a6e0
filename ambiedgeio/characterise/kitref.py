"""Kit cells as references, measured with our benches and loads: from the kit's SPICE netlists, and
extracted from the kit's GDS (the stdcell or the I/O library) by the same Magic flow as our cells,
so that layout is compared with layout.  A kit cell is read, never copied into our library: its
tree is written to build/ only as Magic's input.

CELL is the up-shifter's reference, sg13g2_LevelUp; any other kit cell is named explicitly
(e.g. sg13g2_dfrbp_1, the single-edge reference of the dual-edge flops)."""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path

import klayout.db as db

from ..devices.schematic import SchematicError, read_cdl
from ..kit import Kit
from ..signoff import pex

CELL = "sg13g2_LevelUp"


class KitRefError(ValueError):
    """The kit cell cannot be found, or its extraction does not match its schematic."""


def _libraries(kit: Kit) -> dict[str, tuple[Path, Path]]:
    """library -> (GDS, SPICE netlist); the small stdcell GDS is searched first."""
    return {"stdcell": (kit.stdcell_gds, kit.stdcell_spice), "io": (kit.io_gds, kit.io_spice)}


def _read(path: Path, cell: str) -> db.Layout | None:
    ly = db.Layout()
    ly.read(str(path))
    return ly if ly.cell(cell) is not None else None


def gds(kit: Kit, out_dir: Path, cell: str = CELL, library: str | None = None) -> Path:
    """Write `cell` and its subcells from the kit GDS holding it to out_dir/<cell>.gds.
    library: 'stdcell' or 'io' to name the kit GDS, None to search both."""
    libs = _libraries(kit)
    if library is not None and library not in libs:
        raise KitRefError(f"unknown kit library '{library}': one of {', '.join(libs)}")
    names = [library] if library else list(libs)
    for name in names:
        src = _read(libs[name][0], cell)
        if src is not None:
            break
    else:
        raise KitRefError(f"no cell {cell} in the kit GDS ({', '.join(str(libs[n][0]) for n in names)})")
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(cell).copy_tree(src.cell(cell))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    ly.write(str(path))
    return path


def extract(kit: Kit, out_dir: Path, cell: str = CELL, library: str | None = None) -> pex.Extracted:
    out_dir = Path(out_dir)
    return pex.extract(kit, gds(kit, out_dir, cell, library), cell, out_dir / "pex")


def schematic(kit: Kit, cell: str = CELL) -> Path:
    """The kit SPICE netlist holding `cell`'s .subckt (stdcell or I/O library)."""
    for _, spice in _libraries(kit).values():
        if _defines(spice, cell):
            return spice
    raise KitRefError(f"no .subckt {cell} in the kit SPICE netlists "
                      f"({kit.stdcell_spice.name}, {kit.io_spice.name})")


def _defines(spice: Path, cell: str) -> bool:
    with open(spice) as f:
        return any(ln.split()[:2] in ([".subckt", cell], [".SUBCKT", cell]) for ln in f)


def device_set(netlist: Path, cell: str) -> Counter:
    """Transistors of `cell` as a multiset of (model, W per finger nm, L nm), one entry per finger:
    Magic extracts every finger as its own device."""
    try:
        sch = read_cdl(netlist, cell)
    except SchematicError as e:
        raise KitRefError(str(e)) from e
    return Counter((m.model, m.wf, m.l) for m in sch.devices for _ in range(m.nf))


def differences(kit: Kit, netlist: Path, cell: str, reference: Path | None = None) -> list[str]:
    """How an extracted (or any) netlist of a kit cell differs from the kit's schematic netlist:
    port names, transistor count, and the (model, W, L) multiset.  Empty when they agree."""
    reference = reference or schematic(kit, cell)
    ref, got = read_cdl(reference, cell), read_cdl(netlist, cell)
    out = []
    if set(got.ports) != set(ref.ports):
        out.append(f"ports {sorted(got.ports)} != schematic {sorted(ref.ports)}")
    n_ref, n_got = sum(m.nf for m in ref.devices), sum(m.nf for m in got.devices)
    if n_got != n_ref:
        out.append(f"{n_got} transistors (fingers) != schematic {n_ref}")
    d_ref, d_got = device_set(reference, cell), device_set(netlist, cell)
    if d_got != d_ref:
        extra, missing = d_got - d_ref, d_ref - d_got
        out.append(f"(model, W nm, L nm) differ: extra {dict(extra)}, missing {dict(missing)}")
    return out


# --- a kit I/O cell's SPICE netlist on our bench ------------------------------------------------
PROTECTION = "sg13g2_SecondaryProtection"


def spice_dut(kit: Kit, cell: str, variant: str, pre_layout: int):
    """`cell` from the kit's SPICE netlist as a DUT (ngspice.Dut), with what it calls.
    variant 'sch': whole; 'sch_core': its pad protection instances shorted pad to core side
    (the cell's core alone).  The protection's dantenna diodes run on a copy of the kit's diode
    models without the area diode's transit time (see `_bench_diodes`)."""
    from .ngspice import Dut, dut_from_file
    if variant not in ("sch", "sch_core"):
        raise KitRefError(f"unknown netlist variant '{variant}' (sch, sch_core)")
    path = schematic(kit, cell)
    dut = dut_from_file(path, cell, pre_layout)
    lines = dut.text.splitlines()
    if variant == "sch_core":
        lines = _short_protection(lines, path)
    text = "\n".join(lines) + "\n"
    if "dantenna" in text:
        text = re.sub(r"\bdantenna\b", "aeio_bench_dantenna", text) + _bench_diodes(kit)
    return Dut(dut.subckt, dut.ports, text, f"{path} ({variant})")


def _short_protection(lines: list[str], path: Path) -> list[str]:
    """Each instance of the kit's pad protection replaced by a short from its pad to its core node."""
    from .ngspice import _subckt_body
    header = _subckt_body(path.read_text(), PROTECTION)
    if header is None:
        raise KitRefError(f"{path}: no .subckt {PROTECTION}")
    ports = header[0].split()[2:]
    out, shorted = [], 0
    for ln in lines:
        toks = ln.split()
        if toks and toks[0][0] in "Xx" and PROTECTION in toks:
            nodes = dict(zip(ports, toks[1:1 + len(ports)]))
            out.append(f"R{toks[0][1:]}_short {nodes['pad']} {nodes['core']} 1m")
            shorted += 1
        else:
            out.append(ln)
    if not shorted:
        raise KitRefError(f"no {PROTECTION} instance to short")
    return out


def _bench_diodes(kit: Kit) -> str:
    """The kit's dantenna (diodes.lib) with its three models copied under our names, their transit
    time dropped (tt = 0.7 us on the area and perimeter diodes): ngspice applies tt to the
    soft-breakdown current too, and under a reverse-biased 3.3 V edge the diffusion charge of that
    current stalls the transient (ngspice: 'Timestep too small').  Reverse-biased, the diode
    stores no minority charge: its junction capacitance and leakage, which the bench measures,
    are unchanged."""
    lib = (kit.model_lib("lv").parent / "diodes.lib").read_text()
    body = _subckt_text(lib, "dantenna")
    out = []
    for model in re.findall(r"\bD\d+\s+\S+\s+\S+\s+(\w+)", body):
        m = re.search(rf"^\.MODEL\s+{model}\s+D\s*\((.*?)\)", lib, re.M | re.I)
        if m is None:
            raise KitRefError(f"diodes.lib: no model {model}")
        params = re.sub(r"\btt\s*=\s*\S+", "", m.group(1), flags=re.I)
        out.append(f".model aeio_bench_{model} D ({params})")
    body = re.sub(r"\b(darea|dperim|dcorner)\b", r"aeio_bench_\1", body)
    return "\n".join(out) + "\n" + body.replace(".subckt dantenna", ".subckt aeio_bench_dantenna") \
        .replace(".ends dantenna", ".ends aeio_bench_dantenna") + "\n"


def _subckt_text(lib: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", lib, re.M | re.S | re.I)
    if m is None:
        raise KitRefError(f"diodes.lib: no .subckt {name}")
    return "\n".join(ln for ln in m.group(0).splitlines() if not ln.startswith("*"))
