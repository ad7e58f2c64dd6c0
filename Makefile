# ilotrim: build, test and sign-off
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ilotrim.toml
RTL := rtl/ilotrim_ctrl.sv
COSIM := build/rtl/ilotrim_ctrl_cosim.vvp

.PHONY: all rtl test readout readout-check demo check signoff mismatch-loop mismatch-conversion heater-review core-corners crossed clean

all: rtl

# LOGIC FOR THE TRANSISTOR BENCHES
rtl: $(COSIM)

# The wrapper comes first so that its timescale applies to the control logic.
$(COSIM): benches/cosim/ilotrim_ctrl_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# UNIT TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# READOUT CONSTANTS
# Fitted from the core bench at the typical corner; the results are committed.
readout:
	$(SIGNOFF) sim $(CONFIG) core --corner tt
	cd scripts && $(PYTHON) fit_readout.py ../build/signoff/ilotrim.sim.core/spec/core/tt/run.log .
	mv scripts/typical_code.inc benches/typical_code.inc

readout-check:
	@mkdir -p build/readout
	$(SIGNOFF) sim $(CONFIG) core --corner tt
	cd scripts && $(PYTHON) fit_readout.py ../build/signoff/ilotrim.sim.core/spec/core/tt/run.log ../build/readout
	diff -u scripts/readout_constants.py build/readout/readout_constants.py
	diff -u benches/typical_code.inc build/readout/typical_code.inc

# SHORT TRANSISTOR CONVERSION
demo: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# EVERYTHING CI RUNS
check: rtl test readout-check signoff

signoff: rtl
	@echo "== pending items (signoff/pending) =="
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS, OUTSIDE CI
mismatch-loop: rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 3 2>&1 | tee doc/runs/mismatch-loop.txt

mismatch-conversion: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 2 2>&1 | tee doc/runs/mismatch-conversion.txt

heater-review: rtl
	$(SIGNOFF) sim $(CONFIG) heater --corner tt 2>&1 | tee doc/runs/heater-review.txt

core-corners:
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) core --corner $$corner; done 2>&1 | tee doc/runs/core-corners.txt

# Block benches at the crossings of the specification's ranges, on three cores.
crossed:
	$(SIGNOFF) run signoff/crossed.toml -j 3 2>&1 | tee doc/runs/crossed.txt

clean:
	rm -rf build
