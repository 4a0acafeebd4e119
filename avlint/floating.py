"""Floating nodes in an extracted netlist: nets no driver can reach in DC.

    python -m avlint.floating NETLIST.spice CELL      (exit 1 when a node floats)

A simulation of a cell with a floating node still gives an answer: the node settles where
its capacitance and the first edges leave it, and that can agree with the model (a clock
gate whose only mcon is gone; one of the two li1 bars of a flop-to-flop wire cut, leaving a
transmission gate with one device).  This check reads the connectivity instead.  On the
RC-extracted netlist (Magic `extresist`, which splits a net into NET.tK / NET.nK nodes
joined by resistors) a net is every node joined by resistors (and every node of one Magic
net name); capacitors join nothing.  Two rules:

  float.1  a net no port reaches through resistors and the channels of devices that can
           turn on (an nfet with its gate on the ground rail, a pfet with its gate on the
           power rail never does): its gates are driven only through capacitance.
  float.2  a net, not a port, that touches exactly one device terminal and nothing else:
           one source/drain leading nowhere (a channel that passes nothing, the device's
           parallel partner missing) or one gate on a net of its own.

Every other device (a diode, an unknown subcircuit) counts as a DC path between all of its
terminals, so an unknown element can hide a float but never invent one.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .model import BadInput

GROUND = ("VGND", "VNB")
POWER = ("VPWR", "VPB")
RULES = {
    "float.1": "net with no DC path to a port: its gates are driven only through capacitance",
    "float.2": "net touching one device terminal and nothing else",
}
_MOS = re.compile(r"(^|__)(special_)?([np])fet", re.I)
_SPLIT = re.compile(r"^(.*)\.[tn]\d+$")       # extresist's pieces of one Magic net


@dataclass
class Device:
    name: str
    model: str
    nodes: list[str]                      # MOSFET: d g s b
    kind: str                             # "n", "p" or "other"


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[tuple[str, str]] = field(default_factory=list)


def _lines(text: str) -> list[str]:
    """Logical lines: '+' continuations joined, comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(path: Path, cell: str) -> Netlist:
    """The subcircuit `cell` of a flat extracted netlist (X/M devices, R, C, D lines)."""
    path = Path(path)
    if not path.exists():
        raise BadInput(path, "extracted netlist not found")
    net: Netlist | None = None
    for s in _lines(path.read_text()):
        w = s.split()
        head = w[0].lower()
        if head == ".subckt":
            if len(w) > 1 and w[1].lower() == cell.lower():
                net = Netlist(cell, w[2:])
            continue
        if net is None:
            continue
        if head == ".ends":
            return net
        pos = [t for t in w[1:] if "=" not in t]      # nodes and the model, no parameters
        c = head[0]
        if c == "r" and len(pos) >= 2:
            net.resistors.append((pos[0], pos[1]))
        elif c == "c":
            continue
        elif c in "xm" and len(pos) >= 2:
            model, nodes = pos[-1], pos[:-1]
            m = _MOS.search(model)
            if m and len(nodes) == 4:
                net.devices.append(Device(w[0], model, nodes, m.group(3).lower()))
            else:
                net.devices.append(Device(w[0], model, nodes, "other"))
        elif c in "dq" and len(pos) >= 2:
            net.devices.append(Device(w[0], pos[-1], pos[:-1], "other"))
        elif c in "vie":
            net.devices.append(Device(w[0], "", pos[:2], "other"))
    raise BadInput(path, f"no .subckt {cell} ... .ends")


class _Union:
    def __init__(self):
        self.up: dict[str, str] = {}

    def find(self, a: str) -> str:
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.up[max(ra, rb)] = min(ra, rb)


def _base(node: str) -> str:
    m = _SPLIT.match(node)
    return m.group(1) if m else node


def nets(nl: Netlist) -> tuple[_Union, dict[str, str]]:
    """Resistor- and name-joined nets; a display name per net (a port, else the shortest
    Magic net name of its nodes)."""
    u = _Union()
    for d in nl.devices:
        for n in d.nodes:
            u.join(n, _base(n))
    for a, b in nl.resistors:
        u.join(a, b)
        u.join(a, _base(a))
        u.join(b, _base(b))
    for p in nl.ports:
        u.find(p)
    names: dict[str, list[str]] = {}
    for n in list(u.up):
        names.setdefault(u.find(n), []).append(_base(n))
    ports = set(nl.ports)
    show = {}
    for r, ns in names.items():
        ps = sorted(set(ns) & ports)
        show[r] = ps[0] if ps else sorted(set(ns), key=lambda s: (s.startswith("a_"), len(s), s))[0]
    return u, show


