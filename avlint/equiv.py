"""Post-extraction simulation against the Verilog model, after a floating-node check.

    python -m avlint.equiv [CELL ...|all]

First the RC-extracted netlist itself (avlint/floating.py): a net no port reaches in DC
(a gate driven only through capacitance) or a net touching one device terminal and
nothing else fails the cell, named with its devices, and the cell is not simulated.  A
simulation need not see these: a floating node settles where its capacitance and the
first edges leave it.  Two connectivity damages that LVS catches left every sample of the
bench below at the right rail at tt and ss (avsync2_1, measured): the only mcon of flop
0's F1 CK gate removed (the master then holds a 0 while CLK is high as charge alone,
through the bench's 10 ns high phases), and the p-row bar of flop 0's Q to flop 1's D cut
(flop 1's TG1 an nfet alone, which passes a 1 short of the rail; its master still
resolves it).

Then one stimulus (a fixed pseudo-random bit pattern with both values, both edges and
runs of one and two) goes through the cell's Verilog model in Icarus Verilog and through
ngspice on the RC-extracted netlist at tt and ss (the input at the cell's stated swing).
The output is sampled at the end of every bit period: the two bit sequences must agree,
and every analog sample must be at full rail (>= 90 % of VPWR for a 1, <= 10 % for a 0).
The combinational converters (kind converter) are compared bit period by bit period; the
clocked cells (kind sync or flop) get a clock, a reset pulse where they have RESET_B, and D
changing in the low phase of the clock; Q is sampled just before every rising edge, so
the latency in cycles is checked too.
"""
from __future__ import annotations

import json
import math
import random
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from fractions import Fraction
from pathlib import Path

from . import CELLS, BUILD
from .model import BadInput, read_toml
from . import sim, flow, floating
from .tools import ngspice
from .tools.magic import ToolError

BIT_NS = 100.0      # longer than the slowest converter delay at ss (50 ns limit)
CLK_NS = 20.0       # clock period of the clocked benches (50 MHz)
NBITS = 12
SEED = 130


def pattern(n: int = NBITS, seed: int = SEED) -> list[int]:
    """A fixed pattern that holds both values and both edges, and runs of 1 and 2.

    >>> p = pattern(); len(p), 0 in p, 1 in p
    (12, True, True)
    """
    rnd = random.Random(seed)
    bits = [0, 1, 1, 0] + [rnd.randint(0, 1) for _ in range(n - 4)]
    return bits


def verilog_samples(cell: str, bits: list[int], workdir: Path) -> list[int | None]:
    """Run the Verilog model in Icarus; the output at the end of every bit period."""
    if not shutil.which("iverilog"):
        raise ToolError("iverilog not found on PATH")
    info = sim.cell_info(cell)["cell"]
    src = CELLS / cell / f"{cell}.v"
    if not src.exists():
        raise BadInput(src, "Verilog model not found")
    stim = "\n".join(f"    A = 1'b{b}; #{BIT_NS - 1}; $display(\"S %b\", X); #1;" for b in bits)
    tb = f"""`timescale 1ns / 1ps
module tb;
    reg A;
    wire X;
    {cell} dut (.{info['output']}(X), .{info['input']}(A));
    initial begin
{stim}
        $finish;
    end
endmodule
"""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(tb)
    p = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(src)], cwd=workdir,
                       capture_output=True, text=True)
    if p.returncode:
        raise BadInput(src, f"iverilog: {p.stderr.strip()[:500]}")
    p = subprocess.run(["vvp", "tb.vvp"], cwd=workdir, capture_output=True, text=True)
    out = [l.split()[1] for l in p.stdout.splitlines() if l.startswith("S ")]
    return [int(v) if v in "01" else None for v in out]


def clocked_stimulus(bits: list[int], reset: bool) -> list[tuple[int, int]]:
    """(D, RESET_B) for each cycle: RESET_B low in the first two cycles of a reset cell."""
    return [(b, 0 if (reset and k < 2) else 1) for k, b in enumerate(bits)]


