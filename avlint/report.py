"""Reports of `avlint check`: one text and one JSON file per cell, and the aggregate JSON.

Per cell (build/<cell>/10_check.txt and .json; kit cells under build/kit/<cell>/, damaged
cases under build/cases/<case>/) the JSON is exactly model.Report.to_dict():

    {
      "cell": "sky130_fd_sc_hd__inv_1",     # the name reports use (case folder name for cases)
      "ok": true,                            # no violation in any check
      "checks": [                            # one entry per check module, in run order
        {"check": "grid",                    # module of avlint/checks
         "ok": true,
         "notes": ["..."],                   # e.g. why a check did not apply
         "violations": [
           {"rule": "grid.1",                # rule id, a key of the module's RULES
            "message": "vertex off the 0.005 um grid",
            "value": "(1.2325, 0.34)",       # what was measured
            "where": "layer 67/20"}          # location, layer, pin, arc or scene ("" if none)
         ]}
      ]
    }

A view that cannot be read becomes a violation of rule "input.1" in the check that needed
it (message "unreadable or missing input", value: what is wrong, where: the file); the
command then exits 2.

The aggregate (`--json FILE`) wraps the same dicts:

    {
      "schema": "avlint-check/1",
      "template": "template/sky130_hd.toml",
      "cells": [<per-cell dict>, ...],
      "totals": {"cells": 2, "failed": 1, "bad_input": 0, "violations": 3,
                 "by_rule": {"grid.1": 2, "lef.1": 1}}
    }
"""
from __future__ import annotations

import json
from collections import Counter
from pathlib import Path

from .model import Report

SCHEMA = "avlint-check/1"
INPUT_RULE = "input.1"
INPUT_MESSAGE = "unreadable or missing input"


def bad_input(report: Report) -> bool:
    return any(v.rule == INPUT_RULE for r in report.results for v in r.violations)


def text(report: Report) -> str:
    n = sum(len(r.violations) for r in report.results)
    lines = [f"avlint check {report.cell}: {'PASS' if report.ok else f'FAIL ({n} violations)'}"]
    for r in report.results:
        lines.append(f"[{r.check}] {'ok' if r.ok else f'{len(r.violations)} violations'}")
        lines += [f"  note: {x}" for x in r.notes]
        lines += [f"  {v.line()}" for v in r.violations]
    return "\n".join(lines) + "\n"


def write_cell(report: Report, folder: Path) -> None:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "10_check.txt").write_text(text(report))
    (folder / "10_check.json").write_text(json.dumps(report.to_dict(), indent=1) + "\n")


def totals(reports: list[Report]) -> dict:
    by = Counter(v.rule for rep in reports for r in rep.results for v in r.violations)
    return {"cells": len(reports), "failed": sum(not r.ok for r in reports),
            "bad_input": sum(bad_input(r) for r in reports),
            "violations": sum(by.values()), "by_rule": dict(sorted(by.items()))}


def aggregate(reports: list[Report], template: str) -> dict:
    return {"schema": SCHEMA, "template": template,
            "cells": [r.to_dict() for r in reports], "totals": totals(reports)}


def write_json(path: Path, reports: list[Report], template: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(aggregate(reports, template), indent=1) + "\n")
