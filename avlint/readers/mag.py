"""Magic .mag reader: the file read as strictly as Magic reads it (database/DBio.c
dbCellReadDef), and the ports: label names with their `port` class and use.

A GDS carries no pin direction; the .mag does (`port 6 nsew signal output` after a label),
so the LEF check compares LEF DIRECTION/USE with these.  Geometry is read from GDS.

The grammar Magic accepts (anything else is its "format error"; so is a file that ends
before `<< end >>`, which Magic reports and then uses the part it read):

    magic
    tech <name>                     [magscale <n> <d>]  [timestamp <t>]
    << <layer> >>                   then rect x1 y1 x2 y2 | tri x1 y1 x2 y2 <dir> | # comment
    << labels >>                    then rlabel | flabel | label | port lines
    << properties >>                then string <key> <value ...>
    << elements >>                  then element lines
    use <cell> [<id> [<path>]]      then [array ...] [timestamp t] transform a..f, box x1 y1 x2 y2
    << end >>
"""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ..model import BadInput

USES = {"signal", "analog", "power", "ground", "clock"}
CLASSES = {"input", "output", "tristate", "bidirectional", "feedthrough", "default"}
# Magic port class -> LEF DIRECTION (Magic's lef write does the same mapping)
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "tristate": "OUTPUT TRISTATE",
                 "bidirectional": "INOUT", "feedthrough": "FEEDTHRU", "default": ""}

_INT = r"-?\d+"
_SECTION = re.compile(r"^<< (\S+) >>$")
_LINE = {   # section kind -> statement -> pattern of the whole line
    "paint": {"rect": re.compile(rf"^rect( {_INT}){{4}}$"),
              "tri": re.compile(rf"^tri( {_INT}){{4}} \S+$")},
    "labels": {
        # rlabel <layer> [s] x1 y1 x2 y2 <pos> <text>
        "rlabel": re.compile(rf"^rlabel \S+( s)?( {_INT}){{5}} .*$"),
        # flabel <layer> [s] x1 y1 x2 y2 <pos> <font> <size> <rot> <offx> <offy> [<text>]
        "flabel": re.compile(rf"^flabel \S+( s)?( {_INT}){{5}} \S+( {_INT}){{4}}( .*)?$"),
        "label": re.compile(rf"^label \S+( {_INT}){{5}} .*$"),
        "port": re.compile(rf"^port {_INT}( \S+)*$"),
    },
    "properties": {"string": re.compile(r"^string \S+( .*)?$")},
    "elements": {"element": re.compile(r"^element .*$"), "string": re.compile(r"^string .*$")},
}
_USE_LINES = [("array", re.compile(rf"^array( {_INT}){{6}}$"), True),
              ("timestamp", re.compile(rf"^timestamp {_INT}$"), True),
              ("transform", re.compile(rf"^transform( {_INT}){{6}}$"), False),
              ("box", re.compile(rf"^box( {_INT}){{4}}$"), False)]


def _fail(p: Path, n: int, what: str):
    raise BadInput(p, f"line {n}: {what}")


def _check(p: Path, lines: list[str]) -> None:
    """Raise BadInput naming the first line Magic would not read."""
    if not lines or not any(l.strip() for l in lines):
        raise BadInput(p, "empty .mag file (Magic: format error)")
    if lines[0].split()[:1] != ["magic"]:
        _fail(p, 1, f"first line must be 'magic', not {lines[0][:60]!r}")
    i = 1
    if i < len(lines) and lines[i] and not lines[i].startswith("<"):
        if not re.match(r"^tech \S+$", lines[i]):
            _fail(p, i + 1, f"malformed 'tech' line {lines[i][:60]!r}")
        i += 1
        if i < len(lines) and lines[i].startswith("magscale"):
            if not re.match(rf"^magscale {_INT} {_INT}$", lines[i]):
                _fail(p, i + 1, f"malformed 'magscale' line {lines[i][:60]!r}")
            i += 1
        if i < len(lines) and lines[i].startswith("timestamp"):
            if not re.match(rf"^timestamp {_INT}$", lines[i]):
                _fail(p, i + 1, f"malformed 'timestamp' line {lines[i][:60]!r}")
            i += 1
    kind = None
    rect = _LINE["paint"]["rect"].match       # nine lines in ten: the fast path
    while i < len(lines):
        ln = lines[i]
        if kind == "paint" and rect(ln):
            i += 1
            continue
        m = _SECTION.match(ln)
        if m:
            name = m.group(1)
            if name == "end":
                return
            kind = name if name in ("labels", "properties", "elements") else "paint"
            i += 1
            continue
        if ln.startswith("use ") or ln == "use":
            if len(ln.split()) < 2:
                _fail(p, i + 1, "malformed 'use' line")
            i += 1
            for word, pat, optional in _USE_LINES:
                if i < len(lines) and lines[i].startswith(word):
                    if not pat.match(lines[i]):
                        _fail(p, i + 1, f"malformed '{word}' line {lines[i][:60]!r}")
                    i += 1
                elif not optional:
                    _fail(p, i + 1 if i < len(lines) else i,
                          f"'use' block without its '{word}' line" if i < len(lines)
                          else f"file ends inside a 'use' block (no '{word}' line)")
            kind = None
            continue
        if kind == "paint" and ln.startswith("#"):
            i += 1
            continue
        word = ln.split(" ", 1)[0]
        pat = _LINE.get(kind, {}).get(word) if kind else None
        if pat is None:
            where = f"in << {_section_of(lines, i)} >>" if kind else "outside any section"
            _fail(p, i + 1, f"{ln[:60]!r} is no .mag statement {where} (Magic: format error)")
        if not pat.match(ln):
            _fail(p, i + 1, f"malformed '{word}' line {ln[:80]!r}")
        i += 1
    _fail(p, len(lines), "file ends before '<< end >>' (truncated; Magic: format error)")


def _section_of(lines: list[str], i: int) -> str:
    for k in range(i, -1, -1):
        m = _SECTION.match(lines[k])
        if m:
            return m.group(1)
    return "?"


@lru_cache(maxsize=None)
def _read(path: str, mtime: float) -> dict:
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except FileNotFoundError:
        raise BadInput(p, ".mag file not found")
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(p, f"unreadable .mag file: {e}")
    _check(p, lines)
    ports: dict[str, dict] = {}
    last = None
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0] == "<<" and tok[1:2] == ["end"]:
            break
        if tok[0] in ("rlabel", "flabel"):
            last = tok[-1]
        elif tok[0] == "port" and last is not None:
            words = tok[2:]
            use = next((w for w in words if w in USES), "signal")
            cls = next((w for w in words if w in CLASSES), "default")
            prev = ports.get(last)
            if prev and (prev["use"], prev["class"]) != (use, cls):
                raise BadInput(p, f"port {last}: labels disagree ({prev['class']}/{prev['use']} "
                                  f"against {cls}/{use})")
            ports[last] = {"use": use, "class": cls}
            last = None
        else:
            last = None
    return ports


def read_ports(path: Path) -> dict[str, dict]:
    """{port name: {"use": "signal", "class": "input"}}; BadInput naming the line of a
    file Magic would not read."""
    path = Path(path)
    return _read(str(path), path.stat().st_mtime if path.exists() else 0.0)
