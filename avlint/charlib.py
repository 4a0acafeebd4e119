"""Liberty characterisation of our cells on their RC-extracted netlists.

    python3 -m avlint.charlib [CELL ...|all] [--corners tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95]
        -> cells/<cell>/<cell>__<corner>.lib          (make lib)
    python3 -m avlint.charlib --kit sky130_fd_sc_hd__dfxtp_1 ... [--compare]
        -> build/charkit/<cell>__<corner>.lib          (the kit's SPICE netlists, for development
                                                        and comparison with the kit's Liberty)

What is measured (indices, thresholds and bench timing: benches/char.toml):
- kind "converter" (input A with a reduced swing, output X): NLDM cell_rise/cell_fall and
  rise/fall_transition over A slew x X load, internal energy per arc, A pin capacitance, leakage
  with A low and with A at its stated swing (cell.toml [swing]); benches/char_comb.spice.
- kind "flop" / "sync" (CLK, D, Q, optional RESET_B; [cell] stages = N edges of latency):
  clk->Q tables (rising_edge), setup/hold (and recovery/removal on RESET_B) by bisection on the
  data-to-clock offset, clear arc RESET_B->Q, pin capacitances, CLK and Q internal energy,
  leakage per pin state; benches/char_seq.spice.

Speed: an ngspice session (one process driven through a pipe: the models load once) runs a
deck of independent bench instances, each with its own supply, in one transient; the
constraint bisection re-writes the sources with `alter` and re-runs the transient in the same
process.  Cells are packed into decks of at most [spice] max_instances instances (one deck for
everything scaled badly), and the sessions of all corners run in parallel (--jobs, default
the CPUs this process may use; every session runs ngspice on one thread, benches/ngspice.toml).

Inputs are checked before any simulation: a missing or malformed input stops the run with a
message naming the file (exit 2) and nothing is written.  Each Liberty file is written to a
temporary file and renamed.  Its header holds the SHA-256 of its inputs (netlist, bench
templates, char.toml, the corner, cell.toml) so a test can see stale Liberty without simulating.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, CELLS, ROOT
from . import libmodel
from .liberty_writer import Table, library_text
from .model import BadInput, pdk_root, read_toml
from .tools.ngspice import spiceinit

BENCHES = ROOT / "benches"
CHAR = BENCHES / "char.toml"
CORNERS = BENCHES / "corners.toml"
TEMPLATES = {"converter": BENCHES / "char_comb.spice", "seq": BENCHES / "char_seq.spice"}
KIT_OUT = BUILD / "charkit"
ROW_HEIGHT = 2.72
DEFAULT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SEQ_KINDS = ("flop", "sync")
BIG = 1e30           # sentinel of a failed measurement


class CharError(RuntimeError):
    """The simulation did not give a usable result (no settle, no edge, range too small)."""


# ---------------------------------------------------------------------------- pure helpers

def ramp_ns(slew: float, th: dict) -> float:
    """Full 0-100 % ramp time of an input whose lower-upper threshold time is `slew`."""
    return slew / ((th["slew_upper_pct"] - th["slew_lower_pct"]) / 100.0)


def interp1(xs, ys, x: float) -> float:
    """Linear interpolation on a sorted index, linear extrapolation outside (as STA does)."""
    if len(xs) != len(ys) or len(xs) == 0:
        raise ValueError("index and values differ in length")
    if len(xs) == 1:
        return float(ys[0])
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    x0, x1 = xs[k], xs[k + 1]
    return float(ys[k] + (ys[k + 1] - ys[k]) * (x - x0) / (x1 - x0))


def interp2(i1, i2, values, x: float, y: float) -> float:
    """Bilinear interpolation of values[index_1][index_2] at (x, y)."""
    col = [interp1(i2, row, y) for row in values]
    return interp1(i1, col, x)


def bisect_update(lo: float, hi: float, passed: bool) -> tuple[float, float]:
    """One bisection step on an offset whose large end passes: returns the new (lo, hi);
    lo always fails, hi always passes."""
    mid = 0.5 * (lo + hi)
    return (lo, mid) if passed else (mid, hi)


def bisect_steps(lo: float, hi: float, tol: float) -> int:
    """Steps until the window (hi - lo) is at most tol."""
    if tol <= 0 or hi <= lo:
        raise ValueError("need hi > lo and tol > 0")
    return max(0, math.ceil(math.log2((hi - lo) / tol)))


def bisect(passes, lo: float, hi: float, tol: float) -> float:
    """Smallest passing offset within tol (scalar form of what the sessions do in parallel).
    passes(hi) must be true and passes(lo) false."""
    if not passes(hi):
        raise CharError(f"bisection: upper end {hi} does not pass")
    if passes(lo):
        return lo
    for _ in range(bisect_steps(lo, hi, tol)):
        lo, hi = bisect_update(lo, hi, passes(0.5 * (lo + hi)))
    return hi


def pwl(v0: float, events: list[tuple[float, float, float]]) -> list[tuple[float, float]]:
    """Piecewise-linear points (ns, V) from a start level and (t50 ns, level, ramp ns) events:
    each ramp is centred on its 50 % time."""
    pts = [(0.0, v0)]
    v = v0
    for t50, level, r in sorted(events):
        a, b = t50 - r / 2, t50 + r / 2
        if a <= pts[-1][0]:
            raise ValueError(f"ramps overlap or start before 0 at {t50} ns")
        pts += [(a, v), (b, level)]
        v = level
    return pts


def pwl_text(pts) -> str:
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)


def pwl_vector(pts) -> str:
    """The same points as an `alter @V[pwl] = [ ... ]` vector (seconds)."""
    return "[ " + " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in pts) + " ]"


# ---------------------------------------------------------------------------- inputs



def _need(d: dict, keys, path, where):
    for k in keys:
        if k not in d:
            raise BadInput(path, f"{where} has no {k!r}")


def load_config(path: Path = CHAR) -> dict:
    cfg = read_toml(path)
    _need(cfg, ("thresholds", "delay", "convert", "seq", "spice"), path, "the file")
    _need(cfg["spice"], ("step_ps", "options", "max_instances"), path, "[spice]")
    _need(cfg["thresholds"], ("input_threshold_pct", "output_threshold_pct", "slew_lower_pct",
                              "slew_upper_pct", "slew_derate"), path, "[thresholds]")
    _need(cfg["delay"], ("slews_ns", "loads_pf"), path, "[delay]")
    _need(cfg["convert"], ("phase_ns", "quiet_ns", "settle_frac", "pin_cap_point"), path, "[convert]")
    _need(cfg["seq"], ("leak_hold_ns", "leak_step_ps", "half_period_ns", "con_clk_slews_ns", "con_pin_slews_ns", "con_load_pf",
                       "degrade_pct", "removal_q_frac", "setup_window_ns", "hold_window_ns",
                       "bisect_tol_ps"), path, "[seq]")
    for k in ("slews_ns", "loads_pf"):
        v = cfg["delay"][k]
        if not (isinstance(v, list) and len(v) >= 2 and all(isinstance(x, (int, float)) and x > 0 for x in v)
                and v == sorted(v)):
            raise BadInput(path, f"[delay] {k} must be a rising list of positive numbers")
    return cfg


def load_corners(names, path: Path = CORNERS) -> dict:
    allc = read_toml(path)
    out = {}
    for n in names:
        if n not in allc:
            raise BadInput(path, f"no corner {n}")
        _need(allc[n], ("lib", "temp", "vdd"), path, f"[{n}]")
        out[n] = allc[n]
    return out


@dataclass
class Spec:
    """One cell to characterise."""
    name: str
    kind: str                       # converter | flop | sync
    netlist: Path                   # file holding .subckt name
    ports: list[str]
    area: float
    out_dir: Path
    toml_text: str = ""             # cell.toml as read (hashed)
    info: dict = field(default_factory=dict)
    swing: dict = field(default_factory=dict)   # corner -> V (converter A, level-shifting sync D)
    char: dict = field(default_factory=dict)    # cell.toml [char]: overrides of benches/char.toml [seq]
    stages: int = 1
    kit: bool = False

    @property
    def seq(self) -> bool:
        return self.kind in SEQ_KINDS

    def lib_path(self, corner: str) -> Path:
        return self.out_dir / f"{self.name}__{corner}.lib"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise BadInput(netlist, "netlist not found")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BadInput(netlist, f"no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


def our_cell(name: str, corners: list[str], cells_dir: Path = CELLS, build_dir: Path = BUILD) -> Spec:
    """A cell of cells/<name>/ with its cell.toml, build/<name>/1_build.json and pex netlist."""
    from . import sim
    tpath = Path(cells_dir) / name / "cell.toml"
    info = read_toml(tpath)
    c = info.get("cell")
    if not isinstance(c, dict):
        raise BadInput(tpath, "no [cell] table")
    _need(c, ("kind",), tpath, "[cell]")
    kind = c["kind"]
    swing = {}
    stages = 1
    if kind == "converter":
        _need(c, ("input", "output", "polarity"), tpath, "[cell]")
        if c["polarity"] not in ("buffer", "inverter"):
            raise BadInput(tpath, f"[cell] polarity {c['polarity']!r} is not buffer or inverter")
        sw = info.get("swing")
        if not isinstance(sw, dict):
            raise BadInput(tpath, "no [swing] table")
        for corner in corners:
            v = sw.get(corner)
            if not isinstance(v, (int, float)) or v <= 0:
                raise BadInput(tpath, f"[swing] has no positive {corner}")
            swing[corner] = float(v)
    elif kind in SEQ_KINDS:
        stages = c.get("stages", 1)
        if not isinstance(stages, int) or stages < 1:
            raise BadInput(tpath, "[cell] stages must be a positive integer")
        # the benches drive pins by these names
        for k, want in (("input", "D"), ("output", "Q"), ("clock", "CLK"), ("reset", "RESET_B")):
            if k in c and c[k] != want:
                raise BadInput(tpath, f"[cell] {k} = {c[k]!r}: the clocked benches support {want!r} only")
        bc = c.get("bench_clock_ns")
        if bc is not None and not (isinstance(bc, (int, float)) and bc > 0):
            raise BadInput(tpath, "[cell] bench_clock_ns must be a positive number")
        for corner in corners:            # optional reduced swing of D
            v = info.get("swing", {}).get(corner)
            if v is not None:
                if not isinstance(v, (int, float)) or v <= 0:
                    raise BadInput(tpath, f"[swing] {corner} must be a positive number")
                swing[corner] = float(v)
        if info.get("swing") and len(swing) != len(corners):
            raise BadInput(tpath, f"[swing] lacks one of {corners}")
    else:
        raise BadInput(tpath, f"[cell] kind {kind!r} is not converter, flop or sync")
    bj = Path(build_dir) / name / "1_build.json"
    try:
        width = float(json.loads(bj.read_text())["width_um"])
    except FileNotFoundError:
        raise BadInput(bj, "build record not found (run `python3 -m avlint.cli build CELL`)")
    except (ValueError, KeyError, TypeError) as e:
        raise BadInput(bj, f"malformed build record: {e}")
    net = sim.pex(name, Path(build_dir) / name)
    if not net.exists():
        raise BadInput(net, "RC-extracted netlist not found")
    ports = subckt_ports(net, name)
    ch = info.get("char", {})
    for k in ("setup_window_ns", "hold_window_ns"):
        if k in ch and not (isinstance(ch[k], list) and len(ch[k]) == 2 and ch[k][0] < ch[k][1]):
            raise BadInput(tpath, f"[char] {k} must be [lo, hi] with lo < hi")
    spec = Spec(name, kind, net, ports, round(width * ROW_HEIGHT, 6), Path(cells_dir) / name,
                tpath.read_text(), c, swing, ch, stages)
    _check_ports(spec)
    return spec


def kit_cell(name: str, out_dir: Path = KIT_OUT) -> Spec:
    """A kit flop, its netlist extracted from the kit's sky130_fd_sc_hd.spice into out_dir."""
    from .tools import ngspice
    out_dir.mkdir(parents=True, exist_ok=True)
    net = out_dir / f"{name}.spice"
    text = ngspice.kit_subckt(name)
    if not net.exists() or net.read_text() != text:
        net.write_text(text)
    lef = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    m = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(),
                  re.M | re.S)
    if not m:
        raise BadInput(lef, f"no MACRO {name} with SIZE")
    ports = subckt_ports(net, name)
    kind = "flop"
    spec = Spec(name, kind, net, ports, round(float(m.group(1)) * float(m.group(2)), 6), out_dir,
                "", {"kind": kind}, {}, {}, 1, kit=True)
    _check_ports(spec)
    return spec


