"""Liberty: the committed cells/<cell>/<cell>__<corner>.lib files and the characteriser.

- every committed file reads in OpenSTA without a Warning or Error line, and OpenSTA times a
  path through the cell between kit buf_1 cells; a damaged copy (bad related_pin, bad
  timing_sense) must fail the same lint
- the header mirrors the kit's thresholds; the A pin states its reduced swing
- the header's input hash equals the hash of today's inputs (extracted netlist rebuilt from
  the generator in a temporary folder, bench template, char.toml, corner, cell.toml): stale
  Liberty is noticed without re-characterising; on copies in temporary folders, a third-digit
  change of an R, C or device size, one byte of the bench template, a number of char.toml
  or the corner changes the hash, and extraction noise below the third digit does not
- the rise/fall bound (liberty.3) of each family at its bound passes and just over fails,
  rise slower and fall slower
- the characteriser's interpolation, bisection and waveform helpers; bad input exits 2 naming
  the file, simulates nothing and writes nothing (bounded by count: no session, no file)
"""
from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from avlint import ROOT, CELLS, charlib
from avlint.liberty_writer import Table, library_text
from conftest import need_kit, need_tool

LIBS = sorted(CELLS.glob("*/*__*.lib"))
CORNERS = sorted({p.stem.split("__")[-1] for p in LIBS})


def _cell_of(p: Path) -> str:
    return p.stem.split("__")[0]


def test_committed_liberty_exists_for_each_characterised_cell():
    """Every cell with a cell.toml (converters, flops, synchronisers) has tt and ss
    Liberty (make lib)."""
    for t in CELLS.glob("*/cell.toml"):
        if not (t.parent / f"{t.parent.name}.cdl").exists():
            continue                 # not yet a finished cell
        for corner in charlib.DEFAULT_CORNERS:
            assert (t.parent / f"{t.parent.name}__{corner}.lib").exists(), (t.parent.name, corner)


# ---------------------------------------------------------------- static content

