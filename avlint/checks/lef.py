"""lef: the LEF macro against the layout.

  lef.1  SIZE equals the layout's extent (areaid.standardc / prBoundary)
  lef.2  SITE is a tech-LEF site whose height is the cell height and whose width divides it
  lef.3  pin names equal the layout's label names
  lef.4  each pin's DIRECTION and USE equal the .mag port class and use
  lef.5  pin shapes equal the labelled layout shapes: every LEF pin rectangle lies on the
         pin's layout net (its labelled shapes and what the contact stack joins to them), and
         on the pin's top layer (the higher of the LEF's and the labels' topmost routing
         layer) the whole net is pin.  Lower layers of a multi-layer pin may be OBS, as in
         Magic's `lef write -toplayer` and the kit's strapped pins.  nwell pins must equal
         the net's nwell (labelled, or tapped by the net); pwell is a marker the GDS does not draw
  lef.6  OBS plus pins cover all the rest of li1 and met1
"""
from __future__ import annotations

import klayout.db as db

from . import box, nm, um, violation

RULES = {
    "lef.1": "LEF SIZE differs from the layout",
    "lef.2": "LEF SITE unknown or not fitting the cell",
    "lef.3": "LEF pin names differ from the layout labels",
    "lef.4": "LEF pin DIRECTION/USE differs from the layout port",
    "lef.5": "LEF pin shape differs from the labelled layout shape",
    "lef.6": "layout shape neither pin nor OBS in the LEF",
}

OBS_LAYERS = ("li1", "met1")
ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")   # bottom to top


def _size(cell, g, m, template):
    if m.size is None:
        return [violation(RULES, "lef.1", template, "no SIZE")]
    w, h = nm(m.size[0]), nm(m.size[1])
    if (w, h) != (g.bbox.width(), g.bbox.height()):
        return [violation(RULES, "lef.1", template, f"{um(w)} x {um(h)}",
                          f"layout {um(g.bbox.width())} x {um(g.bbox.height())}")]
    return []


def _site(cell, g, m, template):
    from ..readers.cell import techlef
    from ..readers.lef import read_sites
    sites = read_sites(techlef())
    s = sites.get(m.site)
    if s is None or s.size is None:
        return [violation(RULES, "lef.2", template, m.site or "no SITE",
                          f"tech LEF sites: {', '.join(sorted(sites))}")]
    sw, sh = nm(s.size[0]), nm(s.size[1])
    if sh != g.bbox.height() or g.bbox.width() % sw:
        return [violation(RULES, "lef.2", template, f"{m.site} {um(sw)} x {um(sh)}",
                          f"cell {um(g.bbox.width())} x {um(g.bbox.height())}")]
    return []


def _names(cell, g, m, template):
    # the layout's pins: its ports where the .mag says which labels are ports (a cell may
    # also label internal nets, for benches), else every label of the GDS
    lef = set(m.pins)
    lay = set(cell.ports) if cell.ports is not None else g.pin_names()
    out = []
    if lef - lay:
        out.append(violation(RULES, "lef.3", template, "in LEF only: " + " ".join(sorted(lef - lay))))
    if lay - lef:
        out.append(violation(RULES, "lef.3", template, "in layout only: " + " ".join(sorted(lay - lef))))
    return out


def _directions(cell, m, template):
    from ..model import BadInput
    from ..readers.mag import LEF_DIRECTION
    ports = cell.ports
    if ports is None:
        raise BadInput(cell.src.mag or cell.label, "no .mag view: pin directions cannot be compared")
    out = []
    for name, p in sorted(m.pins.items()):
        q = ports.get(name)
        if q is None:
            continue   # lef.3 reports the name
        want_dir, want_use = LEF_DIRECTION[q["class"]], q["use"].upper()
        if (p.direction or "") != want_dir or p.use.upper() != want_use:
            out.append(violation(RULES, "lef.4", template,
                                 f"{name}: {p.direction or '-'}/{p.use}",
                                 f"layout port {q['class']}/{q['use']}"))
    return out


def _shapes(g, m, template):
    out = []
    for name, p in sorted(m.pins.items()):
        labelled = {c for c, lst in g.labels().items() if any(t == name for t, _ in lst)}
        net = g.net(name)
        lef_top = [l for l in ROUTING if l in p.shapes]
        lab_top = [l for l in ROUTING if l in labelled]
        for layer in ROUTING:
            lef_r = p.shapes.get(layer, db.Region())
            beyond = lef_r - net[layer]
            if not beyond.is_empty():
                out.append(violation(RULES, "lef.5", template, f"{name} on {layer}",
                                     f"LEF pin beyond the layout net {box(beyond.bbox())}"))
        tops = lef_top[-1:] + lab_top[-1:]
        if tops:
            top = max(tops, key=ROUTING.index)
            missing = net[top] - p.shapes.get(top, db.Region())
            if not missing.is_empty():
                out.append(violation(RULES, "lef.5", template, f"{name} on {top}",
                                     f"layout net not in the LEF pin {box(missing.bbox())}"))
        if "nwell" in labelled or "nwell" in p.shapes:
            d = p.shapes.get("nwell", db.Region()) ^ net["nwell"]
            if not d.is_empty():
                out.append(violation(RULES, "lef.5", template, f"{name} on nwell",
                                     f"LEF and layout nwell of the net differ {box(d.bbox())}"))
    return out


def _obs(g, m, template):
    out = []
    for layer in OBS_LAYERS:
        cover = m.obs.get(layer, db.Region()).dup()
        for p in m.pins.values():
            cover += p.shapes.get(layer, db.Region())
        rest = g.region(layer) - cover
        for poly in rest.merged().each():
            out.append(violation(RULES, "lef.6", template, f"{layer} {box(poly.bbox())}"))
    return out


def check(cell, template) -> list:
    g, m = cell.geometry, cell.lef
    return (_size(cell, g, m, template) + _site(cell, g, m, template) + _names(cell, g, m, template)
            + _directions(cell, m, template) + _shapes(g, m, template) + _obs(g, m, template))
