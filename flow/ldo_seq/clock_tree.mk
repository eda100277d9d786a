SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the built tree, so the SDC is read again after it and timing is
# repaired there instead of inside the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl
export SEQ_SDC_FILE           = $(SDC_FILE)

# PD gates the clock ahead of the reference pin of the port delays, and report_checks -from
# never returns on such a port.
export SKIP_REPORT_METRICS = 1
