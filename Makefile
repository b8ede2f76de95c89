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
CROSS_CONFIG  := runs/crossings.toml
CROSS_CORNERS := x_ff_lv_hot x_ff_hv_hot x_ss_bcs_cold x_ff_wcs_cold
CROSS_RANGED  := rin pm servo delay func
CROSS_OUT     := build/signoff/crossings
export PDK := ihp-sg13g2
KLAYOUT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup demo test unit signoff pending layout layout-png sim mc-long nodeset crossings schematic-sweep bench-times model-params flow datasheet plots clean

all: test

# ---- setup -------------------------------------------------------------------
# checks the project's tools are here;
# installs nothing by hand
setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the sign-off command signoff is not installed"; exit 1; }
	@command -v python3 >/dev/null || { echo "setup: python3 is not installed"; exit 1; }
	@command -v iverilog >/dev/null || { echo "setup: Icarus Verilog (iverilog) is not installed"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@echo "setup: ngspice, signoff, python3, iverilog and ihp-sg13g2 found"

# ---- demo --------------------------------------------------------------------
# func and delay at tt, both ranges, extracted
# buffer and discriminator; the 1-PE table from
# that run; an unmet row still exits 0 (signoff
# prints its verdict), a run or figure missing
# fails (tools/demo_table.py)
DEMO_OUT := build/demo
demo: setup layout
	rm -rf $(DEMO_OUT)
	-signoff sim signoff/snitra.toml func delay --corner tt -j 2 --out $(DEMO_OUT)
	python3 tools/demo_table.py $(DEMO_OUT)

# ---- test --------------------------------------------------------------------
# measurement tests, signoff run per configuration, open list
test: setup unit signoff pending

# measurement tests, the crossings table's, the nodeset tool's, the
# model's and the logic bench's tests, then the noise waveform's
# generator check
unit:
	python3 tests/run_tests.py
	python3 tests/table_tests.py
	python3 tests/nodeset_tests.py
	python3 tests/demo_tests.py
	python3 tests/model_tests.py
	python3 tests/logic_tests.py
	python3 tests/flow_tests.py
	python3 tests/datasheet_tests.py
	python3 tools/mk_tail_noise.py --check

# signoff run, each configuration; CI draws the GDS first
signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# open list
pending:
	@echo "== signoff/pending (rows, cells and faults still open)"; cat signoff/pending

# ---- layout ------------------------------------------------------------------
# each drawn block into build/gds/, kit PCells
layout:
	$(KLAYOUT) -r layout/sn_buffer.py
	$(KLAYOUT) -r layout/sn_disc.py

# layout pictures for doc/
layout-png:
	$(KLAYOUT) -rd png=doc/sn_buffer_layout.png -r layout/sn_buffer.py
	SN_DISC_PNG=doc/sn_disc_layout.png $(KLAYOUT) -r layout/sn_disc.py

# ---- designing ---------------------------------------------------------------
# one bench, one corner: make sim BENCH=jitter CORNER=ss_hot
sim: setup layout
	signoff sim signoff/snitra.toml $(BENCH) --corner $(CORNER)

# long mismatch run, 300 samples at tt; runs/mc-long.txt keeps
# its output, failures too
mc-long: setup layout
	@mkdir -p runs
	signoff sim signoff/snitra.toml mc --corner tt --samples 300 2>&1 | tee runs/mc-long.txt

# the mismatch bench's operating-point guesses: sample 1 at tt and at
# ss_cold in both ranges (signoff runs two samples at least), extracted
# blocks; rerun after a circuit or layout change (a stale guess costs
# only the gmin stepping it saves)
nodeset: setup layout
	rm -rf build/ns
	signoff sim signoff/snitra.toml mc --corner tt,ss_cold --samples 2 --out build/ns
	python3 tools/mk_nodeset.py $(foreach c,tt ss_cold,$(foreach r,0 1,build/ns/spec/mc/$(c)_range_b_$(r)_sample_1))

# corner crossings, once outside CI: each block's shortest bench at
# each crossing of runs/crossings.toml, one run at a time; the log
# keeps every line, misses too; doc/corners.rst gets the table
crossings: setup layout
	@mkdir -p runs
	@{ dirty=$$(git status --porcelain -- circuits benches runs/crossings.toml \
	      | awk '{print $$2}' | paste -sd' ' -); \
	  echo "# crossings: started $$(date -u +%Y-%m-%dT%H:%MZ) at commit $$(git rev-parse --short HEAD)$${dirty:+; uncommitted: $$dirty}"; \
	  for c in $(CROSS_CORNERS); do \
	    for b in $(CROSS_RANGED); do \
	      for r in 0 1; do \
	        echo "== $$b $$c range_b=$$r"; \
	        signoff sim $(CROSS_CONFIG) $$b --corner $$c --at range_b=$$r -j 1 \
	          --out $(CROSS_OUT)/$$c/$$b-$$r; \
	        echo "== exit $$?"; \
	      done; \
	    done; \
	    echo "== cmfb $$c"; \
	    signoff sim $(CROSS_CONFIG) cmfb --corner $$c -j 1 --out $(CROSS_OUT)/$$c/cmfb; \
	    echo "== exit $$?"; \
	  done; } 2>&1 | tee runs/crossings.log
	python3 tools/crossings_table.py runs/crossings.log --config $(CROSS_CONFIG) --doc doc/corners.rst

# every bench but mc on the schematics, at each row's corners:
# the schematic column of the README's table
schematic-sweep: setup layout
	signoff sim signoff/snitra.toml func jitter delay walk rin pm servo cmfb power tail model \
	  --schematic --samples 0 --out build/schematic

# the model's default parameters (model/sn_channel_params.svh): the
# model bench at tt, range A's run, extracted blocks; rerun after a
# circuit or layout change
MODEL_OUT := build/model-params
model-params: setup layout
	rm -rf $(MODEL_OUT)
	signoff sim signoff/snitra.toml model --corner tt --at range_b=0 -j 1 --out $(MODEL_OUT)
	cp $(MODEL_OUT)/spec/model/tt_range_b_0*/sn_channel_params.svh model/sn_channel_params.svh

# wall and summed time per bench, last whole run
bench-times:
	python3 tools/bench_times.py build/signoff/snitra

# the register through the stock OpenROAD flow,
# timed at slow and fast (flow/flow.py)
flow:
	python3 flow/flow.py build/flow

# ---- datasheet ---------------------------------------------------------------
# doc/datasheet.rst from the last whole run and the schematic
# sweep; RUN and SCH_RUN name them in the text:
#   make datasheet RUN="the whole run of .ci/run on a clean clone of X"
RUN_DIR ?= build/signoff/snitra
SCH_DIR ?= build/schematic
datasheet:
	@test -n "$(RUN)" -a -n "$(SCH_RUN)" || { echo "datasheet: give RUN=... and SCH_RUN=... (the runs' names)"; exit 1; }
	python3 tools/datasheet.py $(RUN_DIR) "$(RUN)" $(SCH_DIR) "$(SCH_RUN)"

# the datasheet's plots into doc/; matplotlib from PyPI into a
# folder of its own (build/plotenv), so an empty HOME serves
PLOTENV := build/plotenv
plots:
	@test -n "$(RUN)" || { echo "plots: give RUN=... (the run's name)"; exit 1; }
	test -x $(PLOTENV)/bin/python || python3 -m venv $(PLOTENV)
	$(PLOTENV)/bin/python -c 'import matplotlib' 2>/dev/null || $(PLOTENV)/bin/pip install --quiet matplotlib
	$(PLOTENV)/bin/python tools/plots.py $(RUN_DIR) "$(RUN)"

# ---- clean -------------------------------------------------------------------
clean:
	rm -rf build
