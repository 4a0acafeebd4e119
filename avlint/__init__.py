"""avlint: QA kit and add-on cells for SKY130 sky130_fd_sc_hd row-cell libraries."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "sky130_hd.toml"
CELLS = ROOT / "cells"
BUILD = ROOT / "build"

__version__ = "0.1.0"
