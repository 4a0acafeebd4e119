"""Thin driver of Magic in batch (sky130A tech).

Every function writes a Tcl script into the run folder, runs
`magic -dnull -noconsole -rcfile sky130A.magicrc script.tcl` there, keeps the log
next to it and reads results back from files the script wrote.  A Tcl error ends a
Magic script silently, so each script writes a marker file as its last act and
the driver fails when the marker is missing.

Magic reads a bad layout without failing: an empty, truncated or garbled .mag gives
"format error" and an empty new cell, which extracts to nothing, writes an empty LEF and
is DRC clean.  So each function checks its inputs before the run (check_mag, a GDS that
is missing or empty) and reads Magic's own word in the log after it (FAULTS): either
raises model.BadInput naming the file and the fault.  Each function also deletes its own
outputs (and any .ext) before the run, so a stale file can never stand in for a fresh one.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from ..model import pdk_root, BadInput


class ToolError(RuntimeError):
    pass


def rcfile() -> Path:
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


# What Magic 8.3 (rev 629) prints when it cannot read an input, tried here on an empty, a
# truncated and a garbled .mag, a .mag with an unknown layer, a `use` of a missing cell, a
# missing .mag and an empty / non-GDS file given to `gds read`.  {cell}: the cell named in
# the message.  None of them appears in the log of a good run.
FAULTS = (
    (re.compile(r"^File (?P<cell>\S+) contained format error"), "Magic: format error reading the layout"),
    (re.compile(r"^Expected (?P<what>.+ but saw.*)"), "Magic: expected {what}"),
    (re.compile(r"^Cell (?P<cell>\S+) couldn't be read"),
     "Magic: cell {cell} couldn't be read (no {cell}.mag in the run folder or on Magic's search path)"),
    (re.compile(r'Unrecognized layer \(type\) name "(?P<what>[^"]*)"'), "Magic: unknown layer {what!r}"),
    (re.compile(r"^Failed on cell (?P<cell>\S+?)\.?$"), "Magic: failed to read the subtree of cell {cell}"),
    (re.compile(r"^Error while reading cell (?P<what>.+)"), "Magic: GDS read error: cell {what}"),
    (re.compile(r"^Creating new cell"), "Magic: created an empty new cell in place of the layout"),
    (re.compile(r"There is nothing here to extract"), "Magic: nothing here to extract (empty layout)"),
)
_READ = re.compile(r"^Cell (?P<cell>\S+) read from (?:current working directory|path (?P<dir>\S+))")
_FILE = "avlint-input: "    # a line the scripts print before each GDS they read


def log_faults(log: str, workdir: Path) -> list[tuple[Path, str]]:
    """[(file, fault)] for every fault line of a Magic log: the file is the .mag of the cell
    the message names (where Magic read it from, else the run folder) or the GDS the script
    announced last.  Sorted in FAULTS order, the most telling first."""
    workdir = Path(workdir)
    where: dict[str, Path] = {}
    last, out = None, []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith(_FILE):
            last = Path(line[len(_FILE):])
            continue
        m = _READ.match(line)
        if m:
            last = Path(m["dir"] or workdir) / f"{m['cell']}.mag"
            where[m["cell"]] = last
            continue
        for rank, (rx, text) in enumerate(FAULTS):
            m = rx.search(line)
            if m:
                g = m.groupdict()
                cell = g.get("cell")
                if cell:
                    path = where.get(cell, workdir / f"{cell}.mag")
                else:   # names no cell: the file read last, or the one the last fault named
                    path = last or (out[-1][1] if out else workdir)
                out.append((rank, path, text.format(**g)))
                break
    return [(p, t) for _, p, t in sorted(out, key=lambda x: x[0])]


def run_tcl(workdir: Path, name: str, body: str) -> str:
    """Run `body` in workdir; BadInput when Magic's log says an input could not be read
    (the first fault, every fault in the message), ToolError when the script did not end."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    marker = workdir / f".{name}.done"
    if marker.exists():
        marker.unlink()
    script = workdir / f"{name}.tcl"
    script.write_text(body + f'\nset _f [open "{marker.name}" w]; puts $_f ok; close $_f\nquit -noprompt\n')
    if not shutil.which("magic"):
        raise ToolError("magic not found on PATH")
    # one stream, in the order Magic wrote it: a fault is told by the file read before it
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
                       cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL, env={**os.environ, "PDK_ROOT": str(pdk_root().parent)})
    log = p.stdout
    (workdir / f"{name}.log").write_text(log)
    faults = log_faults(log, workdir)
    if faults:
        path = faults[0][0]
        what = "; ".join(dict.fromkeys(f for p_, f in faults if p_ == path))
        others = sorted({str(p_) for p_, _ in faults if p_ != path})
        raise BadInput(path, what + (f" (also in {', '.join(others)})" if others else "")
                       + f" (log {workdir / (name + '.log')})")
    if not marker.exists():
        tail = "\n".join(log.splitlines()[-15:])
        raise ToolError(f"magic script {script} did not finish (see {name}.log):\n{tail}")
    marker.unlink()
    return log


