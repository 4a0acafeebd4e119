"""`avlint check --kit all`: every kit hd cell through every static check, under 60 s on
one core, and the bench prints its cells/s figure.  The slowest of the static tests.

    python -m pytest tests/test_10_checks_kit.py -q
"""
from __future__ import annotations

import json
import time

from conftest import need_kit, need_module, need_tool


def _need():
    need_kit()
    need_module("klayout.db")
    need_module("liberty")
    need_tool("yosys")


def test_kit_all_under_a_minute(tmp_path):
    _need()
    from avlint.cli import main
    from avlint.readers.cell import kit_names
    out = tmp_path / "kit.json"
    t = time.perf_counter()
    rc = main(["check", "--kit", "all", "--json", str(out), "--out", str(tmp_path), "-q"])
    dt = time.perf_counter() - t
    agg = json.loads(out.read_text())
    assert agg["totals"]["cells"] == len(kit_names()) > 400
    # the kit ships one cell whose Verilog Yosys cannot read (lpflow_bleeder_1: `pulldown`)
    bad = [c["cell"] for c in agg["cells"]
           if any(v["rule"] == "input.1" for x in c["checks"] for v in x["violations"])]
    assert bad == ["sky130_fd_sc_hd__lpflow_bleeder_1"]
    assert rc == 2
    assert dt < 60, f"--kit all took {dt:.1f} s"


def test_bench_prints_cells_per_second(capsys):
    _need()
    from avlint.bench import main
    assert main(["inv_1", "dfxtp_1"]) == 0
    assert "cells/s" in capsys.readouterr().out.splitlines()[-1]
