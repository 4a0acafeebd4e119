"""avlint: QA kit and add-on cells for SKY130 sky130_fd_sc_hd row-cell libraries.

avlint checks the library it is run in, never its own install folder.  The library's root
is, in order: `avlint --root DIR` (which calls set_root), $AVLINT_ROOT, or the nearest
folder at or above the current one holding an avlint.toml.  Its [library] table names the
template, the cell folders and the build folder, relative to the file:

    ROOT      the library's root folder (docs/, benches/, reports/ under it)
    TEMPLATE  the row template (template/sky130_hd.toml)
    CELLS     one folder per cell (cells/)
    BUILD     what every step writes (build/)

They are looked up when first read (`from avlint import CELLS` in a module imported after
the root is known), so the CLI names the root before it imports any step.
"""
from __future__ import annotations

import os
import tomllib
from pathlib import Path

__version__ = "0.1.0"

MARK = "avlint.toml"
_NAMES = ("ROOT", "TEMPLATE", "CELLS", "BUILD")
_DEFAULTS = {"template": "template/sky130_hd.toml", "cells": "cells", "build": "build"}
_chosen: Path | None = None


def find_root(start: Path | None = None) -> Path | None:
    """The nearest folder at or above `start` (default: the current folder) holding an
    avlint.toml, or None."""
    here = Path(start or Path.cwd()).resolve()
    for d in (here, *here.parents):
        if (d / MARK).is_file():
            return d
    return None


def _layout(root: Path) -> dict[str, Path]:
    from .model import BadInput
    mark = root / MARK
    if not mark.is_file():
        raise BadInput(mark, "no avlint.toml: not an avlint library root")
    try:
        with open(mark, "rb") as f:
            cfg = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise BadInput(mark, f"malformed TOML: {e}")
    lib = cfg.get("library", {})
    unknown = set(lib) - set(_DEFAULTS)
    if unknown:
        raise BadInput(mark, f"unknown [library] key(s) {', '.join(sorted(unknown))} "
                             f"(known: {', '.join(_DEFAULTS)})")
    paths = {k: root / str(lib.get(k, v)) for k, v in _DEFAULTS.items()}
    return {"ROOT": root, "TEMPLATE": paths["template"], "CELLS": paths["cells"],
            "BUILD": paths["build"]}


def set_root(root: str | Path | None) -> Path:
    """Fix the library root (None: $AVLINT_ROOT or the search from the current folder);
    BadInput when there is none.  Modules imported afterwards read the new paths."""
    from .model import BadInput
    global _chosen
    if root is None:
        env = os.environ.get("AVLINT_ROOT")
        found = Path(env).resolve() if env else find_root()
        if found is None:
            raise BadInput(Path.cwd(), f"no avlint library here: no {MARK} in this folder or "
                                       "any above it (run avlint in a library, or give --root DIR)")
        root = found
    root = Path(root).resolve()
    if not root.is_dir():
        raise BadInput(root, "--root is not a folder")
    values = _layout(root)
    _chosen = root
    globals().update(values)
    return root


def __getattr__(name: str):
    if name in _NAMES:
        set_root(_chosen)
        return globals()[name]
    raise AttributeError(f"module 'avlint' has no attribute {name!r}")
