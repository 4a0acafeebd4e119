"""Bad input to `avlint check` (issue 11): every bad view of a cell, and every missing one,
exits 2 with the file and the fault named on stderr's first line, and writes no committed
file.  Each row damages one view of avsync2_1 in a scratch copy of the library (never the
real tree), runs `avlint --root COPY check avsync2_1` in a subprocess and puts the view back.

    python3 -m pytest -q tests/test_14_bad_views.py

Expected lines and words come from the damage made here (the line broken, the top cell
written), never from avlint.  Cost: one copy per session, one run per row (about 3 s).
"""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import need_kit, need_module, need_tool, run_avlint, scratch_library, tree_digest

CELL = "avsync2_1"
CELLDIR = f"cells/{CELL}"
BUILD = f"build/{CELL}"
TT = f"{CELLDIR}/{CELL}__tt_025C_1v80.lib"


@pytest.fixture(scope="session")
def lib(tmp_path_factory):
    """The scratch library (committed folders + build/avsync2_1) and its digest."""
    need_kit()
    need_module("klayout.db")
    need_module("liberty")
    for tool in ("openroad", "yosys", "magic"):
        need_tool(tool)
    root = scratch_library(tmp_path_factory.mktemp("badviews"), cells=(CELL,)).resolve()
    return root, tree_digest(root)


def _line_of(lines: list[str], needle: str) -> int:
    """0-based index of the first line holding `needle`."""
    return next(i for i, l in enumerate(lines) if needle in l)


def _edit_line(text: str, needle: str, fn) -> tuple[str, int]:
    """text with fn applied to the first line holding needle; the 1-based line number."""
    lines = text.split("\n")
    i = _line_of(lines, needle)
    new = fn(lines[i])
    assert new != lines[i], f"damage of {needle!r} changed nothing"
    lines[i] = new
    return "\n".join(lines), i + 1


# --------------------------------------------------------------------------- the damages
# Each takes the view's original bytes and returns (damaged bytes, or None to delete the
# file; the words stderr's first line must hold besides the file's path).

def mag_empty(b):
    return b"", ["empty .mag file"]


