"""avmhdffrn_1 layout: D flip-flop with active-low asynchronous reset (layout/sync.py with
one hardened reset flop: isolation inverter off m, RESET_B on met1 along y = 0.51)."""
from layout.sync import build as _build


def build():
    return _build("avmhdffrn_1", stages=1, reset=True, harden=True)
