"""avls_sslvt_1 layout: see layout/ss.py for the circuit and the floorplan."""
from layout.ss import build as _build


def build():
    return _build("avls_sslvt_1", input_dev="nfet_01v8_lvt", drive=1, fingers=8)
