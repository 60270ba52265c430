# ------------------------------------------------------------------------------
# flow/flow.mk  the sequencer through the stock OpenROAD flow, and the tests of
# the reader of its reports. Included by the top Makefile; runs alone from the
# project's root:  make -f flow/flow.mk flow | flow-test
# ------------------------------------------------------------------------------
PYTHON ?= python3

.PHONY: flow flow-test

# synthesis to detailed routing and the final report in build/flow (log:
# build/flow/flow.log); prints route_violations, setup_slack_ns, hold_slack_ns
flow:
	bash flow/seq_flow.sh

# known answers and refusals of flow/flow_figures.py on tests/cases/flow
flow-test:
	$(PYTHON) tests/flow/test_flow_figures.py
