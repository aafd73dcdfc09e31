# Calibration logic builds and tests

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

VCO_CAL_RTL := rtl/vco_cal.sv
VCO_CAL_VVP := build/vco_cal.vvp
LOGIC_BUILD := build/logic
COSIM_SMOKE_DIR ?= build/cosim_smoke

.PHONY: rtl-cosim logic-test cosim-smoke

# Build the d_cosim image
# ivlng.so loads ivlng.vpi by itself, so the image needs no -m option.
rtl-cosim: $(VCO_CAL_VVP)

$(VCO_CAL_VVP): $(VCO_CAL_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Run the self-checking testbench and the reset test
logic-test: $(LOGIC_BUILD)/tb_vco_cal.vvp $(LOGIC_BUILD)/tb_reset.vvp
	$(VVP) -n $(LOGIC_BUILD)/tb_vco_cal.vvp
	$(VVP) -n $(LOGIC_BUILD)/tb_reset.vvp

$(LOGIC_BUILD)/%.vvp: tests/logic/%.sv $(VCO_CAL_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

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
