"""Bad input never passes and never destroys a view (issue 11, items 1 and 2).

Each row damages a scratch copy of the library (conftest.scratch_library: the committed
folders plus build/avsync2_1), runs `avlint --root COPY STEP CELL` in a subprocess, and
expects exit 2 with the file and the fault in stderr, every committed file of the copy
untouched (tree_digest) and the step's old record (build/<cell>/<N>_<step>.json) gone.
The good copy is built once per session, every step run on it once, so each step has an
old record a failed run must remove.  Then the drivers' own reading of each tool's log
(Magic, netgen, KLayout) on inputs that pass the checks before the run, and the Liberty
writer's refusal.
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from conftest import need_kit, need_module, need_tool, run_avlint, scratch_library, tree_digest

CELL = "avsync2_1"
RECORD = {"build": "1_build.json", "drc": "2_drc.json", "lvs": "3_lvs.json", "lef": "5_lef.json"}


@pytest.fixture(scope="session")
def pristine(tmp_path_factory):
    """The good scratch library, each step run on it once (exit 0, committed files as
    they were: a good LEF is written back unchanged)."""
    need_kit()
    for tool in ("magic", "netgen", "klayout"):
        need_tool(tool)
    need_module("klayout.db")
    lib = scratch_library(tmp_path_factory.mktemp("bad_runs") / "lib", cells=(CELL,))
    before = tree_digest(lib)
    for step in ("lvs", "lef", "drc"):
        p = run_avlint(lib, step, CELL)
        assert p.returncode == 0, (step, p.stdout, p.stderr)
        assert (lib / "build" / CELL / RECORD[step]).is_file()
    assert tree_digest(lib) == before
    return lib


@pytest.fixture
def lib(pristine, tmp_path):
    """A copy of the good library for one test to damage."""
    return Path(shutil.copytree(pristine, tmp_path / "lib", symlinks=True))


def build(lib: Path) -> Path:
    return lib / "build" / CELL


def bad_run(lib: Path, step: str, cell: str, file: Path, *faults: str) -> str:
    """Run `avlint STEP CELL` on the damaged copy: exit 2, stderr's first line names `file`
    and every one of `faults`, nothing committed changed, the step's record gone.
    Returns that line."""
    before = tree_digest(lib)
    p = run_avlint(lib, step, cell)
    line = (p.stderr.strip().splitlines() or [""])[0]
    print(f"\nROW | {step} {cell} | exit {p.returncode} | {line}")
    assert p.returncode == 2, p.stdout + p.stderr
    assert line.startswith(f"avlint: error: {file}: "), line
    for f in faults:
        assert f in line, (f, line)
    assert "Traceback" not in p.stderr
    assert tree_digest(lib) == before
    assert not (lib / "build" / cell / RECORD[step]).exists()
    return line


# ------------------------------------------------------------------ damaged layout (.mag)
def _empty(text: str) -> str:
    return ""


def _truncated(text: str) -> str:
    return text[:len(text) // 2]          # cut in the middle of a line, no `<< end >>`


def _garbage_line(text: str) -> str:
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("rect ")) + 1
    return "\n".join(lines[:k] + ["this is no mag statement 12 x"] + lines[k:]) + "\n"


def _missing_subcell(text: str) -> str:
    """A `use` of a cell no library holds: the .mag itself reads, Magic finds no cell."""
    use = ["use avnowhere_cell x1", "timestamp 0", "transform 1 0 0 0 1 0", "box 0 0 10 10"]
    lines = text.splitlines()
    k = lines.index("<< properties >>")
    return "\n".join(lines[:k] + use + lines[k:]) + "\n"


# damage -> (edit, words the message must hold: the fault as our check before the run or
# Magic's own log names it)
MAG_DAMAGE = {
    "empty": (_empty, ("empty",)),
    "truncated": (_truncated, ("truncated", "<< end >>")),
    "garbage-line": (_garbage_line, ("format error",)),
    "missing-subcell": (_missing_subcell, ("Magic", "avnowhere_cell", "couldn't be read")),
}


@pytest.mark.parametrize("step", ["lvs", "drc", "lef"])
@pytest.mark.parametrize("damage", list(MAG_DAMAGE))
def test_damaged_mag(lib, damage, step):
    edit, words = MAG_DAMAGE[damage]
    mag = build(lib) / f"{CELL}.mag"
    mag.write_text(edit(mag.read_text()))
    bad_run(lib, step, CELL, mag, *words)


def test_mag_without_a_pin_label_is_refused_by_lef(lib):
    """Magic reads the layout whole but pin D has no label: the LEF it writes lost D, so
    it is refused and the committed LEF stays."""
    mag = build(lib) / f"{CELL}.mag"
    lines = mag.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("flabel ") and l.split()[-1] == "D")
    assert lines[k + 1].startswith("port ")
    mag.write_text("\n".join(lines[:k] + lines[k + 2:]) + "\n")
    lef = lib / "cells" / CELL / f"{CELL}.lef"
    old = lef.read_bytes()
    line = bad_run(lib, "lef", CELL, mag, "lost pin", " D ", str(lef))
    assert "PIN D" in old.decode() and lef.read_bytes() == old, line


# what Magic 8.3 wrote from an empty avsync2_1.mag (measured): no pin, SIZE 0.005, BLOCK
EMPTY_CELL_LEF = """VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO avsync2_1
  CLASS BLOCK ;
  FOREIGN avsync2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.005 BY 0.005 ;
