# Conversion controller: Icarus build for d_cosim and the directed test

.PHONY: ctrl test-ctrl synth-ctrl

ctrl: build/muna_ctrl

build/muna_ctrl: rtl/muna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tb_muna_ctrl: rtl/muna_ctrl.sv tests/ctrl/tb_muna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test-ctrl: build/tb_muna_ctrl
	vvp -n $<

# synthesis check through the slang front end: the RTL must synthesise, with no latch inferred
synth-ctrl: rtl/muna_ctrl.sv
	@mkdir -p build
	yosys -q -l build/synth_ctrl.log -p "read_slang $<; synth -top muna_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -q -o build/synth_ctrl_stat.txt stat"
