"""Post-extraction: every converter converts a full-swing and its stated reduced-swing
input to a full-swing X of the right polarity at tt and ss (RC-extracted netlist)."""
import pytest

from avlint import flow, sim
from conftest import need_tool, need_kit
from damage import layout as dmg

CONVERTERS = [c for c in flow.all_cells() if sim.cell_info(c)["cell"]["kind"] == "converter"]


@pytest.fixture(scope="module", autouse=True)
def tools():
    need_kit()
    need_tool("magic")
    need_tool("ngspice")


@pytest.fixture(scope="module")
def results():
    for c in CONVERTERS:
        if not (flow.BUILD / c / f"{c}.mag").exists():
            flow.build(c)
    return sim.run_cells(CONVERTERS)


@pytest.mark.parametrize("cell", CONVERTERS)
def test_converts_at_stated_swing(cell, results):
    r = results[cell]
    for corner, rs in r["corners"].items():
        for x in rs:
            assert x["converts"], (corner, x)


def test_cut_stage_one_does_not_convert(tmp_path):
    d = dmg.write_case("avls_ss_1", "n1-cut", tmp_path)
    sw = sim.cell_info("avls_ss_1")["swing"]["tt_025C_1v80"]
    r = sim.run_benches([("avls_ss_1", sw)], "damaged_n1_cut", full=False,
                        dirs={"avls_ss_1": d})
    for corner, cells in r.items():
        assert not any(x["converts"] for x in cells["avls_ss_1"]), corner


def test_judge_rejects_a_slow_or_short_output():
    """The comparator fails an output that misses the rail or the delay limit."""
    cfg = {"delay_limit_ns": 50.0, "high_frac": 0.9, "low_frac": 0.1}
    good = {"vh0_0": 1.79, "vl0_0": 0.01, "d_r0_0": 1e-9, "d_f0_0": 2e-9}
    m = {"key": "0_0", "swing": 0.5}
    assert sim.judge(good, m, 1.8, cfg)["converts"]
    for k, v in (("vh0_0", 1.5), ("vl0_0", 0.3), ("d_r0_0", 60e-9)):
        bad = dict(good, **{k: v})
        assert not sim.judge(bad, m, 1.8, cfg)["converts"], k
    missing = dict(good)
    del missing["d_f0_0"]
    assert not sim.judge(missing, m, 1.8, cfg)["converts"]


def test_bad_cell_toml_names_the_file(tmp_path, monkeypatch):
    """A malformed or incomplete cell.toml stops the bench with the file named."""
    from avlint.model import BadInput
    d = tmp_path / "avls_x_1"
    d.mkdir()
    (d / "cell.toml").write_text("[cell\nkind = 'converter'\n")
    monkeypatch.setattr(sim, "CELLS", tmp_path)
    with pytest.raises(BadInput) as e:
        sim.cell_info("avls_x_1")
    assert "avls_x_1/cell.toml" in str(e.value)
    (d / "cell.toml").write_text("[cell]\nkind = 'converter'\n")
    with pytest.raises(BadInput) as e:
        sim.cell_info("avls_x_1")
    assert "input" in str(e.value)
