# Rutlaf build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
BUILD := build
SIGNOFF_FOLDER ?= $(BUILD)/signoff/rutlaf
SWEEP ?=

.PHONY: all rtl layout rules picture plots cal test cases blocks crossings drift mismatch-split sweep reset logic flow signoff clean

all: rtl layout

# Compile the calibration logic for co-simulation
rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# Draw the core and add the EXTBlock that Magic leaves out
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl scripts/extblock.py
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	grep -q "^core: " $(dir $@)magic.log || (tail -20 $(dir $@)magic.log; exit 1)
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

# Measure the latch-up tie distance and the wide-metal spacings on the core
rules: $(BUILD)/layout/core.gds
	$(KLAYOUT_PYTHON) scripts/layout_rules.py $< --unused TopMetal2

# Draw the picture of the core for the documents
picture: $(BUILD)/layout/core.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< doc/blocks/layout.png 900

# Draw the datasheet's curves from a sign-off run, and the model's sweep when SWEEP names it
plots:
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_FOLDER) --out doc/datasheet $(if $(SWEEP),--sweep $(SWEEP))

# Calibrate and print the response at one corner
cal: rtl
	signoff sim signoff/rutlaf.toml cal --corner $(CORNER) --samples 0 --out $(BUILD)/cal/$(CORNER)
	cat $(BUILD)/cal/$(CORNER)/spec/table.md

# Test the measurement code
test:
	$(PYTHON) -m unittest discover -v -s tests

# Regenerate the measurement test cases
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_layout_cases.py
	$(PYTHON) tests/cases/make_model_cases.py

# Run every block bench at one corner
blocks:
	for bench in benches/blocks/*.sp; do benches/blocks/run $$(basename $$bench .sp) $(CORNER) || exit 1; done

# Run each block's shortest testbench at the crossings, and record them in doc/crossings.rst
crossings: rtl layout
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/crossings.py

# Calibrate at tt, then hold the code across temperature and supply
drift: rtl layout
	signoff extract signoff/core.toml core
	benches/blocks/run benches/drift.sp tt --extracted

# Split the calibrated cutoff's mismatch spread by block, eight samples at tt
mismatch-split: rtl
	$(PYTHON) scripts/mismatch_split.py --out $(BUILD)/mismatch

# Sweep the model's cutoff over every code at every corner, with parameters from the model bench
sweep: rtl layout
	$(PYTHON) scripts/model_sweep.py --out $(BUILD)/sweep

# Check the logic's outputs from power-up with en low and no clock
reset:
	benches/logic/run reset

# Aim the search at every code with the replica model, and restart it every way
logic:
	benches/logic/run bench

# Take the logic through the stock flow and print its violations and worst slacks
flow:
	$(PYTHON) flow/run_flow.py $(BUILD)/flow

# Run the filter's whole sign-off: the restart run on one core and the sampler's three runs beside
# the filter's rows, as CI does (CI also runs the core's configuration before the sampler's)
signoff: rtl
	signoff run signoff/restart.toml -j 1 > $(BUILD)/signoff_restart.log 2>&1 & restart=$$!; \
	signoff run signoff/sampler.toml -j 3 > $(BUILD)/signoff_sampler.log 2>&1 & sampler=$$!; \
	signoff run signoff/rutlaf.toml -j 7; rows=$$?; \
	wait $$restart; restart=$$?; wait $$sampler; sampler=$$?; \
	tail -n 1 $(BUILD)/signoff_restart.log $(BUILD)/signoff_sampler.log; \
	[ $$rows -eq 0 ] && [ $$restart -eq 0 ] && [ $$sampler -eq 0 ]

clean:
	rm -rf $(BUILD)