@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_parses_and_mirrors_kit_header(path):
    kit = need_kit()
    from avlint.readers import liberty as libr
    lf = libr.read_liberty(path)
    cell = lf.cell(_cell_of(path))
    assert cell.arcs, "no timing arcs"
    info = tomllib.loads((CELLS / _cell_of(path) / "cell.toml").read_text())["cell"]
    if info["kind"] != "converter":      # clocked: clock-to-Q, setup and hold at least
        types = {a.timing_type for a in cell.arcs}
        assert {"rising_edge", "setup_rising", "hold_rising"} <= types, types
    for a in cell.arcs:
        if not a.is_delay:
            continue
        # a clear arc (RESET_B -> Q) only falls; every other delay arc rises and falls
        need = (a.fall,) if a.timing_type == "clear" else (a.rise, a.fall)
        assert all(t is not None for t in need), (a.pin, a.related, a.timing_type)
        for t in (a.rise, a.fall):
            if t is None:
                continue
            assert t.values.shape == (len(t.slew), len(t.load))
            # a converter can switch before A reaches 50 % of its swing (negative delay at slow
            # slews), but never before A starts to move: delay > -(ramp / 2) = -slew / 1.2
            for k, slew in enumerate(t.slew):
                assert (t.values[k] > -slew / 1.2).all(), (a.pin, slew, t.values[k])
    kit_head = (kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()[:20000]
    ours = path.read_text()
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        k = float(re.search(rf"{key}\s*:\s*([\d.]+)", kit_head).group(1))
        o = float(re.search(rf"{key}\s*:\s*([\d.]+)", ours).group(1))
        assert o == k, key
    for key in ("time_unit", "leakage_power_unit", "voltage_unit"):
        assert re.search(rf'{key}\s*:\s*"([^"]+)"', ours).group(1) == \
            re.search(rf'{key}\s*:\s*"([^"]+)"', kit_head).group(1), key


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_states_reduced_swing_and_supplies(path):
    cell, corner = _cell_of(path), path.stem.split("__")[-1]
    info = tomllib.loads((CELLS / cell / "cell.toml").read_text())
    corners = tomllib.loads((ROOT / "benches" / "corners.toml").read_text())
    vdd = corners[corner]["vdd"]
    text = path.read_text()
    assert re.search(rf"nom_voltage : {vdd}\b", text)
    for pg in ("VPWR", "VGND", "VPB", "VNB"):
        assert f'voltage_map("{pg}"' in text and f'pg_pin ("{pg}")' in text
    if "swing" not in info:          # full-swing inputs: no input_voltage group
        assert "input_voltage" not in text
        return
    # a converter's A, a level-shifting synchroniser's D: the stated reduced swing
    sw = info["swing"][corner]
    vin = re.search(r'input_voltage \("([^"]+)"\) \{(.*?)\}', text, re.S)
    assert vin, "no input_voltage group"
    vals = dict((k, float(v)) for k, v in re.findall(r"(\w+) : ([\d.eE+-]+);", vin.group(2)))
    assert vals["vih"] == pytest.approx(sw) and vals["vil"] == 0.0 and vals["vimax"] == pytest.approx(vdd)
    pin_a = re.search(r'pin \("%s"\) \{.*?\n        \}' % info["cell"]["input"], text, re.S).group(0)
    assert f'input_voltage : "{vin.group(1)}"' in pin_a


# ---------------------------------------------------------------- the tool model

@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_reader_gives_the_writer_its_data_back(path):
    """Every committed file is the writer's output of the data the reader reads from it:
    library_text(writer_data()) is the file byte for byte (what lets --rewrite touch no
    table, comment or header line)."""
    from avlint.readers import liberty as libr
    assert library_text(libr.read_liberty(path).writer_data()) == path.read_text()


def test_committed_liberty_carries_todays_model():
    """Each committed file holds the tool model docs/datasheet.toml and its cell.toml give
    today (footprint, dont_use, level shifter, one ff group per stage): the hash in the header
    covers the characterisation inputs, not this block, so this test is what holds it
    current.  Fix with `python3 -m avlint.charlib --rewrite`."""
    res = charlib.rewrite(LIBS, write=False)
    assert {p.name: how for p, how in res.items() if how != "current"} == {}


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_model_attributes_as_written(path):
    """The attributes, read back by liberty-parser, against values written here: every cell
    dont_use with a footprint; a converter or level-shifting synchroniser a level shifter LH
    from its stated swing to VPWR on its data pin; a clocked cell one ff group per stage."""
    from liberty.parser import parse_liberty
    cell, corner = _cell_of(path), path.stem.split("__")[-1]
    info = tomllib.loads((CELLS / cell / "cell.toml").read_text())
    vdd = tomllib.loads((ROOT / "benches" / "corners.toml").read_text())[corner]["vdd"]
    lib = parse_liberty(path.read_text())
    assert str(lib["in_place_swap_mode"]).strip('"') == "match_footprint"
    c = lib.get_groups("cell")[0]
    s = lambda v: str(v).strip('"')
    assert s(c["dont_use"]) == "true"
    assert s(c["cell_footprint"]) == re.sub(r"_\d+$", "", cell)        # the name without its drive
    pins = {s(p.args[0]): p for p in c.get_groups("pin")}
    if "swing" in info:
        data = info["cell"]["input"]
        assert s(c["is_level_shifter"]) == "true" and s(c["level_shifter_type"]) == "LH"
        assert list(c["input_voltage_range"]) == [info["swing"][corner], vdd]
        assert list(c["output_voltage_range"]) == [vdd, vdd]
        assert [n for n, p in pins.items() if s(p["level_shifter_data_pin"]) == "true"] == [data]
    else:
        assert c["is_level_shifter"] is None and c["input_voltage_range"] is None
    ffs = c.get_groups("ff")
    if info["cell"]["kind"] == "converter":
        assert ffs == []
        return
    n = info["cell"]["stages"]
    states = [s(f.args[0]) for f in ffs]
    assert states == [f"S{k}" for k in range(1, n)] + ["IQ"]
    assert [s(f["next_state"]) for f in ffs] == ["D"] + states[:-1]
    assert {s(f["clocked_on"]) for f in ffs} == {"CLK"}
    assert {s(f["clear"]) if f["clear"] is not None else None for f in ffs} == \
        {"!RESET_B" if info["cell"].get("reset") else None}
    assert s(pins["Q"]["function"]) == "IQ"


def _copy_cell(cell, tmp_path):
    import shutil
    d = tmp_path / "cells" / cell
    shutil.copytree(CELLS / cell, d)
    return d


def test_rewrite_restores_the_model_and_keeps_the_rest(tmp_path):
    """A copy written in the form before (no model, one ff group) comes back from --rewrite
    as the committed file, byte for byte; a second rewrite changes nothing."""
    from avlint import libmodel
    from avlint.readers import liberty as libr
    d = _copy_cell("avsync2rn_1", tmp_path)
    p = d / "avsync2rn_1__tt_025C_1v80.lib"
    data = libr.read_liberty(p).writer_data()
    c = data["cells"][0]
    for k in libmodel.CELL_KEYS:
        c.pop(k, None)
    c["ff"] = libmodel.sequential(1, "RESET_B")
    data.pop("in_place_swap_mode")
    old = library_text(data)
    p.write_text(old)
    assert "dont_use" not in old and old.count("ff (") == 1
    assert charlib.rewrite([p]) == {p: "rewritten"}
    assert p.read_text() == (CELLS / "avsync2rn_1" / p.name).read_text()
    assert charlib.rewrite([p]) == {p: "current"}


def test_rewrite_command_checks_then_writes(tmp_path):
    """`charlib CELL --rewrite --check` on a copy without the model exits 1 and writes
    nothing; `--rewrite` writes it, after which --check exits 0 (no build folder needed)."""
    d = _copy_cell("avls_ss_1", tmp_path)
    p = d / "avls_ss_1__tt_025C_1v80.lib"
    committed = p.read_text()
    stripped = "".join(l for l in committed.splitlines(True) if "dont_use" not in l)
    p.write_text(stripped)
    run = lambda *a: subprocess.run([sys.executable, "-m", "avlint.charlib", "avls_ss_1", "--rewrite", *a,
                                     "--cells-dir", str(tmp_path / "cells"), "--build-dir", str(tmp_path / "b")],
                                    cwd=ROOT, capture_output=True, text=True)
    r = run("--check")
    assert r.returncode == 1 and "NOT CURRENT" in r.stdout and p.read_text() == stripped, r.stdout + r.stderr
    r = run()
    assert r.returncode == 0 and p.read_text() == committed, r.stdout + r.stderr
    assert run("--check").returncode == 0
    assert not (tmp_path / "b").exists()


def test_rewrite_sees_a_changed_family(tmp_path):
    """It can fail: with avls_ss_2 moved to a family of its own in a copy of the datasheet,
    the committed avls_ss_2 files are not current and avls_ss_1's are not either (its
    family's list is in its comment)."""
    from avlint import libmodel
    ds_path = tmp_path / "datasheet.toml"
    text = libmodel.DATASHEET.read_text()
    old = 'avls_ss = ["avls_ss_1", "avls_ss_2", "avls_ss_4"]'
    assert old in text
    ds_path.write_text(text.replace(old, 'avls_ss = ["avls_ss_1", "avls_ss_4"]\navls_ss2 = ["avls_ss_2"]'))
    ds = libmodel.load(ds_path)
    paths = sorted((CELLS / "avls_ss_2").glob("*.lib")) + sorted((CELLS / "avls_conv_1").glob("*.lib"))
    res = charlib.rewrite(paths, write=False, ds=ds)
    assert {p.parent.name for p, how in res.items() if how != "current"} == {"avls_ss_2"}


def test_rewrite_refuses_a_file_not_in_the_writers_form(tmp_path):
    """A number printed otherwise than the writer prints it (an edited file): refused, the
    file left as it was."""
    d = _copy_cell("avls_ss_1", tmp_path)
    p = d / "avls_ss_1__tt_025C_1v80.lib"
    text = p.read_text()
    assert "area : 25.024;" in text
    p.write_text(text.replace("area : 25.024;", "area : 25.0240;"))
    with pytest.raises(charlib.CharError, match="does not give this file back"):
        charlib.rewrite([p])
    assert "area : 25.0240;" in p.read_text()


def test_model_data_errors_name_the_datasheet(tmp_path):
    from avlint import libmodel
    from avlint.model import BadInput
    ds_path = tmp_path / "datasheet.toml"
    text = libmodel.DATASHEET.read_text()
    ds_path.write_text(text.replace('avls_conv = ["avls_conv_1"]', 'avls_conv = ["avls_conv_1", "avls_ss_1"]'))
    with pytest.raises(BadInput, match="avls_ss_1 is in avls_ss and avls_conv"):
        libmodel.load(ds_path)
    ds_path.write_text(text.replace('avls_conv = ["avls_conv_1"]\n', ""))
    with pytest.raises(BadInput, match="avls_conv_1 is in no"):
        libmodel.cell_model("avls_conv_1", {"cell": {"kind": "converter"}}, "tt_025C_1v80", 1.8,
                            libmodel.load(ds_path))


# ---------------------------------------------------------------- OpenSTA

@pytest.fixture(scope="module")
def sta_tool():
    need_tool("sta")
    need_kit()


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_opensta_reads_without_warnings(path, sta_tool):
    from avlint.tools import sta
    assert sta.lint(path) == []


@pytest.mark.parametrize("damage", [
    ("related_pin", r'related_pin : "A";', 'related_pin : "B";'),
    ("timing_sense", r'timing_sense : "positive_unate";', 'timing_sense : "sideways_unate";'),
], ids=lambda d: d[0])
def test_damaged_liberty_fails_lint(damage, tmp_path, sta_tool):
    from avlint.tools import sta
    if not LIBS:
        pytest.skip("no committed Liberty")
    src = LIBS[0]
    text = src.read_text()
    _, old, new = damage
    assert old in text
    bad = tmp_path / src.name
    bad.write_text(text.replace(old, new))
    assert sta.lint(bad), "the lint passed a damaged Liberty file"


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_times_through_each_cell(corner, tmp_path, sta_tool):
    from avlint.tools import sta
    infos = [sta.lib_info(p) for p in LIBS if p.stem.endswith(corner)]
    res = sta.time_corner(infos, tmp_path)
    arrivals = res.pop("_arrival", {})
    for li in infos:
        assert res[li.cell] == [], (li.cell, res[li.cell])
        assert f"{li.cell} through" in arrivals


def test_timing_fails_without_an_arc(tmp_path, sta_tool):
    """The timing comparator must fail when the cell has no arc to time through."""
    from avlint.tools import sta
    if not LIBS:
        pytest.skip("no committed Liberty")
    src = LIBS[0]
    text = src.read_text()
    cut = re.sub(r"\n\s*timing \(\) \{.*?timing_type : \"combinational\";\n\s*\}", "", text, flags=re.S)
    assert cut != text
    bad = tmp_path / src.name
    bad.write_text(cut)
    res = sta.time_corner([sta.lib_info(bad)], tmp_path / "run")
    res.pop("_arrival", None)
    assert res[_cell_of(src)], "STA timed a cell without arcs"


# ---------------------------------------------------------------- stale Liberty

@pytest.fixture(scope="module")
def fresh_build(tmp_path_factory):
    """Each characterised cell generated and RC-extracted afresh in a temporary folder."""
    need_kit()
    need_tool("magic")
    from avlint import flow, sim
    root = tmp_path_factory.mktemp("charbuild")
    for cell in sorted({_cell_of(p) for p in LIBS}):
        flow.build(cell, root / cell)
        sim.pex(cell, root / cell)
    return root


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_liberty_hash_matches_current_inputs(path, fresh_build):
    cell, corner = _cell_of(path), path.stem.split("__")[-1]
    spec = charlib.our_cell(cell, [corner], CELLS, fresh_build)
    stored = charlib.lib_hash(path)
    assert stored, "no avlint-inputs-sha256 in the header"
    assert stored == charlib.inputs_hash(spec, corner), \
        f"{path.name} is stale: its inputs changed since characterisation (run `make lib CELLS={cell}`)"


def test_canonical_netlist_ignores_order_and_names():
    a = "* x\n.subckt c A B\nC0 A B 1f\nC1 B VGND 2f\nR0 A n1 5\n.ends\n"
    b = "* y\n.subckt c A B\nC0 VGND B 2f\nC1 A B 1f\nR7 n1 A 5\n.ends\n"
    assert charlib.canonical_netlist(a) == charlib.canonical_netlist(b)
    c = a.replace("2f", "3f")
    assert charlib.canonical_netlist(a) != charlib.canonical_netlist(c)


def test_canonical_netlist_ignores_last_digit_noise_only():
    """Magic printed one capacitance as 0.9088f or 0.90879f from one extraction of a layout
    to the next: the same cell.  A value that moves in its first three digits is a change."""
    a = ".subckt c A B\nC0 A B 0.9088f\nC1 B VGND 0.0132f\nR0 A n1 226.21\n.ends\n"
    b = ".subckt c A B\nC0 A B 0.90879f\nC1 B VGND 0.01319f\nR0 A n1 226.2\n.ends\n"
    assert charlib.canonical_netlist(a) == charlib.canonical_netlist(b)
    assert charlib.canonical_netlist(a, digits=None) != charlib.canonical_netlist(b, digits=None)
    for old, new in (("0.9088f", "0.918f"), ("226.21", "236.21"), ("0.0132f", "0.0132p")):
        assert charlib.canonical_netlist(a) != charlib.canonical_netlist(a.replace(old, new)), new


def test_hash_changes_with_the_netlist(tmp_path):
    """The staleness comparator can fail: a changed netlist gives another hash."""
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A X VPWR VGND VPB VNB\n.ends\n")
    spec = charlib.Spec("x", "converter", net, ["A"], 1.0, tmp_path, "[cell]\n",
                        {"input": "A", "output": "X", "polarity": "buffer"}, {"tt_025C_1v80": 0.9})
    h1 = charlib.inputs_hash(spec, "tt_025C_1v80")
    net.write_text(".subckt x A X VPWR VGND VPB VNB\nR1 A X 1\n.ends\n")
    assert charlib.inputs_hash(spec, "tt_025C_1v80") != h1
    spec.toml_text = "[cell]\n# changed\n"
    assert charlib.inputs_hash(spec, "tt_025C_1v80") != h1


# ---------------------------------------------------------------- the hash at its limits

def _spec_copy(cell, fresh_build, tmp_path):
    """The cell's Spec with its extracted netlist copied into tmp_path (edits go there)."""
    import dataclasses
    spec = charlib.our_cell(cell, ["tt_025C_1v80"], CELLS, fresh_build)
    net = tmp_path / spec.netlist.name
    net.write_text(spec.netlist.read_text())
    return dataclasses.replace(spec, netlist=net)


def _first_value(text: str, kind: str) -> tuple[str, str]:
    """The first R or C element line with a value of at least four significant digits, and
    that value as written."""
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][:1].upper() == kind and charlib.NUM_RE.match(tok[3]):
            digits = re.sub(r"[^0-9]", "", charlib.NUM_RE.match(tok[3]).group(1)).lstrip("0")
            if len(digits) >= 4:
                return line, tok[3]
    raise AssertionError(f"no {kind} value of four digits")


