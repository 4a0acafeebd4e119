"""Post-extraction simulation against the Verilog models, at tt and ss: converters bit by
bit, clocked cells (latency, reset) cycle by cycle.

What is tested is the gate: the analog samples of each RC-extracted cell judged against
the model's samples (equiv.compare).  Every expectation is written here by hand: the
stimulus, the samples each model must give, the samples a wrong model gives and where the
gate must find them wrong; the level-shifting synchronisers one sweep step below their
stated D swing, in the same deck, which the gate must find wrong; and the gate at its limits
on synthetic samples (a level at the rail threshold, a sample count at the minimum, a
stimulus of another length).

Before any sample, the extracted netlist's floating nets (avlint/floating.py): every cell
has none, and two connectivity damages of avsync2_1 that LVS catches, whose simulation kept
every sample at the right rail at tt and ss (measured when this check was built), must
fail equivalence naming the floating net and its device; the check itself on hand-written
netlists, each rule with cases that must fire and must not.
"""
import shutil
import tomllib

import pytest

from avlint import equiv, flow, floating, sim
from avlint.model import BadInput
from conftest import need_tool, need_kit
from damage import connectivity as conn
from layout.flop import T2

CELLS = flow.all_cells()
X = None          # the model's x (a flop before its first clock edges): not compared

# the stimulus: a fixed pattern (equiv.pattern), then for the clocked benches three cycles
# of 0 that drain the flops
BITS = [0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1]
D = BITS + [0, 0, 0]

# the samples each model must give, worked out by hand.  A converter's X follows A (12
# bit periods).  A clocked cell is sampled just before each rising CLK edge k (15 cycles),
# so an N-stage cell shows D[k - N], x before its N-th edge; a cell with RESET_B is reset in
# cycles 0 and 1 (edges 0 and 1 capture nothing), so Q is 0 until D[2] has passed N stages
CONVERTER = [0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1]
ONE = [X, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1, 0, 0]
TWO = [X, X, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1, 0]
THREE = [X, X, X, 0, 1, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1]
ONE_RN = [0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1, 0, 0]
TWO_RN = [0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1, 0]
THREE_RN = [0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0, 1, 0, 1]
EXPECTED = {
    "avls_conv_1": CONVERTER, "avls_ss_1": CONVERTER, "avls_ss_2": CONVERTER,
    "avls_ss_4": CONVERTER, "avls_sslvt_1": CONVERTER, "avls_sslvt_2": CONVERTER,
    "avmhdff_1": ONE, "avmhdff_2": ONE, "avmhdffrn_1": ONE_RN,
    "avsync2_1": TWO, "avsync2_2": TWO, "avsync2rn_1": TWO_RN,
    "avsync3_1": THREE, "avsync3rn_1": THREE_RN,
    "avlssync2_1": TWO, "avlssync2rn_1": TWO_RN,
}
VDD = {"tt_025C_1v80": 1.80, "ss_100C_1v60": 1.60}
# 90 % and 10 % of VPWR at each corner, written out
EDGE = {"tt_025C_1v80": (1.62, 0.18), "ss_100C_1v60": (1.44, 0.16)}
# the judge's settings as benches/convert.toml states them (checked below)
CFG = {"high_frac": 0.9, "low_frac": 0.1, "level_resolution_V": 1e-6,
       "equiv": {"min_compared_frac": 0.5}}


@pytest.fixture(scope="module")
def results():
    need_kit()
    for t in ("magic", "ngspice", "iverilog"):
        need_tool(t)
    for c in CELLS:
        if not (flow.BUILD / c / f"{c}.mag").exists():
            flow.build(c)
    return equiv.run(CELLS)


def test_every_cell_has_a_written_expectation():
    assert sorted(EXPECTED) == sorted(CELLS)
    assert equiv.pattern() == BITS


