# Conversion controller: Icarus build for d_cosim and the directed test

.PHONY: ctrl test-ctrl

ctrl: build/muna_ctrl

build/muna_ctrl: rtl/muna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tb_muna_ctrl: rtl/muna_ctrl.sv tests/ctrl/tb_muna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test-ctrl: build/tb_muna_ctrl
	vvp -n $<
