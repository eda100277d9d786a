PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ldo.toml
COMMIT = $(shell git rev-parse --short HEAD)
TYPICAL := tt_1p20V_27C
comma := ,

include mk/logic.mk
include mk/flow.mk
include mk/seq.mk
include mk/curves.mk

.PHONY: all venv netlists layout rules coupling typical test clean study-suppressor bench-times crossings mismatch-extra mismatch-drop bleed

all: venv netlists layout rtl syn

# PYTHON
# The kit's Python carries the klayout module; the virtual environment adds pytest and matplotlib.
venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest matplotlib
	touch $@

netlists: ip/ldo_divider.spice ip/ldo_bias.spice

ip/ldo_divider.spice: ip/ldo_divider.py
	$(PYTHON_EXE) $<

ip/ldo_bias.spice: ip/ldo_bias.py
	$(PYTHON_EXE) $<

# LAYOUT
# The GDS files are drawn by their scripts and never committed.
layout: build/layout/ldo_core.gds build/layout/ldo_top.gds build/layout/ldo_top.lef

build/layout/ldo_core.gds: layout/ldo_core.py ip/ldo_divider.py
	$(PYTHON_EXE) layout/ldo_core.py $@

build/layout/ldo_top.gds: layout/ldo_top.py layout/ldo_core.py ip/ldo_bias.py ip/ldo_divider.py
	$(PYTHON_EXE) layout/ldo_top.py $@

# The abstract is written from the GDS; lef/ldo_top.lef is its committed copy, held equal by signoff.
build/layout/ldo_top.lef: build/layout/ldo_top.gds layout/lef.py
	$(PYTHON_EXE) layout/lef.py $< $@

lef/ldo_top.lef: build/layout/ldo_top.lef
	cp $< $@

# LU.b and the wide-metal spacing rules, measured by our own script
rules: build/layout/ldo_core.gds build/layout/ldo_top.gds
	$(PYTHON_EXE) layout/rules.py build/layout/ldo_core.gds ldo_core
	$(PYTHON_EXE) layout/rules.py build/layout/ldo_top.gds ldo_top

# Coupling of the sensitive nets to the logic nets in the macro's extraction of the last sign-off run
coupling:
	$(PYTHON_EXE) layout/coupling.py build/signoff/ldo_top/netlists/ldo_top.spice

doc/layout.png: build/layout/ldo_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/macro.png: build/layout/ldo_top.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# MAIN JOB
# The whole circuit with the sequencer at the typical corner, then the plots of the datasheet.
typical: all
	signoff sim $(CONFIG) top --corner $(TYPICAL)
	$(PYTHON) bench/plot_top.py build/signoff/ldo.sim.top/spec/top/$(TYPICAL)/top_wave.txt doc/top_typical.png

# TESTS
# The three configurations run side by side, each printing its report when it ends. The drawn core and
# the drawn macro take one core each, the macro's benches all the cores there are.
CORES ?= $(shell nproc)
SIGNOFF_RUNS := signoff-ldo_core signoff-ldo_top signoff-ldo
.PHONY: $(SIGNOFF_RUNS)
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory -j 3 --output-sync=target $(SIGNOFF_RUNS)
	$(MAKE) --no-print-directory coupling

signoff-ldo_core signoff-ldo_top: signoff-%:
	signoff run signoff/$*.toml -j 1

signoff-ldo:
	signoff run $(CONFIG) -j $(CORES)

clean:
	rm -rf build

# SUPPRESSOR STUDY
# The step bench at typical with the suppressor and, in a patched copy, without it. Both run on the
# schematic, since the patch is to the schematic and the drawn core would not follow it.
STUDY := build/study/no_suppressor
study-suppressor: netlists
	rm -rf $(STUDY) && mkdir -p $(STUDY)
	git ls-files -z | xargs -0 cp --parents -t $(STUDY)
	cd $(STUDY) && patch -p1 < study/no_suppressor.patch
	signoff sim $(CONFIG) step --schematic --corner $(TYPICAL) | grep '^step' | sed 's/^/with suppressor: /'
	cd $(STUDY) && signoff sim $(CONFIG) step --schematic --corner $(TYPICAL) | grep '^step' | sed 's/^/without suppressor: /'

# STANDING BLEED
# The bleed table in doc/bleed.rst. Device probes need the schematic, since an extraction renumbers
# devices, so the bench has a configuration of its own outside signoff/. The figures are read from each
# run's own log, since signoff's summary line shortens a long list of figures.
BLEED_CORNERS := tt_1p20V_27C,ss_1p08V_m40C,ss_1p08V_105C,ff_1p32V_105C
bleed: netlists
	mkdir -p build
	signoff sim bench/bleed.toml bleed --corner $(BLEED_CORNERS) -j 2 --out build/bleed > build/bleed.log
	for corner in $$(echo $(BLEED_CORNERS) | tr , ' '); do \
	    printf 'bleed %s: ' $$corner; \
	    grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$$' build/bleed/spec/bleed/$$corner/run.log | sed 's/ = /=/' | paste -sd, - | sed 's/,/, /g'; \
	done > build/bleed.values
	awk -v corners=$(BLEED_CORNERS) -v commit=$(COMMIT) -f bench/bleed_table.awk build/bleed.values > build/bleed.rst
	mv build/bleed.rst doc/bleed.rst