def test_judge_settings_are_the_bench_files():
    cfg = tomllib.loads((sim.BENCHES / "convert.toml").read_text())
    assert {k: cfg[k] for k in CFG} == CFG
    for corner, vdd in VDD.items():
        assert sim.corners()[corner]["vdd"] == vdd


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_agrees_with_verilog(cell, results):
    """The model gives the samples written above, and the extracted cell's analog samples
    pass the gate against them, at tt and ss, every sample compared but the model's x."""
    want = EXPECTED[cell]
    assert set(results[cell]) == set(VDD)
    for corner, r in results[cell].items():
        assert r["verilog"] == want, corner
        assert len(r["analog"]) == len(want), corner
        assert r["compared"] == sum(v is not None for v in want), corner
        assert r["floating"] == [] and r["simulated"], corner
        assert r["ok"], (corner, r)
        assert equiv.compare(cell, want, r["analog"], VDD[corner], CFG)["ok"], corner


@pytest.mark.parametrize("cell", ["avlssync2_1", "avlssync2rn_1"])
def test_level_shifter_disagrees_a_step_below_its_stated_swing(cell, results):
    """A level-shifting synchroniser with D one sweep step (12.5 mV) below its stated swing,
    in the same deck as at its stated swing (which agrees, above): the gate must find it
    wrong, at tt and at ss (its converter misses the capture edge)."""
    assert [c for c in CELLS if sim.cell_info(c)["cell"]["kind"] == "sync"
            and "swing" in sim.cell_info(c)] == ["avlssync2_1", "avlssync2rn_1"]
    for corner, r in results[cell].items():
        b = r["below_stated"]
        assert b["swing"] == pytest.approx(sim.cell_info(cell)["swing"][corner] - 0.0125, abs=1e-9)
        assert r["ok"], corner
        assert not b["ok"] and b["mismatch"], (corner, b)
        assert b["verilog"] == EXPECTED[cell]


@pytest.mark.parametrize("corner", list(VDD))
def test_gate_fails_the_extracted_converter_against_an_inverter(corner, results):
    """avls_ss_1's analog samples against an inverting model: every sample wrong."""
    analog = results["avls_ss_1"][corner]["analog"]
    r = equiv.compare("avls_ss_1", [1 - b for b in CONVERTER], analog, VDD[corner], CFG)
    assert not r["ok"] and r["mismatch"] == list(range(12))


@pytest.mark.parametrize("corner", list(VDD))
def test_gate_fails_the_extracted_synchroniser_against_a_short_model(corner, results, tmp_path):
    """A model of avsync2_1 with one stage too few (Q <= D) gives the samples written here;
    against the extracted avsync2_1 the gate must fail at the samples where D[k-1] differs
    from D[k-2], written here.  Sample 1 is the analog flops' power-up state, which the true
    model calls x, so the gate may or may not count it."""
    src = (flow.CELLS / "avsync2_1" / "avsync2_1.v").read_text()
    bad = src.replace("begin s1 <= D; Q <= s1; end", "begin s1 <= D; Q <= D; end")
    assert bad != src
    d = tmp_path / "cells" / "avsync2_1"
    shutil.copytree(flow.CELLS / "avsync2_1", d)
    (d / "avsync2_1.v").write_text(bad)
    orig = equiv.CELLS
    try:
        equiv.CELLS = tmp_path / "cells"
        bad_bits = equiv.verilog_clocked("avsync2_1", equiv.clocked_stimulus(D, False), tmp_path / "bad")
    finally:
        equiv.CELLS = orig
    assert bad_bits == ONE
    analog = results["avsync2_1"][corner]["analog"]
    r = equiv.compare("avsync2_1", bad_bits, analog, VDD[corner], CFG)
    assert not r["ok"]
    assert [k for k in r["mismatch"] if k != 1] == [2, 4, 5, 9, 10, 11, 12, 13]


# ------------------------------------------- connectivity damages: floating nets (issue 11)

DAMAGED = "avsync2_1"


@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    """Both damaged copies of avsync2_1, built once (tests/damage/connectivity.py)."""
    need_kit()
    need_tool("magic")
    out = tmp_path_factory.mktemp("connectivity")
    return {k: conn.write_case(DAMAGED, k, out) for k in conn.DAMAGES}


def test_each_damage_removes_one_shape_where_named():
    """clock-mcon-removed takes one mcon off the CK line (met1 along T1, below T2);
    wire-bar-cut one li1 bar in the p row (above T2); nothing else changes."""
    for fn, layer, above in ((conn.clock_mcon_removed, "viali", False),
                             (conn.wire_bar_cut, "locali", True)):
        c = flow.generate(DAMAGED)
        before = list(c.rects)
        gone = fn(c)
        assert [r for r in before if r not in c.rects] == [gone] and len(c.rects) == len(before) - 1
        assert gone.layer == layer
        assert (gone.y1 > T2) == above and (gone.y2 < T2) != above


