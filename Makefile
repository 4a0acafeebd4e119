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

setup: ## install the Python packages the project imports; check the EDA tools and the kit
	$(PYTHON) -m pip install -q -e .
	$(PYTHON) -m avlint.doctor

test: ## run the test suite (tool-dependent tests fail instead of skipping when CI=true)
	$(PYTHON) -m pytest -q

cells: ## generate build/<cell>/<cell>.mag and .gds (CELLS=name ... to pick)
	$(AVLINT) build $(CELLS)

drc: ## Magic drc(full) and the kit's KLayout deck, between taps and in the abutment array
	$(AVLINT) drc $(CELLS)

lvs: ## netgen LVS of Magic's extraction against the hand CDL
	$(AVLINT) lvs $(CELLS)

sim: ## post-extraction conversion at tt and ss, full and stated swing
	$(AVLINT) sim $(CELLS)

clean: ## remove build/
	rm -rf build

.PHONY: help setup test cells drc lvs sim clean
