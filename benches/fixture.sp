* MUNA bench fixture: electrode, reference and logic inputs

* electrode: current source with 1 GOhm and cp to the solution, which the bench holds at the
* working potential
* cp is 10 pF, the value that Cdum matches; a row at another electrode sets it with signoff's `at`,
* whose .param lines come after this one.
.param cp=10p
* vcm takes the solution through 1 kOhm, the largest source impedance that the chip's reference may
* have, because S1d, S2d and S4 dump charge into vcm at their edges. vpark carries only the parked
* and guard currents and keeps 10 kOhm.
.subckt muna_electrode in vcm vpark sol isrc
REL in sol 1G
CEL in sol {cp}
RVCM sol vcm 1k
RPARK sol vpark 10k
* the stimulus current arrives as a voltage, 1 V per nA, so each deck keeps its own PWL
GEL sol in isrc 0 1n
.ends muna_electrode

* 1 uA reference: a kit PMOS source from vdd, left on in power-down
* The mirror's diode hangs from a copy of vdd, so its gate follows vdd's ripple as the output
* device's source does and ibias holds, while its own current stays off the vdd meter.
.subckt muna_reference ibias vdd
EREFS vrefs 0 vdd 0 1
IREF vgref 0 1u
XMRD vgref vgref vrefs vrefs sg13_hv_pmos w=4u l=4u
XMREF ibias vgref vdd vdd sg13_hv_pmos w=4u l=4u
.ends muna_reference

* control pins through kit cells, 5 ns edges at the sources
* The clock runs at 1 MHz for its first `pulses` cycles and 5 % slow (0.95 MHz) after them.
* The clock goes straight to the controller's input bridge, which is all that it drives here. A
* kit buffer on it switched no transistor of the channel but took two thirds of every run's time
* steps, at both edges of every cycle (copies of the zero deck at tt from the tree of f1dfa45: 77 s
* against 29 s of CPU, 0.892 against 0.890 pA).
.subckt muna_logic_in clk en rst_n en_src vdd_logic pulses=1e9
VCLK clk clk_slow PULSE(0 {vdd_logic} 0 5n 5n 495n 1u {pulses})
VCLKS clk_slow 0 PULSE(0 {vdd_logic} {pulses*1u} 5n 5n 521.316n 1.052632u)
VRST rst_src 0 {vdd_logic}
XBEN en en_src vdd_logic 0 sg13g2_buf_2
XBRST rst_n rst_src vdd_logic 0 sg13g2_buf_2
.ends muna_logic_in
