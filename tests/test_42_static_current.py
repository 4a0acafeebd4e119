"""The converters' static current is a DC figure (issue 12): reports/converters.md's column
comes from an operating point per input state at gmin 1e-15, with X checked at its rail,
not from a transient's tail.  Two benches compute it apart (the sweep's session in
avlint/sim.py, the kit-point deck in avlint/kitpoint.py, each its own netlist text and
measure), so at full swing they must agree."""
from __future__ import annotations

import json

import pytest

from avlint import ROOT, swing
from avlint.model import read_toml

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def _report(cell):
    return json.loads((ROOT / "reports" / f"{cell}.json").read_text())


def test_dc_settings_are_data():
    cfg = read_toml(ROOT / "benches" / "convert.toml")
    assert cfg["dc_gmin"] <= 1e-15 < cfg["tran_gmin"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", swing.converters())
def test_static_current_at_full_swing_agrees_with_the_kit_point_dc(cell, corner):
    full = _report(cell)["corners"][corner]["at_full_swing"]
    for st in ("low", "high"):
        assert full[f"static_ok_{st}"] is True
        sweep, dc = full[f"i_static_{st}_nA"], full[f"i_dc_{st}_nA"]
        assert sweep > 0 and dc > 0
        assert sweep == pytest.approx(dc, rel=0.02), (st, sweep, dc)


@pytest.mark.parametrize("cell", swing.converters())
def test_static_current_is_positive_wherever_the_state_holds(cell):
    for corner in CORNERS:
        d = _report(cell)["corners"][corner]
        for r in d["sweep"] + [d["at_stated_swing"]]:
            for st in ("low", "high"):
                v = r.get(f"i_static_{st}_nA")
                assert v is None or v > 0, (corner, r["swing"], st, v)


def test_table_says_the_static_current_is_dc():
    text = (ROOT / "reports" / "converters.md").read_text()
    assert "I static (DC)" in text and "DC operating point in each input state" in text
