"""Static checks (`avlint check`): clean kit cells pass, every damage fails with its rule,
every comparator can fail, bad input exits 2.

    python -m pytest tests/test_10_checks.py -q

Damaged cases are written by tests/damage/damage.py into tmp_path (GDS is never committed).
"""
from __future__ import annotations

import copy
import importlib.util
import json
import sys
from pathlib import Path

import pytest

from conftest import need_kit, need_module, need_tool

HERE = Path(__file__).resolve().parent


def _damage_module():
    """tests/damage/damage.py, imported by path (tests/damage is not on sys.path)."""
    name = "avlint_damage"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, HERE / "damage" / "damage.py")
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return sys.modules[name]

# 30+ kit cells of every kind: combinational, flops, latches, tristates, clock gates,
# physical-only cells and the tap; the ones marked clean have no finding at all.
KIT_SET = [
    "inv_1", "inv_2", "inv_4", "buf_1", "buf_2", "buf_4", "clkbuf_1", "clkinv_1",
    "nand2_1", "nand2_2", "nand3_1", "nor2_1", "nor2_2", "nor3_1", "and2_1", "or2_1",
    "xor2_1", "xnor2_1", "a21oi_1", "o21ai_1", "a22o_1", "mux2_1", "mux2i_1",
    "dfxtp_1", "dfrtp_1", "dfstp_1", "dlxtp_1", "sdfxtp_1", "ebufn_1", "einvp_1",
    "dlclkp_1", "conb_1", "decap_3", "fill_1", "tapvpwrvgnd_1", "diode_2",
]
CLEAN = ["inv_2", "buf_2", "nand2_1", "nand2_2", "nor2_1", "xor2_1", "tapvpwrvgnd_1",
         "fill_1", "diode_2"]


@pytest.fixture(scope="module")
def kit(built_cells):
    """The template, with the tools the checks need and our cells built (the damage
    scripts take avls_ss_1 and avsync2_1 as their base cells)."""
    need_kit()
    need_module("klayout.db")
    need_module("liberty")
    need_tool("yosys")
    from avlint.model import load_template
    return load_template()


def run_cli(*argv) -> int:
    from avlint.cli import main
    return main(["check", *argv])


def rules_of(report) -> set[str]:
    return {v.rule for r in report.results for v in r.violations}


def check(cell, template, only=None):
    from avlint.checker import check_cell, select
    return check_cell(cell, template, select(only))


# ------------------------------------------------------------------ clean cases

def test_kit_inv_2_is_clean_in_every_check(kit, tmp_path, capsys):
    from avlint.readers.cell import kit_cell
    from avlint import checks
    r = check(kit_cell("inv_2"), kit)
    assert [x.check for x in r.results] == checks.NAMES
    assert r.ok, [v.line() for x in r.results for v in x.violations]
    assert run_cli("--kit", "inv_2", "--out", str(tmp_path)) == 0
    assert "PASS sky130_fd_sc_hd__inv_2" in capsys.readouterr().out
    saved = json.loads((tmp_path / "kit" / "sky130_fd_sc_hd__inv_2" / "10_check.json").read_text())
    assert saved == r.to_dict()


def test_kit_inv_1_pins_sit_between_li1_tracks(kit):
    """A kit finding (reports/kit.md): inv_1's A and Y hold no mcon on an li1 track
    crossing; every other check of inv_1 passes."""
    from avlint.readers.cell import kit_cell
    r = check(kit_cell("inv_1"), kit)
    lines = [v.line() for x in r.results for v in x.violations]
    assert rules_of(r) == {"pins.1"}, lines
    assert sorted(v.value.split(" ")[0] for x in r.results for v in x.violations) == ["A", "Y"]


@pytest.mark.parametrize("name", CLEAN)
def test_kit_cell_clean(kit, name):
    from avlint.readers.cell import kit_cell
    r = check(kit_cell(name), kit)
    assert r.ok, [v.line() for x in r.results for v in x.violations]


def test_kit_flop_liberty_and_pins_clean(kit):
    """dfxtp_1 is the base of the D/CLK damages: its Liberty/Verilog agree as shipped."""
    from avlint.readers.cell import kit_cell
    r = check(kit_cell("dfxtp_1"), kit, "liberty,lef,grid,wells")
    assert r.ok, [v.line() for x in r.results for v in x.violations]


