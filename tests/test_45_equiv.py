"""Post-extraction simulation against the Verilog models, at tt and ss: converters bit by
bit, clocked cells (latency, reset) cycle by cycle; and the comparator can fail."""
import pytest

from avlint import equiv, flow, sim
from conftest import need_tool, need_kit

CELLS = flow.all_cells()


@pytest.fixture(scope="module")
def results():
    need_kit()
    for t in ("magic", "ngspice", "iverilog"):
        need_tool(t)
    for c in CELLS:
        if not (flow.BUILD / c / f"{c}.mag").exists():
            flow.build(c)
    return equiv.run(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_agrees_with_verilog(cell, results):
    for corner, r in results[cell].items():
        assert r["ok"], (corner, r)
        assert r["compared"] >= len(r["verilog"]) - sim.cell_info(cell)["cell"].get("stages", 0)


def test_comparator_fails_on_a_wrong_or_weak_sample():
    assert equiv.compare("x", [0, 1, 1], [0.0, 1.79, 1.8], 1.8)["ok"]
    assert not equiv.compare("x", [0, 1, 1], [0.0, 1.79, 0.0], 1.8)["ok"]     # wrong value
    assert not equiv.compare("x", [0, 1, 1], [0.0, 1.79, 1.5], 1.8)["ok"]     # short of the rail
    assert not equiv.compare("x", [0, 1, 1], [0.0, 1.79, None], 1.8)["ok"]    # no sample


def test_wrong_model_latency_is_caught(tmp_path):
    """A model with one stage too few disagrees with the extracted avsync2_1."""
    need_tool("iverilog")
    src = (flow.CELLS / "avsync2_1" / "avsync2_1.v").read_text()
    bad = src.replace("begin s1 <= D; Q <= s1; end", "begin s1 <= D; Q <= D; end")
    assert bad != src
    stim = equiv.clocked_stimulus(equiv.pattern() + [0, 0, 0], False)
    good_bits = equiv.verilog_clocked("avsync2_1", stim, tmp_path / "good")
    import shutil
    d = tmp_path / "cells" / "avsync2_1"
    shutil.copytree(flow.CELLS / "avsync2_1", d)
    (d / "avsync2_1.v").write_text(bad)
    orig = equiv.CELLS
    try:
        equiv.CELLS = tmp_path / "cells"
        bad_bits = equiv.verilog_clocked("avsync2_1", stim, tmp_path / "bad")
    finally:
        equiv.CELLS = orig
    assert good_bits != bad_bits
