# Ricora counter flow target
#
# Included by the top Makefile.
#   make flow   takes the counter through the stock OpenROAD flow into build/flow

COUNTER_FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

.PHONY: flow

flow:
	bash $(COUNTER_FLOW_ROOT)/flow/run.sh $(COUNTER_FLOW_ROOT)/build/flow
