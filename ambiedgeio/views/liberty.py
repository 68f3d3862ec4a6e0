"""Liberty per corner, written from the post-layout characterisation.

Conventions (the kit's sg13g2_io libraries): ns, pF, pJ (internal power), pW (leakage), delay
at 50 % of each side's own supply, transitions 10-90 %.  Internal energy on the output's supply
excludes charging the load on a rising output (the tools add the switching energy themselves);
leakage is given per input state and supply, and cell_leakage_power is the worst state.

A sequential cell (kind 'sequential', characterise/detse.py) is a statetable (its state an
internal pin that the output's state_function names) with its CLK -> Q arcs per capturing edge,
the four checks on D from the performance-based method, minimum pulse widths, internal energy
per event and leakage per state (cell_leakage_power: their mean); its tables use
templates of their own over the spec's sequential grid, added to the library only when it holds
such a cell (a library of level shifters alone is written as before).
"""
from __future__ import annotations

from pathlib import Path

from ..manifest import GROUNDS, Cell, Pin
from ..characterise.levelshifter import Result
from ..spec import Corner, Spec
from .ports import supply_pins

TEMPLATE = "aeio_{n}x{m}"


def _row(vals) -> str:
    return ", ".join(f"{v:.5g}" for v in vals)


def _table(name: str, tmpl: str, grid: list[list[float]], ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "{_row(r)}"' for r in grid)
    return [f"{ind}{name} ({tmpl}) {{", f"{ind}  values ( \\", rows + " );", f"{ind}}}"]


def tables(res: Result, spec: Spec, out_domain: str = "iovdd") -> dict[str, list[list[float]]]:
    """Every Liberty table of one arc, index_1 = input slew, index_2 = load; rise/fall are the
    output's edges.  The output's own supply leaves out the load's charge on a rising output
    (tools add the switching energy themselves)."""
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
            for pg in ("iovdd", "vdd"):
                load = c * res.v_out ** 2 if pg == out_domain else 0.0
                rows[f"rise_power.{pg}"].append(p.energy["rise"][pg] - load)
                rows[f"fall_power.{pg}"].append(p.energy["fall"][pg])
        for k in out:
            out[k].append(rows[k])
    return out


def input_caps(results: list[Result]) -> dict[str, float]:
    """pF of an input over every arc from it: each edge's worst case over the grids at the
    input's own swing; 'capacitance' is the larger edge."""
    rise = max(p.input_charge["rise"] / r.v_in for r in results for p in r.points)
    fall = max(p.input_charge["fall"] / r.v_in for r in results for p in r.points)
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def leakage_pw(res: Result, powers: list[str]) -> dict:
    """Per input state ('when'), pW from each of `powers` (the supplies the cell draws from);
    'cell' is the worst state's total."""
    per = {st: {s: w * 1e12 for s, w in sup.items() if s in powers} for st, sup in res.leakage.items()}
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
          *voltage_groups(corner),
          f"  lu_table_template ({tmpl}) {{",
          "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }",
          f"  power_lut_template ({tmpl}) {{",
          "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
          f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");', "  }"]
    if any(cell.kind == "sequential" for cell, _, _ in cells):
        L += sequential_templates(spec)
    for cell, res, area in cells:
        if cell.kind not in CELL_WRITERS:
            raise ValueError(f"{cell.name}: no Liberty writer for kind '{cell.kind}' yet")
        L += CELL_WRITERS[cell.kind](cell, res, area, spec, corner, tmpl, rng)
    L.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def _pg_pins(cell: Cell) -> list[str]:
    """Every rail the cell's LEF and Verilog have, used or only passing over it: OpenSTA and
    OpenROAD link a netlist's power connections against these (a missing one: STA-0201)."""
    L = []
    for pg in supply_pins(cell):
        kind = "primary_ground" if pg in GROUNDS else "primary_power"
        L += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};", "    }"]
    return L


VOLTAGE_GROUPS = {"vdd": "core", "iovdd": "io"}     # a pin's domain -> its input/output_voltage group


