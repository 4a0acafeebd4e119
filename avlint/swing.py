"""Swing sweep of the converters and their short reports.

    python -m avlint.swing [CELL ...|all] [--step 0.05] [--resolution V]
                                                    sweep, write reports/<cell>.json
    python -m avlint.swing --kit-point [CELL ...]           the kit-point bench alone (below), merged
                                                            into the existing reports/<cell>.json
    python -m avlint.swing --table                          reports/converters.md from the JSON
    python -m avlint.swing --plots                          build/plots/<cell>_swing.png

The sweep runs the conversion bench (benches/convert.toml) on the RC-extracted netlist at
every swing from `lo` to `hi` in `step` (and at full swing), at tt and ss, all cells in one
ngspice session per corner; the lowest swing converted is the lowest grid swing from which
every higher swing converts, refined by bisection below it to `resolution`.  Nothing is
tuned: the figures are what the models give.

After the sweep, the converters and the kit's level shifter are benched at its Liberty's
operating point (avlint/kitpoint.py, benches/kitpoint.toml): at_kit_point (delay, transition,
energy per edge) and at_full_swing.i_dc_* (DC static current, A low and A high) in each
reports/<cell>.json, the level shifter's figures beside its Liberty's in
reports/<reference>.json, all from one run (kit_point.run).
"""
from __future__ import annotations

import argparse
import json
import sys
import time

from . import BUILD, ROOT
from .model import BadInput, read_toml
from . import sim, flow, kitpoint
from layout.geom import atomic_write

REPORTS = ROOT / "reports"


def converters() -> list[str]:
    return [c for c in flow.all_cells() if sim.cell_info(c)["cell"]["kind"] == "converter"]


def swings(lo: float, hi: float, step: float) -> list[float]:
    n = int(round((hi - lo) / step))
    return [round(lo + k * step, 4) for k in range(n + 1)]


def sweep(cells: list[str], lo: float, hi: float, step: float, resolution: float) -> dict:
    """{corner: {cell: {"sweep": [results], "lowest": V}}}: the grid lo..hi by step (and
    full swing), then a bisection below the lowest converted grid swing to `resolution`."""
    grid = swings(lo, hi, step)
    t0 = time.time()
    res = sim.run_corners(cells, "sweep", "sweep", (grid, resolution))
    print(f"sweep: {len(cells)} cells, grid {lo}..{hi} V by {step}, bisection to {resolution} V, "
          f"{len(res)} corners in parallel: {time.time() - t0:.0f} s", flush=True)
    return res


def sweep_report(c: str, res: dict, step: float, resolution: float) -> dict:
    build = json.loads((BUILD / c / "1_build.json").read_text())
    info = sim.cell_info(c)
    rep = {"cell": c, "width_um": build["width_um"], "sites": build["sites"],
           "area_um2": round(build["width_um"] * build["height_um"], 4),
           "bench": "benches/convert.toml", "sweep_step_V": step,
           "resolution_V": resolution, "corners": {}}
    for corner, by_cell in res.items():
        rs = sorted(by_cell[c]["sweep"], key=lambda r: r["swing"])
        vdd = sim.corners()[corner]["vdd"]
        full = [r for r in rs if abs(r["swing"] - vdd) < 1e-6]
        swept = [r for r in rs if abs(r["swing"] - vdd) >= 1e-6]
        low = by_cell[c]["lowest"]
        stated = info["swing"][corner]
        at = lambda s: next((r for r in rs if abs(r["swing"] - s) < 1e-6), None)
        rep["corners"][corner] = {
            "vdd": vdd,
            "lowest_swing_V": low,
            "stated_swing_V": stated,
            "at_stated_swing": at(stated),
            "at_full_swing": full[0] if full else None,
            "sweep": [{k: r[k] for k in ("swing", "converts", "delay_rise_ns", "delay_fall_ns",
                                           "i_static_high_nA", "i_static_low_nA")} for r in swept],
        }
    return rep


DC_KEYS = ("i_dc_", "vx_dc_", "state_ok_")


