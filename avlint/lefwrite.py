"""A cell's LEF, written by Magic from the layout and checked before it replaces the committed one.

    avlint lef CELL ...      (avlint/flow.py: lef) -> cells/<cell>/<cell>.lef

Magic writes a LEF from whatever it loaded: from an empty or unreadable .mag, a pinless
`SIZE 0.005 BY 0.005`, `CLASS BLOCK` macro.  So the result is read back (readers/lef.py)
and refused (model.BadInput, exit 2, the committed file left as it was) when it lost a
pin, lost its SIZE or its SIZE differs from the layout's boundary, or its CLASS or SITE is
not the one the layout states (the generator's LEFclass / LEFsite, layout/draw.py) or
changed from the committed file's.  Only then is the committed file replaced, through a
temporary file and a rename (layout.geom.atomic_write).
"""
from __future__ import annotations

import re
from pathlib import Path

from .model import BadInput
from .tools import magic
from layout.geom import DU_PER_UM, atomic_write


def write(cell: str, work: Path, folder: Path, commit: bool = True) -> dict:
    """Magic writes the LEF of work/<cell>.mag in `work` (a step's own folder; `lef write
    -toplayer`: met1 rails, li1 pins whole, OBS for the rest).  Checked (refusals), then
    with commit copied to folder/<cell>.lef, else compared with it."""
    mag = Path(work) / f"{cell}.mag"
    top, full = magic.lef_write(work, cell)
    new = pins_on_layer(top.read_text(), full.read_text())
    result = Path(work) / f"{cell}.checked.lef"
    result.write_text(new)
    dst = Path(folder) / f"{cell}.lef"
    problems = refusals(result, cell, mag, Path(folder))
    if problems:
        raise BadInput(mag, f"the LEF Magic wrote from this layout is refused ({'; '.join(problems)}); "
                            f"{dst} left as it was (result in {result})")
    if commit:
        atomic_write(dst, new)
        same = True
    else:
        same = dst.exists() and dst.read_text() == new
    return {"cell": cell, "lef": str(dst), "equal_to_committed": same}


def cdl_ports(path: Path, cell: str) -> list[str] | None:
    """The ports of `.SUBCKT <cell>` in a CDL file (continuation lines joined), or None."""
    if not Path(path).is_file():
        return None
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split() if m else None


def refusals(result: Path, cell: str, mag: Path, folder: Path) -> list[str]:
    """Why the LEF `result` (written from `mag`) must not replace folder/<cell>.lef: [] when
    it may.  Expected pins: the ports of folder/<cell>.cdl, else those of the committed
    LEF; expected SIZE: the layout's FIXED_BBOX; expected CLASS and SITE: the layout's
    LEFclass and LEFsite, and the committed LEF's."""
    from .readers.lef import read_lef
    try:
        macros = read_lef(result)
    except BadInput as e:
        return [f"it does not read as LEF: {e.what}"]
    if cell not in macros:
        return [f"no MACRO {cell} (macros: {', '.join(sorted(macros)) or 'none'})"]
    m, out = macros[cell], []
    committed = Path(folder) / f"{cell}.lef"
    try:             # a committed LEF that does not read holds nothing to keep
        old = read_lef(committed).get(cell) if committed.is_file() else None
    except BadInput:
        old = None
    cdl = Path(folder) / f"{cell}.cdl"
    ports = cdl_ports(cdl, cell)
    want, source = (ports, cdl) if ports is not None else \
        ((list(old.pins), committed) if old is not None else (None, None))
    if want is None:
        out.append(f"no pin list to compare with: neither {cdl} nor {committed} names the ports")
    else:
        lost, extra = sorted(set(want) - set(m.pins)), sorted(set(m.pins) - set(want))
        if lost:
            out.append(f"lost pin(s) {' '.join(lost)} of {source}")
        if extra:
            out.append(f"pin(s) {' '.join(extra)} not in {source}")
    bbox = magic.mag_property(mag, "FIXED_BBOX")
    if m.size is None:
        out.append("no SIZE")
    elif bbox is None or len(bbox.split()) != 4:
        out.append(f"the layout states no FIXED_BBOX to compare SIZE {m.size[0]:g} BY {m.size[1]:g} with")
    else:
        x1, y1, x2, y2 = (int(v) for v in bbox.split())
        got = tuple(round(v * DU_PER_UM) for v in m.size)
        if got != (x2 - x1, y2 - y1):
            out.append(f"SIZE {m.size[0]:g} BY {m.size[1]:g} differs from the layout's FIXED_BBOX "
                       f"{(x2 - x1) / DU_PER_UM:g} x {(y2 - y1) / DU_PER_UM:g}")
    for key, what, val in (("LEFclass", "CLASS", m.cls), ("LEFsite", "SITE", m.site)):
        stated = magic.mag_property(mag, key)
        if stated is None:
            out.append(f"the layout states no {key} (its {what} is {val or 'missing'})")
        elif val != stated:
            out.append(f"{what} {val or 'missing'}, the layout's {key} is {stated}")
        prev = (old.cls if what == "CLASS" else old.site) if old is not None else None
        if prev is not None and val != prev:
            out.append(f"{what} changed from {prev} ({committed}) to {val or 'missing'}")
    return out


