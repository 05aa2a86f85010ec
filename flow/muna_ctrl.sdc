# muna_ctrl constraints, read by the flow and by the timing of the routed design at each corner

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate of cells and nets at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load beside the analog block
# Inputs come from the comparator's logic stage and the chip's logic, and every output
# drives one sg13g2_buf_2 ahead of its level shifter or the ADC.
set asynchronous [get_ports {en rst_n ovr}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $asynchronous
set_load 0.01 [all_outputs]

# Port budgets follow the built clock tree
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Outputs
# Every phase edge must reach the switch drivers within 20 ns of the clock edge, so that the
# switches of one cycle move together well inside the cycle.
set settle 20.0
set_output_delay {*}$outside -max [expr {$period - $settle}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst and rstd also move at falling edges, from the flops that close both in mid-cycle 1 and
# hold S2 half a cycle behind S2d, with the same 20 ns after that edge. Each launch edge is held
# only to the output delay of its own edge.
set half_cycle [get_ports {rst rstd}]
set_output_delay {*}$outside -clock_fall -max [expr {$period - $settle}] -add_delay $half_cycle
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $half_cycle
set_false_path -rise_from [get_clocks clk] -through $half_cycle -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $half_cycle -rise_to [get_clocks clk]

# Asynchronous inputs
# en and rst_n clear the flops directly and are released through two flops, and ovr has
# its own two-flop synchroniser. None has a clock, so each gets a bound from its pin and no
# hold check.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ovr_meta/D sees only ovr, and check_setup counts an endpoint reached from an unclocked pin
# as unconstrained, bound or not. An input delay on the clock makes it a timed endpoint; the
# bound above still sets its setup check, and the hold check stays off.
set_input_delay {*}$outside -max 0.0 [get_ports ovr]
