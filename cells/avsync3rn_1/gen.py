"""avsync3rn_1 layout: a three-flop synchroniser with active-low asynchronous reset (layout/sync.py)."""
from layout.sync import build as _build


def build():
    return _build("avsync3rn_1", stages=3, reset=True)
