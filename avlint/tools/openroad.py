"""Thin driver of OpenROAD in batch (`openroad -exit -no_init`).

`run` writes a Tcl script (or, with python=True, a Python script for `openroad -python`,
which reaches odb objects Tcl cannot unpack) into the run folder, runs OpenROAD there and
keeps the log next to it as <name>.log.  Each script ends by writing a marker file: the
driver fails with a ToolError naming the script when the marker is missing, the exit status
is not zero, or the log holds an `[ERROR XXX-NNNN]` line whose id the caller did not ask to
collect.  Collected error lines are returned to the caller, who decides what they mean
(pin access: DRT-0073 "No access point" is a finding, not a crash of the harness).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .magic import ToolError

# Helpers for `openroad -python` scripts (prepend to the body): Tcl through the Design with
# errors as values.
PY_PRELUDE = r'''
def tcl(design, cmd):
    """Run a Tcl command: (ok, message).  evalTclString returns an error's text, never raises."""
    r = design.evalTclString("if {[catch {%s} _m]} {set _r [list 1 $_m]} else {set _r [list 0 {}]}" % cmd)
    return r[:1] == "0", r[2:].strip("{} ")


def must(design, cmd):
    ok, msg = tcl(design, cmd)
    if not ok:
        raise RuntimeError(f"{cmd}: {msg}")
