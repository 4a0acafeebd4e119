"""Geometry and the Magic .mag writer used by every cell generator.

All coordinates are integers in Magic internal units of the sky130A tech at
magscale 1 2: one unit (DU) is 0.005 um, the manufacturing grid.  Working in
integers keeps every vertex on grid by construction and makes the written
.mag byte-identical from run to run (no wall-clock timestamp is written).

Magic reads a .mag rect by rect and composes overlapping types with the
tech's paint rules, so a generator may paint ndiff, then poly, then the
device type over the gate, then contacts, in that order (the order of
LAYER_ORDER below).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
import os
import tempfile

DU_PER_UM = 200  # 0.005 um grid


def du(um: float) -> int:
    """Convert um to grid units; refuse values that are not on the 0.005 um grid."""
    v = um * DU_PER_UM
    r = round(v)
    if abs(v - r) > 1e-6:
        raise ValueError(f"{um} um is not on the 0.005 um grid")
    return int(r)


def um(d: int) -> float:
    return round(d / DU_PER_UM, 4)


# Paint order: base layers first, then device types over the gates, then
# contacts (which Magic composes over diff/poly/li), then upper metal.
LAYER_ORDER = [
    "nwell", "pwell",
    "ndiff", "pdiff", "poly",
    "scnfet", "nfetlvt", "scpfethvt", "scpfet",
    "ndc", "pdc", "pc",
    "locali", "viali", "metal1", "via1", "metal2",
]


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.layer not in LAYER_ORDER:
            raise ValueError(f"unknown Magic layer {self.layer!r}")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rect {self}")

    def moved(self, dx: int, dy: int = 0) -> "Rect":
        return Rect(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def mirrored_x(self, width: int) -> "Rect":
        return Rect(self.layer, width - self.x2, self.y1, width - self.x1, self.y2)


@dataclass(frozen=True)
class Port:
    """A labelled pin.  cls/use follow Magic's port class and use words."""
    name: str
    layer: str
    rect: tuple[int, int, int, int]
    cls: str  # input | output | inout | bidirectional
    use: str  # signal | power | ground | clock
    abutment: bool = False
    sticky: bool = False  # True: rlabel over the whole rail (kit style)


@dataclass(frozen=True)
class Inst:
    """A subcell placed in an array (only used for abutment and DRC arrays)."""
    cell: str
    name: str
    x: int
    y: int
    orient: str = "N"  # N | FN (mirror in x) | FS (mirror in y) | S (180)
    width: int = 0
    height: int = 0


@dataclass
class Cell:
    name: str
    width: int = 0   # DU
    height: int = 0  # DU
    rects: list[Rect] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)
    props: dict[str, str] = field(default_factory=dict)
    insts: list[Inst] = field(default_factory=list)
    # named points of the generator (not written to the .mag): damage scripts use them
    marks: dict[str, tuple[int, int]] = field(default_factory=dict)
    # internal net names (label, Magic layer, rect): they name the extracted nodes, so a
    # bench can probe them (the master's mb of a flop)
    netlabels: list[tuple[str, str, tuple[int, int, int, int]]] = field(default_factory=list)

    def add(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
        r = Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.rects.append(r)
        return r

    def port(self, name, layer, rect, cls, use, abutment=False, sticky=False):
        self.ports.append(Port(name, layer, tuple(rect), cls, use, abutment, sticky))

    def shapes(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]


def _transform(orient: str, w: int, h: int) -> tuple[int, int, int, int, int, int]:
    """Magic 'transform a b c d e f' for an instance of size w x h placed with its
    lower-left corner at the origin in orientation `orient`."""
    if orient == "N":
        return (1, 0, 0, 0, 1, 0)
    if orient == "FN":  # mirror about the y axis
        return (-1, 0, w, 0, 1, 0)
    if orient == "FS":  # mirror about the x axis
        return (1, 0, 0, 0, -1, h)
    if orient == "S":
        return (-1, 0, w, 0, -1, h)
    raise ValueError(orient)


def mag_text(cell: Cell) -> str:
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in LAYER_ORDER:
        rs = cell.shapes(layer)
        if not rs:
            continue
        out.append(f"<< {layer} >>")
        for r in rs:
            out.append(f"rect {r.x1} {r.y1} {r.x2} {r.y2}")
    for inst in cell.insts:
        a, b, c, d, e, f = _transform(inst.orient, inst.width, inst.height)
        out.append(f"use {inst.cell}  {inst.name}")
        out.append("timestamp 0")
        out.append(f"transform {a} {b} {c + inst.x} {d} {e} {f + inst.y}")
        out.append(f"box 0 0 {inst.width} {inst.height}")
    if cell.ports or cell.netlabels:
        out.append("<< labels >>")
        for name, layer, (x1, y1, x2, y2) in cell.netlabels:
            out.append(f"rlabel {layer} s {x1} {y1} {x2} {y2} 1 {name}")
        for i, p in enumerate(cell.ports, start=1):
            x1, y1, x2, y2 = p.rect
            if p.sticky:
                out.append(f"rlabel {p.layer} s {x1} {y1} {x2} {y2} 1 {p.name}")
            else:
                out.append(f"flabel {p.layer} s {x1} {y1} {x2} {y2} 0 FreeSans 200 0 0 0 {p.name}")
            idx = _port_index(cell, p.name)
            out.append(f"port {idx} nsew {p.use} {p.cls}" + (" abutment" if p.abutment else ""))
    if cell.props:
        out.append("<< properties >>")
        for k in sorted(cell.props):
            out.append(f"string {k} {cell.props[k]}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def _port_index(cell: Cell, name: str) -> int:
    names = []
    for p in cell.ports:
        if p.name not in names:
            names.append(p.name)
    return names.index(name) + 1


def atomic_write(path: Path, text: str | bytes) -> None:
    """Write through a temporary file in the same folder, then rename: a crash
    or an error never leaves a half-written view behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name, suffix=".tmp")
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(text.encode() if isinstance(text, str) else text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def write_mag(cell: Cell, folder: Path) -> Path:
    path = Path(folder) / f"{cell.name}.mag"
    atomic_write(path, mag_text(cell))
    return path
