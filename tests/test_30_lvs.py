"""LVS: Magic's extraction against the hand CDL with netgen and the kit's setup; no
property errors.  Damaged copies must fail."""
import pytest

from avlint import flow
from avlint.tools import netgen
from conftest import need_tool, need_kit
from damage import layout as dmg

CELLS = flow.all_cells()


@pytest.fixture(scope="module", autouse=True)
def tools():
    need_kit()
    need_tool("magic")
    need_tool("netgen")


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_cdl(cell):
    if not (flow.BUILD / cell / f"{cell}.mag").exists():
        flow.build(cell)
    r = flow.lvs(cell)
    assert r["match"], r["problems"]


@pytest.mark.parametrize("damage", ["mcon-removed", "n1-cut"])
def test_damaged_layout_fails_lvs(damage, tmp_path):
    d = dmg.write_case("avls_ss_1", damage, tmp_path)
    r = flow.lvs("avls_ss_1", d)
    assert not r["match"]


def test_width_mismatch_is_a_failure(tmp_path):
    """A W mismatch prints "match uniquely" and a property error: it must fail."""
    cell = "avls_conv_1"
    if not (flow.BUILD / cell / f"{cell}.lvs.spice").exists():
        flow.build(cell)
        flow.lvs(cell)
    cdl = (flow.CELLS / cell / f"{cell}.cdl").read_text()
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl.replace("w=0.84", "w=0.50"))
    assert bad.read_text() != cdl
    r = netgen.lvs(flow.BUILD / cell / f"{cell}.lvs.spice", cell, bad, cell, tmp_path / "lvs.rpt")
    assert not r["match"]
    assert any("property" in p for p in r["problems"])


def test_judge_reads_reports():
    ok = "Circuits match uniquely.\n"
    assert netgen.judge(ok, None)["match"]
    prop = "Netlists match uniquely with property errors.\nProperty errors were found.\n"
    assert not netgen.judge(prop, None)["match"]
    assert not netgen.judge("Netlists do not match.\n", None)["match"]


def test_cdl_without_pininfo_is_bad_input(tmp_path):
    from avlint.model import BadInput
    p = tmp_path / "x.cdl"
    p.write_text(".SUBCKT avls_conv_1 A X\n.ENDS\n")
    with pytest.raises(BadInput) as e:
        flow.check_cdl(p, "avls_conv_1")
    assert "PININFO" in str(e.value) and "x.cdl" in str(e.value)
