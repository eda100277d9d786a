PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ldo.toml
TYPICAL := tt_1p20V_27C

include mk/logic.mk

.PHONY: all venv netlists layout typical test clean study-suppressor bench-times

all: venv netlists layout rtl syn

# PYTHON
# The kit's Python carries the klayout module; the virtual environment adds pytest and matplotlib.
venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest matplotlib
	touch $@

netlists: ip/ldo_divider.spice

ip/ldo_divider.spice: ip/ldo_divider.py
	$(PYTHON_EXE) $<

# LAYOUT
# The core's GDS is drawn by its script and never committed.
layout: build/layout/ldo_core.gds

build/layout/ldo_core.gds: layout/ldo_core.py ip/ldo_divider.py
	$(PYTHON_EXE) layout/ldo_core.py $@

doc/layout.png: build/layout/ldo_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# MAIN JOB
# The whole circuit with the sequencer at the typical corner, then the plots of the datasheet.
typical: all
	signoff sim $(CONFIG) top --corner $(TYPICAL)
	$(PYTHON) bench/plot_top.py build/signoff/ldo.sim.top/spec/top/$(TYPICAL)/top_wave.txt doc/top_typical.png

# TESTS
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ldo_core.toml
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

# BENCH CPU TIME
# CPU seconds of one signoff sim of each bench at one corner (mismatch: two samples), children included.
BENCH_CORNERS := dc:$(TYPICAL) step:$(TYPICAL) loop:$(TYPICAL) psrr:$(TYPICAL) iq:$(TYPICAL) \
    wake:$(TYPICAL) top:$(TYPICAL) pd:ff_1p32V_105C mismatch:ss_1p08V_m40C
bench-times: all
	@for entry in $(BENCH_CORNERS); do \
	    bench=$${entry%%:*}; corner=$${entry#*:}; \
	    extra=$$( [ $$bench = mismatch ] && echo "--samples 2" ); \
	    $(PYTHON) -c 'import resource, subprocess, sys; \
	        subprocess.run(sys.argv[1:], stdout=subprocess.DEVNULL, check=True); \
	        usage = resource.getrusage(resource.RUSAGE_CHILDREN); \
	        print(f"{sys.argv[4]:10s} {sys.argv[6]:16s} {usage.ru_utime + usage.ru_stime:8.1f} s")' \
	        signoff sim $(CONFIG) $$bench --corner $$corner $$extra; \
	done
