# Long sweeps on the real-number model

PYTHON ?= /usr/bin/python3
MODEL_PARAMETERS ?= model/parameters.txt
SWEEP_JOBS ?= 2

.PHONY: model-curves calibration-record

# Write every band's curve at every corner, its figures and its plot
# The plot is drawn even when a row is missed, and the target then fails after it.
model-curves:
	rm -f build/model_curves/curves.csv; status=0; \
	$(PYTHON) scripts/model_sweeps.py curves --parameters $(MODEL_PARAMETERS) --jobs $(SWEEP_JOBS) \
	  --run-dir build/model_curves --output doc/model_curves.md || status=$$?; \
	test -s build/model_curves/curves.csv || exit 1; \
	$(PYTHON) scripts/plot_model_curves.py --table build/model_curves/curves.csv --output doc/model_curves.png || exit 1; \
	exit $$status

# Run the calibration logic on the model over iref and clk_ref at every corner
calibration-record:
	$(PYTHON) scripts/model_sweeps.py calibration --parameters $(MODEL_PARAMETERS) --jobs $(SWEEP_JOBS) \
	  --run-dir build/calibration_record --output doc/calibration_record.md
