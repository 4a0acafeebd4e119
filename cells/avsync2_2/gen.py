"""avsync2_2 layout: a 2-flop synchroniser sharing one clock buffer (layout/sync.py)."""
from layout.sync import build as _build


def build():
    return _build("avsync2_2", stages=2, out_fingers=2)
