# avlint

A QA kit for SKY130 row-cell libraries, and the add-on cells it was proved on: level
converters and synchronisers that drop into `sky130_fd_sc_hd` designs crossing voltage and
clock domains.  Every cell is generated (Python writes Magic `.mag`, Magic writes GDS),
checked in DRC (Magic `drc(full)` and the kit's KLayout deck), LVS (netgen against a
hand-written CDL), simulated after RC extraction against its Verilog model, characterised
into Liberty by our own characteriser, and checked by `avlint check`.

## Set-up (a fresh machine of this kind: Debian, EDA tools on PATH, the kit in `$PDK_ROOT`)

    make deps       # pip-installs avlint (editable) and every Python package it imports (pyproject.toml)
    make setup      # checks every tool the project calls (docs/setup.toml: magic netgen ngspice
                    # libngspice klayout openroad sta yosys iverilog vvp make git), $PDK_ROOT/sky130A
                    # and OpenROAD-flow-scripts at $FLOW_HOME; a missing tool with a Debian package
                    # is installed with apt-get (as root), anything else is named and it stops

`.ci/run` runs exactly these two, then `CI=true make test` (below) and prints the unmet
list.  It passes with an empty `HOME`.

avlint checks the library it is run in: the nearest folder at or above the current one that
holds an `avlint.toml` (its `[library]` names the template, the cell folders and the build
folder), or `avlint --root DIR ...`, or `$AVLINT_ROOT`; never its own install folder.
Installed with pip elsewhere, `cd my-library && avlint check` checks `my-library`.

## The tests

    make test       # pytest into build/junit.xml (about 32 min on 2 cores; CI=true: a missing tool fails)

## The main job

    make cells drc lvs sim          # every cell; CELLS="avls_ss_1 avsync2_1" to pick
    avlint check [CELL|DIR ...] [--json FILE] [--kit CELL ... | --kit all]