def voltage_groups(corner: Corner) -> list[str]:
    """input_voltage and output_voltage groups of both levels, named as the pins refer to them."""
    out = []
    for dom, name in VOLTAGE_GROUPS.items():
        v = getattr(corner, dom)
        out += [f"  input_voltage ({name}) {{ vil : 0; vih : {v:g}; vimin : 0; vimax : {v:g}; }}",
                f"  output_voltage ({name}) {{ vol : 0; voh : {v:g}; vomin : 0; vomax : {v:g}; }}"]
    return out


def _levelshifter(cell: Cell, res: dict[str, Result], area: float, spec: Spec, corner: Corner, tmpl: str,
                  rng) -> list[str]:
    """A combinational cell between the domains (a level shifter; an isolation cell, which shifts
    too): pins, supplies and arcs from its manifest, tables from each arc's Result."""
    data = [p for p in cell.inputs if p.role == "data"]
    out = cell.outputs[0]
    L = [f"  cell ({cell.name}) {{", f"    area : {area:g};", "    dont_use : true;", "    dont_touch : true;"]
    if data[0].domain != out.domain:
        shift = "LH" if getattr(corner, data[0].domain) < getattr(corner, out.domain) else "HL"
        L += ["    is_level_shifter : true;", f"    level_shifter_type : {shift};",
              f'    input_voltage_range ({rng[data[0].domain][0]:g}, {rng[data[0].domain][1]:g});',
              f'    output_voltage_range ({rng[out.domain][0]:g}, {rng[out.domain][1]:g});']
    if cell.kind == "isolation":
        L.append("    is_isolation_cell : true;")
    L += _pg_pins(cell)
    leak = leakage_pw(res[cell.arcs[0].key], _powers(cell))     # every arc's deck reads every input state
    for st, sup in sorted(leak["states"].items()):
        for pg, v in sorted(sup.items()):
            L += ["    leakage_power () {", f'      when : "{st}";', f"      related_pg_pin : {pg};",
                  f"      value : {v:.5g};", "    }"]
    L.append(f"    cell_leakage_power : {leak['cell']:.5g};")
    for pin in cell.inputs:
        L += _shifter_input(cell, pin, [res[a.key] for a in cell.arcs if a.source == pin.name], spec, rng)
    for pin in cell.outputs:
        L += _shifter_output(cell, pin, res, spec, tmpl, rng)
    L.append("  }")
    return L


def _shifter_input(cell: Cell, pin: Pin, results: list[Result], spec: Spec, rng) -> list[str]:
    worst = input_caps(results)
    L = [f"    pin ({pin.name}) {{", "      direction : input;",
         f"      related_power_pin : {pin.domain};", f"      related_ground_pin : {pin.ground};",
         f"      input_voltage : {VOLTAGE_GROUPS[pin.domain]};", f"      input_signal_level : {pin.domain};"]
    if pin.role == "data" and pin.domain != cell.outputs[0].domain:
        L.append("      level_shifter_data_pin : true;")
    if cell.kind == "isolation":
        L.append(f"      isolation_cell_{'enable' if pin.role == 'enable' else 'data'}_pin : true;")
    L += [f"      input_voltage_range ({rng[pin.domain][0]:g}, {rng[pin.domain][1]:g});",
          f"      capacitance : {worst['capacitance']:.5g};",
          f"      rise_capacitance : {worst['rise_capacitance']:.5g};",
          f"      fall_capacitance : {worst['fall_capacitance']:.5g};",
          f"      max_transition : {spec.limits['max_transition_ns']:g};", "    }"]
    return L


def _powers(cell: Cell) -> list[str]:
    """The supplies a combinational cell draws from: both domains of a level shifter; an
    isolation cell's output domain only (it clamps with iovdd off and holds no iovdd device)."""
    out = cell.outputs[0]
    if cell.kind == "isolation":
        return [out.domain]
    return list(dict.fromkeys([p.domain for p in cell.inputs] + [out.domain]))


