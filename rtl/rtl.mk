# Calibration logic builds and tests

IVERILOG ?= iverilog
NGSPICE ?= ngspice
PYTHON ?= /usr/bin/python3

VCO_CAL_RTL := rtl/vco_cal.sv
VCO_CAL_VVP := build/vco_cal.vvp
MODEL_PARAMETERS ?= model/parameters.txt
COSIM_SMOKE_DIR ?= build/cosim_smoke

.PHONY: rtl-cosim logic-test logic-bench logic-reset cosim-smoke

# Build the d_cosim image
# ivlng.so loads ivlng.vpi by itself, so the image needs no -m option.
rtl-cosim: $(VCO_CAL_VVP)

$(VCO_CAL_VVP): $(VCO_CAL_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Run the logic bench around the model and the reset test
# --check fails make on a failed case as well, where the sign-off reads the failures figure instead.
logic-test: logic-bench logic-reset

logic-bench:
	$(PYTHON) bench/logic.py bench --check --parameters $(MODEL_PARAMETERS)

logic-reset:
	$(PYTHON) bench/logic.py reset --check

# Run the co-simulation smoke deck
# ngspice lowers the case of sim_args, so the image path must be lower case.
# A missing image can stall d_cosim, so the run has a time limit.
cosim-smoke: $(VCO_CAL_VVP)
	@case "$(CURDIR)" in *[A-Z]*) echo "cosim-smoke: $(CURDIR) has capitals, which d_cosim cannot open"; exit 1;; esac
	mkdir -p $(COSIM_SMOKE_DIR)
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cases/cosim_smoke.sp > $(COSIM_SMOKE_DIR)/cosim_smoke.sp
	cd $(COSIM_SMOKE_DIR) && SPICE_USERINIT_DIR=$(abspath $(COSIM_SMOKE_DIR)) timeout 600 $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1
	grep -E '^(band|done|hold|done_time) = ' $(COSIM_SMOKE_DIR)/cosim_smoke.log
	grep -q '^band = 13$$' $(COSIM_SMOKE_DIR)/cosim_smoke.log
	grep -q '^done = 1$$' $(COSIM_SMOKE_DIR)/cosim_smoke.log
	@echo "cosim-smoke: band 13 and done as expected"