@pytest.mark.parametrize("damage", list(conn.DAMAGES))
def test_connectivity_damage_fails_lvs(damage, damaged):
    need_tool("netgen")
    assert not flow.lvs(DAMAGED, damaged[damage])["match"]


def _damaged_verdicts(damaged, damage):
    out = equiv.run([DAMAGED], dirs={DAMAGED: damaged[damage]})
    assert set(out) == {DAMAGED} and set(out[DAMAGED]) == set(VDD)
    for corner, r in out[DAMAGED].items():
        assert not r["ok"] and not r["simulated"], corner
        (f,) = r["floating"]
        assert f["net"] in f["message"] and f["rule"] in f["message"]
        assert f["net"] not in sim.subckt_ports(sim.pex(DAMAGED, damaged[damage]), DAMAGED)
        yield f


def test_clock_gate_without_its_mcon_fails_equivalence(damaged):
    """The gate that lost its mcon is flop 0's F1 n gate (CK), the clocked inverter's nfet
    from the master node m (labelled f0_m) to its stack node: its poly and pad now reach
    nothing.  Equivalence fails at tt and ss naming that one net (float.1: no DC path) and
    that one gate, and no channel on it."""
    for f in _damaged_verdicts(damaged, "clock-mcon-removed"):
        assert f["rule"] == "float.1" and f["channels"] == []
        (g,) = f["gates"]
        assert g["model"] == "sky130_fd_pr__nfet_01v8" and g["g"] == f["net"]
        assert "f0_m" in (g["d"], g["s"])
        assert g["device"] in f["message"]


def test_cut_flop_to_flop_bar_fails_equivalence(damaged):
    """The p-row bar of flop 0's Q to flop 1's D is gone: flop 1's TG1 pfet keeps a
    source/drain on a contact that reaches nothing.  Equivalence fails at tt and ss naming
    that net (float.2: one device terminal and nothing else) and that pfet, no gate on it."""
    for f in _damaged_verdicts(damaged, "wire-bar-cut"):
        assert f["rule"] == "float.2" and f["gates"] == []
        (ch,) = f["channels"]
        assert ch["model"] == "sky130_fd_pr__pfet_01v8_hvt"
        assert f["net"] in (ch["d"], ch["s"]) and ch["d"] != ch["s"]
        assert ch["device"] in f["message"]


# the check on hand-written netlists: an inverter A -> Y, and one line more
INV = """* hand netlist
.subckt t VGND VPWR VPB VNB A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
{extra}
.ends
"""
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
FLOAT_CASES = {
    # name: (extra lines, [(rule, net)] expected)
    "inverter": ("", []),
    "gate through a resistor chain": (f"X2 Y B.t0 VGND VNB {N}\nR0 B.t0 B.n1 10\nR1 B.n1 A 5", []),
    "gate on a piece of a port's net": (f"X2 Y A.t3 VGND VNB {N}", []),
    "gate through a capacitor only": (f"X2 Y B VGND VNB {N}\nC0 B A 1f\nC1 B VPWR 1f",
                                      [("float.1", "B")]),
    "gate through a resistor to a capacitor": (f"X2 Y B.t0 VGND VNB {N}\nR0 B.t0 B 3\nC0 B A 1f",
                                               [("float.1", "B")]),
    "through an nfet held off": (f"X2 B VGND A VNB {N}\nX3 Y B VGND VNB {N}", [("float.1", "B")]),
    "through an nfet held on": (f"X2 B VPWR A VNB {N}\nX3 Y B VGND VNB {N}", []),
    "through a pfet held off": (f"X2 B VPWR A VPB {P}\nX3 Y B VGND VNB {N}", [("float.1", "B")]),
    "through a pfet held on": (f"X2 B VGND A VPB {P}\nX3 Y B VGND VNB {N}", []),
    "through a device that can turn on": (f"X2 B Y A VNB {N}\nX3 Y B VGND VNB {N}", []),
    "a continued line": (f"X2 Y B VGND VNB\n+ {N} w=0.42", [("float.1", "B")]),
    "source/drain to nowhere": (f"X2 Y A D2 VNB {N}", [("float.2", "D2")]),
    "series stack node": (f"X2 Y A S1 VNB {N}\nX3 S1 A VGND VNB {N}", []),
    "another device joins its terminals": (f"X2 Y B VGND VNB {N}\nD0 B VGND dio", []),
}