END avsync2_1
END LIBRARY
"""


def _lef_edit(text: str, what: str) -> str:
    size = next(l for l in text.splitlines() if l.strip().startswith("SIZE"))
    if what == "no-size":
        return text.replace(size + "\n", "")
    if what == "size-off":
        w, h = float(size.split()[1]), float(size.split()[3])
        return text.replace(size, f"  SIZE {w + 0.46:.3f} BY {h:.3f} ;")
    if what == "class-block":
        return text.replace("CLASS CORE ;", "CLASS BLOCK ;")
    return EMPTY_CELL_LEF


@pytest.mark.parametrize("what,words", [("no-size", ("no SIZE",)), ("size-off", ("SIZE", "FIXED_BBOX")),
                                        ("class-block", ("CLASS BLOCK", "LEFclass is CORE", "changed from CORE")),
                                        ("empty-cell", ("lost pin", "SIZE 0.005", "CLASS BLOCK"))])
def test_lef_result_refusals(pristine, tmp_path, what, words):
    """The checks `avlint lef` runs on Magic's result before it may replace the committed
    LEF: each damaged result refused with its fault named, the good one accepted."""
    from avlint import lefwrite
    folder, mag = pristine / "cells" / CELL, build(pristine) / f"{CELL}.mag"
    good = (folder / f"{CELL}.lef").read_text()
    ok = tmp_path / "good.lef"
    ok.write_text(good)
    assert lefwrite.refusals(ok, CELL, mag, folder) == []
    bad = tmp_path / f"{what}.lef"
    bad.write_text(_lef_edit(good, what))
    why = "; ".join(lefwrite.refusals(bad, CELL, mag, folder))
    print(f"\nREFUSED {what}: {why}")
    for w in words:
        assert w in why, (w, why)


# ------------------------------------------------------------------ CDL
def test_cdl_missing(lib):
    cdl = lib / "cells" / CELL / f"{CELL}.cdl"
    cdl.unlink()
    bad_run(lib, "lvs", CELL, cdl, "not found")


def test_cdl_empty(lib):
    cdl = lib / "cells" / CELL / f"{CELL}.cdl"
    cdl.write_text("")
    bad_run(lib, "lvs", CELL, cdl, "empty")


def test_failed_lvs_replaces_the_old_match_record(lib):
    """A real mismatch (one transistor's W doubled in the CDL: netgen's tolerance is 1 %)
    is exit 1, and 3_lvs.json says so: the old record saying "match" is gone."""
    rec = build(lib) / RECORD["lvs"]
    assert json.loads(rec.read_text())["match"] is True
    cdl = lib / "cells" / CELL / f"{CELL}.cdl"
    text = cdl.read_text()
    dev = next(l for l in text.splitlines() if l.startswith("X") and "nfet" in l and " w=0.42 " in l)
    cdl.write_text(text.replace(dev, dev.replace(" w=0.42 ", " w=0.84 "), 1))
    before = tree_digest(lib)
    p = run_avlint(lib, "lvs", CELL)
    print(f"\nROW | lvs {CELL} (W changed) | exit {p.returncode} | {p.stdout.strip().splitlines()[0]}")
    assert p.returncode == 1, p.stdout + p.stderr
    assert tree_digest(lib) == before
    r = json.loads(rec.read_text())
    assert r["match"] is False and any("propert" in x for x in r["problems"]), r


# ------------------------------------------------------------------ unknown cell
@pytest.mark.parametrize("step", ["build", "drc", "lvs", "lef"])
def test_unknown_cell(lib, step):
    bad_run(lib, step, "avnosuch_1", lib / "cells" / "avnosuch_1" / "gen.py", "unknown cell", "avnosuch_1")
    assert not (lib / "build" / "avnosuch_1").exists()


# ------------------------------------------------------------------ GDS
def test_gds_empty(lib):
    gds = build(lib) / f"{CELL}.gds"
    gds.write_bytes(b"")
    bad_run(lib, "drc", CELL, gds, "empty")


def test_gds_with_another_top_cell(lib):
    import klayout.db as db
    gds = build(lib) / f"{CELL}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    ly.rename_cell(ly.cell(CELL).cell_index(), "someone_else")
    ly.write(str(gds))
    bad_run(lib, "drc", CELL, gds, "top cell", "someone_else", CELL)


# ------------------------------------------------------------------ each tool's own word
def test_magic_log_format_error_is_bad_input(tmp_path):
    """Past the checks before the run, Magic's log is the final word: an empty .mag loaded
    straight through run_tcl gives "format error"; a cell with no .mag "couldn't be read"."""
    need_kit()
    need_tool("magic")
    from avlint.model import BadInput
    from avlint.tools import magic
    (tmp_path / "x.mag").write_text("")
    with pytest.raises(BadInput) as e:
        magic.run_tcl(tmp_path, "t", "drc off\nload x\nselect top cell\nextract all\n")
    assert e.value.path == str(tmp_path / "x.mag") and "format error" in e.value.what
    with pytest.raises(BadInput) as e:
        magic.run_tcl(tmp_path, "t", "drc off\nload nothere\nselect top cell\nextract all\n")
    assert e.value.path == str(tmp_path / "nothere.mag") and "couldn't be read" in e.value.what


def test_magic_gds_read_error_names_the_gds(tmp_path):
    need_kit()
    need_tool("magic")
    from avlint.model import BadInput
    from avlint.tools import magic
    bad = tmp_path / "bad.gds"
    bad.write_text("not a GDS stream\n")
    (tmp_path / "top.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    with pytest.raises(BadInput) as e:
        magic.drc_full(tmp_path, "top", from_gds=[bad])
    assert e.value.path == str(bad) and "GDS read error" in e.value.what


def test_netgen_missing_cell_is_bad_input(pristine, tmp_path):
    """A CDL without the cell (renamed): netgen's "Cannot find cell" names the CDL."""
    need_tool("netgen")
    from avlint.model import BadInput
    from avlint.tools import netgen
    cdl = tmp_path / "renamed.cdl"
    cdl.write_text((pristine / "cells" / CELL / f"{CELL}.cdl").read_text().replace(CELL, "avother_1"))
    with pytest.raises(BadInput) as e:
        netgen.lvs(build(pristine) / f"{CELL}.lvs.spice", CELL, cdl, CELL, tmp_path / "lvs.rpt")
    assert e.value.path == str(cdl) and CELL in e.value.what and "netgen" in e.value.what