| target | what it does |
|---|---|
| `make cells` | `build/<cell>/<cell>.mag` (written by the generator, byte-identical run to run) and `build/<cell>/<cell>.gds` (written by Magic from that .mag): the layout we ship, labelled at its ports only (pin shape on the layer's pin datatype plus text, as the kit's GDS writes them); `build/<cell>/bench/<cell>.mag`: the same geometry plus the generator's internal net labels (the first flop's master nodes `f0_m`, `f0_mb`), which the benches extract so that the tau bench can probe `f0_mb` (a test proves the two differ only in those labels) |
| `make drc` | the cell between two `tapvpwrvgnd_1`, and in an abutment array (the cell beside itself both ways, beside `inv_1` and `dfxtp_1`, flipped rows above and below, taps as the flow places them) built as `.mag` in batch: Magic `drc(full)`, and `sky130A_mr.drc` (feol, beol, offgrid on) on a GDS that places each cell's own GDS as a placer would; both judged by counting violations |
| `make lvs` | Magic extraction against `cells/<cell>/<cell>.cdl`, netgen with the kit's `sky130A_setup.tcl`; a property error, a port error or a failed match fails.  Helper subcircuits are named `<cell>__<helper>`, so all our CDL files read as one library (a test matches every cell against their concatenation) |
| `make hier` | the block's LVS in miniature (`avlint/hier.py`, settings `benches/hier.toml`): two of every cell in abutted rows (N and FS, mirrored copies, kit taps), each signal pin routed in metal from an on-grid access point to channels, extracted hierarchically by Magic from our GDS and compared by netgen with all our CDL files and the kit's SPICE; Magic DRC of the top |
| `make sim` | converters on their RC-extracted netlists at tt (25 C, 1.80 V) and ss (100 C, 1.60 V): full swing and stated swing convert, one sweep step (12.5 mV) below the stated swing does not (`benches/convert.toml`; levels judged in integer microvolts, delays in 0.1 ps) |
| `make equiv` | every cell on its RC-extracted netlist against its Verilog model, tt and ss (clocked cells: latency and reset), after a check of that netlist for floating nodes (`avlint/floating.py`: float.1 a net with no DC path to a port through resistors and channels that can turn on, i.e. gates driven only through capacitance; float.2 a net touching one device terminal and nothing else), which fails the cell before any simulation; the level-shifting synchronisers also one sweep step below their stated D swing, in the same deck, where they must disagree |
| `make lef` | `cells/<cell>/<cell>.lef` written by Magic (`lef write -toplayer`; a pin net that also runs on met1 keeps its li1 as the port) |
| `make lib` | `cells/<cell>/<cell>__{tt_025C_1v80,ss_100C_1v60}.lib` by `avlint/charlib.py` for every cell (`LIBKINDS=converter` for the converters alone: 78 s on 2 cores here; the ten clocked cells took about 3 h on 8 cores, the level-shifting synchronisers' constraint bisections being the longest sessions; measured last on a loaded 8-core machine (`--jobs 8`), avsync3rn_1 with avlssync2rn_1 took 8368 s wall: avlssync2rn_1's constraint sessions 61-70 min each (4 per corner), its tables 55-61 min, avsync3rn_1's constraint sessions 13-17 min, its tables 41-44 min; `--reuse` reads back every session whose deck and log are unchanged, `--replay` rebuilds the files from the last run's logs without simulating) |
| `make sta` | OpenSTA reads every Liberty file (any Warning fails) and times each cell between kit buffers |
| `make libmodel` | the committed Liberty given today's tool model (footprint, dont_use, level shifter, ff per stage: see "Liberty the tools cannot misuse") without simulating, tables and hash untouched |
| `make toolmodel` | what OpenROAD (`report_equiv_cells`, the resizer on a placed probe) and Yosys (`dfflibmap` with only our Liberty, Liberty function against the Verilog model) make of our Liberty (settings `benches/toolmodel.toml`; 7 s) |
| `make swing` | the converters' input-swing sweep at tt and ss, then every converter beside the kit's lpflow_lsbuf_lh_isowell_tap_1 (RC-extracted from the kit's layout, LOWLVPWR at VPWR) at that cell's Liberty point (A 50 ps, X 9.2 fF, full swing; thresholds and energy convention read from the kit's Liberty; one deck per corner, `benches/kitpoint.toml`): delay, energy per edge, DC static current A low/high (`python -m avlint.swing --kit-point` runs that bench alone: 58 s here, two ngspice on a loaded machine): `reports/<cell>.json`, `reports/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1.json` (beside its Liberty), `reports/converters.md` |
| `make flops` | clock-to-Q, setup, hold (tt and ss), tau and MTBF (tt) of the flops and synchronisers beside the kit's dfxtp_1/dfrtp_1, RC-extracted from the kit's own layout by the same Magic extraction (`build/kit/`; their pre-layout netlists run beside for context, rows `__prelayout`): `reports/<cell>.json`, `reports/flops.md`; each bench job's result is kept in `build/flops/jobs/`, so an interrupted run resumes |
| `make plots` | PNGs under `build/plots/`: delay and static current against swing; clock-to-Q against offset with the tau fit (after `make flops`) |
| `make pins` | OpenROAD's own pin access (`pin_access`, sky130hd platform rows and tracks) on every cell alone at x = k * 0.46 um (k = 0..16) in N and FS rows: the fewest access points per signal pin over the 34 placements, beside the kit's dfxtp_1, dfrtp_1 and buf_1, in `reports/pins.md` (settings `benches/pinaccess.toml`); exit 1 if any signal pin has none (25 s on 2 cores) |
| `make block` | the block (`block/`, see `block/README.md`): a design of our own with two asynchronous clock domains, about 1,000 kit cells and 50 instances of our 16 cells (3 or more each, where a user puts them), through OpenROAD-flow-scripts (platform sky130hd; our LEF, GDS and Liberty at tt and ss as additional views; `OR_SEED` fixed; one hook: dont_touch on low-swing and converter output nets), then signed off by `avlint/blocksignoff.py`: route DRC per iteration, Magic drc(full) on the flattened merged GDS and the kit's KLayout deck (pin shapes drawn), LVS (Magic `extract unique notopports` against netgen: the kit's spice, our CDL library, `write_verilog -include_pwr_gnd`), OpenSTA at each corner of `docs/datasheet.toml [block]` with an OpenRCX SPEF of the corner's RC, and the SDC the flow wrote compared value by value with the datasheet: `reports/block.md`, `reports/block.json`; exit 1 while any check or design rule is not clean (about 4 min on 2 cores: ORFS 172 s, sign-off 67 s) |
| `make check` / `make kitcheck` / `make bench` | `avlint check` on our cells / on every kit hd cell (`reports/kit.md`) / its speed |

Every step prints one line per cell and writes `build/<cell>/<N>_<step>.json`.

## The unmet list: `make unmet`

    make unmet      # print every aim not met and every mission row not built; write reports/unmet.md
    avlint unmet [--junit build/junit.xml] [--strict] [--write FILE] [--aims FILE] [--root DIR]

The aims and the mission's rows are data, `docs/aims.toml` (schema in `avlint/aims.py`):
each `[[row]]` names the figure or feature, its cells and corners, where the measured value
comes from (a `[fields.<name>]`: a JSON field of a committed report under `reports/`, or a
file that must exist) or the pytest node that proves it (`test = "tests/<file>.py::<function>"`,
`[{cell}]` for a cell's parametrisation), the target and the compare (`<= < >= > == exists`;
`per` divides by a reference figure, `require` names the conditions the report must state,
`same` two fields that must agree, e.g. the run that wrote both reports).  The reports
read the same rows: `avlint/flopreport.py` takes its tau, area and clock-to-Q aims from
there.  Ratios against the kit read `reports/kit_flops.json` (the kit's dfxtp_1 extracted
from its layout, benched in the same `make flops` run as our cells).

Each row instance is **met** (it leaves the list), **not met** (measured, past its target,
shown with its value) or **not built** (the report, field, file or test that would prove it
does not exist, or was measured at other conditions).  Test rows: `make unmet` and the
committed `reports/unmet.md` judge them by existence alone (the suite that checks this file
must pass as a whole for CI to be green); `make test` writes `build/junit.xml`, and `.ci/run`
prints the list after the tests, pass or fail, with each test row judged by that run's
result (a failed, skipped or unrun test stays listed).  `avlint unmet` exits 0 whatever the
list holds (printing it never fails CI), 1 with `--strict` while it holds a row, 2 on a
malformed aims file, report or JUnit file (file and fault named, nothing written).

`reports/unmet.md` is the committed copy: a test fails when it differs from a fresh
computation, so a commit that changes a report or a row runs `make unmet` and commits the
list with it. **No release is tagged while the list holds a row**: a tag is cut only where
`avlint unmet --strict --junit build/junit.xml` exits 0 after a green `make test`. The row
`ci.time` reads `reports/ci.json`: `.ci/run` writes `build/ci.json` (wall time, cores,
pass), a 2-core run's copy is committed.

## The cells

| cell | what | pins |
|---|---|---|
| avls_conv_1 | conventional single-supply up-converter (baseline) | A, X |
| avls_ss_1/2/4 | two-stage single-supply up-converter (diode-fed stage one, cross-coupled stage two) | A, X |
| avls_sslvt_1/2 | the same with an nfet_01v8_lvt input | A, X |
| avsync2_1/2, avsync3_1 | two/three-flop synchronisers sharing one clock buffer | CLK, D, Q |
| avsync2rn_1, avsync3rn_1 | the same with active-low asynchronous reset | CLK, D, RESET_B, Q |
| avmhdff_1/2, avmhdffrn_1 | metastability-hardened D flip-flops | CLK, D, [RESET_B], Q |
| avlssync2_1, avlssync2rn_1 | level-shifting synchronisers: a converter front end and two flops | CLK, D, [RESET_B], Q |

Each `cells/<cell>/` holds `gen.py`, `<cell>.cdl` (hand), `<cell>.v` (hand, with specify),
`<cell>.lef`, `<cell>__<corner>.lib`, `cell.toml` (what the benches need: kind, pins, the
stated swing) and a README with the circuit and sizing.  Measured figures:
`reports/converters.md`, `reports/flops.md`, `reports/<cell>.json`.

## Liberty the tools cannot misuse

Beyond its tables, every `cells/<cell>/<cell>__<corner>.lib` tells the tools what the cell is
(`avlint/libmodel.py`; data in `docs/datasheet.toml` `[liberty.model]`, `[liberty.footprints]`
and the cell's `cell.toml`):

| attribute | on | why (measured here, `make toolmodel`, `tests/test_52_tool_model.py`) |
|---|---|---|
| `cell_footprint` | every cell: one per family, `avls_ss` (avls_ss_1/2/4), `avls_sslvt` (avls_sslvt_1/2), `avsync2` (avsync2_1/2), `avmhdff` (avmhdff_1/2), every other cell alone; library `in_place_swap_mode : match_footprint` | a family is the drive strengths of one circuit at one stated input swing: a tool that matches footprints sizes only within it |
| `dont_use : "true"` | every cell | our cells are placed by hand, never chosen.  OpenSTA leaves a dont_use cell out of its equivalence classes, so OpenROAD's resizer swaps no instance of ours (nor anything into one), and Yosys `dfflibmap` maps no flop onto one.  Without it, `repair_design` and `repair_timing` turned avls_ss_1 into the kit's clkbuf_4 and avls_conv_1 into clkbuf_1 (a converter is X = A, one class with the kit's 30 buffers), and avmhdff_1 is one class with the kit's dfxtp_1 |
| `is_level_shifter`, `level_shifter_type : "LH"`, `input_voltage_range(<stated swing>, VPWR)`, `output_voltage_range(VPWR, VPWR)`, `level_shifter_data_pin` on A / D | the converters and the level-shifting synchronisers (`cell.toml [swing]`) | as the kit writes its lpflow_lsbuf cells.  OpenROAD then counts the cell as no buffer: `remove_buffers` (ORFS floorplan, timing-driven global placement) and `repair_timing`'s unbuffer move leave it.  dont_use alone does not: without these attributes `remove_buffers` deleted all six converters |
| one `ff` group per stage (`S1` <- D, `S2` <- S1, `IQ` <- last; Q = IQ) | the synchronisers | the true function: Q is D after 2 or 3 CLK edges.  As one ff group with next_state D (the form before) Yosys `dfflibmap` mapped a plain DFF onto avsync2_1, and OpenSTA put every clocked cell in one class with the kit's dfxtp/dfrtp.  Now each synchroniser's Liberty alone, even without dont_use, holds no single flop; OpenSTA's classes split by stage count; Yosys proves each file's function equal to the Verilog model |

Why a chain of ff groups and not the alternatives: it states the synchronisers' true function
in the form every tool here reads (OpenSTA's sequentials, Yosys `read_liberty` and
`dfflibmap`), so it holds even where dont_use is lifted or ignored; a statetable is the form
for cells a chain of ff groups cannot state, and dont_use alone would leave the function
false (a tool that ignores dont_use would still find a one-edge flop) and the converters
removable.

What each tool says now (tt, the kit's Liberty read beside ours):
`report_equiv_cells` (with or without `-all`) lists every cell of ours alone;
on copies without dont_use, `report_equiv_cells -match_cell_footprint` lists exactly the
families above; the resizer probe (one instance of each cell between kit flops, a 0.3 pF load
on each output, a 2 ns clock; `remove_buffers`, `repair_design`, `repair_timing -setup
-sequence unbuffer,sizeup,swap,vt_swap`) keeps every instance of ours with its own master;
Yosys `dfflibmap` with only our Liberty maps no flop onto any cell of ours (without dont_use:
only onto avmhdff_1 / avmhdffrn_1, true flops).

What a user must know:
- Read our Liberty as it is.  `DONT_USE_CELLS` for our cells is no longer needed (harmless).
- Converters need no `dont_touch` against buffer removal or resizing any more.  What remains:
  Yosys deletes a hand-instantiated cell whose output is unused (`(* keep *)` on it), and
  `dont_touch` on a clocked instance makes CTS abort (ODB-0370): never on a synchroniser.
- Sizing within a family (avls_ss_1 -> avls_ss_4) needs a Liberty without dont_use
  (`[liberty.model] dont_use = false`, then `make libmodel`, into a copy for that flow) AND
  footprint matching (`MATCH_CELL_FOOTPRINT=1` in ORFS, `-match_cell_footprint` in OpenROAD):
  measured, repair_design then sized avls_ss_1 to avls_ss_4 and touched no other cell of ours.
  OpenROAD's `unset_dont_use` does not do it (the classes are made from the Liberty at
  link time: repair_design left avls_ss_1 as it was).  Without footprint matching a Liberty
  without dont_use lets the resizer put a kit buffer in a converter's place: never use one so.
- Level-shifter modelling: the tables hold at the stated (lowest) swing of A or D
  (`input_voltage` group, `input_voltage_range`); OpenSTA does not compare a driver's swing with
  it: the low domain must swing at least that much.  A converter's A -> X rise at that swing is
  39-43 ns at tt and 45-49 ns at ss (avls_conv_1: 3.0 / 6.0 ns), and avls_conv_1's X rise
  transition is 1.75-11.9 ns at tt (1.92-12.2 ns at ss), past the kit flops' 1.5 ns
  max_transition at every table point.  Those are the cells, told truly; no attribute makes
  them faster: time a converter path as the protocol allows (the block's multicycle bus).
- The model is written by the characteriser and applied to the committed files without
  simulating by `make libmodel` (`python3 -m avlint.charlib --rewrite`): each file is read back
  into the writer's data (`readers/liberty.py writer_data`), refused unless the writer gives
  it back byte for byte, given today's model and written again, so no table and no header line
  moves.  The header's `avlint-inputs-sha256` covers the characterisation inputs only (netlist,
  bench template, char.toml, corner, cell.toml); the model block, from docs/datasheet.toml, is
  held current by `test_committed_liberty_carries_todays_model` (`--rewrite --check` says the
  same).

## Layout of the repository

    template/sky130_hd.toml   the row template, measured from the kit (`avlint template --measure`)
    layout/                   drawing library: geom (.mag writer), draw (frame, transistor chains,
                              contacts, wires, pins), rules (process rules); floorplans: ss
                              (converters), flop (clock buffer, flops), sync (cells of flops)
    cells/<cell>/             the views of one cell
    benches/                  corners, the conversion bench, characterisation and flop benches
    docs/datasheet.toml       the datasheet's bounds the checks read (rise/fall ratio), the Liberty
                              tool model (footprint families, dont_use, level-shifter type), the
                              block's timing spec ([block]: clocks, I/O, derates, limits, corners)
    docs/aims.toml            the aims and mission rows the unmet list judges (make unmet)
    avlint/                   the QA kit: cli, flow (build/drc/lvs/lef), sim, equiv, swing, charlib,
                              libmodel, toolmodel, flopbench, checker + checks/, readers/, tools/
                              (magic, netgen, ngspice, libngspice, klayout, sta, openroad, yosys drivers)
    tests/                    test_00_* (no tools) ... test_60_* (flop benches), test_70_block (the block); damage/ scripts
                              write bad copies at test time (no layout is committed);
                              cases/limits.py: every gate one grid step past its limit and at it
                              (recipes in cases/<cell>-<damage>/case.toml, damaged LEF/CDL beside)
    block/                    the block: avblock.v, avblock.sdc (numbers from docs/datasheet.toml
                              [block]), ORFS config.mk, hooks/, flow.toml (make block)
    reports/                  short committed reports
    build/                    everything built (git-ignored)

## `avlint check`: invariants and parsers

One module per invariant in `avlint/checks/`, each with rule ids (`grid.1 : vertex off the
0.005 um grid : (1.2325, 0.34)`); thresholds come from `template/sky130_hd.toml`, the
rise/fall bound from `docs/datasheet.toml`.  Exit 0 clean, 1 on any violation, 2 on bad input.

- grid; abutment (self, mirrored, beside inv_1, dfxtp_1, tapvpwrvgnd_1, flipped row; implant
  edges and width/space/notch of nwell, nsdm, psdm, hvtp, lvtn); wells (nwell edge to edge,
  pfets in nwell, areaid.standardc, tap reach); pins (pins.1: an mcon on an li1 track
  crossing x = 0.23 + 0.46i, y = 0.17 + 0.34j inside each signal pin, clear of other li1,
  none shared; pins.4: the router's li1-to-met1 via lands, its met1 pad (tech LEF L1M1_PR*,
  0.23 um narrow side) and exit wire 0.14 um from every foreign met1, at one of the points
  OpenROAD's pin access tries, in R0 and MX; pins.5: the same landing at a pins.1 track
  crossing, the rule our cells are held to); LEF against layout; labels (every GDS text names a pin: a block's extraction
  makes a subcell's text a port; every pin has a pin-datatype shape under its label);
  Liberty against Verilog (pins, arcs, rise/fall ratio bound).
- Parsers, as strict as the tools that read the file downstream: KLayout (`klayout.db`) for
  GDS and LEF geometry; our LEF statement reader (every statement ends in `;`, every
  MACRO/PIN/PORT/OBS has its END); `liberty-parser` (PyPI) for Liberty, faults given at the
  file's own line; Yosys (`read_verilog -specify`, `write_json`) for specify blocks; our .mag
  reader (every line as Magic's reader takes it).  Our own cells' views are also read by the
  tools that use them (`avlint/readers/downstream.py`): OpenROAD `read_lef` after the kit's
  tech LEF and `read_liberty`, Yosys `read_slang`; what they reject is bad input.

Bad input (a missing, empty, truncated or malformed view; an unknown cell; a GDS whose top
cell is another) is exit 2 with the file and the fault named, before any check runs, and
leaves no report behind.  The same holds for `avlint build/drc/lvs/lef`: each tool's own
word counts (Magic's "format error", a cell that "couldn't be read", "nothing here to
extract"; netgen's "Cannot find cell"; the KLayout deck's ERROR lines), each step runs in a
folder emptied for it (`build/<cell>/{drc,lvs,lef}/`) and first removes its old record
`build/<cell>/<N>_<step>.json`, so nothing stale stands in for a fresh result.  `avlint lef`
and the Liberty writer refuse a result that lost a pin, its SIZE, its CLASS or a table, and
replace the committed file only through a checked temporary file
(`tests/test_13_bad_runs.py`, `tests/test_14_bad_views.py`: one test per row, each in a
scratch copy of the library).

Report JSON (one schema, `avlint/report.py`): per cell `{cell, ok, checks: [{check, ok, notes,
violations: [{rule, message, value, where}]}]}`; `--json FILE` holds `{schema:
"avlint-check/1", template, cells: [...], totals}`.

## Simulation

Every ngspice run (batch decks, pipe-mode sessions, libngspice sessions) starts in a run folder
whose `.spiceinit` is written by `avlint/tools/ngspice.py spiceinit()`: the kit's spinit plus
`set num_threads=1` from `benches/ngspice.toml`.  ngspice's default OpenMP threads
oversubscribe a small machine (two runs of one deck on 2 cores: 59.8 s against 6.1 s); a test
fails any module that starts ngspice another way.

ngspice runs with the kit's `libs.tech/combined/sky130.lib.spice`.  Benches that bisect
(swing, tau, setup/hold) use libngspice through ctypes (`avlint/tools/libngspice.py`): one
session per corner loads the models once and takes run after run; corners run in parallel
processes.

## Tools

magic 8.3, netgen 1.5, ngspice 45 (and libngspice), KLayout 0.30, Yosys, OpenROAD/OpenSTA,
Icarus Verilog, the sky130A kit in `$PDK_ROOT`, all used where they lie; no kit file is
copied into the repository.  Every tool the issues name is served here.