@pytest.mark.parametrize("case", list(FLOAT_CASES))
def test_floating_check_on_hand_netlists(case, tmp_path):
    extra, want = FLOAT_CASES[case]
    f = tmp_path / "t.spice"
    f.write_text(INV.format(extra=extra))
    got = floating.check_file(f, "t")
    assert [(v["rule"], v["net"]) for v in got] == want
    for v in got:
        assert v["message"].startswith(f"{v['rule']} : ") and v["net"] in v["message"]


def test_floating_check_names_a_missing_subcircuit(tmp_path):
    f = tmp_path / "t.spice"
    f.write_text(INV.format(extra=""))
    with pytest.raises(BadInput, match="no .subckt other"):
        floating.check_file(f, "other")
    with pytest.raises(BadInput, match="not found"):
        floating.check_file(tmp_path / "none.spice", "t")


# ---------------------------------------------------------------- the gate at its limits

def test_comparator_fails_on_a_wrong_or_weak_sample():
    assert equiv.compare("x", [0, 1, 1], [0.0, 1.79, 1.8], 1.8, CFG)["ok"]
    assert not equiv.compare("x", [0, 1, 1], [0.0, 1.79, 0.0], 1.8, CFG)["ok"]     # wrong value
    assert not equiv.compare("x", [0, 1, 1], [0.0, 1.79, 1.5], 1.8, CFG)["ok"]     # short of the rail
    assert not equiv.compare("x", [0, 1, 1], [0.0, 1.79, None], 1.8, CFG)["ok"]    # no sample


@pytest.mark.parametrize("corner", list(VDD))
def test_sample_at_the_threshold(corner):
    """A 1 at exactly 90 % of VPWR agrees and 1 uV less does not; a 0 at exactly 10 %
    agrees and 1 uV more does not; at tt and ss alike."""
    hi, lo = EDGE[corner]
    vdd = VDD[corner]
    ok = lambda v, a: equiv.compare("x", v, a, vdd, CFG)["ok"]
    assert ok([1, 0], [hi, lo])
    assert ok([1, 0], [0.9 * vdd, 0.1 * vdd])          # the floating-point products
    assert not ok([1, 0], [hi - 1e-6, lo])
    assert not ok([1, 0], [hi, lo + 1e-6])
    assert equiv.compare("x", [1, 0], [hi - 1e-6, lo + 1e-6], vdd, CFG)["mismatch"] == [0, 1]


def test_sample_count_at_the_minimum():
    """At least half the samples compared (x in the model is not), exactly: 6 of 12 and 8
    of 15 pass, 5 of 12 and 7 of 15 fail (7 of 15 passed when the minimum was n // 2)."""
    def run(n, compared):
        v = [X] * (n - compared) + [1] * compared
        return equiv.compare("x", v, [1.8] * n, 1.8, CFG)
    assert run(12, 6)["ok"] and run(12, 6)["min_compared"] == 6
    assert not run(12, 5)["ok"]
    assert run(15, 8)["ok"] and run(15, 8)["min_compared"] == 8
    assert not run(15, 7)["ok"]
    assert run(1, 1)["ok"] and not run(1, 0)["ok"]


def test_stimulus_of_another_length():
    """The model and the analog run must give as many samples: one more or one fewer
    analog sample fails, though every sample present agrees."""
    v = CONVERTER
    a = [1.8 if b else 0.0 for b in v]
    assert equiv.compare("x", v, a, 1.8, CFG)["ok"]
    assert not equiv.compare("x", v, a[:-1], 1.8, CFG)["ok"]
    assert not equiv.compare("x", v, a + [0.0], 1.8, CFG)["ok"]
    assert not equiv.compare("x", v[:-1], a, 1.8, CFG)["ok"]
