"""avsync3rn_1 layout: a three-flop synchroniser with active-low asynchronous reset (layout/sync.py)."""
from layout.flop import ClockSizes
from layout.sync import build as _build


def build():
    # three flops load the clock lines: the wider buffer (ClockSizes.strong, see there)
    return _build("avsync3rn_1", stages=3, reset=True, clock=ClockSizes.strong())
