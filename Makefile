# avlint: QA kit and add-on cells for sky130_fd_sc_hd.  `make help` lists the targets.
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := help

PYTHON ?= python3
AVLINT := $(PYTHON) -m avlint.cli
CELLS ?= all

help: ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-12s %s\n", $$1, $$2}'

deps: ## pip-install avlint (editable) and the Python packages it imports (pyproject.toml)
	$(PYTHON) -m pip install -q -e .

setup: ## check every tool the project calls (docs/setup.toml), the kit and ORFS; apt-get installs a missing tool's Debian package
	$(PYTHON) -m avlint.doctor

test: ## run the test suite (tool-dependent tests fail instead of skipping when CI=true); results in build/junit.xml
	$(PYTHON) -m pytest -q --durations=12 --junitxml=build/junit.xml

unmet: ## print every aim not met and mission row not built (docs/aims.toml); write reports/unmet.md
	$(AVLINT) unmet --write reports/unmet.md

cells: ## generate build/<cell>/<cell>.mag and .gds (CELLS=name ... to pick)
	$(AVLINT) build $(CELLS)

drc: ## Magic drc(full) and the kit's KLayout deck, between taps and in the abutment array
	$(AVLINT) drc $(CELLS)

lvs: ## netgen LVS of Magic's extraction against the hand CDL
	$(AVLINT) lvs $(CELLS)

hier: ## the block's LVS in miniature: two of every cell in abutted rows, routed in metal, Magic hierarchical extraction vs all our CDL (build/hier/)
	$(PYTHON) -m avlint.hier --drc

sim: ## post-extraction conversion at tt and ss, full and stated swing
	$(AVLINT) sim $(CELLS)

lef: ## write cells/<cell>/<cell>.lef with Magic (committed; a test compares it with a fresh one)
	$(AVLINT) lef $(CELLS)

swing: ## sweep the converters' input swing at tt and ss, then bench them beside the kit's lsbuf at its Liberty point: reports/<cell>.json, reports/converters.md
	$(PYTHON) -m avlint.swing $(filter-out all,$(CELLS))

plots: ## PNG plots under build/plots/: delay and static current against swing; clock-to-Q against offset with the tau fits (from the last make flops)
	$(PYTHON) -m avlint.swing --plots $(filter-out all,$(CELLS))
	@if [ -f build/flops/flops.json ]; then $(PYTHON) -m avlint.flopreport --from build/flops/flops.json --plots-only; \
	else echo "plots: no build/flops/flops.json, so no tau plots: run make flops first"; fi

equiv: ## post-extraction sim against the Verilog models at tt and ss (clocked cells too)
	$(PYTHON) -m avlint.equiv $(CELLS)

check: ## avlint check: our cells against the template (per-cell reports in build/<cell>/)
	$(AVLINT) check $(filter-out all,$(CELLS)) --json build/check.json

pins: ## OpenROAD pin_access of every cell alone at 17 phases in N and FS, beside kit dfxtp_1/dfrtp_1/buf_1: reports/pins.md
	$(PYTHON) -m avlint.pinaccess --report reports/pins.md --json build/pinaccess/pins.json

kitcheck: ## avlint check over every hd cell of the kit (reports/kit.md lists the findings)
	$(AVLINT) check --kit all --json build/kit.json -q

bench: ## speed of the static checks over every hd cell of the kit (cells per second)
	$(PYTHON) -m avlint.bench

clean: ## remove build/
	rm -rf build

.PHONY: help deps setup test unmet cells drc lvs hier sim lef swing plots equiv check pins kitcheck bench clean

CORNERS ?= tt_025C_1v80,ss_100C_1v60
LIBKINDS ?= converter sync flop
lib: ## characterise cells/<cell>/<cell>__<corner>.lib on the RC-extracted netlists (CORNERS=a,b LIBKINDS="converter" to pick kinds)
	$(PYTHON) -m avlint.charlib $(CELLS) --corners $(CORNERS) --kind $(LIBKINDS)

sta: ## OpenSTA: each cells/*/*.lib reads without Warning/Error and times between kit buf_1 cells
	$(PYTHON) -m avlint.tools.sta

libmodel: ## give the committed Liberty today's tool model (docs/datasheet.toml: footprint, dont_use, level shifter, ff stages) without simulating
	$(PYTHON) -m avlint.charlib $(CELLS) --rewrite

toolmodel: ## what OpenROAD (report_equiv_cells, the resizer) and Yosys (dfflibmap, Liberty = Verilog proof) make of our Liberty
	$(PYTHON) -m avlint.toolmodel

.PHONY: lib sta libmodel toolmodel

# tau (the slowest bench) for every cell but the level-shifting ones (never: see
# avlint/flopbench.py our_cell); FLOPNOTAU="cell ..." skips it for those cells.  A tau job
# took 6-62 min per cell at tt here (the three-flop chains the longest); build/flops/jobs keeps each
# job, so only cells whose netlist or bench changed run again
FLOPNOTAU ?=
FLOPWORKERS ?= 7
# tau at tt only (the aims compare tau at tt); FLOPTAUCORNERS= benches it at every corner
FLOPTAUCORNERS ?= tt_025C_1v80
flops: ## flop/synchroniser benches at tt and ss with kit dfxtp_1/dfrtp_1: reports/<cell>.json, reports/flops.md, build/plots/<cell>_tau.png
	$(PYTHON) -m avlint.flopreport --workers $(FLOPWORKERS) $(if $(strip $(FLOPNOTAU)),--no-tau $(FLOPNOTAU)) $(if $(strip $(FLOPTAUCORNERS)),--tau-corners $(FLOPTAUCORNERS))

.PHONY: flops

block: ## the block: ORFS (sky130hd) on block/ with every cell, then sign-off (route DRC, Magic/KLayout DRC, LVS, OpenSTA tt/ss, the SDC against docs/datasheet.toml): reports/block.md
	$(PYTHON) -m avlint.block --report reports/block.md

.PHONY: block
