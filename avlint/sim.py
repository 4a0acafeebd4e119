"""Post-extraction simulation of the converters: does the cell convert, how fast, at what cost.

    avlint sim CELL ...|all      conversion at full and stated swing, tt and ss; no
                                 conversion one sweep step below the stated swing
    python -m avlint.sim sweep CELL ...    lowest swing converted (issue 3)

The RC-extracted netlist (Magic extresist) of each cell is simulated with ngspice on
the kit's models.  One ngspice process per corner loads the models once and runs every
bench of that corner (independent instances with their own supply); corners run in
parallel.  Criteria and loads: benches/convert.toml.
"""
from __future__ import annotations

import json
import math
import re
import time
from decimal import Decimal
from pathlib import Path

from . import CELLS, BUILD, ROOT
from .model import BadInput, read_toml
from .tools import magic, ngspice

BENCHES = ROOT / "benches"
CORNERS_SIM = ("tt_025C_1v80", "ss_100C_1v60")




def corners() -> dict:
    return read_toml(BENCHES / "corners.toml")


def cell_info(cell: str) -> dict:
    info = read_toml(CELLS / cell / "cell.toml")
    for key in ("kind", "input", "output", "polarity"):
        if key not in info.get("cell", {}):
            raise BadInput(CELLS / cell / "cell.toml", f"[cell] has no {key!r}")
    return info


def pex(cell: str, d: Path | None = None) -> Path:
    """The RC-extracted netlist of the bench build (d/bench/<cell>.mag: the shipped
    geometry plus internal net labels, avlint/flow.py build), extracted if missing or older
    than the layout."""
    d = (Path(d) if d is not None else BUILD / cell) / "bench"
    mag = d / f"{cell}.mag"
    if not mag.exists():
        raise BadInput(mag, "layout not found (run `make cells` first)")
    out = d / f"{cell}.pex.spice"
    if not out.exists() or out.stat().st_mtime < mag.stat().st_mtime:
        magic.extract_rc(d, cell)
    return out


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BadInput(netlist, f"no .subckt {cell}")
    return m.group(1).split()


def convert_circuit(corner: str, cells: list[str], cfg: dict, dirs: dict | None = None) -> tuple[str, dict]:
    """The circuit of one corner session: every cell one bench instance (own supply, own
    load), its A driven by an E source whose gain is the swing of the run.  Returns the
    netlist text and the instance index of each cell."""
    cn = corners()[corner]
    vdd = cn["vdd"]
    T = cfg["phase_ns"]
    e = cfg["input_edge_ps"] / 1000
    t1, t2, tend = 5.0, 5.0 + T, 5.0 + 2 * T
    inst_tpl = (BENCHES / "convert.spice").read_text()
    out = [f"* conversion benches at {corner}",
           f".lib {ngspice.models()} {cn['lib']}",
           f".temp {cn['temp']}",
           ngspice.kit_subckt(cfg["load_cell"]),
           f"Vu u 0 dc 0 PWL(0 0 {t1}n 0 {t1 + e}n 1 {t2}n 1 {t2 + e}n 0 {tend}n 0)",
           f"Vload vload 0 {vdd}"]
    idx = {}
    for i, cell in enumerate(cells):
        idx[cell] = i
        net = pex(cell, (dirs or {}).get(cell))
        out.append(f".include {net}")
        info = cell_info(cell)["cell"]
        ports = subckt_ports(net, cell)
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{i}", "VPB": f"vdd{i}",
                info["input"]: f"a{i}", info["output"]: f"x{i}"}
        missing = [p for p in ports if p not in conn]
        if missing:
            raise BadInput(net, f"unexpected ports {missing}")
        loads = "\n".join(f"XL{i}_{k} x{i} 0 0 vload vload y{i}_{k} {cfg['load_cell']}"
                          for k in range(cfg["load_count"]))
        out.append(inst_tpl.format(i=i, cell=cell, corner=corner, vdd=vdd,
                                   ports=" ".join(conn[p] for p in ports), loads=loads))
    out.append(".end")
    return "\n".join(out) + "\n", idx