POWER = {"VPWR", "VPB", "VGND", "VNB"}


def _check_ports(s: Spec):
    ports = set(s.ports)
    if not POWER <= ports:
        raise BadInput(s.netlist, f"{s.name}: needs ports {sorted(POWER)}, has {s.ports}")
    if s.kind == "converter":
        need = {s.info["input"], s.info["output"]}
    else:
        need = {"CLK", "D", "Q"}
    sig = ports - POWER
    extra = sig - need - ({"RESET_B"} if s.seq else set())
    if not need <= sig or extra:
        raise BadInput(s.netlist, f"{s.name}: signal ports {sorted(sig)}, expected {sorted(need)}"
                       + (" (+ RESET_B)" if s.seq else ""))


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}
NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
# significant digits an R or C value keeps in the canonical netlist: Magic's extresist printed
# the same capacitance as 0.9088f or 0.90879f, 0.0132f or 0.01319f from one fresh extraction
# of one layout to the next (avsync3_1: three extractions, three netlists), as its memory
# layout varied; a real change of the layout moves values far more than that
VALUE_DIGITS = 3


def _rounded(value: str, digits: int) -> str:
    m = NUM_RE.match(value)
    if not m:
        return value
    v = float(m.group(1)) * SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)
    return f"{v:.{digits - 1}e}"


def canonical_netlist(text: str, digits: int | None = VALUE_DIGITS) -> str:
    """The netlist as a sorted list of elements without their names, R/C terminals in order
    and R/C values to `digits` significant digits (None: as written): Magic's ext2spice
    writes the same coupling capacitors in a different order and numbering, and a few of
    their values in the last printed digit, from one extraction to the next (seen here),
    which must not look like a changed cell."""
    lines, cur = [], ""
    for raw in text.splitlines():
        l = raw.split("$")[0].rstrip()
        if not l.strip() or l.lstrip().startswith("*"):
            continue
        if l.lstrip().startswith("+"):
            cur += " " + l.lstrip()[1:].strip()
            continue
        if cur:
            lines.append(cur)
        cur = l.strip()
    if cur:
        lines.append(cur)
    out = []
    for l in lines:
        t = l.split()
        kind = t[0][0].upper()
        if kind in "RC" and len(t) >= 4:
            val = [_rounded(t[3], digits)] if digits else t[3:4]
            out.append(" ".join([kind] + sorted(t[1:3]) + val + t[4:]))
        elif kind in "XMDRCLV" and not t[0].startswith("."):
            out.append(" ".join([kind] + t[1:]))
        else:
            out.append(" ".join(t))
    return "\n".join(sorted(out)) + "\n"


def inputs_hash(spec: Spec, corner: str, cfg_path: Path = CHAR, corners_path: Path = CORNERS,
                digits: int | None = VALUE_DIGITS, templates: dict | None = None) -> str:
    """SHA-256 of what a Liberty file is made from: the netlist (canonical form), the bench
    template (templates: kind -> path, default TEMPLATES), the characterisation settings,
    the corner and cell.toml.  digits=None is the first form of the hash (R/C values as
    written), which --rehash reads.  A corner corners_path does not hold is bad input."""
    h = hashlib.sha256()
    tpl = Path((templates or TEMPLATES)["seq" if spec.seq else "converter"])
    corner_data = read_toml(corners_path).get(corner)
    if corner_data is None:
        raise BadInput(Path(corners_path), f"no corner {corner}")
    for part in (canonical_netlist(spec.netlist.read_text(), digits).encode(), tpl.read_bytes(), Path(cfg_path).read_bytes(),
                 json.dumps(corner_data, sort_keys=True).encode(), spec.toml_text.encode()):
        h.update(hashlib.sha256(part).digest())
    return h.hexdigest()


HASH_RE = re.compile(r"avlint-inputs-sha256:\s*([0-9a-f]{64})")


def lib_hash(path: Path) -> str | None:
    m = HASH_RE.search(Path(path).read_text()[:4000])
    return m.group(1) if m else None


# ---------------------------------------------------------------------------- templates

