"""Layout damage scripts: bad copies of our own generated cells for DRC, LVS and sim tests.

    python tests/damage/layout.py avls_ss_1 li-spacing [--out tests/cases]
    python tests/damage/layout.py --list

Each damage edits the geom.Cell the generator returns, then the normal flow writes the
.mag and GDS into <out>/<cell>-<damage>/ (git-ignored layout; case.toml says what the
damage is and which check must catch it).  Positions come from the generated layout
itself (its marks and shapes), so the damage follows the generator.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout.geom import Cell, Rect, du  # noqa: E402
from layout import rules as R  # noqa: E402


def li_spacing(c: Cell) -> None:
    """Grow one li1 shape towards its nearest neighbour until the gap is 0.10 um
    (li.3 wants 0.17).  The pair is the first li1 pair, in sorted order, that sits side by
    side at exactly the li1 spacing or a little more."""
    lis = sorted((r for r in c.shapes("locali") if r.y1 > du(0.3) and r.y2 < du(2.4)),
                 key=lambda r: (r.x1, r.y1, r.x2, r.y2))
    for a in lis:
        for b in lis:
            gap = b.x1 - a.x2
            if R.LI_SP <= gap <= R.LI_SP + du(0.2) and min(a.y2, b.y2) - max(a.y1, b.y1) > du(0.1):
                c.rects.append(Rect("locali", a.x2, max(a.y1, b.y1), b.x1 - du(0.10),
                                    min(a.y2, b.y2)))
                return
    raise ValueError(f"{c.name}: no li1 pair to damage")


def _remove_mcon_at(c: Cell, mark: str) -> None:
    x, y = c.marks[mark]
    hit = [r for r in c.rects if r.layer == "viali" and r.x1 < x < r.x2 and r.y1 < y < r.y2]
    if not hit:
        raise ValueError(f"{c.name}: no mcon at mark {mark} {(x, y)}")
    for r in hit:
        c.rects.remove(r)


def mcon_removed(c: Cell) -> None:
    """Remove the first internal mcon the generator marked (LVS must fail)."""
    names = sorted(k for k in c.marks if k.endswith("_mcon"))
    if not names:
        raise ValueError(f"{c.name}: generator marked no internal mcon")
    _remove_mcon_at(c, names[0])


def n1_cut(c: Cell) -> None:
    """Cut the stage-one output n1 of a two-stage converter from the second stage:
    remove the mcon that takes n1 up to met1 (LVS and the conversion bench must fail)."""
    _remove_mcon_at(c, "n1_mcon")


DAMAGES = {
    "li-spacing": (li_spacing, "drc", "li.3"),
    "mcon-removed": (mcon_removed, "lvs", "mismatch"),
    "n1-cut": (n1_cut, "lvs+sim", "mismatch; no conversion"),
}


def write_case(cell: str, damage: str, out: Path) -> Path:
    """Build the damaged copy; returns its folder (holds <cell>.mag/.gds and case.toml)."""
    from avlint import flow
    fn, check, expect = DAMAGES[damage]
    d = Path(out) / f"{cell}-{damage}"
    d.mkdir(parents=True, exist_ok=True)
    flow.build(cell, d, damage=fn)
    (d / "case.toml").write_text(f'cell = "{cell}"\ndamage = "{damage}"\ncheck = "{check}"\n'
                                 f'expect = "{expect}"\ndoc = "{fn.__doc__.split(chr(10))[0]}"\n')
    return d


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell", nargs="?")
    ap.add_argument("damage", nargs="?", choices=sorted(DAMAGES))
    ap.add_argument("--out", default=str(ROOT / "tests" / "cases"))
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args()
    if a.list or not a.cell:
        for k, (fn, check, expect) in DAMAGES.items():
            print(f"{k:14s} {check:8s} {fn.__doc__.splitlines()[0]}")
        sys.exit(0)
    print(write_case(a.cell, a.damage, Path(a.out)))
