"""Liberty per corner, written from the post-layout characterisation.

Conventions (the kit's sg13g2_io libraries): ns, pF, pJ (internal power), pW (leakage), delay
at 50 % of each side's own supply, transitions 10-90 %.  Internal energy on the output's supply
excludes charging the load on a rising output (the tools add the switching energy themselves);
leakage is given per input state and supply, and cell_leakage_power is the worst state.
"""
from __future__ import annotations

from pathlib import Path

from ..cells import GROUNDS, Cell, Pin
from ..characterise.levelshifter import Result
from ..spec import Corner, Spec

TEMPLATE = "aeio_{n}x{m}"


def _row(vals) -> str:
    return ", ".join(f"{v:.5g}" for v in vals)


def _table(name: str, tmpl: str, grid: list[list[float]], ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "{_row(r)}"' for r in grid)
    return [f"{ind}{name} ({tmpl}) {{", f"{ind}  values ( \\", rows + " );", f"{ind}}}"]


def tables(res: Result, spec: Spec) -> dict[str, list[list[float]]]:
    """Every Liberty table of a level shifter, index_1 = input slew, index_2 = load."""
    out = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power.iovdd", "fall_power.iovdd", "rise_power.vdd", "fall_power.vdd")}
    for s in spec.input_slews:
        rows = {k: [] for k in out}
        for c in spec.loads:
            p = res.point(s, c)
            rows["cell_rise"].append(p.cell_rise)
            rows["cell_fall"].append(p.cell_fall)
            rows["rise_transition"].append(p.rise_transition)
            rows["fall_transition"].append(p.fall_transition)
            rows["rise_power.iovdd"].append(p.energy["rise"]["iovdd"] - c * res.iovdd ** 2)
            rows["fall_power.iovdd"].append(p.energy["fall"]["iovdd"])
            rows["rise_power.vdd"].append(p.energy["rise"]["vdd"])
            rows["fall_power.vdd"].append(p.energy["fall"]["vdd"])
        for k in out:
            out[k].append(rows[k])
    return out


def input_caps(res: Result) -> dict[str, float]:
    """pF: each edge's worst case over the grid; 'capacitance' is the larger edge."""
    rise = max(p.input_charge["rise"] for p in res.points) / res.vdd
    fall = max(p.input_charge["fall"] for p in res.points) / res.vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def leakage_pw(res: Result) -> dict:
    per = {st: {s: w * 1e12 for s, w in sup.items()} for st, sup in res.leakage.items()}
    return {"states": per, "cell": max(sum(s.values()) for s in per.values())}


def supply_ranges(spec: Spec) -> dict[str, tuple[float, float]]:
    vdd = [c.vdd for c in spec.corners.values()]
    vio = [c.iovdd for c in spec.corners.values()]
    return {"vdd": (min(vdd), max(vdd)), "iovdd": (min(vio), max(vio))}


def write(path: Path, spec: Spec, corner: Corner, cells: list[tuple[Cell, dict, float]]) -> Path:
    """cells: (cell, its results at this corner by arc, its area in um2)."""
    th = spec.thresholds
    n, m = len(spec.input_slews), len(spec.loads)
    tmpl = TEMPLATE.format(n=n, m=m)
    idx1, idx2 = _row(spec.input_slews), _row(spec.loads)
    rng = supply_ranges(spec)
    L = [f"library ({corner.liberty}) {{",
         '  comment : "ambiedgeio: I/O-ring cells for IHP SG13G2, post-layout (Magic) characterisation";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         f"  voltage_map (vdd, {corner.vdd:g});", f"  voltage_map (iovdd, {corner.iovdd:g});",
         "  voltage_map (vss, 0);", "  voltage_map (iovss, 0);",
         "  nom_process : 1;", f"  nom_temperature : {corner.temperature:g};", f"  nom_voltage : {corner.vdd:g};",
         f"  operating_conditions ({corner.liberty}) {{",
         f"    process : 1;", f"    temperature : {corner.temperature:g};", f"    voltage : {corner.vdd:g};", "  }",
         f"  default_operating_conditions : {corner.liberty};",
         f"  default_max_transition : {spec.limits['max_transition_ns']:g};",
         f"  default_max_capacitance : {spec.limits['max_capacitance_pf']:g};",
         "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
         "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;", "  default_fanout_load : 1;"]
    for e in ("rise", "fall"):
        L += [f"  input_threshold_pct_{e} : {th['delay_pct']:g};",
              f"  output_threshold_pct_{e} : {th['delay_pct']:g};",
              f"  slew_lower_threshold_pct_{e} : {th['slew_lower_pct']:g};",
              f"  slew_upper_threshold_pct_{e} : {th['slew_upper_pct']:g};"]
    L += ["  slew_derate_from_library : 1;",
          f"  input_voltage (core) {{ vil : 0; vih : {corner.vdd:g}; vimin : 0; vimax : {corner.vdd:g}; }}",
          f"  output_voltage (io) {{ vol : 0; voh : {corner.iovdd:g}; vomin : 0; vomax : {corner.iovdd:g}; }}",
          f"  lu_table_template ({tmpl}) {{",
          "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }",
          f"  power_lut_template ({tmpl}) {{",
          "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }"]
    for cell, res, area in cells:
        if cell.kind not in CELL_WRITERS:
            raise ValueError(f"{cell.name}: no Liberty writer for kind '{cell.kind}' yet")
        L += CELL_WRITERS[cell.kind](cell, res, area, spec, corner, tmpl, rng)
    L.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def _pg_pins(cell: Cell) -> list[str]:
    L = []
    for pg in cell.supplies:
        kind = "primary_ground" if pg in GROUNDS else "primary_power"
        L += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};", "    }"]
    return L