def template_sections(path: Path) -> tuple[dict[str, str], dict[str, str]]:
    """A bench template: `*@circuit NAME` parts (the text before the first marker is circuit
    "main") and `*@meas NAME` parts of control-mode `meas` lines.  Returns (circuits, meas)."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadInput(path, "bench template not found")
    parts = re.split(r"^\*@(circuit|meas)[ \t]*(\w*)[ \t]*$", text, flags=re.M)
    circuits, secs = {"main": parts[0]}, {}
    for k in range(1, len(parts), 3):
        (circuits if parts[k] == "circuit" else secs)[parts[k + 1] or "main"] = parts[k + 2]
    if not secs:
        raise BadInput(path, "no *@meas section")
    return circuits, secs


def _fmt(tpl: str, path: Path, **kw) -> str:
    try:
        return tpl.format(**kw)
    except (KeyError, IndexError, ValueError) as e:
        raise BadInput(path, f"bench template field {e} unknown")


def meas_names(lines: str) -> list[str]:
    return re.findall(r"^\s*meas\s+tran\s+(\w+)", lines, re.M | re.I)


# ---------------------------------------------------------------------------- ngspice session

_ERR = re.compile(r"error|could not find|unknown subckt|timestep too small|aborted|singular", re.I)


class Session:
    """One ngspice process in pipe mode: the deck (and the models) load once, then commands
    are sent and their output read back up to a marker."""

    def __init__(self, deck: str, workdir: Path, name: str):
        if not shutil.which("ngspice"):
            raise CharError("ngspice not found on PATH")
        self.workdir = Path(workdir)
        spiceinit(self.workdir)   # one OpenMP thread per session (benches/ngspice.toml)
        self.deck = self.workdir / f"{name}.spice"
        self.deck.write_text(deck)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.workdir, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, bufsize=1)
        self.q: queue.Queue = queue.Queue()
        threading.Thread(target=self._reader, daemon=True).start()
        out = self.cmd([])
        bad = [l for l in out if _ERR.search(l)]
        if bad:
            self.close()
            raise CharError(f"ngspice could not load {self.deck}: {bad[:5]}")

    def load(self, deck: Path):
        """Source a second circuit into the process (it becomes the current one)."""
        out = self.cmd([f"source {Path(deck).name}"])
        bad = [l for l in out if _ERR.search(l)]
        if bad:
            raise CharError(f"ngspice could not load {deck}: {bad[:5]}")

    def _reader(self):
        for line in self.p.stdout:
            self.q.put(line.rstrip("\n"))
        self.q.put(None)

    def cmd(self, lines: list[str]) -> list[str]:
        marker = f"@@avlint{time.monotonic_ns()}"
        self.log.write("".join(f"> {l}\n" for l in lines))
        try:
            self.p.stdin.write("".join(l + "\n" for l in lines) + f"echo {marker}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"ngspice ended early (log {self.log.name})")
        # no wall-clock limit: a transient ends at its stop time after a bounded number of
        # steps, and how long that takes depends on the machine's load (a 30-minute limit
        # killed sound table runs on a loaded machine); a process that dies ends the wait
        out = []
        t0 = time.monotonic()
        while True:
            line = self.q.get()
            if line is None:
                raise CharError(f"ngspice ended early (log {self.log.name})")
            if line.strip() == marker:
                break
            out.append(line)
            self.log.write(line + "\n")
        self.log.write(f"# {time.monotonic() - t0:.2f} s\n")
        self.log.flush()
        return out

    def tran(self, step_ps: float, stop_ns: float, names: list[str], meas: list[str]) -> dict:
        """Run a transient, then the `meas` lines; return name -> value (BIG when failed)."""
        out = self.cmd([f"tran {step_ps}p {stop_ns}n"])
        bad = [l for l in out if _ERR.search(l)]
        if bad:
            raise CharError(f"ngspice transient failed: {bad[:5]} (log {self.log.name})")
        cmds = [f"let {n} = {BIG:g}" for n in names] + meas + [f"echo R {n} $&{n}" for n in names]
        cmds.append("destroy all")
        res = {}
        for l in self.cmd(cmds):
            m = re.match(r"^R (\w+) (\S+)$", l.strip())
            if m:
                res[m.group(1).lower()] = float(m.group(2))
        missing = [n for n in names if n.lower() not in res]
        if missing:
            raise CharError(f"no result for {missing[:5]} (log {self.log.name})")
        return res

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait()
        except Exception:
            self.p.kill()
        self.log.close()


# ---------------------------------------------------------------------------- benches

@dataclass
class Bench:
    """One instance of a deck."""
    i: int
    spec: Spec
    kind: str                       # comb | cq | con | clear | leak
    circuit: str
    meas: str                       # control-mode meas lines
    meta: dict = field(default_factory=dict)

    @property
    def names(self) -> list[str]:
        return meas_names(self.meas)


class Replay:
    """A Session's stand-in that re-reads a finished session's log: each `tran` returns the
    results that run printed, in order.  The deck must equal the one that run loaded (same
    benches, same inputs), so the Liberty built from it is the one that run would have
    written; used to rebuild Liberty files after a fault past the simulations."""

    def __init__(self, deck: str, workdir: Path, name: str):
        spice, log = Path(workdir) / f"{name}.spice", Path(workdir) / f"{name}.log"
        for f in (spice, log):
            if not f.exists():
                raise CharError(f"--replay: {f} missing (no finished run to replay)")
        if spice.read_text() != deck:
            raise CharError(f"--replay: {spice} is not the deck these inputs give")
        self.runs, cur = [], None
        for line in log.read_text().splitlines():
            if line.startswith("> tran "):
                cur = {}
                self.runs.append(cur)
            m = re.match(r"^R (\w+) (\S+)$", line.strip())
            if m and cur is not None:
                cur[m.group(1).lower()] = float(m.group(2))
        self.log = log

    def cmd(self, lines: list[str]) -> list[str]:
        return []

    def tran(self, step_ps: float, stop_ns: float, names: list[str], meas: list[str]) -> dict:
        if not self.runs:
            raise CharError(f"--replay: {self.log} holds fewer transients than the run needs")
        res = self.runs.pop(0)
        missing = [n for n in names if n.lower() not in res]
        if missing:
            raise CharError(f"--replay: no result for {missing[:5]} in {self.log}")
        return res

    def close(self):
        pass


def _conn(spec: Spec, i: int) -> str:
    m = {"VGND": "0", "VNB": "0", "VPWR": f"vdd{i}", "VPB": f"vdd{i}"}
    if spec.kind == "converter":
        m[spec.info["input"]] = f"a{i}"
        m[spec.info["output"]] = f"x{i}"
    else:
        m.update({"CLK": f"clk{i}", "D": f"d{i}", "RESET_B": f"rb{i}", "Q": f"q{i}"})
    return " ".join(m[p] for p in spec.ports)


def comb_benches(spec: Spec, corner: str, cn: dict, cfg: dict, i0: int) -> list[Bench]:
    tpath = TEMPLATES["converter"]
    circuits, secs = template_sections(tpath)
    circuit = circuits["main"]
    th = cfg["thresholds"]
    cv = cfg["convert"]
    vdd, sw = cn["vdd"], spec.swing[corner]
    P, Q = cv["phase_ns"], cv["quiet_ns"]
    buf = spec.info["polarity"] == "buffer"
    xa, xf = ("rise", "fall") if buf else ("fall", "rise")
    lo, hi = th["slew_lower_pct"] / 100 * vdd, th["slew_upper_pct"] / 100 * vdd
    out = []
    i = i0
    for si, s in enumerate(cfg["delay"]["slews_ns"]):
        for li, load in enumerate(cfg["delay"]["loads_pf"]):
            r = ramp_ns(s, th)
            t1 = 1.0
            t2 = t1 + P
            tend = t2 + P
            kw = dict(i=i, cell=spec.name, corner=corner, slew=s, ramp=f"{r:.6g}", sw=f"{sw:.6g}",
                      vdd=vdd, load=load, ports=_conn(spec, i),
                      t1=t1, t1e=f"{t1 + r:.6g}", t2=t2, t2e=f"{t2 + r:.6g}", tend=tend,
                      t2q=t2 - Q, tendq=tend - Q,
                      vin_th=f"{sw * th['input_threshold_pct'] / 100:.6g}",
                      vout_th=f"{vdd * th['output_threshold_pct'] / 100:.6g}",
                      xa=xa, xf=xf,
                      xa_v1=f"{lo if buf else hi:.6g}", xa_v2=f"{hi if buf else lo:.6g}",
                      xf_v1=f"{hi if buf else lo:.6g}", xf_v2=f"{lo if buf else hi:.6g}")
            out.append(Bench(i, spec, "comb", _fmt(circuit, tpath, **kw), _fmt(secs["main"], tpath, **kw),
                             {"si": si, "li": li, "slew": s, "load": load, "t1": t1, "t2": t2,
                              "t2q": t2 - Q, "tend": tend, "tendq": tend - Q}))
            i += 1
    # leakage: A held low and at its swing; the DC operating point the transient starts from
    for state, va in (("!A", 0.0), ("A", sw)):
        kw = dict(i=i, cell=spec.name, corner=corner, vdd=vdd, va=f"{va:.6g}", state=state,
                  ports=_conn(spec, i))
        out.append(Bench(i, spec, "leak", _fmt(circuits["leak"], tpath, **kw),
                         _fmt(secs["leak"], tpath, **kw), {"state": state, "tend": 0.0}))
        i += 1
    return out


def _seq_clock(E: list[float], W: float, r: float, vdd: float):
    ev = []
    for e in E:
        ev += [(e, vdd, r), (e + W, 0.0, r)]
    return ev


def seq_benches(spec: Spec, corner: str, cn: dict, cfg: dict, i0: int) -> list[Bench]:
    """clk->Q tables, constraint trials (offset set later), clear arcs and leakage states."""
    tpath = TEMPLATES["seq"]
    circuits, secs = template_sections(tpath)
    circuit = circuits["main"]
    th = cfg["thresholds"]
    sq = cfg["seq"]
    vdd = cn["vdd"]
    # a cell may ask for a slower clock (cell.toml [cell] bench_clock_ns: a level-shifting
    # front end needs tens of ns before the edge)
    W = float(spec.info.get("bench_clock_ns", 2 * sq["half_period_ns"])) / 2
    vd = spec.swing.get(corner, vdd)    # D's high level: its stated swing, else VPWR
    L = spec.stages
    has_rb = "RESET_B" in spec.ports
    vmid = vdd * th["input_threshold_pct"] / 100
    vlo, vhi = vdd * th["slew_lower_pct"] / 100, vdd * th["slew_upper_pct"] / 100
    rmax = ramp_ns(max(cfg["delay"]["slews_ns"] + sq["con_clk_slews_ns"] + sq["con_pin_slews_ns"]), th)
    if W < rmax + 1.0:
        raise BadInput(CHAR, f"[seq] half_period_ns {W} is shorter than the slowest ramp {rmax:.3g} ns + 1")
    T0 = W
    E = lambda k: T0 + 2 * k * W       # 50 % time of rising clock edge k
    out = []
    i = i0
    base = dict(cell=spec.name, corner=corner, vdd=vdd, vmid=f"{vmid:.6g}",
                vlo=f"{vlo:.6g}", vhi=f"{vhi:.6g}")
    fast = ramp_ns(min(cfg["delay"]["slews_ns"]), th)

    def bench(kind, what, clk, d, rb, load, sec, meta, **kw):
        nonlocal i
        a = dict(base, i=i, what=what, ports=_conn(spec, i), clk=pwl_text(clk), d=pwl_text(d),
                 rb=pwl_text(rb), load=load, **kw)
        b = Bench(i, spec, kind, _fmt(circuit, tpath, **a), _fmt(secs[sec], tpath, **a), meta)
        i += 1
        out.append(b)
        return b

    rb_hi = pwl(vdd, [])
    # D changes `lead` before its capture edge (half a clock phase unless cell.toml [char]
    # cq_d_lead_ns says more: D through a level-shifting front end needs more than setup)
    lead = float(spec.char.get("cq_d_lead_ns", W / 2))
    if not rmax < lead < 2 * W - rmax:
        raise BadInput(CELLS / spec.name / "cell.toml",
                       f"[char] cq_d_lead_ns {lead} outside ({rmax:.3g}, {2 * W - rmax:.3g}) ns")
    # clk->Q tables: edges 0..L-1 capture 0, L captures 1 (Q rises at 2L-1), 2L captures 0
    # (Q falls at 3L-1), 3L is an edge without a Q change (CLK energy and capacitance)
    for si, s in enumerate(cfg["delay"]["slews_ns"]):
        r = ramp_ns(s, th)
        n = 3 * L + 1
        clk = pwl(0.0, _seq_clock([E(k) for k in range(n)], W, r, vdd))
        tdr, tdf = E(L) - lead, E(2 * L) - lead
        d = pwl(0.0, [(tdr, vd, r), (tdf, 0.0, r)])
        m = lambda k: E(k) - r / 2 - 0.05
        for li, load in enumerate(cfg["delay"]["loads_pf"]):
            kw = dict(tr0=m(2 * L - 1), tr1=m(2 * L - 1) + W, tf0=m(3 * L - 1), tf1=m(3 * L - 1) + W,
                      tn0=m(3 * L), tn1=m(3 * L) + W, tn2=m(3 * L) + 2 * W,
                      td0=tdr - r / 2 - 0.05, td1=tdr + r / 2 + 0.2,
                      td2=tdf - r / 2 - 0.05, td3=tdf + r / 2 + 0.2, tend=E(3 * L) + 2 * W - 0.1)
            kw = {k: f"{v:.6g}" for k, v in kw.items()}
            bench("cq", f"CLK slew {s} ns, Q load {load} pF", clk, d, rb_hi, load, "cq",
                  {"si": si, "li": li, "slew": s, "load": load, "tend": float(kw["tend"]),
                   "windows": {k: float(v) for k, v in kw.items()}}, **kw)
    # constraint trials: capture edge L, Q measured at edge 2L-1
    cload = sq["con_load_pf"]
    m_edge = 2 * L - 1
    cons = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
    if has_rb:
        cons += [("recovery", "rise"), ("removal", "rise")]
    for what, edge in cons:
        for ci, cs in enumerate(sq["con_clk_slews_ns"]):
            for pi, ps in enumerate(sq["con_pin_slews_ns"]):
                rc, rp = ramp_ns(cs, th), ramp_ns(ps, th)
                clk = pwl(0.0, _seq_clock([E(k) for k in range(m_edge + 1)], W, rc, vdd))
                tm0 = E(m_edge) - rc / 2 - 0.02
                tend = E(m_edge) + 2 * W - 0.1
                key = "setup_window_ns" if what in ("setup", "recovery") else "hold_window_ns"
                win = spec.char.get(key, sq[key])
                meta = {"what": what, "edge": edge, "ci": ci, "pi": pi, "clk_ramp": rc, "pin_ramp": rp,
                        "E": E(L), "W": W, "vdd": vdd, "vd": vd, "window": list(win), "tend": tend}
                if what in ("setup", "hold"):
                    expect = 1 if (edge == "rise") == (what == "setup") else 0
                else:
                    expect = 1 if what == "recovery" else 0
                meta["expect"] = expect
                qedge = "rise" if expect else "fall"
                for tau in win:          # check both ends of the window can be drawn
                    try:
                        con_waves(meta, tau)
                    except ValueError as e:
                        raise BadInput(CHAR, f"[seq] {what} window {win}: {e} (CLK slew {cs}, pin slew {ps})")
                pin = con_waves(meta, win[1])
                if what in ("setup", "hold"):
                    d, rb = pin, rb_hi
                else:                    # recovery / removal: D = 1 throughout
                    d, rb = pwl(vd, []), pin
                b = bench("con", f"{what} {edge}, CLK slew {cs} ns, pin slew {ps} ns", clk,
                          d, rb, cload, "con", meta, tm0=f"{tm0:.6g}", tend=f"{tend:.6g}", qedge=qedge)
                b.meta["pin_src"] = f"V{b.i}d" if what in ("setup", "hold") else f"V{b.i}r"
    # clear arc RESET_B -> Q: Q set to 1 by edges 0..L-1, RESET_B falls 1.5 half periods
    # after the last edge, rises again W later (no clock edge: Q stays 0)
    if has_rb:
        for si, s in enumerate(cfg["delay"]["slews_ns"]):
            r = ramp_ns(s, th)
            clk = pwl(0.0, _seq_clock([E(k) for k in range(L)], W, fast, vdd))
            tc = E(L - 1) + 1.5 * W
            rb = pwl(vdd, [(tc, 0.0, r), (tc + W, vdd, r)])
            d = pwl(vd, [])
            for li, load in enumerate(cfg["delay"]["loads_pf"]):
                kw = dict(tc0=tc - r / 2 - 0.05, tc1=tc + W - r / 2 - 0.05, tc2=tc + 2 * W - 0.1,
                          tend=tc + 2 * W - 0.1)
                kw = {k: f"{v:.6g}" for k, v in kw.items()}
                bench("clear", f"RESET_B slew {s} ns, Q load {load} pF", clk, d, rb, load, "clear",
                      {"si": si, "li": li, "slew": s, "load": load, "tend": float(kw["tend"]),
                       "mid": len(cfg["delay"]["slews_ns"]) // 2,
                       "windows": {k: float(v) for k, v in kw.items()}}, **kw)
    # leakage per pin state: a sequence of quiet states, each LW long
    seq_states = leak_states(spec, vdd, fast, W, vd, sq["leak_hold_ns"])
    clk = pwl(0.0, seq_states["clk"])
    d = pwl(0.0, seq_states["d"])
    rb = pwl(vdd, seq_states["rb"])
    b = bench("seqleak", "leakage states", clk, d, rb, cfg["delay"]["loads_pf"][0], "leak",
              {"states": seq_states["windows"], "tend": seq_states["tend"]}, k=0, a=0, z=0)
    # the leak section is one state's measures: repeat it per state
    a0 = dict(base, i=b.i)
    b.meas = "".join(_fmt(secs["leak"], tpath, **a0, k=k, a=f"{a:.6g}", z=f"{z:.6g}")
                     for k, (when, a, z, q) in enumerate(seq_states["windows"]))
    return out


def leak_states(spec: Spec, vdd: float, r: float, W: float, vd: float | None = None,
                hold_ns: float | None = None) -> dict:
    """Pin states of a flop visited one after the other, each held long enough to settle:
    (CLK, D, Q) all eight ways, then with RESET_B low four more.  A synchroniser of N stages
    gets N clock edges before each Q level it needs."""
    LW = hold_ns or 2 * W
    t = [W]
    clk, d, rb, win = [], [], [], []
    has_rb = "RESET_B" in spec.ports
    state = {"CLK": 0, "D": 0, "RESET_B": 1, "Q": None}

    def ev(lst, level):
        lst.append((t[0], level * (vd if lst is d and vd is not None else vdd), r))
        t[0] += W

    def hold(q):
        t[0] += LW
        parts = ([("RESET_B" if state["RESET_B"] else "!RESET_B")] if has_rb else [])
        parts += [("" if state[p] else "!") + p for p in ("CLK", "D")] + [("Q" if q else "!Q")]
        win.append(("&".join(parts), t[0] - LW / 4, t[0] - 0.05, q))   # the last quarter

    def set_(pin, level):
        state[pin] = level
        ev({"CLK": clk, "D": d, "RESET_B": rb}[pin], level)

    def load(v):                     # clock v in through every stage, ending with CLK high
        if state["D"] != v:
            set_("D", v)
        for k in range(spec.stages):
            if state["CLK"]:
                set_("CLK", 0)
            set_("CLK", 1)

    load(0)
    hold(0)                          # CLK D Q = 1 0 0
    set_("D", 1); hold(0)            # 1 1 0
    set_("CLK", 0); hold(0)          # 0 1 0
    set_("D", 0); hold(0)            # 0 0 0
    load(1)
    hold(1)                          # 1 1 1
    set_("D", 0); hold(1)            # 1 0 1
    set_("CLK", 0); hold(1)          # 0 0 1
    set_("D", 1); hold(1)            # 0 1 1
    if has_rb:
        set_("RESET_B", 0); hold(0)  # reset: 0 1 0
        set_("D", 0); hold(0)        # 0 0 0
        set_("CLK", 1); hold(0)      # 1 0 0
        set_("D", 1); hold(0)        # 1 1 0
    return {"clk": clk, "d": d, "rb": rb, "windows": win, "tend": t[0]}


def con_waves(meta: dict, tau: float) -> list[tuple[float, float]]:
    """The constrained pin's PWL for offset tau (ns) of a constraint trial."""
    vdd, E, W, rp = meta["vdd"], meta["E"], meta["W"], meta["pin_ramp"]
    vd = meta.get("vd", vdd)
    what, edge = meta["what"], meta["edge"]
    v1 = vd if edge == "rise" else 0.0
    v0 = vd - v1
    if what == "setup":
        return pwl(v0, [(E - tau, v1, rp)])
    if what == "hold":               # Q set to the other value first, then D settles W/2
        return pwl(v1, [(E - 0.75 * W, v0, rp), (E + tau, v1, rp)])
    if what == "recovery":
        return pwl(0.0, [(E - tau, vdd, rp)])
    if what == "removal":
        return pwl(0.0, [(E + tau, vdd, rp)])
    raise ValueError(what)