class ConvertSession:
    """One corner: the circuit loaded once into libngspice, then one transient per run,
    each run every cell at its own swing (idle cells at swing 0 would cost as much)."""

    def __init__(self, corner: str, cells: list[str], cfg: dict, dirs: dict | None, tag: str):
        from .tools.libngspice import Session
        self.corner, self.cfg = corner, cfg
        self.vdd = corners()[corner]["vdd"]
        text, self.idx = convert_circuit(corner, cells, cfg, dirs)
        wd = BUILD / "sim" / f"{tag}_{corner}"
        wd.mkdir(parents=True, exist_ok=True)
        (wd / "circuit.spice").write_text(text)
        self.s = Session(wd)
        self.s.load(text)
        self.runs = 0
        self.meas_tpl = (BENCHES / "convert_meas.spice").read_text()

    def run(self, swings: dict[str, float]) -> dict[str, dict]:
        cfg, T = self.cfg, self.cfg["phase_ns"]
        t1, t2, tend = 5.0, 5.0 + T, 5.0 + 2 * T
        W = cfg["delay_limit_ns"]
        for cell, i in self.idx.items():
            self.s.cmd(f"alter e{i}a gain={swings.get(cell, 0.0):.4f}")
        dc = self.static(swings)
        self.s.cmd(f"tran {cfg['step_ps']}p {tend}n 0 {cfg['step_ps']}p")
        k = self.runs
        self.runs += 1
        lines = []
        for cell, sw in swings.items():
            lines += self.meas_tpl.format(
                i=self.idx[cell], k=k, half_sw=sw / 2, half_vdd=self.vdd / 2, v10=0.1 * self.vdd,
                v90=0.9 * self.vdd, t2m=t2 - 1, t2q=t2 - 11, tendm=tend - 1, tendq=tend - 11,
                t1=t1, t1w=t1 + W, t2=t2, t2w=t2 + W).strip().splitlines()
        r = self.s.meas(lines)
        self.s.cmd("destroy all")
        out = {}
        for cell, sw in swings.items():
            out[cell] = judge(r, {"key": f"{self.idx[cell]}_{k}", "swing": sw}, self.vdd, cfg)
            out[cell].update(dc[cell])
        return out

    def static(self, swings: dict[str, float]) -> dict[str, dict]:
        """The static current from VPWR in each input state as a DC figure: an operating
        point with A at 0 and one with A at the run's swing, at gmin cfg["dc_gmin"] (the
        transient runs at cfg["tran_gmin"]), each X level checked against the state the cell
        must hold there (polarity: X follows A).  A state whose X is not at the conversion
        mark gives no current (static_ok_* false).  i_static_{low,high}_nA, in nA from VPWR."""
        cfg = self.cfg
        self.s.cmd(f"option gmin={cfg['dc_gmin']:g}")
        out = {cell: {} for cell in swings}
        for st, u in (("low", 0), ("high", 1)):
            self.s.cmd(f"alter vu dc={u}")
            self.s.cmd("op")
            names = []
            for cell in swings:
                i = self.idx[cell]
                self.s.cmd(f"let dci{i} = i(v{i}dd)")
                self.s.cmd(f"let dcx{i} = v(x{i})")
                names += [f"dci{i}", f"dcx{i}"]
            got = self.s.meas([f"print {n}" for n in names])
            for cell in swings:
                i = self.idx[cell]
                vx = got.get(f"dcx{i}")
                ok = at_rail(vx, st == "high", self.vdd, cfg)
                out[cell][f"vx_static_{st}_V"] = None if vx is None else round(vx, 6)
                out[cell][f"static_ok_{st}"] = bool(ok)
                cur = got.get(f"dci{i}")
                out[cell][f"i_static_{st}_nA"] = (float(f"{-cur * 1e9:.4g}") if ok and cur is not None
                                                  else None)
        self.s.cmd("alter vu dc=0")
        self.s.cmd(f"option gmin={cfg['tran_gmin']:g}")
        return out


def _corner_job(corner, cells, dirs, tag, plan, args):
    """Worker process: one libngspice session for one corner, running a plan."""
    cfg = read_toml(BENCHES / "convert.toml")
    t0 = time.time()
    sess = ConvertSession(corner, cells, cfg, dirs, tag)
    out = PLANS[plan](sess, cells, *args)
    print(f"  {tag} {corner}: {sess.runs} transients of {len(cells)} cells in one ngspice "
          f"session, {time.time() - t0:.1f} s", flush=True)
    return corner, out


def plan_fixed(sess, cells, runs):
    """runs: list of {cell: swing}; returns {cell: [result, ...]}."""
    out = {c: [] for c in cells}
    for run in runs:
        for cell, r in sess.run(run).items():
            out[cell].append(r)
    return out