@pytest.mark.parametrize("damage", ["empty", "other-top"])
def test_klayout_deck_unreadable_input_is_bad_input(damage, tmp_path, monkeypatch):
    """The deck exits 0 on an input it cannot read: its ERROR line is the fault (the check
    before the run switched off to reach it)."""
    need_kit()
    need_tool("klayout")
    need_module("klayout.db")
    import klayout.db as db
    from avlint.model import BadInput
    from avlint.tools import klayout
    gds = tmp_path / "x.gds"
    if damage == "empty":
        gds.write_bytes(b"\0" * 64)
    else:
        ly = db.Layout()
        ly.dbu = 0.001
        ly.create_cell("someone_else").shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
        ly.write(str(gds))
    monkeypatch.setattr(klayout, "read_gds", lambda *a: None)
    with pytest.raises(BadInput) as e:
        klayout.drc(gds, CELL, tmp_path / "x.lyrdb")
    assert e.value.path == str(gds) and "KLayout" in e.value.what
    assert {"empty": "unknown format", "other-top": "not found"}[damage] in e.value.what


# ------------------------------------------------------------------ Liberty writer
@pytest.fixture
def committed_lib(tmp_path):
    need_module("liberty")
    from conftest import REPO
    src = REPO / "cells" / CELL / f"{CELL}__tt_025C_1v80.lib"
    dst = tmp_path / src.name
    shutil.copy2(src, dst)
    return dst


