# Rutlaf build and checks

PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all rtl cal test cases blocks mismatch-split signoff clean

all: rtl

# Compile the calibration logic for co-simulation
rtl: $(BUILD)/rtl/cal_sar.vvp

$(BUILD)/rtl/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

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

# Run every block bench at one corner
blocks:
	for bench in benches/blocks/*.sp; do benches/blocks/run $$(basename $$bench .sp) $(CORNER) || exit 1; done

# Split the calibrated cutoff's mismatch spread by block, eight samples at tt
mismatch-split: rtl
	$(PYTHON) scripts/mismatch_split.py --out $(BUILD)/mismatch

# Run the whole sign-off
signoff: rtl
	signoff run signoff/rutlaf.toml

clean:
	rm -rf $(BUILD)
