"""avls_sslvt_2 layout: see layout/ss.py for the circuit and the floorplan."""
from layout.ss import build as _build


def build():
    return _build("avls_sslvt_2", input_dev="nfet_01v8_lvt", drive=2, fingers=8)
