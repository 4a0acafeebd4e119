"""Post-extraction simulation of the converters: does the cell convert, how fast, at what cost.

    avlint sim CELL ...|all      conversion at full and stated swing, tt and ss
    python -m avlint.sim sweep CELL ...    lowest swing converted (issue 3)

The RC-extracted netlist (Magic extresist) of each cell is simulated with ngspice on
the kit's models.  One ngspice process per corner loads the models once and runs every
bench of that corner (independent instances with their own supply); corners run in
parallel.  Criteria and loads: benches/convert.toml.
"""
from __future__ import annotations

import json
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import CELLS, BUILD, ROOT
from .model import BadInput
from .tools import magic, ngspice

BENCHES = ROOT / "benches"
CORNERS_SIM = ("tt_025C_1v80", "ss_100C_1v60")


def _toml(path: Path) -> dict:
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise BadInput(path, "file not found")
    except tomllib.TOMLDecodeError as e:
        raise BadInput(path, f"malformed TOML: {e}")


def corners() -> dict:
    return _toml(BENCHES / "corners.toml")


def cell_info(cell: str) -> dict:
    info = _toml(CELLS / cell / "cell.toml")
    for key in ("kind", "input", "output", "polarity"):
        if key not in info.get("cell", {}):
            raise BadInput(CELLS / cell / "cell.toml", f"[cell] has no {key!r}")
    return info


def pex(cell: str, d: Path | None = None) -> Path:
    """The RC-extracted netlist, extracted if missing or older than the layout."""
    d = Path(d) if d is not None else BUILD / cell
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


def convert_deck(corner: str, benches: list[tuple[str, float]], cfg: dict,
                 dirs: dict | None = None) -> tuple[str, list[dict]]:
    """One deck for one corner: every (cell, swing) a bench instance."""
    cn = corners()[corner]
    vdd = cn["vdd"]
    T = cfg["phase_ns"]
    e = cfg["input_edge_ps"] / 1000
    t1, t2 = 5.0, 5.0 + T
    tend = 5.0 + 2 * T
    W = cfg["delay_limit_ns"]
    tpl = (BENCHES / "convert.spice").read_text()
    out = [f"* conversion benches at {corner}",
           f".lib {ngspice.models()} {cn['lib']}",
           f".temp {cn['temp']}",
           ngspice.kit_subckt(cfg["load_cell"])]
    seen = set()
    meta = []
    for i, (cell, sw) in enumerate(benches):
        net = pex(cell, (dirs or {}).get(cell))
        if cell not in seen:
            out.append(f".include {net}")
            seen.add(cell)
        info = cell_info(cell)["cell"]
        ports = subckt_ports(net, cell)
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{i}", "VPB": f"vdd{i}",
                info["input"]: f"a{i}", info["output"]: f"x{i}"}
        missing = [p for p in ports if p not in conn]
        if missing:
            raise BadInput(net, f"unexpected ports {missing}")
        loads = "\n".join(f"XL{i}_{k} x{i} 0 0 vload vload y{i}_{k} {cfg['load_cell']}"
                          for k in range(cfg["load_count"]))
        out.append(tpl.format(
            i=i, cell=cell, sw=f"{sw:.4f}", corner=corner, vdd=vdd,
            t1=t1, t1e=t1 + e, t2=t2, t2e=t2 + e, tend=tend,
            ports=" ".join(conn[p] for p in ports), loads=loads,
            half_sw=sw / 2, half_vdd=vdd / 2, v10=0.1 * vdd, v90=0.9 * vdd,
            t2m=t2 - 1, t2q=t2 - 21, tendm=tend - 1, tendq=tend - 21,
            t1w=t1 + W, t2w=t2 + W))
        meta.append({"i": i, "cell": cell, "swing": sw})
    out.append(f"Vload vload 0 {vdd}")
    out.append(f".tran {cfg['step_ps']}p {tend}n")
    out.append(".end")
    return "\n".join(out) + "\n", meta


