"""avsync3_1 layout: a 3-flop synchroniser sharing one clock buffer (layout/sync.py)."""
from layout.flop import ClockSizes
from layout.sync import build as _build


def build():
    # three flops load the clock lines: the wider buffer (ClockSizes.strong, see there)
    return _build("avsync3_1", stages=3, out_fingers=1, clock=ClockSizes.strong())
