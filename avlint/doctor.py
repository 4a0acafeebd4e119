"""`make setup` check: every tool the project calls is there (docs/setup.toml: executables on
PATH, libngspice loadable), the kit is present, and OpenROAD-flow-scripts with its sky130hd
platform (the block, make pins) is at $FLOW_HOME.  What is missing and has a Debian package
is installed with apt-get (as root; otherwise the command to run is printed).

    python -m avlint.doctor [--no-install]   exit 0 when all is there, 1 naming what is missing,
                                            2 when docs/setup.toml is malformed
"""
from __future__ import annotations

import argparse
import ctypes
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .model import BadInput, read_toml

KINDS = ("exe", "lib")


def settings(path: Path | None = None) -> dict[str, dict]:
    """docs/setup.toml's [tool.*] tables, validated."""
    if path is None:
        from . import ROOT
        path = ROOT / "docs" / "setup.toml"
    tools = read_toml(path, "set-up file").get("tool")
    if not isinstance(tools, dict) or not tools:
        raise BadInput(path, "no [tool.<name>] table")
    for name, t in tools.items():
        if t.get("kind") not in KINDS:
            raise BadInput(path, f"[tool.{name}] kind must be one of {', '.join(KINDS)}, is {t.get('kind')!r}")
        if t["kind"] == "lib" and not t.get("names"):
            raise BadInput(path, f"[tool.{name}] a library needs names = [...]")
        if not t.get("needed_by"):
            raise BadInput(path, f"[tool.{name}] needed_by is missing (what calls it)")
    return tools


def _loadable(names: list[str]) -> str | None:
    for n in names:
        if n.startswith("/") and not os.path.exists(n):
            continue
        try:
            ctypes.CDLL(n)
            return n
        except OSError:
            continue
    return None


def find(name: str, t: dict, which=shutil.which) -> str | None:
    """Where tool `name` is, or None."""
    return which(name) if t["kind"] == "exe" else _loadable(t["names"])


def missing(tools: dict[str, dict], which=shutil.which) -> list[str]:
    return [n for n, t in tools.items() if find(n, t, which) is None]


def apt_packages(tools: dict[str, dict], names: list[str]) -> list[str]:
    """The Debian packages that give the missing tools `names` (each once, in order)."""
    return list(dict.fromkeys(tools[n]["debian"] for n in names if tools[n].get("debian")))


def install(pkgs: list[str]) -> bool:
    """apt-get install pkgs as root; False (with the command printed) when that cannot run."""
    cmd = ["apt-get", "install", "-y", "-q", "--no-install-recommends", *pkgs]
    if not shutil.which("apt-get") or os.geteuid() != 0:
        print(f"setup: run as root: apt-get update && {' '.join(cmd)}", file=sys.stderr)
        return False
    print(f"setup: apt-get install {' '.join(pkgs)}", flush=True)
    env = {**os.environ, "DEBIAN_FRONTEND": "noninteractive"}
    ok = subprocess.run(["apt-get", "update", "-q"], env=env).returncode == 0
    return ok and subprocess.run(cmd, env=env).returncode == 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avlint.doctor", description=__doc__.split("\n")[0])
    ap.add_argument("--no-install", action="store_true", help="only check; install nothing")
    a = ap.parse_args(argv)
    try:
        tools = settings()
    except BadInput as e:
        print(f"setup: error: {e}", file=sys.stderr)
        return 2
    gone = missing(tools)
    pkgs = apt_packages(tools, gone)
    if pkgs and not a.no_install and install(pkgs):
        gone = missing(tools)
    for n, t in tools.items():
        print(f"  {n:10s} {find(n, t) or 'MISSING'}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    kit = root.is_dir() and (root / "libs.ref" / "sky130_fd_sc_hd").is_dir()
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    orfs = (flow / "Makefile").is_file() and (flow / "platforms" / "sky130hd" / "config.mk").is_file()
    print(f"  {'kit':10s} {root if kit else 'MISSING: ' + str(root) + ' (set PDK_ROOT)'}")
    print(f"  {'ORFS':10s} {flow if orfs else 'MISSING: ' + str(flow) + ' (set FLOW_HOME)'}")
    if gone or not kit or not orfs:
        what = [f"{n} ({tools[n]['needed_by']})" for n in gone]
        what += [] if kit else [f"$PDK_ROOT/sky130A ({root})"]
        what += [] if orfs else [f"OpenROAD-flow-scripts at $FLOW_HOME ({flow})"]
        print(f"setup: missing: {'; '.join(what)}", file=sys.stderr)
        return 1
    print("setup: every tool, the sky130A kit and OpenROAD-flow-scripts found")
    return 0


if __name__ == "__main__":
    sys.exit(main())
