"""Where a cell's views lie, and one object that reads them on demand.

Three kinds of cell, one interface (`Cell`):

  own   cells/<cell>/{<cell>.lef, <cell>.v, <cell>__*.lib}, build/<cell>/{<cell>.gds, <cell>.mag}
  kit   $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/{gds/sky130_fd_sc_hd.gds, lef/sky130_fd_sc_hd.lef,
        verilog/sky130_fd_sc_hd.v, lib/sky130_fd_sc_hd__tt_025C_1v80.lib, mag/<cell>.mag}: one
        file holds every cell; each is read once per run (the readers cache by path and mtime)
        and the cell is picked out of it.  Kit files are read where they lie, never copied.
  case  a folder written by a damage script (tests/damage): case.toml names the cell and its
        base ("kit" or "own"); every view file present in the folder replaces the base's view:
            <cell>.gds  <cell>.lef  <cell>.v  <cell>.mag  *.lib (all Liberty files of the base)

Views are read lazily, so a check that needs only the GDS never parses the Liberty file.
A missing or malformed view raises model.BadInput naming the file.

A cell of the library (own, or a case on an own base) is read as strictly as the tools
downstream read it: besides our readers, OpenROAD reads its LEF (after the kit tech LEF)
and its Liberty files, Yosys (read_slang) its Verilog as written, each once per file.
The kit's files are read where they lie by our readers only (they are the reference of
good input; its Verilog needs its UDP files beside it, which read_slang would need too).

`view_faults(cell)` lists what a check run needs before it starts: every view file of an
own cell present (LEF, Verilog, CDL, build GDS and .mag, a Liberty file for every corner
the library's other cells have) and its CDL defining the cell.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from pathlib import Path

from .. import BUILD, CELLS
from ..model import BadInput, kit_dir
from . import downstream, gds as gdsr, lef as lefr, liberty as libr, mag as magr, verilog as vr

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_CORNER = "tt_025C_1v80"


@dataclass
class Sources:
    gds: Path | None = None
    lef: Path | None = None
    verilog: Path | None = None
    libs: list = field(default_factory=list)
    mag: Path | None = None
    cdl: Path | None = None


def kit_sources(name: str) -> Sources:
    k = kit_dir()
    mag = k / "mag" / f"{name}.mag"
    return Sources(gds=k / "gds" / "sky130_fd_sc_hd.gds", lef=k / "lef" / "sky130_fd_sc_hd.lef",
                   verilog=k / "verilog" / "sky130_fd_sc_hd.v",
                   libs=[k / "lib" / f"sky130_fd_sc_hd__{KIT_CORNER}.lib"],
                   mag=mag if mag.exists() else None)


def techlef() -> Path:
    """The kit's tech LEF: SITE definitions (unithd, unithddbl)."""
    return kit_dir() / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def own_sources(name: str, folder: Path | None = None, build: Path | None = None) -> Sources:
    folder = Path(folder or CELLS / name)
    build = Path(build or BUILD / name)
    gds = folder / f"{name}.gds"
    mag = folder / f"{name}.mag"
    return Sources(gds=gds if gds.exists() else build / f"{name}.gds",
                   lef=folder / f"{name}.lef", verilog=folder / f"{name}.v",
                   libs=sorted(folder.glob(f"{name}__*.lib")),
                   mag=mag if mag.exists() else build / f"{name}.mag",
                   cdl=folder / f"{name}.cdl")


