"""Speed of the static checks: cells per second over kit cells, in this one process.

    python -m avlint.bench                 every kit hd cell (the `--kit all` workload)
    python -m avlint.bench inv_1 dfxtp_1   chosen kit cells
    python -m avlint.bench --only grid,pins

Reading the kit files is part of the figure (each is read once per run, as in `avlint
check`); no report files are written.  The line to compare is the last one:
    bench: N cells in T s: R cells/s
"""
from __future__ import annotations

import argparse
import time

from . import checks as checkmod
from .checker import check_cell, select
from .model import load_template


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avlint.bench", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="kit cells (default: all)")
    ap.add_argument("--only", help=f"comma list of {','.join(checkmod.NAMES)}")
    args = ap.parse_args(argv)
    from .readers import cell as rc
    t0 = time.perf_counter()
    template = load_template()
    mods = select(args.only)
    names = args.cells or rc.kit_names()
    per_check: dict[str, float] = {}
    failed = 0
    for n in names:
        c = rc.kit_cell(n)
        for m in mods:
            t = time.perf_counter()
            r = check_cell(c, template, [m])
            per_check[m.__name__] = per_check.get(m.__name__, 0.0) + time.perf_counter() - t
            failed += not r.ok
    dt = time.perf_counter() - t0
    for name, t in per_check.items():
        print(f"  {name.rsplit('.', 1)[1]:10s} {t:6.2f} s")
    print(f"bench: {len(names)} cells in {dt:.1f} s: {len(names) / dt:.1f} cells/s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
