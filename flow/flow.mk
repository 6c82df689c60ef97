# LOGIC FLOW
# The stock ORFS flow of the logic on sky130hd, then its figures (bench/flow.py, log in build/flow.log).
UNIT += tests/flow_reports_test.py

.PHONY: flow
flow:
	/usr/bin/python3 bench/flow.py
