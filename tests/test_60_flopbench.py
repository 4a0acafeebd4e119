"""Flop benches (avlint/flopbench.py): the tau fit and its comparator, the bisection
helper, the stimulus of stages/reset/reduced-swing cells, and one cheap end-to-end run
(the kit's dfxtp_1, tt, clock-to-Q only) against the kit's tt Liberty."""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from avlint import flopbench as fb
from conftest import need_kit, need_tool


def _synthetic(tau=40e-12, t0=-0.9e-9, tnom=0.24e-9, noise=0.2e-12, seed=1):
    """tcq = t0 - tau ln d in the metastable range, saturating at tnom for large d
    (a smooth max), with a little noise."""
    rng = np.random.default_rng(seed)
    d = np.logspace(-15, math.log10(5e-11), 16)
    lin = t0 - tau * np.log(d)
    t = tnom + tau * np.log1p(np.exp((lin - tnom) / tau)) + rng.normal(0, noise, d.size)
    return d, t


def test_fit_recovers_tau():
    d, t = _synthetic()
    f = fb.fit_tau(d, t, 5, 1e-12, 0.01)
    assert f is not None
    assert fb.tau_agrees(f, 40e-12, 0.03)
    assert f["d_lo_s"] == pytest.approx(1e-15)
    assert f["d_hi_s"] < 5e-12          # the saturated tail is left out of the window
    assert f["rms_residual_s"] < 1e-12


def test_comparator_fails_on_wrong_tau():
    d, t = _synthetic(tau=60e-12)
    f = fb.fit_tau(d, t, 5, 1e-12, 0.01)
    assert fb.tau_agrees(f, 60e-12, 0.03)
    assert not fb.tau_agrees(f, 40e-12, 0.05)
    assert not fb.tau_agrees(f, 66e-12, 0.05)
    assert not fb.tau_agrees(None, 60e-12)


def test_fit_rejects_flat_or_too_few():
    d = np.logspace(-15, -11, 10)
    assert fb.fit_tau(d, np.full(10, 0.3e-9) + 1e-13 * np.arange(10)) is None  # tau <= 0
    assert fb.fit_tau(d[:4], 1e-9 - 40e-12 * np.log(d[:4])) is None


def test_mtbf_formula():
    f = {"tau_s": 40e-12, "t0_s": -0.9e-9}
    m = fb.mtbf(f, 0.24e-9, 9.5e-9, 100e6, 10e6)
    T0 = 2 * math.exp((-0.9e-9 - 0.24e-9) / 40e-12)
    assert m["T0_s"] == pytest.approx(T0)
    assert m["log10_mtbf_s"] == pytest.approx(
        math.log10(math.exp(9.5e-9 / 40e-12) / (T0 * 100e6 * 10e6)), rel=1e-9)


@pytest.mark.parametrize("passing,failing,edge", [(10.0, 0.0, 3.3), (-5.0, 5.0, 1.25)])
def test_bisector(passing, failing, edge):
    b = fb.Bisector(passing=passing, failing=failing)
    while not b.done(1e-9):
        x = b.mid()
        b.update(x, x >= edge if passing > failing else x <= edge)
    assert abs(b.passing - edge) <= 1e-9
    assert b.steps == math.ceil(math.log2(10.0 / 1e-9))


def test_ports_and_roles():
    c = fb.FlopCell("x", "x", ".subckt x CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    nets = {"CLK": "c", "D": "d", "Q": "q", "RESET_B": "r", "VPWR": "p", "VGND": "g",
            "VPB": "pb", "VNB": "nb"}
    assert c.connect(nets) == "c d r g nb pb p q"


def test_fit_rejects_curved_data():
    """Data that is not linear in ln d (here quadratic) must not fit within 1 ps / 1 %
    over a wide window: the fit comparator has to be able to fail."""
    d = np.logspace(-15, -11, 12)
    x = np.log(d / 1e-13)
    t = 0.5e-9 - 40e-12 * x + 8e-12 * x ** 2
    f = fb.fit_tau(d, t, 5, 1e-12, 0.01)
    assert f is None or f["points"] < 8
    f_all = fb.fit_tau(d, t, 12, 1e-12, 0.01)
    assert f_all is None


def _sess(N=2, flush=None, corner="tt_025C_1v80", vdd=1.8):
    """A FlopSession without ngspice: only its stimulus arithmetic."""
    cfg = fb.config()
    s = fb.FlopSession.__new__(fb.FlopSession)
    s.corner, s.vdd, s.cfg = corner, vdd, cfg
    s.T = cfg["period_ns"] * 1e-9
    s.Tf = cfg["flush_period_ns"] * 1e-9
    s.far = max(s.Tf, (flush or 0) * 1e-9) / 2
    s.gap = s.far + s.Tf / 2
    s.tr = cfg["slew_ps"] * 1e-12 / 0.6
    s.first = cfg["first_edge_ns"] * 1e-9
    s.N = N
    s.Ec = s.edge50(N)
    s.tP = s.Ec + s.T / 2 - s.tr / 2 - 5e-12
    return s


def _pulse(text):
    return [float(x) for x in text.split()]


