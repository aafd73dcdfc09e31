# nappe-skew build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff

.PHONY: all build test check signoff calibrate generated clean crossings plan power-up

all: build

-include rtl/rtl.mk
-include layout/layout.mk
-include model/model.mk
-include flow/flow.mk
-include model/sweeps.mk

build: rtl-cosim layout extract

# Generated netlists must match their generators
generated:
	$(PYTHON) scripts/gen_dac.py --check

test: build generated logic-test
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, the whole VCO first because its calibration runs are the longest
CONFIGS := signoff/vco.toml signoff/vco_ring.toml signoff/vco_v2i.toml signoff/vco_dac.toml signoff/vco_buffer.toml signoff/vco_divider.toml

signoff: build
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff

# Calibrate the whole circuit at tt and print band, frequency and error
# One run with the bench's 10 pF loop filter: --at replaces the rows' own cases, so the 1 nF run of
# cal_loop_filter is left to the sign-off, and every row line printed here is of this one run.
calibrate: build
	$(SIGNOFF) sim signoff/vco.toml calibration --corner tt --at cloop=1e-11 --at tstop=1.4e-6

# Reproduce the frequency plan's tables in build/plan
plan: extract
	mkdir -p build/plan
	$(PYTHON) scripts/ring_alpha.py --run-dir build/plan/ring --workers 4 --ring build/merged/vco_ring.spice | tee build/plan/ring.txt
	for current in 75 300 500; do \
	  $(PYTHON) scripts/v2i_gain.py --run-dir build/plan/v2i_$$current --idac-ua $$current | tee build/plan/v2i_$$current.txt || exit 1; \
	done
	$(PYTHON) scripts/tail_mismatch.py --run-dir build/plan/mismatch --idac-ua 280 | tee build/plan/mismatch.txt

# Run the whole-circuit benches at the crossings of the ranges and write doc/crossings.md
crossings: build
	$(PYTHON) scripts/crossings.py --jobs 4

# Power the whole circuit up with en raised as the supplies become valid, and write doc/power_up.md
power-up: build
	$(PYTHON) scripts/power_up.py --jobs 3

clean:
	rm -rf build
