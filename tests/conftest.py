"""Shared test helpers.

need_tool / need_module / need_kit skip a test where a tool or the kit is truly absent;
with CI=true in the environment they fail instead, so CI cannot pass by skipping.
"""
from __future__ import annotations

import importlib.util
import os
import shutil
import sys
from pathlib import Path

import pytest


def _absent(why: str):
    if os.environ.get("CI") == "true":
        pytest.fail(f"{why} (CI=true: a missing tool or kit is a failure)", pytrace=False)
    pytest.skip(why)


def need_tool(name: str) -> str:
    """Path of executable `name` on PATH; skip (fail under CI) if absent."""
    path = shutil.which(name)
    if not path:
        _absent(f"tool {name!r} not on PATH")
    return path


def need_module(name: str) -> None:
    """Skip (fail under CI) if Python module `name` (e.g. 'klayout.db') cannot be imported."""
    try:
        found = importlib.util.find_spec(name) is not None
    except ModuleNotFoundError:
        found = False
    if not found:
        _absent(f"Python module {name!r} not installed")


def need_kit() -> Path:
    """$PDK_ROOT/sky130A; skip (fail under CI) if it is absent."""
    from avlint.model import pdk_root
    root = pdk_root()
    if not root.is_dir():
        _absent(f"kit {root} absent (set PDK_ROOT)")
    return root


@pytest.fixture(scope="session")
def built_cells():
    """Every cell generated and written to build/<cell>/ (.mag, GDS) once per session, for
    the tests that read our layouts (a clean clone has no build/)."""
    need_kit()
    need_tool("magic")
    from avlint import flow
    for cell in flow.all_cells():
        if not (flow.BUILD / cell / f"{cell}.gds").exists():
            flow.build(cell)
    return flow.all_cells()


def case_module(filename: str):
    """A generator of committed cases under tests/cases/ (limits.py, pin_landing.py),
    imported by path once per session."""
    name = "avlint_case_" + Path(filename).stem
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, Path(__file__).parent / "cases" / filename)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return sys.modules[name]


# --- a scratch copy of the library, for runs that must not touch the real one -------------
REPO = Path(__file__).resolve().parent.parent
LIBRARY_PARTS = ("avlint.toml", "template", "cells", "docs", "benches", "block", "reports")


def scratch_library(dest: Path, cells: tuple[str, ...] = ()) -> Path:
    """A copy of this library's committed folders (LIBRARY_PARTS) at dest, plus the build
    folders of `cells` copied from build/ (each cell built first where it is not): a library
    of its own that `avlint --root dest` checks, so a test can damage it freely."""
    import subprocess
    files = subprocess.run(["git", "ls-files", "-z", "--", *LIBRARY_PARTS], cwd=REPO,
                           capture_output=True, text=True, check=True).stdout.split("\0")
    for f in filter(None, files):
        src = REPO / f
        if src.is_file():
            (dest / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / f)
    if cells:
        need_kit()
        need_tool("magic")
        from avlint import flow
        for c in cells:
            if not (flow.BUILD / c / f"{c}.gds").exists():
                flow.build(c)
            shutil.copytree(flow.BUILD / c, dest / "build" / c,
                            ignore=shutil.ignore_patterns("*.log", "bench"), dirs_exist_ok=True)
            if (flow.BUILD / c / "bench").is_dir():
                shutil.copytree(flow.BUILD / c / "bench", dest / "build" / c / "bench", dirs_exist_ok=True)
    return dest


def run_avlint(root: Path, *args, cwd: Path | None = None, timeout: int = 900):
    """`avlint --root root ARGS` in a subprocess started outside this repository (so nothing
    can fall back on it); returns the CompletedProcess (text output)."""
    import subprocess
    env = {**os.environ, "PYTHONPATH": str(REPO)}
    env.pop("AVLINT_ROOT", None)
    return subprocess.run([sys.executable, "-m", "avlint.cli", "--root", str(root), *map(str, args)],
                          cwd=str(cwd or root.parent), env=env, capture_output=True, text=True,
                          timeout=timeout)


def tree_digest(root: Path, parts=("cells", "template", "docs", "benches", "reports", "avlint.toml")) -> dict:
    """{relative path: sha256} of every file under `parts` of root: equal before and after a
    run proves the run wrote none of the committed files."""
    import hashlib
    out = {}
    for part in parts:
        p = Path(root) / part
        for f in ([p] if p.is_file() else sorted(p.rglob("*")) if p.is_dir() else []):
            if f.is_file():
                out[str(f.relative_to(root))] = hashlib.sha256(f.read_bytes()).hexdigest()
    return out
