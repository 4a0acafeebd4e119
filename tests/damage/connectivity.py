"""Connectivity damages of a synchroniser that a simulation can miss (issue 11, item 4).

    python tests/damage/connectivity.py avsync2_1 clock-mcon-removed --out /tmp/cases
    python tests/damage/connectivity.py --list

Each damage edits the geom.Cell the generator returns (flow.build(cell, d, damage=fn));
positions come from the generated shapes themselves, so the damage follows the generator:

  clock-mcon-removed  the mcon of the leftmost clock gate on the CK line (the met1 line
                      with the most single-mcon gate pads): that gate's li1 pad is a poly
                      contact's pad alone, so with the mcon gone its poly reaches nothing
                      (in avsync2_1: flop 0's F1 n gate, CK).  LVS must fail; the gate
                      floats.
  wire-bar-cut        of the two li1 bars that join flop 0's Q strip to flop 1's D contacts
                      (one in the n row, one in the p row), the p-row bar removed: flop 1's
                      TG1 pfet keeps its channel to a contact that reaches nothing, TG1 is
                      an nfet alone, which passes a 1 short of the rail that flop 1's
                      master still resolves.  LVS must fail.  (The n-row bar cut instead
                      leaves a pfet alone, whose weak 0 the simulation does catch: Q
                      stuck at 1.)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from layout.geom import Cell, Rect  # noqa: E402


def _region(rects) -> db.Region:
    return db.Region([db.Box(r.x1, r.y1, r.x2, r.y2) for r in rects]).merged()


def _box(r: Rect) -> db.Region:
    return db.Region(db.Box(r.x1, r.y1, r.x2, r.y2))


def _islands(c: Cell, layer: str) -> list[db.Region]:
    return [db.Region(p) for p in _region(c.shapes(layer)).each()]


def _touching(islands: list[db.Region], r: Rect) -> list[int]:
    b = _box(r)
    return [i for i, isl in enumerate(islands) if not (isl & b).is_empty()]


def clock_gate_pads(c: Cell) -> list[tuple[Rect, int]]:
    """(mcon, met1 island) of every mcon that is the only mcon of an li1 island touching a
    poly contact and no diffusion contact: a gate's only way up to met1."""
    li = _islands(c, "locali")
    m1 = _islands(c, "metal1")
    pc, dc = _region(c.shapes("pc")), _region(c.shapes("ndc") + c.shapes("pdc"))
    vias = c.shapes("viali")
    per_island: dict[int, list[Rect]] = {}
    for v in vias:
        for i in _touching(li, v):
            per_island.setdefault(i, []).append(v)
    out = []
    for i, vs in per_island.items():
        if len(vs) != 1 or (li[i] & pc).is_empty() or not (li[i] & dc).is_empty():
            continue
        (m,) = _touching(m1, vs[0])
        out.append((vs[0], m))
    return out


def clock_mcon_removed(c: Cell) -> Rect:
    """Remove the mcon of the leftmost clock gate on the CK line: the met1 line that
    carries the most single-mcon gate pads (CK: in each flop F1's n gate, TG2's n gate and
    F2's p gate, and the next flop's TG1 p gate)."""
    pads = clock_gate_pads(c)
    if not pads:
        raise ValueError(f"{c.name}: no gate pad with a single mcon")
    count: dict[int, int] = {}
    for _, m in pads:
        count[m] = count.get(m, 0) + 1
    ck = max(count, key=lambda m: (count[m], -m))
    via = min((v for v, m in pads if m == ck), key=lambda v: (v.x1, v.y1))
    c.rects.remove(via)
    return via


def flop_wire_bars(c: Cell) -> list[Rect]:
    """The li1 rectangles that touch diffusion contacts of two separate diffusions of one
    row: the bars joining a flop's Q to the next flop's D (n row and p row), left first."""
    out = []
    for diff, cont in (("ndiff", "ndc"), ("pdiff", "pdc")):
        islands = _islands(c, diff) if c.shapes(diff) else []
        conts = c.shapes(cont)
        for r in c.shapes("locali"):
            hit = set()
            for k in conts:
                if not (_box(r) & _box(k)).is_empty():
                    hit.update(_touching(islands, k))
            if len(hit) >= 2:
                out.append(r)
    return sorted(out, key=lambda r: (r.x1, r.y1))


def wire_bar_cut(c: Cell) -> Rect:
    """Remove the p-row bar of the first flop-to-flop wire (flop 0's Q to flop 1's D)."""
    bars = flop_wire_bars(c)
    if len(bars) < 2:
        raise ValueError(f"{c.name}: {len(bars)} flop-to-flop bars found, expected two a wire")
    x = min(r.x1 for r in bars)
    bar = max((r for r in bars if r.x1 == x), key=lambda r: r.y1)   # the p row lies above
    c.rects.remove(bar)
    return bar


DAMAGES = {
    "clock-mcon-removed": clock_mcon_removed,
    "wire-bar-cut": wire_bar_cut,
}


def write_case(cell: str, damage: str, out: Path) -> Path:
    """Build the damaged copy into <out>/<cell>-<damage>/ (layout, GDS, bench layout)."""
    from avlint import flow
    d = Path(out) / f"{cell}-{damage}"
    d.mkdir(parents=True, exist_ok=True)
    flow.build(cell, d, damage=DAMAGES[damage])
    return d


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("damage", nargs="?", choices=sorted(DAMAGES))
    ap.add_argument("--out", default="/tmp/cases")
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args()
    if a.list or not a.cell:
        for k, fn in DAMAGES.items():
            print(f"{k:20s} {fn.__doc__.split(chr(10))[0]}")
        sys.exit(0)
    print(write_case(a.cell, a.damage, Path(a.out)))
