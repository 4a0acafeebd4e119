"""Magic .mag reader, ports only: the label names and their `port` class and use.

A GDS carries no pin direction; the .mag does (`port 6 nsew signal output` after a label),
so the LEF check compares LEF DIRECTION/USE with these.  Geometry is read from GDS.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from ..model import BadInput

USES = {"signal", "analog", "power", "ground", "clock"}
CLASSES = {"input", "output", "tristate", "bidirectional", "feedthrough", "default"}
# Magic port class -> LEF DIRECTION (Magic's lef write does the same mapping)
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "tristate": "OUTPUT TRISTATE",
                 "bidirectional": "INOUT", "feedthrough": "FEEDTHRU", "default": ""}


@lru_cache(maxsize=None)
def _read(path: str, mtime: float) -> dict:
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except FileNotFoundError:
        raise BadInput(p, ".mag file not found")
    if not lines or not lines[0].startswith("magic"):
        raise BadInput(p, "not a Magic .mag file (first line is not 'magic')")
    ports: dict[str, dict] = {}
    last = None
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0] in ("rlabel", "flabel"):
            last = tok[-1]
        elif tok[0] == "port" and last is not None:
            words = tok[2:]
            use = next((w for w in words if w in USES), "signal")
            cls = next((w for w in words if w in CLASSES), "default")
            prev = ports.get(last)
            if prev and (prev["use"], prev["class"]) != (use, cls):
                raise BadInput(p, f"port {last}: labels disagree ({prev['class']}/{prev['use']} "
                                  f"against {cls}/{use})")
            ports[last] = {"use": use, "class": cls}
            last = None
        else:
            last = None
    return ports


def read_ports(path: Path) -> dict[str, dict]:
    """{port name: {"use": "signal", "class": "input"}}"""
    path = Path(path)
    return _read(str(path), path.stat().st_mtime if path.exists() else 0.0)
