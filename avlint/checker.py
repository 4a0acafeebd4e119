"""`avlint check`: the static checks of avlint/checks on our cells, damaged cases or kit cells.

    avlint check                         every cell folder under cells/
    avlint check avls_ss_1 tests/cases/kit-inv_1-nwell-edge
    avlint check --kit inv_1 dfxtp_1     kit cells, read where they lie under $PDK_ROOT
    avlint check --kit all --json build/kit.json
    avlint check --only grid,lef CELL

Prints one line per cell and its violations (`rule : message : value : where`), writes
build/<cell>/10_check.{txt,json} (see avlint/report.py for the schema).
Exit 0 clean, 1 any violation, 2 bad input (message names the file and what is wrong).

Bad input is found at two moments.  Before any check: a CELL|DIR that names no cell, a
case.toml that cannot be read, an own cell lacking a view file (readers/cell.py
view_faults): every such fault is printed, no check runs, no report is written and the
old reports of those cells (and the --json file) are removed, so none stands in for this
run.  During the checks: a view that its reader (or the tool that reads it downstream)
rejects becomes rule input.1 of the check that read it.  The --json file is written
whole or not at all (written to a temporary file, then renamed).
"""
from __future__ import annotations

import json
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


def cells_from(args) -> tuple[list, list[BadInput]]:
    """The cells the arguments name, and the faults met resolving them (one per argument
    that names no cell, one per view an own cell lacks)."""
    from .readers import cell as rc
    out, faults = [], []

    def add(fn, *a):
        try:
            out.append(fn(*a))
        except BadInput as e:
            faults.append(e)

    for a in args.cells:
        add(rc.resolve, a)
    if args.kit:
        try:
            names = rc.kit_names() if args.kit == ["all"] else args.kit
        except BadInput as e:
            faults.append(e)
            names = []
        for n in names:
            add(rc.kit_cell, n)
    if not args.cells and not args.kit:
        folders = sorted(p.name for p in CELLS.glob("*/") if p.is_dir()) if CELLS.is_dir() else []
        if not folders:
            faults.append(BadInput(CELLS, "no cell folders to check (give CELL|DIR or --kit)"))
        for n in folders:
            add(rc.own_cell, n)
    for c in out:
        faults += rc.view_faults(c)
    return out, faults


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
        notes = getattr(cell, "notes", None)
        if notes:      # what a tool said reading a view for this check, without a verdict
            res.notes += notes
            notes.clear()
        report.results.append(res)
    return report


def report_dir(out: Path, cell) -> Path:
    if cell.kind == "kit":
        return Path(out) / "kit" / cell.name
    if cell.kind == "case":
        return Path(out) / "cases" / cell.label
    return Path(out) / cell.name


def _error_lines(items) -> list[str]:
    """'avlint: error: FILE: FAULT' once per distinct (file, fault), in order."""
    seen, out = set(), []
    for where, what in items:
        line = f"avlint: error: {where}: {what}"
        if line not in seen:
            seen.add(line)
            out.append(line)
    return out


def _forget(path: Path) -> None:
    """Remove an old report this run will not replace."""
    try:
        Path(path).unlink()
    except FileNotFoundError:
        pass


def run(args) -> int:
    from layout.geom import atomic_write
    if args.json:
        _forget(args.json)
    template = load_template(args.template)
    mods = select(args.only)
    cells, faults = cells_from(args)
    if faults:
        for cell in cells:
            for f in ("10_check.txt", "10_check.json"):
                _forget(report_dir(args.out, cell) / f)
        for line in _error_lines((e.path, e.what) for e in faults):
            print(line, file=sys.stderr)
        print(f"bad input: {len(faults)} fault(s) before any check; nothing checked", file=sys.stderr)
        return 2
    from .readers.cell import read_downstream
    read_downstream(cells)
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
        atomic_write(Path(args.json), json.dumps(rep.aggregate(reports, str(args.template)), indent=1) + "\n")
    t = rep.totals(reports)
    print(f"{t['cells']} cells, {t['failed']} failed, {t['violations']} violations"
          + (f", {t['bad_input']} with bad input" if t["bad_input"] else ""))
    for line in _error_lines((v.where, v.value) for r in reports for x in r.results
                             for v in x.violations if v.rule == rep.INPUT_RULE):
        print(line, file=sys.stderr)
    if t["bad_input"]:
        return 2
    return 1 if t["failed"] else 0
