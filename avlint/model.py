"""Core data of avlint: violations, reports, the template and cell names.

Run `python -m doctest avlint/model.py` for the name-parser examples.
"""
from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field, asdict
from pathlib import Path


class BadInput(Exception):
    """A missing or malformed input file.  The message names the file and what is wrong;
    the CLI turns it into exit code 2."""

    def __init__(self, path, what: str):
        self.path = str(path)
        self.what = what
        super().__init__(f"{path}: {what}")


@dataclass(frozen=True)
class Violation:
    rule: str       # rule id, e.g. "grid.1"
    message: str    # the rule in words, e.g. "vertex off the 0.005 um grid"
    value: str      # the measured value, e.g. "(1.2325, 0.34)"
    where: str = "" # location: coordinates in um, a layer, a pin or an arc

    def line(self) -> str:
        s = f"{self.rule} : {self.message} : {self.value}"
        return s + (f" : {self.where}" if self.where else "")


@dataclass
class CheckResult:
    check: str                       # module name, e.g. "grid"
    violations: list[Violation] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.violations


@dataclass
class Report:
    cell: str
    results: list[CheckResult] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.results)

    def to_dict(self) -> dict:
        return {
            "cell": self.cell,
            "ok": self.ok,
            "checks": [
                {"check": r.check, "ok": r.ok, "notes": r.notes,
                 "violations": [asdict(v) for v in r.violations]}
                for r in self.results
            ],
        }


def read_toml(path: Path, what: str = "file") -> dict:
    """A TOML file of the project (template, benches, cell.toml); BadInput naming the file
    when it is missing or malformed."""
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise BadInput(path, f"{what} not found")
    except tomllib.TOMLDecodeError as e:
        raise BadInput(path, f"malformed TOML: {e}")


def load_template(path: Path | None = None) -> dict:
    from . import TEMPLATE
    return read_toml(Path(path or TEMPLATE), "template file")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A"


def kit_dir() -> Path:
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd"


_NAME = re.compile(r"^(?P<base>[a-z0-9_]+?)_(?P<drive>\d+)(?:__(?P<corner>[a-z]{2}_n?\d+C_\dv\d\d))?$")


def parse_name(name: str) -> dict:
    """Split a cell or view name into base, drive and corner.

    >>> parse_name("avls_ss_4")
    {'base': 'avls_ss', 'drive': 4, 'corner': None}
    >>> parse_name("avsync2rn_1__ss_100C_1v60")
    {'base': 'avsync2rn', 'drive': 1, 'corner': 'ss_100C_1v60'}
    """
    m = _NAME.match(name)
    if not m:
        raise ValueError(f"cell name {name!r} is not <base>_<drive>[__<corner>]")
    return {"base": m["base"], "drive": int(m["drive"]), "corner": m["corner"]}
