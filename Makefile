# Snitra -- make targets. The sign-off command `signoff` (installed on the machine) judges
# every figure; these targets only run it. Only its last line SIGNOFF PASS is a sign-off.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCH ?= func
CORNER ?= tt
export PDK := ihp-sg13g2

.PHONY: all setup demo test unit signoff pending sim mc-long bench-times clean

all: test

# Checks that the tools the project needs are here; installs nothing by hand.
setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the sign-off command signoff is not installed"; exit 1; }
	@command -v python3 >/dev/null || { echo "setup: python3 is not installed"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@echo "setup: ngspice, signoff, python3 and ihp-sg13g2 found"

# The main function and the delay at tt, both ranges, from the schematic.
demo: setup
	signoff sim signoff/snitra.toml func --corner tt
	signoff sim signoff/snitra.toml delay --corner tt

# The measurement tests, then signoff run whole on each configuration, then the open list.
test: setup unit signoff pending

unit:
	python3 tests/run_tests.py

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (rows, cells and faults still open)"; cat signoff/pending

# One bench at one corner while designing: make sim BENCH=jitter CORNER=ss_hot
sim: setup
	signoff sim signoff/snitra.toml $(BENCH) --corner $(CORNER)

# The long mismatch run (300 samples at tt), recorded in runs/mc-long.txt (failures too).
mc-long: setup
	@mkdir -p runs
	signoff sim signoff/snitra.toml mc --corner tt --samples 300 2>&1 | tee runs/mc-long.txt

# Wall and summed run time of each bench of the last whole run.
bench-times:
	python3 tools/bench_times.py build/signoff/snitra

clean:
	rm -rf build