def con_pass(meta: dict, r: dict, i: int, ref: float | None, cfg: dict) -> bool:
    vdd = meta["vdd"]
    sq = cfg["seq"]
    qend, cq, qmax = r[f"qend{i}"], r[f"cq{i}"], r[f"qmax{i}"]
    if meta["what"] == "removal":
        return qmax <= sq["removal_q_frac"] * vdd
    settled = qend >= 0.9 * vdd if meta["expect"] else qend <= 0.1 * vdd
    if not settled or cq >= BIG / 10:
        return False
    return ref is None or cq <= ref * (1 + sq["degrade_pct"] / 100)


# ---------------------------------------------------------------------------- a corner

def deck_header(corner: str, cn: dict, specs: list[Spec]) -> list[str]:
    from .tools import ngspice
    # KLU: the decks are many independent instances (block-diagonal matrices); Sparse 1.3
    # factored a 13-instance converter deck in 2.0 s against KLU's 0.64 s (measured here)
    out = [f"* avlint Liberty characterisation at {corner}", ".option klu",
           f".lib {ngspice.models()} {cn['lib']}", f".temp {cn['temp']}"]
    seen = set()
    for s in specs:
        if s.netlist not in seen:
            out.append(f".include {s.netlist}")
            seen.add(s.netlist)
    return out