'''

_ERROR = re.compile(r"^\[ERROR (?P<id>[A-Z]+-\d+)\]\s*(?P<msg>.*)$")


@dataclass
class Result:
    log: str
    script: Path
    collected: list[tuple[str, str]] = field(default_factory=list)   # (id, message)


def _marker_tail(marker: str, python: bool) -> str:
    if python:
        return f"\nwith open({marker!r}, 'w') as _f:\n    _f.write('ok\\n')\n"
    return f'\nset _f [open "{marker}" w]; puts $_f ok; close $_f\n'


def run(workdir: Path, name: str, body: str, *, python: bool = False,
        collect: tuple[str, ...] = (), collect_all: bool = False,
        threads: int | None = None) -> Result:
    """Run one script in `workdir`; returns the log and the collected `[ERROR id]` lines.

    `collect` lists error ids (e.g. "DRT-0073") that the caller reads from the log instead
    of failing on (collect_all: every id, for a caller that judges them all itself);
    OpenROAD's command still fails at such an error, so a script that wants to go on must
    catch it itself."""
    exe = shutil.which("openroad")
    if not exe:
        raise ToolError("openroad not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    marker = workdir / f".{name}.done"
    if marker.exists():
        marker.unlink()
    script = workdir / (f"{name}.py" if python else f"{name}.tcl")
    script.write_text(body.rstrip("\n") + "\n" + _marker_tail(marker.name, python))
    cmd = [exe, "-exit", "-no_init", "-no_splash"]
    if threads:
        cmd += ["-threads", str(threads)]
    if python:
        cmd.append("-python")
    cmd.append(script.name)
    p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    collected, unexpected = [], []
    for line in log.splitlines():
        m = _ERROR.match(line.strip())
        if m:
            (collected if collect_all or m["id"] in collect else unexpected).append((m["id"], m["msg"]))
    done = marker.exists()
    if done:
        marker.unlink()
    if p.returncode != 0 or not done or unexpected:
        tail = "\n".join(log.splitlines()[-15:])
        why = (f"printed {unexpected[0][0]}: {unexpected[0][1]}" if unexpected else
               f"exited with status {p.returncode}" if p.returncode else "did not finish")
        raise ToolError(f"openroad script {script} {why} (see {name}.log):\n{tail}")
    return Result(log=log, script=script, collected=collected)


# --------------------------------------------------------------------------- view files as
# OpenROAD reads them (avlint/readers/downstream.py)

_MESSAGE = re.compile(r"^\[(?P<sev>WARNING|ERROR) (?P<id>[A-Z]+-\d+)\]\s*(?P<msg>.*)$")


def read_views(workdir: Path, lefs=(), libs=(), name: str = "read_views") -> dict[str, list[tuple[str, str, str]]]:
    """OpenROAD's own readers on view files: `read_lef` of each LEF in the order given (the
    tech LEF first), then `read_liberty` of each Liberty file, each command caught so that
    one bad file does not hide the next.  Returns {file as given: [(severity, id, message)]}
    of every WARNING and ERROR OpenROAD printed while reading that file (a message's
    continuation lines joined to it; a caught failure without an ERROR line becomes
    ("ERROR", "TCL", its text)).  When OpenROAD dies reading a file (it segfaults on some
    Liberty files), that file gets ("CRASH", "", how) and the files after it are read in a
    new run.  The caller judges which of them are faults.  ToolError when OpenROAD cannot
    be run at all."""
    files = [("read_lef", str(p)) for p in lefs] + [("read_liberty", str(p)) for p in libs]
    out: dict[str, list] = {p: [] for _, p in files}
    start = 0
    while start < len(files):
        body = []
        for k in range(start, len(files)):
            cmd, p = files[k]
            body += [f'puts "@@FILE {k}"',
                     f'if {{[catch {{{cmd} {_tcl(p)}}} _m]}} {{ puts "@@FAIL {k} [string map {{"\\n" " "}} $_m]" }}']
        run_name = f"{name}_{start}" if start else name
        try:
            log, crashed = run(workdir, run_name, "\n".join(body), collect_all=True).log, None
        except ToolError as e:
            logf = Path(workdir) / f"{run_name}.log"
            if not logf.exists():
                raise
            log, crashed = logf.read_text(), str(e).splitlines()[0]
        cur, last = None, None
        for line in log.splitlines():
            if line.startswith("@@FILE "):
                cur, last = int(line.split()[1]), None
                continue
            if line.startswith("@@FAIL "):
                idx, _, msg = line[len("@@FAIL "):].partition(" ")
                p = files[int(idx)][1]
                if not any(sev == "ERROR" for sev, _, _ in out[p]):
                    out[p].append(["ERROR", "TCL", msg.strip()])
                last = None
                continue
            m = _MESSAGE.match(line.strip())
            if m and cur is not None:
                last = [m["sev"], m["id"], m["msg"].strip()]
                out[files[cur][1]].append(last)
            elif last is not None and line.strip() and not line.startswith(("[", "@@", "Signal ", "Stack trace")):
                last[2] += " " + line.strip()
            else:
                last = None
        if crashed is None:
            break
        at = cur if cur is not None else start
        how = re.sub(r"^openroad script \S+ | \(see \S+\)", "", crashed).rstrip(":")
        out[files[at][1]].append(["CRASH", "", how])
        start = at + 1
    return {p: [tuple(x) for x in msgs] for p, msgs in out.items()}


# --------------------------------------------------------------------------- Liberty as the
# tools see it (avlint/toolmodel.py)

def _tcl(p) -> str:
    return "{" + str(Path(p).resolve()) + "}"


def _views(lefs, libs) -> list[str]:
    return [f"read_lef {_tcl(p)}" for p in lefs] + [f"read_liberty {_tcl(p)}" for p in libs]


_EQUIV_HEAD = re.compile(r"^The following (\d+) cells are equivalent to (\S+)")


def parse_equiv(text: str) -> list[str]:
    """The cells one `report_equiv_cells` table lists (a leading '*', the cells the report
    marks as left out of sizing, stripped), in its order: the rows between the table's
    second '=====' rule and its '-----' rule."""
    n, rules, out = None, 0, []
    for l in text.splitlines():
        m = _EQUIV_HEAD.match(l.strip())
        if m:
            n, rules, out = int(m.group(1)), 0, []
        elif n is not None and l.startswith("====="):
            rules += 1
        elif n is not None and l.startswith("-----"):
            break
        elif n is not None and rules == 2 and l.strip():
            out.append(l.split()[0].lstrip("*"))
    if n is None:
        raise ToolError(f"report_equiv_cells printed no table:\n{text[-500:]}")
    if len(out) != n:
        raise ToolError(f"report_equiv_cells announced {n} cells and listed {len(out)}:\n{text[-800:]}")
    return out


def equiv_cells(workdir: Path, lefs: list[Path], libs: list[Path], cells: list[str],
                match_footprint: bool = False, report_all: bool = False,
                name: str = "equiv") -> dict[str, list[str]]:
    """OpenROAD's `report_equiv_cells` for each cell: {cell: the cells it lists, the cell
    itself included}.  report_all (-all): OpenSTA's whole equivalence class (same ports,
    functions, ff groups and arcs; a dont_use cell is in none), footprints not looked at
    even with match_footprint; without it, the cells the resizer may swap in (with
    match_footprint: only those of the cell's footprint).  The design is one unconnected
    instance of each cell (the command needs a linked block); lefs and libs are read in the
    order given."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    top = f"avlint_{name}"
    (workdir / f"{name}.v").write_text(f"module {top} ();\n" + "".join(
        f"  {c} u{k} ();\n" for k, c in enumerate(cells)) + "endmodule\n")
    flag = (" -all" if report_all else "") + (" -match_cell_footprint" if match_footprint else "")
    body = _views(lefs, libs) + [f"read_verilog {name}.v", f"link_design {top}"]
    for c in cells:
        body += [f'puts "@@ {c}"', f"report_equiv_cells{flag} {c}"]
    res = run(workdir, name, "\n".join(body))
    out = {}
    for part in res.log.split("@@ ")[1:]:
        cell, _, rep = part.partition("\n")
        out[cell.strip()] = parse_equiv(rep)
    missing = [c for c in cells if c not in out]
    if missing:
        raise ToolError(f"report_equiv_cells gave nothing for {missing} (see {workdir}/{name}.log)")
    return out


def resize_steps(workdir: Path, lefs: list[Path], libs: list[Path], verilog: str, top: str,
                 setup: list[str], steps: list[str], name: str = "resize") -> dict[str, dict[str, str]]:
    """Run `setup` (floorplan, placement, constraints: Tcl lines after link_design), then each
    of `steps` (resizer commands, one Tcl line each) on the design the step before left.
    Returns {"start" and each step: {instance: master}} read after it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.v").write_text(verilog)
    body = _views(lefs, libs) + [f"read_verilog {name}.v", f"link_design {top}"] + list(setup)
    body += ["proc _avlint_masters {tag} {",
             '  foreach i [get_cells *] { puts "@@M $tag [get_full_name $i] [get_property $i ref_name]" }',
             "}", "_avlint_masters start"]
    for k, s in enumerate(steps):
        body += [s, f"_avlint_masters step{k}"]
    res = run(workdir, name, "\n".join(body))
    tags = {"start": "start", **{f"step{k}": s for k, s in enumerate(steps)}}
    out = {s: {} for s in tags.values()}
    for l in res.log.splitlines():
        if l.startswith("@@M "):
            _, tag, inst, master = l.split()
            out[tags[tag]][inst] = master
    return out