def test_clock_stages_and_check_times():
    s = _sess(N=3)
    Tf, T = s.Tf, s.T
    assert s.edge50(1) - s.edge50(0) == pytest.approx(Tf)
    assert s.Ec - s.edge50(2) == pytest.approx(Tf)          # gap = flush period
    assert s.edge50(4) - s.Ec == pytest.approx(T)
    c1 = fb.FlopCell("f", "f", "", stages=1)
    c3 = fb.FlopCell("s", "s", "", stages=3)
    assert s.eq(c1) == pytest.approx(s.Ec)
    assert s.eq(c3) == pytest.approx(s.Ec + 2 * T)            # Q an edge later per stage
    assert s.tchk(c1) < s.Ec + T / 2 < s.eq(c1) + T           # before CLK falls
    assert s.tchk(c3) > s.eq(c3)


def test_reduced_swing_and_long_offsets():
    """A level-shifting cell: D swings to its stated level; its far offsets (half its
    bench clock) keep D's early change after the last flush edge."""
    s = _sess(N=2, flush=200.0)
    c = fb.FlopCell("ls", "ls", "", stages=2, d_swing={"tt_025C_1v80": 0.45})
    assert s.dhigh(c) == 0.45
    v1, v2, td, tr, tf, pw, per = _pulse(s.pulse(c, "sr", s.far))
    assert (v1, v2) == (0.0, 0.45)
    assert td + tr / 2 == pytest.approx(s.Ec - s.far)
    assert s.Ec - s.far > s.edge50(s.N - 1)
    # hold: D at the opposite value from far before the edge, back x after it
    v1, v2, td, tr, tf, pw, per = _pulse(s.pulse(c, "hr", 30e-12))
    assert (v1, v2) == (0.45, 0.0)
    assert td + tr + pw + tr / 2 == pytest.approx(s.Ec + 30e-12)
    full = fb.FlopCell("f", "f", "", stages=2)
    assert s.dhigh(full) == 1.8


def test_reset_kinds_and_pulses():
    text = ".subckt r CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
    c = fb.FlopCell("r", "r", text, stages=2, probe="f0_mb")
    assert c.has_reset()
    assert c.kinds() == ("sr", "sf", "hr", "hf", "mr", "mf", "rc", "rm")
    assert c.kinds(("clkq",)) == ("sr", "sf")
    c.tau = False
    assert "mr" not in c.kinds()
    chain = fb.FlopCell("x", "x", ".subckt x CLK D VGND VNB VPB VPWR Q\n.ends\n", stages=2)
    assert not chain.has_reset()
    assert chain.kinds() == ("sr", "sf", "hr", "hf")          # a chain without a probe: no tau
    s = _sess(N=2)
    v1, v2, td, tr, *_ = _pulse(s.pulse(c, "rc", 100e-12))    # RESET_B rises 100 ps before
    assert (v1, v2) == (0.0, 1.8) and td + tr / 2 == pytest.approx(s.Ec - 100e-12)
    v1, v2, td, tr, *_ = _pulse(s.pulse(c, "rm", 100e-12))    # ... 100 ps after
    assert td + tr / 2 == pytest.approx(s.Ec + 100e-12)


def test_kit_dfxtp_tt_clk_q_against_liberty():
    """Cheap end-to-end: one cell, one corner, clock-to-Q only (one transient)."""
    need_tool("ngspice")
    root = need_kit()
    from avlint.readers.liberty import read_liberty
    cfg = fb.config()
    res = fb.run_corners([fb.kit_cell("sky130_fd_sc_hd__dfxtp_1")], ("tt_025C_1v80",),
                         tag="flop_test", benches=("clkq",), workers=1)
    r = res["tt_025C_1v80"]["sky130_fd_sc_hd__dfxtp_1"]
    assert r["runs"] == 1
    lib = read_liberty(root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    arc = next(a for a in lib.cell("sky130_fd_sc_hd__dfxtp_1").arcs if a.pin == "Q" and a.related == "CLK")
    cin = lib.cell(cfg["load_cell"])
    cap = float(re.search(r'pin \("A"\).*?capacitance : ([0-9.]+)', cin.text, re.S).group(1))
    slew, load = cfg["slew_ps"] / 1000, cfg["load_count"] * cap   # ns, pF (Liberty 20-80 slew)
    for edge, table in (("rise", arc.rise), ("fall", arc.fall)):
        lib_ns = table.at(slew, load)
        sim_ns = r[f"clk_q_{edge}_ns"]
        assert sim_ns is not None
        assert lib_ns / 2 <= sim_ns <= 2 * lib_ns, (edge, sim_ns, lib_ns)
    assert r["setup_rise_ns"] is None and r["tau"] is None     # not benched here


def test_tau_plot_per_benched_corner_only(tmp_path):
    """The tau plot has a panel per corner where tau was benched; a cell benched without
    tau anywhere gets no picture (an empty panel tells a reader nothing)."""
    d, t = _synthetic()
    f = fb.fit_tau(d, t, 5, 1e-12, 0.01)
    samples = [{"d_s": float(a), "tcq_s": float(b), "tprobe_s": None} for a, b in zip(d, t)]
    benched = {"meta": {"rise": {"samples": samples, "fit_q": f, "fit_probe": None}}, "probe": None}
    plain = {"meta": {}, "probe": None}
    res = {"tt_025C_1v80": {"flopA": benched, "flopB": plain},
           "ss_100C_1v60": {"flopA": plain, "flopB": plain}}
    paths = fb.plots(res, tmp_path)
    assert [p.name for p in paths] == ["flopA_tau.png"]
    import matplotlib.image as mpimg
    h, w = mpimg.imread(paths[0]).shape[:2]
    assert w < 1.5 * h, f"one panel expected, picture {w} x {h}"