def check_mag(path: Path) -> Path:
    """A .mag Magic can read as a whole: present, not empty, `magic` on its first line, the
    kit's `tech` line, `<< end >>` as its last line (a truncated file has none); then the
    project's .mag reader (readers/mag.py) reads its ports.  BadInput names the fault."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(path, "layout not found (run `avlint build` first)")
    lines = [l.strip() for l in path.read_text(errors="replace").splitlines()]
    body = [l for l in lines if l]
    if not body:
        raise BadInput(path, "empty .mag file")
    if body[0] != "magic":
        raise BadInput(path, f"not a Magic .mag file: first line {body[0][:60]!r}, expected 'magic'")
    tech = pdk_root().name
    techs = [l.split()[1] for l in body if l.split()[0] == "tech" and len(l.split()) > 1]
    if techs != [tech]:
        raise BadInput(path, f"tech line {' '.join(techs) or 'missing'}, expected 'tech {tech}'")
    if body[-1] != "<< end >>":
        raise BadInput(path, f"truncated .mag: last line {body[-1][:60]!r}, expected '<< end >>' "
                             f"(line {len(lines)})")
    from ..readers import mag as magr
    magr.read_ports(path)
    return path


def mag_property(path: Path, key: str) -> str | None:
    """The value of `string <key> ...` in a .mag's properties (FIXED_BBOX, LEFclass), or None."""
    for line in Path(path).read_text(errors="replace").splitlines():
        t = line.split(None, 2)
        if len(t) == 3 and t[0] == "string" and t[1] == key:
            return t[2].strip()
    return None


def _fresh(workdir: Path, *names: str, ext: bool = True) -> None:
    """Delete a run's own outputs (and every .ext: Magic's ext2spice reads a stale one when
    extraction writes nothing) before the run."""
    workdir = Path(workdir)
    for n in names:
        (workdir / n).unlink(missing_ok=True)
    if ext:
        for f in workdir.glob("*.ext"):
            f.unlink()


def _written(path: Path, what: str) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise ToolError(f"{what}: Magic wrote no {path} (see the log beside it)")
    return path


def write_gds(workdir: Path, cell: str) -> Path:
    """Load <cell>.mag from workdir and write <cell>.gds from it."""
    check_mag(Path(workdir) / f"{cell}.mag")
    _fresh(workdir, f"{cell}.gds", ext=False)
    run_tcl(workdir, "gds", f"drc off\nload {cell}\nselect top cell\ngds write {cell}.gds")
    return _written(Path(workdir) / f"{cell}.gds", "gds write")


def _gds_reads(files) -> str:
    """Tcl reading GDS files (read-only cells, as a block's merged GDS gives them); each
    file is checked first and announced in the log, so a read error names it."""
    if files is None:
        return ""
    files = [files] if isinstance(files, (str, Path)) else list(files)
    out = "gds readonly true\n"
    for f in files:
        f = Path(f).resolve()
        if not f.is_file():
            raise BadInput(f, "GDS not found")
        if f.stat().st_size == 0:
            raise BadInput(f, "empty GDS file")
        out += f'puts "{_FILE}{f}"\ngds read {f}\n'
    return out


def drc_full(workdir: Path, top: str, *, from_gds: Path | list[Path] | None = None,
             flatten: bool = False) -> dict:
    """Magic drc(full) on `top`; returns {"count": n, "by_rule": {why: n}}.
    Errors are counted box by box from `drc listall why` (drc count undercounts).
    from_gds: GDS file(s) read first (the top itself, or the subcells of a top .mag).
    flatten: check a flattened copy of the top (every shape of every cell in one plane,
    as a block's sign-off does), not the hierarchy."""
    workdir = Path(workdir)
    if (workdir / f"{top}.mag").exists():
        check_mag(workdir / f"{top}.mag")
    elif from_gds is None:
        raise BadInput(workdir / f"{top}.mag", "layout not found")
    reads = _gds_reads(from_gds)
    load = f"{reads}load {top}"
    if flatten:
        load += f"\nselect top cell\nflatten {top}_flat\nload {top}_flat"
        top = f"{top}_flat"
    out = f"{top}.drc.txt"
    _fresh(workdir, out, ext=False)
    body = f"""
drc off
{load}
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set res [drc listall why]
set f [open "{out}" w]
foreach {{why boxes}} $res {{ puts $f "[llength $boxes]\\t$why\\t[lrange $boxes 0 3]" }}
close $f
"""
    run_tcl(workdir, f"drc_{top}", body)
    by, boxes = {}, {}
    for line in (workdir / out).read_text().splitlines():
        n, why, where = (line.split("\t") + [""])[:3]
        by[why] = by.get(why, 0) + int(n)
        boxes.setdefault(why, where)
    return {"count": sum(by.values()), "by_rule": by, "first_boxes": boxes}