def test_kit_set_runs(kit, tmp_path):
    out = tmp_path / "kit.json"
    rc = run_cli("--kit", *KIT_SET, "--json", str(out), "--out", str(tmp_path), "-q")
    agg = json.loads(out.read_text())
    assert agg["schema"] == "avlint-check/1"
    assert agg["totals"]["cells"] == len(KIT_SET) >= 30
    assert agg["totals"]["bad_input"] == 0
    assert rc == (1 if agg["totals"]["failed"] else 0)
    by_cell = {c["cell"].replace("sky130_fd_sc_hd__", ""): c for c in agg["cells"]}
    for name in CLEAN:
        assert by_cell[name]["ok"], by_cell[name]
    notes = [n for x in by_cell["fill_1"]["checks"] for n in x["notes"]]
    assert any("physical-only" in n for n in notes)


# ------------------------------------------------------------------ damaged cases

def _damages():
    damage = _damage_module()
    return list(damage.DAMAGES.values())


@pytest.mark.parametrize("dmg", _damages(), ids=lambda d: d.name)
def test_damage_fails_with_its_rule(kit, tmp_path, dmg, capsys):
    damage = _damage_module()
    folder = damage.write(dmg.default_cell, dmg.name, tmp_path / "cases")
    files = sorted(p.name for p in folder.iterdir())
    assert "case.toml" in files and len(files) == 2, files        # only the damaged view
    assert sum(p.stat().st_size for p in folder.iterdir()) < 200_000
    rc = run_cli(str(folder), "--out", str(tmp_path / "out"))
    out = capsys.readouterr().out
    assert rc == 1, out
    assert f"  {dmg.expect} : " in out, out


def test_damage_takes_the_cell_as_parameter(kit, tmp_path):
    damage = _damage_module()
    folder = damage.write("nand2_1", "lef-size", tmp_path)
    assert folder.name == "kit-nand2_1-lef-size"
    from avlint.readers.cell import case_cell
    r = check(case_cell(folder), kit, "lef")
    assert rules_of(r) == {"lef.1"}


# ------------------------------------------------------------------ comparators that need data

def test_tap_reach_can_fail(kit):
    """No hd cell is wide enough to leave tap reach at tap_distance 14: shorten the reach."""
    from avlint.checks import wells
    from avlint.readers.cell import kit_cell
    g = kit_cell("inv_1").geometry
    assert wells.tap_reach(g, kit) == []
    t = copy.deepcopy(kit)
    t["policy"]["tap_reach"] = 1.0
    got = wells.tap_reach(g, t)
    assert {v.rule for v in got} == {"wells.4"}
    assert {v.value.split()[0] for v in got} == {"n-diff", "p-diff"}


def test_tap_reach_geometry_at_the_limit(kit):
    """With the reach just above the farthest diff point the row passes, just below fails."""
    from avlint.checks import wells
    from avlint.readers.cell import kit_cell
    g = kit_cell("inv_1").geometry
    t = copy.deepcopy(kit)
    t["policy"].update(tap_distance=20.0, tap_reach=10.0)
    assert wells.tap_reach(g, t) == []
    t["policy"]["tap_reach"] = 8.0
    assert wells.tap_reach(g, t)


def test_ratio_bound_is_read_from_the_datasheet(kit, tmp_path, monkeypatch):
    from avlint.checks import liberty
    from avlint.readers.cell import kit_cell
    ds = liberty.datasheet()
    assert ds["rise_fall_ratio_max"] > 1
    lc = kit_cell("inv_1").liberty[0]
    assert liberty._ratios(lc, kit, "x") == []
    p = tmp_path / "datasheet.toml"
    p.write_text("[liberty]\nrise_fall_ratio_max = 1.01\nratio_slew_ns = 0.1\nratio_load_pf = 0.005\n")
    orig = liberty.datasheet
    monkeypatch.setattr(liberty, "datasheet", lambda: orig(str(p)))
    assert [v.rule for v in liberty._ratios(lc, kit, "x")] == ["liberty.3"]


def test_arc_edge_comparator(kit):
    from avlint.checks import liberty
    from avlint.readers.cell import kit_cell
    c = kit_cell("dfxtp_1")
    vm = copy.deepcopy(c.verilog)
    lc = c.liberty[0]
    assert liberty._arcs(lc, vm, kit, "x") == []
    vm.paths = {(s, d, "negedge" if e == "posedge" else e) for s, d, e in vm.paths}
    assert [v.rule for v in liberty._arcs(lc, vm, kit, "x")] == ["liberty.2"]