class Cell:
    """One cell and its views.  `label` is the name reports use."""

    def __init__(self, name: str, kind: str, src: Sources, label: str | None = None,
                 folder: Path | None = None, base: str | None = None):
        self.name, self.kind, self.src = name, kind, src
        self.label = label or name
        self.folder = folder
        # "own": views of the library, read by the downstream tools too; "kit": the kit's
        self.base = base or ("kit" if kind == "kit" else "own")
        self.notes: list[str] = []     # what a tool said without a verdict (checker moves them)

    def __repr__(self):
        return f"Cell({self.label!r}, {self.kind})"

    def _need(self, path, what):
        if path is None:
            raise BadInput(self.folder or self.label, f"no {what} view for cell {self.name}")
        return Path(path)

    @cached_property
    def geometry(self) -> gdsr.Geometry:
        path = self._need(self.src.gds, "GDS")
        # a cell's own GDS holds it alone; the kit's one file holds every cell
        return gdsr.geometry(path, self.name, sole_top=path.name == f"{self.name}.gds")

    @cached_property
    def lef(self) -> lefr.Macro:
        path = self._need(self.src.lef, "LEF")
        m = lefr.macro(path, self.name)
        if self.base == "own":
            self.notes += downstream.check_lef(path, techlef())
        return m

    @cached_property
    def verilog(self) -> vr.Module:
        path = self._need(self.src.verilog, "Verilog")
        m = vr.read_verilog(path).module(self.name)
        if self.base == "own":
            downstream.check_verilog(path)
        return m

    @cached_property
    def liberty(self) -> list[libr.LibCell]:
        if not self.src.libs:
            raise BadInput(self.folder or self.label, f"no Liberty file {self.name}__<corner>.lib")
        cells = [libr.read_liberty(p).cell(self.name) for p in self.src.libs]
        if self.base == "own":
            self.notes += downstream.check_liberty(self.src.libs)
        return cells

    @cached_property
    def ports(self) -> dict | None:
        """.mag ports {name: {use, class}}, or None when the cell has no .mag."""
        if self.src.mag is None or not Path(self.src.mag).exists():
            return None
        return magr.read_ports(self.src.mag)

    @property
    def files(self) -> dict:
        s = self.src
        return {"gds": str(s.gds), "lef": str(s.lef), "verilog": str(s.verilog),
                "liberty": [str(p) for p in s.libs], "mag": str(s.mag) if s.mag else None}


def kit_name(name: str) -> str:
    return name if name.startswith(("sky130_fd_sc_hd__", "sky130_ef_sc_hd__")) else KIT_PREFIX + name


def kit_names() -> list[str]:
    """Every sky130_fd_sc_hd cell: the MACROs of the kit LEF, as the kit ships them."""
    lef = kit_sources("x").lef
    if not lef.exists():
        raise BadInput(lef, "kit LEF not found (is PDK_ROOT set?)")
    return sorted(n for n in lefr.read_lef(lef) if n.startswith(KIT_PREFIX))


@lru_cache(maxsize=None)
def kit_cell(name: str) -> Cell:
    full = kit_name(name)
    src = kit_sources(full)
    if not src.gds.exists():
        raise BadInput(src.gds, "kit GDS not found (is PDK_ROOT set?)")
    if full not in lefr.read_lef(src.lef):
        raise BadInput(src.lef, f"no kit cell {full}")
    return Cell(full, "kit", src, label=full)


def own_cell(name: str) -> Cell:
    folder = CELLS / name
    if not folder.is_dir():
        raise BadInput(folder, f"no cell {name!r}: no cell folder {folder}")
    return Cell(name, "own", own_sources(name), folder=folder)


def read_downstream(cells) -> None:
    """Have the tools read the LEF, Liberty and Verilog of all these own cells at once
    (downstream.prefetch: one OpenROAD, one Yosys process); each cell's views then answer
    from the verdicts.  Cases are left to their own reads (a case's LEF defines the same
    MACRO as its base's).  A tool that cannot run is reported by each cell's own read."""
    own, names = [], set()
    for c in cells:
        if c.kind == "own" and c.name not in names:
            own.append(c)
            names.add(c.name)
    files = lambda get: [p for c in own for p in get(c) if p is not None and Path(p).is_file()]
    try:
        downstream.prefetch(files(lambda c: [c.src.lef]), files(lambda c: c.src.libs),
                            files(lambda c: [c.src.verilog]), tech=techlef())
    except BadInput:
        pass


