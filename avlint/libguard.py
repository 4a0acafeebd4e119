"""What keeps a broken characterisation from replacing a committed Liberty file.

A run that went wrong (a bench that measured nothing, a cell or pin dropped on the way)
gives text the writer (avlint/liberty_writer.py) formats without complaint.  Before that
text replaces a file it is read back into an outline (cells, pins, tables and the numbers
each table holds) and compared with the file it would replace; refused (model.BadInput,
the file left as it was) when it lost a cell, a pin or a table, or a table holds no
values.  Then it is written through a temporary file and a rename.

    replace_file(path, text)          # liberty_writer.replace_file
"""
from __future__ import annotations

import re
from pathlib import Path

from .model import BadInput
from layout.geom import atomic_write

_OPEN = re.compile(r'^(\w+)\s*\(\s*"?([^",)]*)"?[^)]*\)\s*\{$')   # group ("name"[, ...]) {
_ATTR = re.compile(r'^(\w+)\s*:\s*"?([^";]*)"?\s*;$')               # attr : "value" ;
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TABLE_PARENTS = ("timing", "internal_power")   # groups whose sub-groups are tables


def _numbers(s: str) -> int:
    return len(_NUMBER.findall(s.split(")")[0]))


def outline(text: str) -> dict:
    """{cell: {pin: {(group, related_pin, timing_type, table): numbers in values()}}} of a
    Liberty text in the writer's form (one statement a line, whole-line comments, values()
    continued over lines with a backslash).  ValueError when its groups do not close."""
    cells: dict = {}
    stack: list[dict] = []
    cont = None              # the table whose values() goes on over the next lines
    in_comment = False
    for line in text.splitlines():
        s = line.strip()
        if in_comment or s.startswith("/*"):
            in_comment = not s.endswith("*/")
            continue
        if cont is not None:
            cont["n"] += _numbers(s)
            cont = None if ");" in s else cont
            continue
        m = _OPEN.match(s)
        if m:
            stack.append({"group": m[1], "name": m[2], "attrs": {}, "tables": {}, "n": 0})
            if m[1] == "cell":
                cells[m[2]] = {}
            elif m[1] == "pin" and len(stack) >= 2 and stack[-2]["group"] == "cell":
                cells[stack[-2]["name"]][m[2]] = {}
            continue
        if s == "}":
            if not stack:
                raise ValueError("a '}' closes no group")
            f = stack.pop()
            if f["group"] in TABLE_PARENTS and len(stack) >= 2 and stack[-1]["group"] == "pin":
                pin = cells[stack[-2]["name"]][stack[-1]["name"]]
                for t, n in f["tables"].items():
                    pin[(f["group"], f["attrs"].get("related_pin", ""), f["attrs"].get("timing_type", ""), t)] = n
            elif stack and stack[-1]["group"] in TABLE_PARENTS:
                stack[-1]["tables"][f["group"]] = f["n"]
            continue
        if s.startswith("values") and stack:
            body = s.split("(", 1)[1] if "(" in s else ""
            stack[-1]["n"] = _numbers(body)
            cont = None if ");" in s else stack[-1]
            continue
        m = _ATTR.match(s)
        if m and stack:
            stack[-1]["attrs"][m[1]] = m[2]
    if stack:
        raise ValueError(f"group {stack[-1]['group']} ({stack[-1]['name']}) not closed")
    return cells


def _name(key: tuple) -> str:
    return "/".join(filter(None, key))


def refusals(new: str, old: str | None) -> list[str]:
    """Why Liberty text `new` must not replace `old` (None: no file yet): no cell, a cell
    without pins, a table without values, or a cell, pin or table of `old` missing."""
    try:
        n = outline(new)
    except ValueError as e:
        return [f"the new text does not read back: {e}"]
    out = [] if n else ["no cell"]
    for cell, pins in sorted(n.items()):
        if not pins:
            out.append(f"cell {cell}: no pin")
        for pin, tables in sorted(pins.items()):
            out += [f"cell {cell} pin {pin}: table {_name(k)} has no values"
                    for k, cnt in sorted(tables.items()) if not cnt]
    try:
        o = outline(old) if old is not None else {}
    except ValueError:
        o = {}               # a committed file that does not read holds nothing to keep
    for cell, pins in sorted(o.items()):
        if cell not in n:
            out.append(f"lost cell {cell}")
            continue
        for pin, tables in sorted(pins.items()):
            if pin not in n[cell]:
                out.append(f"cell {cell}: lost pin {pin}")
                continue
            lost = sorted(k for k in tables if k not in n[cell][pin])
            if lost:
                out.append(f"cell {cell} pin {pin}: lost table(s) {', '.join(map(_name, lost))}")
    return out


def replace_file(path: Path, text: str) -> None:
    """Write `text` to the Liberty file `path` through a temporary file and a rename, when
    refusals() finds nothing against the file it replaces; else BadInput naming the file,
    which is left as it was."""
    path = Path(path)
    old = path.read_text() if path.is_file() else None
    problems = refusals(text, old)
    if problems:
        raise BadInput(path, "new Liberty refused, file left as it was: " + "; ".join(problems))
    atomic_write(path, text)
