RTL_VVP := build/rtl/offset_search.vvp

.PHONY: rtl rtl-lint

rtl: $(RTL_VVP)

$(RTL_VVP): rtl/offset_search.sv
	mkdir -p $(@D)
	iverilog -g2012 -s offset_search -o $@ $<

rtl-lint:
	verilator --lint-only -Wall rtl/offset_search.sv
