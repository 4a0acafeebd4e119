"""Driver of netgen LVS with the kit's sky130A_setup.tcl.

netgen's JSON has no pass flag, and a W or L mismatch still prints "Circuits
match uniquely": a cell passes only when the circuits match, the pins match, and
no property error, bad net or bad element is reported.

netgen goes on after a netlist it cannot read (a missing or empty file, a file without
the cell): its own word in the log (FAULTS) and a check of the files before the run
become model.BadInput naming the file.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from pathlib import Path

from ..model import pdk_root, BadInput
from .magic import ToolError

# What netgen 1.5.321 prints when it cannot read a netlist (tried here on a missing file,
# an empty file and a file without the cell); {file}: the file the message names.
FAULTS = (
    (re.compile(r"Cannot find cell (?P<cell>\S+) in file (?P<file>\S+)"), "netgen: no cell {cell} in this netlist"),
    (re.compile(r"ReadNetlist: unable to find file '(?P<file>[^']*)'"), "netgen: netlist not found"),
    (re.compile(r"ReadNetlist: don't know type of file '(?P<file>[^']*)'"),
     "netgen: not a netlist it can read (empty, or no .subckt)"),
)


def _check_inputs(*files: Path) -> None:
    for f in files:
        f = Path(f)
        if not f.is_file():
            raise BadInput(f, "netlist not found")
        if not f.read_text(errors="replace").strip():
            raise BadInput(f, "empty netlist")


def _check_log(log: str, files: list[Path], where: Path) -> None:
    """BadInput for the first fault netgen's log names (the file as given to netgen)."""
    by_name = {str(f): f for f in files} | {Path(f).name: f for f in files}
    for line in log.splitlines():
        for rx, text in FAULTS:
            m = rx.search(line)
            if m:
                g = m.groupdict()
                path = by_name.get(g["file"], by_name.get(Path(g["file"]).name, Path(g["file"])))
                raise BadInput(path, text.format(**g) + f" (log {where})")


def setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def lvs(layout_spice: Path, layout_top: str, ref: Path, ref_top: str, report: Path) -> dict:
    if not shutil.which("netgen"):
        raise ToolError("netgen not found on PATH")
    report = Path(report).resolve()
    layout_spice, ref = Path(layout_spice).resolve(), Path(ref).resolve()
    _check_inputs(layout_spice, ref)
    js = report.with_suffix(".json")
    for f in (report, js):
        if f.exists():
            f.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice} {layout_top}", f"{ref} {ref_top}",
           str(setup()), str(report), "-json"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=report.parent, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    report.with_suffix(".log").write_text(log)
    _check_log(log, [layout_spice, ref], report.with_suffix(".log"))
    if not report.exists():
        raise ToolError(f"netgen wrote no report: {p.stderr[-800:]}")
    return judge(report.read_text(), js if js.exists() else None)


def lvs_files(layout_spice: Path, layout_top: str, refs: list[Path], ref_top: str,
              report: Path) -> dict:
    """LVS of a block: the schematic side read from several files into one netlist, in
    order (cell libraries first, e.g. the kit's spice and our CDL, then the block's
    Verilog), as netgen reads a block's sources; judged as lvs() judges."""
    if not shutil.which("netgen"):
        raise ToolError("netgen not found on PATH")
    report = Path(report).resolve()
    js = report.with_suffix(".json")
    for f in (report, js):
        if f.exists():
            f.unlink()
    kind = {".v": "verilog", ".sv": "verilog"}
    refs = [Path(r).resolve() for r in refs]
    _check_inputs(layout_spice, *refs)
    lines = [f"set c1 [readnet spice {{{Path(layout_spice).resolve()}}}]",
             f"set c2 [readnet {kind.get(refs[0].suffix, 'spice')} {{{refs[0]}}}]"]
    lines += [f"readnet {kind.get(r.suffix, 'spice')} {{{r}}} $c2" for r in refs[1:]]
    lines.append(f'lvs "$c1 {layout_top}" "$c2 {ref_top}" {{{setup()}}} {{{report}}} -json')
    script = report.with_suffix(".tcl")
    script.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["netgen", "-batch", "source", str(script)], capture_output=True,
                       text=True, cwd=report.parent, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    report.with_suffix(".log").write_text(log)
    _check_log(log, [Path(layout_spice).resolve(), *refs], report.with_suffix(".log"))
    if not report.exists():
        raise ToolError(f"netgen wrote no report: {(p.stdout + p.stderr)[-800:]}")
    return judge(report.read_text(), js if js.exists() else None)


def judge(text: str, js: Path | None) -> dict:
    """Read a netgen report; return {"match": bool, "problems": [...]}."""
    problems = []
    low = text.lower()
    if "circuits match uniquely" not in low:
        problems.append("circuits do not match uniquely")
    # "with port errors": a pin of a subcell on one side only (a block's extraction makes
    # every text label of a subcell a port); "failed matching" / "failed to match": a
    # subcell netgen could not match (it flattens it and may still match the top)
    for phrase in ("property errors were found", "do not match", "failed pin matching",
                   "netlists do not match", "mismatch", "port errors", "failed matching",
                   "failed to match"):
        if phrase in low:
            problems.append(f"report says: {phrase}")
    if js is not None:
        data = json.loads(js.read_text())
        for circ in data if isinstance(data, list) else [data]:
            for key in ("badnets", "badelements", "properties"):
                v = circ.get(key)
                if v:
                    problems.append(f"{key}: {len(v)}")
            pins = circ.get("pins")
            if pins and isinstance(pins, list) and len(pins) == 2:
                a, b = pins
                if sorted(map(str, a)) != sorted(map(str, b)):
                    problems.append(f"pins differ: {a} vs {b}")
    return {"match": not problems, "problems": problems}