def check(nl: Netlist, ground=GROUND, power=POWER) -> list[dict]:
    """The floating nets of one extracted cell: [{rule, net, message, gates, channels}].
    gates / channels: the devices whose gate / source or drain (any terminal, for a
    device other than a MOSFET) is on that net, each {device, model, g, d, s} (net names;
    {device, model, nodes} for another device); message: the rule, the net and them.
    Nets are named by a port, else by Magic's shortest net name among their nodes."""
    u, show = nets(nl)
    f = u.find
    gnd = {f(p) for p in nl.ports if p in ground}
    pwr = {f(p) for p in nl.ports if p in power}
    port = {f(p) for p in nl.ports}

    def never_on(d: Device) -> bool:
        g = f(d.nodes[1])
        return (d.kind == "n" and g in gnd) or (d.kind == "p" and g in pwr)

    # DC reach from the ports: resistors are already inside a net; channels of devices
    # that can turn on, and every terminal of an unknown device, join nets
    links: dict[str, set[str]] = {}
    for d in nl.devices:
        if d.kind in "np":
            ends = [] if never_on(d) else [f(d.nodes[0]), f(d.nodes[2])]
        else:
            ends = [f(n) for n in d.nodes]
        for a in ends:
            links.setdefault(a, set()).update(ends)
    reached, todo = set(port), list(port)
    while todo:
        for b in links.get(todo.pop(), ()):
            if b not in reached:
                reached.add(b)
                todo.append(b)

    def dev(d: Device) -> dict:
        if d.kind == "other":
            return {"device": d.name, "model": d.model, "nodes": [show[f(n)] for n in d.nodes]}
        return {"device": d.name, "model": d.model,
                **{k: show[f(d.nodes[i])] for k, i in (("g", 1), ("d", 0), ("s", 2))}}

    def desc(x: dict) -> str:
        if "g" not in x:
            return f"{x['device']} ({x['model']} {' '.join(x['nodes'])})"
        return f"{x['device']} ({x['model']} g={x['g']} d={x['d']} s={x['s']})"

    gates: dict[str, list[Device]] = {}
    chans: dict[str, list[Device]] = {}
    terms: dict[str, int] = {}
    for d in nl.devices:
        if d.kind in "np":
            gates.setdefault(f(d.nodes[1]), []).append(d)
            for i in (0, 2):
                chans.setdefault(f(d.nodes[i]), []).append(d)
            for i in (0, 1, 2):       # the body is a junction, not a connection
                terms[f(d.nodes[i])] = terms.get(f(d.nodes[i]), 0) + 1
        else:
            for n in d.nodes:
                chans.setdefault(f(n), []).append(d)
                terms[f(n)] = terms.get(f(n), 0) + 1
    out = []
    for r in sorted(terms, key=lambda r: show[r]):
        g = [dev(d) for d in gates.get(r, [])]
        ch = [dev(d) for d in chans.get(r, [])]
        if r not in reached:
            rule = "float.1"
            what = (f"gates of {', '.join(map(desc, g))}" if g else "no gate") + \
                   (f"; channels of {', '.join(map(desc, ch))}" if ch else "")
        elif r not in port and terms[r] == 1:
            rule = "float.2"
            what = f"source/drain of {desc(ch[0])}" if ch else f"gate of {desc(g[0])}"
        else:
            continue
        out.append({"rule": rule, "net": show[r], "gates": g, "channels": ch,
                    "message": f"{rule} : {RULES[rule]} : {show[r]} ({what})"})
    return out


def check_file(path: Path, cell: str) -> list[dict]:
    return check(parse(path, cell))


def main(argv=None) -> int:
    a = argv if argv is not None else sys.argv[1:]
    if len(a) != 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        found = check_file(Path(a[0]), a[1])
    except BadInput as e:
        print(f"floating: error: {e}", file=sys.stderr)
        return 2
    for v in found:
        print(v["message"])
    print(f"{a[1]}: {len(found)} floating net(s)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