def _third_digit(value: str, units: str) -> str:
    """value (SPICE number) rounded to three significant digits, then moved by `units` of
    its third digit (Decimal), written in E notation."""
    m = charlib.NUM_RE.match(value)
    v = Decimal(m.group(1)) * Decimal(repr(charlib.SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)))
    e = v.adjusted() - 2                       # the exponent of the third significant digit
    r = v.scaleb(-e).to_integral_value() + Decimal(units)
    return f"{r.scaleb(e):E}"


@pytest.mark.parametrize("kind", ["C", "R"])
def test_hash_sees_a_third_digit_change(kind, fresh_build, tmp_path):
    """On a copy of avls_ss_1's extracted netlist: one R or C value moved by one unit in
    its third significant digit (either way) changes the hash; moved by 0.4 of that unit
    (the extraction noise the hash ignores: 0.9088f against 0.90879f) it does not."""
    spec = _spec_copy("avls_ss_1", fresh_build, tmp_path)
    text = spec.netlist.read_text()
    h0 = charlib.inputs_hash(spec, "tt_025C_1v80")
    line, value = _first_value(text, kind)

    def hash_with(v):
        spec.netlist.write_text(text.replace(line, line.replace(value, v, 1), 1))
        return charlib.inputs_hash(spec, "tt_025C_1v80")
    assert hash_with(_third_digit(value, "0")) == h0          # the same value, rounded
    for inside in ("0.4", "-0.4"):
        assert hash_with(_third_digit(value, inside)) == h0, inside
    for past in ("1", "-1"):
        assert hash_with(_third_digit(value, past)) != h0, past


