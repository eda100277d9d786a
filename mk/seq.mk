# SEQUENCER BENCH
# The bench takes the model's parameters from block runs at the corner, so it runs through signoff.
SEQ_CONFIG ?= signoff/ldo.toml
SEQ_CORNER ?= tt_1p20V_27C

.PHONY: seq

seq: netlists layout rtl
	signoff sim $(SEQ_CONFIG) seq --corner $(SEQ_CORNER)
