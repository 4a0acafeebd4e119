"""LEF reader: macro geometry through klayout.db's LEF reader, header fields through a tokenizer.

KLayout reads each MACRO into a cell with layers "<lef layer>.PIN" / ".OBS" and tags every
pin shape with its pin name (property 1).  It does not keep SIZE, SITE, DIRECTION or USE,
so those come from a small statement tokenizer over the same file (LEF is `;`-terminated
statements plus MACRO/PIN/PORT/OBS ... END blocks).  Both must agree on the macro list.

    macros = read_lef(path)            # {name: Macro}, cached per (path, mtime)
    m = macros["sky130_fd_sc_hd__inv_1"]
    m.size, m.site, m.pins["A"].direction, m.pins["A"].shapes["li1"], m.obs["li1"]
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..model import BadInput
from .gds import DBU

PIN_PROP = 1


@dataclass
class Pin:
    name: str
    direction: str = ""            # INPUT, OUTPUT, OUTPUT TRISTATE, INOUT, FEEDTHRU ("" if absent)
    use: str = "SIGNAL"            # LEF default
    shapes: dict = field(default_factory=dict)   # lef layer name -> merged db.Region (nm)


@dataclass
class Macro:
    name: str
    path: Path
    cls: str = ""
    size: tuple | None = None      # (w, h) um as written
    site: str = ""
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)     # name -> Pin
    obs: dict = field(default_factory=dict)      # lef layer -> merged db.Region (nm)
    text: str = ""                                # the MACRO ... END block as written


@dataclass
class Site:
    name: str
    cls: str
    size: tuple


_TOK = re.compile(r'"[^"]*"|;|[^\s;]+')


def _tokens(text: str) -> list[str]:
    text = re.sub(r"#[^\n]*", "", text)
    return _TOK.findall(text)


class _Stream:
    def __init__(self, toks, path):
        self.t, self.i, self.path = toks, 0, path

    def more(self):
        return self.i < len(self.t)

    def next(self):
        if self.i >= len(self.t):
            raise BadInput(self.path, "LEF ends inside a block (missing END)")
        self.i += 1
        return self.t[self.i - 1]

    def statement(self) -> list[str]:
        """Tokens up to (not including) the next ';'."""
        out = []
        while True:
            tok = self.next()
            if tok == ";":
                return out
            out.append(tok)

    def skip_block(self):
        """Skip PORT/OBS body up to its bare END."""
        while True:
            tok = self.next()
            if tok == "END":
                return
            if tok != ";":
                self.i -= 1
                self.statement()


def _parse_headers(text: str, path: Path) -> tuple[dict, dict]:
    """-> (macros {name: Macro without geometry}, sites {name: Site})."""
    s = _Stream(_tokens(text), path)
    macros, sites = {}, {}
    while s.more():
        tok = s.next()
        if tok == "MACRO":
            m = Macro(name=s.next(), path=path)
            _parse_macro(s, m)
            macros[m.name] = m
        elif tok == "SITE":
            name = s.next()
            site = Site(name, "", None)
            while True:
                t = s.next()
                if t == "END":
                    s.next()
                    break
                s.i -= 1
                st = s.statement()
                if st[0] == "SIZE":
                    site.size = _size(st, path, name)
                elif st[0] == "CLASS":
                    site.cls = st[1] if len(st) > 1 else ""
            sites[name] = site
        elif tok in ("LAYER", "VIA", "VIARULE", "SPACING", "PROPERTYDEFINITIONS", "NONDEFAULTRULE",
                     "UNITS"):
            # tech blocks: skip to their END [name]
            name = s.next() if tok in ("LAYER", "VIA", "VIARULE", "NONDEFAULTRULE") else None
            depth_end = name or tok
            while True:
                t = s.next()
                if t == "END" and s.more() and s.t[s.i] == depth_end:
                    s.next()
                    break
        elif tok == "END":
            if s.more():
                s.next()   # END LIBRARY
        elif tok != ";":
            s.i -= 1
            s.statement()
    return macros, sites


def _size(st, path, name):
    try:
        i = st.index("BY")
        return (float(st[1]), float(st[i + 1]))
    except (ValueError, IndexError):
        raise BadInput(path, f"{name}: malformed SIZE statement {' '.join(st)!r}")


def _parse_macro(s: _Stream, m: Macro):
    while True:
        tok = s.next()
        if tok == "END":
            end = s.next()
            if end != m.name:
                raise BadInput(s.path, f"MACRO {m.name} closed by END {end}")
            return
        if tok == "PIN":
            p = Pin(s.next())
            while True:
                t = s.next()
                if t == "END":
                    end = s.next()
                    if end != p.name:
                        raise BadInput(s.path, f"{m.name}: PIN {p.name} closed by END {end}")
                    break
                if t == "PORT":
                    s.skip_block()
                    continue
                s.i -= 1
                st = s.statement()
                if st and st[0] == "DIRECTION":
                    p.direction = " ".join(st[1:])
                elif st and st[0] == "USE":
                    p.use = st[1] if len(st) > 1 else ""
            m.pins[p.name] = p
        elif tok == "OBS":
            s.skip_block()
        else:
            s.i -= 1
            st = s.statement()
            if not st:
                continue
            if st[0] == "CLASS":
                m.cls = " ".join(st[1:])
            elif st[0] == "SIZE":
                m.size = _size(st, s.path, m.name)
            elif st[0] == "SITE":
                m.site = st[1] if len(st) > 1 else ""
            elif st[0] == "ORIGIN":
                m.origin = (float(st[1]), float(st[2]))


def _geometry(path: Path, macros: dict):
    ly = db.Layout()
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.pin_property_name = PIN_PROP
    cfg.produce_lef_labels = False
    try:
        ly.read(str(path), opt)
    except RuntimeError as e:
        raise BadInput(path, f"KLayout's LEF reader failed: {e}")
    scale = ly.dbu / DBU
    layers = {}
    for li in ly.layer_indexes():
        nm = ly.get_info(li).name or ""
        if "." in nm:
            lname, purpose = nm.rsplit(".", 1)
            layers[li] = (lname, purpose)
    for name, m in macros.items():
        c = ly.cell(name)
        if c is None:
            raise BadInput(path, f"KLayout's LEF reader found no geometry for MACRO {name}")
        for li, (lname, purpose) in layers.items():
            if purpose not in ("PIN", "OBS"):
                continue
            for sh in c.shapes(li).each():
                if not (sh.is_box() or sh.is_polygon() or sh.is_path() or sh.is_simple_polygon()):
                    continue
                poly = sh.polygon
                if scale != 1:
                    poly = poly.transformed(db.ICplxTrans(scale))
                if purpose == "OBS":
                    m.obs.setdefault(lname, db.Region()).insert(poly)
                else:
                    pin = sh.property(PIN_PROP)
                    if pin not in m.pins:
                        raise BadInput(path, f"{name}: pin shape of {pin!r} outside any PIN block")
                    m.pins[pin].shapes.setdefault(lname, db.Region()).insert(poly)
        for r in list(m.obs.values()):
            r.merge()
        for p in m.pins.values():
            for r in p.shapes.values():
                r.merge()


@lru_cache(maxsize=None)
def _read(path: str, mtime: float) -> tuple[dict, dict]:
    p = Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise BadInput(p, "LEF file not found")
    macros, sites = _parse_headers(text, p)
    starts = {mm.group(1): mm.start() for mm in re.finditer(r"^[ \t]*MACRO[ \t]+(\S+)", text, re.M)}
    for mm in re.finditer(r"^[ \t]*END[ \t]+(\S+)[ \t]*$", text, re.M):
        m = macros.get(mm.group(1))
        if m is not None and mm.group(1) in starts:
            m.text = text[starts[mm.group(1)]:mm.end()] + "\n"
    if macros:
        _geometry(p, macros)
    return macros, sites


def read_lef(path: Path) -> dict[str, Macro]:
    path = Path(path)
    return _read(str(path), path.stat().st_mtime if path.exists() else 0.0)[0]


def read_sites(path: Path) -> dict[str, Site]:
    path = Path(path)
    return _read(str(path), path.stat().st_mtime if path.exists() else 0.0)[1]


def macro(path: Path, name: str) -> Macro:
    ms = read_lef(path)
    if name not in ms:
        raise BadInput(path, f"no MACRO {name}")
    return ms[name]
