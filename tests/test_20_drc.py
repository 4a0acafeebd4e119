"""DRC: every cell between two tapvpwrvgnd_1 and in the abutment array, Magic drc(full) and
the kit's KLayout deck with feol, beol and offgrid on.  Judged by counting violations."""
import pytest

from avlint import flow
from conftest import need_tool, need_kit
from damage import layout as dmg

CELLS = flow.all_cells()


@pytest.fixture(scope="session")
def built():
    """Build every cell once per test session (build/<cell>/)."""
    need_kit()
    for t in ("magic", "klayout"):
        need_tool(t)
    done = {}

    def get(cell):
        if cell not in done:
            done[cell] = flow.build(cell)
        return done[cell]
    return get


@pytest.mark.parametrize("cell", CELLS)
def test_cell_is_drc_clean(cell, built):
    built(cell)
    r = flow.drc(cell)
    for ctx in ("taps", "array"):
        assert r[ctx]["magic"]["count"] == 0, (ctx, r[ctx]["magic"]["by_rule"])
        assert r[ctx]["klayout"]["count"] == 0, (ctx, r[ctx]["klayout"]["by_rule"])


def test_spacing_cut_fails_drc(tmp_path, built):
    """The damaged copy (one li1 gap cut to 0.10 um) must fail both DRC engines."""
    d = dmg.write_case("avls_ss_1", "li-spacing", tmp_path)
    r = flow.drc("avls_ss_1", d)
    assert not r["ok"]
    assert r["taps"]["klayout"]["by_rule"].get("li.3", 0) >= 1
    assert any("li.3" in k for k in r["taps"]["magic"]["by_rule"])


def test_klayout_counter_sees_items(tmp_path):
    """The lyrdb counter counts <item> entries: a made-up report with two items counts 2."""
    from avlint.tools import klayout
    p = tmp_path / "x.lyrdb"
    p.write_text("<report-database><items>"
                 "<item><category>'li.3'</category></item>"
                 "<item><category>'m1.2'</category></item></items></report-database>")
    assert klayout.count_items(p) == {"count": 2, "by_rule": {"li.3": 1, "m1.2": 1}}