def test_hash_sees_a_device_size_change(fresh_build, tmp_path):
    """A transistor's width moved in its third digit changes the hash (device parameters
    are hashed as written)."""
    spec = _spec_copy("avls_ss_1", fresh_build, tmp_path)
    text = spec.netlist.read_text()
    h0 = charlib.inputs_hash(spec, "tt_025C_1v80")
    m = re.search(r"\bw=(\d+(?:\.\d+)?)", text)
    assert m, "no w= in the netlist"
    w = Decimal(m.group(1))
    step = Decimal(1).scaleb(w.adjusted() - 2)
    bumped = text[:m.start(1)] + str(w + step) + text[m.end(1):]
    spec.netlist.write_text(bumped)
    assert charlib.inputs_hash(spec, "tt_025C_1v80") != h0


@pytest.mark.parametrize("cell", ["avls_ss_1", "avsync2_1"])
def test_hash_sees_the_bench_template(cell, fresh_build, tmp_path):
    """A copy of the bench templates hashes as the originals; one byte more in the copy of
    the template this kind of cell uses (converter: char_comb.spice, clocked: char_seq.spice)
    changes the hash, one in the other template does not."""
    spec = _spec_copy(cell, fresh_build, tmp_path)
    tpl = {k: tmp_path / p.name for k, p in charlib.TEMPLATES.items()}
    for k, p in charlib.TEMPLATES.items():
        tpl[k].write_bytes(p.read_bytes())
    h0 = charlib.inputs_hash(spec, "tt_025C_1v80")
    assert charlib.inputs_hash(spec, "tt_025C_1v80", templates=tpl) == h0
    mine, other = ("seq", "converter") if spec.seq else ("converter", "seq")
    tpl[other].write_bytes(tpl[other].read_bytes() + b"\n")
    assert charlib.inputs_hash(spec, "tt_025C_1v80", templates=tpl) == h0
    tpl[mine].write_bytes(tpl[mine].read_bytes() + b"\n")
    assert charlib.inputs_hash(spec, "tt_025C_1v80", templates=tpl) != h0