# BENCH CPU TIME
# CPU seconds of one signoff sim of each bench at one corner (mismatch: two samples), children included.
BENCH_CORNERS := dc:$(TYPICAL) step:$(TYPICAL) loop:$(TYPICAL) psrr:$(TYPICAL) iq:$(TYPICAL) \
    wake:$(TYPICAL) top:$(TYPICAL) pd:ff_1p32V_105C kick:$(TYPICAL) brownout:$(TYPICAL) codes:$(TYPICAL) \
    mismatch:ss_1p08V_m40C \
    model:$(TYPICAL) \
    seq:$(TYPICAL) flow:$(TYPICAL) integration:$(TYPICAL) macro:$(TYPICAL)
bench-times: all
	@for entry in $(BENCH_CORNERS); do \
	    bench=$${entry%%:*}; corner=$${entry#*:}; \
	    extra=$$( [ $$bench = mismatch ] && echo "--samples 2" ); \
	    config=$$( [ $$bench = macro ] && echo signoff/ldo_top.toml || echo $(CONFIG) ); \
	    $(PYTHON) -c 'import resource, subprocess, sys; \
	        subprocess.run(sys.argv[1:], stdout=subprocess.DEVNULL, check=True); \
	        usage = resource.getrusage(resource.RUSAGE_CHILDREN); \
	        print(f"{sys.argv[4]:10s} {sys.argv[6]:16s} {usage.ru_utime + usage.ru_stime:8.1f} s")' \
	        signoff sim $$config $$bench --corner $$corner $$extra; \
	done

# RANGE CROSSINGS
# The regulator's dc, step, loop and trim-code benches and the bias, power-good and soft-start benches, once at
# each corner of crossings/ldo.toml, outside CI. Each run keeps its own folder, log, exit code and CPU
# time, so that a missed row or a failed run reaches the table with the rest.
CROSSINGS_CONFIG := crossings/ldo.toml
CROSSINGS_OUT := build/signoff/crossings
CROSSINGS_BENCHES := step dc loop codes softstart pgcomp bias
CROSSINGS_CORNERS = $(shell $(PYTHON_EXE) -c 'import sys, tomllib; \
    print(*(corner["name"] for corner in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $(CROSSINGS_CONFIG))
JOBS ?= 3
crossings: all
	signoff validate $(CROSSINGS_CONFIG)
	rm -rf $(CROSSINGS_OUT) && mkdir -p $(CROSSINGS_OUT)
	for bench in $(CROSSINGS_BENCHES); do for corner in $(CROSSINGS_CORNERS); do \
	    echo $$bench $$corner; done; done | xargs -P $(JOBS) -L 1 sh -c ' \
	    run=$(CROSSINGS_OUT)/$$0.$$1; \
	    /usr/bin/time -f "%U %S" -o $$run.cpu signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --out $$run \
	        > $$run.log 2>&1; echo $$? > $$run.rc; echo "$$0 $$1: exit $$(cat $$run.rc)"'
	$(PYTHON) crossings/table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) doc/crossings.rst $(COMMIT)

# EXTRA MISMATCH
# The CI mismatch command with 200 samples at the typical corner, the fast corner and the slow hot
# corner, where the pass device has the least margin. Two processes keep the job within three cores
# when the crossings run beside it. A failed row still leaves its samples, so the table is written
# whatever signoff returns, and a missing sample fails the table.
MISMATCH_CORNERS := $(TYPICAL),ff_1p32V_105C,ss_1p08V_105C
MISMATCH_SAMPLES := 200

# run folder, corners, further arguments of signoff sim, table, supply in words, target
define mismatch_table
	rm -rf $(1) && mkdir -p $(1)
	-/usr/bin/time -f "%U %S" -o $(1).cpu \
	    signoff sim $(CONFIG) mismatch --corner $(2) $(3) --samples $(MISMATCH_SAMPLES) -j 2 --out $(1)
	$(PYTHON) bench/mismatch_table.py $(1) $(2) $(MISMATCH_SAMPLES) $(1).cpu $(4) $(COMMIT) "$(5)" $(6)
endef

mismatch-extra: all
	$(call mismatch_table,build/signoff/mismatch-extra,$(MISMATCH_CORNERS),,doc/mismatch.rst,each corner's own supply,$@)

# WIRING DROP
# The same 200 samples at ss_1p08V_105C with the supply 2 mV low, the drop that the VDD and VOUT
# wiring may take at full load, so that every sample is seen regulating with that much less headroom.
DROP_VDD := 1.078
mismatch-drop: all
	$(call mismatch_table,build/signoff/mismatch-drop,ss_1p08V_105C,--at vdd=$(DROP_VDD),doc/mismatch_drop.rst,a supply of $(DROP_VDD) V$(comma) 2 mV below the corner's,$@)
