"""avmhdffrn_1 layout: D flip-flop with active-low asynchronous reset (layout/sync.py with
one reset flop).  The isolation of the hardened master (avmhdff_1) does not fit the reset
floorplan yet: this cell's master is the plain reset master (see README)."""
from layout.sync import build as _build


def build():
    return _build("avmhdffrn_1", stages=1, reset=True)