def _without(data: dict, what: str) -> dict:
    cell = data["cells"][0]
    if what == "pin":
        cell["pins"] = [p for p in cell["pins"] if p["name"] != "D"]
    elif what == "table":
        q = next(p for p in cell["pins"] if p["name"] == "Q")
        q["timing"][0]["tables"].pop("cell_rise")
    elif what == "cell":
        cell["name"] = "avother_1"
    elif what == "values":
        q = next(p for p in cell["pins"] if p["name"] == "Q")
        t = q["timing"][0]["tables"]["cell_rise"]
        t.index_1, t.index_2, t.values = [], [], []
    return data


@pytest.mark.parametrize("what,words", [("pin", ("lost pin D",)), ("table", ("lost table", "cell_rise")),
                                        ("cell", ("lost cell", CELL)), ("values", ("no values",))])
def test_liberty_writer_refuses_a_result_that_lost_something(committed_lib, what, words):
    from avlint.liberty_writer import library_text, replace_file
    from avlint.model import BadInput
    from avlint.readers import liberty as libr
    old = committed_lib.read_bytes()
    data = libr.read_liberty(committed_lib).writer_data()
    assert library_text(data).encode() == old          # the writer gives the file back
    new = library_text(_without(data, what))
    assert new.encode() != old
    with pytest.raises(BadInput) as e:
        replace_file(committed_lib, new)
    assert e.value.path == str(committed_lib)
    for w in words:
        assert w in e.value.what, e.value.what
    assert committed_lib.read_bytes() == old
    assert [f.name for f in committed_lib.parent.iterdir()] == [committed_lib.name]   # no temporary left


def test_liberty_writer_replaces_a_good_result(committed_lib, tmp_path):
    from avlint.liberty_writer import library_text, replace_file
    from avlint.readers import liberty as libr
    data = libr.read_liberty(committed_lib).writer_data()
    data["comments"] = list(data.get("comments", [])) + ["one more comment line"]
    new = library_text(data)
    replace_file(committed_lib, new)
    assert committed_lib.read_text() == new
    fresh = tmp_path / "new" / committed_lib.name       # no file yet: written
    fresh.parent.mkdir()
    replace_file(fresh, new)
    assert fresh.read_text() == new
