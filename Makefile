PYTHON ?= python3

.PHONY: all cells views commit-views test signoff check clean

all: cells views

cells:
	$(PYTHON) -m odrel build
	$(PYTHON) -m odrel check

views: cells
	$(PYTHON) -m odrel views

commit-views: cells
	$(PYTHON) -m odrel views --out .

# test extra, installed once per change of pyproject.toml
build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

test: build/.deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/odrel.toml

# Run test and signoff in turn, even under -j, so that the verdict is the last line printed.
check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