def _pin_blocks(lef: str) -> dict[str, dict[str, list[str]]]:
    """{pin: {layer: [RECT lines]}} of the PORTs of a LEF macro."""
    out, pin, layer, inport = {}, None, None, False
    for line in lef.splitlines():
        t = line.split()
        if t[:1] == ["PIN"]:
            pin, layer = t[1], None
            out[pin] = {}
        elif pin and t[:1] == ["PORT"]:
            inport = True
        elif pin and inport and t[:1] == ["LAYER"]:
            layer = t[1]
            out[pin].setdefault(layer, [])
        elif pin and inport and t[:1] == ["RECT"]:
            out[pin][layer].append(line.strip())
        elif pin and inport and t == ["END"]:
            inport = False
        elif pin and t == ["END", pin]:
            pin = None
    return out


def pins_on_layer(lef: str, full: str, layer: str = "li1") -> str:
    """Magic's `lef write -toplayer` gives a signal pin whose net also runs on met1 inside
    the cell (RESET_B) a met1 port.  The template puts every pin on li1, as the kit does:
    such a pin's port becomes the whole li1 geometry of its net (read from the LEF written
    with every layer, `full`), and its met1 moves to OBS."""
    full_pins = _pin_blocks(full)
    lines = lef.splitlines()
    out, moved, taken, i = [], [], set(), 0
    while i < len(lines):
        t = lines[i].split()
        if t[:1] == ["PIN"]:
            name = t[1]
            j = i
            while lines[j].split() != ["END", name]:
                j += 1
            block = lines[i:j + 1]
            signal = any(b.split()[:2] == ["USE", "SIGNAL"] for b in block)
            layers = [b.split()[1] for b in block if b.split()[:1] == ["LAYER"]]
            if signal and any(l != layer for l in layers) and full_pins.get(name, {}).get(layer):
                ps = next(k for k, b in enumerate(block) if b.strip() == "PORT")
                pe = next(k for k in range(ps + 1, len(block)) if block[k].strip() == "END")
                cur = None
                for b in block[ps + 1:pe]:
                    if b.split()[:1] == ["LAYER"]:
                        cur = b.split()[1]
                    elif b.split()[:1] == ["RECT"]:
                        moved.append((cur, b.strip()))
                rects = full_pins[name][layer]
                taken.update(rects)
                block = (block[:ps + 1] + [f"      LAYER {layer} ;"] + [f"        {r}" for r in rects]
                         + block[pe:])
            out += block
            i = j + 1
            continue
        out.append(lines[i])
        i += 1
    if not moved:
        return lef
    k = next(k for k, l in enumerate(out) if l.strip() == "OBS")
    e = next(j for j in range(k + 1, len(out)) if out[j].strip() == "END")
    obs = [l for l in out[k + 1:e] if l.strip() not in taken]
    by_layer: dict[str, list[str]] = {}
    for lay, r in moved:
        by_layer.setdefault(lay, []).append(r)
    for lay in sorted(by_layer):
        obs.append(f"      LAYER {lay} ;")
        obs += [f"        {r}" for r in by_layer[lay]]
    out = out[:k + 1] + obs + out[e:]
    return "\n".join(out) + ("\n" if lef.endswith("\n") else "")
