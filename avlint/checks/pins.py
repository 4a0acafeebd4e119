"""pins: every signal pin can be reached by the router on the track grid.

A signal pin is a port of use signal/clock/analog (from the .mag ports, else the LEF USE).
Its shape is the [policy] pin_layer (li1) polygon(s) carrying its label in the layout.
An access point is an li1 track crossing (from the cell's origin) x = track_offset[0] +
i*track_pitch[0], y = track_offset[1] + j*track_pitch[1] (the techlef li1 grid), where an
mcon of mcon_size with li1_enc_mcon of li1 on each side lies inside the pin shape and is
at least li1_space (Euclidean) from any other li1.  This is the rule as our library states
it; many kit pins (inv_1 A and Y among them) sit between li1 x tracks and are reported as
findings in reports/kit.md.  Each pin needs one; an access point of two pins (their
shapes overlap: one li1 polygon labelled twice) is a violation.
"""
from __future__ import annotations

import math

import klayout.db as db

from . import nm, pt, violation

RULES = {
    "pins.1": "signal pin without an on-grid access point (mcon {rules[mcon_size]} um on a track crossing)",
    "pins.2": "access point shared by two pins",
    "pins.3": "signal pin without a labelled {policy[pin_layer]} shape",
}

SIGNAL_USES = {"signal", "clock", "analog"}


def signal_pins(cell) -> list[str]:
    if cell.ports is not None:
        return sorted(p for p, d in cell.ports.items() if d["use"] in SIGNAL_USES)
    return sorted(p.name for p in cell.lef.pins.values() if p.use.lower() in SIGNAL_USES)


def _grid(lo: int, hi: int, origin: int, offset: int, pitch: int) -> list[int]:
    """Track coordinates origin + offset + k*pitch within [lo, hi]."""
    k = math.ceil((lo - origin - offset) / pitch)
    out = []
    while origin + offset + k * pitch <= hi:
        out.append(origin + offset + k * pitch)
        k += 1
    return out


def access_points(g, shape: db.Region, others: db.Region, template) -> list[tuple[int, int]]:
    m, r = template["measured"], template["rules"]
    (px, py), (ox, oy) = [nm(v) for v in m["track_pitch"]], [nm(v) for v in m["track_offset"]]
    half = nm(r["mcon_size"]) // 2 + nm(r["li1_enc_mcon"])
    space = nm(r["li1_space"])
    x0, y0 = g.bbox.left, g.bbox.bottom
    bb = shape.bbox()
    lo_x, hi_x = bb.left + half, bb.right - half
    xs = _grid(lo_x, hi_x, x0, ox, px)
    ys = _grid(bb.bottom + half, bb.top - half, y0, oy, py)
    pts = []
    for x in xs:
        for y in ys:
            via = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if (via - shape).is_empty() and via.separation_check(others, space).is_empty():
                pts.append((x, y))
    return pts


def check(cell, template) -> list:
    g = cell.geometry
    layer = template["policy"]["pin_layer"]
    li = g.region(layer)
    out, owner = [], {}
    for pin in signal_pins(cell):
        shape = g.labelled(layer, pin)
        if shape.is_empty():
            elsewhere = sorted(c for c, lst in g.labels().items() if any(t == pin for t, _ in lst))
            out.append(violation(RULES, "pins.3", template, pin,
                                 f"labels on {', '.join(elsewhere)}" if elsewhere else "no label"))
            continue
        pts = access_points(g, shape, li - shape, template)
        if not pts:
            b = shape.bbox()
            out.append(violation(RULES, "pins.1", template, pin,
                                 f"shape {pt(b.left, b.bottom)}..{pt(b.right, b.top)}"))
        for p in pts:
            if p in owner and owner[p] != pin:
                out.append(violation(RULES, "pins.2", template, f"{owner[p]} and {pin}", pt(*p)))
            owner.setdefault(p, pin)
    return out