def library_corners(folder: Path) -> list[str]:
    """The Liberty corners the library ships: every <corner> of a <cell>__<corner>.lib in
    the cell folders beside `folder` (a cell lacking one its siblings have is incomplete)."""
    out = set()
    for d in Path(folder).resolve().parent.iterdir():
        if d.is_dir():
            out |= {f.name[len(d.name) + 2:-4] for f in d.glob(f"{d.name}__*.lib")}
    return sorted(out)


def view_faults(cell: Cell) -> list[BadInput]:
    """The views a check run of an own cell (a cell folder of the library) needs and lacks,
    one BadInput per missing file, and a CDL that defines no .SUBCKT of the cell; [] for a
    complete cell.  Kit cells and cases (a case folder holds only its damaged view, the
    checks read the rest where they need it) are not judged here."""
    if cell.kind != "own":
        return []
    s, out = cell.src, []
    build = f" (run `avlint build {cell.name}`)"
    for path, what, hint in ((s.lef, "LEF", ""), (s.verilog, "Verilog", ""), (s.cdl, "CDL", ""),
                             (s.gds, "GDS", build), (s.mag, ".mag", build)):
        if path is None or not Path(path).is_file():
            out.append(BadInput(path or cell.folder, f"{what} view missing: file not found{hint}"))
    have = {Path(p).name for p in s.libs}
    want = library_corners(cell.folder)
    for corner in want:
        name = f"{cell.name}__{corner}.lib"
        if name not in have:
            out.append(BadInput(Path(cell.folder) / name, f"Liberty view missing: file not found "
                                f"(the library's cells ship corners {', '.join(want)})"))
    if not want:
        out.append(BadInput(cell.folder, f"Liberty view missing: no {cell.name}__<corner>.lib"))
    if s.cdl is not None and Path(s.cdl).is_file():
        from ..cdl import subckts
        try:
            text = Path(s.cdl).read_text()
        except (OSError, UnicodeDecodeError) as e:
            out.append(BadInput(s.cdl, f"unreadable CDL file: {e}"))
        else:
            if not text.strip():
                out.append(BadInput(s.cdl, "empty CDL file"))
            elif cell.name not in subckts(text):
                out.append(BadInput(s.cdl, f"no .SUBCKT {cell.name} in the CDL"))
    return out


def case_cell(folder: Path) -> Cell:
    folder = Path(folder)
    meta_path = folder / "case.toml"
    try:
        meta = tomllib.loads(meta_path.read_text())
    except FileNotFoundError:
        raise BadInput(meta_path, "case folder without case.toml")
    except tomllib.TOMLDecodeError as e:
        raise BadInput(meta_path, f"malformed TOML: {e}")
    except (OSError, UnicodeDecodeError) as e:
        raise BadInput(meta_path, f"unreadable case.toml: {e}")
    name, base = meta.get("cell"), meta.get("base", "own")
    if not name:
        raise BadInput(meta_path, "no 'cell' key")
    if base == "kit":
        src = kit_sources(kit_name(name))
        name = kit_name(name)
    elif base == "own":
        src = own_sources(name)
    else:
        raise BadInput(meta_path, f"base must be 'kit' or 'own', not {base!r}")
    for view, ext in (("gds", "gds"), ("lef", "lef"), ("verilog", "v"), ("mag", "mag"), ("cdl", "cdl")):
        p = folder / f"{name}.{ext}"
        if p.exists():
            setattr(src, view, p)
    libs = sorted(folder.glob("*.lib"))
    if libs:
        src.libs = libs
    return Cell(name, "case", src, label=f"{folder.name}", folder=folder, base=base)


def resolve(arg: str) -> Cell:
    """A command-line CELL|DIR: a case folder, a cell folder, or a name under cells/."""
    p = Path(arg)
    if p.is_dir():
        if (p / "case.toml").exists():
            return case_cell(p)
        name = p.resolve().name
        return Cell(name, "own", own_sources(name, folder=p), folder=p)
    if (CELLS / arg).is_dir():
        return own_cell(arg)
    raise BadInput(CELLS / arg, f"no cell {arg!r}: neither a cell folder {CELLS / arg} "
                                f"nor a directory {arg}")