def clock_ns(cell: str) -> float:
    """The clocked benches' period: CLK_NS, or the cell's own (a level-shifting
    synchroniser's converter needs up to the conversion delay limit before the edge)."""
    return float(sim.cell_info(cell)["cell"].get("bench_clock_ns", CLK_NS))


def verilog_clocked(cell: str, stim: list[tuple[int, int]], workdir: Path) -> list[int | None]:
    """Icarus run of a clocked cell: D and RESET_B change 1/8 period after each cycle
    start, CLK rises at half period; Q is sampled 0.5 ns before each rising edge.  RESET_B
    starts high, so a reset in the first cycle is a negedge the model sees at once (with
    RESET_B low from time 0 the model had no edge and Q stayed x until the first CLK edge,
    so its asynchronous clear went untested at sample 0)."""
    if not shutil.which("iverilog"):
        raise ToolError("iverilog not found on PATH")
    info = sim.cell_info(cell)["cell"]
    src = CELLS / cell / f"{cell}.v"
    if not src.exists():
        raise BadInput(src, "Verilog model not found")
    reset = bool(info.get("reset"))
    P = clock_ns(cell)
    lines = []
    for d, rb in stim:
        lines.append(f"        #{P / 8}; D = 1'b{d};" + (f" RESET_B = 1'b{rb};" if reset else ""))
        lines.append(f"        #{P / 2 - P / 8 - 0.5}; $display(\"S %b\", Q); #0.5; CLK = 1'b1;")
        lines.append(f"        #{P / 2}; CLK = 1'b0;")
    rport = ", .RESET_B(RESET_B)" if reset else ""
    tb = f"""`timescale 1ns / 1ps
module tb;
    reg CLK = 1'b0, D = 1'b0, RESET_B = 1'b1;   // high at 0: a reset stimulus's first
                                                // low is an edge, which clears the model
    wire Q;
    {cell} dut (.Q(Q), .CLK(CLK), .D(D){rport});
    initial begin
{chr(10).join(lines)}
        $finish;
    end
endmodule
"""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(tb)
    p = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(src)], cwd=workdir,
                       capture_output=True, text=True)
    if p.returncode:
        raise BadInput(src, f"iverilog: {p.stderr.strip()[:500]}")
    p = subprocess.run(["vvp", "tb.vvp"], cwd=workdir, capture_output=True, text=True)
    out = [l.split()[1] for l in p.stdout.splitlines() if l.startswith("S ")]
    return [int(v) if v in "01" else None for v in out]


def _pwl(levels: list[float], times: list[float], edge: float) -> str:
    pts = ["0 0" if not levels else f"0 {levels[0]}"]
    prev = levels[0] if levels else 0
    for t, v in zip(times, levels):
        pts.append(f"{t:.4f}n {prev}")
        pts.append(f"{t + edge:.4f}n {v}")
        prev = v
    return " ".join(pts)


