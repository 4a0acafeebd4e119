"""avlint command line.

    avlint template --measure [--write]     measure the template from the kit
    avlint build CELL ...|all               generate layout, GDS (Magic, batch)
    avlint drc CELL ...|all                 Magic drc(full) + KLayout deck, taps and arrays
    avlint lvs CELL ...|all                 Magic extraction + netgen against the hand CDL
    avlint sim CELL ...|all                 post-extraction ngspice at tt and ss
    avlint lef CELL ...|all                 LEF written by Magic into cells/<cell>/
    avlint check [CELL|DIR ...] [--json FILE] [--kit CELL ...]
    avlint unmet [--write FILE] [--junit FILE] [--strict]   the list of aims not met, rows not built

Every subcommand takes the library from `avlint --root DIR SUBCOMMAND ...` or, without it,
from the nearest avlint.toml at or above the current folder (never from avlint's own
install folder).

Exit codes: 0 clean, 1 any violation or failed step, 2 bad input.
Each subcommand lives in its own module; this file only dispatches.
"""
from __future__ import annotations

import argparse
import importlib
import sys

import avlint
from .model import BadInput

# subcommand -> (module, help)
COMMANDS = {
    "template": ("avlint.template", "measure the row template from the kit's hd cells"),
    "build": ("avlint.flow", "generate cells: .mag and GDS under build/<cell>/"),
    "drc": ("avlint.flow", "Magic and KLayout DRC between taps and in abutment arrays"),
    "lvs": ("avlint.flow", "netgen LVS of the extracted layout against the hand CDL"),
    "sim": ("avlint.flow", "post-extraction conversion check at tt and ss"),
    "lef": ("avlint.flow", "write each cell's LEF with Magic into cells/<cell>/<cell>.lef"),
    "check": ("avlint.checker", "static checks of .mag/GDS, LEF, Verilog, Liberty"),
    "unmet": ("avlint.unmet", "every aim not met and mission row not built (docs/aims.toml)"),
}


def _root_arg(argv: list[str]) -> str | None:
    """--root DIR (or --root=DIR) before the subcommand, read before any step is imported
    (a subcommand's own options, e.g. `unmet --root`, are its own)."""
    for i, a in enumerate(argv):
        if a == "--root" and i + 1 < len(argv):
            return argv[i + 1]
        if a.startswith("--root="):
            return a.split("=", 1)[1]
        if not a.startswith("-"):
            break
    return None


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if not any(a in ("-h", "--help") for a in argv[:1]):
        try:
            avlint.set_root(_root_arg(argv))
        except BadInput as e:
            print(f"avlint: error: {e}", file=sys.stderr)
            return 2
    ap = argparse.ArgumentParser(prog="avlint", description=__doc__.split("\n")[0])
    ap.add_argument("--root", metavar="DIR",
                    help="the library to check (default: the nearest folder at or above this "
                         "one holding an avlint.toml)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, (mod, helptext) in COMMANDS.items():
        p = sub.add_parser(name, help=helptext)
        importlib.import_module(mod).add_arguments(p, name)
    args = ap.parse_args(argv)
    mod = importlib.import_module(COMMANDS[args.cmd][0])
    try:
        return int(mod.run(args) or 0)
    except BadInput as e:
        print(f"avlint: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
