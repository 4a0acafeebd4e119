"""avlint checks the library it runs in, never its own install folder (issue 11, item 5).

avlint is pip-installed (not editable; --no-deps: the packages it imports come from the
interpreter's own site, as `make deps` installed them; pip's build step fetches only the
build backend pyproject.toml names, as `make deps` does) into a fresh venv, a copy of this
library is made in another folder with one damage of its own, and the installed `avlint`
run in that copy must check the copy: the damage is found there, its reports are written
there, and this repository's build/ is not touched.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO, need_kit, need_tool, run_avlint, scratch_library, tree_digest

CELL = "avls_ss_1"


def _copy_source(dest: Path) -> Path:
    files = subprocess.run(["git", "ls-files", "-z", "--", "avlint", "layout", "pyproject.toml"],
                           cwd=REPO, capture_output=True, text=True, check=True).stdout.split("\0")
    for f in filter(None, files):
        if (REPO / f).is_file():
            (dest / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(REPO / f, dest / f)
    return dest


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """A fresh venv with avlint pip-installed from a copy of this source; its bin folder."""
    base = tmp_path_factory.mktemp("venv")
    src = _copy_source(base / "src")
    venv = base / "v"
    subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", str(venv)], check=True)
    p = subprocess.run([str(venv / "bin" / "python"), "-m", "pip", "install", "-q",
                        "--no-deps", str(src)],
                       capture_output=True, text=True, cwd=base)
    assert p.returncode == 0, p.stdout + p.stderr
    return venv / "bin"


def _env():
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH", "AVLINT_ROOT")}
    return env


def test_installed_avlint_lives_in_the_venv(installed, tmp_path):
    p = subprocess.run([str(installed / "python"), "-c", "import avlint; print(avlint.__file__)"],
                       cwd=tmp_path, env=_env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    where = Path(p.stdout.strip()).resolve()
    assert installed.parent in where.parents and REPO not in where.parents


def test_installed_avlint_checks_the_copy_it_runs_in(installed, tmp_path):
    need_kit()
    need_tool("magic")
    lib = scratch_library(tmp_path / "elsewhere" / "mylib", cells=(CELL,))
    lef = lib / "cells" / CELL / f"{CELL}.lef"
    # the copy's own damage: its LEF one grid step taller than the row
    text = lef.read_text()
    assert "SIZE 1.840 BY 2.720 ;" in text or "SIZE" in text
    size = next(l for l in text.splitlines() if l.strip().startswith("SIZE"))
    w, h = float(size.split()[1]), float(size.split()[3])
    lef.write_text(text.replace(size, f"  SIZE {w:.3f} BY {h + 0.005:.3f} ;"))
    ours = REPO / "build" / CELL / "10_check.json"
    before = ours.stat().st_mtime_ns if ours.exists() else None
    work = lib / "cells" / CELL        # below the library root: found by its avlint.toml
    p = subprocess.run([str(installed / "avlint"), "check", CELL, "-q"], cwd=work, env=_env(),
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"FAIL {CELL}" in p.stdout
    rep = (lib / "build" / CELL / "10_check.txt").read_text()
    assert "lef." in rep and f"{h + 0.005:.3f}" in rep, rep
    assert (ours.stat().st_mtime_ns if ours.exists() else None) == before
    # the same library through --root from a folder outside it
    p = subprocess.run([str(installed / "avlint"), "--root", str(lib), "check", CELL, "-q"],
                       cwd=tmp_path, env=_env(), capture_output=True, text=True, timeout=600)
    assert p.returncode == 1 and f"FAIL {CELL}" in p.stdout


def test_outside_any_library_is_bad_input(installed, tmp_path):
    p = subprocess.run([str(installed / "avlint"), "check", CELL], cwd=tmp_path, env=_env(),
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert str(tmp_path) in p.stderr and "avlint.toml" in p.stderr
    assert not (tmp_path / "build").exists()


def test_root_that_is_no_library_is_bad_input(tmp_path):
    (tmp_path / "cells").mkdir()
    p = run_avlint(tmp_path, "check")
    assert p.returncode == 2
    assert str(tmp_path / "avlint.toml") in p.stderr and "not an avlint library" in p.stderr


def test_malformed_avlint_toml_is_bad_input(tmp_path):
    lib = scratch_library(tmp_path / "lib")
    (lib / "avlint.toml").write_text("[library]\ncells = \n")
    p = run_avlint(lib, "check")
    assert p.returncode == 2 and "avlint.toml" in p.stderr and "malformed TOML" in p.stderr
    (lib / "avlint.toml").write_text('[library]\ncell = "cells"\n')
    p = run_avlint(lib, "check")
    assert p.returncode == 2 and "unknown [library] key(s) cell" in p.stderr


def test_avlint_toml_names_the_folders(tmp_path):
    """The library's avlint.toml, not a fixed layout, says where the cells are."""
    lib = scratch_library(tmp_path / "lib", cells=(CELL,))
    shutil.move(lib / "cells", lib / "views")
    shutil.move(lib / "build", lib / "out")
    (lib / "avlint.toml").write_text('[library]\ncells = "views"\nbuild = "out"\n')
    before = tree_digest(lib, ("views",))
    p = run_avlint(lib, "check", CELL, "-q")
    assert p.returncode == 0, p.stdout + p.stderr
    assert (lib / "out" / CELL / "10_check.txt").is_file()
    assert tree_digest(lib, ("views",)) == before
