"""Verilog reader: ports and specify paths through Yosys (`read_verilog -specify -lib`, `write_json`).

Two things Yosys cannot read are dealt with before it sees the text, in a temporary file:
  * the kit's timing checks ($setuphold with delayed-signal arguments, $width with
    `&&&` conditions, $recrem ...) and specparam lines are syntax errors for Yosys.  They are
    timing checks, not path delays, and avlint compares path delays only, so their
    statements are removed;
  * `ifdef blocks are resolved here with USE_POWER_PINS defined (ports then include VPWR,
    VGND, VPB, VNB, like the Liberty pg_pins) so that each module is read once.
A module Yosys still rejects (the kit's lpflow_bleeder_1 uses `pulldown`) is taken out and
the rest read again; asking for it raises BadInput with Yosys's message.

    vf = read_verilog(path)            # VerilogFile, cached per (path, mtime)
    m = vf.module("sky130_fd_sc_hd__dfxtp_1")
    m.ports  -> {"CLK": "input", ...};  m.paths -> {("CLK", "Q", "posedge"), ...}
"""
from __future__ import annotations

import json
import re
import subprocess  # noqa: F401  (tests count the tool runs through it)
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..model import BadInput

DEFINES = ("USE_POWER_PINS",)

_DIRECTIVE = re.compile(r"^\s*`(ifdef|ifndef|elsif|else|endif|define|undef)\b[ \t]*(\w*)")
_TIMING_CHECK = re.compile(r"^[ \t]*\$\w+\s*\(.*?\)\s*;", re.M | re.S)
_SPECPARAM = re.compile(r"^[ \t]*specparam\b.*?;", re.M | re.S)
_MODULE = re.compile(r"^[ \t]*(?:macro)?module\s+([\w$]+)", re.M)


@dataclass
class Module:
    name: str
    ports: dict = field(default_factory=dict)   # name -> input/output/inout
    paths: set = field(default_factory=set)     # (src, dst, edge) edge in posedge/negedge/""
    text: str = ""                               # the module as read (after `ifdef resolution)


def preprocess(text: str, defines=DEFINES) -> str:
    """Resolve `ifdef/`ifndef/`else/`endif (line numbers kept: removed lines become empty)."""
    defs = set(defines)
    out, stack, active = [], [], True
    for line in text.split("\n"):
        m = _DIRECTIVE.match(line)
        if not m:
            out.append(line if active else "")
            continue
        kind, name = m.groups()
        if kind in ("ifdef", "ifndef"):
            cond = (name in defs) == (kind == "ifdef")
            stack.append((active, cond))
            active = active and cond
        elif kind in ("else", "elsif"):
            if not stack:
                raise ValueError("`else without `ifdef")
            parent, taken = stack[-1]
            cond = (not taken) and (kind == "else" or name in defs)
            stack[-1] = (parent, taken or cond)
            active = parent and cond
        elif kind == "endif":
            if not stack:
                raise ValueError("`endif without `ifdef")
            active = stack.pop()[0]
        elif kind == "define" and active:
            defs.add(name)
        elif kind == "undef" and active:
            defs.discard(name)
        out.append("")
    if stack:
        raise ValueError("unterminated `ifdef")
    return "\n".join(out)


def _strip(text: str) -> str:
    keep_lines = lambda m: "\n" * m.group(0).count("\n")
    return _SPECPARAM.sub(keep_lines, _TIMING_CHECK.sub(keep_lines, text))


def behaviour_text(text: str, defines=()) -> str:
    """The Verilog text with `ifdef resolved (by default without USE_POWER_PINS: the ports
    a Liberty cell's signal pins name) and the timing checks and specparams removed, for a
    tool that reads the behaviour (avlint/tools/yosys.py prove_equal)."""
    return _strip(preprocess(text, defines))


def _modules(text: str) -> dict[str, tuple[int, int]]:
    """module name -> (first line, last line), 0-based, of the preprocessed text."""
    lines = text.split("\n")
    out, cur, start = {}, None, 0
    for i, ln in enumerate(lines):
        m = _MODULE.match(ln)
        if m:
            cur, start = m.group(1), i
        elif cur and re.match(r"^\s*endmodule\b", ln):
            out[cur] = (start, i)
            cur = None
    return out


