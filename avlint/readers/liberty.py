"""Liberty reader through the PyPI package liberty-parser (`liberty.parser.parse_liberty`).

A kit .lib is 13 MB with 428 cells; parsing all of it costs about 4 s.  The file is split
once into its header (up to the first `cell (`) and one text slice per cell, and each slice
is parsed by liberty-parser only when a check asks for that cell.  The header's
lu_table_template groups are parsed too: they say which index is slew and which is load.

    lib = read_liberty(path)           # LibertyFile, cached per (path, mtime)
    c = lib.cell("sky130_fd_sc_hd__inv_1")
    c.pins, c.pg_pins, c.arcs[0].rise.at(slew=0.1, load=0.005)
    c = lib.cell(name, full=True)      # also transitions, internal_power, leakage_power
    c.power[0].rise.at(slew=0.05, load=0.0092), c.leakage, lib.attr("nom_voltage")
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..model import BadInput

_LEAD = re.compile(r"(?:\s+|/\*.*?\*/|//[^\n]*)*", re.S)    # blanks and comments
_CELL = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{', re.M)

# Liberty timing_type values that describe a delay arc (the rest are timing checks)
DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_disable",
    "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable_rise", "three_state_disable_fall",
}


def _s(v) -> str:
    """liberty-parser values print with quotes ("A"), EscapedString or plain: normalise."""
    if v is None:
        return ""
    s = str(v).strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


@dataclass
class Table:
    slew: np.ndarray | None     # input transition index (ns)
    load: np.ndarray | None     # output load index (pF)
    values: np.ndarray          # shape (len(slew), len(load)) after reordering

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation (linear extrapolation outside the table, as STA does)."""
        v = self.values
        if self.slew is not None and len(self.slew) > 1:
            v = np.array([_interp(self.slew, v[:, j], slew) for j in range(v.shape[1])])[None, :]
        else:
            v = v[:1, :]
        if self.load is not None and len(self.load) > 1:
            return float(_interp(self.load, v[0], load))
        return float(v.flat[0])


def _interp(x, y, x0):
    i = int(np.clip(np.searchsorted(x, x0) - 1, 0, len(x) - 2))
    return y[i] + (y[i + 1] - y[i]) * (x0 - x[i]) / (x[i + 1] - x[i])


@dataclass
class Arc:
    pin: str            # the timing group's pin (arc end)
    related: str        # related_pin (arc start); one Arc per related pin
    timing_type: str    # "combinational" if absent (Liberty default)
    sense: str
    rise: Table | None = None    # cell_rise
    fall: Table | None = None    # cell_fall
    rise_transition: Table | None = None    # with cell(full=True)
    fall_transition: Table | None = None

    @property
    def is_delay(self) -> bool:
        return self.timing_type in DELAY_TYPES


@dataclass
class Power:
    pin: str            # the internal_power group's pin (an output: energy per its edge)
    related: str        # related_pin
    rise: Table | None = None    # rise_power (energy, library energy unit)
    fall: Table | None = None    # fall_power


@dataclass
class LibCell:
    name: str
    path: Path
    pins: dict = field(default_factory=dict)      # signal pin -> direction
    pg_pins: dict = field(default_factory=dict)   # pg pin -> pg_type
    arcs: list = field(default_factory=list)
    power: list = field(default_factory=list)     # full=True: Power per internal_power and related pin
    leakage: dict = field(default_factory=dict)   # full=True: leakage_power when -> value ("" if no when)
    text: str = ""                                 # the cell group as written


