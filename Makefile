PYTHON ?= python3
CONFIG := signoff/ldo.toml
TYPICAL := tt_1p20V_27C

include mk/logic.mk

.PHONY: all netlists typical test clean study-suppressor

all: netlists rtl syn

netlists: ip/ldo_divider.spice

ip/ldo_divider.spice: ip/ldo_divider.py
	$(PYTHON) $<

# MAIN JOB
# The whole circuit with the sequencer at the typical corner, then the plots of the datasheet.
typical: all
	signoff sim $(CONFIG) top --corner $(TYPICAL)

# TESTS
test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build

# SUPPRESSOR STUDY
# The step bench at typical with the suppressor and, in a patched copy, without it.
STUDY := build/study/no_suppressor
study-suppressor: netlists
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	git ls-files -z | xargs -0 cp --parents -t $(STUDY)
	cd $(STUDY) && patch -p1 < study/no_suppressor.patch
	signoff sim $(CONFIG) step --corner $(TYPICAL) | grep '^step' | sed 's/^/with suppressor: /'
	cd $(STUDY) && signoff sim $(CONFIG) step --corner $(TYPICAL) | grep '^step' | sed 's/^/without suppressor: /'