def plan_sweep(sess, cells, grid, resolution):
    """Every cell over the grid (plus full swing), then a bisection below the lowest
    converted grid swing down to `resolution`.  Returns {cell: {"sweep": [...],
    "lowest": V}}."""
    res = {c: [] for c in cells}
    for sw in list(grid) + [sess.vdd]:
        for cell, r in sess.run({c: sw for c in cells}).items():
            res[cell].append(r)
    lo_fail, hi_pass = {}, {}
    for c in cells:
        low = lowest(res[c])
        if low is not None:
            hi_pass[c] = low
            below = [r["swing"] for r in res[c] if r["swing"] < low]
            if below:
                lo_fail[c] = max(below)
    while True:
        active = {c: round((lo_fail[c] + hi_pass[c]) / 2, 5) for c in lo_fail
                  if hi_pass[c] - lo_fail[c] > resolution + 1e-9}
        if not active:
            break
        for cell, r in sess.run(active).items():
            res[cell].append(r)
            if r["converts"]:
                hi_pass[cell] = r["swing"]
            else:
                lo_fail[cell] = r["swing"]
    return {c: {"sweep": sorted(res[c], key=lambda r: r["swing"]), "lowest": hi_pass.get(c)}
            for c in cells}


def lowest(results: list[dict]) -> float | None:
    """Lowest swing from which every higher swing converts.

    >>> lowest([{"swing": 0.3, "converts": False}, {"swing": 0.4, "converts": True},
    ...         {"swing": 0.5, "converts": True}])
    0.4
    >>> lowest([{"swing": 0.3, "converts": True}, {"swing": 0.4, "converts": False},
    ...         {"swing": 0.5, "converts": True}])
    0.5
    >>> lowest([{"swing": 0.5, "converts": False}]) is None
    True
    """
    best = None
    for r in sorted(results, key=lambda r: -r["swing"]):
        if not r["converts"]:
            break
        best = r["swing"]
    return best


PLANS = {"fixed": plan_fixed, "sweep": plan_sweep}


def run_corners(cells: list[str], tag: str, plan: str, args: tuple | None, corner_names=CORNERS_SIM,
                dirs: dict | None = None, runs_by_corner: dict | None = None) -> dict:
    """Run a plan at each corner, one process (one ngspice session) per corner, corners
    in parallel.  args are the plan's arguments, or runs_by_corner[corner] gives the
    "fixed" plan's runs per corner.  Returns {corner: plan result}."""
    from concurrent.futures import ProcessPoolExecutor
    allc = corners()
    for c in corner_names:
        if c not in allc:
            raise BadInput(BENCHES / "corners.toml", f"no corner {c}")
    for c in cells:  # extract once, before the corners run in parallel
        pex(c, (dirs or {}).get(c))
    with ProcessPoolExecutor(max_workers=len(corner_names)) as ex:
        futs = [ex.submit(_corner_job, corner, cells, dirs, tag, plan,
                          args if runs_by_corner is None else (runs_by_corner[corner],))
                for corner in corner_names]
        return dict(f.result() for f in futs)


def units(x: float, resolution: float) -> int:
    """x in whole units of `resolution` (nearest, ties to even), from the decimal form of
    both numbers, so that the judge compares integers: 0.9 x 1.6 V is 1440000 uV, not
    1.4400000000000002 V.

    >>> units(0.9 * 1.6, 1e-6), units(1.44, 1e-6), units(1.439999, 1e-6)
    (1440000, 1440000, 1439999)
    """
    return round(Decimal(repr(float(x))) / Decimal(repr(float(resolution))))


def at_rail(v: float | None, high: bool, vdd: float, cfg: dict) -> bool:
    """v is at full rail: >= high_frac x VPWR for a 1, <= low_frac x VPWR for a 0 (the
    edge passes), in integer units of cfg level_resolution_V (benches/convert.toml)."""
    if v is None or not math.isfinite(v):
        return False
    res = Decimal(repr(float(cfg["level_resolution_V"])))
    frac = Decimal(repr(float(cfg["high_frac" if high else "low_frac"])))
    edge = round(frac * Decimal(repr(float(vdd))) / res)
    got = units(v, cfg["level_resolution_V"])
    return got >= edge if high else got <= edge


def within_delay(d_ns: float | None, cfg: dict) -> bool:
    """A delay within delay_limit_ns (the limit passes), in integer units of
    delay_resolution_ns."""
    if d_ns is None or not math.isfinite(d_ns):
        return False
    r = cfg["delay_resolution_ns"]
    return units(d_ns, r) <= units(cfg["delay_limit_ns"], r)


