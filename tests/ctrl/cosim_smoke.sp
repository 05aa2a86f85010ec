MUNA conversion controller d_cosim smoke test
* Run from /work/main after make ctrl: ngspice -b tests/ctrl/cosim_smoke.sp

* Stimulus at the 1.2 V logic level
vclk clk_a 0 PULSE(0 1.2 0.5u 5n 5n 495n 1u)
vrst rst_n_a 0 PULSE(0 1.2 1.2u 5n 5n 1 2)
ven en_a 0 PULSE(0 1.2 3.3u 5n 5n 186.7u 1)
vovr ovr_a 0 PULSE(0 1.2 91.8u 5n 5n 1u 1)

* Bridges
ain [clk_a rst_n_a en_a ovr_a] [clk rst_n en ovr] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=5n fall_delay=5n

actrl [clk rst_n en ovr] [run phi1 phi1d rst phi2 zero valid ovf] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/muna_ctrl"]

aout [run phi1 phi1d rst phi2 zero valid ovf]
+ [run_a phi1_a phi1d_a rst_a phi2_a zero_a valid_a ovf_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=5n t_fall=5n

rload1 run_a 0 1meg
rload2 phi1_a 0 1meg
rload3 phi1d_a 0 1meg
rload4 rst_a 0 1meg
rload5 phi2_a 0 1meg
rload6 zero_a 0 1meg
rload7 valid_a 0 1meg
rload8 ovf_a 0 1meg

.control
set num_threads=1
tran 10n 200u
echo "Edges at the Verilog outputs"
eprint run phi1 phi1d rst phi2 zero valid ovf
echo "Checks on the bridged outputs"
meas tran run_rise when v(run_a)=0.6 rise=1
meas tran window_open when v(phi1_a)=0.6 fall=1
meas tran valid_first when v(valid_a)=0.6 rise=1
meas tran trip_start when v(rst_a)=0.6 rise=5
meas tran trip_end when v(rst_a)=0.6 fall=5
meas tran ovf_set when v(ovf_a)=0.6 rise=1
meas tran ovf_clear when v(ovf_a)=0.6 fall=1
meas tran run_fall when v(run_a)=0.6 fall=1
.endc
.end
