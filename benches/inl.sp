* MUNA transfer nonlinearity: 0.1 to 10 nA, one conversion a level

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
* current in nA, stepped in cycle 1 of every conversion, just after valid, so that the settle
* phase restarts Cp from the new level and each sample is the first of its level
VI isrc 0 PWL(0 0.1 63.5u 0.1 63.501u 0.5 123.5u 0.5 123.501u 1 183.5u 1 183.501u 2
+ 243.5u 2 243.501u 5 303.5u 5 303.501u 8 363.5u 8 363.501u 10)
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
tran 200n 426u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

compose current values 0.1e-9 0.5e-9 1e-9 2e-9 5e-9 8e-9 10e-9
let sample = vector(7)
let k = 1
repeat 7
  let vzero = -99
  let vsignal = -99
  meas tran vzero find outref when v(zero)=0.5 rise=$&k
  meas tran vsignal find outref when v(valid)=0.5 rise=$&k
  if vzero < -90 or vsignal < -90
    echo "inl: conversion $&k strobe missing"
    quit 1
  end
  let sample[k-1] = vzero - vsignal
  let k = k + 1
end

* endpoint line through the two end samples; every sample is held to it
let low = sample[0]
let high = sample[6]
let slope = (high - low)/(current[6] - current[0])
let inl_pct = 0
let k = 0
repeat 7
  let level = current[k]
  let value = sample[k]
  let deviation = 100*abs(value - low - slope*(level - current[0]))/0.5
  echo "conversion $&k: $&level A, sample $&value V, deviation $&deviation %"
  if deviation > inl_pct
    let inl_pct = deviation
  end
  let k = k + 1
end
print inl_pct
.endc
.end
