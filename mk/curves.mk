# DATASHEET CURVES

CURVES_OUT     := build/curves
CURVES_DOC     := doc/curves
CURVES_CORNERS := tt_1p20V_27C,ss_1p08V_m40C,ss_1p08V_105C,ff_1p32V_105C
CURVES_LINE_CORNERS := tt_27C,ss_m40C,ss_105C,ff_105C
CURVES_JOBS    := 2
CURVES_MISMATCH_CORNER  := ss_1p08V_m40C
CURVES_MISMATCH_SAMPLES := 200
CURVES_MISMATCH_RUN     ?=   # a signoff run or sim folder with these samples, in place of the own run
CURVES_LOOP_AT := --at iload=0,5e-4 --at cload=1e-11
# The curves themselves and the documents are left out of the dirty test, since make curves writes them.
CURVES_COMMIT  = $(shell git describe --always)$(shell git diff --quiet HEAD -- . ':!doc' || echo -dirty)

# bench, configuration, further arguments of signoff sim
curves_sim = mkdir -p $(CURVES_OUT) $(CURVES_DOC) && \
    signoff sim $(2) $(1) -j $(CURVES_JOBS) --out $(CURVES_OUT)/$(1) $(3) > $(CURVES_OUT)/$(1).log \
    || { tail -n 20 $(CURVES_OUT)/$(1).log; exit 1; }; \
    grep '^$(1) ' $(CURVES_OUT)/$(1).log

# curve, run folder, corners, how the run was made
curves_plot = $(PYTHON) bench/curves.py $(1) $(2) $(CURVES_DOC)/$(1).png --corners $(3) \
    --note "make curves on commit $(CURVES_COMMIT), $(4)"

.PHONY: curves curves-step curves-line curves-loop curves-psrr curves-wake curves-mismatch

# Every bench already takes two cores, so make curves must run without -j.
curves: doc/layout.png curves-step curves-line curves-loop curves-psrr curves-wake curves-mismatch

curves-step: all
	$(call curves_sim,step,$(CONFIG),--corner $(CURVES_CORNERS))
	$(call curves_plot,step,$(CURVES_OUT)/step,$(CURVES_CORNERS),signoff sim $(CONFIG) step)

# The line bench has a configuration of its own outside signoff/, so CI does not run it. Its corners
# start at the bottom of the supply range.
curves-line: all
	$(call curves_sim,line,bench/line.toml,--corner $(CURVES_LINE_CORNERS))
	$(call curves_plot,line,$(CURVES_OUT)/line,$(CURVES_LINE_CORNERS),signoff sim bench/line.toml line)

curves-loop: all
	$(call curves_sim,loop,$(CONFIG),--corner $(CURVES_CORNERS) $(CURVES_LOOP_AT))
	$(call curves_plot,loop,$(CURVES_OUT)/loop,$(CURVES_CORNERS),signoff sim $(CONFIG) loop)

curves-psrr: all
	$(call curves_sim,psrr,$(CONFIG),--corner $(CURVES_CORNERS))
	$(call curves_plot,psrr,$(CURVES_OUT)/psrr,$(CURVES_CORNERS),signoff sim $(CONFIG) psrr)

curves-wake: all
	$(call curves_sim,wake,$(CONFIG),--corner $(CURVES_CORNERS))
	$(call curves_plot,wake,$(CURVES_OUT)/wake,$(CURVES_CORNERS),signoff sim $(CONFIG) wake)

# 200 samples take about 15 CPU seconds each, some 26 minutes on two cores.
curves-mismatch: all
ifeq ($(strip $(CURVES_MISMATCH_RUN)),)
	$(call curves_sim,mismatch,$(CONFIG),--corner $(CURVES_MISMATCH_CORNER) --samples $(CURVES_MISMATCH_SAMPLES))
	$(call curves_plot,mismatch,$(CURVES_OUT)/mismatch,$(CURVES_MISMATCH_CORNER),signoff sim $(CONFIG) mismatch) \
	    --samples $(CURVES_MISMATCH_SAMPLES)
else
	mkdir -p $(CURVES_DOC)
	$(call curves_plot,mismatch,$(CURVES_MISMATCH_RUN),$(CURVES_MISMATCH_CORNER),samples of $(CURVES_MISMATCH_RUN)) \
	    --samples $(CURVES_MISMATCH_SAMPLES)
endif
