"""Driver of ngspice in batch.

One process per corner loads the models once and runs every bench of that corner:
the benches are independent sub-circuits of one deck, each with its own supply
source, simulated by one transient.  Results come back through `meas` lines.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from ..model import pdk_root, BadInput, read_toml
from .magic import ToolError

SETTINGS: Path | None = None   # benches/ngspice.toml of the library (None: under avlint.ROOT)

_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
_FAIL = re.compile(r"^(\w+)\s*=\s*failed|meas\w*\s+(\w+).*failed", re.M | re.I)


def models() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def settings() -> dict:
    """benches/ngspice.toml: what every ngspice run of ours is told in its .spiceinit."""
    from .. import ROOT
    path = SETTINGS or ROOT / "benches" / "ngspice.toml"
    cfg = read_toml(path)
    n = cfg.get("num_threads")
    if not isinstance(n, int) or isinstance(n, bool) or n < 1:
        raise BadInput(path, f"num_threads must be a positive integer, is {n!r}")
    return cfg


def spiceinit(workdir: Path) -> Path:
    """Write <workdir>/.spiceinit: the kit's combined spinit plus `set num_threads=N` from
    benches/ngspice.toml.  Every ngspice run (batch, pipe mode, libngspice) starts in a
    folder prepared here, so no run takes ngspice's default OpenMP threads.  Also sets
    OMP_NUM_THREADS for this process and its children (libngspice reads the environment)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    n = settings()["num_threads"]
    init = pdk_root() / "libs.tech" / "combined" / "spinit"
    text = init.read_text() if init.exists() else ""
    path = workdir / ".spiceinit"
    path.write_text(text.rstrip("\n") + f"\nset num_threads={n}\n")
    os.environ["OMP_NUM_THREADS"] = str(n)
    return path


def kit_subckt(name: str) -> str:
    """The kit's SPICE netlist of one hd cell, read where it lies."""
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = path.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BadInput(path, f"no .subckt {name}")
    return m.group(0) + "\n"


def run(deck: str, workdir: Path, name: str) -> dict[str, float]:
    """Run a deck; return every `meas` result (name -> value; failed measures absent)."""
    if not shutil.which("ngspice"):
        raise ToolError("ngspice not found on PATH")
    workdir = Path(workdir)
    spiceinit(workdir)
    sp = workdir / f"{name}.spice"
    sp.write_text(deck)
    p = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    if p.returncode != 0 and "meas" not in log:
        raise ToolError(f"ngspice failed on {sp}: {log[-1000:]}")
    # a failed `meas` prints an Error line too: that is a result (absent), not a fault
    err = [l for l in log.splitlines()
           if re.search(r"error|could not find|unknown subckt", l, re.I) and "measure" not in l.lower()]
    if err:
        raise ToolError(f"ngspice errors in {sp}: {err[:5]}")
    return {k.lower(): float(v) for k, v in _MEAS.findall(log)}
