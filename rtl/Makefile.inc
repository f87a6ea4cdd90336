# Incremental controller build

RTL_VVP := build/rtl/incremental_controller.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): rtl/incremental_controller.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s incremental_controller -o $@ $<