def run_corner(specs: list[Spec], corner: str, cn: dict, cfg: dict, workdir: Path, tag: str,
               part: str = "tables", replay: bool | str = False) -> dict:
    """One ngspice process at one corner: part "tables" runs every table bench of every cell
    (one transient); part "con" runs the constraint trials of the edge-triggered cells, re-run
    for each bisection step.  The two parts are separate processes (they run in parallel):
    sourcing a second circuit into a running ngspice took longer (14 s) than a fresh start."""
    benches = []
    for s in specs:
        fn = seq_benches if s.seq else comb_benches
        benches += fn(s, corner, cn, cfg, len(benches))
    con = part.startswith("con")
    mine = [b for b in benches if (b.kind == "con") == con]
    if con and part != "con":                  # "con<k>/<n>": every n-th trial from k
        k, n = (int(x) for x in part[3:].split("/"))
        mine = mine[k::n]
    out = {"tables": {}, "benches": benches, "con": {}}
    if not mine:
        return out
    sp = cfg["spice"]
    t0 = time.time()
    deck = deck_header(corner, cn, specs) + [b.circuit for b in mine] + [".end"]
    name = f"{tag}_{corner}_{part.replace('/', 'of')}"
    text = "\n".join(deck) + "\n"

    def work(sess) -> int:
        try:
            sess.cmd([f"option {k}={v}" for k, v in sp["options"].items()])
            if con:
                out["con"] = _bisect(sess, mine, cfg)
                return out["con"].pop("_runs")
            # the leakage states of clocked cells hold for microseconds: their own, coarser run
            fast = [b for b in mine if b.kind != "seqleak"]
            slow = [b for b in mine if b.kind == "seqleak"]
            tend = max(b.meta["tend"] for b in fast) + 0.1
            out["tables"] = sess.tran(sp["step_ps"], tend, [n for b in fast for n in b.names],
                                      [b.meas for b in fast])
            if slow:
                tend = max(b.meta["tend"] for b in slow) + 0.1
                out["tables"].update(sess.tran(cfg["seq"]["leak_step_ps"], tend,
                                               [n for b in slow for n in b.names], [b.meas for b in slow]))
            return 2 if slow else 1
        finally:
            sess.close()

    how = "in one ngspice process"
    if replay:
        # "replay": read the last run's log back (its deck must equal this one);
        # "reuse": the same where that works, else simulate
        try:
            n_runs = work(Replay(text, workdir, name))
            how = "read back from the last run's log"
        except CharError as e:
            if replay != "reuse":
                raise
            print(f"  {tag} {corner} {part}: simulated ({e})", flush=True)
            out["con"], out["tables"] = {}, {}
            replay = False
    if not replay:
        n_runs = work(Session(text, workdir, name))
    print(f"  {tag} {corner} {part}: {len(mine)} benches, {n_runs} transient run(s) {how}, "
          f"{time.time() - t0:.1f} s", flush=True)
    return out


def _bisect(sess: Session, cons: list[Bench], cfg: dict) -> dict:
    """All constraint trials bisect together: one transient per step, every trial altered.
    The first run, at the passing end of each window, gives the reference clk->Q."""
    sp = cfg["spice"]
    tend = max(b.meta["tend"] for b in cons) + 0.1
    names = [n for b in cons for n in b.names]
    meas = [b.meas for b in cons]

    def trial(taus: dict) -> dict:
        sess.cmd([f"alter @{b.meta['pin_src']}[pwl] = {pwl_vector(con_waves(b.meta, taus[b.i]))}"
                  for b in cons])
        return sess.tran(sp["step_ps"], tend, names, meas)

    lo = {b.i: b.meta["window"][0] for b in cons}
    hi = {b.i: b.meta["window"][1] for b in cons}
    first = trial(hi)
    refs = {}
    for b in cons:
        m = b.meta
        if not con_pass(m, first, b.i, None, cfg):
            raise CharError(f"{b.spec.name}: {m['what']} {m['edge']} trial {b.i} fails at the "
                            f"passing end {m['window'][1]} ns of its window (benches/char.toml)")
        refs[b.i] = first[f"cq{b.i}"]
    r = trial(lo)
    runs = 2
    done = {}
    for b in cons:
        if con_pass(b.meta, r, b.i, refs[b.i], cfg):
            done[b.i] = lo[b.i]          # passes at the failing end: the window is too narrow
            print(f"    note: {b.spec.name} {b.meta['what']} {b.meta['edge']} trial {b.i} passes at "
                  f"{lo[b.i]} ns: value clamped to the window end", flush=True)
    tol = cfg["seq"]["bisect_tol_ps"] / 1000
    steps = max(bisect_steps(*b.meta["window"], tol) for b in cons)
    for _ in range(steps):
        r = trial({b.i: 0.5 * (lo[b.i] + hi[b.i]) for b in cons})
        runs += 1
        for b in cons:
            lo[b.i], hi[b.i] = bisect_update(lo[b.i], hi[b.i], con_pass(b.meta, r, b.i, refs[b.i], cfg))
    out = {b.i: done.get(b.i, hi[b.i]) for b in cons}
    out["_runs"] = runs
    out["_refs"] = refs
    return out


# ---------------------------------------------------------------------------- results -> Liberty

def _grid(cfg):
    return cfg["delay"]["slews_ns"], cfg["delay"]["loads_pf"]


def _get(r: dict, name: str, what: str, spec: Spec) -> float:
    v = r[name]
    if v >= BIG / 10:
        raise CharError(f"{spec.name}: measurement {name} ({what}) failed")
    return v


def comb_cell(spec: Spec, corner: str, cn: dict, cfg: dict, res: dict) -> dict:
    r = res["tables"]
    bs = [b for b in res["benches"] if b.spec is spec]
    slews, loads = _grid(cfg)
    vdd, sw = cn["vdd"], spec.swing[corner]
    ns, nl = len(slews), len(loads)
    mk = lambda: [[0.0] * nl for _ in range(ns)]
    d_ar, d_af, s_ar, s_af, e_ar, e_af = mk(), mk(), mk(), mk(), mk(), mk()
    cv = cfg["convert"]
    leak = {}
    cap = {}
    buf = spec.info["polarity"] == "buffer"
    conv = read_toml(BENCHES / "convert.toml")      # the project's pass mark of a converted level
    xdc = {}
    for b in bs:
        if b.kind == "leak":         # supplied current at the DC operating point, state checked
            st = b.meta["state"]
            high = (st == "A") == buf
            x = r[f"lx{b.i}"]
            if (x < conv["high_frac"] * vdd) if high else (x > conv["low_frac"] * vdd):
                raise CharError(f"{spec.name} {corner}: DC state {st}: X = {x:.3g} V is not "
                                f"{'high' if high else 'low'} (benches/convert.toml high_frac / low_frac)")
            leak[st] = -r[f"lk{b.i}"]
            xdc["high" if high else "low"] = x
    la, ln = leak["A"], leak["!A"]
    for b in bs:
        if b.kind != "comb":
            continue
        i, m = b.i, b.meta
        si, li = m["si"], m["li"]
        where = f"slew {m['slew']} ns, load {m['load']} pF"
        hiv, lov = (xdc["high"], xdc["low"]) if buf else (xdc["low"], xdc["high"])
        for k, want in (("xva", hiv), ("xvn", lov)):   # settled: at the DC level of that state
            v = _get(r, f"{k}{i}", "settled X", spec)
            if abs(v - want) > cv["settle_frac"] * vdd:
                raise CharError(f"{spec.name} {corner} {where}: X = {v:.3g} V, not settled to its "
                                f"DC level {want:.3g} V after {cv['phase_ns'] - cv['quiet_ns']} ns")
        d_ar[si][li] = _get(r, f"dar{i}", where, spec) * 1e9
        d_af[si][li] = _get(r, f"daf{i}", where, spec) * 1e9
        s_ar[si][li] = _get(r, f"sar{i}", where, spec) * 1e9
        s_af[si][li] = _get(r, f"saf{i}", where, spec) * 1e9
        wa, wf = (m["t2q"] - m["t1"]) * 1e-9, (m["tendq"] - m["t2"]) * 1e-9
        half_cv2 = 0.5 * m["load"] * 1e-12 * vdd ** 2
        e_ar[si][li] = (vdd * (-r[f"qar{i}"]) - vdd * la * wa - half_cv2) * 1e12
        e_af[si][li] = (vdd * (-r[f"qaf{i}"]) - vdd * ln * wf - half_cv2) * 1e12
        if [si, li] == list(cv["pin_cap_point"]):
            cap = {"rise": -r[f"car{i}"] / sw * 1e12, "fall": r[f"caf{i}"] / sw * 1e12}
    if not cap:
        raise BadInput(CHAR, f"[convert] pin_cap_point {cv['pin_cap_point']} is off the grid")
    # Liberty arcs by the edge of X
    cr, cf = (d_ar, d_af) if buf else (d_af, d_ar)
    tr, tf = (s_ar, s_af) if buf else (s_af, s_ar)
    er, ef = (e_ar, e_af) if buf else (e_af, e_ar)
    T = lambda v, k="delay": Table(k, slews, loads, _round(v))
    a, x = spec.info["input"], spec.info["output"]
    vgrp = f"{spec.name}_{a}"
    th = cfg["thresholds"]
    pin_a = {"name": a, "direction": "input", "capacitance": (cap["rise"] + cap["fall"]) / 2,
             "rise_capacitance": cap["rise"], "fall_capacitance": cap["fall"],
             "max_transition": slews[-1], "input_voltage": vgrp,
             "comments": [f"A swings 0 to {sw:g} V at this corner (cell.toml [swing]), not to VPWR "
                          f"{vdd:g} V: delays start at {th['input_threshold_pct']:g} % of {sw:g} V and "
                          f"the slew index is the {th['slew_lower_pct']:g}-{th['slew_upper_pct']:g} % "
                          f"time of that swing."]}
    pin_x = {"name": x, "direction": "output", "function": f"({a})" if buf else f"(!{a})",
             "comments": [f"DC levels with {a} at 0 / {sw:g} V: {x} = {xdc['low']:.4g} / {xdc['high']:.4g} V "
                          f"(output_voltage vol / voh)"] if buf else
                         [f"DC levels with {a} at 0 / {sw:g} V: {x} = {xdc['high']:.4g} / {xdc['low']:.4g} V"],
             "max_capacitance": loads[-1], "max_transition": max(max(map(max, tr)), max(map(max, tf))),
             "output_voltage": f"{spec.name}_{x}",
             "internal_power": [{"related_pin": a, "rise_power": T(er, "power_out"),
                                 "fall_power": T(ef, "power_out")}],
             "timing": [{"related_pin": a, "timing_type": "combinational",
                         "timing_sense": "positive_unate" if buf else "negative_unate",
                         "tables": {"cell_rise": T(cr), "cell_fall": T(cf),
                                    "rise_transition": T(tr), "fall_transition": T(tf)}}]}
    leakage = [(a, vdd * la * 1e9), (f"!{a}", vdd * ln * 1e9)]
    return {"name": spec.name, "area": spec.area, "leakage": leakage,
            "cell_leakage": sum(v for _, v in leakage) / len(leakage),
            "pins": [pin_a, pin_x],
            "input_voltage": {vgrp: {"vil": 0.0, "vih": sw, "vimin": 0.0, "vimax": vdd}},
            # measured DC output levels (a converter at its lowest swing may not reach the rail)
            "output_voltage": {f"{spec.name}_{x}": {"vol": round(xdc["low"], 4), "voh": round(xdc["high"], 4),
                                                    "vomin": 0.0, "vomax": vdd}}}


