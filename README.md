# avlint

A QA kit for SKY130 row-cell libraries, and the add-on cells it was proved on: level
converters and synchronisers that drop into `sky130_fd_sc_hd` designs crossing voltage and
clock domains.  Every cell is generated (Python writes Magic `.mag`, Magic writes GDS),
checked in DRC (Magic `drc(full)` and the kit's KLayout deck), LVS (netgen against a
hand-written CDL), simulated after RC extraction, and checked by `avlint check`.

## Set-up (a fresh machine of this kind: EDA tools on PATH, the kit in `$PDK_ROOT`)

    make setup      # pip-installs every Python package avlint imports; names any missing
                    # EDA tool (magic netgen ngspice klayout openroad sta yosys iverilog)
                    # or a missing $PDK_ROOT/sky130A, and stops
    make test       # the test suite (CI runs it with CI=true: a missing tool fails, never skips)

## The main job

    make cells drc lvs sim          # all cells; CELLS="avls_ss_1 avls_conv_1" to pick
    avlint check [CELL|DIR ...] [--json FILE] [--kit CELL ... | --kit all]

- `make cells`: `build/<cell>/<cell>.mag` (written by the generator, byte-identical from run to
  run) and `build/<cell>/<cell>.gds` (written by Magic from that .mag).
- `make drc`: the cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`, and in an abutment array
  (the cell beside itself both ways, beside `inv_1` and `dfxtp_1`, taps between groups, a second
  row flipped) built as `.mag` in batch: Magic `drc(full)` and `sky130A_mr.drc` with feol, beol
  and offgrid on, each judged by counting violations.
- `make lvs`: Magic extraction against `cells/<cell>/<cell>.cdl` with netgen and the kit's
  `sky130A_setup.tcl`; a property error (a W mismatch still prints "match uniquely") fails.
- `make sim`: the RC-extracted netlist at tt (25 C, 1.80 V) and ss (100 C, 1.60 V): each
  converter converts a full-swing and its stated reduced-swing input (benches/convert.toml).
- `avlint check`: the static checks (below), per-cell text and JSON reports; exit 0 clean,
  1 on any violation, 2 on bad input.

Every step prints one line per cell and writes `build/<cell>/<N>_<step>.json`.

## Layout of the repository

    template/sky130_hd.toml   the row template, measured from the kit (`avlint template --measure`)
    layout/                   drawing library (geom: .mag writer; draw: frame, transistor chains,
                              contacts, wires, pins; rules: process rules) and cell floorplans
    cells/<cell>/             gen.py, <cell>.cdl (hand), cell.toml (bench data), README.md
    benches/                  corners, the conversion bench and its criteria
    avlint/                   the QA kit: cli, flow (build/drc/lvs), sim, checker + checks/,
                              readers/, tools/ (magic, netgen, ngspice, klayout drivers)
    tests/                    test_00_* (no tools) ... test_40_* (sim); damage/ scripts write bad
                              copies of cells at test time (tests/cases/ holds none committed)
    reports/                  short committed reports (kit.md)
    build/                    everything built (git-ignored)

## `avlint check`: invariants and parsers

One module per invariant in `avlint/checks/`, each with rule ids (`grid.1 : vertex off the
0.005 um grid : (1.2325, 0.34)`); thresholds come from `template/sky130_hd.toml` and the
datasheet bound from `docs/datasheet.toml`.

- grid, abutment (self, mirrored, beside inv_1, dfxtp_1, tapvpwrvgnd_1, flipped row; implant
  edges and width/space/notch of nwell, nsdm, psdm, hvtp), wells (nwell edge to edge, pfets in
  nwell, areaid.standardc, tap reach), pins (an mcon on an li1 track crossing x = 0.23 + 0.46i,
  y = 0.17 + 0.34j inside each signal pin, clear of other li1, none shared), LEF against layout,
  Liberty against Verilog (pins, arcs, rise/fall ratio bound).
- Parsers: KLayout (`klayout.db`) for GDS and LEF geometry, a LEF statement tokenizer for
  SIZE/SITE/DIRECTION/USE, `liberty-parser` (PyPI) for Liberty, Yosys
  (`read_verilog -specify`, `write_json`) for specify blocks, our .mag reader for port classes.

Report JSON (one schema, `avlint/report.py`): per cell `{cell, ok, checks: [{check, ok, notes,
violations: [{rule, message, value, where}]}]}`; `--json FILE` holds `{schema:
"avlint-check/1", template, cells: [...], totals}`.

## Tools

magic 8.3, netgen 1.5, ngspice 45, KLayout 0.30, Yosys, OpenROAD/OpenSTA, Icarus Verilog, the
sky130A kit in `$PDK_ROOT`, all used where they lie; no kit file is copied into the repository.