def judge(r: dict, m: dict, vdd: float, cfg: dict) -> dict:
    i = m["i"]
    g = lambda k: r.get(f"{k}{i}")
    W = cfg["delay_limit_ns"] * 1e-9
    res = {"swing": m["swing"], "vh": g("vh"), "vl": g("vl"),
           "delay_rise_ns": _ns(g("d_r")), "delay_fall_ns": _ns(g("d_f")),
           "trans_rise_ns": _ns(g("t_r")), "trans_fall_ns": _ns(g("t_f")),
           "i_static_high_nA": _na(g("ih")), "i_static_low_nA": _na(g("il"))}
    ok = (res["vh"] is not None and res["vh"] >= cfg["high_frac"] * vdd
          and res["vl"] is not None and res["vl"] <= cfg["low_frac"] * vdd
          and res["delay_rise_ns"] is not None and res["delay_fall_ns"] is not None
          and res["delay_rise_ns"] <= cfg["delay_limit_ns"]
          and res["delay_fall_ns"] <= cfg["delay_limit_ns"])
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
    """Run the conversion benches at each corner (in parallel).  If full, each cell is
    also run at a full VPWR swing.  Returns {corner: {cell: [result per swing]}}."""
    cfg = _toml(BENCHES / "convert.toml")
    allc = corners()
    for c in corner_names:
        if c not in allc:
            raise BadInput(BENCHES / "corners.toml", f"no corner {c}")
    cells = sorted({c for c, _ in benches})
    for c in cells:  # extract once, before the corners run in parallel
        pex(c, (dirs or {}).get(c))

    def one(corner):
        vdd = allc[corner]["vdd"]
        b = list(benches) + ([(c, vdd) for c in cells] if full else [])
        deck, meta = convert_deck(corner, b, cfg, dirs)
        t0 = time.time()
        r = ngspice.run(deck, BUILD / "sim", f"{tag}_{corner}")
        print(f"  {tag} {corner}: {len(b)} benches in one ngspice run, {time.time() - t0:.1f} s",
              flush=True)
        out = {}
        for m in meta:
            out.setdefault(m["cell"], []).append(judge(r, m, vdd, cfg))
        return corner, out

    with ThreadPoolExecutor(max_workers=len(corner_names)) as ex:
        return dict(ex.map(one, corner_names))


def run_cells(cells: list[str]) -> dict[str, dict]:
    """`avlint sim`: each cell at its stated swing and at full swing, tt and ss."""
    for c in cells:
        sw = cell_info(c).get("swing", {})
        for corner in CORNERS_SIM:
            if corner not in sw:
                raise BadInput(CELLS / c / "cell.toml", f"[swing] has no {corner}")
    # one deck per corner: each cell at its own stated swing for that corner, and at full swing
    res = {}
    for c in cells:
        res[c] = {"cell": c, "corners": {}}
    out = {}
    with ThreadPoolExecutor(max_workers=len(CORNERS_SIM)) as ex:
        futs = {corner: ex.submit(run_benches, [(c, cell_info(c)["swing"][corner]) for c in cells],
                                  f"sim_{corner}", (corner,)) for corner in CORNERS_SIM}
        for corner, f in futs.items():
            out.update(f.result())
    for c in cells:
        ok = True
        parts = []
        for corner in CORNERS_SIM:
            rs = out[corner][c]
            res[c]["corners"][corner] = rs
            ok &= all(r["converts"] for r in rs)
            for r in rs:
                parts.append(f"{corner[:2]} {r['swing']:.2f}V: "
                             + (f"rise {r['delay_rise_ns']:.2f} ns fall {r['delay_fall_ns']:.2f} ns"
                                if r["converts"] else "NOT CONVERTED"))
        res[c]["ok"] = ok
        res[c]["summary"] = "; ".join(parts)
        d = BUILD / c
        (d / "4_sim.json").write_text(json.dumps(res[c], indent=1) + "\n")
    return res