class LibertyFile:
    def __init__(self, path: Path, text: str):
        self.path = path
        self._text = text
        ms = list(_CELL.finditer(text))
        head = _LEAD.match(text)
        if not re.match(r"library\s*\(", text[head.end():]):
            line = text.count("\n", 0, head.end()) + 1
            raise BadInput(path, f"line {line}: not a Liberty file: it must start with its "
                                 f"library group, not {text[head.end():].split(chr(10))[0][:40]!r}")
        self.header = text[:ms[0].start()] if ms else text
        self._slices = {}
        self._first_line = {}           # cell -> the file's line its group starts on
        line, at = 1, 0
        for k, m in enumerate(ms):
            end = ms[k + 1].start() if k + 1 < len(ms) else text.rstrip().rfind("}")
            self._slices[m.group(1)] = text[m.start():end]
            line += text.count("\n", at, m.start())
            at = m.start()
            self._first_line[m.group(1)] = line
        self._cells: dict[str, LibCell] = {}
        self._templates = None
        self._header = None

    @property
    def names(self) -> list[str]:
        return list(self._slices)

    def _header_group(self):
        if self._header is None:
            self._header = self._parse(self.header.rstrip() + "\n}\n", "library header")
        return self._header

    def attr(self, name: str):
        """A library-level attribute as written (a number, a string without its quotes, or a
        complex attribute's list: capacitive_load_unit -> [1.0, "pf"]); None if absent."""
        v = self._header_group()[name]
        if v is None or isinstance(v, (int, float)):
            return v
        if isinstance(v, list):
            return [x if isinstance(x, (int, float)) else _s(x) for x in v]
        return _s(v)

    def templates(self) -> dict:
        """lu_table_template name -> {"variable_1": ..., "variable_2": ...}."""
        if self._templates is None:
            lib = self._header_group()
            self._templates = {
                _s(g.args[0]): {k: _s(g[k]) for k in ("variable_1", "variable_2", "variable_3")
                                if g[k] is not None}
                for g in lib.get_groups("lu_table_template")
            }
        return self._templates

    def writer_data(self) -> dict:
        """The file as the data avlint/liberty_writer.py library_text() takes (one library,
        its cells, pins, tables, comments and tool model), for files our characteriser
        wrote: library_text(writer_data()) gives such a file back byte for byte (charlib
        --rewrite refuses a file for which it does not).  Attributes the writer writes as
        constants (units, pg_pins, related pins) are not read."""
        from ..liberty_writer import KINDS, Table as WTable
        g = self._parse(self._text, "library")
        th = lambda k: float(g[k])
        ocs = g.get_groups("operating_conditions")
        lib = {"name": _s(g.args[0]), "comments": _comment_lines(self._text.split("library (", 1)[0], ""),
               "corner": _s(g["default_operating_conditions"]),
               "process": float(ocs[0]["process"]) if ocs else float(g["nom_process"]),
               "temperature": float(g["nom_temperature"]), "vdd": float(g["nom_voltage"]),
               "default_max_transition": float(g["default_max_transition"]),
               "thresholds": {"input": th("input_threshold_pct_rise"), "output": th("output_threshold_pct_rise"),
                              "slew_lower": th("slew_lower_threshold_pct_rise"),
                              "slew_upper": th("slew_upper_threshold_pct_rise"),
                              "slew_derate": th("slew_derate_from_library")},
               "input_voltage": {_s(v.args[0]): {k: float(v[k]) for k in ("vil", "vih", "vimin", "vimax")}
                                 for v in g.get_groups("input_voltage")},
               "output_voltage": {_s(v.args[0]): {k: float(v[k]) for k in ("vol", "voh", "vomin", "vomax")}
                                  for v in g.get_groups("output_voltage")},
               "cells": []}
        if g["in_place_swap_mode"] is not None:
            lib["in_place_swap_mode"] = _s(g["in_place_swap_mode"])
        prefixes = sorted(((v[3], k) for k, v in KINDS.items()), key=lambda x: -len(x[0]))

        def table(tg):
            name = _s(tg.args[0])
            kind = next((k for pre, k in prefixes if name.startswith(pre + "_")), None)
            if kind is None:
                raise BadInput(self.path, f"table template {name!r} is none of the writer's")
            i1 = [float(x) for x in np.asarray(tg.get_array("index_1")).ravel()]
            i2 = ([float(x) for x in np.asarray(tg.get_array("index_2")).ravel()]
                  if tg["index_2"] is not None else None)
            vals = np.asarray(tg.get_array("values"), dtype=float)
            vals = vals.ravel().tolist() if i2 is None else vals.reshape(len(i1), len(i2)).tolist()
            return WTable(kind, i1, i2, vals)

        for cg in g.get_groups("cell"):
            name = _s(cg.args[0])
            ctext = self._slices[name]
            c = {"name": name, "area": float(cg["area"]), "cell_leakage": float(cg["cell_leakage_power"]),
                 "leakage": [(_s(lk["when"]), float(lk["value"])) for lk in cg.get_groups("leakage_power")],
                 "pins": []}
            first = ctext.split("\n", 1)[1] if "\n" in ctext else ""
            if first.lstrip().startswith("/*"):
                c["model_comments"] = _comment_lines(first, "        ")
            if cg["cell_footprint"] is not None:
                c["footprint"] = _s(cg["cell_footprint"])
            if _s(cg["dont_use"]) == "true":
                c["dont_use"] = True
            if _s(cg["is_level_shifter"]) == "true":
                c["level_shifter"] = {"type": _s(cg["level_shifter_type"]),
                                      "input_range": tuple(float(x) for x in cg["input_voltage_range"]),
                                      "output_range": tuple(float(x) for x in cg["output_voltage_range"])}
            ffs = []
            for f in cg.get_groups("ff"):
                d = {"state": _s(f.args[0]), "clocked_on": _s(f["clocked_on"]), "next_state": _s(f["next_state"])}
                if f["clear"] is not None:
                    d["clear"] = _s(f["clear"])
                ffs.append(d)
            if ffs:
                c["ff"] = ffs
            for pg in cg.get_groups("pin"):
                pname = _s(pg.args[0])
                p = {"name": pname, "direction": _s(pg["direction"])}
                m = re.search(r'^\s*pin \("?%s"?\) \{\n(\s*/\*\n.*?\*/)\n' % re.escape(pname), ctext, re.M | re.S)
                if m:
                    p["comments"] = _comment_lines(m.group(1), "            ")
                for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                          "max_transition"):
                    if pg[k] is not None:
                        p[k] = float(pg[k])
                for k in ("function", "input_voltage", "output_voltage"):
                    if pg[k] is not None:
                        p[k] = _s(pg[k])
                if pg["clock"] is not None:
                    p["clock"] = _s(pg["clock"]) == "true"
                if _s(pg["level_shifter_data_pin"]) == "true":
                    p["level_shifter_data_pin"] = True
                ips = []
                for ip in pg.get_groups("internal_power"):
                    d = {k: table(ip.get_groups(k)[0]) for k in ("rise_power", "fall_power") if ip.get_groups(k)}
                    if ip["related_pin"] is not None:
                        d["related_pin"] = _s(ip["related_pin"])
                    ips.append(d)
                if ips:
                    p["internal_power"] = ips
                tms = []
                for tg in pg.get_groups("timing"):
                    d = {"related_pin": _s(tg["related_pin"]), "timing_type": _s(tg["timing_type"]),
                         "tables": {sub.group_name: table(sub) for sub in tg.groups}}
                    if tg["timing_sense"] is not None:
                        d["timing_sense"] = _s(tg["timing_sense"])
                    tms.append(d)
                if tms:
                    p["timing"] = tms
                c["pins"].append(p)
            lib["cells"].append(c)
        return lib

    def _parse(self, text: str, what: str, first_line: int = 1, prefix: str = ""):
        """liberty-parser on `prefix + text`, where text starts on the file's line
        first_line; a parse error names that file line (see _error_line)."""
        from liberty.parser import parse_liberty
        try:
            return parse_liberty(prefix + text)
        except Exception as e:  # liberty-parser raises several types (lark, its own)
            line = _error_line(prefix + text, e)
            why = _ERR_PREFIX.sub("", str(e).splitlines()[0] if str(e) else type(e).__name__)[:300]
            if line is None:
                raise BadInput(self.path, f"Liberty parse error in {what}: {why}")
            # a line of the prefix or past the text (a brace the text lacks): its last line
            at = first_line + min(max(line - 1 - prefix.count("\n"), 0), text.count("\n"))
            raise BadInput(self.path, f"line {at}: Liberty parse error in {what}: {why}")

    def cell(self, name: str, full: bool = False) -> LibCell:
        """A cell's pins and delay arcs; full: also its transition tables, internal_power and
        leakage_power (parsed only on request: the checks of a whole kit file need none)."""
        if (name, full) in self._cells:
            return self._cells[(name, full)]
        if name not in self._slices:
            raise BadInput(self.path, f"no cell {name!r} in the Liberty file")
        text = self._slices[name].rstrip()
        lib = self._parse(text + "\n}\n", f"cell {name}", self._first_line[name],
                          prefix="library (avlint_slice) {\n")
        groups = lib.get_groups("cell")
        if len(groups) != 1:
            raise BadInput(self.path, f"cell {name}: group braces do not balance")
        c = self._build(name, groups[0], full)
        c.text = self._slices[name]
        self._cells[(name, full)] = c
        return c

    def _table(self, g) -> Table | None:
        if g is None:
            return None
        try:
            vals = g.get_array("values")
        except Exception as e:
            raise BadInput(self.path, f"bad values table: {e}")
        vals = np.atleast_2d(np.asarray(vals, dtype=float))
        tmpl = self.templates().get(_s(g.args[0]) if g.args else "", {})
        idx = {}
        for k in ("1", "2"):
            if g[f"index_{k}"] is not None:
                idx[k] = np.asarray(g.get_array(f"index_{k}"), dtype=float).ravel()
        var = {k: tmpl.get(f"variable_{k}", "") for k in ("1", "2")}
        slew = load = None
        if "transition" in var["2"]:       # load first, slew second: transpose to (slew, load)
            vals = vals.T
            slew, load = idx.get("2"), idx.get("1")
        else:
            slew, load = idx.get("1"), idx.get("2")
            if "capacitance" in var["1"]:      # 1-D table over load only
                slew, load = None, idx.get("1")
                vals = vals.reshape(1, -1)
        return Table(slew, load, vals)

    def _build(self, name, g, full: bool = False) -> LibCell:
        c = LibCell(name, self.path)
        for pg in g.get_groups("pg_pin"):
            c.pg_pins[_s(pg.args[0])] = _s(pg["pg_type"])
        for p in g.get_groups("pin"):
            pname = _s(p.args[0])
            c.pins[pname] = _s(p["direction"])
            for t in p.get_groups("timing"):
                rel = _s(t["related_pin"]).split()
                tt = _s(t["timing_type"]) or "combinational"
                rise = self._table(_first(t, "cell_rise"))
                fall = self._table(_first(t, "cell_fall"))
                rtr = self._table(_first(t, "rise_transition")) if full else None
                ftr = self._table(_first(t, "fall_transition")) if full else None
                for r in rel:
                    c.arcs.append(Arc(pname, r, tt, _s(t["timing_sense"]), rise, fall, rtr, ftr))
            for ip in p.get_groups("internal_power") if full else []:
                rise = self._table(_first(ip, "rise_power"))
                fall = self._table(_first(ip, "fall_power"))
                for r in _s(ip["related_pin"]).split() or [""]:
                    c.power.append(Power(pname, r, rise, fall))
        for lk in g.get_groups("leakage_power") if full else []:
            c.leakage[_s(lk["when"])] = float(lk["value"])
        for bus in g.get_groups("bus"):
            raise BadInput(self.path, f"cell {name}: bus pins are not supported by avlint")
        return c


