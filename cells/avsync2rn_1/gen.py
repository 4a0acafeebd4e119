"""avsync2rn_1 layout: a two-flop synchroniser with active-low asynchronous reset (layout/sync.py)."""
from layout.sync import build as _build


def build():
    return _build("avsync2rn_1", stages=2, reset=True)