def _levelshifter(cell: Cell, res: dict[str, Result], area: float, spec: Spec, corner: Corner, tmpl: str,
                  rng) -> list[str]:
    """A level shifter: pins, supplies and arcs from its manifest, tables from each arc's Result."""
    data = [p for p in cell.inputs if p.role == "data"]
    shift = "LH" if getattr(corner, data[0].domain) < getattr(corner, cell.outputs[0].domain) else "HL"
    L = [f"  cell ({cell.name}) {{", f"    area : {area:g};",
         "    is_level_shifter : true;", f"    level_shifter_type : {shift};",
         f'    input_voltage_range ({rng[data[0].domain][0]:g}, {rng[data[0].domain][1]:g});',
         f'    output_voltage_range ({rng[cell.outputs[0].domain][0]:g}, {rng[cell.outputs[0].domain][1]:g});']
    L += _pg_pins(cell)
    leaks = []
    for arc in cell.arcs:
        leak = leakage_pw(res[arc.key])
        leaks.append(leak["cell"])
        for st, sup in sorted(leak["states"].items()):
            when = arc.source if st == "1" else f"!{arc.source}"
            for pg, v in sorted(sup.items()):
                L += ["    leakage_power () {", f'      when : "{when}";', f"      related_pg_pin : {pg};",
                      f"      value : {v:.5g};", "    }"]
    L.append(f"    cell_leakage_power : {max(leaks):.5g};")
    for pin in cell.inputs:
        L += _shifter_input(pin, [res[a.key] for a in cell.arcs if a.source == pin.name], spec, rng)
    for pin in cell.outputs:
        L += _shifter_output(cell, pin, res, spec, tmpl, rng)
    L.append("  }")
    return L


def _shifter_input(pin: Pin, results: list[Result], spec: Spec, rng) -> list[str]:
    caps = [input_caps(r) for r in results]
    worst = {k: max(c[k] for c in caps) for k in caps[0]}
    L = [f"    pin ({pin.name}) {{", "      direction : input;",
         f"      related_power_pin : {pin.domain};", f"      related_ground_pin : {pin.ground};"]
    if pin.role == "data":
        L += ["      level_shifter_data_pin : true;", f"      input_signal_level : {pin.domain};"]
    L += [f"      input_voltage_range ({rng[pin.domain][0]:g}, {rng[pin.domain][1]:g});",
          f"      capacitance : {worst['capacitance']:.5g};",
          f"      rise_capacitance : {worst['rise_capacitance']:.5g};",
          f"      fall_capacitance : {worst['fall_capacitance']:.5g};",
          f"      max_transition : {spec.limits['max_transition_ns']:g};", "    }"]
    return L


def _shifter_output(cell: Cell, pin: Pin, res: dict[str, Result], spec: Spec, tmpl: str, rng) -> list[str]:
    arcs = [a for a in cell.arcs if a.sink == pin.name]
    powers = list(dict.fromkeys([cell.pins[a.source].domain for a in arcs] + [pin.domain]))
    L = [f"    pin ({pin.name}) {{", "      direction : output;", f'      function : "{pin.function}";',
         f"      related_power_pin : {pin.domain};", f"      related_ground_pin : {pin.ground};",
         f'      power_down_function : "{" + ".join(f"!{s}" for s in powers)} + {pin.ground}";',
         f"      output_voltage_range ({rng[pin.domain][0]:g}, {rng[pin.domain][1]:g});",
         f"      max_capacitance : {spec.limits['max_capacitance_pf']:g};",
         f"      max_transition : {spec.limits['max_transition_ns']:g};"]
    for arc in arcs:
        t = tables(res[arc.key], spec)
        L += ["      timing () {", f'        related_pin : "{arc.source}";',
              f"        timing_sense : {arc.sense};", f"        timing_type : {arc.type};"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table(k, tmpl, t[k], "        ")
        L.append("      }")
        for pg in (pin.domain, cell.pins[arc.source].domain):
            L += ["      internal_power () {", f'        related_pin : "{arc.source}";',
                  f"        related_pg_pin : {pg};"]
            L += _table("rise_power", tmpl, t[f"rise_power.{pg}"], "        ")
            L += _table("fall_power", tmpl, t[f"fall_power.{pg}"], "        ")
            L.append("      }")
    L.append("    }")
    return L


CELL_WRITERS = {"levelshifter": _levelshifter}     # kind -> the cell group's writer
