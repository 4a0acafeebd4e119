"""The drawing library: row frame, transistor chains, contacts, wires and pins.

Generators (cells/<cell>/gen.py) call these helpers; every helper paints Magic
layers of the sky130A tech into a geom.Cell in grid units (DU, 0.005 um).

Row frame (template/sky130_hd.toml), y in um:

    2.96 +------------------- met1 VPWR rail (0.48) ---------+
    2.72 |  boundary top                                     |  nwell to 2.91, psdm to 2.91
    2.485|  pdiff top edge (pfets hang from here)            |  hvtp from 1.25
    1.355|  ------------------- psdm bottom -----------------|  nwell from 1.305
    1.015|  ------------------- nsdm top --------------------|
    0.235|  ndiff bottom edge (nfets stand on this)          |
    0.00 +------------------- met1 VGND rail (0.48) ---------+

Transistor chains run along x: node, gate, node, gate, ..., node.  A node is
contacted ('c') or a shared uncontacted diffusion ('s').  Gate widths may differ
along a chain; each node is as wide as the wider of its gates.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache

from avlint.model import load_template
from .geom import Cell, du
from . import rules as R


@lru_cache(maxsize=1)
def template() -> dict:
    return load_template()


def T(key: str) -> float | list:
    return template()["measured"][key]


HEIGHT = du(2.72)
SITE = du(0.46)


def row_y() -> dict:
    m = template()["measured"]
    return {
        "ndiff_bot": du(m["diff_y"][0]),
        "pdiff_top": du(m["diff_y"][1]),
        "poly_lo": du(m["poly_y"][0]),
        "poly_hi": du(m["poly_y"][1]),
    }


# Magic device types of the kit's device names
DEVTYPES = {
    "nfet_01v8": ("n", "scnfet"),
    "nfet_01v8_lvt": ("n", "nfetlvt"),
    "pfet_01v8_hvt": ("p", "scpfethvt"),
}


def frame(cell: Cell, nsites: int, *, lvt_boxes: list[tuple[int, int, int, int]] = ()) -> None:
    """Rails, li1 rails with mcons, nwell, pwell marker, implant mask hints, boundary
    and the LEF properties of a row cell nsites wide."""
    m = template()["measured"]
    W = nsites * SITE
    cell.width, cell.height = W, HEIGHT
    r1 = m["met1_rail_vgnd"]
    r2 = m["met1_rail_vpwr"]
    l1 = m["li1_rail_vgnd"]
    l2 = m["li1_rail_vpwr"]
    cell.add("metal1", 0, du(r1[0]), W, du(r1[1]))
    cell.add("metal1", 0, du(r2[0]), W, du(r2[1]))
    cell.add("locali", 0, du(l1[0]), W, du(l1[1]))
    cell.add("locali", 0, du(l2[0]), W, du(l2[1]))
    x = du(m["rail_mcon_x0"])
    h = R.MCON // 2
    while x + h <= W:
        for yc in (0, HEIGHT):
            cell.add("viali", x - h, yc - h, x + h, yc + h)
        x += du(m["rail_mcon_pitch"])
    ext = du(m["nwell_x_ext"])
    cell.add("nwell", -ext, du(m["nwell_y"][0]), W + ext, du(m["nwell_y"][1]))
    # pwell is a Magic marker: it names the substrate VNB (as the kit's cells do)
    cell.add("pwell", 0, du(l1[0]), W, du(m["nwell_y"][0]) - du(0.1))
    ns, ps, hv = m["nsdm_y"], m["psdm_y"], m["hvtp_y"]
    cell.props["MASKHINTS_NSDM"] = f"0 {du(ns[0])} {W} {du(ns[1])}"
    cell.props["MASKHINTS_PSDM"] = f"0 {du(ps[0])} {W} {du(ps[1])}"
    cell.props["MASKHINTS_HVTP"] = f"0 {du(hv[0])} {W} {du(hv[1])}"
    if lvt_boxes:
        cell.props["MASKHINTS_LVTN"] = " ".join(f"{a} {b} {c} {d}" for a, b, c, d in lvt_boxes)
    cell.props["FIXED_BBOX"] = f"0 0 {W} {HEIGHT}"
    cell.props["LEFclass"] = "CORE"
    cell.props["LEFsite"] = "unithd"
    cell.props["LEFsymmetry"] = "X Y R90"
    rail_lbl = lambda y0, y1: (0, y0, W, y1)
    cell.port("VGND", "metal1", rail_lbl(du(r1[0]), du(r1[1])), "bidirectional", "ground", abutment=True)
    cell.port("VPWR", "metal1", rail_lbl(du(r2[0]), du(r2[1])), "bidirectional", "power", abutment=True)
    cell.port("VPB", "nwell", (x0 := du(m["rail_mcon_x0"]) - h, HEIGHT - h, x0 + R.MCON, HEIGHT + h),
              "bidirectional", "power")
    cell.port("VNB", "pwell", (x0, -h, x0 + R.MCON, h), "bidirectional", "ground")


def finish(cell: Cell) -> None:
    """Mask hint for NPC: the kit's full-width band (template npc_y), and for every poly
    contact outside the band its own NPC (0.1 around the licon) joined to the band, so
    no NPC gap under 0.27 um (npc.2) forms inside the cell or against a kit neighbour."""
    m = template()["measured"]
    lo, hi = du(m["npc_y"][0]), du(m["npc_y"][1])
    g = du(0.1)
    boxes = []
    for r in cell.shapes("pc"):
        boxes.append([r.x1 - g, min(r.y1 - g, lo), r.x2 + g, max(r.y2 + g, hi)])
    # neighbours closer than the NPC spacing (npc.2, 0.27) become one box
    boxes.sort()
    merged = []
    for b in boxes:
        if merged and b[0] - merged[-1][2] < du(0.27):
            m = merged[-1]
            merged[-1] = [m[0], min(m[1], b[1]), max(m[2], b[2]), max(m[3], b[3])]
        else:
            merged.append(b)
    boxes = [(0, lo, cell.width, hi)] + [tuple(b) for b in merged]
    cell.props["MASKHINTS_NPC"] = " ".join(f"{a} {b} {c} {d}" for a, b, c, d in boxes)


# ----------------------------------------------------------------------------
# transistor chains
# ----------------------------------------------------------------------------
@dataclass
class Gate:
    W: float
    L: float = 0.15
    dev: str | None = None  # device name; default: nfet_01v8 / pfet_01v8_hvt
    net: str = ""           # gate net, for the generator's bookkeeping
    slot: float = 0.0       # width reserved for the gate (um), to align with a longer
                            # gate in the other row; the gate sits in the slot's middle
    licon_sp: float = 0.0   # at least this licon-to-gate spacing (um), to align with a
                            # device of the other row that needs more


@dataclass
class Chain:
    kind: str                      # "n" or "p"
    x0: int
    x1: int = 0                    # right diff edge
    gates: list[tuple[int, int, int]] = field(default_factory=list)  # (xl, xr, W) DU
    contacts: list[tuple[int, int, int]] = field(default_factory=list)  # (xc, yb, yt) of the li1 over it
    inner: int = 0                 # y of the diffusion edge facing the middle of the row
    nodes: list = field(default_factory=list)  # (kind, contact x or None) per node
    base: int = 0                  # y of the diffusion edge on the rail side

    def g(self, i: int) -> int:
        """x centre of gate i."""
        xl, xr, _ = self.gates[i]
        return (xl + xr) // 2

    def edge(self, i: int) -> int:
        """y of gate i's diffusion edge that faces the middle of the row."""
        w = self.gates[i][2]
        return self.base + w if self.kind == "n" else self.base - w

    def c(self, i: int) -> int:
        """x centre of contact i."""
        return self.contacts[i][0]


