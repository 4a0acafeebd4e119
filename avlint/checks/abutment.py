"""abutment: the cell placed in a row must leave well and implant layers clean.

1. Edges (lone cell): along each side of the cell the nwell, nsdm, psdm and hvtp layers
   must cross exactly the template's band ([measured] <layer>_y); nwell is probed at its
   template overhang nwell_x_ext outside the boundary, the implants on the boundary.
   A layer missing at an edge is a violation, except hvtp (only cells with hvt pfets carry it).
   Cells with tap diff have their implant bands judged by the row scenes only (see _edges).
   An implant whose only deviation is its inner edge (nsdm top, psdm bottom: the edge
   facing the other implant) is reported as abut.5, apart from abut.1 (outer edges, nwell,
   missing or split bands): 81 kit cells are such (reports/kit.md).
2. Width, space, notch: the abutted geometry is built in memory with klayout.db:
       self       X | X
       mirrored   X | X mirrored about the y axis
       beside A   A | X | A    for each A of [policy] abut_with (kit cells)
       rows       X flipped below, X, X flipped above (shared rails)
   and Region.width_check / isolated_check / notch_check run on each layer that has
   <layer>_width and <layer>_space in [rules]. Markers touching the cell under test are kept,
   one per (rule, layer, place) across scenes.
"""
from __future__ import annotations

import klayout.db as db

from . import box, nm, um, violation

RULES = {
    "abut.1": "well/implant edge does not match the template band",
    "abut.2": "width below the rule in the abutted row",
    "abut.3": "space below the rule in the abutted row",
    "abut.4": "notch below the rule in the abutted row",
    "abut.5": "inner implant edge (nsdm top, psdm bottom) off the template band",
}

EDGE_LAYERS = ("nwell", "nsdm", "psdm", "hvtp")
OPTIONAL = {"hvtp"}
INNER = {"nsdm": "top", "psdm": "bottom"}  # the implant edge that faces the other implant                       # present only in cells with hvt pfets
ROW_LAYERS = ("nwell", "nsdm", "psdm", "hvtp", "lvtn")


def _bands(region: db.Region, x0: int, x1: int) -> list[tuple[int, int]]:
    probe = db.Region(db.Box(x0, -10**7, x1, 10**7))
    return sorted((b.bottom, b.top) for b in ((region & probe).merged().each())
                  for b in [b.bbox()])


def _edges(cell, template) -> list:
    g = cell.geometry
    m = template["measured"]
    ext = nm(m["nwell_x_ext"])
    L, R = g.bbox.left, g.bbox.right
    out = []
    # A cell with tap diff (well taps, the isowell level shifters) puts nsdm over its n-tap
    # under VPWR and psdm over its p-tap under VGND: its implant bands are not the logic
    # cells' by design.  Its nwell edge is still checked, its implants by the row scenes.
    tapped = g.has("tap")
    for layer in EDGE_LAYERS:
        key = f"{layer}_y"
        if key not in m:
            continue
        want = [tuple(nm(v) + g.bbox.bottom for v in m[key])]
        if layer != "nwell" and tapped:
            continue
        reg = g.region(layer)
        if layer == "nwell":
            probes = (("left", L - ext, L - ext + 1), ("right", R + ext - 1, R + ext))
        else:
            probes = (("left", L, L + 1), ("right", R - 1, R))
        for side, a, b in probes:
            got = _bands(reg, a, b)
            if not got and layer in OPTIONAL:
                continue
            if got != want:
                val = ", ".join(f"{um(y0)}..{um(y1)}" for y0, y1 in got) or "none"
                rule = "abut.1"
                if len(got) == 1 and layer in INNER:
                    # only the edge facing the other implant moved: a step against template
                    # neighbours, not a gap between rows (the scenes judge width/notch)
                    keep = 0 if INNER[layer] == "top" else 1
                    if got[0][keep] == want[0][keep]:
                        rule = "abut.5"
                out.append(violation(RULES, rule, template,
                                     f"{layer} at {side} edge y {val}, template "
                                     f"{um(want[0][0])}..{um(want[0][1])}",
                                     f"x = {um(a if side == 'left' else b)}"))
    return out


def _scenes(cell, template):
    """[(name, [(Geometry, db.Trans)])]; the cell under test is always placed untransformed."""
    from ..readers.cell import kit_cell
    g = cell.geometry
    W, H = g.bbox.width(), g.bbox.height()
    x0, y0 = g.bbox.left, g.bbox.bottom
    me = db.Trans()
    scenes = [
        ("self", [(g, me), (g, db.Trans(W, 0))]),
        ("mirrored", [(g, me), (g, db.Trans(db.Trans.M90, 2 * x0 + 2 * W, 0))]),
        ("rows", [(g, me), (g, db.Trans(db.Trans.M0, 0, 2 * y0 + 2 * H)),
                  (g, db.Trans(db.Trans.M0, 0, 2 * y0))]),
    ]
    for name in template["policy"]["abut_with"]:
        a = kit_cell(name).geometry
        left = db.Trans(x0 - a.bbox.right, y0 - a.bbox.bottom)
        right = db.Trans(x0 + W - a.bbox.left, y0 - a.bbox.bottom)
        scenes.append((f"beside {a.name}", [(a, left), (g, me), (a, right)]))
    return scenes


def _markers(pairs: db.EdgePairs):
    for ep in pairs.each():
        yield ep.bbox(), ep.distance()


def check(cell, template) -> list:
    g = cell.geometry
    rules = template["rules"]
    out = _edges(cell, template)
    layers = [l for l in ROW_LAYERS if f"{l}_width" in rules and f"{l}_space" in rules]
    mine = g.bbox
    for l in layers:
        if g.has(l):
            mine = mine + g.region(l).bbox()
    mine = mine.enlarged(1, 1)
    seen = set()
    for scene, parts in _scenes(cell, template):
        for layer in layers:
            r = db.Region()
            for geo, t in parts:
                r += geo.region(layer).transformed(t)
            if r.is_empty():
                continue
            r.merge()
            w, s = nm(rules[f"{layer}_width"]), nm(rules[f"{layer}_space"])
            for rule, pairs, limit in (("abut.2", r.width_check(w), w),
                                       ("abut.3", r.isolated_check(s), s),
                                       ("abut.4", r.notch_check(s), s)):
                for bb, d in _markers(pairs):
                    if not bb.overlaps(mine) and not bb.inside(mine):
                        continue
                    key = (rule, layer, bb.left, bb.bottom, bb.right, bb.top)
                    if key in seen:
                        continue
                    seen.add(key)
                    out.append(violation(RULES, rule, template,
                                         f"{layer} {um(d)} um < {um(limit)} um",
                                         f"{scene} {box(bb)}"))
    return out