def extract_lvs(workdir: Path, cell: str) -> Path:
    """Extract <cell> for LVS: writes <cell>.lvs.spice (ext2spice lvs, no parasitics).
    (`extract path` and `ext2spice -p` wrote nothing here: extract in workdir.)"""
    check_mag(Path(workdir) / f"{cell}.mag")
    _fresh(workdir, f"{cell}.lvs.spice")
    body = f"""
drc off
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice -o {cell}.lvs.spice
"""
    run_tcl(workdir, "extract_lvs", body)
    return _written(Path(workdir) / f"{cell}.lvs.spice", "LVS extraction")


def extract_hier(workdir: Path, top: str, gds: list[Path], *, connectivity_only: bool = False) -> Path:
    """Extract the top <workdir>/<top>.mag hierarchically for LVS, its subcells read from
    the GDS files first, as a block's merged GDS holds them.  (Measured here: a subcell's
    text becomes a port when a pin shape, datatype 16, lies under it, and every text does
    in a cell whose GDS has no pin shape at all.)  `extract unique notopports` first, as
    for a block: below the top, labels of one name on disconnected nets become distinct
    nets, so no label joins what metal does not.  `extract do local` keeps every .ext in
    workdir (never beside a kit file).  Writes <top>.lvs.spice (a .subckt per subcell,
    the top last).  connectivity_only: no capacitance, coupling, resistance or length
    extracted (LVS reads none of them): a routed block of 1,000 cells took 370 s with them,
    8 s without.  The top may also come from the GDS files (no <top>.mag in workdir)."""
    workdir = Path(workdir)
    if (workdir / f"{top}.mag").exists():
        check_mag(workdir / f"{top}.mag")
    skip = ("extract no capacitance\nextract no coupling\nextract no resistance\n"
            "extract no length\n" if connectivity_only else "")
    reads = _gds_reads(gds)
    body = f"""
drc off
{reads}load {top}
select top cell
extract do local
{skip}extract unique notopports
extract all
ext2spice lvs
ext2spice -o {top}.lvs.spice
"""
    _fresh(workdir, f"{top}.lvs.spice")
    run_tcl(workdir, "extract_hier", body)
    return _written(workdir / f"{top}.lvs.spice", "hierarchical extraction")


def extract_rc(workdir: Path, cell: str, mag: Path | None = None) -> Path:
    """RC extraction: writes <cell>.pex.spice with parasitic C (cthresh 0) and R.  The
    layout is <cell>.mag in workdir, or `mag` read where it lies (a kit cell: its .ext
    files still go to workdir)."""
    check_mag(Path(mag) if mag is not None else Path(workdir) / f"{cell}.mag")
    where = f"load {mag}\nselect top cell\nextract path ." if mag is not None else \
        f"load {cell}\nselect top cell"
    body = f"""
drc off
{where}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.pex.spice
"""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    _fresh(workdir, f"{cell}.pex.spice", f"{cell}.sim", f"{cell}.res.ext")
    run_tcl(workdir, "extract_rc", body)
    return _written(Path(workdir) / f"{cell}.pex.spice", "RC extraction")


def lef_write(workdir: Path, cell: str) -> tuple[Path, Path]:
    """<cell>.lef with -toplayer (the kit's shape) and <cell>.full.lef with every layer of
    each pin (where a pin's li1 geometry can be read when its net also runs on met1)."""
    check_mag(Path(workdir) / f"{cell}.mag")
    _fresh(workdir, f"{cell}.lef", f"{cell}.full.lef", ext=False)
    run_tcl(workdir, "lef", f"drc off\nload {cell}\nselect top cell\nlef write {cell}.lef -toplayer\n"
                            f"lef write {cell}.full.lef")
    return (_written(Path(workdir) / f"{cell}.lef", "lef write"),
            _written(Path(workdir) / f"{cell}.full.lef", "lef write"))