def gate_licon(g: Gate) -> int:
    """Diffusion licon to gate: 0.05 for the standard-cell device types, 0.055 (licon.11)
    for the others (nfet_01v8_lvt has no standard-cell type in Magic's tech)."""
    own = R.GATE_LICON if DEVTYPES[g.dev or "nfet_01v8"][1].startswith("sc") else R.GATE_LICON_STD
    return max(own, du(g.licon_sp))


def chain(cell: Cell, kind: str, x0: int, seq: list, *, lvt_hint: list | None = None,
          inset: int = 0) -> Chain:
    """Draw a chain of transistors in the n row (kind 'n') or the p row ('p').

    seq alternates nodes and gates: ["c", Gate(0.65), "s", Gate(0.65), "c"]; a node is
    "c" (licon strip with li1 over it) or "s" (shared, uncontacted).  x0 is the left
    diffusion edge.  Returns the positions of gates and contacts."""
    y = row_y()
    ch = Chain(kind, x0)
    Wd = lambda g: du(g.W)
    nodes = list(seq[0::2])
    gates = list(seq[1::2])
    if len(nodes) != len(gates) + 1 or any(not isinstance(g, Gate) for g in gates):
        raise ValueError("chain: nodes and gates must alternate, starting and ending with a node")
    first = nodes[0][0] if isinstance(nodes[0], tuple) else nodes[0]
    last = nodes[-1][0] if isinstance(nodes[-1], tuple) else nodes[-1]
    if first != "c" or last != "c":
        raise ValueError("chain: a chain starts and ends with a contacted node")
    diff = "ndiff" if kind == "n" else "pdiff"
    cont = "ndc" if kind == "n" else "pdc"

    # inset: the diffusion stands this far off the row's usual edge (lvt devices keep
    # their LVTN 0.19 inside the cell, clear of a flipped row's)
    base = y["ndiff_bot"] + inset if kind == "n" else y["pdiff_top"] - inset
    ch.base = base

    def span(w):  # y extent of a device of width w (DU)
        if kind == "n":
            return base, base + w
        return base - w, base

    x = x0
    xs_nodes = []
    # place: x walks left to right
    h = R.LICON // 2
    for i, node in enumerate(nodes):
        extra = 0
        el = er = None
        if isinstance(node, tuple):  # ("c"|"s", extra DU): a wider node, contact in its middle;
            if len(node) == 3:       # ("c", left, right): the extra room split as given
                node, el, er = node
                extra = el + er
            else:
                node, extra = node
            nodes[i] = node
        if el is None:
            el, er = extra // 2, extra - extra // 2
        if node == "c":
            xc = x + (R.DIFF_ENC if i == 0 else gate_licon(gates[i - 1])) + h + el
            xs_nodes.append(xc)
            x = xc + h + er
        else:
            xs_nodes.append(None)
            x = x + R.POLY_SP + extra
        if i < len(gates):
            g = gates[i]
            sl = x + (gate_licon(g) if node == "c" else 0)
            slot = max(du(g.L), du(g.slot))
            gl = sl + (slot - du(g.L)) // 2
            gr = gl + du(g.L)
            ch.gates.append((gl, gr, Wd(g)))
            x = sl + slot
    x1 = x + R.DIFF_ENC  # after the last contact
    ch.x1 = x1
    ch.nodes = [(k, xc) for k, xc in zip(nodes, xs_nodes)]
    # paint diffusion per node segment and per gate.  Between gates of unequal
    # width the node steps: the narrow height runs through, the wide height starts
    # 0.075 (poly.4) clear of the narrow gate's poly.
    for i, node in enumerate(nodes):
        left = x0 if i == 0 else ch.gates[i - 1][1]
        right = x1 if i == len(nodes) - 1 else ch.gates[i][0]
        ws = [ch.gates[j][2] for j in (i - 1, i) if 0 <= j < len(ch.gates)]
        wlo, whi = min(ws), max(ws)
        yb, yt = span(wlo)
        cell.add(diff, left, yb, right, yt)
        wide_l, wide_r = left, right
        if whi != wlo:
            if ch.gates[i - 1][2] < whi:   # narrow gate on the left
                wide_l = left + R.POLY_DIFF_SP
            else:
                wide_r = right - R.POLY_DIFF_SP
            cell.add(diff, wide_l, *span(whi)[:1], wide_r, span(whi)[1])
        if node == "c":
            xc = xs_nodes[i]
            fits = wide_l <= xc - h - R.DIFF_ENC and xc + h + R.DIFF_ENC <= wide_r
            yb, yt = span(whi if fits else wlo)
            # the rail side keeps 0.10 so the li1 over the contact (0.08 past it, li.5)
            # stays 0.17 from the li1 rail
            rail_in = R.LI_SP + R.LI_ENC_END - (y["ndiff_bot"] - du(0.085))
            if kind == "n":
                cb, ct = yb + max(R.DIFF_ENC_END, rail_in), yt - R.DIFF_ENC_END
            else:
                cb, ct = yb + R.DIFF_ENC_END, yt - max(R.DIFF_ENC_END, rail_in)
            cell.add(cont, xc - h, cb, xc + h, ct)
            cell.add("locali", xc - h, cb - R.LI_ENC_END, xc + h, ct + R.LI_ENC_END)
            ch.contacts.append((xc, cb - R.LI_ENC_END, ct + R.LI_ENC_END))
    for (gl, gr, w), g in zip(ch.gates, gates):
        yb, yt = span(w)
        cell.add(diff, gl, yb, gr, yt)
        if kind == "n":
            cell.add("poly", gl, yb - R.POLY_EXT, gr, yt + R.POLY_EXT)
        else:
            cell.add("poly", gl, yb - R.POLY_EXT, gr, yt + R.POLY_EXT)
        dev = g.dev or ("nfet_01v8" if kind == "n" else "pfet_01v8_hvt")
        k, mtype = DEVTYPES[dev]
        if k != kind:
            raise ValueError(f"{dev} in the {kind} row")
        cell.add(mtype, gl, yb, gr, yt)
        if mtype == "nfetlvt" and lvt_hint is not None:
            lvt_hint.append((gl, yb, gr, yt))
    ch.inner = max(span(w)[1] for _, _, w in ch.gates) if kind == "n" else min(span(w)[0] for _, _, w in ch.gates)
    return ch


