"""LEF reader: macro geometry through klayout.db's LEF reader, header fields through a tokenizer.

KLayout reads each MACRO into a cell with layers "<lef layer>.PIN" / ".OBS" and tags every
pin shape with its pin name (property 1).  It does not keep SIZE, SITE, DIRECTION or USE,
so those come from a statement reader over the same file (LEF is `;`-terminated statements
plus MACRO/PIN/PORT/OBS ... END blocks), which also holds the file to LEF's syntax as
OpenROAD's reader does and names the line of a fault: a statement without its ';', a block
without its END, an unknown statement, a malformed number, an empty file.  Both must agree
on the macro list.  (readers/downstream.py has OpenROAD read the library's own LEF too.)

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


# --------------------------------------------------------------------------- the tokenizer
# A LEF file is `;`-terminated statements and MACRO/PIN/PORT/OBS/SITE ... END blocks.  The
# reader is as strict as OpenROAD's (LEFPARS) on what a cell LEF holds: every statement of
# a MACRO, PIN, PORT, OBS or SITE starts with a keyword of that block and ends with ';'
# (a keyword of the block met before the ';' means the ';' is missing: the fault is
# reported at the statement's line), every block has its END, numbers are numbers.  The
# technology blocks (LAYER, VIA, VIARULE, ...) are skipped to their END <name>.

_TOKEN = re.compile(r'(\n)|#[^\n]*|("[^"]*")|(;)|([^\s;"#]+)|(")')

# statements (keyword ... ;) and blocks of each context; a block's header carries no ';'
_TOP = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
        "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK", "MAXVIASTACK",
        "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA",
        "INPUTPINANTENNASIZE", "OUTPUTPINANTENNASIZE", "INOUTPINANTENNASIZE"}
# technology blocks, skipped: named ones end with END <name>, the others with END <keyword>
_TECH_NAMED = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "ARRAY"}
_TECH_KEYWORD = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE",
                 "CORRECTIONTABLE"}
_MACRO = {"CLASS", "FIXEDMASK", "FOREIGN", "ORIGIN", "EEQ", "LEQ", "SIZE", "SYMMETRY", "SITE",
          "SOURCE", "PROPERTY"}
_PIN = {"TAPERRULE", "DIRECTION", "USE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
        "SHAPE", "MUSTJOIN", "PROPERTY", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA",
        "ANTENNAPARTIALCUTAREA", "ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAGATEAREA",
        "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR", "ANTENNAMAXCUTCAR", "ANTENNASIZE",
        "ANTENNAMETALAREA", "ANTENNAMETALLENGTH", "CAPACITANCE", "RESISTANCE", "LEAKAGE",
        "FOREIGN", "RISETHRESH", "FALLTHRESH", "RISESATCUR", "FALLSATCUR", "VLO", "VHI",
        "TIEOFFR", "PULLDOWNRES", "CURRENTSOURCE", "RISEVOLTAGETHRESHOLD",
        "FALLVOLTAGETHRESHOLD", "RISESLEWLIMIT", "FALLSLEWLIMIT"}
_GEOM = {"LAYER", "WIDTH", "PATH", "RECT", "POLYGON", "VIA"}
_SITE = {"CLASS", "SYMMETRY", "ROWPATTERN", "SIZE"}
_BLOCKS = {"TOP": {"MACRO", "SITE"} | _TECH_NAMED | _TECH_KEYWORD | {"BEGINEXT"},
           "MACRO": {"PIN", "OBS", "DENSITY"}, "PIN": {"PORT"}}
_STATEMENTS = {"TOP": _TOP, "MACRO": _MACRO, "PIN": _PIN, "PORT": _GEOM | {"CLASS"},
               "OBS": _GEOM, "DENSITY": {"LAYER", "RECT"}, "SITE": _SITE}
# blocks that enclose another: met inside a block, the block before them lacks its END
_ENCLOSING = {"MACRO", "PIN", "PORT", "OBS", "DENSITY"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}


def _tokens(text: str, path: Path) -> list[tuple[str, int, int]]:
    """(token, line, offset) of every token; comments dropped, quoted strings whole."""
    out, line = [], 1
    for m in _TOKEN.finditer(text):
        nl, string, semi, word, quote = m.groups()
        if nl:
            line += 1
        elif quote:
            raise BadInput(path, f"line {line}: unterminated string")
        elif string is not None:
            out.append((string, line, m.start()))
            line += string.count("\n")
        elif semi or word:
            out.append((semi or word, line, m.start()))
    return out


class _Stream:
    def __init__(self, toks, path):
        self.t, self.i, self.path = toks, 0, path

    def more(self):
        return self.i < len(self.t)

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def fail(self, line, what):
        raise BadInput(self.path, f"line {line}: {what}")

    def next(self, inside: str, line: int):
        """The next token; the file must not end inside `inside` (opened at `line`)."""
        if self.i >= len(self.t):
            last = self.t[-1][1] if self.t else 1
            self.fail(last, f"file ends inside {inside} (opened at line {line}): its END is missing")
        self.i += 1
        return self.t[self.i - 1]

    def statement(self, ctx: str, first) -> list[str]:
        """The tokens of the statement that starts with `first`, up to its ';' (not
        included).  A statement or block keyword of `ctx`, or END, before the ';' means the
        ';' is missing."""
        kw, line = first[0], first[1]
        stop = _STATEMENTS[ctx] | _BLOCKS.get(ctx, set()) | {"END"}
        out = [kw]
        while True:
            if self.i >= len(self.t):
                self.fail(line, f"{kw} statement has no ';' (the file ends)")
            tok = self.t[self.i]
            if tok[0] == ";":
                self.i += 1
                return out
            if tok[0] in stop and kw != "PROPERTY":
                self.fail(line, f"{kw} statement has no ';' ({tok[0]} follows at line {tok[1]})")
            out.append(tok[0])
            self.i += 1


def _num(s: _Stream, st: list[str], k: int, line: int) -> float:
    try:
        return float(st[k])
    except (IndexError, ValueError):
        s.fail(line, f"{st[0]}: number expected at word {k}, got "
                     f"{st[k] if k < len(st) else 'nothing'!r} in {' '.join(st)!r}")


def _check_geometry(s: _Stream, st: list[str], line: int):
    """RECT [MASK n] x1 y1 x2 y2; POLYGON [MASK n] x1 y1 ... (3 points or more); LAYER name."""
    kw, args = st[0], st[1:]
    if "ITERATE" in args:
        return
    if args[:1] == ["MASK"]:
        args = args[2:]
    if kw == "RECT" and len(args) != 4:
        s.fail(line, f"RECT takes 4 numbers, got {len(args)}: {' '.join(st)!r}")
    if kw == "POLYGON" and (len(args) < 6 or len(args) % 2):
        s.fail(line, f"POLYGON takes 3 or more x y points, got {len(args)} numbers")
    if kw in ("RECT", "POLYGON"):
        for k in range(len(st) - len(args), len(st)):
            _num(s, st, k, line)
    if kw == "LAYER" and len(args) < 1:
        s.fail(line, "LAYER without a layer name")


def _block(s: _Stream, ctx: str, owner: str, name: str, line: int, on_statement):
    """Read the body of a block (ctx PORT, OBS, DENSITY: ends with a bare END; PIN, MACRO,
    SITE: END <name>) calling on_statement(tokens, line) per statement and returning at the
    END.  `owner` names the enclosing named block (its END <owner> inside a bare-END
    block means this block's END is missing)."""
    inside = f"{ctx} {name}".strip()
    while True:
        tok, tline, _ = s.next(inside, line)
        if tok == "END":
            if name:
                end = s.next(inside, line)
                if end[0] != name:
                    s.fail(end[1], f"{inside} (line {line}) closed by END {end[0]}: END {name} expected")
                return
            nxt = s.peek()
            if nxt is not None and nxt[1] == tline and nxt[0] == owner:
                s.fail(line, f"{ctx} has no END (END {owner} at line {tline} closes {owner} first)")
            return
        if tok in _STATEMENTS[ctx]:
            st = s.statement(ctx, (tok, tline))
            on_statement(st, tline)
        elif tok in _BLOCKS.get(ctx, ()):
            on_statement([tok], tline)       # the caller reads the block
        elif tok in _ENCLOSING:
            s.fail(tline, f"{inside} (line {line}) has no END before {tok}")
        else:
            s.fail(tline, f"unknown statement {tok!r} in {inside}")


def _parse_headers(text: str, path: Path) -> tuple[dict, dict]:
    """-> (macros {name: Macro without geometry}, sites {name: Site})."""
    toks = _tokens(text, path)
    if not toks:
        raise BadInput(path, "empty LEF file (no statement)")
    s = _Stream(toks, path)
    macros, sites = {}, {}
    while s.more():
        tok, line, pos = s.next("the file", 1)
        if tok == "MACRO":
            name = s.next("MACRO", line)
            if name[1] != line:
                s.fail(line, "MACRO without a name")
            m = Macro(name=name[0], path=path)
            _parse_macro(s, m, line)
            m.text = _lines(text, pos, s.t[s.i - 1][2]) + "\n"
            if m.name in macros:
                s.fail(line, f"MACRO {m.name} defined twice")
            macros[m.name] = m
        elif tok == "SITE":
            name = s.next("SITE", line)[0]
            site = Site(name, "", None)

            def on(st, sline, site=site):
                if st[0] == "SIZE":
                    site.size = _size(s, st, sline)
                elif st[0] == "CLASS":
                    site.cls = st[1] if len(st) > 1 else ""
            _block(s, "SITE", "", name, line, on)
            sites[name] = site
        elif tok in _TECH_NAMED or tok in _TECH_KEYWORD:
            end = s.next(tok, line)[0] if tok in _TECH_NAMED else tok
            while True:
                t = s.next(f"{tok} {end}", line)
                if t[0] == "END" and s.peek() is not None and s.peek()[0] == end:
                    s.next(tok, line)
                    break
        elif tok == "BEGINEXT":
            while s.next("BEGINEXT", line)[0] != "ENDEXT":
                pass
        elif tok == "END":
            end = s.next("the file", line)
            if end[0] != "LIBRARY":
                s.fail(end[1], f"END {end[0]} outside any block")
            break      # as LEFPARS: nothing after END LIBRARY is read
        elif tok in _TOP:
            s.statement("TOP", (tok, line))
        else:
            s.fail(line, f"unknown statement {tok!r}")
    return macros, sites


def _lines(text: str, a: int, b: int) -> str:
    """The whole lines of text from offset a to offset b."""
    start = text.rfind("\n", 0, a) + 1
    end = text.find("\n", b)
    return text[start:end if end >= 0 else len(text)]


def _size(s, st, line):
    if len(st) != 4 or st[2] != "BY":
        s.fail(line, f"malformed SIZE statement {' '.join(st)!r} (SIZE w BY h)")
    return (_num(s, st, 1, line), _num(s, st, 3, line))


def _parse_macro(s: _Stream, m: Macro, line: int):
    def on_pin_statement(p):
        def on(st, sline):
            if st[0] == "PORT":
                _block(s, "PORT", p.name, "", sline, lambda g, gl: _check_geometry(s, g, gl))
            elif st[0] == "DIRECTION":
                if len(st) < 2 or st[1] not in DIRECTIONS or st[2:] not in ([], ["TRISTATE"]):
                    s.fail(sline, f"PIN {p.name}: DIRECTION {' '.join(st[1:])!r} is none of "
                                  f"{', '.join(sorted(DIRECTIONS))} (OUTPUT TRISTATE)")
                p.direction = " ".join(st[1:])
            elif st[0] == "USE":
                if len(st) != 2 or st[1] not in USES:
                    s.fail(sline, f"PIN {p.name}: USE {' '.join(st[1:])!r} is none of {', '.join(sorted(USES))}")
                p.use = st[1]
        return on

    def on(st, sline):
        kw = st[0]
        if kw == "PIN":
            name = s.next("PIN", sline)
            if name[1] != sline:
                s.fail(sline, "PIN without a name")
            p = Pin(name[0])
            _block(s, "PIN", m.name, p.name, sline, on_pin_statement(p))
            if p.name in m.pins:
                s.fail(sline, f"{m.name}: PIN {p.name} defined twice")
            m.pins[p.name] = p
        elif kw == "OBS":
            _block(s, kw, m.name, "", sline, lambda g, gl: _check_geometry(s, g, gl))
        elif kw == "DENSITY":
            _block(s, kw, m.name, "", sline, lambda g, gl: None)
        elif kw == "CLASS":
            m.cls = " ".join(st[1:])
        elif kw == "SIZE":
            m.size = _size(s, st, sline)
        elif kw == "SITE":
            m.site = st[1] if len(st) > 1 else ""
        elif kw == "ORIGIN":
            if len(st) != 3:
                s.fail(sline, f"malformed ORIGIN statement {' '.join(st)!r} (ORIGIN x y)")
            m.origin = (_num(s, st, 1, sline), _num(s, st, 2, sline))

    _block(s, "MACRO", "", m.name, line, on)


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
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(p, f"unreadable LEF file: {e}")
    macros, sites = _parse_headers(text, p)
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