def mag_truncated(b):
    lines = b.decode().split("\n")
    end = _line_of(lines, "<< end >>")
    assert end > 40
    return "\n".join(lines[:end // 2]).encode(), ["<< end >>", "truncated"]


def mag_garbage(b):
    lines = b.decode().split("\n")
    at = _line_of(lines, "rect ") + 1          # inside the first paint section
    lines.insert(at, "this is garbage")
    return "\n".join(lines).encode(), [f"line {at + 1}:", "'this is garbage'"]


def lef_semicolon(b):
    # a ';' that avlint's old reader and KLayout let pass and OpenROAD rejects (ODB-0292)
    text, n = _edit_line(b.decode(), "ANTENNAGATEAREA", lambda l: l.replace(" ;", ""))
    return text.encode(), [f"line {n}:", "ANTENNAGATEAREA", "no ';'"]


def lef_no_pin_end(b):
    text, _ = _edit_line(b.decode(), "END CLK", lambda l: "")
    start = _line_of(text.split("\n"), "PIN CLK") + 1
    return text.encode(), [f"PIN CLK (line {start}) has no END"]


def lef_no_macro_end(b):
    text, _ = _edit_line(b.decode(), f"END {CELL}", lambda l: "")
    return text.encode(), [f"MACRO {CELL}", f"END {CELL} expected"]


def lef_empty(b):
    return b"", ["empty LEF file"]


def lef_undefined_layer(b):
    # well-formed LEF on a layer the tech LEF lacks: OpenROAD's word (ODB-0176)
    text, _ = _edit_line(b.decode(), "LAYER met1 ;", lambda l: l.replace("met1", "met9"))
    return text.encode(), ["OpenROAD read_lef", "ODB-0176", "met9"]


def lib_syntax(b):
    # a missing ':' deep in the file: the line reported is the file's own
    text, n = _edit_line(b.decode(), 'related_bias_pin : "VPB"', lambda l: l.replace(" : ", " ", 1))
    assert n > 100
    return text.encode(), [f"line {n}:", "Liberty parse error"]


def lib_empty(b):
    return b"", ["empty Liberty file"]


def v_syntax(b):
    text, n = _edit_line(b.decode(), "begin s1 <= D;", lambda l: l.replace("D;", "D", 1))
    return text.encode(), ["Yosys read_verilog", f"line {n}:", "syntax error"]


def v_timing_check(b):
    # a statement Yosys's read_verilog never sees (avlint strips timing checks for it):
    # read_slang reads the file as written
    text, n = _edit_line(b.decode(), "$setuphold", lambda l: l.replace(");", ")", 1))
    return text.encode(), ["Yosys read_slang", f"line {n},", "expected ';'"]


def v_empty(b):
    return b"", ["empty Verilog file"]


def gds_other_top(b):
    import tempfile
    import klayout.db as db
    with tempfile.TemporaryDirectory() as tmp:
        src, dst = Path(tmp) / "in.gds", Path(tmp) / "out.gds"
        src.write_bytes(b)
        ly = db.Layout()
        ly.read(str(src))
        ly.cell(CELL).name = "other_top"
        ly.write(str(dst))
        return dst.read_bytes(), ["top cell other_top", f"not {CELL}"]


def gds_empty(b):
    return b"", ["empty GDS file"]


def missing(what):
    return lambda b: (None, [f"{what} view missing", "file not found"])


@dataclass
class Row:
    name: str
    rel: str           # the view damaged, relative to the library root
    fn: object


ROWS = [
    Row("mag-empty", f"{BUILD}/{CELL}.mag", mag_empty),
    Row("mag-truncated", f"{BUILD}/{CELL}.mag", mag_truncated),
    Row("mag-garbage-line", f"{BUILD}/{CELL}.mag", mag_garbage),
    Row("lef-missing-semicolon", f"{CELLDIR}/{CELL}.lef", lef_semicolon),
    Row("lef-missing-pin-end", f"{CELLDIR}/{CELL}.lef", lef_no_pin_end),
    Row("lef-missing-macro-end", f"{CELLDIR}/{CELL}.lef", lef_no_macro_end),
    Row("lef-empty", f"{CELLDIR}/{CELL}.lef", lef_empty),
    Row("lef-undefined-layer", f"{CELLDIR}/{CELL}.lef", lef_undefined_layer),
    Row("lib-syntax-error", TT, lib_syntax),
    Row("lib-empty", TT, lib_empty),
    Row("v-syntax-error", f"{CELLDIR}/{CELL}.v", v_syntax),
    Row("v-timing-check-error", f"{CELLDIR}/{CELL}.v", v_timing_check),
    Row("v-empty", f"{CELLDIR}/{CELL}.v", v_empty),
    Row("gds-other-top-cell", f"{BUILD}/{CELL}.gds", gds_other_top),
    Row("gds-empty", f"{BUILD}/{CELL}.gds", gds_empty),
    Row("missing-lef", f"{CELLDIR}/{CELL}.lef", missing("LEF")),
    Row("missing-verilog", f"{CELLDIR}/{CELL}.v", missing("Verilog")),
    Row("missing-liberty-tt", TT, missing("Liberty")),
    Row("missing-cdl", f"{CELLDIR}/{CELL}.cdl", missing("CDL")),
    Row("missing-gds", f"{BUILD}/{CELL}.gds", missing("GDS")),
    Row("missing-mag", f"{BUILD}/{CELL}.mag", missing(".mag")),
]


def _damage(root: Path, rel: str, new: bytes | None, before: dict) -> dict:
    """Write the damage; returns the digest the copy must have with it (the damage is the
    only change to a committed file)."""
    path = root / rel
    want = dict(before)
    if new is None:
        path.unlink()
        want.pop(rel, None)
    else:
        path.write_bytes(new)
        if rel in want:
            want[rel] = hashlib.sha256(new).hexdigest()
    return want


@pytest.mark.parametrize("row", ROWS, ids=lambda r: r.name)
def test_bad_view_exits_2_naming_file_and_fault(lib, row):
    root, before = lib
    path = root / row.rel
    orig = path.read_bytes()
    new, words = row.fn(orig)
    try:
        want = _damage(root, row.rel, new, before)
        r = run_avlint(root, "check", CELL)
        first = (r.stderr.splitlines() or [""])[0]
        assert r.returncode == 2, r.stdout + r.stderr
        assert first.startswith(f"avlint: error: {path}: "), r.stderr
        for w in words:
            assert w in first, (w, r.stderr)
        assert "Traceback" not in r.stderr
        assert tree_digest(root) == want        # no committed file written by the run
    finally:
        path.write_bytes(orig)
    assert tree_digest(root) == before


def test_unknown_cell_exits_2(lib):
    root, before = lib
    r = run_avlint(root, "check", "avnosuch_1")
    first = (r.stderr.splitlines() or [""])[0]
    assert r.returncode == 2, r.stdout + r.stderr
    assert first.startswith(f"avlint: error: {root / 'cells' / 'avnosuch_1'}: ") and "no cell 'avnosuch_1'" in first
    assert "Traceback" not in r.stderr
    assert tree_digest(root) == before


def test_bad_input_leaves_no_stale_nor_partial_json(lib):
    """--json FILE: a run stopped by bad input before any check removes the old FILE
    (none stands in for it); a run with bad input in a check writes it whole (parsed
    back, no temporary file left)."""
    root, before = lib
    out = root / "build" / "agg.json"
    out.write_text('{"stale": true}\n')
    cdl = root / CELLDIR / f"{CELL}.cdl"
    orig = cdl.read_bytes()
    cdl.unlink()
    try:
        r = run_avlint(root, "check", CELL, "--json", out)
        assert r.returncode == 2 and not out.exists(), r.stderr
    finally:
        cdl.write_bytes(orig)
    lef = root / CELLDIR / f"{CELL}.lef"
    orig = lef.read_bytes()
    try:
        lef.write_bytes(lef_semicolon(orig)[0])
        r = run_avlint(root, "check", CELL, "--json", out)
        assert r.returncode == 2, r.stderr
        agg = json.loads(out.read_text())
        assert agg["totals"]["bad_input"] == 1 and [c["cell"] for c in agg["cells"]] == [CELL]
        assert not [p.name for p in out.parent.glob(".agg.json*")]
    finally:
        lef.write_bytes(orig)
    assert tree_digest(root) == before


def test_clean_copy_passes(lib):
    """The comparator can pass: the undamaged copy checks clean (exit 0), so the exits
    above come from the damage."""
    root, before = lib
    r = run_avlint(root, "check", CELL)
    assert r.returncode == 0, r.stdout + r.stderr
    assert tree_digest(root) == before


def test_one_tool_run_for_many_files_blames_the_right_file(lib, tmp_path):
    """readers/downstream.py reads the files of many cells in one OpenROAD and one Yosys
    process: a bad file is blamed alone, the files after it are still read and judged."""
    from avlint.model import BadInput
    from avlint.readers import downstream
    from avlint.readers.cell import techlef
    root, _ = lib
    names = ["avsync2_1", "avsync2_2", "avls_ss_1"]
    lefs, vs = [], []
    for n in names:
        for ext, bucket in (("lef", lefs), ("v", vs)):
            f = tmp_path / f"{n}.{ext}"
            f.write_bytes((root / "cells" / n / f"{n}.{ext}").read_bytes())
            bucket.append(f)
    lefs[1].write_bytes(lef_undefined_layer(lefs[1].read_bytes())[0])     # the middle ones
    vs[1].write_bytes(v_timing_check(vs[1].read_bytes())[0])
    downstream.prefetch(lefs=lefs, verilogs=vs, tech=techlef())
    for k in (0, 2):
        assert downstream.check_lef(lefs[k], techlef()) == []
        downstream.check_verilog(vs[k])
    with pytest.raises(BadInput) as e:
        downstream.check_lef(lefs[1], techlef())
    assert e.value.path == str(lefs[1]) and "ODB-0176" in e.value.what
    with pytest.raises(BadInput) as e:
        downstream.check_verilog(vs[1])
    assert e.value.path == str(vs[1]) and "read_slang" in e.value.what
