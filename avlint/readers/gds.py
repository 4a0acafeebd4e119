"""GDS reader: a cell's layout as merged klayout.db Regions per sky130 layer.

All geometry handed to checks is in integer database units of DBU = 1 nm, whatever the
source file's unit (the kit's GDS is 1 nm; a coarser file is scaled up exactly).  The grid
check alone looks at the raw vertices in the source unit (`raw_vertices`).

Layer numbers are sky130's GDS layer map (skywater-pdk docs, "GDS layers"; the kit's GDS
uses them), a technology fact, not a threshold.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ..model import BadInput

DBU = 0.001  # um per database unit of every Geometry

# name -> list of (layer, datatype) whose shapes make the layer's drawing
DRAWING = {
    "nwell": [(64, 20)],
    "diff": [(65, 20)],
    "tap": [(65, 44)],
    "poly": [(66, 20)],
    "licon": [(66, 44)],
    "polyres": [(66, 13), (66, 15)],   # poly.res, poly.short: poly resistor markers
    "li1": [(67, 20)],
    "mcon": [(67, 44)],
    "met1": [(68, 20)],
    "via": [(68, 44)],
    "met2": [(69, 20)],
    "via2": [(69, 44)],
    "met3": [(70, 20)],
    "via3": [(70, 44)],
    "met4": [(71, 20)],
    "via4": [(71, 44)],
    "met5": [(72, 20)],
    "nsdm": [(93, 44)],
    "psdm": [(94, 20)],
    "hvtp": [(78, 44)],
    "lvtn": [(125, 44)],
    "standardc": [(81, 4)],           # areaid.standardc
    "boundary": [(235, 4), (236, 0)],  # prBoundary (the kit's GDS carries 236/0)
}

# the routing stack, bottom up: conductor, cut, conductor, ...
STACK = ("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

# conductor name -> layers whose texts name that conductor's pins (label, pin, drawing)
LABELS = {
    "li1": [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "met3": [(70, 5), (70, 16), (70, 20)],
    "met4": [(71, 5), (71, 16), (71, 20)],
    "met5": [(72, 5), (72, 16), (72, 20)],
    "nwell": [(64, 5), (64, 16)],
    "pwell": [(64, 59), (122, 16)],
}

# conductor -> the pin-shape layer a port of that conductor is drawn on (the kit's GDS
# writes each port as such a shape plus a text on the label layer; Magic's sky130A GDS
# output does the same for ports)
PINS = {
    "li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
    "met5": (72, 16), "nwell": (64, 16), "pwell": (122, 16),
}


class Geometry:
    """One cell of a GDS file, flattened.  `region(name)` is merged and cached."""

    def __init__(self, layout: db.Layout, cell: db.Cell, path: Path):
        self.layout, self.cell, self.path = layout, cell, Path(path)
        self.name = cell.name
        self._scale = layout.dbu / DBU
        self._idx = {(i.layer, i.datatype): li for li in layout.layer_indexes()
                     for i in [layout.get_info(li)]}
        self._regions: dict[str, db.Region] = {}
        self._labels: dict[str, list] | None = None
        self._nets: dict[str, dict] = {}
        # The cell's extent: areaid.standardc, else prBoundary.  The kit's GDS has no
        # prBoundary in fill/tap cells and a one-row prBoundary in its double-height lsbuf
        # cells, while areaid.standardc matches the LEF SIZE in every hd cell.
        self.boundary = self._bbox_of("boundary")      # db.Box or None
        bb = self._bbox_of("standardc") or self.boundary
        if bb is None:
            raise BadInput(self.path, f"cell {self.name}: no areaid.standardc (81/4) "
                                      f"nor prBoundary (235/4, 236/0) to take the cell size from")
        self.bbox = bb                      # db.Box in nm
        self.width = bb.width() * DBU        # um
        self.height = bb.height() * DBU

    def _raw(self, ld) -> db.Region:
        li = self._idx.get(ld)
        if li is None:
            return db.Region()
        r = db.Region(self.cell.begin_shapes_rec(li))
        if self._scale != 1:
            r = r.transformed(db.ICplxTrans(self._scale))
        return r

    def region(self, name: str) -> db.Region:
        if name not in self._regions:
            r = db.Region()
            for ld in DRAWING[name]:
                r += self._raw(ld)
            self._regions[name] = r.merged()
        return self._regions[name]

    def has(self, name: str) -> bool:
        return not self.region(name).is_empty()

    def _bbox_of(self, name: str):
        r = self.region(name)
        return None if r.is_empty() else r.bbox()

    def labels(self) -> dict[str, list[tuple[str, db.Point]]]:
        """conductor -> [(text, point in nm)] of every label of this cell on that conductor."""
        if self._labels is None:
            out: dict[str, list] = {}
            for cond, lds in LABELS.items():
                for ld in lds:
                    li = self._idx.get(ld)
                    if li is None:
                        continue
                    # the cell's own labels only: a subcell's pin labels are not its pins
                    for s in self.cell.shapes(li).each(db.Shapes.STexts):
                        d = s.text.trans.disp
                        p = db.Point(round(d.x * self._scale), round(d.y * self._scale))
                        out.setdefault(cond, []).append((s.text.string, p))
            self._labels = out
        return self._labels

    def pin_shapes(self, conductor: str) -> db.Region:
        """The cell's own shapes on `conductor`'s pin layer (PINS), merged, in nm."""
        li = self._idx.get(PINS[conductor])
        if li is None:
            return db.Region()
        r = db.Region(self.cell.shapes(li))
        if self._scale != 1:
            r = r.transformed(db.ICplxTrans(self._scale))
        return r.merged()

    def pin_names(self) -> set[str]:
        return {t for lst in self.labels().values() for t, _ in lst}

    def labelled(self, conductor: str, pin: str) -> db.Region:
        """The merged `conductor` polygons that carry a label `pin`."""
        pts = [p for t, p in self.labels().get(conductor, []) if t == pin]
        if not pts or conductor not in DRAWING:
            return db.Region()
        marks = db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in pts])
        return self.region(conductor).interacting(marks)

    def net(self, pin: str) -> dict[str, db.Region]:
        """The conductor shapes electrically joined to the labels `pin`, through the
        contact stack poly -licon- li1 -mcon- met1 -via- met2 ... met5, and the nwell reached
        through a tap diff that the net's li1 contacts: {layer: merged Region}."""
        if pin in self._nets:
            return self._nets[pin]
        cur = {l: self.labelled(l, pin) for l in STACK[0::2]}
        # poly under a resistor marker (the kit's conb_1 ties HI/LO through one) is not a wire
        conductor = {l: self.region(l) for l in STACK}
        conductor["poly"] = self.region("poly") - self.region("polyres")
        changed = True
        while changed:
            changed = False
            for k in range(0, len(STACK) - 2, 2):
                a, cut, b = STACK[k], STACK[k + 1], STACK[k + 2]
                for src, dst in ((a, b), (b, a)):
                    if cur[src].is_empty():
                        continue
                    cuts = conductor[cut].interacting(cur[src])
                    grow = conductor[dst].interacting(cuts) - cur[dst]
                    if not grow.is_empty():
                        cur[dst] = (cur[dst] + conductor[dst].interacting(grow)).merged()
                        changed = True
        # a well joins the net through a tap diff contacted by the net's li1
        taps = self.region("tap").interacting(self.region("licon").interacting(cur["li1"]))
        cur["nwell"] = (self.labelled("nwell", pin) + self.region("nwell").interacting(taps)).merged()
        self._nets[pin] = cur
        return cur

    def raw_vertices(self):
        """Yield (layer/datatype, x_um, y_um) of every vertex of mask data (not labels nor
        pin markers), in the source unit."""
        dbu = self.layout.dbu
        for li in self.layout.layer_indexes():
            info = self.layout.get_info(li)
            if not is_mask(info.layer, info.datatype):
                continue
            it = self.cell.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_polygon() or s.is_box() or s.is_path() or s.is_simple_polygon():
                    poly = s.polygon.transformed(it.trans())
                    for p in poly.each_point_hull():
                        yield f"{info.layer}/{info.datatype}", p.x * dbu, p.y * dbu
                    for h in range(poly.holes()):
                        for p in poly.each_point_hole(h):
                            yield f"{info.layer}/{info.datatype}", p.x * dbu, p.y * dbu
                it.next()