def _round(rows):
    return [[float(f"{v:.6g}") for v in row] for row in rows]


def seq_cell(spec: Spec, corner: str, cn: dict, cfg: dict, res: dict) -> dict:
    r = res["tables"]
    bs = [b for b in res["benches"] if b.spec is spec]
    slews, loads = _grid(cfg)
    vdd = cn["vdd"]
    ns, nl = len(slews), len(loads)
    mk = lambda: [[0.0] * nl for _ in range(ns)]
    cqr, cqf, sqr, sqf, eqr, eqf = mk(), mk(), mk(), mk(), mk(), mk()
    clkp_r, clkp_f = [0.0] * ns, [0.0] * ns
    caps = {}
    has_rb = "RESET_B" in spec.ports
    dcl, scl, ecl = mk(), mk(), mk()
    leakage = []
    for b in bs:
        i, m = b.i, b.meta
        if b.kind == "cq":
            si, li = m["si"], m["li"]
            where = f"clk->Q CLK slew {m['slew']} ns, load {m['load']} pF"
            if r[f"qend{i}"] > 0.1 * vdd:
                raise CharError(f"{spec.name} {corner} {where}: Q did not end low")
            cqr[si][li] = _get(r, f"cqr{i}", where, spec) * 1e9
            cqf[si][li] = _get(r, f"cqf{i}", where, spec) * 1e9
            W = m["windows"]["tr1"] - m["windows"]["tr0"]
            if max(cqr[si][li], cqf[si][li]) > W:
                raise CharError(f"{spec.name} {corner} {where}: clk->Q {max(cqr[si][li], cqf[si][li]):.4g} ns "
                                f"is over half a clock period ({W:g} ns): Q moved on a later edge (D too "
                                "late for its edge: cell.toml [char] cq_d_lead_ns)")
            sqr[si][li] = _get(r, f"sqr{i}", where, spec) * 1e9
            sqf[si][li] = _get(r, f"sqf{i}", where, spec) * 1e9
            half_cv2 = 0.5 * m["load"] * 1e-12 * vdd ** 2
            ecr, ecf = -vdd * r[f"ecr{i}"], -vdd * r[f"ecf{i}"]   # clock edges, Q unchanged
            # Q arc energy: the edge that moves Q less the same clock edge that does not
            eqr[si][li] = (-vdd * r[f"eqr{i}"] - ecr - half_cv2) * 1e12
            eqf[si][li] = (-vdd * r[f"eqf{i}"] - ecr - half_cv2) * 1e12
            if li == 0:
                clkp_r[si], clkp_f[si] = ecr * 1e12, ecf * 1e12
                if si == ns // 2:
                    caps["CLK"] = (-r[f"ccr{i}"] / vdd * 1e12, r[f"ccf{i}"] / vdd * 1e12)
                    vd = spec.swing.get(corner, vdd)
                    caps["D"] = (-r[f"cdr{i}"] / vd * 1e12, r[f"cdf{i}"] / vd * 1e12)
        elif b.kind == "clear":
            si, li = m["si"], m["li"]
            where = f"clear RESET_B slew {m['slew']} ns, load {m['load']} pF"
            if r[f"qend{i}"] > 0.1 * vdd:
                raise CharError(f"{spec.name} {corner} {where}: Q not low at the end")
            dcl[si][li] = _get(r, f"dcl{i}", where, spec) * 1e9
            scl[si][li] = _get(r, f"scl{i}", where, spec) * 1e9
            ecl[si][li] = (-vdd * r[f"ecl{i}"] - 0.5 * m["load"] * 1e-12 * vdd ** 2) * 1e12
        elif b.kind == "seqleak":
            for k, (when, a, z, q) in enumerate(m["states"]):
                qv = r[f"lq{i}_{k}"]
                if (qv > 0.5 * vdd) != bool(q):
                    raise CharError(f"{spec.name} {corner}: leakage state {when}: Q = {qv:.3g} V")
                leakage.append((when, -vdd * r[f"lk{i}_{k}"] * 1e9))
    # constraint tables
    sq = cfg["seq"]
    cs, ps = sq["con_clk_slews_ns"], sq["con_pin_slews_ns"]
    con = {}
    for b in bs:
        if b.kind == "con":
            m = b.meta
            con.setdefault((m["what"], m["edge"]), [[0.0] * len(ps) for _ in cs])[m["ci"]][m["pi"]] = \
                res["con"][b.i]
    C = lambda v: Table("constraint", cs, ps, _round(v))
    T = lambda v, k="delay": Table(k, slews, loads, _round(v))
    crit = (f"pass = Q settles to the captured value with clk->Q at most "
            f"{100 + sq['degrade_pct']:g} % of clk->Q with the constraint far from violated "
            f"(kit violation_delay_degrade_pct {sq['degrade_pct']:g}); bisection to "
            f"{sq['bisect_tol_ps']:g} ps; Q load {sq['con_load_pf']:g} pF")
    pins = []
    cap = lambda n: {"capacitance": sum(caps[n]) / 2, "rise_capacitance": caps[n][0],
                     "fall_capacitance": caps[n][1]}
    pins.append({"name": "CLK", "direction": "input", "clock": True, "max_transition": slews[-1],
                 **cap("CLK"),
                 "internal_power": [{"rise_power": Table("power_in", slews, None, [float(f"{v:.6g}") for v in clkp_r]),
                                     "fall_power": Table("power_in", slews, None, [float(f"{v:.6g}") for v in clkp_f])}]})
    pin_d = {"name": "D", "direction": "input", "max_transition": slews[-1], **cap("D"),
                 "comments": [f"setup/hold: {crit}"],
                 "timing": [{"related_pin": "CLK", "timing_type": "setup_rising",
                             "tables": {"rise_constraint": C(con[("setup", "rise")]),
                                        "fall_constraint": C(con[("setup", "fall")])}},
                            {"related_pin": "CLK", "timing_type": "hold_rising",
                             "tables": {"rise_constraint": C(con[("hold", "rise")]),
                                        "fall_constraint": C(con[("hold", "fall")])}}]}
    extra = {}
    if corner in spec.swing:             # a level-shifting synchroniser: D has a reduced swing
        sw = spec.swing[corner]
        pin_d["input_voltage"] = f"{spec.name}_D"
        pin_d["comments"].append(f"D swings 0 to {sw:g} V at this corner (cell.toml [swing]), not to "
                                 f"VPWR {vdd:g} V; its thresholds are percentages of {sw:g} V.")
        extra["input_voltage"] = {f"{spec.name}_D": {"vil": 0.0, "vih": sw, "vimin": 0.0, "vimax": vdd}}
    pins.append(pin_d)
    ff = libmodel.sequential(spec.stages, "RESET_B" if has_rb else None)
    q = {"name": "Q", "direction": "output", "function": ff[-1]["state"], "max_capacitance": loads[-1],
         "max_transition": max(max(map(max, sqr)), max(map(max, sqf))),
         "internal_power": [{"related_pin": "CLK", "rise_power": T(eqr, "power_out"),
                             "fall_power": T(eqf, "power_out")}],
         "timing": [{"related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
                     "tables": {"cell_rise": T(cqr), "cell_fall": T(cqf),
                                "rise_transition": T(sqr), "fall_transition": T(sqf)}}]}
    if spec.stages > 1:
        q["comments"] = [f"{spec.stages} stages: Q shows D captured {spec.stages - 1} CLK edges "
                         "earlier; clk->Q is from the edge that moves Q"]
    if has_rb:
        q["timing"].append({"related_pin": "RESET_B", "timing_type": "clear",
                            "timing_sense": "positive_unate",
                            "tables": {"cell_fall": T(dcl), "fall_transition": T(scl)}})
        q["internal_power"].append({"related_pin": "RESET_B", "fall_power": T(ecl, "power_out")})
        caps["RESET_B"] = _rb_cap(bs, r, vdd)
        pins.append({"name": "RESET_B", "direction": "input", "max_transition": slews[-1],
                     **cap("RESET_B"),
                     "comments": ["recovery: RESET_B released before CLK, pass as for setup (Q "
                                  "captures D = 1); removal: released after CLK, pass = Q stays below "
                                  f"{sq['removal_q_frac'] * 100:g} % of VPWR"],
                     "timing": [{"related_pin": "CLK", "timing_type": "recovery_rising",
                                 "tables": {"rise_constraint": C(con[("recovery", "rise")])}},
                                {"related_pin": "CLK", "timing_type": "removal_rising",
                                 "tables": {"rise_constraint": C(con[("removal", "rise")])}}]})
    pins.append(q)
    return {"name": spec.name, "area": spec.area, "leakage": leakage,
            "cell_leakage": sum(v for _, v in leakage) / max(1, len(leakage)), "ff": ff, "pins": pins,
            **extra}


