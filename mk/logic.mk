# SEQUENCER LOGIC

LOGIC_ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_IVERILOG  ?= iverilog
LOGIC_YOSYS     ?= yosys

LOGIC_RTL       := $(LOGIC_ROOT)/rtl/ldo_seq.sv
LOGIC_SCRIPT    := $(LOGIC_ROOT)/syn/ldo_seq.tcl
LOGIC_RTL_DIR   := $(LOGIC_ROOT)/build/rtl
LOGIC_SYN_DIR   := $(LOGIC_ROOT)/build/syn
LOGIC_VVP       := $(LOGIC_RTL_DIR)/ldo_seq.vvp
LOGIC_MODELS    := $(LOGIC_RTL_DIR)/kit_cells.v
LOGIC_NETLIST   := $(LOGIC_SYN_DIR)/ldo_seq_cells.spice

# Kit cells instantiated by name in the RTL
LOGIC_CELLS := $(sort $(shell sed -n 's/^ *\(sg13g2_[a-z0-9_]*\) .*/\1/p' $(LOGIC_RTL)))

.PHONY: rtl syn

rtl: $(LOGIC_VVP)

syn: $(LOGIC_NETLIST)

# RTL FOR D_COSIM
# Only the models of the instantiated cells are taken from the kit, because Icarus rejects
# parts of the specify blocks of many other cells in the kit file.
$(LOGIC_MODELS): $(LOGIC_RTL) $(LOGIC_KIT_CELLS)/verilog/sg13g2_stdcell.v
	mkdir -p $(@D)
	awk -v cells="$(LOGIC_CELLS)" ' \
	    BEGIN { n = split(cells, list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 } \
	    /^`timescale/ { buffer = $$0; next } \
	    /^module / { name = $$2; sub(/\(.*/, "", name); keep = (name in want); if (keep) { print buffer; found++ } } \
	    keep { print } \
	    !keep && buffer != "" { buffer = buffer "\n" $$0 } \
	    /^`endcelldefine/ { keep = 0; buffer = "" } \
	    END { if (found != n) { print "missing kit cell models" > "/dev/stderr"; exit 1 } }' \
	    $(LOGIC_KIT_CELLS)/verilog/sg13g2_stdcell.v > $@.tmp
	mv $@.tmp $@

$(LOGIC_VVP): $(LOGIC_RTL) $(LOGIC_MODELS)
	$(LOGIC_IVERILOG) -g2012 -s ldo_seq -o $@ $(LOGIC_RTL) $(LOGIC_MODELS) \
	    $(LOGIC_KIT_CELLS)/verilog/sg13g2_udp.v

# SYNTHESIS
# yosys-abc writes its scratch files under TMPDIR.
$(LOGIC_NETLIST): $(LOGIC_RTL) $(LOGIC_SCRIPT)
	mkdir -p $(@D)
	cd $(LOGIC_ROOT) && TMPDIR=/tmp $(LOGIC_YOSYS) -q -l build/syn/ldo_seq.log \
	    -p "tcl syn/ldo_seq.tcl rtl/ldo_seq.sv build/syn/ldo_seq_cells.spice build/syn/ldo_seq_cells.v"
