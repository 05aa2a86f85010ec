* MUNA zero input: two conversions after a wake-up with no electrode current

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 0
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic})

VSOL sol 0 {vdd/2}
* in starts at the solution's potential, as an electrode in solution does. From 0 V the step across
* Cp drove the pin's diodes at the first step, and the run at slow and 70 C with a 5 pF electrode
* stalled there.
.ic v(in)={vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

* reltol is 3e-4 here, where the other transient decks take 1e-3. At 1e-3 the 27 C figure on the
* extracted core carried 1.66 pA of numerical error (1.67 pA against 0.01 pA at 1e-4), more than
* the stretch row's 1 pA; at 3e-4 it read 0.17 pA for a quarter more CPU time.
.options method=gear reltol=3e-4
.control
set num_threads=1
save out vcm zero valid
* The print step is 100 ns because at 200 ns the run at 70 C with a 5 pF electrode stopped in the
* power-up ramp (timestep too small in the pin's diode to grd); the CPU time is the same.
tran 100n 126u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

* the second sample, the first after a whole conversion, referred to the input through the
* nominal 1 pF and 50 us
let k = 2
let vzero = -99
let vsignal = -99
meas tran vzero find outref when v(zero)=0.5 rise=$&k
meas tran vsignal find outref when v(valid)=0.5 rise=$&k
if vzero < -90 or vsignal < -90
  echo "zero: conversion $&k strobe missing"
  quit 1
end
let input_pa = 1e12*(vzero - vsignal)*1e-12/50e-6
print input_pa
.endc
.end