def join_gates(cell: Cell, n: Chain, i: int, p: Chain, j: int) -> None:
    """One poly from n gate i up to p gate j (they must share their x extent)."""
    (a, b, _), (c, d, _) = n.gates[i], p.gates[j]
    if (a, b) != (c, d):
        raise ValueError(f"gates n{i} {(a, b)} and p{j} {(c, d)} are not aligned")
    cell.add("poly", a, n.edge(i), b, p.edge(j))


# ----------------------------------------------------------------------------
# contacts and wires
# ----------------------------------------------------------------------------
def pcon(cell: Cell, xc: int, yc: int, *, vert: bool = True) -> tuple[int, int, int, int]:
    """Poly contact centred at (xc, yc): licon, poly pad, li1 pad.  vert=True puts the
    0.08 poly and li1 end enclosures above and below (pad 0.27 wide, 0.33 tall).
    Returns the li1 pad."""
    h = R.LICON // 2
    ex, ey = (R.PC_ENC, R.PC_ENC_END) if vert else (R.PC_ENC_END, R.PC_ENC)
    cell.add("poly", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)
    cell.add("pc", xc - h, yc - h, xc + h, yc + h)
    lx, ly = (0, R.LI_ENC_END) if vert else (R.LI_ENC_END, 0)
    pad = (xc - h - lx, yc - h - ly, xc + h + lx, yc + h + ly)
    cell.add("locali", *pad)
    return pad