def test_hash_sees_char_toml(fresh_build, tmp_path):
    """A copy of benches/char.toml hashes as the original; its first number moved in the
    third digit changes the hash."""
    spec = _spec_copy("avls_ss_1", fresh_build, tmp_path)
    cfg = tmp_path / "char.toml"
    text = charlib.CHAR.read_text()
    cfg.write_text(text)
    h0 = charlib.inputs_hash(spec, "tt_025C_1v80")
    assert charlib.inputs_hash(spec, "tt_025C_1v80", cfg_path=cfg) == h0
    m = re.search(r"^\w+\s*=\s*\[?\s*(\d+\.\d+)", text, re.M)
    v = Decimal(m.group(1))
    cfg.write_text(text[:m.start(1)] + str(v + Decimal(1).scaleb(v.adjusted() - 2)) + text[m.end(1):])
    assert charlib.inputs_hash(spec, "tt_025C_1v80", cfg_path=cfg) != h0


def test_hash_sees_the_corner(fresh_build, tmp_path):
    """The same corner in a copy of corners.toml hashes alike; its temperature or VPWR moved
    in the third digit, its model section changed, or another corner changes the hash; a
    corner the file lacks is bad input naming the file."""
    from avlint.model import BadInput
    spec = _spec_copy("avls_ss_1", fresh_build, tmp_path)
    text = charlib.CORNERS.read_text()
    cor = tmp_path / "corners.toml"
    h = lambda corner="tt_025C_1v80": charlib.inputs_hash(spec, corner, corners_path=cor)
    cor.write_text(text)
    h0 = charlib.inputs_hash(spec, "tt_025C_1v80")
    assert h() == h0
    assert h("ss_100C_1v60") != h0
    tt = text.index("[tt_025C_1v80]")
    for old, new in (("temp = 25.0", "temp = 25.1"), ("vdd = 1.80", "vdd = 1.81"), ('lib = "tt"', 'lib = "ss"')):
        assert old in text[tt:]
        cor.write_text(text[:tt] + text[tt:].replace(old, new, 1))
        assert h() != h0, new
    cor.write_text(text)
    with pytest.raises(BadInput) as e:
        h("xx_000C_0v00")
    assert "corners.toml" in str(e.value.path) and "xx_000C_0v00" in e.value.what


# ---------------------------------------------------------------- helpers

