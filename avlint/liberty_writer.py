"""Liberty text writer for the characteriser (avlint/charlib.py).

The characteriser hands over plain data (dicts and Table); this module only formats it,
in the kit's layout (libs.ref/sky130_fd_sc_hd/lib/*.lib): library header with units,
thresholds, operating conditions and voltage_map; lu_table_template / power_lut_template
groups derived from the tables actually used; then one cell group with pg_pin, pin,
timing and internal_power groups.  No wall-clock stamps: the same data gives the same text.

    text = library_text(lib)          # lib: see the keys read in library_text / _cell
    replace_file(path, text)          # refused (BadInput) when it lost a cell, pin or table
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

# the writer's way to a committed file: checked against the file it replaces, then renamed
from .libguard import refusals, replace_file  # noqa: F401

# table kinds -> (template group, variable_1, variable_2, name prefix)
KINDS = {
    "delay": ("lu_table_template", "input_net_transition", "total_output_net_capacitance", "del_1"),
    "constraint": ("lu_table_template", "related_pin_transition", "constrained_pin_transition", "vio"),
    "power_out": ("power_lut_template", "input_transition_time", "total_output_net_capacitance",
                  "power_outputs"),
    "power_in": ("power_lut_template", "input_transition_time", None, "power_inputs"),
}


@dataclass
class Table:
    kind: str                        # a key of KINDS
    index_1: Sequence[float]
    index_2: Sequence[float] | None  # None for a 1-D table
    values: Sequence                 # rows over index_1, columns over index_2 (or a flat list)

    def template(self) -> str:
        group, v1, v2, prefix = KINDS[self.kind]
        if self.index_2 is None:
            return f"{prefix}_{len(self.index_1)}"
        if self.kind == "constraint":
            return f"{prefix}_{len(self.index_1)}_{len(self.index_2)}_1"
        return f"{prefix}_{len(self.index_1)}_{len(self.index_2)}"


def num(v: float) -> str:
    """A number as the files hold it: 10 significant digits, no '-0'."""
    s = f"{float(v):.10g}"
    if s in ("-0", "-0.0"):
        s = "0"
    if "e" not in s and "." not in s:
        s += ".0"
    return s


def _q(s: str) -> str:
    return f'"{s}"'


def _list(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


def _table(name: str, t: Table, ind: str) -> list[str]:
    out = [f"{ind}{name} ({_q(t.template())}) {{", f"{ind}    index_1({_list(t.index_1)});"]
    if t.index_2 is not None:
        out.append(f"{ind}    index_2({_list(t.index_2)});")
        rows = [_list(r) for r in t.values]
        if len(rows) != len(t.index_1) or any(len(r) != len(t.index_2) for r in t.values):
            raise ValueError(f"table {name}: values do not match the indices")
        out.append(f"{ind}    values(" + (", \\\n" + ind + "        ").join(rows) + ");")
    else:
        if len(t.values) != len(t.index_1):
            raise ValueError(f"table {name}: values do not match index_1")
        out.append(f"{ind}    values({_list(t.values)});")
    out.append(f"{ind}}}")
    return out


def _templates(tables: list[Table]) -> list[str]:
    seen = {}
    for t in tables:
        seen.setdefault(t.template(), t)
    out = []
    for name in sorted(seen):
        t = seen[name]
        group, v1, v2, _ = KINDS[t.kind]
        out.append(f"    {group} ({_q(name)}) {{")
        out.append(f"        variable_1 : {_q(v1)};")
        if v2 is not None:
            out.append(f"        variable_2 : {_q(v2)};")
        # template indices are placeholders, as in the kit: every table states its own
        out.append(f"        index_1({_list(range(1, len(t.index_1) + 1))});")
        if v2 is not None:
            out.append(f"        index_2({_list(range(1, len(t.index_2) + 1))});")
        out.append("    }")
    return out


def _all_tables(cell: dict) -> list[Table]:
    out = []
    for p in cell["pins"]:
        for t in p.get("timing", []):
            out += list(t["tables"].values())
        for ip in p.get("internal_power", []):
            out += [v for k, v in ip.items() if k in ("rise_power", "fall_power")]
    return out


def _comment(lines: list[str], ind: str = "") -> list[str]:
    body = [l.replace("*/", "* /") for l in lines]
    return [f"{ind}/*"] + [f"{ind} * {l}".rstrip() for l in body] + [f"{ind} */"]


def library_text(lib: dict) -> str:
    """lib keys: name, comments (list of lines), corner, process, temperature, vdd,
    default_max_transition, thresholds {input, output, slew_lower, slew_upper, slew_derate},
    in_place_swap_mode (optional), input_voltage / output_voltage {group name: {vil, vih,
    vimin, vimax} / {vol, voh, vomin, vomax}}, cells [cell dicts].

    A cell dict: name, area, cell_leakage, leakage [(when, value)], pins [pin dicts], and
    optionally ff [{state, clocked_on, next_state, clear}] (one group per stage) and the tool
    model of avlint/libmodel.py: footprint, dont_use, level_shifter {type, input_range,
    output_range}, model_comments.  A pin dict: name, direction, comments, capacitance,
    rise_/fall_capacitance, clock, function, input_voltage, output_voltage,
    level_shifter_data_pin, internal_power [{related_pin, rise_power, fall_power}],
    max_capacitance, max_transition, timing [{related_pin, timing_sense, timing_type,
    tables {name: Table}}].  readers.liberty.LibertyFile.writer_data() reads a file back
    into this form."""
    th = lib["thresholds"]
    vdd = lib["vdd"]
    L = []
    L += _comment(lib.get("comments", []))
    L.append(f"library ({_q(lib['name'])}) {{")
    L += [
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0, "pf");',
        "    revision : 1.0;",
        "    default_cell_leakage_power : 0.0;",
        "    default_fanout_load : 1.0;",
        "    default_inout_pin_cap : 0.0;",
        "    default_input_pin_cap : 0.0;",
        "    default_output_pin_cap : 0.0;",
        f"    default_max_transition : {num(lib['default_max_transition'])};",
        f"    default_operating_conditions : {_q(lib['corner'])};",
        f"    operating_conditions ({_q(lib['corner'])}) {{",
        f"        voltage : {num(vdd)};",
        f"        process : {num(lib.get('process', 1.0))};",
        f"        temperature : {num(lib['temperature'])};",
        '        tree_type : "balanced_tree";',
        "    }",
        f"    nom_process : {num(lib.get('process', 1.0))};",
        f"    nom_temperature : {num(lib['temperature'])};",
        f"    nom_voltage : {num(vdd)};",
        f"    voltage_map(\"VPWR\", {num(vdd)});",
        f"    voltage_map(\"VPB\", {num(vdd)});",
        "    voltage_map(\"VGND\", 0.0);",
        "    voltage_map(\"VNB\", 0.0);",
        f"    input_threshold_pct_fall : {num(th['input'])};",
        f"    input_threshold_pct_rise : {num(th['input'])};",
        f"    output_threshold_pct_fall : {num(th['output'])};",
        f"    output_threshold_pct_rise : {num(th['output'])};",
        f"    slew_derate_from_library : {num(th['slew_derate'])};",
        f"    slew_lower_threshold_pct_fall : {num(th['slew_lower'])};",
        f"    slew_lower_threshold_pct_rise : {num(th['slew_lower'])};",
        f"    slew_upper_threshold_pct_fall : {num(th['slew_upper'])};",
        f"    slew_upper_threshold_pct_rise : {num(th['slew_upper'])};",
    ]
    if lib.get("in_place_swap_mode"):
        L.append(f"    in_place_swap_mode : {_q(lib['in_place_swap_mode'])};")
    for name, v in sorted(lib.get("input_voltage", {}).items()):
        L.append(f"    input_voltage ({_q(name)}) {{")
        L += [f"        {k} : {num(v[k])};" for k in ("vil", "vih", "vimin", "vimax")]
        L.append("    }")
    for name, v in sorted(lib.get("output_voltage", {}).items()):
        L.append(f"    output_voltage ({_q(name)}) {{")
        L += [f"        {k} : {num(v[k])};" for k in ("vol", "voh", "vomin", "vomax")]
        L.append("    }")
    tables = [t for c in lib["cells"] for t in _all_tables(c)]
    L += _templates(tables)
    for c in lib["cells"]:
        L += _cell(c)
    L.append("}")
    return "\n".join(L) + "\n"


PG = (("VGND", "primary_ground", "related_bias_pin", "VNB"),
      ("VNB", "pwell", "physical_connection", "device_layer"),
      ("VPB", "nwell", "physical_connection", "device_layer"),
      ("VPWR", "primary_power", "related_bias_pin", "VPB"))


def _cell(c: dict) -> list[str]:
    I = "    "
    L = []
    if c.get("comments"):
        L += _comment(c["comments"], I)
    L.append(f"{I}cell ({_q(c['name'])}) {{")
    if c.get("model_comments"):
        L += _comment(c["model_comments"], I + "    ")
    for when, v in c.get("leakage", []):
        L += [f"{I}    leakage_power () {{", f"{I}        value : {num(v)};",
              f"{I}        when : {_q(when)};", f"{I}    }}"]
    L.append(f"{I}    area : {num(c['area'])};")
    if c.get("footprint"):
        L.append(f"{I}    cell_footprint : {_q(c['footprint'])};")
    L.append(f"{I}    cell_leakage_power : {num(c['cell_leakage'])};")
    L += model_attributes(c, I + "    ")
    for ff in c.get("ff", []):
        L.append(f"{I}    ff ({_q(ff['state'])},{_q(ff['state'] + '_N')}) {{")
        if ff.get("clear"):
            L.append(f"{I}        clear : {_q(ff['clear'])};")
        L.append(f"{I}        clocked_on : {_q(ff['clocked_on'])};")
        L.append(f"{I}        next_state : {_q(ff['next_state'])};")
        L.append(f"{I}    }}")
    for name, typ, k, v in PG:
        L += [f"{I}    pg_pin ({_q(name)}) {{", f"{I}        pg_type : {_q(typ)};",
              f"{I}        {k} : {_q(v)};", f"{I}        voltage_name : {_q(name)};", f"{I}    }}"]
    for p in sorted(c["pins"], key=lambda p: p["name"]):
        L += _pin(p, I + "    ")
    L.append(f"{I}}}")
    return L


def model_attributes(c: dict, I: str) -> list[str]:
    """The cell's tool attributes (avlint/libmodel.py): dont_use and, for a reduced-swing
    input, the level-shifter attributes as the kit writes its lpflow_lsbuf cells."""
    L = []
    if c.get("dont_use"):
        L.append(f'{I}dont_use : "true";')
    ls = c.get("level_shifter")
    if ls:
        lo, hi = ls["input_range"]
        L.append(f"{I}input_voltage_range({num(lo)}, {num(hi)});")
        L.append(f'{I}is_level_shifter : "true";')
        L.append(f"{I}level_shifter_type : {_q(ls['type'])};")
        lo, hi = ls["output_range"]
        L.append(f"{I}output_voltage_range({num(lo)}, {num(hi)});")
    return L


def _pin(p: dict, I: str) -> list[str]:
    L = [f"{I}pin ({_q(p['name'])}) {{"]
    J = I + "    "
    if p.get("comments"):
        L += _comment(p["comments"], J)
    d = p["direction"]
    if d == "input":
        L.append(f"{J}capacitance : {num(p['capacitance'])};")
        L.append(f"{J}clock : {_q('true' if p.get('clock') else 'false')};")
    L.append(f"{J}direction : {_q(d)};")
    if d == "input":
        L.append(f"{J}fall_capacitance : {num(p['fall_capacitance'])};")
    if p.get("function"):
        L.append(f"{J}function : {_q(p['function'])};")
    if p.get("input_voltage"):
        L.append(f"{J}input_voltage : {_q(p['input_voltage'])};")
    if p.get("level_shifter_data_pin"):
        L.append(f'{J}level_shifter_data_pin : "true";')
    if p.get("output_voltage"):
        L.append(f"{J}output_voltage : {_q(p['output_voltage'])};")
    for ip in p.get("internal_power", []):
        L.append(f"{J}internal_power () {{")
        for k in ("fall_power", "rise_power"):
            if k in ip:
                L += _table(k, ip[k], J + "    ")
        if ip.get("related_pin"):
            L.append(f"{J}    related_pin : {_q(ip['related_pin'])};")
        L.append(f"{J}}}")
    if p.get("max_capacitance") is not None:
        L.append(f"{J}max_capacitance : {num(p['max_capacitance'])};")
    if p.get("max_transition") is not None:
        L.append(f"{J}max_transition : {num(p['max_transition'])};")
    if d == "output":
        L.append(f"{J}power_down_function : \"(!VPWR + VGND)\";")
    L.append(f"{J}related_ground_pin : \"VGND\";")
    L.append(f"{J}related_power_pin : \"VPWR\";")
    if d == "input":
        L.append(f"{J}rise_capacitance : {num(p['rise_capacitance'])};")
    for t in p.get("timing", []):
        L.append(f"{J}timing () {{")
        for k in sorted(t["tables"]):
            L += _table(k, t["tables"][k], J + "    ")
        L.append(f"{J}    related_pin : {_q(t['related_pin'])};")
        if t.get("timing_sense"):
            L.append(f"{J}    timing_sense : {_q(t['timing_sense'])};")
        L.append(f"{J}    timing_type : {_q(t['timing_type'])};")
        L.append(f"{J}}}")
    L.append(f"{I}}}")
    return L
