* MUNA supply rejection: a sine on vdd with 1 nA flowing, five samples

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The ripple starts as the first integrate phase opens (about 19.5 us). At 7.3 kHz against the
* 16.67 kHz conversion rate each sample meets it 0.44 of a period further on, so the five samples
* spread over about two periods. benches/ripple.py runs this deck once more with ripple_mv=0.
.param ripple_mv=20 ripple_hz=7.3k
VDD vdd ripple PWL(0 0 1u {vdd})
VRIPPLE ripple 0 SIN(0 {ripple_mv*1m} {ripple_hz} 19.5u)
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 1
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic})

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-3
.control
set num_threads=1
save out vcm zero valid
tran 200n 304u uic

* every sample is out against vcm at the two strobes, referred to the input through the nominal
* 1 pF and 50 us
let outref = v(out) - v(vcm)
let samples = vector(5)
let k = 1
repeat 5
  let vzero = -99
  let vsignal = -99
  meas tran vzero find outref when v(zero)=0.5 rise=$&k
  meas tran vsignal find outref when v(valid)=0.5 rise=$&k
  if vzero < -90 or vsignal < -90
    echo "ripple: conversion $&k strobe missing"
    quit 1
  end
  let samples[k-1] = (vzero - vsignal)*1e-12/50e-6*1e12
  let k = k + 1
end
let sample1_pa = samples[0]
let sample2_pa = samples[1]
let sample3_pa = samples[2]
let sample4_pa = samples[3]
let sample5_pa = samples[4]
print sample1_pa sample2_pa sample3_pa sample4_pa sample5_pa
.endc
.end
