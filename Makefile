# ==============================================================================
# Makefile -- Snitra targets around the sign-off command
# ==============================================================================
# ---- settings ----------------------------------------------------------------
# signoff (installed on the machine) judges every figure; these
# targets only run it; only its last line SIGNOFF PASS is a sign-off
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCH ?= func
CORNER ?= tt
export PDK := ihp-sg13g2

.PHONY: all setup demo test unit signoff pending sim mc-long bench-times clean

all: test

# ---- setup -------------------------------------------------------------------
# checks the project's tools are here;
# installs nothing by hand
setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the sign-off command signoff is not installed"; exit 1; }
	@command -v python3 >/dev/null || { echo "setup: python3 is not installed"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@echo "setup: ngspice, signoff, python3 and ihp-sg13g2 found"

# ---- demo --------------------------------------------------------------------
# main function and delay at tt, both ranges,
# from the schematic
demo: setup
	signoff sim signoff/snitra.toml func --corner tt
	signoff sim signoff/snitra.toml delay --corner tt

# ---- test --------------------------------------------------------------------
# measurement tests, signoff run per configuration, open list
test: setup unit signoff pending

# measurement tests
unit:
	python3 tests/run_tests.py
	python3 tools/mk_tail_noise.py --check

# signoff run, each configuration
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# open list
pending:
	@echo "== signoff/pending (rows, cells and faults still open)"; cat signoff/pending

# ---- designing ---------------------------------------------------------------
# one bench, one corner: make sim BENCH=jitter CORNER=ss_hot
sim: setup
	signoff sim signoff/snitra.toml $(BENCH) --corner $(CORNER)

# long mismatch run, 300 samples at tt; runs/mc-long.txt keeps
# its output, failures too
mc-long: setup
	@mkdir -p runs
	signoff sim signoff/snitra.toml mc --corner tt --samples 300 2>&1 | tee runs/mc-long.txt

# wall and summed time per bench, last whole run
bench-times:
	python3 tools/bench_times.py build/signoff/snitra

# ---- clean -------------------------------------------------------------------
clean:
	rm -rf build
