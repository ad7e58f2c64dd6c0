# ilotrim: build, test and sign-off
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ilotrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
RTL := rtl/ilotrim_ctrl.sv rtl/trim_seq.sv rtl/ilotrim_digital.sv
COSIM := build/rtl/ilotrim_digital_cosim.vvp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/core.gds
SAMPLER_LAYOUT := build/layout/sampler.gds
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl layout layout-png flow test readout readout-check demo demo-transistors model model-plots model-mismatch check ci-main ci-side readout-compare signoff mismatch-loop mismatch-conversion heater-review settling-slow decisions core-corners bank-corners ota-states crossed conversion-sweep clean

all: rtl

# LOGIC FOR THE TRANSISTOR BENCHES
rtl: $(COSIM)

# The wrapper comes first so that its timescale applies to the logic.
$(COSIM): benches/cosim/ilotrim_digital_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# CORE LAYOUT
# Always redrawn, because a patched script may be older than the GDS that it replaces.
layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $(LAYOUT) || { tail -20 build/layout/core.log; echo "layout: $(LAYOUT) was not written" >&2; exit 1; }
	@grep "magic drc errors" build/layout/core.log

# OTA LAYOUT
# Redrawn on every call, as the core is.
.PHONY: build/layout/ota.gds
layout: build/layout/ota.gds

build/layout/ota.gds:
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/layout/ota.log 2>&1
	@test -s $@ || { tail -20 build/layout/ota.log; echo "layout: $@ was not written" >&2; exit 1; }
	@grep "magic drc errors" build/layout/ota.log

layout: $(SAMPLER_LAYOUT)

# SAMPLER LAYOUT
# Always redrawn, like the core.
$(SAMPLER_LAYOUT): FORCE
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl < /dev/null > build/layout/sampler.log 2>&1
	@test -s $@ || { tail -20 build/layout/sampler.log; echo "layout: $@ was not written" >&2; exit 1; }
	@grep "magic drc errors" build/layout/sampler.log

FORCE:

layout-png: layout
	$(PYTHON_KLAYOUT) scripts/layout_png.py $(LAYOUT) doc/core_layout.png
	$(PYTHON_KLAYOUT) scripts/layout_png.py $(SAMPLER_LAYOUT) doc/sampler_layout.png 640 480
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/ota.gds doc/ota_layout.png 800 640

# LOGIC THROUGH THE OPENROAD FLOW
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# UNIT TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# READOUT CONSTANTS
# Fitted from the core bench at the typical corner; the results are committed.
readout: layout
	$(SIGNOFF) sim $(CONFIG) core --corner tt
	cd scripts && $(PYTHON) fit_readout.py ../build/signoff/ilotrim.sim.core/spec/core/tt/run.log .
	mv scripts/typical_code.inc benches/typical_code.inc

readout-check: layout
	$(MAKE) --no-print-directory readout-compare

# No layout prerequisite, so that CI can run it beside a sign-off that reads the same GDS.
readout-compare:
	@mkdir -p build/readout
	$(SIGNOFF) sim $(CONFIG) core --corner tt
	cd scripts && $(PYTHON) fit_readout.py ../build/signoff/ilotrim.sim.core/spec/core/tt/run.log ../build/readout
	diff -u scripts/readout_constants.py build/readout/readout_constants.py
	diff -u benches/typical_code.inc build/readout/typical_code.inc

# SHORT TRANSISTOR CONVERSION
demo: layout
	$(SIGNOFF) sim $(CONFIG) demo --corner tt
	@grep -hE '^ *(trim_code|trim_fail|count|reading_c) =' build/signoff/ilotrim.sim.demo/spec/demo/tt/command.log

