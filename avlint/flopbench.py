"""Benches of positive-edge flip-flops and synchronisers: clock-to-Q, setup, hold, tau.

    python -m avlint.flopbench --kit sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1
    python -m avlint.flopbench --netlist my.spice --cell avsync2 --stages 2 --probe x1.mb
    options: --corners tt_025C_1v80 ss_100C_1v60  --json out.json  --plots

A cell is a subcircuit with ports CLK, D, Q, optional RESET_B (held inactive, at VPWR),
VPWR VGND VPB VNB, and N flop stages (N = 1 for a flop, N for a synchroniser chain:
the value captured at one edge appears at Q after the (N-1)-th following edge).

Stimulus and load (benches/flop.toml): ideal linear CLK and D ramps with the stated
20-80 % slew; Q drives `load_count` kit inv_1.  Times are measured at 50 % of VPWR, from
the CLK edge that makes Q change (for N > 1 the last of the N edges).

Every bench of one corner runs in one libngspice session (one process per corner,
corners in parallel).  Each cell gets six instances, each with its own D source, so the
bisections of all cells and kinds advance together, one transient per step:

    sr / sf   setup, D rises / falls once, `o` before the capture edge (o > 0: D first)
    hr / hf   hold, D rises / falls `h` after the capture edge (after a change to the
              opposite value flush_period/2 before it, so Q makes a transition to time)
    mr / mf   metastability, D rises / falls once, `o` before the capture edge

Criteria
  clock-to-Q   sr/sf (and hr/hf) with the D edge flush_period/2 away from the CLK edge.
  CLK          N edges at flush_period (they set the old value), then edges at period:
               the capture edge's high phase (period/2) is the time a metastable master
               has to resolve.
  setup        smallest o at which Q takes the new value at the check time (just before
               CLK falls after the edge that shows it) with clock-to-Q <= (1 + pushout)
               x the clock-to-Q above; pushout 10 %.  Bisection to 0.1 ps.
  hold         smallest h at which Q takes the old (captured) value at the check time with
               clock-to-Q <= (1 + pushout) x its far-offset value.  Bisection to 0.1 ps.
  t_meta       the offset o at which the first stage stops resolving to the new value:
               bisection (new vs old at the check time) down to meta_res_s (1e-18 s).
  tau          mr/mf run at o = t_meta + d and t_meta - d, d log spaced from d_min_s to
               d_max_s, in a second circuit (only mr/mf, 1 ps time step; the coarse
               t_meta of the first circuit is widened by 2 ps and re-bisected there, so
               t_meta and the samples share numerics).  On the new side (d > 0) the resolution time is clock-to-Q
               (50 % of Q, from the capture edge, last crossing; for N > 1 Q comes an
               edge later, so a `probe` inside the first stage is needed: see below).
               With `probe` (a node of the first stage's master latch, e.g. mb) its
               resolution time is also measured on both sides: the last crossing, after
               the capture edge, of 80 % (it settles high) or 20 % of VPWR (it settles
               low).  Fit tcq = t0 - tau ln(d / 1 s) over a window of contiguous samples
               (`fit_tau`): the widest window, at least fit_min_points, whose max
               |residual| <= max(fit_abs_tol_ps, fit_rel_tol x the tcq span of the window).
  MTBF         a data edge at |d| < w makes the resolution time exceed t; from the fit,
               w(t) = exp((t0 - t) / tau).  With both sides counted (the old side is
               assumed to mirror the new one) the window is 2 w, so for a budget
               t = tcq_nom + t_r:  MTBF = exp(t_r / tau) / (T0 f_clk f_data),
               T0 = 2 exp((t0 - tcq_nom) / tau)  (t0, tau from the same fit, tcq_nom the
               far-offset clock-to-Q of the same edge).  t_r = max(1, N - 1) / f_clk -
               tcq_nom - setup (the flop in a 2-flop synchroniser: one period less its
               own clock-to-Q and the next flop's setup, taken as its own).  The reported
               MTBF is the worse of the rise and fall fits.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from . import BUILD, ROOT
from .model import BadInput
from .tools import ngspice

BENCHES = ROOT / "benches"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
KINDS = ("sr", "sf", "hr", "hf", "mr", "mf")
ROLES = ("CLK", "D", "Q", "RESET_B", "VPWR", "VGND", "VPB", "VNB")

# node of the master latch (the output of its forward inverter, "mb") in the kit netlists,
# read from sky130_fd_sc_hd.spice: D -> inverter -> master TG -> m -> inverter -> mb
KIT_PROBES = {"sky130_fd_sc_hd__dfxtp_1": "a_634_159#",
              "sky130_fd_sc_hd__dfrtp_1": "a_761_289#"}


def _toml(path: Path) -> dict:
    import tomllib
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise BadInput(path, "file not found")
    except tomllib.TOMLDecodeError as e:
        raise BadInput(path, f"malformed TOML: {e}")


def config() -> dict:
    return _toml(BENCHES / "flop.toml")


def corners() -> dict:
    return _toml(BENCHES / "corners.toml")


# ---------------------------------------------------------------------------- cells

@dataclass
class FlopCell:
    """A flop or synchroniser subcircuit.  `text` holds its .subckt (and any subckt it
    uses); `pins` maps a role (CLK, D, Q, RESET_B, VPWR, VGND, VPB, VNB) to a port name
    when they differ; `probe` is a node of the first stage (path inside the subckt)."""
    name: str
    subckt: str
    text: str
    stages: int = 1
    probe: str | None = None
    pins: dict = field(default_factory=dict)

    def ports(self) -> list[str]:
        text = re.sub(r"\n\+", " ", self.text)
        m = re.search(rf"^\.subckt\s+{re.escape(self.subckt)}\s+(.*)$", text, re.M | re.I)
        if not m:
            raise BadInput(Path(self.name), f"no .subckt {self.subckt}")
        return [p for p in m.group(1).split() if "=" not in p]

    def connect(self, nets: dict) -> str:
        """Port list for an instance; nets maps role -> net."""
        role_of = {self.pins.get(r, r): r for r in ROLES}
        out = []
        for p in self.ports():
            r = role_of.get(p)
            if r is None or r not in nets:
                raise BadInput(Path(self.name), f"port {p} of {self.subckt} has no role "
                                                f"(known: {', '.join(ROLES)})")
            out.append(nets[r])
        for r in ("CLK", "D", "Q", "VPWR", "VGND"):
            if self.pins.get(r, r) not in self.ports():
                raise BadInput(Path(self.name), f"{self.subckt} has no {r} port")
        return " ".join(out)


def kit_cell(name: str, stages: int = 1) -> FlopCell:
    """A kit cell, its netlist read where it lies ($PDK_ROOT)."""
    return FlopCell(name=name, subckt=name, text=ngspice.kit_subckt(name), stages=stages,
                    probe=KIT_PROBES.get(name))


def file_cell(path: Path, subckt: str, stages: int = 1, probe: str | None = None,
              name: str | None = None) -> FlopCell:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadInput(path, "netlist not found")
    return FlopCell(name=name or subckt, subckt=subckt, text=text, stages=stages, probe=probe)


# ---------------------------------------------------------------------------- helpers

class Bisector:
    """Bisection of a monotone pass/fail boundary: `passing` is the end known to pass,
    `failing` the end known to fail (either may be the larger).  mid() is the next point
    to try; update(mid, ok) narrows; done(res) when |passing - failing| <= res.

    >>> b = Bisector(passing=10.0, failing=0.0)
    >>> while not b.done(1e-6):
    ...     x = b.mid(); b.update(x, x >= 3.3)
    >>> round(b.passing, 5)
    3.3
    """

    def __init__(self, passing: float, failing: float):
        self.passing, self.failing = float(passing), float(failing)
        self.steps = 0

    def mid(self) -> float:
        return (self.passing + self.failing) / 2

    def update(self, x: float, ok: bool) -> None:
        self.steps += 1
        if ok:
            self.passing = x
        else:
            self.failing = x

    def done(self, res: float) -> bool:
        return abs(self.passing - self.failing) <= res


def fit_tau(d, t, min_points: int = 5, abs_tol: float = 1e-12, rel_tol: float = 0.01) -> dict | None:
    """Fit t = t0 - tau ln(d) (d > 0 in s, t in s) over the widest window of contiguous
    samples (sorted by d, at least min_points) whose max |residual| <= max(abs_tol,
    rel_tol x span of t in the window); ties: lowest rms.  None if no window fits."""
    d = np.asarray(d, float)
    t = np.asarray(t, float)
    ok = np.isfinite(d) & np.isfinite(t) & (d > 0)
    d, t = d[ok], t[ok]
    order = np.argsort(d)
    d, t = d[order], t[order]
    x = np.log(d)
    best = None
    n = len(d)
    for i in range(n):
        for j in range(i + min_points, n + 1):
            xs, ys = x[i:j], t[i:j]
            A = np.vstack([np.ones_like(xs), xs]).T
            coef, *_ = np.linalg.lstsq(A, ys, rcond=None)
            res = ys - A @ coef
            tau = -coef[1]
            mx = float(np.max(np.abs(res)))
            if tau <= 0 or mx > max(abs_tol, rel_tol * float(ys.max() - ys.min())):
                continue
            rms = float(np.sqrt(np.mean(res ** 2)))
            key = (j - i, -rms)
            if best is None or key > best[0]:
                best = (key, {"tau_s": float(tau), "t0_s": float(coef[0]),
                              "d_lo_s": float(d[i]), "d_hi_s": float(d[j - 1]),
                              "points": j - i, "of_points": n,
                              "rms_residual_s": rms, "max_residual_s": mx})
    return None if best is None else best[1]


def tau_agrees(fit: dict | None, tau_ref: float, rel: float = 0.05) -> bool:
    """Comparator: the fitted tau within rel of a reference tau."""
    return fit is not None and abs(fit["tau_s"] - tau_ref) <= rel * abs(tau_ref)


def mtbf(fit: dict, tcq_nom: float, t_r: float, f_clk: float, f_data: float) -> dict:
    """MTBF = exp(t_r/tau) / (T0 f_clk f_data), T0 = 2 exp((t0 - tcq_nom)/tau) (s)."""
    tau, t0 = fit["tau_s"], fit["t0_s"]
    T0 = 2.0 * math.exp((t0 - tcq_nom) / tau)
    log10 = (t_r / tau) / math.log(10) - math.log10(T0 * f_clk * f_data)
    return {"T0_s": T0, "t_r_s": t_r, "f_clk_hz": f_clk, "f_data_hz": f_data,
            "log10_mtbf_s": log10, "mtbf_s": 10 ** log10 if log10 < 300 else float("inf")}


def _g(x: float) -> str:
    return f"{x:.17g}"


# ---------------------------------------------------------------------------- session

class FlopSession:
    """One corner: all cells' bench instances loaded once; run(values) sets each
    instance's offset (o for s/m kinds, h for h kinds, in s), runs one transient and
    returns the measured values per instance."""

    def __init__(self, corner: str, cells: list[FlopCell], cfg: dict, tag: str = "flop"):
        from .tools.libngspice import Session
        cn = corners()[corner]
        self.corner, self.cfg, self.cells = corner, cfg, cells
        self.lib, self.temp = cn["lib"], cn["temp"]
        self.vdd = cn["vdd"]
        self.T = cfg["period_ns"] * 1e-9
        self.Tf = cfg["flush_period_ns"] * 1e-9
        self.far = self.Tf / 2
        self.tr = cfg["slew_ps"] * 1e-12 / 0.6
        self.first = cfg["first_edge_ns"] * 1e-9
        self.N = max(c.stages for c in cells)
        self.Ec = self.edge50(self.N)                       # capture edge (all cells)
        self.end = self.edge50(2 * self.N - 1) + self.T / 2 - self.tr / 2 - 5e-12
        self.wd = BUILD / "sim" / f"{tag}_{corner}"
        self.wd.mkdir(parents=True, exist_ok=True)
        init = ngspice.models().parent / "spinit"
        if init.exists():
            (self.wd / ".spiceinit").write_text(init.read_text())
        self.s = Session(self.wd)
        self.runs = 0
        self.loaded = None

    def clock(self) -> str:
        """PWL CLK: N flush edges at flush_period, then edges at period (long high phase)."""
        pts, v, tr = [(0.0, 0.0)], self.vdd, self.tr
        for j in range(2 * self.N):
            S = self.edge50(j) - tr / 2
            H = (self.Tf if j < self.N else self.T) / 2
            pts += [(S, 0.0), (S + tr, v), (S + H, v), (S + H + tr, 0.0)]
        return "PWL(" + " ".join(f"{_g(t)} {x}" for t, x in pts) + ")"

    def load(self, kinds: tuple, max_step_ps: float) -> None:
        """(Re)load the circuit with instances of `kinds` for every cell."""
        cfg = self.cfg
        tpl = (BENCHES / "flop_inst.spice").read_text()
        seen = set()
        out = [f"* flop benches at {self.corner}: {' '.join(kinds)}",
               f".lib {ngspice.models()} {self.lib}", f".temp {self.temp}",
               f".option reltol={cfg['reltol']} abstol={cfg['abstol']} vntol={cfg['vntol']}",
               ngspice.kit_subckt(cfg["load_cell"]),
               f"Vdd vdd 0 {self.vdd}", f"Vclk clk 0 {self.clock()}"]
        self.inst = {}
        for ci, c in enumerate(self.cells):
            if c.subckt not in seen:
                out.append(c.text)
                seen.add(c.subckt)
            for k in kinds:
                i = f"f{ci}{k}"
                self.inst[(c.name, k)] = i
                nets = {"CLK": "clk", "D": f"d_{i}", "Q": f"q_{i}", "RESET_B": "vdd",
                        "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
                loads = "\n".join(f"XL{i}_{n} q_{i} 0 0 vdd vdd y_{i}_{n} {cfg['load_cell']}"
                                  for n in range(cfg["load_count"]))
                out.append(tpl.format(cell=c.name, inst=i, kind=k, ports=c.connect(nets),
                                      subckt=c.subckt, loads=loads,
                                      pulse=self.pulse(c, k, self.far)))
        out.append(".end")
        text = "\n".join(out) + "\n"
        tag = "_".join(kinds)
        (self.wd / f"circuit_{tag}.spice").write_text(text)
        if self.loaded:
            self.s.cmd("remcirc")
        self.s.load(text)
        self.loaded = kinds
        self.max_step = max_step_ps * 1e-12

    def edge50(self, j: int) -> float:
        """50 % time of the j-th rising CLK edge (j = 0 first)."""
        if j <= self.N:
            return self.first + j * self.Tf + self.tr / 2
        return self.first + self.N * self.Tf + (j - self.N) * self.T + self.tr / 2

    def eq(self, c: FlopCell) -> float:
        """CLK edge after which Q shows the value captured at the capture edge."""
        return self.Ec + (c.stages - 1) * self.T

    def pulse(self, c: FlopCell, kind: str, x: float) -> str:
        v, tr = self.vdd, self.tr
        lo, hi = (0.0, v) if kind[1] == "r" else (v, 0.0)
        if kind[0] in "sm":      # one edge, D at 50 % o = x before the capture edge
            t = self.Ec - x - tr / 2
            return f"{lo} {hi} {_g(t)} {_g(tr)} {_g(tr)} 1e-6 2e-6"
        # hold: D at the opposite value from period/4 before, then the edge x after
        tA = self.Ec - self.far - tr / 2
        pw = self.Ec + x - tr / 2 - tA - tr
        return f"{hi} {lo} {_g(tA)} {_g(tr)} {_g(tr)} {_g(pw)} 2e-6"

    def run(self, values: dict[tuple, float], extra: bool = False) -> dict[tuple, dict]:
        """values: (cell name, kind) -> offset (s).  Returns (cell, kind) -> measures:
        tq (s from the CLK edge, Q's last 50 % crossing in the expected direction),
        qnew (Q at the check time is the value D moved to; for h kinds the captured one),
        for m kinds with a probe: tp (probe resolution, s from the capture edge)."""
        cmap = {c.name: c for c in self.cells}
        for key, x in values.items():
            self.s.cmd(f"alter @v{self.inst[key]}d[pulse] = [ {self.pulse(cmap[key[0]], key[1], x)} ]")
        step = self.max_step
        self.s.cmd(f"tran {_g(step)} {_g(self.end)} 0 {_g(step)}")
        self.runs += 1
        lines = []
        v, half = self.vdd, self.vdd / 2
        for key in values:
            c, i, k = cmap[key[0]], self.inst[key], key[1]
            # Q's direction: s/m kinds follow D; h kinds go opposite to D's constrained edge
            qdir = ("rise" if k[1] == "r" else "fall") if k[0] in "sm" else \
                   ("fall" if k[1] == "r" else "rise")
            td = self.eq(c) - self.tr
            lines += [f"meas tran tq_{i} when v(q_{i})={half} {qdir}=last td={_g(td)}",
                      f"meas tran qe_{i} find v(q_{i}) at={_g(self.end)}"]
            if extra:
                a, b = (0.2 * v, 0.8 * v) if qdir == "rise" else (0.8 * v, 0.2 * v)
                lines += [f"meas tran sl_{i} trig v(q_{i}) val={a} {qdir}=last td={_g(td)} "
                          f"targ v(q_{i}) val={b} {qdir}=last td={_g(td)}"]
            if k[0] == "m" and c.probe:
                p = f"v(x{i}.{c.probe})"
                lines += [f"meas tran ph_{i} when {p}={0.8 * v} rise=last td={_g(self.Ec - self.tr)}",
                          f"meas tran pl_{i} when {p}={0.2 * v} fall=last td={_g(self.Ec - self.tr)}",
                          f"meas tran pe_{i} find {p} at={_g(self.end)}"]
        r = self.s.meas(lines)
        self.s.cmd("destroy all")
        out = {}
        for key in values:
            c, i, k = cmap[key[0]], self.inst[key], key[1]
            qe = r.get(f"qe_{i}")
            want_high = (k[1] == "r") if k[0] in "sm" else (k[1] == "f")
            m = {"x": values[key],
                 "qnew": qe is not None and ((qe > 0.9 * v) if want_high else (qe < 0.1 * v))}
            tq = r.get(f"tq_{i}")
            m["tq"] = None if tq is None else tq - self.eq(c)
            if extra and r.get(f"sl_{i}") is not None:
                m["slew"] = r[f"sl_{i}"]
            if k[0] == "m" and c.probe and r.get(f"pe_{i}") is not None:
                tp = r.get(f"ph_{i}") if r[f"pe_{i}"] > half else r.get(f"pl_{i}")
                m["tp"] = None if tp is None else tp - self.Ec
            out[key] = m
        return out


def characterise(sess: FlopSession) -> dict[str, dict]:
    """Every bench of one corner; returns {cell name: result}.

    Phase 1 (all six kinds, max_step_ps): clock-to-Q, setup, hold and a coarse bisection
    of t_meta to meta_coarse_ps.  Phase 2 (only mr/mf, meta_max_step_ps, a second
    circuit in the same session): the bracket is widened by meta_widen_ps and checked,
    bisected to meta_res_s, then sampled at t_meta +- d (the old side only with a probe).
    t_meta and the samples come from the same circuit and time step."""
    cfg = sess.cfg
    names = [c.name for c in sess.cells]
    far = sess.far
    sess.load(KINDS, cfg["max_step_ps"])
    allk = [(n, k) for n in names for k in KINDS]
    ref = sess.run({key: far for key in allk}, extra=True)
    # the failing ends of the brackets: D `far` after the edge (s, m); the hold pulse
    # back to its first value 0.25 ns after leaving it, before the edge (h)
    lo_s, lo_h = -far, -far + 0.25e-9
    chk = sess.run({(n, k): (lo_h if k[0] == "h" else lo_s) for n, k in allk})
    bis, valid = {}, {}
    for key in allk:
        r0 = ref[key]
        valid[key] = r0["qnew"] and r0["tq"] is not None and not chk[key]["qnew"]
        if valid[key]:
            bis[key] = Bisector(passing=far, failing=lo_h if key[1][0] == "h" else lo_s)
    res_c = cfg["constraint_res_ps"] * 1e-12
    lim = 1 + cfg["pushout"]

    def passes(key, m):
        if key[1][0] == "m":
            return m["qnew"]
        return m["qnew"] and m["tq"] is not None and m["tq"] <= lim * ref[key]["tq"]

    def bisect_all(bis, res_of):
        while True:
            act = {k: b for k, b in bis.items() if not b.done(res_of(k))}
            if not act:
                return
            out = sess.run({k: b.mid() for k, b in act.items()})
            for k, b in act.items():
                b.update(out[k]["x"], passes(k, out[k]))

    bisect_all(bis, lambda k: cfg["meta_coarse_ps"] * 1e-12 if k[1][0] == "m" else res_c)
    # phase 2: metastability, its own circuit (mr, mf only) and time step
    mk = [k for k in bis if k[1][0] == "m"]
    w = cfg["meta_widen_ps"] * 1e-12
    sess.load(("mr", "mf"), cfg["meta_max_step_ps"])
    fine = {k: Bisector(passing=bis[k].passing + w, failing=bis[k].failing - w) for k in mk}
    o1 = sess.run({k: b.passing for k, b in fine.items()})
    o2 = sess.run({k: b.failing for k, b in fine.items()})
    for k in list(fine):
        if not (o1[k]["qnew"] and not o2[k]["qnew"]):
            fine.pop(k)  # bracket lost in the finer circuit: widen meta_widen_ps
    bisect_all(fine, lambda k: cfg["meta_res_s"])
    for k, b in fine.items():
        b.steps += bis[k].steps
        bis[k] = b
    for k in mk:
        if k not in fine:
            bis.pop(k)
            valid[k] = False
    n = cfg["samples_per_side"]
    ds = np.logspace(math.log10(cfg["d_min_s"]), math.log10(cfg["d_max_s"]), n)
    tmeta = {k: (bis[k].passing + bis[k].failing) / 2 for k in fine}
    cmap = {c.name: c for c in sess.cells}
    samples = {k: [] for k in tmeta}
    for d in ds:
        for side in (+1, -1):
            ks = [k for k in tmeta if side > 0 or cmap[k[0]].probe]
            if not ks:
                continue
            out = sess.run({k: tmeta[k] + side * d for k in ks})
            for k in ks:
                m = out[k]
                samples[k].append({"d_s": float(side * d), "new": m["qnew"],
                                   "tcq_s": m["tq"] if (side > 0 and m["qnew"]) else None,
                                   "tprobe_s": m.get("tp")})
    results = {}
    for c in sess.cells:
        n_ = c.name
        g = lambda k: ref[(n_, k)]
        r = {"cell": n_, "subckt": c.subckt, "corner": sess.corner, "vdd": sess.vdd,
             "stages": c.stages, "probe": c.probe,
             "bench": {"slew_20_80_ps": cfg["slew_ps"], "load": f"{cfg['load_count']} x {cfg['load_cell']}",
                       "period_ns": cfg["period_ns"], "flush_period_ns": cfg["flush_period_ns"],
                       "pushout": cfg["pushout"], "max_step_ps": cfg["max_step_ps"],
                       "meta_max_step_ps": cfg["meta_max_step_ps"]},
             "clk_q_rise_ns": _ns(g("sr")["tq"]), "clk_q_fall_ns": _ns(g("sf")["tq"]),
             "q_slew_rise_ns": _ns(g("sr").get("slew")), "q_slew_fall_ns": _ns(g("sf").get("slew")),
             "notes": []}
        for k in KINDS:
            if not valid[(n_, k)]:
                r["notes"].append(f"{k}: bracket invalid (far offset failed, near offset passed, "
                                  "or the metastable bracket was lost in the fine circuit)")
        for lab, k in (("setup_rise_ns", "sr"), ("setup_fall_ns", "sf"),
                       ("hold_rise_ns", "hr"), ("hold_fall_ns", "hf")):
            b = bis.get((n_, k))
            r[lab] = None if b is None else _ns(b.passing)
        meta = {}
        for edge, k in (("rise", "mr"), ("fall", "mf")):
            key = (n_, k)
            if key not in tmeta:
                continue
            sm = samples[key]
            new = [s for s in sm if s["d_s"] > 0 and s["tcq_s"] is not None]
            fq = None
            if c.stages == 1:
                fq = fit_tau([s["d_s"] for s in new], [s["tcq_s"] for s in new],
                             cfg["fit_min_points"], cfg["fit_abs_tol_ps"] * 1e-12, cfg["fit_rel_tol"])
            fp = {}
            if c.probe:
                for side, sg in (("new", 1), ("old", -1)):
                    pts = [s for s in sm if s["d_s"] * sg > 0 and s["tprobe_s"] is not None
                           and s["new"] == (sg > 0)]
                    fp[side] = fit_tau([abs(s["d_s"]) for s in pts], [s["tprobe_s"] for s in pts],
                                       cfg["fit_min_points"], cfg["fit_abs_tol_ps"] * 1e-12,
                                       cfg["fit_rel_tol"])
            meta[edge] = {"t_meta_s": tmeta[key], "bisection_steps": bis[key].steps,
                          "fit_q": fq, "fit_probe": fp, "samples": sm}
        r["meta"] = meta
        # tau and MTBF: Q fit for a flop, probe (new side) fit for a chain
        best = None
        for edge, mm in meta.items():
            f = mm["fit_q"] if c.stages == 1 else (mm["fit_probe"] or {}).get("new")
            tcq = r[f"clk_q_{edge}_ns"]
            su = [x for x in (r["setup_rise_ns"], r["setup_fall_ns"]) if x is not None]
            if f is None or tcq is None or not su:
                continue
            tcq_s = tcq * 1e-9 if c.stages == 1 else (f["t0_s"] - f["tau_s"] * math.log(cfg["d_max_s"]))
            t_r = max(1, c.stages - 1) / cfg["f_clk_hz"] - tcq * 1e-9 - max(su) * 1e-9
            mb = mtbf(f, tcq_s, t_r, cfg["f_clk_hz"], cfg["f_data_hz"])
            row = {"edge": edge, "tau_ps": round(f["tau_s"] * 1e12, 3),
                   "fit_range_s": [f["d_lo_s"], f["d_hi_s"]], "fit_points": f["points"],
                   "rms_residual_ps": round(f["rms_residual_s"] * 1e12, 3),
                   "max_residual_ps": round(f["max_residual_s"] * 1e12, 3), **mb}
            r[f"tau_{edge}"] = row
            if best is None or row["log10_mtbf_s"] < best["log10_mtbf_s"]:
                best = row
        r["tau"] = best
        results[n_] = r
    return results


def _ns(v):
    return None if v is None else round(v * 1e9, 5)


def _corner_job(corner: str, cells: list[FlopCell], tag: str):
    cfg = config()
    t0 = time.time()
    sess = FlopSession(corner, cells, cfg, tag)
    out = characterise(sess)
    dt = time.time() - t0
    for r in out.values():
        r["runs"] = sess.runs
        r["seconds"] = round(dt, 1)
    print(f"  flopbench {corner}: {sess.runs} transients of {len(cells)} cells in one ngspice "
          f"session, {dt:.1f} s", flush=True)
    return corner, out


def run_corners(cells: list[FlopCell], corner_names=CORNERS, tag: str = "flop") -> dict:
    """{corner: {cell: result}}, one process (one libngspice session) per corner, in
    parallel."""
    from concurrent.futures import ProcessPoolExecutor
    allc = corners()
    for c in corner_names:
        if c not in allc:
            raise BadInput(BENCHES / "corners.toml", f"no corner {c}")
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise BadInput(Path(names[0]), "cell names must be unique")
    with ProcessPoolExecutor(max_workers=len(corner_names)) as ex:
        futs = [ex.submit(_corner_job, corner, cells, tag) for corner in corner_names]
        return dict(f.result() for f in futs)


# ---------------------------------------------------------------------------- output

def table(res: dict) -> str:
    rows = ["| cell | corner | clk-q r/f ps | setup r/f ps | hold r/f ps | tau ps (edge) | fit range "
            "| rms/max resid ps | T0 s | t_r ns | MTBF s |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    f = lambda x: "-" if x is None else f"{x * 1000:.1f}"
    for corner, by in res.items():
        for n, r in by.items():
            t = r.get("tau")
            if t:
                tau = f"{t['tau_ps']:.1f} ({t['edge']})"
                rng = f"{t['fit_range_s'][0]:.1e}..{t['fit_range_s'][1]:.1e} s ({t['fit_points']} pts)"
                resid = f"{t['rms_residual_ps']:.2f}/{t['max_residual_ps']:.2f}"
                T0 = f"{t['T0_s']:.2e}"
                tr = f"{t['t_r_s'] * 1e9:.2f}"
                mt = f"1e{t['log10_mtbf_s']:.0f}"
            else:
                tau = rng = resid = T0 = tr = mt = "-"
            rows.append(f"| {n} | {corner} | {f(r['clk_q_rise_ns'])}/{f(r['clk_q_fall_ns'])} | "
                        f"{f(r['setup_rise_ns'])}/{f(r['setup_fall_ns'])} | "
                        f"{f(r['hold_rise_ns'])}/{f(r['hold_fall_ns'])} | {tau} | {rng} | {resid} | "
                        f"{T0} | {tr} | {mt} |")
    return "\n".join(rows)


def plots(res: dict, out: Path | None = None) -> list[Path]:
    """build/plots/<cell>_tau.png: resolution time against |d| (log) with the fit, per
    corner; Q (new side) and the probe (both sides) when measured."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = Path(out) if out else BUILD / "plots"
    out.mkdir(parents=True, exist_ok=True)
    cells = sorted({n for by in res.values() for n in by})
    paths = []
    for n in cells:
        crs = [c for c in res if n in res[c]]
        fig, axs = plt.subplots(1, len(crs), figsize=(6 * len(crs), 4.5), squeeze=False)
        for ax, corner in zip(axs[0], crs):
            r = res[corner][n]
            for edge, mk in (("rise", "o"), ("fall", "s")):
                mm = r["meta"].get(edge)
                if not mm:
                    continue
                sm = mm["samples"]
                q = [(s["d_s"], s["tcq_s"]) for s in sm if s["tcq_s"] is not None]
                if q:
                    ax.semilogx([a for a, _ in q], [b * 1e12 for _, b in q], mk, ms=4,
                                label=f"clk-Q, D {edge}, new side")
                for side, sg, st in (("new", 1, "^"), ("old", -1, "v")):
                    p = [(abs(s["d_s"]), s["tprobe_s"]) for s in sm
                         if s["d_s"] * sg > 0 and s["tprobe_s"] is not None]
                    if p:
                        ax.semilogx([a for a, _ in p], [b * 1e12 for _, b in p], st, ms=3, mfc="none",
                                    label=f"probe {r['probe']}, D {edge}, {side} side")
                fits = [("Q", mm["fit_q"])] + [(f"probe {s}", f) for s, f in (mm["fit_probe"] or {}).items()]
                for lab, f in fits:
                    if f:
                        xs = np.logspace(math.log10(f["d_lo_s"]), math.log10(f["d_hi_s"]), 20)
                        ax.semilogx(xs, (f["t0_s"] - f["tau_s"] * np.log(xs)) * 1e12, "-", lw=1,
                                    label=f"fit {lab} {edge}: tau {f['tau_s'] * 1e12:.1f} ps")
            ax.set(xlabel="|d| = |offset - t_meta| (s)", ylabel="resolution time from CLK (ps)",
                   title=f"{n} {corner}")
            ax.grid(True, which="both", lw=0.3)
            ax.legend(fontsize=6)
        fig.tight_layout()
        p = out / f"{n}_tau.png"
        fig.savefig(p, dpi=100)
        plt.close(fig)
        paths.append(p)
    return paths


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--kit", nargs="*", default=[], help="kit cells (netlist read from $PDK_ROOT)")
    ap.add_argument("--netlist", action="append", default=[], help="SPICE file of a cell")
    ap.add_argument("--cell", action="append", default=[], help="subckt name (one per --netlist)")
    ap.add_argument("--stages", action="append", type=int, default=[])
    ap.add_argument("--probe", action="append", default=[], help="first-stage node ('-' for none)")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--json", type=Path)
    ap.add_argument("--plots", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        cells = [kit_cell(k) for k in a.kit]
        for i, nl in enumerate(a.netlist):
            if i >= len(a.cell):
                raise BadInput(Path(nl), "--cell missing for this --netlist")
            pr = a.probe[i] if i < len(a.probe) else None
            cells.append(file_cell(Path(nl), a.cell[i], a.stages[i] if i < len(a.stages) else 1,
                                   None if pr in (None, "-") else pr))
        if not cells:
            ap.error("no cells (--kit or --netlist)")
        res = run_corners(cells, a.corners)
    except BadInput as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(res))
    cfg = config()
    print(f"\nbench: CLK/D {cfg['slew_ps']} ps 20-80 ramps, Q load {cfg['load_count']} x "
          f"{cfg['load_cell']}, setup/hold at {cfg['pushout'] * 100:.0f} % clock-to-Q pushout; "
          f"MTBF at f_clk {cfg['f_clk_hz'] / 1e6:g} MHz, f_data {cfg['f_data_hz'] / 1e6:g} MHz")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps(res, indent=1) + "\n")
    if a.plots:
        for p in plots(res):
            print(f"plot: {p}")
    print(f"time: {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
