# SEQUENCER THROUGH THE STOCK FLOW

FLOW_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_PYTHON ?= python3

.PHONY: flow

# Two cores, routed and filled GDS under build/flow, then timing at the slow and fast corners
flow:
	cd $(FLOW_ROOT) && $(FLOW_PYTHON) flow/run.py