def test_interp1_linear_and_extrapolates():
    xs, ys = [0.0, 1.0, 3.0], [1.0, 3.0, 7.0]        # y = 2x + 1
    for x in (0.0, 0.5, 1.0, 2.2, 3.0, -1.0, 4.0):
        assert charlib.interp1(xs, ys, x) == pytest.approx(2 * x + 1)
    assert charlib.interp1([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        charlib.interp1([0.0, 1.0], [1.0], 0.5)


def test_interp2_bilinear_exact_on_bilinear_function():
    i1, i2 = [0.01, 0.1, 1.5], [0.001, 0.01, 0.1]
    f = lambda x, y: 0.2 + 3 * x + 40 * y + 5 * x * y
    vals = [[f(x, y) for y in i2] for x in i1]
    for x, y in ((0.05, 0.004), (0.01, 0.1), (1.0, 0.05), (1.5, 0.001)):
        assert charlib.interp2(i1, i2, vals, x, y) == pytest.approx(f(x, y))
    # not a plain average: a wrong axis order must give another number
    assert charlib.interp2(i2, i1, vals, 0.004, 0.05) != pytest.approx(f(0.05, 0.004))


def test_bisection_finds_threshold_within_tolerance():
    for thr in (-0.731, 0.0, 0.0123, 2.5):
        got = charlib.bisect(lambda t: t >= thr, -2.0, 3.0, 0.002)
        assert thr <= got <= thr + 0.002
    # hi must pass; lo passing returns lo (clamped window)
    with pytest.raises(charlib.CharError):
        charlib.bisect(lambda t: False, -1.0, 1.0, 0.01)
    assert charlib.bisect(lambda t: True, -1.0, 1.0, 0.01) == -1.0


def test_bisect_update_and_steps():
    assert charlib.bisect_update(0.0, 1.0, True) == (0.0, 0.5)
    assert charlib.bisect_update(0.0, 1.0, False) == (0.5, 1.0)
    assert charlib.bisect_steps(-2.0, 3.0, 0.002) == 12          # 5 ns / 2^12 = 1.2 ps
    with pytest.raises(ValueError):
        charlib.bisect_steps(1.0, 0.0, 0.1)


def test_ramp_and_pwl():
    th = {"slew_lower_pct": 20.0, "slew_upper_pct": 80.0}
    assert charlib.ramp_ns(1.5, th) == pytest.approx(2.5)       # the kit's driver waveform
    pts = charlib.pwl(0.0, [(5.0, 1.8, 1.0), (10.0, 0.0, 2.0)])
    assert pts == [(0.0, 0.0), (4.5, 0.0), (5.5, 1.8), (9.0, 1.8), (11.0, 0.0)]
    with pytest.raises(ValueError):
        charlib.pwl(0.0, [(5.0, 1.8, 1.0), (5.4, 0.0, 1.0)])     # overlapping ramps


def test_constraint_waveforms_move_with_offset():
    m = {"vdd": 1.8, "E": 18.0, "W": 6.0, "pin_ramp": 1.0, "what": "setup", "edge": "rise"}
    assert charlib.con_waves(m, 0.3)[-1] == (18.0 - 0.3 + 0.5, 1.8)
    m.update(what="hold", edge="fall")
    w = charlib.con_waves(m, -0.2)
    assert w[0] == (0.0, 0.0) and w[-1] == (18.0 - 0.2 + 0.5, 0.0) and max(v for _, v in w) == 1.8


def test_con_pass_criterion():
    cfg = charlib.load_config()
    m = {"vdd": 1.8, "what": "setup", "expect": 1}
    r = lambda cq, qend, qmax=1.8: {"cq0": cq, "qend0": qend, "qmax0": qmax}
    ref = 300e-12
    lim = ref * (1 + cfg["seq"]["degrade_pct"] / 100)
    assert charlib.con_pass(m, r(ref, 1.8), 0, ref, cfg)
    assert charlib.con_pass(m, r(lim * 0.999, 1.8), 0, ref, cfg)
    assert not charlib.con_pass(m, r(lim * 1.001, 1.8), 0, ref, cfg)
    assert not charlib.con_pass(m, r(ref, 0.1), 0, ref, cfg)        # wrong value captured
    assert not charlib.con_pass(m, r(charlib.BIG, 1.8), 0, ref, cfg)
    m = {"vdd": 1.8, "what": "removal", "expect": 0}
    assert charlib.con_pass(m, r(0, 0, 0.05), 0, None, cfg)
    assert not charlib.con_pass(m, r(0, 0, 0.9), 0, None, cfg)


def test_writer_rejects_misshapen_table():
    t = Table("delay", [0.1, 0.2], [0.01, 0.02], [[1.0, 2.0]])
    lib = {"name": "x", "corner": "tt", "temperature": 25, "vdd": 1.8, "default_max_transition": 1.5,
           "thresholds": {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80,
                          "slew_derate": 1},
           "cells": [{"name": "x", "area": 1, "cell_leakage": 0,
                      "pins": [{"name": "X", "direction": "output",
                                "timing": [{"related_pin": "A", "timing_type": "combinational",
                                            "tables": {"cell_rise": t}}]}]}]}
    with pytest.raises(ValueError):
        library_text(lib)


def test_write_atomic_leaves_no_temporary(tmp_path):
    p = tmp_path / "a.lib"
    lib = lambda n: f'library ({n}) {{\n    cell ("x") {{\n        pin ("A") {{\n        }}\n    }}\n}}\n'
    charlib.write_atomic(p, lib("a"))
    charlib.write_atomic(p, lib("b"))
    assert p.read_text().startswith("library (b)")
    assert [x.name for x in tmp_path.iterdir()] == ["a.lib"]


# ---------------------------------------------------------------- bad input

def _run(*args):
    """charlib on bad input.  Bounded by count, not seconds: it must stop before any
    simulation, so the build folder it is given (--build-dir) holds no ngspice deck or log,
    no extracted netlist and no Liberty file afterwards, and no cell reached the benches
    (charlib prints `<cell>: <kind>, <netlist>` for each cell it is about to characterise)."""
    a = list(args)
    build = Path(a[a.index("--build-dir") + 1])
    p = subprocess.run([sys.executable, "-m", "avlint.charlib", *args], cwd=ROOT,
                       capture_output=True, text=True)
    made = [f for f in build.rglob("*") if f.suffix in (".spice", ".log", ".lib")] if build.exists() else []
    assert made == [], made
    assert not re.search(r"^\S+: (converter|flop|sync), ", p.stdout, re.M), p.stdout
    return p


def _cells_copy(tmp_path, cell="avls_ss_1", toml=None):
    d = tmp_path / "cells" / cell
    d.mkdir(parents=True)
    (d / "cell.toml").write_text(toml if toml is not None else (CELLS / cell / "cell.toml").read_text())
    return tmp_path / "cells"


def test_malformed_cell_toml_names_the_file(tmp_path):
    cells = _cells_copy(tmp_path, toml="[cell\nkind = converter\n")
    p = _run("avls_ss_1", "--cells-dir", str(cells), "--build-dir", str(tmp_path / "build"))
    assert p.returncode == 2
    assert str(cells / "avls_ss_1" / "cell.toml") in p.stderr and "malformed" in p.stderr
    assert not list(cells.rglob("*.lib"))


def test_cell_toml_without_swing_names_the_file(tmp_path):
    text = (CELLS / "avls_ss_1" / "cell.toml").read_text()
    cells = _cells_copy(tmp_path, toml=text.split("[swing]")[0])
    p = _run("avls_ss_1", "--cells-dir", str(cells), "--build-dir", str(tmp_path / "build"))
    assert p.returncode == 2 and str(cells / "avls_ss_1" / "cell.toml") in p.stderr
    assert "[swing]" in p.stderr


def test_missing_extracted_netlist_names_the_file(tmp_path):
    """A build folder with the build record but no layout, so no pex can be made."""
    cells = _cells_copy(tmp_path)
    b = tmp_path / "build" / "avls_ss_1"
    b.mkdir(parents=True)
    (b / "1_build.json").write_text('{"width_um": 8.28}\n')
    p = _run("avls_ss_1", "--cells-dir", str(cells), "--build-dir", str(tmp_path / "build"))
    assert p.returncode == 2
    assert str(b / "bench" / "avls_ss_1.mag") in p.stderr     # the bench build the benches extract
    assert not list(cells.rglob("*.lib"))


def test_missing_build_record_names_the_file(tmp_path):
    cells = _cells_copy(tmp_path)
    p = _run("avls_ss_1", "--cells-dir", str(cells), "--build-dir", str(tmp_path / "build"))
    assert p.returncode == 2
    assert str(tmp_path / "build" / "avls_ss_1" / "1_build.json") in p.stderr


def test_unknown_corner_names_corners_toml(tmp_path):
    p = _run("avls_ss_1", "--corners", "xx_000C_0v00", "--build-dir", str(tmp_path / "build"))
    assert p.returncode == 2 and "corners.toml" in p.stderr and "xx_000C_0v00" in p.stderr


# ---------------------------------------------------------------- rise/fall bound (liberty.3)

# each family's datasheet bound (docs/datasheet.toml), written here, and a cell of it
FAMILY_BOUND = {"avsync2_1": 3, "avls_ss_2": 8, "avls_sslvt_2": 8, "avls_conv_1": 80}
SLEWS = ["0.01", "0.04", "0.15", "0.5", "1.5"]          # ns, the tables' index_1
LOADS = ["0.0005", "0.002", "0.007", "0.027", "0.1"]    # pF, index_2


def _table(f) -> str:
    """index_1/index_2/values of a 5 x 5 table of f(slew, load) (Decimals), as our files print."""
    from decimal import Decimal as Dec
    rows = ", \\\n".join('"' + ", ".join(str(f(Dec(s), Dec(l))) for l in LOADS) + '"' for s in SLEWS)
    return (f'index_1("{", ".join(SLEWS)}");\n index_2("{", ".join(LOADS)}");\n'
            f' values({rows});')


def _with_tables(text: str, rise, fall) -> str:
    """The Liberty text with every cell_rise / cell_fall table replaced by rise / fall."""
    out, n = text, 0
    for name, f in (("cell_rise", rise), ("cell_fall", fall)):
        out, k = re.subn(rf'({name} \("[^"]+"\) \{{)\s*index_1\(.*?\);\s*index_2\(.*?\);\s*values\(.*?\);',
                         lambda m: m.group(1) + "\n" + _table(f), out, flags=re.S)
        n += k
    assert n >= 2, "no cell_rise / cell_fall table replaced"
    return out


def _ratio_findings(cell: str, rise, fall, tmp_path) -> list[str]:
    """liberty.3 findings of `avlint check`'s Liberty check on a case of the cell whose tt
    Liberty has the given delay tables (every other view the cell's own)."""
    from avlint.checker import check_cell
    from avlint.checks import liberty as libcheck
    from avlint.model import load_template
    from avlint.readers.cell import case_cell
    d = tmp_path / f"{cell}-ratio"
    d.mkdir(parents=True)
    (d / "case.toml").write_text(f'cell = "{cell}"\nbase = "own"\n')
    src = CELLS / cell / f"{cell}__tt_025C_1v80.lib"
    (d / src.name).write_text(_with_tables(src.read_text(), rise, fall))
    rep = check_cell(case_cell(d), load_template(), [libcheck])
    vs = [v for r in rep.results for v in r.violations]
    assert {v.rule for v in vs} <= {"liberty.3"}, [v.line() for v in vs]
    return [v.value for v in vs]


def test_family_bounds_are_the_datasheets():
    from avlint.checks.liberty import datasheet, ratio_bound
    ds = datasheet()
    assert (ds["ratio_slew_ns"], ds["ratio_load_pf"]) == (0.1, 0.005)
    for cell, bound in FAMILY_BOUND.items():
        assert ratio_bound(ds, cell) == bound, cell
    assert ratio_bound(ds, "avls_ss_4") == 8 and ratio_bound(ds, "avls_sslvt_1") == 8
    assert ratio_bound(ds, "avmhdff_1") == 3


@pytest.mark.parametrize("side", ["rise", "fall"])
@pytest.mark.parametrize("cell", list(FAMILY_BOUND))
def test_rise_fall_bound_at_its_limit(cell, side, tmp_path):
    """Tables linear in slew and load: the slower edge is bound x the faster at every point
    (1.25 ns x bound at the operating point 0.1 ns, 0.005 pF, read by interpolation), which
    passes; 0.00001 ns more on the slower edge (a ratio of bound + 8e-6) fails.  Each
    family's bound, rise slower and fall slower."""
    b = FAMILY_BOUND[cell]
    fast = lambda s, l: 1 + 2 * s + 10 * l                  # 1.25 at (0.1, 0.005)
    at = lambda s, l: b * fast(s, l)
    over = lambda s, l: b * fast(s, l) + Decimal("0.00001")
    tables = (lambda slow: (slow, fast)) if side == "rise" else (lambda slow: (fast, slow))
    assert _ratio_findings(cell, *tables(at), tmp_path / "at") == []
    found = _ratio_findings(cell, *tables(over), tmp_path / "over")
    assert len(found) == 1 and f": {b}.00 > {b} " in found[0], found


@pytest.mark.parametrize("cell, slow, fast", [
    ("avsync2_1", "5.9964", "1.9988"),      # 3.0000000000000004 in floating point
    ("avls_conv_1", "159.912", "1.9989"),   # 80.00000000000001 in floating point
])
def test_rise_fall_bound_exact_where_floats_round_up(cell, slow, fast, tmp_path):
    """Constant tables whose decimal ratio is exactly the bound, where the floating-point
    quotient exceeds it (the check failed such a cell at its bound); one unit more in the
    last printed digit fails."""
    const = lambda v: (lambda s, l: Decimal(v))
    assert float(slow) / float(fast) > FAMILY_BOUND[cell]
    assert _ratio_findings(cell, const(slow), const(fast), tmp_path / "at") == []
    over = str(Decimal(slow) + Decimal("0.0001"))
    assert len(_ratio_findings(cell, const(over), const(fast), tmp_path / "over")) == 1


def test_replay_reads_a_finished_session_and_refuses_another_deck(tmp_path):
    """--replay rebuilds Liberty from a run's session logs: each transient returns what that
    run printed, in order; a deck other than the one the log belongs to is refused."""
    (tmp_path / "s.spice").write_text("deck A\n")
    (tmp_path / "s.log").write_text("> tran 200p 10n\n> echo R a $&a\nR a 1.5\nR b 2e-09\n"
                                    "> tran 200p 10n\nR a 3\nR b 4\n")
    r = charlib.Replay("deck A\n", tmp_path, "s")
    assert r.tran(200, 10, ["a", "b"], []) == {"a": 1.5, "b": 2e-9}
    assert r.tran(200, 10, ["a"], [])["a"] == 3
    with pytest.raises(charlib.CharError, match="fewer transients"):
        r.tran(200, 10, ["a"], [])
    with pytest.raises(charlib.CharError, match="not the deck"):
        charlib.Replay("deck B\n", tmp_path, "s")
    r = charlib.Replay("deck A\n", tmp_path, "s")
    with pytest.raises(charlib.CharError, match="no result"):
        r.tran(200, 10, ["c"], [])
