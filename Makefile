# The package runs in its own virtual environment under build/, made from pyproject.toml with the
# exact versions of constraints.txt, so that nothing left on the machine decides a build.
BASE_PYTHON ?= python3
VENV ?= build/venv
PYTHON ?= $(VENV)/bin/python
INSTALLED = $(VENV)/.installed

.PHONY: all venv cells views liberty folds twins study mismatch datasheets commit-study block commit-views \
        tune tune-ci test signoff check clean

all: cells views liberty

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml constraints.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -c constraints.txt -e ".[test]"
	touch $@

cells: $(INSTALLED)
	$(PYTHON) -m odrel build
	$(PYTHON) -m odrel check

views: cells
	$(PYTHON) -m odrel views

# Liberty from ngspice on the netlists that signoff extract writes, then Verilog from Liberty
liberty: views
	signoff extract signoff/odrel.toml $$($(PYTHON) -m odrel list)
	$(PYTHON) -m odrel characterize
	$(PYTHON) -m odrel verilog

# fold cases of xor2_1 (every combination of one and two fingers, each region alone at three and four),
# the built ones judged by drc and lvs
folds: $(INSTALLED)
	$(PYTHON) -m odrel folds
	$(PYTHON) -m odrel check build/folds/gds/*.gds
	signoff run signoff/folds.toml --only drc,lvs

# minimum-width twins of every cell and variant, with nfets at 0.36 um (mw) and at 0.42 um (mw42),
# which signoff/twins.toml judges
twins: $(INSTALLED)
	$(PYTHON) -m odrel twins
	$(PYTHON) -m odrel check build/twins/gds/*.gds

# The re-measure bench: each cell at its committed sizes, its twins and the hd neighbours at tt and
# ss, with 64 mismatch copies on the worst arc. Each miss of the sigma target, and each figure
# that strays from the loop's table, must stand on its own row in signoff/pending.
study: $(INSTALLED)
	$(PYTHON) -m odrel study --pending signoff/pending

# The same with 500 copies, outside CI
mismatch: $(INSTALLED)
	$(PYTHON) -m odrel study --copies 500 --out build/mismatch

# Datasheets from the committed Liberty, LEF and study tables; CI compares them with datasheets/
datasheets: $(INSTALLED)
	$(PYTHON) -m odrel datasheets

commit-study:
	@[ -f build/study/compare.md ] || { echo "make commit-study: run make study first" >&2; exit 1; }
	mkdir -p reports
	cp build/study/study.csv build/study/sigma.csv build/study/remeasure.csv build/study/compare.md reports/
	$(PYTHON) -m odrel datasheets --out datasheets

# The routed block: OpenROAD-flow-scripts on sky130hd with the views that `make` built.
# Every run starts from an empty build/block, because the flow does not track our views.
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)

block: $(INSTALLED)
	@for view in build/lef/odrel_dh.lef build/lib build/gds; do \
	    [ -e $$view ] || { echo "make block: $$view is missing; run make first" >&2; exit 1; }; \
	done
	rm -rf build/block
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(NUM_CORES)
	$(PYTHON) -m odrel block-report --out build/block/block.rst

# The tuning loop on every cell and variant: cells/CELL/pareto_VARIANT.csv and the chosen sizes
# in sizes.toml (then make commit-views). About 20 minutes per variant of xor2_1 on eight cores.
tune: $(INSTALLED)
	$(PYTHON) -m odrel tune

# The CI grid of both variants of xor2_1 and their minimum-width versions, end to end, under
# build/. In strict the folded candidates of the grid map onto one finger, the only count that
# builds there, so they collapse into one.
tune-ci: $(INSTALLED)
	$(PYTHON) -m odrel tune xor2_1 --grid ci --out build/tune-ci

commit-views: liberty
	$(PYTHON) -m odrel views --out .
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m odrel verilog --out .

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/twins.toml
	signoff run signoff/odrel.toml

# Run test and signoff in turn, even under -j, so that the verdict is the last line printed.
check: all
	$(MAKE) --no-print-directory block
	$(MAKE) --no-print-directory tune-ci
	$(MAKE) --no-print-directory twins
	$(MAKE) --no-print-directory study
	$(MAKE) --no-print-directory datasheets
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory folds
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
