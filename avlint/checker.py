"""`avlint check`: the static checks of avlint/checks on our cells, damaged cases or kit cells.

    avlint check                         every cell folder under cells/
    avlint check avls_ss_1 tests/cases/kit-inv_1-nwell-edge
    avlint check --kit inv_1 dfxtp_1     kit cells, read where they lie under $PDK_ROOT
    avlint check --kit all --json build/kit.json
    avlint check --only grid,lef CELL

Prints one line per cell and its violations (`rule : message : value : where`), writes
build/<cell>/10_check.{txt,json} (see avlint/report.py for the schema).
Exit 0 clean, 1 any violation, 2 bad input (message names the file and what is wrong).
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import BUILD, CELLS, TEMPLATE
from . import checks as checkmod
from . import report as rep
from .model import BadInput, CheckResult, Report, Violation, load_template


def add_arguments(p, name):
    p.add_argument("cells", nargs="*", metavar="CELL|DIR",
                   help="cell name under cells/, a cell folder, or a damaged case folder")
    p.add_argument("--kit", nargs="+", metavar="CELL",
                   help="kit sky130_fd_sc_hd cells (short names like inv_1) or 'all'")
    p.add_argument("--json", metavar="FILE", help="write the aggregate JSON report")
    p.add_argument("--only", metavar="CHECKS", help=f"comma list of {','.join(checkmod.NAMES)}")
    p.add_argument("--out", metavar="DIR", default=str(BUILD), help="per-cell report folder (build/)")
    p.add_argument("--template", metavar="FILE", default=str(TEMPLATE))
    p.add_argument("-q", "--quiet", action="store_true", help="one line per cell")


def select(only: str | None):
    mods = checkmod.modules()
    if not only:
        return mods
    want = [w.strip() for w in only.split(",") if w.strip()]
    unknown = set(want) - set(checkmod.NAMES)
    if unknown:
        raise BadInput("--only", f"unknown check(s) {', '.join(sorted(unknown))}")
    return [m for m in mods if m.__name__.rsplit(".", 1)[1] in want]


def cells_from(args):
    from .readers import cell as rc
    out = [rc.resolve(a) for a in args.cells]
    if args.kit:
        names = rc.kit_names() if args.kit == ["all"] else args.kit
        out += [rc.kit_cell(n) for n in names]
    if not args.cells and not args.kit:
        folders = sorted(p.name for p in CELLS.glob("*/") if p.is_dir()) if CELLS.is_dir() else []
        if not folders:
            raise BadInput(CELLS, "no cell folders to check (give CELL|DIR or --kit)")
        out += [rc.own_cell(n) for n in folders]
    return out


def check_cell(cell, template, mods) -> Report:
    report = Report(cell.label)
    for m in mods:
        name = m.__name__.rsplit(".", 1)[1]
        res = CheckResult(name)
        try:
            res.violations = list(m.check(cell, template))
        except checkmod.Skip as e:
            res.notes.append(f"not applicable: {e}")
        except BadInput as e:
            res.violations = [Violation(rep.INPUT_RULE, rep.INPUT_MESSAGE, e.what, e.path)]
        report.results.append(res)
    return report


def report_dir(out: Path, cell) -> Path:
    if cell.kind == "kit":
        return Path(out) / "kit" / cell.name
    if cell.kind == "case":
        return Path(out) / "cases" / cell.label
    return Path(out) / cell.name


def run(args) -> int:
    template = load_template(args.template)
    mods = select(args.only)
    cells = cells_from(args)
    reports = []
    for cell in cells:
        r = check_cell(cell, template, mods)
        reports.append(r)
        rep.write_cell(r, report_dir(args.out, cell))
        n = sum(len(x.violations) for x in r.results)
        print(f"{'PASS' if r.ok else 'FAIL'} {r.cell}" + ("" if r.ok else f" ({n} violations)"))
        if not args.quiet:
            for x in r.results:
                for v in x.violations:
                    print(f"  {v.line()}")
    if args.json:
        rep.write_json(args.json, reports, str(args.template))
    t = rep.totals(reports)
    print(f"{t['cells']} cells, {t['failed']} failed, {t['violations']} violations"
          + (f", {t['bad_input']} with bad input" if t["bad_input"] else ""))
    for r in reports:
        for x in r.results:
            for v in x.violations:
                if v.rule == rep.INPUT_RULE:
                    print(f"avlint: error: {v.where}: {v.value}", file=sys.stderr)
    if t["bad_input"]:
        return 2
    return 1 if t["failed"] else 0