def power_down_function(cell: Cell, pin: Pin) -> str:
    """When the output is unknown: a supply it needs off, or its ground up.  A level shifter
    needs both domains; an isolation cell's output only its own (it clamps with iovdd off)."""
    arcs = [a for a in cell.arcs if a.sink == pin.name]
    powers = [pin.domain] if cell.kind == "isolation" else \
        list(dict.fromkeys([cell.pins[a.source].domain for a in arcs] + [pin.domain]))
    return f'{" + ".join(f"!{s}" for s in powers)} + {pin.ground}'


def _shifter_output(cell: Cell, pin: Pin, res: dict[str, Result], spec: Spec, tmpl: str, rng) -> list[str]:
    arcs = [a for a in cell.arcs if a.sink == pin.name]
    L = [f"    pin ({pin.name}) {{", "      direction : output;", f'      function : "{pin.function}";',
         f"      related_power_pin : {pin.domain};", f"      related_ground_pin : {pin.ground};",
         f"      output_voltage : {VOLTAGE_GROUPS[pin.domain]};",
         f'      power_down_function : "{power_down_function(cell, pin)}";',
         f"      output_voltage_range ({rng[pin.domain][0]:g}, {rng[pin.domain][1]:g});",
         f"      max_capacitance : {spec.limits['max_capacitance_pf']:g};",
         f"      max_transition : {spec.limits['max_transition_ns']:g};"]
    for arc in arcs:
        t = tables(res[arc.key], spec, pin.domain)
        L += ["      timing () {", f'        related_pin : "{arc.source}";',
              f"        timing_sense : {arc.sense};", f"        timing_type : {arc.type};"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table(k, tmpl, t[k], "        ")
        L.append("      }")
        for pg in (d for d in dict.fromkeys((pin.domain, cell.pins[arc.source].domain)) if d in _powers(cell)):
            L += ["      internal_power () {", f'        related_pin : "{arc.source}";',
                  f"        related_pg_pin : {pg};"]
            L += _table("rise_power", tmpl, t[f"rise_power.{pg}"], "        ")
            L += _table("fall_power", tmpl, t[f"fall_power.{pg}"], "        ")
            L.append("      }")
    L.append("    }")
    return L


# --- sequential cells (characterise/detse.py results: the performance-based method) -----------------
EDGE_OF = {"rising_edge": "rising", "falling_edge": "falling"}     # timing_type -> setup_<x>/hold_<x>
OTHER = {"rise": "fall", "fall": "rise"}
SEQ_RESULTS = ("liberty", "power", "leakage_pw", "min_pulse_width", "pin_capacitance_pf")   # what the group needs


def _seq_grid(spec: Spec) -> dict:
    return spec.data["sequential"]["liberty_grid"]


def _seq_templates(spec: Spec) -> dict[str, str]:
    g = _seq_grid(spec)
    nd, nc, nl = len(g["d_slews_ns"]), len(g["clk_slews_ns"]), len(g["loads_pf"])
    return {"delay": f"aeio_seq_delay_{nc}x{nl}", "check": f"aeio_seq_check_{nd}x{nc}",
            "power": f"aeio_seq_power_{nc}x{nl}", "clk_power": f"aeio_seq_clk_power_{nc}",
            "d_power": f"aeio_seq_d_power_{nd}"}


def sequential_templates(spec: Spec) -> list[str]:
    """Tables of a sequential cell: CLK -> Q over CLK slew x load, checks over D slew x CLK slew,
    input power over the pin's own slew (the grid of spec sequential.liberty_grid)."""
    g, t = _seq_grid(spec), _seq_templates(spec)
    d, c, l = _row(g["d_slews_ns"]), _row(g["clk_slews_ns"]), _row(g["loads_pf"])
    return [f"  lu_table_template ({t['delay']}) {{",
            "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{c}");', f'    index_2 ("{l}");', "  }",
            f"  lu_table_template ({t['check']}) {{",
            "    variable_1 : constrained_pin_transition;", "    variable_2 : related_pin_transition;",
            f'    index_1 ("{d}");', f'    index_2 ("{c}");', "  }",
            f"  power_lut_template ({t['power']}) {{",
            "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{c}");', f'    index_2 ("{l}");', "  }",
            f"  power_lut_template ({t['clk_power']}) {{",
            "    variable_1 : input_transition_time;", f'    index_1 ("{c}");', "  }",
            f"  power_lut_template ({t['d_power']}) {{",
            "    variable_1 : input_transition_time;", f'    index_1 ("{d}");', "  }"]


