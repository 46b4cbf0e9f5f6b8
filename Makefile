SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

# ugram keeps its own pool of ngspice workers, so make runs one step at a time
.NOTPARALLEL:

# Debian's Python is used because the pyenv shim on PATH fails where HOME is empty or elsewhere.
SYSTEM_PYTHON ?= /usr/bin/python3

# paths
VENV := .venv
PYTHON := $(VENV)/bin/python
UGRAM := $(VENV)/bin/ugram
INSTALLED := $(VENV)/.installed

# hd cell library
CELLS_HD := mux2_1 dfxtp_1 ebufn_2 nor3_1 nand2_1 inv_1 clkbuf_4 clkbuf_8 clkinv_8
RESULTS_HD := build/char/hd
LIBERTY_HD := lib/ugram_cells_hd__tt_025C_1v80.lib
REPORT_HD := reports/ugram_cells_hd.md

# hd macro
RESULTS_MACRO_HD := build/char/macro_hd
LIBERTY_MACRO_HD := lib/ugram_sram16x1_hd__tt_025C_1v80.lib
MODEL_HD := verilog/ugram_sram16x1_hd.v
# the macro's output arcs alone, whose CLK to DOUT the pulse-width and period runs are held to
OUTPUT_MACRO_HD := build/macro/hd/ugram_sram16x1_hd_output.lib

# bit-cell study
BITCELL := --out reports/ugram_bitcell.md --plots build/bitcell/plots --runs build/bitcell

.PHONY: lib constraints check venv test sample gate mapping array netlist vectors bitcell signoff pending lock clean

# full build
lib: $(INSTALLED)
	$(UGRAM) characterise --library hd --cells $(CELLS_HD) --results $(RESULTS_HD)
	$(UGRAM) liberty --library hd --cells $(CELLS_HD) --results $(RESULTS_HD) --out $(LIBERTY_HD) --command "make lib"
	$(UGRAM) gate --library hd --lib $(LIBERTY_HD) --out build/gate/hd.md
	$(UGRAM) report --library hd --cells $(CELLS_HD) --results $(RESULTS_HD) --out $(REPORT_HD) \
		--gate build/gate/hd.md --plots build/report
	$(UGRAM) bitcell $(BITCELL)
	$(UGRAM) march --out reports/ugram_slice_hd.md
	$(UGRAM) macro-output --variant hd --results $(RESULTS_MACRO_HD)
	$(UGRAM) macro-crosscheck --variant hd --out build/macro/hd/crosscheck.md
	$(UGRAM) macro-liberty --variant hd --results $(RESULTS_MACRO_HD) --out $(OUTPUT_MACRO_HD) --command "make lib"
	$(UGRAM) macro-clock --variant hd --results $(RESULTS_MACRO_HD) --macro $(OUTPUT_MACRO_HD)
	$(UGRAM) macro-liberty --variant hd --results $(RESULTS_MACRO_HD) --out $(LIBERTY_MACRO_HD) --command "make lib" \
		--parts $(RESULTS_MACRO_HD)/clock.json
	$(UGRAM) specify --variant hd --lib $(LIBERTY_MACRO_HD) --model $(MODEL_HD) --command "make lib"
	$(UGRAM) gate --library hd --macro $(LIBERTY_MACRO_HD) --clock --out build/gate/macro_hd.md
	$(UGRAM) macro-report --variant hd --results $(RESULTS_MACRO_HD) --crosscheck build/macro/hd/crosscheck.md \
		--clock $(RESULTS_MACRO_HD) --gate build/gate/macro_hd.md --out reports/ugram_sram16x1_hd.md

# The macro's setup and hold (ugram macro-constraints, with the slice cross-check and the pin check). Not yet
# a step of make lib: its run on the hd slice missed the cross-check with the slice, so the committed library holds no
# setup or hold (signoff/pending, ugram:macro_hd:constraints). A stopped run goes on from the points that it
# finished (build/run/JOB/finished.json). Once constraints.json is written, make lib takes it in --parts and
# the gate in make check adds --constraints.
constraints: $(INSTALLED)
	$(UGRAM) macro-constraints --variant hd --results $(RESULTS_MACRO_HD)

# Three lanes share the cores. signoff on ugram_hd keeps one core busy for long stretches of its
# slice runs and needs only the CI sample and the slice netlist, so it runs first in its lane; the
# tests run in the second, and the gate, the mapping, the array and signoff on the bit cell in the
# third. Each lane stops at its first failed step, and the other lanes' output follows the first's.
check: $(INSTALLED)
	@mkdir -p build; status=0; \
	( $(MAKE) --no-print-directory test > build/check.tests.out 2>&1; echo $$? > build/check.tests.status ) & \
	( $(MAKE) --no-print-directory gate mapping array > build/check.side.out 2>&1 && \
	  $(MAKE) --no-print-directory signoff SIGNOFF_CONFIGS=bitcell >> build/check.side.out 2>&1; \
	  echo $$? > build/check.side.status ) & \
	$(MAKE) --no-print-directory sample netlist signoff SIGNOFF_CONFIGS=ugram_hd || status=1; \
	wait; \
	echo; echo "Tests (run beside the steps above)"; \
	cat build/check.tests.out; \
	[ "$$(cat build/check.tests.status)" = 0 ] || status=1; \
	echo; echo "Gate, mapping, array and signoff on the bit cell (run beside the steps above)"; \
	cat build/check.side.out; \
	[ "$$(cat build/check.side.status)" = 0 ] || status=1; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

# python environment
venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -e '.[test]'
	touch $@

# single steps
test: $(INSTALLED)
	$(PYTHON) -m pytest

sample: $(INSTALLED)
	$(UGRAM) sample --list signoff/ci_sample --committed lib --results build/char/sample --out build/lib

gate: $(INSTALLED)
	$(UGRAM) gate --library hd --lib $(LIBERTY_HD) --macro $(LIBERTY_MACRO_HD) --clock --out build/gate/hd.md

mapping: $(INSTALLED)
	$(UGRAM) map --lib $(LIBERTY_HD) --out build/mapping/hd.md

array: $(INSTALLED)
	$(UGRAM) array --lib $(LIBERTY_MACRO_HD) --out build/array/hd.md

# the slice netlist that signoff simulates
netlist: $(INSTALLED)
	$(UGRAM) netlist --library hd --out build/macro/hd/ugram_sram16x1_hd.sp

# the march as signoff's vectors of the slice
vectors: $(INSTALLED)
	$(UGRAM) vectors --config signoff/ugram_hd.toml

bitcell: $(INSTALLED)
	$(UGRAM) bitcell $(BITCELL) --command "make bitcell"

# signoff exits 0 on OPEN and on PARTIAL, so each verdict is read from its last line.
SIGNOFF_CONFIGS := ugram_hd bitcell

signoff:
	mkdir -p build
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run signoff/$$config.toml 2>&1 | tee build/signoff.$$config.out || true; \
		verdict=$$(tail -n 1 build/signoff.$$config.out); \
		case "$$verdict" in \
		"SIGNOFF PASS "* | "SIGNOFF OPEN "*) ;; \
		*) echo "make signoff: last line of $$config is not SIGNOFF PASS or SIGNOFF OPEN: $$verdict" >&2; status=1 ;; \
		esac; \
	done; \
	exit $$status

pending:
	@echo
	@echo "Pending list (signoff/pending)"
	@cat signoff/pending

# housekeeping
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