demo-transistors: rtl layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# REAL-NUMBER MODEL
# Block simulations at the corner, the three trims and the conversion sweeps under Verilator.
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Error plots of the datasheet from the model bench at the three corners.
model-plots: layout
	for corner in tt slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner; \
	  cp build/signoff/ilotrim.sim.model/spec/model/$$corner/errors.txt build/model-errors-$$corner.txt || exit 1; \
	  grep -hE '^ *(trimmed_error_c|untrimmed_error_c|fast_trimmed_error_c|fine_step_c|fast_step_c|code_mismatch|ambient_[0-9]+_(code|error_c)|trim_(code|dt|fail)_[0-9]+|trim_fail_drifting|count_bias_span_counts|cpu_s) =' \
	    build/signoff/ilotrim.sim.model/spec/model/$$corner/command.log | sed "s/^ */$$corner /"; \
	done 2>&1 | tee doc/runs/model-corners.txt
	$(PYTHON) scripts/plot_model.py doc/model_error.png build/model-errors-tt.txt build/model-errors-slow.txt build/model-errors-fast.txt

# Twenty fixed-seed mismatch samples of the block simulations, each with its own trims and sweeps.
model-mismatch: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 20 2>&1 | tee doc/runs/model-mismatch.txt
	for run in build/signoff/ilotrim.sim.model/spec/model/tt_sample_*; do \
	  echo "$$run"; grep -hE '^ *(trimmed_error_c|untrimmed_error_c|fast_trimmed_error_c|trim_code_[0-9]+|trim_fail_[0-9]+|ota_offset_mv|comparator_threshold_mv|frontend_fallbacks) =' $$run/command.log; \
	done 2>&1 | tee -a doc/runs/model-mismatch.txt

# EVERYTHING CI RUNS
# The main configuration holds the tt conversion, the longest run, so it starts first and the unit tests,
# the readout check and the other configurations run beside it on a quarter of the cores. The conversion's
# two halves are one job of the main configuration, so it gets one job fewer than its cores. Below 4 cores
# nothing runs beside the main configuration, and the rest follows it on every core. A failing lane does not
# stop the other, and each configuration's verdict is printed again at the end.
CORES ?= $(shell nproc)
SIDE_JOBS := $(shell echo $$(( $(CORES) / 4 )))
MAIN_JOBS := $(shell echo $$(( $(SIDE_JOBS) > 0 ? $(CORES) - $(SIDE_JOBS) - 1 : $(CORES) )))
CI_LOGS := build/ci