def judge(r: dict, m: dict, vdd: float, cfg: dict) -> dict:
    """One bench's measurements (r, keys <name><m["key"]>) judged: converted when X is at
    full rail high at the end of the high phase and low at the end of the low phase, and
    both delays are within the limit (benches/convert.toml)."""
    i = m["key"]
    g = lambda k: r.get(f"{k}{i}")
    W = cfg["delay_limit_ns"] * 1e-9
    res = {"swing": m["swing"], "vh": g("vh"), "vl": g("vl"),
           "delay_rise_ns": _ns(g("d_r")), "delay_fall_ns": _ns(g("d_f")),
           "trans_rise_ns": _ns(g("t_r")), "trans_fall_ns": _ns(g("t_f")),
           "i_tran_high_nA": _na(g("ih")), "i_tran_low_nA": _na(g("il"))}
    ok = (at_rail(res["vh"], True, vdd, cfg) and at_rail(res["vl"], False, vdd, cfg)
          and within_delay(res["delay_rise_ns"], cfg) and within_delay(res["delay_fall_ns"], cfg))
    res["converts"] = bool(ok)
    # switching energy from VPWR per transition: charge in the window less the static
    # charge of the state the cell settles in
    for edge, q, ist in (("rise", "q_r", "ih"), ("fall", "q_f", "il")):
        if g(q) is not None and g(ist) is not None:
            res[f"energy_{edge}_fJ"] = round(vdd * (-g(q) + g(ist) * W) * 1e15, 3)
    return res


def _ns(v):
    return None if v is None else round(v * 1e9, 4)


def _na(v):
    return None if v is None else round(-v * 1e9, 4)


def run_benches(benches: list[tuple[str, float]], tag: str, corner_names=CORNERS_SIM,
                full: bool = True, dirs: dict | None = None) -> dict:
    """Run the conversion benches (cell, swing) at each corner; if full, each cell also at
    a full VPWR swing.  Returns {corner: {cell: [result per swing]}}."""
    cells = sorted({c for c, _ in benches})
    runs = {}
    for corner in corner_names:
        b = list(benches) + ([(c, corners()[corner]["vdd"]) for c in cells] if full else [])
        rs: list[dict] = []
        for cell, sw in b:  # pack: a run holds each cell at most once
            for run in rs:
                if cell not in run:
                    run[cell] = sw
                    break
            else:
                rs.append({cell: sw})
        runs[corner] = rs
    return run_corners(cells, tag, "fixed", None, corner_names, dirs, runs)


def below_stated(cell: str, corner: str, cfg: dict) -> float:
    """The stated swing less one step of the sweep's bisection (convert.toml
    swing_resolution_V): the stated swing is the lowest converted on that grid, so this
    swing must not convert."""
    return round(cell_info(cell)["swing"][corner] - cfg["swing_resolution_V"], 6)


def run_cells(cells: list[str]) -> dict[str, dict]:
    """`avlint sim`: each cell at its stated swing and at full swing, tt and ss, which must
    convert; and one sweep step below its stated swing, which must not (the stated swing is
    the lowest converted: a cell that converts below it states a stale swing)."""
    cfg = read_toml(BENCHES / "convert.toml")
    for c in cells:
        sw = cell_info(c).get("swing", {})
        for corner in CORNERS_SIM:
            if corner not in sw:
                raise BadInput(CELLS / c / "cell.toml", f"[swing] has no {corner}")
    # one session per corner: a run at each cell's stated swing, one at full swing, one a
    # step below the stated swing
    runs = {corner: [{c: cell_info(c)["swing"][corner] for c in cells},
                     {c: corners()[corner]["vdd"] for c in cells},
                     {c: below_stated(c, corner, cfg) for c in cells}] for corner in CORNERS_SIM}
    out = run_corners(cells, "sim", "fixed", None, CORNERS_SIM, runs_by_corner=runs)
    res = {c: {"cell": c, "corners": {}, "below_stated": {}} for c in cells}
    for c in cells:
        ok = True
        parts = []
        for corner in CORNERS_SIM:
            rs, below = out[corner][c][:2], out[corner][c][2]
            res[c]["corners"][corner] = rs
            res[c]["below_stated"][corner] = below
            ok &= all(r["converts"] for r in rs) and not below["converts"]
            for r in rs:
                parts.append(f"{corner[:2]} {r['swing']:.2f}V: "
                             + (f"rise {r['delay_rise_ns']:.2f} ns fall {r['delay_fall_ns']:.2f} ns"
                                if r["converts"] else "NOT CONVERTED"))
            parts.append(f"{corner[:2]} {below['swing']:.4f}V (a step below stated): "
                         + ("CONVERTED: the stated swing is not the lowest" if below["converts"]
                            else "not converted"))
        res[c]["ok"] = ok
        res[c]["summary"] = "; ".join(parts)
        d = BUILD / c
        (d / "4_sim.json").write_text(json.dumps(res[c], indent=1) + "\n")
    return res
