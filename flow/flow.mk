# Logic flow of the calibration logic

PYTHON ?= /usr/bin/python3

.PHONY: logic-flow

# Route vco_cal and print its slack and violations
# The run takes about 90 s on two cores and leaves the flow's folders in build/flow.
logic-flow:
	$(PYTHON) scripts/logic_flow.py
