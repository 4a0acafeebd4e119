"""Readers of a cell's views, each through a real parser.

    gds.py      GDS            klayout.db (flattened per layer, normalised to 1 nm)
    lef.py      LEF            klayout.db's LEF reader for geometry; a small tokenizer for the
                               macro header fields KLayout does not keep (SITE, DIRECTION, USE)
    liberty.py  Liberty        the PyPI package liberty-parser, on one cell's group at a time
    verilog.py  Verilog        Yosys `read_verilog -specify -lib` + `write_json`
    mag.py      Magic .mag     checked line by line as Magic reads it; port class/use of labels
                               (the only .mag facts the checks need)
    downstream.py  the library's own LEF, Liberty and Verilog as OpenROAD and Yosys read them
    cell.py     where a cell's views lie (our cells, kit cells, damaged cases) and the per-run cache

Every reader raises model.BadInput(path, what) on a missing or malformed file, naming the
line where the file has one.
"""