def merge_kit_point(rep: dict, c: str, kp: dict) -> None:
    """The kit-point bench's figures of cell c into its report: corners.<corner>.at_kit_point,
    and the DC figures into at_full_swing (replacing any of an earlier run)."""
    cfg = kitpoint.settings()
    lib = next(iter(kp["liberty"].values()))
    rep["kit_point"] = {"bench": "benches/kitpoint.toml", "run": kp["run"],
                        "reference": f"reports/{cfg['reference']['cell']}.json",
                        "definitions": kitpoint.definitions(cfg, lib)}
    for corner, by_cell in kp["corners"].items():
        d = rep["corners"].setdefault(corner, {})
        d["at_kit_point"] = by_cell[c]["at_kit_point"]
        full = {k: v for k, v in (d.get("at_full_swing") or {}).items() if not k.startswith(DC_KEYS)}
        full.update(by_cell[c]["dc"])
        d["at_full_swing"] = full


def write_reports(cells: list[str], res: dict | None, step: float | None, resolution: float | None,
                  kp: dict | None = None) -> None:
    """reports/<cell>.json: the sweep's figures (res), or those of the report already there
    (res None), with the kit-point bench's merged in (kp)."""
    REPORTS.mkdir(exist_ok=True)
    for c in cells:
        p = REPORTS / f"{c}.json"
        if res is not None:
            rep = sweep_report(c, res, step, resolution)
        elif p.exists():
            rep = json.loads(p.read_text())
        else:
            raise BadInput(p, "no swing report to merge the kit point into (run `make swing`)")
        if kp is not None:
            merge_kit_point(rep, c, kp)
        atomic_write(p, json.dumps(rep, indent=1) + "\n")
        print(f"{c}: " + ", ".join(f"{k[:2]} lowest {v['lowest_swing_V']} V (stated {v['stated_swing_V']})"
                                  for k, v in rep["corners"].items()))


def kit_point(cells: list[str]) -> dict:
    """The kit-point bench of cells beside the reference, tt and ss; writes the reference's
    report."""
    t0 = time.time()
    kp = kitpoint.run(cells)
    ref = kitpoint.write_reference_report(kp)
    print(f"kit point: {len(cells)} cells and {ref.stem}, one deck per corner, {len(kp['corners'])} "
          f"corners in parallel: {time.time() - t0:.0f} s (run {kp['run']}); wrote {ref}", flush=True)
    return kp


PAPER = ("Moghaddam et al., 180 nm CMOS, VDDH 1.2 V, another process (context only): "
         "converts 0.3 V; at 0.4 V in, 10 MHz: delay 10.1 ns, energy 5.7 fJ, static 1.24 nW "
         "(conventional: 35.8 ns, 31.95 fJ, 1.37 nW; fails below 0.4 V)")