def _rb_cap(bs, r, vdd):
    """RESET_B charge over its rise and fall in the clear bench at the middle slew, smallest
    load, per volt."""
    for b in bs:
        if b.kind == "clear" and b.meta["li"] == 0 and b.meta["si"] == b.meta["mid"]:
            return (-r[f"crr{b.i}"] / vdd * 1e12, r[f"crf{b.i}"] / vdd * 1e12)
    raise CharError("no clear bench for the RESET_B capacitance")


def library(spec: Spec, corner: str, cn: dict, cfg: dict, res: dict, digest: str) -> str:
    th = cfg["thresholds"]
    cell = seq_cell(spec, corner, cn, cfg, res) if spec.seq else comb_cell(spec, corner, cn, cfg, res)
    slews, loads = _grid(cfg)
    comments = [
        f"{spec.name} at {corner}: {cn['lib']} models, {cn['temp']:g} C, VPWR {cn['vdd']:g} V.",
        "Written by avlint/charlib.py (python3 -m avlint.charlib); do not edit.",
        f"Netlist: {'the kit SPICE netlist' if spec.kit else 'RC-extracted layout (Magic extresist)'} "
        f"{spec.netlist.name}; benches: benches/{TEMPLATES['seq' if spec.seq else 'converter'].name}, "
        "benches/char.toml.",
        f"avlint-inputs-sha256: {digest}",
        f"Tables: input slew {', '.join(f'{v:g}' for v in slews)} ns ({th['slew_lower_pct']:g}-"
        f"{th['slew_upper_pct']:g} %, driven as a linear ramp of slew / "
        f"{(th['slew_upper_pct'] - th['slew_lower_pct']) / 100:g}); output load "
        f"{', '.join(f'{v:g}' for v in loads)} pF.",
        f"Delays from {th['input_threshold_pct']:g} % of the input to {th['output_threshold_pct']:g} % "
        "of the output; internal energy per arc = energy from VPWR in the edge window less the "
        "leakage and less half C.VPWR^2 of the load (as the kit splits it).",
    ]
    if spec.kind == "converter":
        sw = spec.swing[corner]
        comments.append(f"Input {spec.info['input']} swings 0 to {sw:g} V (reduced swing, cell.toml "
                        f"[swing] {corner}); its thresholds are percentages of {sw:g} V.  Leakage "
                        f"'{spec.info['input']}' is with {spec.info['input']} at {sw:g} V.")
    lib = {"name": f"{spec.name}__{corner}", "comments": comments, "corner": corner,
           "temperature": cn["temp"], "vdd": cn["vdd"], "default_max_transition": slews[-1],
           "thresholds": {"input": th["input_threshold_pct"], "output": th["output_threshold_pct"],
                          "slew_lower": th["slew_lower_pct"], "slew_upper": th["slew_upper_pct"],
                          "slew_derate": th["slew_derate"]},
           "input_voltage": cell.pop("input_voltage", {}), "output_voltage": cell.pop("output_voltage", {}),
           "cells": [cell]}
    if not spec.kit:                 # footprint, dont_use, level shifter, ff stages
        import tomllib
        libmodel.apply(lib, libmodel.cell_model(spec.name, tomllib.loads(spec.toml_text), corner, cn["vdd"],
                                                where=spec.out_dir / "cell.toml"))
    return library_text(lib)


def rewrite(paths: list[Path], write: bool = True, ds: dict | None = None) -> dict[Path, str]:
    """--rewrite: give committed Liberty files today's tool model (avlint/libmodel.py) without
    simulating.  Each file is read back into the writer's data through readers.liberty
    (writer_data); unless the writer gives that data back byte for byte, the file is not
    the writer's form and is refused (CharError), so no table, comment or header line can
    change.  Then the model of docs/datasheet.toml and the cell's cell.toml replaces the one
    the file held, and the writer writes it: the tables and the avlint-inputs-sha256 line
    stay as they were.  Returns {path: "rewritten" | "current"} (write=False: only says)."""
    from .readers import liberty as libr
    ds = ds or libmodel.load()
    out = {}
    for path in paths:
        path = Path(path)
        text = path.read_text()
        data = libr.read_liberty(path).writer_data()
        if library_text(data) != text:
            raise CharError(f"{path}: the writer does not give this file back from its own data "
                            "(not written by avlint/charlib.py, or edited): not rewritten")
        cell = data["cells"][0]["name"]
        tpath = path.parent / "cell.toml"
        libmodel.apply(data, libmodel.cell_model(cell, read_toml(tpath), data["corner"], data["vdd"],
                                                 ds, tpath))
        new = library_text(data)
        if lib_hash(path) != HASH_RE.search(new[:4000]).group(1):
            raise CharError(f"{path}: the rewrite would change the input hash")
        out[path] = "current" if new == text else "rewritten"
        if write and new != text:
            write_atomic(path, new)
    return out


def write_atomic(path: Path, text: str):
    """Replace a Liberty file: refused (BadInput, the file left as it was) when the new text
    lost a cell, pin or table of the committed one (liberty_writer.replace_file)."""
    from .liberty_writer import replace_file
    replace_file(path, text)


# ---------------------------------------------------------------------------- driver

def all_cells(cells_dir: Path = CELLS) -> list[str]:
    return sorted(p.parent.name for p in Path(cells_dir).glob("*/cell.toml"))


def cpus() -> int:
    """CPUs this process may use (taskset / cgroup affinity), not the machine's count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def characterise(specs: list[Spec], corners: list[str], cfg: dict, cns: dict, jobs: int,
                 workdir: Path, tag: str, con_split: int = 1,
                 done=None, replay: bool | str = False) -> dict[tuple[str, str], str]:
    """Run every corner (in parallel) and return {(cell, corner): Liberty text}.  The
    constraint trials of a deck are split over con_split ngspice sessions (each bisects its
    share; the trials are independent instances).  Nothing is written here: done(texts), if
    given, is called with a deck's {(cell, corner): text} as soon as all its sessions end."""
    digests = {(s.name, c): inputs_hash(s, c) for s in specs for c in corners}

    groups = session_groups(specs, corners[0], cns[corners[0]], cfg)
    cons = [f"con{k}/{con_split}" for k in range(con_split)] if con_split > 1 else ["con"]
    tasks = [(c, g, part) for g in range(len(groups)) for c in corners
             for part in (cons + ["tables"] if any(s.seq for s in groups[g]) else ["tables"])]
    # the longest sessions first: constraint bisections of the largest decks
    size = {g: sum(len((seq_benches if s.seq else comb_benches)(s, corners[0], cns[corners[0]], cfg, 0))
                   for s in grp) for g, grp in enumerate(groups)}
    tasks.sort(key=lambda t: (not t[2].startswith("con"), -size[t[1]]))
    workers = max(1, min(jobs, len(tasks)))
    left = {g: sum(1 for t in tasks if t[1] == g) for g in range(len(groups))}

    def one(task):
        c, g, part = task
        return task, run_corner(groups[g], c, cns[c], cfg, workdir, f"{tag}{g}", part, replay)

    res, out, failed = {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(one, t): t for t in tasks}
        for fut in as_completed(futs):
            c, g, part = futs[fut]
            left[g] -= 1
            try:
                r = fut.result()[1]
            except CharError as e:
                # this deck fails; the others still run and are written
                failed.setdefault(g, f"{c} {part}: {e}")
                print(f"  {tag}{g} {c} {part}: FAILED: {e}", flush=True)
                continue
            d = res.setdefault((c, g), {"tables": {}, "con": {}, "benches": r["benches"]})
            d["tables"].update(r["tables"])
            refs = r["con"].pop("_refs", {})
            d["con"].update(r["con"])
            d["con"].setdefault("_refs", {}).update(refs)
            if left[g] == 0 and g not in failed:
                try:
                    texts = {(s.name, cc): library(s, cc, cns[cc], cfg, res[(cc, g)], digests[(s.name, cc)])
                             for s in groups[g] for cc in corners}
                except (CharError, KeyError, ValueError, TypeError, ZeroDivisionError) as e:
                    failed[g] = f"Liberty: {type(e).__name__}: {e}"
                    print(f"  {tag}{g}: FAILED building Liberty: {type(e).__name__}: {e}", flush=True)
                    continue
                out.update(texts)
                if done:
                    done(texts)
    if failed:
        raise CharError("; ".join(f"{', '.join(s.name for s in groups[g])}: {why}"
                                  for g, why in sorted(failed.items())))
    return out


def session_groups(specs: list[Spec], corner: str, cn: dict, cfg: dict) -> list[list[Spec]]:
    """Cells packed, in order, into decks of at most [spice] max_instances instances (a cell
    with more gets a deck of its own)."""
    cap = cfg["spice"]["max_instances"]
    groups, n = [], 0
    for s in specs:
        k = len((seq_benches if s.seq else comb_benches)(s, corner, cn, cfg, 0))
        if groups and n + k <= cap:
            groups[-1].append(s)
            n += k
        else:
            groups.append([s])
            n = k
    return groups