@lru_cache(maxsize=None)
def read_layout(path: str, mtime: float = 0.0) -> db.Layout:
    """Read a GDS file once per run (keyed by path and mtime)."""
    p = Path(path)
    if not p.is_file():
        raise BadInput(p, "GDS file not found")
    if p.stat().st_size == 0:
        raise BadInput(p, "empty GDS file (0 bytes)")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        raise BadInput(p, f"not a readable GDS file: {str(e).splitlines()[0][:300]}")
    if not list(ly.each_cell()):
        raise BadInput(p, "GDS file holds no cell")
    return ly


# layers that are not mask data: labels, pin markers, the cell-name text
def is_mask(layer: int, datatype: int) -> bool:
    return datatype not in (5, 16) and (layer, datatype) not in {(64, 59), (122, 16), (83, 44)}


def geometry(path: Path, cell: str, sole_top: bool = False) -> Geometry:
    """The cell `cell` of a GDS file; sole_top: the file's only top cell, as in a cell's own
    GDS (the kit's one file holds every cell, some of them also placed in others)."""
    path = Path(path)
    ly = read_layout(str(path), path.stat().st_mtime if path.exists() else 0.0)
    c = ly.cell(cell)
    if c is not None and not sole_top:
        return _geometry_cached(ly, c.cell_index(), str(path))
    tops = _tops(ly)
    shown = ", ".join(tops[:5]) + (f" and {len(tops) - 5} more" if len(tops) > 5 else "")
    if c is None:
        raise BadInput(path, f"top cell {shown}, not {cell}: no cell {cell} in the file")
    if sole_top and tops != [cell]:
        raise BadInput(path, f"top cells {shown}: {cell} must be the only one")
    return _geometry_cached(ly, c.cell_index(), str(path))


_TOPS: dict = {}


def _tops(ly) -> list[str]:
    if id(ly) not in _TOPS:
        _TOPS[id(ly)] = sorted(c.name for c in ly.top_cells())
    return _TOPS[id(ly)]


_GEOM: dict = {}


def _geometry_cached(ly, ci, path):
    key = (id(ly), ci)
    if key not in _GEOM:
        _GEOM[key] = Geometry(ly, ly.cell(ci), Path(path))
    return _GEOM[key]