def table() -> str:
    cfg = read_toml(sim.BENCHES / "convert.toml")
    rows = ["# Converters: measured figures",
            "",
            "RC-extracted netlists, ngspice 45 with the sky130A models; bench benches/convert.toml "
            f"(A from 0 to the swing with a {cfg['input_edge_ps']:g} ps edge, {cfg['phase_ns']:g} ns "
            f"per phase; X loads {cfg['load_count']} {cfg['load_cell']}).  A swing converts when X "
            f"reaches 90 % / 10 % of VPWR and both delays are within {cfg['delay_limit_ns']:g} ns; "
            "the lowest swing is the lowest from which every higher swing converts (grid 0.05 V, "
            f"bisected to {cfg['swing_resolution_V']:g} V).  tt = tt, 25 C, VPWR 1.80 V; ss = ss, 100 C, VPWR 1.60 V.  "
            "Delays A at half its swing to X at half VPWR; energy from VPWR per transition "
            f"(window {cfg['delay_limit_ns']:g} ns, less the static charge); static current from "
            f"VPWR: a DC operating point in each input state (A at 0, A at the swing), gmin "
            f"{cfg['dc_gmin']:g} S, X checked at its rail (a transient's tail had not settled).  Generated by `python -m avlint.swing --table` from reports/<cell>.json.",
            "",
            "| cell | area um2 | lowest swing tt / ss (V) | stated | delay r/f at stated, tt (ns) | "
            "delay r/f at stated, ss (ns) | delay r/f at VPWR, tt (ns) | I static (DC) A low / A high stated / A high VPWR, tt (nA) | "
            "energy r/f at stated, tt (fJ) |",
            "|---|---:|---|---|---|---|---|---|---|"]
    for c in converters():
        p = REPORTS / f"{c}.json"
        if not p.exists():
            continue
        r = json.loads(p.read_text())
        tt, ss = r["corners"]["tt_025C_1v80"], r["corners"]["ss_100C_1v60"]
        a, f, b = tt["at_stated_swing"] or {}, tt["at_full_swing"] or {}, ss["at_stated_swing"] or {}
        g = lambda d, k: "-" if d.get(k) is None else f"{d[k]:.3g}"
        rows.append(f"| {c} | {r['area_um2']:.2f} | {tt['lowest_swing_V']} / {ss['lowest_swing_V']} | "
                    f"{tt['stated_swing_V']} / {ss['stated_swing_V']} | "
                    f"{g(a, 'delay_rise_ns')} / {g(a, 'delay_fall_ns')} | "
                    f"{g(b, 'delay_rise_ns')} / {g(b, 'delay_fall_ns')} | "
                    f"{g(f, 'delay_rise_ns')} / {g(f, 'delay_fall_ns')} | "
                    f"{g(a, 'i_static_low_nA')} / {g(a, 'i_static_high_nA')} / {g(f, 'i_static_high_nA')} | "
                    f"{g(a, 'energy_rise_fJ')} / {g(a, 'energy_fall_fJ')} |")
    rows += table_kit_point()
    rows += ["", f"Paper (another process, 180 nm, not comparable): {PAPER}.", ""]
    return "\n".join(rows)


def table_kit_point() -> list[str]:
    """The section at the kit level shifter's point: each converter, the level shifter as we
    bench it, and its Liberty, at tt and ss (from the reports of one run)."""
    ref_p = REPORTS / f"{kitpoint.settings()['reference']['cell']}.json"
    if not ref_p.exists():
        return []
    ref = json.loads(ref_p.read_text())
    d = ref["definitions"]
    rows = ["", "## At the kit level shifter's operating point", "",
            f"Beside {ref['cell']} ({ref['netlist']}; {ref['supplies']}), benched in the same run "
            f"(`python -m avlint.swing --kit-point`, benches/kitpoint.toml; run {ref['run']}), and its "
            f"Liberty at the same point.  Point: {d['point']}.  Delay: {d['delay']}.  Energy: {d['energy']}.  "
            f"Static: {d['static']}.  Our bench of the level shifter against its Liberty: delays within "
            f"{ref['delay_rel_tol']:g}, energies within {ref['energy_rel_tol']:g} (relative): "
            + ", ".join(f"{k[:2]} {'yes' if v['delay_agrees'] else 'NO'} / {'yes' if v['energy_agrees'] else 'NO'}"
                        for k, v in ref["corners"].items())
            + " (ratios in its report).  The aims (tt) compare each converter with the Liberty's "
              "delays and energies and with our bench's static currents.  A row from another run is "
              "marked.", "",
            "| cell | delay r/f tt (ns) | energy r/f tt (fJ) | I DC A low / A high tt (nA) | "
            "delay r/f ss (ns) | energy r/f ss (fJ) | I DC A low / A high ss (nA) |",
            "|---|---|---|---|---|---|---|"]
    g = lambda x, k: "-" if x.get(k) is None else f"{x[k]:.4g}"

    def row(name, per_corner):
        cols = []
        for corner in ("tt_025C_1v80", "ss_100C_1v60"):
            k, f = per_corner.get(corner, ({}, {}))
            cols += [f"{g(k, 'delay_rise_ns')} / {g(k, 'delay_fall_ns')}",
                     f"{g(k, 'energy_rise_fJ')} / {g(k, 'energy_fall_fJ')}",
                     f"{g(f, 'i_dc_low_nA')} / {g(f, 'i_dc_high_nA')}"]
        return f"| {name} | " + " | ".join(cols) + " |"

    for c in converters():
        p = REPORTS / f"{c}.json"
        if not p.exists():
            continue
        r = json.loads(p.read_text())
        if "kit_point" not in r:
            continue
        mark = "" if r["kit_point"]["run"] == ref["run"] else f" (run {r['kit_point']['run']})"
        rows.append(row(c + mark, {k: (v.get("at_kit_point", {}), v.get("at_full_swing") or {})
                                   for k, v in r["corners"].items()}))
    rows.append(row(f"{ref['cell']}, our bench", {k: (v["at_kit_point"], v["at_full_swing"])
                                                   for k, v in ref["corners"].items()}))
    rows.append(row(f"{ref['cell']}, its Liberty (leakage / VPWR)",
                    {k: (v["liberty"], {"i_dc_low_nA": v["liberty"].get("i_leak_A_low_nA"),
                                        "i_dc_high_nA": v["liberty"].get("i_leak_A_high_nA")})
                     for k, v in ref["corners"].items()}))
    return rows


