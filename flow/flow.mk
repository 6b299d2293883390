# PLACE AND ROUTE OF THE SELF-TEST SEQUENCER
FLOW_SCRIPT := $(dir $(lastword $(MAKEFILE_LIST)))run_flow.sh

.PHONY: flow

flow:
	bash $(FLOW_SCRIPT)
