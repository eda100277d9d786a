# SEQUENCER THROUGH THE STOCK FLOW

FLOW_ROOT       := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_PYTHON     ?= python3
INTEGRATION_GDS := build/integration/flow/results/ihp-sg13g2/ldo_chip/base/6_final.gds

.PHONY: flow integration liberty

# Two cores, routed and filled GDS under build/flow, then timing at the slow and fast corners
flow:
	cd $(FLOW_ROOT) && $(FLOW_PYTHON) flow/run.py

# SEQUENCER AND MACRO
# LDO_TOP_LEF in the environment points the run at another abstract of the macro.
integration:
	cd $(FLOW_ROOT) && $(FLOW_PYTHON) flow/integration.py

$(INTEGRATION_GDS):
	cd $(FLOW_ROOT) && $(FLOW_PYTHON) flow/integration.py

liberty:
	cd $(FLOW_ROOT) && $(FLOW_PYTHON) flow/lef2lib.py lef/ldo_top.lef flow/integration/ldo_top.lib

doc/integration.png: $(INTEGRATION_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@
