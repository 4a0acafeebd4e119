"""PNG picture of a cell's layout (drawn layers from its GDS), for people and for review.

    python -m avlint.picture build/avls_ss_1/avls_ss_1.gds [out.png] [--box x1,y1,x2,y2]
"""
from __future__ import annotations

import sys
from pathlib import Path

LAYERS = [  # (gds layer, datatype, name, colour, alpha)
    ((64, 20), "nwell", "#d0d0ff", 0.35),
    ((65, 20), "diff", "#20a020", 0.45),
    ((66, 20), "poly", "#d02020", 0.55),
    ((66, 44), "licon", "#000000", 0.9),
    ((67, 20), "li1", "#8040c0", 0.35),
    ((67, 44), "mcon", "#ff00ff", 0.9),
    ((68, 20), "met1", "#2060ff", 0.30),
]


def render(gds: Path, out: Path, box=None, title: str | None = None) -> Path:
    import klayout.db as db
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    bb = top.bbox()
    w = (box[2] - box[0]) if box else bb.width() * ly.dbu
    h = (box[3] - box[1]) if box else bb.height() * ly.dbu
    fig, ax = plt.subplots(figsize=(max(6, min(40, w * 1.6)), max(4, min(12, h * 1.6))))
    for (l, d), name, col, a in LAYERS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        for poly in reg.each():
            pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()]
            ax.add_patch(Polygon(pts, closed=True, fc=col, ec=col, alpha=a, lw=0.5))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype in (5, 16):  # labels / pins
            for sh in top.begin_shapes_rec(li).each():
                s = sh.shape()
                if s.is_text():
                    t = s.text.transformed(sh.trans())
                    tx, ty = t.x * ly.dbu, t.y * ly.dbu
                    if box is None or (box[0] <= tx <= box[2] and box[1] <= ty <= box[3]):
                        ax.text(tx, ty, t.string, fontsize=7, ha="center", clip_on=True)
    ax.set_xlim(bb.left * ly.dbu - 0.2, bb.right * ly.dbu + 0.2)
    ax.set_ylim(bb.bottom * ly.dbu - 0.2, bb.top * ly.dbu + 0.2)
    if box:
        ax.set_xlim(box[0], box[2])
        ax.set_ylim(box[1], box[3])
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.grid(True, lw=0.2)
    ax.set_title(title or gds.stem)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    box = None
    for a in sys.argv[1:]:
        if a.startswith("--box="):
            box = [float(v) for v in a[6:].split(",")]
    g = Path(args[0])
    render(g, Path(args[1]) if len(args) > 1 else g.with_suffix(".png"), box)
