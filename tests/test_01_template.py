"""The committed template's [measured] numbers equal a fresh measurement of the kit,
and the comparison behind that claim can fail.

    python -m pytest tests/test_01_template.py -q
"""
from __future__ import annotations

import re

from avlint import TEMPLATE, template
from avlint.model import load_template
from conftest import need_kit, need_module


def _kit():
    need_kit()
    need_module("klayout.db")


def _copy_with(tmp_path, key: str, old: str, new: str):
    """Copy of the template with one [measured] value's text replaced."""
    text = TEMPLATE.read_text()
    pat = re.compile(rf"^({re.escape(key)}\s*=\s*){re.escape(old)}", re.M)
    text, n = pat.subn(lambda m: m.group(1) + new, text)
    assert n == 1, f"{key} = {old} not found once in {TEMPLATE}"
    p = tmp_path / "sky130_hd.toml"
    p.write_text(text)
    return p


def _diff_keys(out: str) -> set[str]:
    return set(re.findall(r"^template\.1 : .* : (\S+) measured", out, re.M))


def test_measured_equals_committed(capsys):
    _kit()
    measured, _ = template.measure()
    committed = load_template()["measured"]
    assert set(measured) == set(committed), "every [measured] key must be measured"
    rc = template.main(["--measure"])
    out = capsys.readouterr().out
    assert rc == 0, out


def test_comparator_fails_on_changed_number(tmp_path, monkeypatch, capsys):
    """Pure comparator: feed the committed values back as the 'measurement'.  The
    unchanged template passes; one changed number fails and is the only key named."""
    committed = load_template()["measured"]
    monkeypatch.setattr(template, "measure", lambda: (dict(committed), []))
    assert template.main(["--measure", "--template", str(TEMPLATE)]) == 0
    capsys.readouterr()
    p = _copy_with(tmp_path, "nwell_y", "[1.305, 2.91]", "[1.305, 2.92]")
    rc = template.main(["--measure", "--template", str(p)])
    out = capsys.readouterr().out
    assert rc == 1
    assert _diff_keys(out) == {"nwell_y"}, out


def test_comparator_fails_against_kit(tmp_path, capsys):
    """Same with the real measurement: a changed number is named and exits 1."""
    _kit()
    p = _copy_with(tmp_path, "site", "0.46", "0.47")
    rc = template.main(["--measure", "--template", str(p)])
    out = capsys.readouterr().out
    assert rc == 1
    assert "site" in _diff_keys(out), out


def test_comparator_missing_key_fails(tmp_path, monkeypatch, capsys):
    committed = load_template()["measured"]
    monkeypatch.setattr(template, "measure", lambda: (dict(committed, extra_key=1.0), []))
    rc = template.main(["--measure", "--template", str(TEMPLATE)])
    assert rc == 1
    assert _diff_keys(capsys.readouterr().out) == {"extra_key"}


def test_write_restores_value_and_keeps_comments(tmp_path, monkeypatch, capsys):
    """--write puts back the measured value and leaves every other byte alone."""
    committed = load_template()["measured"]
    monkeypatch.setattr(template, "measure", lambda: (dict(committed), []))
    # same text length: the file must come back byte for byte
    p = _copy_with(tmp_path, "psdm_y", "[1.355, 2.91]", "[1.355, 2.92]")
    assert template.main(["--measure", "--write", "--template", str(p)]) == 0
    assert p.read_text() == TEMPLATE.read_text()
    assert not list(tmp_path.glob(".*.tmp")), "temp file left behind"
    # other length: value restored, comment kept, nothing else touched
    p = _copy_with(tmp_path, "psdm_y", "[1.355, 2.91]", "[1.4, 2.91]")
    assert template.main(["--measure", "--write", "--template", str(p)]) == 0
    got, want = p.read_text().splitlines(), TEMPLATE.read_text().splitlines()
    assert len(got) == len(want)
    changed = [(g, w) for g, w in zip(got, want) if g != w]
    assert [g.split("#")[1] for g, w in changed] == [w.split("#")[1] for g, w in changed]
    assert all(g.startswith("psdm_y = [1.355, 2.91] ") for g, _ in changed)
    assert load_template(p)["measured"] == committed
    capsys.readouterr()


def test_lef_reader_tells_blocks_from_statements():
    """LAYER as a techlef block vs LAYER inside a PORT; quoted ';' and comments."""
    import textwrap
    src = textwrap.dedent('''\
        LAYER li1 # comment ; here
          TYPE ROUTING ;
          PITCH 0.46 0.34 ;
          PROPERTY LEF58_TYPE "TYPE X ;" ;
        END li1
        MACRO c
          PIN A
            PORT
              LAYER li1 ;
                RECT 0 0 1 1 ;
            END
          END A
        END c
        END LIBRARY
        ''')
    import pathlib, tempfile
    with tempfile.TemporaryDirectory() as d:
        f = pathlib.Path(d) / "x.lef"
        f.write_text(src)
        root = template.read_lef(f)
    li = root.block("LAYER", "li1")
    assert li.first("PITCH") == ["PITCH", "0.46", "0.34"]
    assert li.first("PROPERTY") == ["PROPERTY", "LEF58_TYPE", '"TYPE X ;"']
    port = root.block("MACRO", "c").block("PIN", "A").block("PORT")
    assert port.statements == [["LAYER", "li1"], ["RECT", "0", "0", "1", "1"]]
