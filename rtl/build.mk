RTL_VVP := build/rtl/offset_search.vvp
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The clock gate is the kit's own functional model. UNIT_DELAY is defined empty, so that no
# cell model adds a unit of the 1 ns timescale and the gated clock keeps the clock's edges.
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
KIT_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: rtl rtl-lint

# the searches of several lanes in one design, because one ngspice process can hold only one
# Icarus design: the whole array and the three lanes of the crosstalk case
ARRAY_VVP := build/rtl/search_array.vvp build/rtl/search_array_3.vvp

rtl: $(RTL_VVP) $(ARRAY_VVP)

$(RTL_VVP): rtl/offset_search.sv
	mkdir -p $(@D)
	iverilog -g2012 $(KIT_DEFINES) -s offset_search -o $@ $< $(KIT_MODELS)

build/rtl/search_array.vvp: rtl/search_array.sv rtl/offset_search.sv
	mkdir -p $(@D)
	iverilog -g2012 $(KIT_DEFINES) -s search_array -o $@ $^ $(KIT_MODELS)

build/rtl/search_array_3.vvp: rtl/search_array.sv rtl/offset_search.sv
	mkdir -p $(@D)
	iverilog -g2012 $(KIT_DEFINES) -s search_array -Psearch_array.LANES=3 -o $@ $^ $(KIT_MODELS)

# the kit's black-box declarations stand in for the clock gate, and rtl/lint.vlt waives them
rtl-lint:
	verilator --lint-only -Wall rtl/lint.vlt rtl/offset_search.sv -v $(KIT_VERILOG)/sky130_fd_sc_hd__blackbox.v
	verilator --lint-only -Wall --top-module search_array rtl/lint.vlt rtl/search_array.sv rtl/offset_search.sv -v $(KIT_VERILOG)/sky130_fd_sc_hd__blackbox.v
