# SAR logic through the stock OpenROAD flow

PYTHON ?= python3

.PHONY: flow flow_reports

# runs the flow from synthesis to the final report, then prints its figures
flow:
	$(PYTHON) scripts/flow_run.py

# figures of the last run, without running the flow again
flow_reports:
	$(PYTHON) scripts/flow_run.py --reports-only