def clocked_deck(corner: str, cells: list[str], stim: list[tuple[int, int]],
                 dswing: list[float | None] | None = None, nets: dict | None = None) -> str:
    """cells: one bench instance each (a cell may repeat); dswing[i]: the D swing of
    instance i (default: the cell's stated swing, or VPWR); nets: {cell: extracted
    netlist} (default sim.pex(cell))."""
    cn = sim.corners()[corner]
    vdd = cn["vdd"]
    cfg = read_toml(sim.BENCHES / "convert.toml")
    e = cfg["input_edge_ps"] / 1000
    periods = {clock_ns(c) for c in cells}
    if len(periods) != 1:
        raise ValueError(f"one clocked deck needs one clock period, not {periods}")
    P = periods.pop()
    n = len(stim)
    tchg = [k * P + P / 8 for k in range(n)]
    clk = []
    for k in range(n):
        clk += [(k * P + P / 2, 1.0), ((k + 1) * P, 0.0)]
    out = [f"* clocked Verilog-equivalence bench at {corner}", f".lib {ngspice.models()} {cn['lib']}",
           f".temp {cn['temp']}", ngspice.kit_subckt(cfg["load_cell"]),
           f"Vclk clk 0 PWL(0 0 {' '.join(f'{t:.4f}n {1.0 - v} {t + e:.4f}n {v}' for t, v in clk)})",
           f"Vdu du 0 PWL({_pwl([float(d) for d, _ in stim], tchg, e)})",
           f"Vru ru 0 PWL({_pwl([float(r) for _, r in stim], tchg, e)})",
           f"Vload vload 0 {vdd}"]
    meas = []
    included = set()
    for i, cell in enumerate(cells):
        net = (nets or {}).get(cell) or sim.pex(cell)
        info = sim.cell_info(cell)
        dsw = info.get("swing", {}).get(corner, vdd)  # a level-shifting D: its stated swing
        if dswing is not None and dswing[i] is not None:
            dsw = dswing[i]
        ports = sim.subckt_ports(net, cell)
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{i}", "VPB": f"vdd{i}",
                "CLK": f"clk{i}", "D": f"d{i}", "Q": f"q{i}", "RESET_B": f"rb{i}"}
        if net not in included:
            out.append(f".include {net}")
            included.add(net)
        out += [f"V{i}dd vdd{i} 0 {vdd}", f"E{i}c clk{i} 0 clk 0 {vdd}",
                f"E{i}d d{i} 0 du 0 {dsw}", f"E{i}r rb{i} 0 ru 0 {vdd}",
                f"X{i} {' '.join(conn[p] for p in ports)} {cell}"]
        out += [f"XL{i}_{k} q{i} 0 0 vload vload y{i}_{k} {cfg['load_cell']}"
                for k in range(cfg["load_count"])]
        for k in range(n):
            meas.append(f".meas tran s{i}_{k} find v(q{i}) at={k * P + P / 2 - 0.5}n")
    out += meas + [f".tran {cfg['step_ps']}p {n * P}n 0 {cfg['step_ps']}p", ".end"]
    return "\n".join(out) + "\n"


def spice_deck(corner: str, cells: list[str], bits: list[int],
               nets: dict | None = None) -> tuple[str, list[str]]:
    cn = sim.corners()[corner]
    vdd = cn["vdd"]
    cfg = read_toml(sim.BENCHES / "convert.toml")
    e = cfg["input_edge_ps"] / 1000
    pts = ["0 0"]
    t = 0.0
    prev = 0
    for b in bits:
        pts.append(f"{t + 0.001:.3f}n {prev}")
        pts.append(f"{t + 0.001 + e:.3f}n {b}")
        prev = b
        t += BIT_NS
    out = [f"* Verilog-equivalence bench at {corner}", f".lib {ngspice.models()} {cn['lib']}",
           f".temp {cn['temp']}", ngspice.kit_subckt(cfg["load_cell"]),
           f"Vu u 0 PWL({' '.join(pts)})", f"Vload vload 0 {vdd}"]
    meas = []
    for i, cell in enumerate(cells):
        net = (nets or {}).get(cell) or sim.pex(cell)
        info = sim.cell_info(cell)
        sw = info["swing"][corner]
        ports = sim.subckt_ports(net, cell)
        conn = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{i}", "VPB": f"vdd{i}",
                info["cell"]["input"]: f"a{i}", info["cell"]["output"]: f"x{i}"}
        out += [f".include {net}", f"V{i}dd vdd{i} 0 {vdd}", f"E{i} a{i} 0 u 0 {sw}",
                f"X{i} {' '.join(conn[p] for p in ports)} {cell}"]
        out += [f"XL{i}_{k} x{i} 0 0 vload vload y{i}_{k} {cfg['load_cell']}"
                for k in range(cfg["load_count"])]
        for k in range(len(bits)):
            meas.append(f".meas tran s{i}_{k} find v(x{i}) at={(k + 1) * BIT_NS - 1}n")
    out += meas + [f".tran {cfg['step_ps']}p {len(bits) * BIT_NS}n 0 {cfg['step_ps']}p", ".end"]
    return "\n".join(out) + "\n", cells


