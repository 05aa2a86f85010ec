# Conversion controller: Icarus build for d_cosim and the synthesis check

.PHONY: ctrl synth-ctrl

ctrl: build/muna_ctrl

build/muna_ctrl: rtl/muna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# synthesis check through the slang front end: the RTL must synthesise, with no latch inferred
# read_slang turns an incomplete always_comb into a combinational loop rather than a latch, so
# check -assert must also pass.
synth-ctrl: rtl/muna_ctrl.sv
	@mkdir -p build
	yosys -q -l build/synth_ctrl.log -p "read_slang $<; synth -top muna_ctrl; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -q -o build/synth_ctrl_stat.txt stat"
