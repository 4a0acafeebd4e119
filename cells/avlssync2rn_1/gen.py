"""avlssync2rn_1 layout: the lvt converter front end (layout/ss.py) and a two-flop synchroniser
(layout/sync.py) in one cell: D comes from a low-voltage domain at a reduced swing."""
from layout.sync import build as _build


def build():
    return _build("avlssync2rn_1", stages=2, reset=True,
                  front_end={"input_dev": "nfet_01v8_lvt", "drive": 1, "fingers": 4, "x_on_track": False})
