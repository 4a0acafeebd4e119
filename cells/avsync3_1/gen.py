"""avsync3_1 layout: a 3-flop synchroniser sharing one clock buffer (layout/sync.py)."""
from layout.sync import build as _build


def build():
    return _build("avsync3_1", stages=3, out_fingers=1)
