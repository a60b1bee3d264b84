SHELL := /bin/bash
CONFIG := signoff/secmask.toml
PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build

.PHONY: all rtl test check test-scripts test-rtl flow key signoff railed-bit comparator crossings plots model reliability clean

all: rtl

rtl: $(BUILD)/rtl/secmask_cosim.vvp

$(BUILD)/rtl/secmask_cosim.vvp: benches/secmask_cosim.sv rtl/secmask_controller.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -s secmask_cosim -o $@ $^

check: test-scripts test-rtl

test-scripts:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test-rtl:
	mkdir -p $(BUILD)/logic
	set -o pipefail; $(PYTHON) scripts/logic_bench.py | tee $(BUILD)/logic/figures.log
	grep -q '^failures = 0$$' $(BUILD)/logic/figures.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/logic/figures.log

flow:
	$(PYTHON) scripts/flow_bench.py

key: rtl
	signoff sim $(CONFIG) key --corner tt --samples 2 -j 2
	@grep -h -E '^(trim_code|mask_step_(plus|minus)|cal_error|cal_clocks|vx_error_mv|bit[0-9]+_(difference_mv|key|stable)|correct_fraction|analog_power_uw) ' \
	    $(BUILD)/signoff/secmask.sim.key/spec/key/tt_sample_1/run.log $(BUILD)/signoff/secmask.sim.key/spec/key/tt_sample_1/post.log

test: check signoff

# signoff gives each planted fault an equal share of its -j, and signoff/secmask.toml plants
# three, so at -j 8 the six model runs of the crossed trim-select fault went two at a time while
# the other cores stood idle. At -j 18 each fault has six, one for each of its runs, and the spec
# stage shares the cores among up to 18 runs. The other configurations run beside $(CONFIG), each
# into its own log, which is printed once all have ended, two runs at a time: they then take
# about a tenth of the cores while the spec stage of $(CONFIG) keeps all eight busy, and finish
# in the cores that its faults stage leaves idle once the six model runs of the crossed
# trim-select fault are the only runs left.
SIGNOFF_JOBS ?= 18
OTHER_JOBS ?= 2
OTHER_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@mkdir -p $(BUILD); set -o pipefail; status=0; pids=""; \
	for config in $(OTHER_CONFIGS); do \
	    signoff run $$config -j $(OTHER_JOBS) > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) | tee $(BUILD)/signoff-$$(basename $(CONFIG) .toml).log || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat $(BUILD)/signoff-$$(basename $$config .toml).log; done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; exit $$status

railed-bit: rtl
	for corner in tt slow fast; do signoff sim $(CONFIG) railed_bit --corner $$corner --out $(BUILD)/railed_bit/$$corner || exit 1; done

crossings: rtl layout
	PYTHON=$(PYTHON) scripts/crossings.sh

# datasheet plots from the run folders of the last sign-off run; matplotlib is the system python's
PLOT_PYTHON ?= /usr/bin/python3
RUNS := $(BUILD)/signoff/secmask/spec
plots:
	$(PLOT_PYTHON) scripts/datasheet_plots.py --array $(RUNS)/array --key $(RUNS)/key \
	    --trim tt=$(RUNS)/model/tt_sample_1 --trim slow=$(RUNS)/model/slow_sample_1 --trim fast=$(RUNS)/model/fast_sample_1 --out doc

comparator:
	signoff sim $(CONFIG) comparator --corner tt

model:
	signoff sim $(CONFIG) model --corner tt --samples 2 -j 2

reliability:
	signoff sim $(CONFIG) reliability --corner tt

.PHONY: layout
layout: $(BUILD)/layout/secmask_comparator.gds $(BUILD)/layout/secmask_switches.gds

$(BUILD)/layout/secmask_comparator.gds $(BUILD)/layout/secmask_switches.gds &: layout/secmask_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/secmask_core.py -rd out=$(BUILD)/layout

clean:
	rm -rf $(BUILD)