def _table1(name: str, tmpl: str, vals: list[float], ind: str) -> list[str]:
    return [f"{ind}{name} ({tmpl}) {{", f'{ind}  values ("{_row(vals)}");', f"{ind}}}"]


def _grid_table(res: dict, spec: Spec, rows: str, cols: str, over: str, value) -> list[list[float]]:
    """A table over two grid axes (rows x cols, spec order) of value(arcs), reduced over the third
    axis `over` by the max: every Liberty entry is the worst the grid measured there."""
    g = _seq_grid(spec)
    axes = {"d_slew": g["d_slews_ns"], "clk_slew": g["clk_slews_ns"], "load": g["loads_pf"]}
    out = []
    for r in axes[rows]:
        row = []
        for c in axes[cols]:
            pts = [e for e in res["liberty"] if e[rows] == r and e[cols] == c]
            if len(pts) != len(axes[over]):
                raise ValueError(f"{res['cell']} ({res['corner']}): the grid lacks {rows} {r} x {cols} {c}")
            row.append(max(value(e["arcs"]) for e in pts))
        out.append(row)
    return out


def sequential_tables(res: dict, spec: Spec) -> dict:
    """Every table of a sequential cell's group from its results, keyed as the Liberty names them:
    ('rising_edge', 'cell_rise'), ('setup_rising', 'rise_constraint'), ... .

    CLK -> Q (index_1 CLK slew, index_2 load): the clock-to-Q at each characteristic's setup point
    (the method: setup + clock-to-Q is the minimum D-to-Q), the max over the grid's D slews (the
    D slew moves where the setup lies, barely the clock-to-Q there: the max keeps it safe).
    Checks (index_1 D slew, index_2 CLK slew): performance-based setup and strict hold, the max
    over the loads (a load moves the clock-to-Q the setup is traded against: pessimistic).
    A constraint's rise/fall is the direction of D's edge it constrains: setup rise_constraint is
    D rising before the edge (the characteristic that captures high), hold rise_constraint D
    rising after it, i.e. the hold of the characteristic that captured low (its data changing
    back up)."""
    edges = list(res["liberty"][0]["arcs"])
    out = {}
    for e in edges:
        for pol in ("rise", "fall"):
            out[(e, f"cell_{pol}")] = _grid_table(res, spec, "clk_slew", "load", "d_slew",
                                                  lambda a, e=e, p=pol: a[e][p]["t_cq"])
            out[(e, f"{pol}_transition")] = _grid_table(res, spec, "clk_slew", "load", "d_slew",
                                                        lambda a, e=e, p=pol: a[e][p]["t_q_slew"])
            out[(f"setup_{EDGE_OF[e]}", f"{pol}_constraint")] = _grid_table(
                res, spec, "d_slew", "clk_slew", "load", lambda a, e=e, p=pol: a[e][p]["setup"])
            out[(f"hold_{EDGE_OF[e]}", f"{pol}_constraint")] = _grid_table(
                res, spec, "d_slew", "clk_slew", "load", lambda a, e=e, p=OTHER[pol]: a[e][p]["hold"])
    return out


def _seq_pins(cell: Cell) -> dict[str, Pin]:
    return {p.role: p for p in cell.pins.values()}


