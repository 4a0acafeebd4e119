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
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from pathlib import Path

from .. import BUILD, CELLS
from ..model import BadInput, kit_dir
from . import gds as gdsr, lef as lefr, liberty as libr, mag as magr, verilog as vr

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_CORNER = "tt_025C_1v80"


@dataclass
class Sources:
    gds: Path | None = None
    lef: Path | None = None
    verilog: Path | None = None
    libs: list = field(default_factory=list)
    mag: Path | None = None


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
                   mag=mag if mag.exists() else build / f"{name}.mag")


class Cell:
    """One cell and its views.  `label` is the name reports use."""

    def __init__(self, name: str, kind: str, src: Sources, label: str | None = None,
                 folder: Path | None = None):
        self.name, self.kind, self.src = name, kind, src
        self.label = label or name
        self.folder = folder

    def __repr__(self):
        return f"Cell({self.label!r}, {self.kind})"

    def _need(self, path, what):
        if path is None:
            raise BadInput(self.folder or self.label, f"no {what} view for cell {self.name}")
        return Path(path)

    @cached_property
    def geometry(self) -> gdsr.Geometry:
        return gdsr.geometry(self._need(self.src.gds, "GDS"), self.name)

    @cached_property
    def lef(self) -> lefr.Macro:
        return lefr.macro(self._need(self.src.lef, "LEF"), self.name)

    @cached_property
    def verilog(self) -> vr.Module:
        return vr.read_verilog(self._need(self.src.verilog, "Verilog")).module(self.name)

    @cached_property
    def liberty(self) -> list[libr.LibCell]:
        if not self.src.libs:
            raise BadInput(self.folder or self.label, f"no Liberty file {self.name}__<corner>.lib")
        return [libr.read_liberty(p).cell(self.name) for p in self.src.libs]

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
        raise BadInput(folder, f"no cell folder for {name!r}")
    return Cell(name, "own", own_sources(name), folder=folder)


def case_cell(folder: Path) -> Cell:
    folder = Path(folder)
    meta_path = folder / "case.toml"
    try:
        meta = tomllib.loads(meta_path.read_text())
    except FileNotFoundError:
        raise BadInput(meta_path, "case folder without case.toml")
    except tomllib.TOMLDecodeError as e:
        raise BadInput(meta_path, f"malformed TOML: {e}")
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
    for view, ext in (("gds", "gds"), ("lef", "lef"), ("verilog", "v"), ("mag", "mag")):
        p = folder / f"{name}.{ext}"
        if p.exists():
            setattr(src, view, p)
    libs = sorted(folder.glob("*.lib"))
    if libs:
        src.libs = libs
    return Cell(name, "case", src, label=f"{folder.name}", folder=folder)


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
    raise BadInput(arg, "no such cell folder (cells/<cell>/) or directory")
