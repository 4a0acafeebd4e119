"""The committed flop/synchroniser reports (make flops) cover every clocked cell of cells/,
at tt and ss, with the figures the library promises, and agree with the committed views."""
import json
import math

import pytest

from avlint import CELLS, ROOT
from avlint.flopreport import ours
from avlint.readers import lef
from conftest import need_module

REPORTS = ROOT / "reports"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def _report(cell):
    p = REPORTS / f"{cell}.json"
    assert p.exists(), f"{p} missing: run `make flops` and commit reports/"
    return json.loads(p.read_text())


@pytest.mark.parametrize("cell", ours())
def test_report_has_the_figures(cell):
    rep = _report(cell)
    assert set(CORNERS) <= set(rep["corners"]), f"{cell}: corners {sorted(rep['corners'])}"
    for corner in CORNERS:
        r = rep["corners"][corner]
        for k in ("clk_q_rise_ns", "clk_q_fall_ns"):
            assert r[k] is not None and 0 < r[k] < 100, f"{cell} {corner} {k} = {r[k]}"
        for k in ("setup_rise_ns", "setup_fall_ns", "hold_rise_ns", "hold_fall_ns"):
            assert r[k] is not None and math.isfinite(r[k]), f"{cell} {corner} {k} = {r[k]}"
        if r.get("reset_pin"):
            assert r.get("recovery_ns") is not None and r.get("removal_ns") is not None, \
                f"{cell} {corner}: RESET_B without recovery/removal"


@pytest.mark.parametrize("cell", ours())
def test_report_area_is_the_lef_size(cell):
    need_module("klayout.db")
    m = lef.macro(CELLS / cell / f"{cell}.lef", cell)
    assert _report(cell)["area_um2"] == pytest.approx(m.size[0] * m.size[1], abs=1e-3)


def test_flops_md_lists_every_cell():
    md = (REPORTS / "flops.md").read_text()
    missing = [c for c in ours() if f"| {c} " not in md]
    assert not missing, f"reports/flops.md lacks {missing}"
