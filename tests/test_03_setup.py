"""Set-up hygiene (issue 11, item 6): `make setup` checks every tool the project calls,
the README's two set-up commands are what .ci/run runs, and .gitignore hides what a run
writes."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from avlint import doctor
from conftest import REPO, run_avlint, scratch_library

# tools called from Python: shutil.which("x"), or an argument list starting with "x" given to
# subprocess (run/Popen/check_output) or built as `cmd = ["x", ...`
_CALLS = re.compile(r'(?:shutil\.which\(|(?:run|Popen|check_output)\(\[|cmd = \[)"([a-z][a-z0-9_-]*)"')
NOT_TOOLS = {"apt-get"}   # doctor's own installer


def _called_tools() -> set[str]:
    return {m[1] for f in (REPO / "avlint").rglob("*.py")
            for m in _CALLS.finditer(f.read_text())} - NOT_TOOLS


def test_every_called_tool_is_checked_by_setup():
    tools = doctor.settings()
    called = _called_tools()
    assert {"magic", "netgen", "klayout", "iverilog", "vvp", "sta"} <= called   # the scan works
    assert called - set(tools) == set()
    assert {"libngspice", "openroad", "vvp"} <= set(tools)


def test_a_missing_tool_is_named_and_its_debian_package_given():
    tools = doctor.settings()
    gone = doctor.missing(tools, which=lambda n: None if n in ("vvp", "magic") else f"/bin/{n}")
    assert {"vvp", "magic"} <= set(gone)
    pkgs = doctor.apt_packages(tools, ["vvp", "iverilog", "magic"])
    assert pkgs == ["iverilog"]        # once, and nothing for a tool Debian cannot give


def test_malformed_setup_file_is_bad_input(tmp_path):
    lib = scratch_library(tmp_path / "lib")
    (lib / "docs" / "setup.toml").write_text('[tool.magic]\nkind = "program"\nneeded_by = "x"\n')
    import os
    p = subprocess.run([sys.executable, "-m", "avlint.doctor", "--no-install"], cwd=lib,
                       env={**os.environ, "PYTHONPATH": str(REPO)}, capture_output=True, text=True)
    assert p.returncode == 2
    assert "setup.toml" in p.stderr and "kind must be one of exe, lib, is 'program'" in p.stderr


def _readme_setup() -> list[str]:
    text = (REPO / "README.md").read_text()
    sec = text.split("## Set-up", 1)[1].split("\n## ", 1)[0]
    return [l.split("#")[0].strip() for l in sec.splitlines()
            if l.startswith("    ") and l.strip() and not l.strip().startswith("#")]


def test_readme_setup_commands_are_what_ci_runs():
    cmds = _readme_setup()
    assert len(cmds) == 2, cmds
    ci = [l.strip() for l in (REPO / ".ci" / "run").read_text().splitlines()
          if l.strip() and not l.strip().startswith("#")]
    first = next(i for i, l in enumerate(ci) if l == cmds[0])
    assert ci[first:first + 2] == cmds


@pytest.mark.parametrize("pattern", ["*.spef", "*.log", "*.def", "*.gds", "*.mag", "*.ext", "build/"])
def test_gitignore_hides_run_output(pattern):
    lines = (REPO / ".gitignore").read_text().split()
    assert pattern in lines


def test_nothing_ignored_is_committed():
    p = subprocess.run(["git", "ls-files", "-ci", "--exclude-standard"], cwd=REPO,
                       capture_output=True, text=True, check=True)
    assert p.stdout.strip() == ""