def mcon(cell: Cell, xc: int, yc: int, *, horiz: bool = True) -> None:
    """li1-to-met1 contact with its met1 pad (0.06 end enclosure along x if horiz)."""
    h = R.MCON // 2
    cell.add("viali", xc - h, yc - h, xc + h, yc + h)
    cell.add("locali", xc - h, yc - h, xc + h, yc + h)
    ex, ey = (R.M1_ENC_END, R.M1_ENC) if horiz else (R.M1_ENC, R.M1_ENC_END)
    cell.add("metal1", xc - h - ex, yc - h - ey, xc + h + ex, yc + h + ey)


def wire(cell: Cell, layer: str, pts: list[tuple[int, int]], w: int | None = None) -> None:
    """Manhattan path of width w through pts (DU); each segment is a rect that covers
    its end points by w/2, so corners are square."""
    if w is None:
        w = {"locali": R.LI_W, "metal1": R.M1_W, "poly": R.POLY_W}[layer]
    h = w // 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment not Manhattan: {(xa, ya)} -> {(xb, yb)}")
        cell.add(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + (w - h), max(ya, yb) + (w - h))


def li(cell: Cell, *pts: tuple[int, int], w: int | None = None) -> None:
    wire(cell, "locali", list(pts), w)


def m1(cell: Cell, *pts: tuple[int, int], w: int | None = None) -> None:
    wire(cell, "metal1", list(pts), w)


