"""Drawing library and generators without external tools: grid, reproducibility, names."""
import doctest

import pytest

from avlint import flow, model
from layout import geom, draw
from layout.geom import Cell, du


def test_du_refuses_off_grid():
    assert du(0.46) == 92
    with pytest.raises(ValueError):
        du(0.4625)


def test_name_parser_doctests():
    assert doctest.testmod(model).failed == 0


def test_chain_refuses_bad_sequence():
    c = Cell("x")
    with pytest.raises(ValueError):
        draw.chain(c, "n", 0, ["c", draw.Gate(0.42), draw.Gate(0.42), "c"])
    with pytest.raises(ValueError):
        draw.chain(c, "n", 0, ["s", draw.Gate(0.42), "c"])


@pytest.mark.parametrize("cell", flow.all_cells())
def test_generator_is_reproducible(cell, tmp_path):
    """Two runs of the generator give byte-identical .mag text, with no timestamp."""
    a = geom.mag_text(flow.generate(cell))
    b = geom.mag_text(flow.generate(cell))
    assert a == b
    assert "timestamp 0" in a


@pytest.mark.parametrize("cell", flow.all_cells())
def test_generated_cell_is_a_row_cell(cell):
    c = flow.generate(cell)
    assert c.height == du(2.72)
    assert c.width % du(0.46) == 0
    names = {p.name for p in c.ports}
    assert {"VPWR", "VGND", "VPB", "VNB"} <= names


def test_bad_generator_input_names_the_file(tmp_path, monkeypatch):
    (tmp_path / "broken_1").mkdir()
    (tmp_path / "broken_1" / "gen.py").write_text("def build(:\n")
    monkeypatch.setattr(flow, "CELLS", tmp_path)
    with pytest.raises(model.BadInput) as e:
        flow.load_generator("broken_1")
    assert "broken_1/gen.py" in str(e.value)


def test_pin_moved_to_li1():
    """A pin port that Magic wrote on met1 becomes the li1 geometry of its net (from the
    all-layer LEF); the met1 goes to OBS and the li1 leaves OBS."""
    top = ("  PIN R\n    USE SIGNAL ;\n    PORT\n      LAYER met1 ;\n"
           "        RECT 0.000 0.000 1.000 0.140 ;\n    END\n  END R\n"
           "  OBS\n      LAYER li1 ;\n        RECT 0.000 0.000 0.170 0.500 ;\n"
           "        RECT 2.000 0.000 2.170 0.500 ;\n  END\n")
    full = ("  PIN R\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
            "        RECT 0.000 0.000 0.170 0.500 ;\n      LAYER met1 ;\n"
            "        RECT 0.000 0.000 1.000 0.140 ;\n    END\n  END R\n")
    out = flow.pins_on_layer(top, full)
    pin = out[:out.index("END R")]
    obs = out[out.index("OBS"):]
    assert "LAYER li1" in pin and "RECT 0.000 0.000 0.170 0.500" in pin and "met1" not in pin
    assert "RECT 0.000 0.000 1.000 0.140" in obs and "0.170 0.500" not in obs
    assert "RECT 2.000 0.000 2.170 0.500" in obs          # other li1 stays obstruction
    assert flow.pins_on_layer(out, full) == out           # an li1 pin is left as it is
