"""Flop benches (avlint/flopbench.py): the tau fit, the bisection helper, and one
end-to-end run on the kit's dfxtp_1 at tt against the kit's tt Liberty."""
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


def test_kit_dfxtp_tt_clk_q_against_liberty():
    need_tool("ngspice")
    root = need_kit()
    from avlint.readers.liberty import read_liberty
    cfg = fb.config()
    res = fb.run_corners([fb.kit_cell("sky130_fd_sc_hd__dfxtp_1")], ("tt_025C_1v80",), tag="flop_test")
    r = res["tt_025C_1v80"]["sky130_fd_sc_hd__dfxtp_1"]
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
    assert r["setup_rise_ns"] is not None and r["hold_rise_ns"] is not None
    assert r["tau"] is not None and 5 < r["tau"]["tau_ps"] < 500