def _corner(corner, cells, bits, clocked=None, below=(), nets=None, simdir=None):
    """One corner's deck: every cell at its stated swing; a clocked deck also holds each
    cell of `below` again, one sweep step below its stated D swing (instances
    len(cells) ...).  nets: {cell: extracted netlist}; the deck runs in simdir (default
    build/sim)."""
    if clocked is None:
        deck, _ = spice_deck(corner, cells, bits, nets)
        tag = "equiv"
    else:
        cfg = settings()
        sw = [None] * len(cells) + [sim.below_stated(c, corner, cfg) for c in below]
        deck, tag = clocked_deck(corner, list(cells) + list(below), clocked, sw, nets), "equiv_clocked"
    r = ngspice.run(deck, simdir or BUILD / "sim", f"{tag}_{corner}")
    return corner, r


def settings() -> dict:
    """The judge's settings: full rail (high_frac, low_frac, level_resolution_V) and
    [equiv] min_compared_frac, benches/convert.toml."""
    return read_toml(sim.BENCHES / "convert.toml")


def compare(cell: str, vbits: list, analog: list[float], vdd: float, cfg: dict | None = None) -> dict:
    """Compare Verilog samples with analog samples.  A sample agrees when the analog level
    is at full rail for the Verilog value (sim.at_rail: >= high_frac x VPWR for a 1, <=
    low_frac x VPWR for a 0, the edge passing, in integer microvolts).  The two runs must
    give as many samples (a stimulus of another length fails), and at least
    min_compared_frac of them must be compared (x in the model is not): exactly,
    compared >= ceil(fraction x samples).

    >>> compare("x", [0, 1], [0.01, 1.79], 1.8)["ok"]
    True
    >>> compare("x", [0, 1], [0.01, 1.2], 1.8)["ok"]   # a 1 short of the rail
    False
    >>> compare("x", [1, 1], [1.79, 0.0], 1.8)["mismatch"]
    [1]
    >>> compare("x", [None, 1, 0], [0.9, 1.79, 0.0], 1.8)["compared"]   # x is not compared
    2
    """
    cfg = cfg if cfg is not None else settings()
    bad = []
    compared = 0
    for k, (v, a) in enumerate(zip(vbits, analog)):
        if v is None:   # x in the model (a flop before its first clock edges): no claim
            continue
        compared += 1
        if not (v in (0, 1) and sim.at_rail(a, v == 1, vdd, cfg)):
            bad.append(k)
    frac = Fraction(repr(float(cfg["equiv"]["min_compared_frac"])))
    need = math.ceil(frac * len(vbits))
    ok = not bad and len(vbits) == len(analog) and compared >= need
    return {"ok": ok, "mismatch": bad, "compared": compared, "min_compared": need,
            "samples": [len(vbits), len(analog)], "verilog": vbits,
            "analog": [None if a is None else round(a, 6) for a in analog]}