def pin(cell: Cell, name: str, rect: tuple[int, int, int, int], cls: str) -> None:
    """Signal pin on li1: the rect is painted (so the label sits on li1) and labelled."""
    cell.add("locali", *rect)
    cell.port(name, "locali", rect, cls, "signal")


def track_x(i: int) -> int:
    """x of li1 track i (0.23 + 0.46 i um)."""
    return du(0.23) + i * SITE


def track_y(j: int) -> int:
    """y of met1/li1 track j (0.17 + 0.34 j um)."""
    return du(0.17) + j * du(0.34)


def vstrip(cell: Cell, x: int, y1: int, y2: int, w: int | None = None) -> tuple[int, int, int, int]:
    """Vertical li1 strip of width w centred on x, exactly from y1 to y2."""
    h = (w or R.LI_W) // 2
    r = (x - h, min(y1, y2), x + h, max(y1, y2))
    cell.add("locali", *r)
    return r


def hstrip(cell: Cell, y: int, x1: int, x2: int, w: int | None = None, layer: str = "locali"):
    """Horizontal strip of width w centred on y, exactly from x1 to x2."""
    h = (w or (R.LI_W if layer == "locali" else R.M1_W)) // 2
    r = (min(x1, x2), y - h, max(x1, x2), y + h)
    cell.add(layer, *r)
    return r


def dry_chain(kind: str, seq: list) -> Chain:
    """Positions of a chain drawn at x0 = 0, painting nothing (for planning)."""
    return chain(Cell("scratch"), kind, 0, seq)


def x0_on_track(offset: int, min_x0: int) -> int:
    """Smallest x0 >= min_x0 that puts x0 + offset on an li1 track (0.23 + 0.46 i)."""
    base = du(0.23)
    k = -(-(min_x0 + offset - base) // SITE)
    return base + k * SITE - offset


def aligned_chain(cell: Cell, kind: str, ref: Chain, g0: int, seq: list) -> Chain:
    """A chain whose gates sit exactly over (or under) gates g0, g0+1, ... of `ref`,
    the other row's chain: its inner nodes take the width of ref's nodes (an uncontacted
    node may face a contacted one).  seq: "c" | "s" nodes and Gates, as for chain()."""
    nodes, gates = list(seq[0::2]), list(seq[1::2])
    out = []
    for i, node in enumerate(nodes):
        kind_i = node[0] if isinstance(node, tuple) else node
        if 0 < i < len(nodes) - 1:
            gl, gr = ref.gates[g0 + i - 1][1], ref.gates[g0 + i][0]
            width = gr - gl
            if kind_i == "c":
                base = gate_licon(gates[i - 1]) + R.LICON + gate_licon(gates[i])
                if width < base:
                    raise ValueError(f"aligned_chain: node {i} {width} < {base}")
                ref_kind, ref_x = ref.nodes[g0 + i]
                if ref_x is not None:   # contact straight over the other row's contact
                    el = ref_x - R.LICON // 2 - gate_licon(gates[i - 1]) - gl
                else:
                    el = (width - base) // 2
                out.append(("c", el, width - base - el))
            else:
                if width < R.POLY_SP:
                    raise ValueError(f"aligned_chain: node {i} {width} < {R.POLY_SP}")
                out.append(("s", width - R.POLY_SP))
        else:
            out.append(node)
        if i < len(gates):
            out.append(gates[i])
    x0 = ref.gates[g0][0] - gate_licon(gates[0]) - R.LICON - R.DIFF_ENC
    ch = chain(cell, kind, x0, out)
    for k, (a, b) in enumerate(zip(ch.gates, ref.gates[g0:])):
        if (a[0], a[1]) != (b[0], b[1]):
            raise ValueError(f"aligned_chain: gate {k} at {a[:2]} not over {b[:2]}")
    return ch
