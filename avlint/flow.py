"""Build and verify our cells: generate, DRC (Magic + KLayout), LVS, post-extraction sim.

    avlint build CELL ...|all      build/<cell>/<cell>.mag and build/<cell>/<cell>.gds
    avlint drc   CELL ...|all      0 errors wanted between taps and in the abutment array
    avlint lvs   CELL ...|all      netgen match against cells/<cell>/<cell>.cdl
    avlint sim   CELL ...|all      conversion / function after RC extraction at tt and ss

Every step prints one progress line per cell and writes build/<cell>/<N>_<step>.json.
drc, lvs and lef run in a clean folder of their own (build/<cell>/<step>/); a step first
removes its old record, so one that fails leaves none.  Bad input (a layout Magic cannot
read, a GDS without the cell, a missing or empty CDL, an unknown cell) is model.BadInput:
exit 2 with the file and the fault.
"""
from __future__ import annotations

import dataclasses
import importlib.util
import json
import re
import shutil
import time
from contextlib import contextmanager
from pathlib import Path

from . import CELLS, BUILD
from .model import BadInput, kit_dir
from .tools import magic, klayout, netgen
from . import lefwrite
from .lefwrite import pins_on_layer  # noqa: F401  (flow.pins_on_layer, as before)
from layout.geom import Cell, Inst, write_mag, atomic_write
from layout.draw import finish

STEPS = {"build": 1, "drc": 2, "lvs": 3, "sim": 4, "lef": 5}


def all_cells() -> list[str]:
    return sorted(p.parent.name for p in CELLS.glob("*/gen.py"))


def resolve(names: list[str]) -> list[str]:
    if not names or names == ["all"]:
        return all_cells()
    known = set(all_cells())
    for n in names:
        if n not in known:
            raise BadInput(CELLS / n / "gen.py", f"unknown cell {n!r}: no generator (known: {', '.join(sorted(known))})")
    return names


