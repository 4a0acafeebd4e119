"""grid: every mask vertex on the manufacturing grid; the cell a whole number of sites wide
and one row high; prBoundary, when drawn, equal to areaid.standardc.  The size is that of
areaid.standardc (else prBoundary); vertices are judged in the GDS's own unit."""
from __future__ import annotations

from . import box, nm, um, violation

RULES = {
    "grid.1": "vertex off the {policy[grid]} um grid",
    "grid.2": "cell width not a whole number of {measured[site]} um sites",
    "grid.3": "cell height not the row height {measured[height]} um",
    "grid.4": "prBoundary differs from areaid.standardc",
}

MAX_LISTED = 20   # vertices listed per cell; the rest are counted in one line


def _off(v: float, step: float) -> bool:
    q = v / step
    return abs(q - round(q)) > 1e-6


def check(cell, template) -> list:
    g = cell.geometry
    step = template["policy"]["grid"]
    out, seen, extra = [], set(), 0
    for layer, x, y in g.raw_vertices():
        if (_off(x, step) or _off(y, step)) and (x, y) not in seen:
            seen.add((x, y))
            if len(out) < MAX_LISTED:
                out.append(violation(RULES, "grid.1", template, f"({x:.6g}, {y:.6g})", f"layer {layer}"))
            else:
                extra += 1
    if extra:
        out.append(violation(RULES, "grid.1", template, f"{extra} more vertices", "not listed"))
    w, h = g.bbox.width(), g.bbox.height()
    site = nm(template["measured"]["site"])
    if w % site:
        out.append(violation(RULES, "grid.2", template, f"{um(w)} um = {w / site:.3f} sites"))
    if h != nm(template["measured"]["height"]):
        out.append(violation(RULES, "grid.3", template, f"{um(h)} um"))
    if g.boundary is not None and g.boundary != g.bbox:
        out.append(violation(RULES, "grid.4", template, f"prBoundary {box(g.boundary)}",
                             f"areaid.standardc {box(g.bbox)}"))
    return out
