"""A cell's views as the tools downstream read them: the tool's own reader, its word quoted.

Our readers (lef.py, liberty.py, verilog.py) are strict, but the file's users are tools:
a LEF that OpenROAD discards is bad input even where our reader finds nothing wrong.  So
the library's own views (readers/cell.py: own cells, cases on them) are also read by

    check_lef(path, tech)   OpenROAD `read_lef` of the kit tech LEF, then the file
    check_liberty(paths)    OpenROAD `read_liberty` (OpenSTA's reader) of each file
    check_verilog(path)     Yosys `read_slang` of the file as written, as is and with
                            USE_POWER_PINS defined (a full SystemVerilog parser: the timing
                            checks our reader strips for read_verilog are read too)

in a scratch folder that is removed afterwards.  A fault raises model.BadInput naming the
file and quoting the tool (message id, line).  A tool that dies reading a file (OpenSTA
segfaults on a Liberty function naming an unknown port) gives no verdict: the check
returns a note, and the checks judge the file.  The kit's files are not read here: they are
the reference of good input, and its Verilog needs its UDP files beside it.

Each file is read once per run (verdicts kept per path and mtime).  `prefetch` reads the
files of many cells in one OpenROAD and one Yosys process (a tool start costs more than
the reading: 16 cells took 8 s one by one, under 1 s together): OpenROAD reads each file
in its own caught command, so one bad file hides none of the others, and Yosys starts
again after a file it rejects.  Files of different cells define different cells, so
reading them in one session is reading each alone.
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from ..model import BadInput

_VERDICT: dict[tuple[str, str, float], tuple[tuple[str, ...], tuple[str, ...]]] = {}


def _key(kind: str, p) -> tuple[str, str, float]:
    p = Path(p)
    return (kind, str(p), p.stat().st_mtime if p.exists() else 0.0)


def _todo(kind: str, paths) -> list[str]:
    out = []
    for p in map(str, paths):
        if _key(kind, p) not in _VERDICT and p not in out:
            out.append(p)
    return out


def prefetch(lefs=(), libs=(), verilogs=(), tech: Path | None = None) -> None:
    """Read all these files now, in one OpenROAD run (LEFs after `tech`, Liberty) and one
    Yosys session; the check_* calls then answer from the verdicts."""
    lefs, libs = _todo("lef", lefs), _todo("lib", libs)
    if (lefs and tech is not None) or libs:
        _read_openroad(lefs if tech is not None else [], libs, tech)
    vs = _todo("v", [Path(v).resolve() for v in verilogs])
    if vs:
        _read_slang(vs)


def _read_openroad(lefs: list[str], libs: list[str], tech: Path | None) -> None:
    from ..tools import openroad
    from ..tools.magic import ToolError
    first = [str(tech)] if lefs else []
    lefs = [p for p in lefs if p not in first]
    try:
        with tempfile.TemporaryDirectory(prefix="avlint-openroad-") as tmp:
            got = openroad.read_views(Path(tmp), lefs=first + lefs, libs=libs, name="read_views")
    except ToolError as e:
        raise BadInput((lefs or libs)[0], f"OpenROAD could not read it: {str(e).splitlines()[0][:300]}")
    for p in first + lefs:
        _VERDICT[_key("lef", p)] = _judge_lef(got.get(p, []))
    for p in libs:
        _VERDICT[_key("lib", p)] = _judge_liberty(got.get(p, []))


def _raise(kind: str, p: Path, tool: str) -> list[str]:
    faults, notes = _VERDICT[_key(kind, p)]
    if faults:
        raise BadInput(p, f"{tool} faults it: " + "; ".join(faults))
    return [f"{Path(p).name}: {n}" for n in notes]


# --------------------------------------------------------------------------- LEF
# Every ERROR or WARNING OpenROAD prints reading the file is a fault, but for these:
LEF_BENIGN = {
    "LEFPARS-2008": "an obsolete statement OpenROAD ignores (NOWIREEXTENSIONATPIN: Magic and the kit write it)",
    "ODB-0186": "a SITE the tech LEF lacks: rule lef.2 judges the SITE",
}
_LEFPARS = re.compile(r"\((LEFPARS-\d+)\)")


def _judge_lef(msgs) -> tuple[tuple[str, ...], tuple[str, ...]]:
    faults, notes = [], []
    for sev, mid, msg in msgs:
        if sev == "CRASH":
            notes.append(f"OpenROAD read_lef died reading it ({msg}): no verdict of the tool")
            continue
        inner = _LEFPARS.search(msg)
        if (inner.group(1) if inner else mid) in LEF_BENIGN:
            continue
        faults.append(f"[{sev} {mid}] {msg.split(' Problem can be ')[0]}"[:240])
    return tuple(faults), tuple(notes)


def check_lef(path: Path, tech: Path) -> list[str]:
    """BadInput naming the file (or the tech LEF) when OpenROAD's read_lef faults it: a
    syntax error (ODB-0219 with its LEFPARS id and line, ODB-0292 "LEF data ... is
    discarded"), an undefined layer (ODB-0176), a PORT without shapes (LEFPARS-2065) ...
    Returns notes (OpenROAD died reading it)."""
    path, tech = Path(path), Path(tech)
    if not path.exists():
        raise BadInput(path, "LEF file not found")
    prefetch(lefs=[path], tech=tech)
    return _raise("lef", tech, "OpenROAD read_lef") + _raise("lef", path, "OpenROAD read_lef")


# --------------------------------------------------------------------------- Liberty
# Its ERROR lines are faults (STA-0164 "<file> line N, syntax error"); its warnings are
# not: the checks (liberty.1, liberty.2) and `make sta` (any Warning fails) judge them.

def _judge_liberty(msgs) -> tuple[tuple[str, ...], tuple[str, ...]]:
    faults = tuple(f"[{sev} {mid}] {msg}"[:240] for sev, mid, msg in msgs if sev == "ERROR")
    said = "; ".join(f"[{s} {i}] {m}"[:160] for s, i, m in msgs if s == "WARNING") or "nothing"
    notes = tuple(f"OpenROAD read_liberty died reading it ({msg}) after: {said}: no verdict "
                  f"of the tool" for sev, _, msg in msgs if sev == "CRASH")
    return faults, notes


def check_liberty(paths) -> list[str]:
    """BadInput naming the first file OpenROAD's read_liberty faults.  Returns notes
    (OpenROAD died reading one)."""
    paths = [Path(p) for p in paths]
    for p in paths:
        if not p.exists():
            raise BadInput(p, "Liberty file not found")
    prefetch(libs=paths)
    notes = []
    for p in paths:
        notes += _raise("lib", p, "OpenROAD read_liberty")
    return notes


# --------------------------------------------------------------------------- Verilog
_SLANG = re.compile(r"^view(?P<k>\d+)\.v:(?P<line>\d+):(?P<col>\d+): error: (?P<msg>.*)$", re.M)
_MARK = re.compile(r"^@@FILE (\d+) ([01])$", re.M)     # file index, USE_POWER_PINS


def _read_slang(paths: list[str]) -> None:
    """read_slang of each file (copied under a plain name: a Yosys script cannot quote a
    path for it), as is and with USE_POWER_PINS, `design -reset` between; Yosys stops at
    the first file it rejects, and starts again after it."""
    from ..tools import yosys
    from ..tools.magic import ToolError
    from .verilog import yosys_error
    with tempfile.TemporaryDirectory(prefix="avlint-slang-") as tmp:
        for k, p in enumerate(paths):
            (Path(tmp) / f"view{k}.v").write_bytes(Path(p).read_bytes())
        start = 0
        while start < len(paths):
            lines = []
            for k in range(start, len(paths)):
                for flag, d in (("0", ""), ("1", " -D USE_POWER_PINS")):
                    lines += [f"log @@FILE {k} {flag}", f"read_slang{d} view{k}.v", "design -reset"]
            try:
                rc, log = yosys.run(Path(tmp), f"slang{start}", "\n".join(lines) + "\n")
            except ToolError as e:
                raise BadInput(paths[start], f"{e} (needed to read the Verilog as Yosys reads it)")
            marks = _MARK.findall(log)
            if rc == 0:
                done = len(paths)
            else:
                k, flag = (int(marks[-1][0]), marks[-1][1]) if marks else (start, "0")
                m = _SLANG.search(log)
                where = f"line {m['line']}, column {m['col']}: {m['msg']}" if m else yosys_error(log)
                defines = " -D USE_POWER_PINS" if flag == "1" else ""
                _VERDICT[_key("v", paths[k])] = ((f"Yosys read_slang{defines}: {where}",), ())
                done = k
            for j in range(start, done):
                _VERDICT.setdefault(_key("v", paths[j]), ((), ()))
            start = done + 1


def check_verilog(path: Path) -> None:
    """BadInput quoting Yosys (read_slang: line, column, message) when it rejects the file
    as written, with or without USE_POWER_PINS."""
    path = Path(path)
    if not path.exists():
        raise BadInput(path, "Verilog file not found")
    prefetch(verilogs=[path])
    faults, _ = _VERDICT[_key("v", path.resolve())]
    if faults:
        raise BadInput(path, faults[0])