check: rtl layout
	@mkdir -p $(CI_LOGS)
	@rm -f $(CI_LOGS)/*.log
	@echo "== pending items (signoff/pending) =="
	@cat signoff/pending
	@echo "== $(CORES) cores: $(CONFIG) on $(MAIN_JOBS), the rest on $(or $(filter-out 0,$(SIDE_JOBS)),$(CORES) after it) =="
	@status=0; \
	if [ $(SIDE_JOBS) -gt 0 ]; then \
	  $(MAKE) --no-print-directory -k -j 2 --output-sync=target ci-main ci-side || status=1; \
	else \
	  $(MAKE) --no-print-directory ci-main || status=1; \
	  $(MAKE) --no-print-directory ci-side SIDE_JOBS=$(CORES) || status=1; \
	fi; \
	echo "== verdicts =="; \
	for log in $(CI_LOGS)/signoff-*.log; do echo "$$log: $$(grep '^SIGNOFF ' $$log | tail -1)"; done; \
	exit $$status

ci-main:
	@set -o pipefail; MAKEFLAGS= $(SIGNOFF) run $(CONFIG) -j $(MAIN_JOBS) 2>&1 | tee $(CI_LOGS)/signoff-$(notdir $(basename $(CONFIG))).log

ci-side:
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory readout-compare || status=1; \
	for config in $(SIDE_CONFIGS); do \
	  set -o pipefail; \
	  MAKEFLAGS= $(SIGNOFF) run $$config -j $(SIDE_JOBS) 2>&1 | tee $(CI_LOGS)/signoff-$$(basename $$config .toml).log || status=1; \
	done; \
	exit $$status

# Every configuration in turn, each on all cores.
signoff: rtl layout
	@echo "== pending items (signoff/pending) =="
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# RECORDED RUNS, OUTSIDE CI
mismatch-loop: rtl layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 3 2>&1 | tee doc/runs/mismatch-loop.txt

# Each sample's own figures follow the summary, so that its residue can be read beside its reading.
mismatch-conversion: rtl layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --samples 6 2>&1 | tee doc/runs/mismatch-conversion.txt
	for run in build/signoff/ilotrim.sim.conversion/spec/conversion/tt_sample_*; do \
	  echo "$$run"; grep -hE '^ *(count|reading_c|predicted_ratio|predicted_reading_c|residue_half_counts|count_residue_half_counts|vbe_mv|dvbe_mv) =' $$run/*.log; \
	done 2>&1 | tee -a doc/runs/mismatch-conversion.txt

# Gear integration, because trapezoidal integration alternates by about 4 mV from step to step on the emitters.
settling-slow: rtl layout
	LOOP_INTEGRATION=gear $(SIGNOFF) sim $(CONFIG) loop --corner slow 2>&1 | tee doc/runs/settling-slow.txt

# The loop run at tt lends its header and cell netlists to the decision runs.
decisions: rtl layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt 2>&1 | tee doc/runs/decisions.txt
	$(PYTHON) scripts/decisions.py build/signoff/ilotrim.sim.loop/spec/loop/tt build/decisions \
	  --settings ci,ci_without_steps,reference 2>&1 | tee -a doc/runs/decisions.txt

heater-review: rtl layout
	$(SIGNOFF) sim $(CONFIG) heater --corner tt 2>&1 | tee doc/runs/heater-review.txt

core-corners: layout
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) core --corner $$corner; done 2>&1 | tee doc/runs/core-corners.txt

# The summary line stops after the first figures, so the deck's own lines follow it.
bank-corners:
	for corner in tt slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) bank --corner $$corner; \
	  grep -E '^[a-z0-9_]+ = ' build/signoff/ilotrim.sim.bank/spec/bank/$$corner/run.log; \
	done 2>&1 | tee doc/runs/bank-corners.txt

# The OTA loop in its three states at the main corners and at the crossings.
ota-states: layout
	$(SIGNOFF) sim $(CONFIG) ota --corner tt,slow,fast 2>&1 | tee doc/runs/ota-states.txt
	$(SIGNOFF) sim sweeps/crossed.toml ota --corner slow_hot,fast_hot_low_supply,fast_cold_high_supply,passives_high,passives_low 2>&1 | tee -a doc/runs/ota-states.txt

# Block benches at the crossings of the specification's ranges, on three cores.
crossed: layout
	$(SIGNOFF) run sweeps/crossed.toml -j 3 2>&1 | tee doc/runs/crossed.txt

# Whole conversions at four points that no other bench converts at, beside the model at each, at the sweep's
# truncation tolerance and, side by side with it, at half of it (eight ngspice runs at once).
SWEEP_FIGURES := count|code|reading_c|predicted_reading_c|residue_half_counts|count_residue_half_counts|model_count|model_diff_half_counts|decisions_off_threshold|decision_threshold_mv|cpu_whole_s
conversion-sweep: rtl layout
	$(SIGNOFF) run sweeps/conversion.toml -j 4 > doc/runs/conversion-sweep.txt 2>&1 & sweep=$$!; \
	$(SIGNOFF) run sweeps/conversion.toml -D trtol=0.5 -j 4 --out build/signoff/conversion-tight \
	  > doc/runs/conversion-sweep-tight.txt 2>&1 & tight=$$!; \
	wait $$sweep; status=$$?; wait $$tight || status=1; \
	for out in conversion conversion-tight; do \
	  for run in build/signoff/$$out/spec/conversion/*; do \
	    echo "$$run"; grep -hE '^ *($(SWEEP_FIGURES)) =' $$run/command.log; \
	  done >> doc/runs/$${out/conversion/conversion-sweep}.txt 2>&1; \
	done; \
	cat doc/runs/conversion-sweep.txt doc/runs/conversion-sweep-tight.txt; exit $$status

clean:
	rm -rf build