def plots(cells: list[str]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = BUILD / "plots"
    out.mkdir(parents=True, exist_ok=True)
    for c in cells:
        p = REPORTS / f"{c}.json"
        if not p.exists():
            raise BadInput(p, "no swing report (run `make swing` first)")
        r = json.loads(p.read_text())
        fig, (a1, a2) = plt.subplots(1, 2, figsize=(11, 4))
        for corner, d in r["corners"].items():
            sw = [x["swing"] for x in d["sweep"] if x["converts"]]
            a1.plot(sw, [x["delay_rise_ns"] for x in d["sweep"] if x["converts"]], "o-", label=f"{corner} rise")
            a1.plot(sw, [x["delay_fall_ns"] for x in d["sweep"] if x["converts"]], "s--", label=f"{corner} fall")
            allsw = [x["swing"] for x in d["sweep"]]
            a2.semilogy(allsw, [max(x["i_static_high_nA"] or 1e-6, 1e-6) for x in d["sweep"]], "o-",
                        label=f"{corner} A high")
            a2.semilogy(allsw, [max(x["i_static_low_nA"] or 1e-6, 1e-6) for x in d["sweep"]], "s--",
                        label=f"{corner} A low")
            if d["lowest_swing_V"]:
                a1.axvline(d["lowest_swing_V"], ls=":", c="gray")
        a1.set(xlabel="input swing (V)", ylabel="delay (ns)", title=f"{c}: delay (converted swings)")
        a2.set(xlabel="input swing (V)", ylabel="static current from VPWR (nA)", title=f"{c}: static current")
        for a in (a1, a2):
            a.grid(True, lw=0.3)
            a.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(out / f"{c}_swing.png", dpi=100)
        plt.close(fig)
        print(f"plot: {out / (c + '_swing.png')}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--lo", type=float, default=0.25)
    ap.add_argument("--hi", type=float, default=1.0)
    ap.add_argument("--step", type=float, default=0.05)
    ap.add_argument("--resolution", type=float,
                    default=read_toml(sim.BENCHES / "convert.toml")["swing_resolution_V"],
                    help="bisection step (default: benches/convert.toml swing_resolution_V)")
    ap.add_argument("--kit-point", action="store_true",
                    help="only the bench at the kit level shifter's point, merged into the reports")
    ap.add_argument("--table", action="store_true")
    ap.add_argument("--plots", action="store_true")
    a = ap.parse_args(argv)
    try:
        cells = converters() if not a.cells or a.cells == ["all"] else a.cells
        if a.plots:
            plots(cells)
            return 0
        if a.table:
            atomic_write(REPORTS / "converters.md", table())
            print(f"wrote {REPORTS / 'converters.md'}")
            return 0
        if a.kit_point:
            write_reports(cells, None, None, None, kit_point(cells))
        else:
            res = sweep(cells, a.lo, a.hi, a.step, a.resolution)
            write_reports(cells, res, a.step, a.resolution, kit_point(cells))
        atomic_write(REPORTS / "converters.md", table())
    except BadInput as e:
        print(f"swing: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