def compare_kit(path: Path, kit_lib: Path | None = None) -> list[str]:
    """Our table values against the kit's Liberty for the same cell, the kit's tables read at
    our index points by bilinear interpolation."""
    from .readers import liberty as libr
    ours = libr.read_liberty(path)
    name = ours.names[0]
    corner = name_corner = path.stem.split("__")[-1]
    kit_lib = kit_lib or (pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib")
    kit = libr.read_liberty(kit_lib)
    a, b = ours.cell(name), kit.cell(name)
    rows = [f"{name} at {name_corner}: ours ({path}) against the kit ({kit_lib.name})"]
    ta = {(x.related, x.pin, x.timing_type): x for x in a.arcs}
    for x in b.arcs:
        y = ta.get((x.related, x.pin, x.timing_type))
        if y is None:
            rows.append(f"  {x.related}->{x.pin} {x.timing_type}: not characterised by us")
            continue
        for edge in ("rise", "fall"):
            t_ours, t_kit = getattr(y, edge), getattr(x, edge)
            if t_ours is None or t_kit is None:
                continue
            pts = []
            for si, s in enumerate(t_ours.slew if t_ours.slew is not None else [None]):
                for li, l in enumerate(t_ours.load if t_ours.load is not None else [None]):
                    o = float(t_ours.values[si, li])
                    k = t_kit.at(s if s is not None else 0.0, l if l is not None else 0.0)
                    pts.append((s, l, o, k))
            rel = [(o - k) / k * 100 for s, l, o, k in pts if abs(k) > 1e-6]
            rows.append(f"  {x.related}->{x.pin} {x.timing_type} cell_{edge}: ours/kit "
                        f"mean {sum(rel) / len(rel):+.1f} %, range {min(rel):+.1f}..{max(rel):+.1f} %")
            for s, l, o, k in (pts[0], pts[len(pts) // 2], pts[-1]):
                rows.append(f"      slew {s} ns load {l} pF: ours {o:.4f} ns, kit {k:.4f} ns")
    # constraint tables are read through the raw text (the reader keeps delay tables only)
    rows += _compare_constraints(a, b)
    return rows


def _compare_constraints(a, b) -> list[str]:
    from liberty.parser import parse_liberty
    out = []

    def tables(c):
        lib = parse_liberty("library (x) {\n" + c.text + "\n}\n")
        res = {}
        for p in lib.get_groups("cell")[0].get_groups("pin"):
            for t in p.get_groups("timing"):
                tt = str(t["timing_type"]).strip('"')
                if tt.startswith(("setup", "hold", "recovery", "removal")):
                    for k in ("rise_constraint", "fall_constraint"):
                        for g in t.get_groups(k):
                            i1 = [float(v) for v in g.get_array("index_1").ravel()]
                            i2 = [float(v) for v in g.get_array("index_2").ravel()]
                            vals = g.get_array("values").tolist()
                            res[(str(p.args[0]).strip('"'), tt, k)] = (i1, i2, vals)
        return res

    ta, tb = tables(a), tables(b)
    for key in sorted(tb):
        if key not in ta:
            out.append(f"  {key[0]} {key[1]} {key[2]}: not characterised by us")
            continue
        i1, i2, vo = ta[key]
        k1, k2, vk = tb[key]
        pts = [(x, y, vo[r][c], interp2(k1, k2, vk, x, y)) for r, x in enumerate(i1) for c, y in enumerate(i2)]
        diff = [o - k for _, _, o, k in pts]
        out.append(f"  {key[0]} {key[1]} {key[2]}: ours-kit mean {sum(diff) / len(diff) * 1000:+.0f} ps, "
                   f"range {min(diff) * 1000:+.0f}..{max(diff) * 1000:+.0f} ps")
        for x, y, o, k in (pts[0], pts[len(pts) // 2], pts[-1]):
            out.append(f"      CLK slew {x} ns, pin slew {y} ns: ours {o:.4f} ns, kit {k:.4f} ns")
    return out


def rehash(specs: list[Spec], corners: list[str], paths: dict) -> int:
    """--rehash: move committed Liberty files from the first form of the input hash to
    today's, only where the first form proves the file was made from today's inputs."""
    stale = 0
    for s in specs:
        for c in corners:
            path = paths[(s.name, c)]
            stored = lib_hash(path) if path.exists() else None
            new = inputs_hash(s, c)
            if stored == new:
                print(f"  {path.name}: hash current", flush=True)
            elif stored is not None and stored == inputs_hash(s, c, digits=None):
                write_atomic(path, HASH_RE.sub(f"avlint-inputs-sha256: {new}", path.read_text(), count=1))
                print(f"  {path.name}: hash moved to the rounded form", flush=True)
            else:
                stale += 1
                print(f"  {path.name}: STALE (inputs changed since characterisation): left as it is",
                      flush=True)
    return 1 if stale else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m avlint.charlib", description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", help="cell names or 'all' (cells/*/cell.toml)")
    ap.add_argument("--corners", default=",".join(DEFAULT_CORNERS),
                    help="comma-separated corners of benches/corners.toml (default %(default)s)")
    ap.add_argument("--kit", nargs="+", metavar="KITCELL", help="characterise kit flops into build/charkit")
    ap.add_argument("--kind", nargs="+", choices=("converter",) + SEQ_KINDS,
                    help="with 'all': only cells of these kinds")
    ap.add_argument("--compare", action="store_true", help="with --kit: compare with the kit's Liberty")
    ap.add_argument("--jobs", type=int, default=cpus(), help="ngspice sessions run in parallel")
    ap.add_argument("--con-split", type=int, default=4,
                    help="ngspice sessions sharing one deck's constraint trials (default %(default)s)")
    ap.add_argument("--replay", action="store_true",
                    help="no simulation: rebuild the Liberty files from the session logs of the "
                         "last run with the same cells and options (build/charlib)")
    ap.add_argument("--reuse", action="store_true",
                    help="read back each session whose deck equals the last run's and whose log "
                         "is complete; simulate the others")
    ap.add_argument("--rehash", action="store_true",
                    help="no simulation: give each committed Liberty file the hash of today's "
                         "form where its stored hash is the first form's hash of today's inputs "
                         "(R/C values as written); a file whose inputs changed stays as it is "
                         "and the command fails")
    ap.add_argument("--rewrite", action="store_true",
                    help="no simulation: give each committed Liberty file (cells/<cell>/"
                         "<cell>__<corner>.lib) today's tool model from docs/datasheet.toml and "
                         "cell.toml (footprint, dont_use, level shifter, ff stages), every table "
                         "and the input hash untouched; a file the writer does not give back "
                         "from its own data is refused (exit 1)")
    ap.add_argument("--check", action="store_true",
                    help="with --rewrite: write nothing, exit 1 if a file is not current")
    ap.add_argument("--tag", default="",
                    help="session files are <workdir>/<tag><deck>_<corner>_<part>.spice/.log "
                         "(default lib, kit with --kit)")
    ap.add_argument("--cells-dir", type=Path, default=CELLS)
    ap.add_argument("--build-dir", type=Path, default=BUILD)
    ap.add_argument("--config", type=Path, default=CHAR)
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        corners = [c for c in a.corners.split(",") if c]
        cfg = load_config(a.config)
        cns = load_corners(corners)
        if a.rewrite:
            names = a.cells if a.cells and a.cells != ["all"] else all_cells(a.cells_dir)
            paths = [a.cells_dir / n / f"{n}__{c}.lib" for n in names for c in corners]
            missing = [p for p in paths if not p.exists()]
            if missing:
                raise BadInput(missing[0], "Liberty file not found (run make lib)")
            res = rewrite(paths, write=not a.check)
            for p, how in res.items():
                print(f"  {p}: {how if not a.check or how == 'current' else 'NOT CURRENT'}", flush=True)
            return 1 if a.check and any(h != "current" for h in res.values()) else 0
        if a.kit:
            specs = [kit_cell(n) for n in a.kit]
            workdir = KIT_OUT
        else:
            names = a.cells or ["all"]
            if names == ["all"]:
                names = all_cells(a.cells_dir)
                if a.kind:
                    names = [n for n in names
                             if read_toml(a.cells_dir / n / "cell.toml").get("cell", {}).get("kind") in a.kind]
            if not names:
                raise BadInput(a.cells_dir, "no cells/*/cell.toml")
            specs = [our_cell(n, corners, a.cells_dir, a.build_dir) for n in names]
            workdir = a.build_dir / "charlib"
        for s in specs:
            print(f"{s.name}: {s.kind}, {s.netlist}", flush=True)
        paths = {(s.name, c): s.lib_path(c) for s in specs for c in corners}
        if a.rehash:
            return rehash(specs, corners, paths)

        def write(texts):
            # a deck's cells fully simulated: write them (each file through a temporary
            # file and a rename), so a long run keeps what it finished
            for key, text in texts.items():
                write_atomic(paths[key], text)
                print(f"  wrote {paths[key]}", flush=True)

        characterise(specs, corners, cfg, cns, a.jobs, workdir, a.tag or ("kit" if a.kit else "lib"),
                     a.con_split, write,
                     "replay" if a.replay else "reuse" if a.reuse else False)
        if a.compare:
            for s in specs:
                if "tt_025C_1v80" in corners:
                    print("\n".join(compare_kit(s.lib_path("tt_025C_1v80"))))
    except BadInput as e:
        print(f"charlib: error: {e.path}: {e.what}", file=sys.stderr)
        return 2
    except CharError as e:
        print(f"charlib: characterisation failed: {e}", file=sys.stderr)
        return 1
    print(f"charlib: {len(specs)} cell(s) x {len(corners)} corner(s) in {time.time() - t0:.1f} s wall "
          f"(jobs {a.jobs})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