def statetable(cell: Cell) -> list[str]:
    """Q takes D at each capturing edge of CLK, holds otherwise (a statetable, not an ff group:
    yosys dfflibmap reads an ff clocked_on CLK as a plain rising-edge flop)."""
    pins = _seq_pins(cell)
    ck, d = pins["clock"].name, pins["data"].name
    (state,) = cell.state
    cap = ["R", "F"] if cell.edges == "dual" else ["R"]
    rows = [f"{e} L : - : L" for e in cap] + [f"{e} H : - : H" for e in cap]
    rows += [f"{lv} - : - : N" for lv in (["L", "H"] if cell.edges == "dual" else ["L", "H", "F"])]
    body = ", \\\n".join(f"               {r}" for r in rows).lstrip()
    return [f'    statetable ("{ck} {d}", "{state}") {{', f'      table : "{body}";', "    }"]


def _state_pin(state: str) -> list[str]:
    """The statetable's state as an internal pin.  A pin's `function` names the cell's pins (or
    the variables of an ff or latch group), not a statetable's node: yosys stops on it ("Can't
    resolve wire name IQ").  The Liberty Reference Manual (pin group: internal_node and
    state_function attributes; statetable group) ties a statetable's node to a pin by
    `internal_node`, and an output's `state_function` is written over the inputs and such pins,
    as the kit's own statetable cell sg13g2_lgcp_1 does (internal pin int_GATE, GCLK's
    state_function).  Ours: pin IQ, direction internal, and Q's state_function "IQ" (the
    manifest's function)."""
    return [f"    pin ({state}) {{", "      direction : internal;", f'      internal_node : "{state}";', "    }"]


def _when(**levels: int) -> str:
    return " & ".join(n if v else f"!{n}" for n, v in levels.items())


def _seq_leakage(cell: Cell, res: dict) -> list[str]:
    pins = _seq_pins(cell)
    ck, d, q = pins["clock"].name, pins["data"].name, pins["output"].name
    L = []
    for st in res["leakage_pw"]["states"]:            # the stored state IQ is what Q shows
        L += ["    leakage_power () {", f'      when : "{_when(**{ck: st["CLK"], d: st["D"], q: st["IQ"]})}";',
              f"      related_pg_pin : {pins['output'].domain};", f"      value : {st['pw']:.5g};", "    }"]
    return L + [f"    cell_leakage_power : {res['leakage_pw']['mean']:.5g};"]


def seq_limits(spec: Spec) -> dict[str, float]:
    """A sequential cell's max_transition (every pin's) and Q's max_capacitance: as far as its
    tables reach, the largest slew and load of its grid."""
    g = _seq_grid(spec)
    return {"max_transition": max(g["d_slews_ns"] + g["clk_slews_ns"]), "max_capacitance": max(g["loads_pf"])}


def _pin_head(pin: Pin, direction: str) -> list[str]:
    return [f"    pin ({pin.name}) {{", f"      direction : {direction};",
            f"      related_power_pin : {pin.domain};", f"      related_ground_pin : {pin.ground};"]


def _caps(res: dict, role: str) -> list[str]:
    c = res["pin_capacitance_pf"][role]
    return [f"      capacitance : {max(c['rise'], c['fall']):.5g};",
            f"      rise_capacitance : {c['rise']:.5g};", f"      fall_capacitance : {c['fall']:.5g};"]


def _input_power(res: dict, key: str, when: dict[str, str], tmpl: str, pg: str) -> list[str]:
    """internal_power of an input pin's own edges (drawn from pg), one group per state of `when`
    (state key -> the Liberty condition), rise_power / fall_power over the pin's slew."""
    rows = res["power"][key]
    L = []
    for st, cond in when.items():
        L += ["      internal_power () {", f'        when : "{cond}";', f"        related_pg_pin : {pg};"]
        for e in ("rise", "fall"):
            L += _table1(f"{e}_power", tmpl, [r[e][st] for r in rows], "        ")
        L.append("      }")
    return L


