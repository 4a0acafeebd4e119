"""avsync2_1 layout: a two-flop synchroniser sharing one clock buffer (layout/flop.py)."""
from layout.sync import build as _build


def build():
    return _build("avsync2_1", stages=2)
