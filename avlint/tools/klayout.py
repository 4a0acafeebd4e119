"""Driver of the kit's KLayout DRC deck sky130A_mr.drc.

The deck checks nothing unless its rule groups are switched on: we always pass
feol, beol and offgrid.  The result is judged by counting the <item> entries of
the report database, never by KLayout's exit code.

KLayout exits 0 when the deck cannot read its input: the deck's ERROR lines (READ_FAULTS)
and a report checking another top cell become model.BadInput naming the GDS.  The deck
takes its top cell as `top_cell` (sky130A_mr.drc: `source($input, $top_cell)`).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..model import pdk_root, BadInput
from .magic import ToolError

# The deck's ERROR lines when it cannot read its input (KLayout 0.30.8, tried here on an
# empty file, a missing file and a top cell the GDS does not hold).
READ_FAULTS = re.compile(r"ERROR: .*'source': (?P<what>.*?(?:Stream has unknown format|Unable to open file|"
                         r"not found in input layout).*?)(?: in Layout::read| in Executable::execute|$)")


def deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def drc(gds: Path, top: str, report: Path, threads: int = 2) -> dict:
    if not shutil.which("klayout"):
        raise ToolError("klayout not found on PATH")
    report, gds = Path(report), Path(gds)
    read_gds(gds, top)
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true",
           "-rd", "offgrid=true", "-rd", f"thr={threads}"]
    p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    report.with_suffix(".log").write_text(log)
    m = READ_FAULTS.search(log)
    if m:
        raise BadInput(gds, f"KLayout: {m['what']} (log {report.with_suffix('.log')})")
    if not report.exists():
        raise ToolError(f"KLayout DRC wrote no report for {gds}: {p.stderr[-800:]}")
    checked = (ET.parse(report).getroot().findtext("top-cell") or "").strip()
    if checked != top:
        raise BadInput(gds, f"KLayout checked top cell {checked!r}, not {top!r}")
    return count_items(report)


def read_gds(path: Path, cell: str):
    """The GDS as klayout.db reads it (the one GDS reader, readers/gds.read_layout), holding
    `cell` as a top cell; BadInput naming the file when it is missing, empty, unreadable or
    its top cells are others."""
    from ..readers.gds import read_layout
    path = Path(path)
    ly = read_layout(str(path), path.stat().st_mtime if path.is_file() else 0.0)
    tops = sorted(c.name for c in ly.top_cells())
    if cell not in tops:
        held = "holds it below another cell" if ly.cell(cell) is not None else "holds no such cell"
        raise BadInput(path, f"top cell(s) {', '.join(tops) or 'none'}, expected {cell} ({held})")
    return ly


def count_items(lyrdb: Path) -> dict:
    root = ET.parse(lyrdb).getroot()
    by = Counter()
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        by[cat] += 1
    return {"count": sum(by.values()), "by_rule": dict(sorted(by.items()))}


def assemble(top: str, insts, sources: dict[str, Path], out: Path) -> Path:
    """Write a GDS of `insts` (layout.geom.Inst, DU coordinates) by placing each cell's own
    GDS as it is, the way a placer's merged GDS does (no layer is regenerated, so an
    implant gap between neighbours stays a gap).  sources: cell name -> GDS holding it."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    topc = ly.create_cell(top)
    cells = {}
    read = {}
    for name in sorted({i.cell for i in insts}):
        if sources[name] not in read:
            read[sources[name]] = _read_any(sources[name])
        src = read[sources[name]]
        sc = src.cell(name)
        if sc is None:
            raise BadInput(sources[name], f"holds no cell {name}")
        c = ly.create_cell(name)
        c.copy_tree(sc)
        cells[name] = c
    nm = 5  # 1 DU = 0.005 um = 5 nm
    rot = {"N": (0, False), "FN": (2, True), "FS": (0, True), "S": (2, False)}
    for i in insts:
        r, m = rot[i.orient]
        w, h = i.width * nm, i.height * nm
        dx = {"N": 0, "FN": w, "FS": 0, "S": w}[i.orient]
        dy = {"N": 0, "FN": 0, "FS": h, "S": h}[i.orient]
        t = db.Trans(r, m, i.x * nm + dx, i.y * nm + dy)
        topc.insert(db.CellInstArray(cells[i.cell].cell_index(), t))
    ly.write(str(out))
    return out


def _read_any(path: Path):
    """A GDS read by klayout.db (a library such as the kit's: any cell may be top)."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BadInput(path, "GDS not found" if not path.is_file() else "empty GDS file")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise BadInput(path, f"KLayout cannot read it: {str(e).split(' in Layout.read')[0]}")
    return ly