def run(cells: list[str], dirs: dict | None = None, simulate_floating: bool = False) -> dict:
    """Every cell against its model at tt and ss: {cell: {corner: compare()}}, each with
    "floating" (floating.check's findings; a cell with any fails at every corner).  A cell
    whose netlist has a floating net is not simulated (its analog answer is whatever the
    float settled to; {corner: {"ok": False, "floating": [...], "simulated": False}})
    unless simulate_floating.  A level-shifting synchroniser (a clocked cell with a stated D
    swing) also runs, in the same deck, one sweep step (benches/convert.toml
    swing_resolution_V) below its stated swing, where it must disagree: {corner: {...,
    "below_stated": compare() with its "swing"}}.  dirs: {cell: build folder} for a cell
    built elsewhere than build/<cell> (a damaged copy); its decks run in <folder>/sim and
    its record goes to <folder>/6_equiv.json.

    Each cell's netlist is extracted if stale, then copied into the decks' folder
    (<sim>/nets/): the check and the decks read that one copy, so both judge the same
    extraction even if the layout is rebuilt meanwhile, and no deck worker extracts."""
    dirs = dict(dirs or {})
    where = lambda c: Path(dirs[c]) if c in dirs else BUILD / c
    simdir = where(next(c for c in cells if c in dirs)) / "sim" if dirs else BUILD / "sim"
    bits = pattern()
    cfg = settings()
    out = {}
    order = list(cells)
    (simdir / "nets").mkdir(parents=True, exist_ok=True)
    nets = {}
    for c in cells:
        nets[c] = simdir / "nets" / f"{c}.pex.spice"
        shutil.copyfile(sim.pex(c, dirs.get(c)), nets[c])
    floats = {c: floating.check_file(nets[c], c) for c in cells}
    for c, found in floats.items():
        if found and not simulate_floating:
            out[c] = {corner: {"ok": False, "floating": found, "simulated": False}
                      for corner in sim.CORNERS_SIM}
    cells = [c for c in cells if c not in out]
    kinds = {c: sim.cell_info(c)["cell"]["kind"] for c in cells}
    conv = [c for c in cells if kinds[c] == "converter"]
    seq = [c for c in cells if kinds[c] in ("sync", "flop")]
    jobs = []
    if conv:
        vs = {c: verilog_samples(c, bits, where(c) / "equiv") for c in conv}
        jobs.append((conv, vs, None, []))
    # clocked cells: one group with a reset pulse (cells with RESET_B), one without
    for reset, period in sorted({(bool(sim.cell_info(c)["cell"].get("reset")), clock_ns(c)) for c in seq}):
        grp = [c for c in seq if bool(sim.cell_info(c)["cell"].get("reset")) == reset
               and clock_ns(c) == period]
        if grp:
            stim = clocked_stimulus(bits + [0, 0, 0], reset)
            vs = {c: verilog_clocked(c, stim, where(c) / "equiv") for c in grp}
            jobs.append((grp, vs, stim, [c for c in grp if "swing" in sim.cell_info(c)]))
    for cells_, vs, stim, below in jobs:
        k = len(sim.CORNERS_SIM)
        with ProcessPoolExecutor(max_workers=k) as ex:
            res = dict(ex.map(_corner, sim.CORNERS_SIM, [cells_] * k, [bits] * k, [stim] * k,
                              [below] * k, [nets] * k, [simdir] * k))
        # the analog samples the deck measured (one per bit or cycle of its stimulus), not
        # as many as the model printed: a model run of another length must disagree
        n = len(bits) if stim is None else len(stim)
        samples = lambda r, i: [r.get(f"s{i}_{k}") for k in range(n)]
        for i, c in enumerate(cells_):
            out[c] = {}
            for corner, r in res.items():
                out[c][corner] = compare(c, vs[c], samples(r, i), sim.corners()[corner]["vdd"], cfg)
                out[c][corner]["floating"] = floats[c]
                out[c][corner]["simulated"] = True
                out[c][corner]["ok"] = out[c][corner]["ok"] and not floats[c]
        for j, c in enumerate(below):
            for corner, r in res.items():
                b = compare(c, vs[c], samples(r, len(cells_) + j), sim.corners()[corner]["vdd"], cfg)
                b["swing"] = sim.below_stated(c, corner, cfg)
                out[c][corner]["below_stated"] = b
    out = {c: out[c] for c in order}
    for c in out:
        (where(c) / "6_equiv.json").write_text(json.dumps(out[c], indent=1) + "\n")
    return out


def _dswing_runs(corner, insts, stim, vbits, tag):
    """One clocked deck at a corner: insts [(cell, D swing), ...], each judged against its
    cell's Verilog samples vbits[cell]; returns a compare() result per instance."""
    deck = clocked_deck(corner, [c for c, _ in insts], stim, [sw for _, sw in insts])
    r = ngspice.run(deck, BUILD / "sim", f"{tag}_{corner}")
    vdd = sim.corners()[corner]["vdd"]
    cfg = settings()
    return [compare(c, vbits[c], [r.get(f"s{i}_{k}") for k in range(len(stim))], vdd, cfg)
            for i, (c, _) in enumerate(insts)]


