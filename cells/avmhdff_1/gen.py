"""avmhdff_1 layout: a metastability-hardened D flip-flop (layout/flop.py, harden=True): clock
buffer and one flop whose master loop has a two-finger I1 and sees only its own gates
(an isolation inverter drives the slave)."""
from layout.sync import build as _build


def build():
    return _build("avmhdff_1", stages=1, out_fingers=1, harden=True)