def load_generator(cell: str):
    path = CELLS / cell / "gen.py"
    if not path.exists():
        raise BadInput(path, "generator not found")
    spec = importlib.util.spec_from_file_location(f"gen_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except SyntaxError as e:
        raise BadInput(path, f"generator does not parse: {e}")
    if not hasattr(mod, "build"):
        raise BadInput(path, "generator has no build() function")
    return mod


def builddir(cell: str, d: Path | None = None) -> Path:
    return Path(d) if d is not None else BUILD / cell


def record(cell: str, step: str, d: Path | None = None) -> Path:
    """build/<cell>/<N>_<step>.json: what the step found last."""
    return builddir(cell, d) / f"{STEPS[step]}_{step}.json"


def save_step(cell: str, step: str, data: dict, d: Path | None = None) -> None:
    atomic_write(record(cell, step, d), json.dumps(data, indent=1, sort_keys=True) + "\n")


def begin_step(cell: str, step: str, d: Path, legacy: tuple[str, ...] = ()) -> None:
    """A step first removes its old record, so one that fails (any exception) leaves
    none behind saying what the last good run found; and the files `legacy` (globs in d)
    that earlier versions of the step wrote beside the layout."""
    record(cell, step, d).unlink(missing_ok=True)
    for pattern in legacy:
        for f in Path(d).glob(pattern):
            if f.is_file():
                f.unlink()


def step_dir(d: Path, step: str) -> Path:
    """d/<step>/, emptied: every run of a step starts in a clean folder of its own, so no
    stale .ext, netlist or report can stand in for a fresh one."""
    w = Path(d) / step
    if w.exists():
        shutil.rmtree(w)
    w.mkdir(parents=True)
    return w


@contextmanager
def copy_named_as(src: Path, work: Path):
    """Copy the layout `src` into a step's folder `work`; a fault the tool finds in the
    copy, or in a cell the copy uses that is nowhere (Magic looked for it in `work`),
    names `src`, the file the user has."""
    copy = Path(work) / Path(src).name
    shutil.copy2(src, copy)
    try:
        yield copy
    except BadInput as e:
        p = Path(e.path)
        if p == copy or (p.parent == Path(work) and not p.exists()):
            raise BadInput(src, e.what) from None
        raise


def layout_width(mag: Path) -> int:
    """The cell's width in DU from its .mag's FIXED_BBOX (the generator's boundary)."""
    box = magic.mag_property(mag, "FIXED_BBOX")
    try:
        x1, _, x2, _ = (int(v) for v in box.split())
    except (AttributeError, ValueError):
        raise BadInput(mag, f"no FIXED_BBOX property of four integers (found {box!r}): the cell "
                            "boundary is unknown")
    return x2 - x1


# ---------------------------------------------------------------------------
def generate(cell: str) -> Cell:
    """Run the cell's generator: the layout as a geom.Cell, not yet written."""
    mod = load_generator(cell)
    c: Cell = mod.build()
    finish(c)
    if c.name != cell:
        raise BadInput(CELLS / cell / "gen.py", f"build() returned cell {c.name!r}, expected {cell!r}")
    return c


BENCH = "bench"   # the bench build's subfolder of build/<cell>/


def bench_dir(cell: str, d: Path | None = None) -> Path:
    """build/<cell>/bench: the bench build (the layout with its internal net labels)."""
    return builddir(cell, d) / BENCH


def build(cell: str, d: Path | None = None, damage=None) -> dict:
    """Write <d>/<cell>.mag and the GDS Magic writes from it (d: build/<cell>): the layout
    we ship, whose only labels are its ports (a block's extraction turns every label of a
    subcell into a port).  Also <d>/bench/<cell>.mag: the same geometry plus the
    generator's internal net labels (the first flop's master nodes f0_m, f0_mb), which
    name those nodes in the RC extraction the benches simulate (sim.pex): the tau bench
    probes f0_mb.  damage, if given, edits the generated layout first (tests/damage)."""
    d = builddir(cell, d)
    begin_step(cell, "build", d)
    c = generate(cell)
    if damage is not None:
        damage(c)
    bd = bench_dir(cell, d)
    bd.mkdir(parents=True, exist_ok=True)
    for stale in list(d.glob("*.ext")) + list(bd.glob("*.ext")):
        stale.unlink()
    write_mag(dataclasses.replace(c, netlabels=[]), d)
    write_mag(c, bd)
    magic.write_gds(d, cell)
    res = {"cell": cell, "width_um": c.width / 200, "sites": c.width // 92, "height_um": c.height / 200}
    save_step(cell, "build", res, d)
    return res


def kit_width(name: str) -> int:
    path = kit_dir() / "mag" / f"{name}.mag"
    m = re.search(r"FIXED_BBOX 0 0 (\d+) (\d+)", path.read_text())
    if not m:
        raise BadInput(path, "no FIXED_BBOX")
    return int(m[1])


TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"
H = 544


def arrays(cell: str, width: int, d: Path | None = None) -> dict[str, tuple[Path, list]]:
    """Write the two DRC contexts as .mag next to the cell:
    <cell>_taps: tap | cell | tap
    <cell>_array: row 1  groups between taps: the cell beside itself both ways (N|N, N|FN,
                         FN|N), beside inv_1 and dfxtp_1 on both of its edges; a group
                         wider than the flow's tap gap (2 x tap_distance) cannot occur in
                         a real row and is left out (a wide cell then meets its mirror
                         across the flipped rows only)
                  rows 2 and 3  the same row flipped (FS) above and below, sharing the
                         VPWR rail with row 1 above and the VGND rail below."""
    d = builddir(cell, d)
    out = {}
    tw = kit_width(TAP)
    taps = Cell(f"{cell}_taps")
    taps.insts = [Inst(TAP, "tap0", 0, 0, "N", tw, H), Inst(cell, "dut", tw, 0, "N", width, H),
                  Inst(TAP, "tap1", tw + width, 0, "N", tw, H)]
    write_mag(taps, d)
    out["taps"] = (d / f"{taps.name}.mag", taps.insts)

    t, c, cf = (TAP, tw, "N"), (cell, width, "N"), (cell, width, "FN")
    inv, dff = (INV, kit_width(INV), "N"), (DFF, kit_width(DFF), "N")
    # The flow places a tap every 2 x tap_distance along a row (ORFS sky130hd tapcell,
    # checkerboard), so cells wider together than that gap never abut in a real row.
    from avlint.model import load_template
    pitch = 2 * load_template()["policy"]["tap_distance"] * 200 - tw
    groups = [[c, c], [c, cf], [cf, c], [inv, c, dff], [inv, cf], [c, inv], [dff, c],
              [cf, dff], [c], [cf]]
    row = [t]
    for grp in groups:   # every group that fits between two of the flow's taps
        if sum(w for _, w, _ in grp) <= pitch:
            row += grp + [t]
    arr = Cell(f"{cell}_array")
    for r, (yoff, flip) in enumerate(((0, False), (H, True), (-H, True))):
        x = 0
        for i, (name, w, o) in enumerate(row):
            if flip:
                o = {"N": "FS", "FN": "S"}[o]
            arr.insts.append(Inst(name, f"r{r}_{i}", x, yoff, o, w, H))
            x += w
    write_mag(arr, d)
    out["array"] = (d / f"{arr.name}.mag", arr.insts)
    return out


def drc(cell: str, d: Path | None = None) -> dict:
    """Both DRC contexts (arrays) in build/<cell>/drc/: Magic drc(full) on the .mag, the
    kit's KLayout deck on the cell's own GDS placed as a placer would.  Both inputs are
    checked first (a .mag Magic reads whole, a GDS whose top cell is the cell)."""
    d = builddir(cell, d)
    begin_step(cell, "drc", d, legacy=(f"{cell}_taps.*", f"{cell}_array.*", f"drc_{cell}_*"))
    mag = magic.check_mag(d / f"{cell}.mag")
    gds = d / f"{cell}.gds"
    if not gds.exists():
        raise BadInput(gds, "GDS not found (run `avlint build` first)")
    klayout.read_gds(gds, cell)
    w = step_dir(d, "drc")
    ctx = arrays(cell, layout_width(mag), w)
    kit_gds = kit_dir() / "gds" / "sky130_fd_sc_hd.gds"
    for key, (m, insts) in ctx.items():   # KLayout's inputs first: a bad GDS fails at once
        src = {i.cell: (gds if i.cell == cell else kit_gds) for i in insts}
        klayout.assemble(m.stem, insts, src, w / f"{m.stem}.gds")
    res = {"cell": cell}
    with copy_named_as(mag, w):
        for key, (m, insts) in ctx.items():
            top = m.stem
            res[key] = {"magic": magic.drc_full(w, top),
                        "klayout": klayout.drc(w / f"{top}.gds", top, w / f"{top}.lyrdb")}
    res["ok"] = all(res[k]["magic"]["count"] == 0 and res[k]["klayout"]["count"] == 0 for k in ctx)
    save_step(cell, "drc", res, d)
    return res


def lvs(cell: str, d: Path | None = None) -> dict:
    """Magic extracts the layout in build/<cell>/lvs/, netgen compares it with the hand
    CDL there; the extracted netlist is also left at build/<cell>/<cell>.lvs.spice (the
    benches' and tests' LVS netlist of this build)."""
    d = builddir(cell, d)
    begin_step(cell, "lvs", d, legacy=("lvs.rpt", "lvs.json", "lvs.log", "extract_lvs.*", "*.ext",
                                       f"{cell}.lvs.spice"))
    cdl = CELLS / cell / f"{cell}.cdl"
    if not cdl.exists():
        raise BadInput(cdl, "hand CDL not found")
    check_cdl(cdl, cell)
    mag = magic.check_mag(d / f"{cell}.mag")
    w = step_dir(d, "lvs")
    with copy_named_as(mag, w):
        sp = magic.extract_lvs(w, cell)
    shutil.copy2(sp, d / sp.name)
    r = netgen.lvs(sp, cell, cdl, cell, w / "lvs.rpt")
    r["cell"] = cell
    save_step(cell, "lvs", r, d)
    return r


def lef(cell: str, d: Path | None = None, commit: bool = True) -> dict:
    """Magic writes the LEF from the layout into build/<cell>/lef/, checked before it may
    replace cells/<cell>/<cell>.lef (avlint/lefwrite.py: a result that lost a pin, its
    SIZE or its CLASS is refused).  commit: copy it there (through a temporary file);
    otherwise compare with the committed one."""
    d = builddir(cell, d)
    begin_step(cell, "lef", d)
    mag = magic.check_mag(d / f"{cell}.mag")
    w = step_dir(d, "lef")
    with copy_named_as(mag, w):
        r = lefwrite.write(cell, w, CELLS / cell, commit)
    save_step(cell, "lef", r, d)
    return r


def check_cdl(cdl: Path, cell: str) -> None:
    text = cdl.read_text()
    if not text.strip():
        raise BadInput(cdl, "empty CDL file")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise BadInput(cdl, f"no .subckt {cell}")
    if ".PININFO" not in text:
        raise BadInput(cdl, "no *.PININFO line")
    if not re.search(r"^\.ends", text, re.M | re.I):
        raise BadInput(cdl, "no .ends")


# ---------------------------------------------------------------------------
def add_arguments(p, name: str) -> None:
    p.add_argument("cells", nargs="*", help="cell names, or all (default)")


def run(args) -> int:
    step = args.cmd
    cells = resolve(args.cells)
    bad = 0
    t00 = time.time()
    if step == "sim":  # all cells in one ngspice process per corner
        from . import sim
        conv = [c for c in cells if sim.cell_info(c)["cell"]["kind"] == "converter"]
        print(f"sim: {len(conv)} converter cells, one ngspice process per corner", flush=True)
        results = sim.run_cells(conv)
    for i, cell in enumerate(cells, 1):
        t0 = time.time()
        try:
            r = results[cell] if step == "sim" else globals()[step](cell)
        except KeyError:
            print(f"[{i}/{len(cells)}] {cell}: sim: no conversion bench for this kind of cell", flush=True)
            continue
        except magic.ToolError as e:   # the tool failed for a reason of its own: next cell
            print(f"[{i}/{len(cells)}] {cell}: {step} FAILED: {e}", flush=True)
            bad += 1
            continue
        ok, summary = summarize(step, r)
        bad += not ok
        print(f"[{i}/{len(cells)}] {cell}: {step} {'ok' if ok else 'FAIL'}  {summary}  ({time.time() - t0:.1f} s)",
              flush=True)
    print(f"{step}: {len(cells) - bad}/{len(cells)} cells ok in {time.time() - t00:.1f} s")
    return 1 if bad else 0


def summarize(step: str, r: dict) -> tuple[bool, str]:
    if step == "build":
        return True, f"{r['sites']} sites ({r['width_um']:.2f} x {r['height_um']:.2f} um)"
    if step == "drc":
        parts = []
        for k in ("taps", "array"):
            parts.append(f"{k}: magic {r[k]['magic']['count']} klayout {r[k]['klayout']['count']}")
            for why, n in list(r[k]["magic"]["by_rule"].items())[:4]:
                parts.append(f"  magic {n} x {why}")
            for why, n in list(r[k]["klayout"]["by_rule"].items())[:4]:
                parts.append(f"  klayout {n} x {why}")
        return r["ok"], "; ".join(parts)
    if step == "lvs":
        return r["match"], "match" if r["match"] else "; ".join(r["problems"])
    if step == "sim":
        return r["ok"], r.get("summary", "")
    if step == "lef":
        return r["equal_to_committed"], "written to " + r["lef"]
    return True, ""