def _comment_lines(text: str, ind: str) -> list[str]:
    """The lines of the writer's comment block (`/*`, ` * line`, ` */` at indent ind) that
    `text` starts with (after blank lines); [] if it starts with none."""
    lines = text.lstrip("\n").split("\n")
    if not lines or lines[0] != f"{ind}/*":
        return []
    out = []
    for l in lines[1:]:
        if l == f"{ind} */":
            return out
        if not l.startswith(f"{ind} *"):
            break
        out.append(l[len(ind) + 3:] if l.startswith(f"{ind} * ") else "")
    return []


_ERR_PREFIX = re.compile(r"^Error on line \d+, position \d+: ")


def _error_line(text: str, e: Exception) -> int | None:
    """The 1-based line of `text` where liberty-parser stopped.  Its ExceptionWithLineNum
    holds where its character iterator stood: line_num counts the newlines read (0-based)
    and char_num the characters read since, so it points past the offending token, and past
    a newline the lexer read ahead (printed as is, "Error on line N" is one line early, and
    on a slice of the file it counts from the slice).  The offending token is the last one
    read: the line of the last non-blank character before that point."""
    ln, ch = getattr(e, "line_num", None), getattr(e, "char_num", None)
    if ln is None or ch is None:
        return None
    at = 0
    for _ in range(ln):
        at = text.find("\n", at) + 1
        if at == 0:
            return None
    at = min(at + ch, len(text))
    while at > 0 and text[at - 1].isspace():
        at -= 1
    return text.count("\n", 0, max(at - 1, 0)) + 1


def _first(g, name):
    gs = g.get_groups(name)
    return gs[0] if gs else None


@lru_cache(maxsize=None)
def _read(path: str, mtime: float) -> LibertyFile:
    p = Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise BadInput(p, "Liberty file not found")
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(p, f"unreadable Liberty file: {e}")
    if not text.strip():
        raise BadInput(p, "empty Liberty file")
    return LibertyFile(p, text)


def read_liberty(path: Path) -> LibertyFile:
    path = Path(path)
    return _read(str(path), path.stat().st_mtime if path.exists() else 0.0)