def _arc_power(res: dict, spec: Spec, ck: str, tmpl: str, pg: str) -> list[str]:
    """Q's internal_power related to CLK: the energy of a clock edge that switches Q, by Q's
    direction, over CLK slew x load; the mean of the two clock edges (each captures every other
    bit: the mean is the expected energy of a Q transition)."""
    rows = res["power"]["q"]
    g = _seq_grid(spec)

    def tab(pol: str) -> list[list[float]]:
        at = {(r["clk_slew"], r["load"]): r["arcs"] for r in rows}
        return [[sum(a[pol] for a in at[(c, l)].values()) / len(at[(c, l)]) for l in g["loads_pf"]]
                for c in g["clk_slews_ns"]]
    L = ["      internal_power () {", f'        related_pin : "{ck}";', f"        related_pg_pin : {pg};"]
    L += _table("rise_power", tmpl, tab("rise"), "        ") + _table("fall_power", tmpl, tab("fall"), "        ")
    return L + ["      }"]


def _sequential(cell: Cell, res: dict, area: float, spec: Spec, corner: Corner, tmpl: str, rng) -> list[str]:
    """A flip-flop: a statetable, CLK -> Q arcs per capturing edge, the four checks on D, minimum
    pulse widths, pin capacitances, internal power and leakage per state, from its results."""
    missing = [k for k in SEQ_RESULTS if not res.get(k)] + \
        (["t_q_slew"] if res.get("liberty") and "t_q_slew" not in next(iter(res["liberty"][0]["arcs"].values()))["rise"]
         else [])
    if missing:
        raise ValueError(f"{cell.name} ({res.get('corner')}): results without {', '.join(missing)}: "
                         f"characterise it again (make char CELL={cell.name})")
    pins = _seq_pins(cell)
    ck, d, q = pins["clock"], pins["data"], pins["output"]
    t, tab = _seq_templates(spec), sequential_tables(res, spec)
    lim = seq_limits(spec)
    (state,) = cell.state
    L = [f"  cell ({cell.name}) {{", f"    area : {area:g};", "    dont_use : true;", "    dont_touch : true;"]
    L += _pg_pins(cell) + _seq_leakage(cell, res) + statetable(cell) + _state_pin(state)
    # Q
    L += _pin_head(q, "output") + [f'      state_function : "{q.function}";',
                                   f"      max_capacitance : {lim['max_capacitance']:g};",
                                   f"      max_transition : {lim['max_transition']:g};"]
    for arc in (a for a in cell.arcs if a.sink == q.name):
        L += ["      timing () {", f'        related_pin : "{arc.source}";', f"        timing_type : {arc.type};"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table(k, t["delay"], tab[(arc.type, k)], "        ")
        L.append("      }")
    L += _arc_power(res, spec, ck.name, t["power"], q.domain) + ["    }"]
    # D
    L += _pin_head(d, "input") + ["      nextstate_type : data;"] + _caps(res, "data") + \
        [f"      max_transition : {lim['max_transition']:g};"]
    for arc in (a for a in cell.arcs if a.source == d.name):
        L += ["      timing () {", f'        related_pin : "{arc.sink}";', f"        timing_type : {arc.type};"]
        for k in ("rise_constraint", "fall_constraint"):
            L += _table(k, t["check"], tab[(arc.type, k)], "        ")
        L.append("      }")
    L += _input_power(res, "d", {"CLK=0": f"!{ck.name}", "CLK=1": ck.name}, t["d_power"], d.domain) + ["    }"]
    # CLK
    L += _pin_head(ck, "input") + ["      clock : true;"] + _caps(res, "clock") + \
        [f"      max_transition : {lim['max_transition']:g};"]
    mpw = res["min_pulse_width"]
    L += ["      min_pulse_width () {", f"        constraint_high : {mpw['high']:.5g};",
          f"        constraint_low : {mpw['low']:.5g};", "      }"]
    L += _input_power(res, "clk", {"D=0": f"!{d.name} & !{q.name}", "D=1": f"{d.name} & {q.name}"},
                      t["clk_power"], ck.domain) + ["    }", "  }"]
    return L


CELL_WRITERS = {"levelshifter": _levelshifter, "isolation": _levelshifter, "sequential": _sequential}   # kind -> the cell group's writer