class VerilogFile:
    def __init__(self, path: Path, text: str):
        self.path = path
        try:
            pre = preprocess(text)
        except ValueError as e:
            raise BadInput(path, f"preprocessor: {e}")
        self.text = pre
        self.spans = _modules(pre)
        if not self.spans:
            raise BadInput(path, "no module in the Verilog file")
        self.errors: dict[str, str] = {}
        self.modules: dict[str, Module] = {}
        self._yosys()

    def _yosys(self):
        from ..tools import yosys
        from ..tools.magic import ToolError
        lines = _strip(self.text).split("\n")
        with tempfile.TemporaryDirectory(prefix="avlint-v-") as tmp:
            src, out = Path(tmp) / "in.v", Path(tmp) / "out.json"
            for _ in range(50):
                src.write_text("\n".join(lines))
                try:
                    rc, log = yosys.run(Path(tmp), "read", f"read_verilog -specify -lib {src.name}\n"
                                                          f"write_json {out.name}\n")
                except ToolError as e:
                    raise BadInput(self.path, f"{e} (needed to read specify blocks)")
                if rc == 0:
                    break
                m = re.search(r"in\.v:(\d+): ERROR: (.*)", log)
                bad = self._module_at(int(m.group(1)) - 1) if m else None
                if bad is None:
                    raise BadInput(self.path, "Yosys read_verilog: " + yosys_error(log))
                self.errors[bad] = f"Yosys read_verilog: line {int(m.group(1))}: {m.group(2)}"
                a, b = self.spans[bad]
                lines[a:b + 1] = [""] * (b - a + 1)
            else:
                raise BadInput(self.path, "Yosys rejected too many modules")
            data = json.loads(out.read_text())
        for name, md in data.get("modules", {}).items():
            if name not in self.spans:
                continue
            mod = Module(name)
            a, b = self.spans[name]
            mod.text = "\n".join(self.text.split("\n")[a:b + 1])
            bit = {}
            for pname, pd in md.get("ports", {}).items():
                mod.ports[pname] = pd["direction"]
                for k, bt in enumerate(pd["bits"]):
                    bit[bt] = pname if len(pd["bits"]) == 1 else f"{pname}[{k}]"
            for c in md.get("cells", {}).values():
                if c["type"] not in ("$specify2", "$specify3"):
                    continue
                par = c["parameters"]
                edge = ""
                if c["type"] == "$specify3" and int(par.get("EDGE_EN", "0"), 2):
                    edge = "posedge" if int(par.get("EDGE_POL", "0"), 2) else "negedge"
                for s in c["connections"]["SRC"]:
                    for d in c["connections"]["DST"]:
                        if s in bit and d in bit:
                            mod.paths.add((bit[s], bit[d], edge))
            self.modules[name] = mod

    def _module_at(self, line: int) -> str | None:
        for name, (a, b) in self.spans.items():
            if a <= line <= b:
                return name
        return None

    def module(self, name: str) -> Module:
        if name in self.errors:
            raise BadInput(self.path, f"module {name}: {self.errors[name]}")
        if name not in self.modules:
            raise BadInput(self.path, f"no module {name!r}")
        return self.modules[name]


def yosys_error(log: str) -> str:
    """Yosys's own words: its ERROR line, else the tail of its log."""
    errs = [l.strip() for l in log.splitlines() if "ERROR:" in l]
    return (errs[0] if errs else log.strip()[-400:])[:400]


@lru_cache(maxsize=None)
def _read(path: str, mtime: float) -> VerilogFile:
    p = Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise BadInput(p, "Verilog file not found")
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(p, f"unreadable Verilog file: {e}")
    if not text.strip():
        raise BadInput(p, "empty Verilog file")
    return VerilogFile(p, text)


def read_verilog(path: Path) -> VerilogFile:
    path = Path(path)
    return _read(str(path), path.stat().st_mtime if path.exists() else 0.0)