def test_abutment_edges_against_a_neighbour_policy(kit):
    """The scenes use [policy] abut_with: an unknown kit cell there is bad input."""
    from avlint.checks import abutment
    from avlint.model import BadInput
    from avlint.readers.cell import kit_cell
    t = copy.deepcopy(kit)
    t["policy"]["abut_with"] = ["sky130_fd_sc_hd__nosuch_1"]
    with pytest.raises(BadInput):
        abutment.check(kit_cell("inv_1"), t)


# ------------------------------------------------------------------ readers

def test_liberty_table_interpolation():
    import numpy as np
    from avlint.readers.liberty import Table
    t = Table(np.array([0.0, 1.0]), np.array([0.0, 2.0]), np.array([[1.0, 3.0], [2.0, 4.0]]))
    assert t.at(0.5, 1.0) == pytest.approx(2.5)
    assert t.at(0.0, 0.0) == pytest.approx(1.0)
    assert t.at(2.0, 0.0) == pytest.approx(3.0)      # linear extrapolation


def test_verilog_preprocessor():
    from avlint.readers.verilog import preprocess
    src = "`ifdef USE_POWER_PINS\na\n`else\nb\n`endif\n`ifndef X\n`define X\nc\n`endif\n`ifdef X\nd\n`endif"
    assert [l for l in preprocess(src).split("\n") if l] == ["a", "c", "d"]
    assert [l for l in preprocess(src, ()).split("\n") if l] == ["b", "c", "d"]


def test_mag_ports(kit):
    from avlint.readers.cell import kit_cell
    ports = kit_cell("inv_1").ports
    assert ports["A"] == {"use": "signal", "class": "input"}
    assert ports["VGND"] == {"use": "ground", "class": "bidirectional"}


# ------------------------------------------------------------------ bad input

def test_bad_lef_exits_2_naming_the_file(kit, tmp_path, capsys):
    damage = _damage_module()
    folder = damage.write("inv_1", "lef-size", tmp_path)
    lef = folder / "sky130_fd_sc_hd__inv_1.lef"
    lef.write_text(lef.read_text().replace("END sky130_fd_sc_hd__inv_1", "END other"))
    assert run_cli(str(folder), "--out", str(tmp_path / "o")) == 2
    err = capsys.readouterr().err
    assert str(lef) in err and "closed by END other" in err


def test_bad_liberty_exits_2(kit, tmp_path, capsys):
    damage = _damage_module()
    folder = damage.write("inv_1", "lib-ratio", tmp_path)
    lib = next(folder.glob("*.lib"))
    lib.write_text(lib.read_text().replace("cell_rise", "cell_rise {", 1))
    assert run_cli(str(folder), "--out", str(tmp_path / "o")) == 2
    assert "Liberty parse error" in capsys.readouterr().err


def test_unknown_cell_exits_2(tmp_path, capsys):
    assert run_cli("no_such_cell_9", "--out", str(tmp_path)) == 2
    assert "no_such_cell_9" in capsys.readouterr().err


def test_case_without_toml_or_views_is_bad_input(kit, tmp_path, capsys):
    d = tmp_path / "empty_1"
    d.mkdir()
    assert run_cli(str(d), "--out", str(tmp_path / "o")) == 2
    assert "empty_1" in capsys.readouterr().err


# ------------------------------------------------------------------ reports

def test_report_schema_and_text(kit):
    from avlint import report
    from avlint.model import CheckResult, Report, Violation
    r = Report("x_1", [CheckResult("grid", [Violation("grid.1", "vertex off the 0.005 um grid",
                                                       "(1.2325, 0.34)", "layer 67/20")])])
    assert r.results[0].violations[0].line() == \
        "grid.1 : vertex off the 0.005 um grid : (1.2325, 0.34) : layer 67/20"
    agg = report.aggregate([r], "t.toml")
    assert agg["totals"] == {"cells": 1, "failed": 1, "bad_input": 0, "violations": 1,
                             "by_rule": {"grid.1": 1}}
    assert agg["cells"][0] == r.to_dict()
    assert "FAIL (1 violations)" in report.text(r)


def test_rule_messages_name_template_values(kit):
    from avlint.checks import all_rules, violation
    rules = all_rules()
    assert violation(rules, "grid.1", kit, "(1, 1)").message == "vertex off the 0.005 um grid"
    for rule in rules:
        violation(rules, rule, kit, "v")   # every message formats with the template