def _dsweep_corner(corner, cell, swings, stim, vbits):
    rs = _dswing_runs(corner, [(cell, sw) for sw in swings], stim, {cell: vbits}, f"dswing_{cell}")
    return {sw: r["ok"] for sw, r in zip(swings, rs)}


def d_swing_stimulus(reset: bool) -> list[tuple[int, int]]:
    """d_swing's bench: eight bits of the pattern and three cycles of 0 to drain the flops."""
    return clocked_stimulus(pattern()[:8] + [0, 0, 0], reset)


def d_swing(cell: str, lo: float = 0.35, hi: float = 0.60, step: float = 0.05,
            resolution: float | None = None) -> dict:
    """Lowest D swing of a level-shifting synchroniser: the clocked Verilog-equivalence
    bench with D at each swing of a grid, then bisected below the lowest passing grid
    swing (to resolution, default benches/convert.toml swing_resolution_V); a swing passes
    when every sample agrees at full rail.  {corner: {...}}."""
    if resolution is None:
        resolution = settings()["swing_resolution_V"]
    reset = bool(sim.cell_info(cell)["cell"].get("reset"))
    stim = d_swing_stimulus(reset)
    vbits = verilog_clocked(cell, stim, BUILD / cell / "equiv")
    sim.pex(cell)
    grid = [round(lo + k * step, 4) for k in range(int(round((hi - lo) / step)) + 1)]
    out = {}
    with ProcessPoolExecutor(max_workers=len(sim.CORNERS_SIM)) as ex:
        res = dict(zip(sim.CORNERS_SIM, ex.map(_dsweep_corner, sim.CORNERS_SIM, [cell] * 2,
                                                [grid] * 2, [stim] * 2, [vbits] * 2)))
    for corner, r in res.items():
        low = sim.lowest([{"swing": k, "converts": v} for k, v in r.items()])
        out[corner] = {"grid": r, "lowest": low}
    # bisection below each corner's lowest grid swing, the corners in parallel
    while True:
        todo = {}
        for corner, o in out.items():
            low = o["lowest"]
            if low is None:
                continue
            fails = [k for k, v in o["grid"].items() if k < low]
            if not fails:
                continue
            f = max(fails)
            if low - f > resolution + 1e-9:
                todo[corner] = round((low + f) / 2, 5)
        if not todo:
            break
        with ProcessPoolExecutor(max_workers=len(todo)) as ex:
            rr = dict(zip(todo, ex.map(_dsweep_corner, list(todo), [cell] * len(todo),
                                        [[v] for v in todo.values()], [stim] * len(todo),
                                        [vbits] * len(todo))))
        for corner, r in rr.items():
            (sw, ok), = r.items()
            out[corner]["grid"][sw] = ok
            if ok:
                out[corner]["lowest"] = sw
    return out


def main(argv=None) -> int:
    cells = (argv if argv is not None else sys.argv[1:]) or ["all"]
    try:
        cells = flow.resolve(cells)
        out = run(cells)
    except BadInput as e:
        print(f"equiv: error: {e}", file=sys.stderr)
        return 2
    bad = 0
    for c, by in out.items():
        for corner, r in by.items():
            bad += not r["ok"]
            for v in r["floating"]:
                print(f"{c} {corner}: {v['message']}")
            if not r["simulated"]:
                print(f"{c} {corner}: DISAGREE: floating net(s) in the extracted netlist "
                      "(not simulated: a float settles where its capacitance leaves it)")
                continue
            verdict = "agree" if r["ok"] else \
                "DISAGREE" + (f" at samples {r['mismatch']}" if r["mismatch"] else "")
            print(f"{c} {corner}: {verdict} "
                  f"({r['compared']} of {len(r['verilog'])} samples compared; x in the model skipped)")
            b = r.get("below_stated")
            if b is not None:
                bad += b["ok"]
                print(f"{c} {corner}: D at {b['swing']} V (a step below stated): "
                      + ("AGREES: the stated swing is not the lowest" if b["ok"]
                         else f"disagrees at samples {b['mismatch']}, as it must"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
