* MUNA negative input current: 1 nA, then -2, -10, -20 and -30 nA, and back to 1 nA

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}

* current in nA for conversions 1 to 7: 1, -2, -10, -20, -30, 1, 1; each step falls in cycle 1,
* after valid and before the settle phase
VI isrc 0 PWL(0 1 63.5u 1 63.501u -2 123.5u -2 123.501u -10 183.5u -10 183.501u -20 243.5u -20
+ 243.501u -30 303.5u -30 303.501u 1)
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
save out vcm zero valid ovf
tran 200n 427u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

let current = vector(7)
let current[0] = 1e-9
let current[1] = -2e-9
let current[2] = -10e-9
let current[3] = -20e-9
let current[4] = -30e-9
let current[5] = 1e-9
let current[6] = 1e-9
let sample = vector(7)
let k = 1
repeat 7
  let vzero = -99
  let vsignal = -99
  let flag = -99
  meas tran vzero find outref when v(zero)=0.5 rise=$&k
  meas tran vsignal find outref when v(valid)=0.5 rise=$&k
  meas tran flag find v(ovf) when v(valid)=0.5 rise=$&k
  if vzero < -90 or vsignal < -90 or flag < -9
    echo "negative: conversion $&k strobe missing"
    quit 1
  end
  let sample[k-1] = vzero - vsignal
  let level = current[k-1]
  let ideal = level*50e-6/1e-12
  echo "conversion $&k: $&level A, sample $&vzero - $&vsignal V, ideal $&ideal V, flag $&flag"
  let k = k + 1
end

* each negative sample against the 1 nA sample scaled to its current, so the MIM corner drops
* out; where the error grows, out has left the buffer's range. Then the first 1 nA sample after
* -30 nA against the second.
let minus2_error_pct = 100*abs(sample[1] + 2*sample[0])/(2*sample[0])
let minus10_error_pct = 100*abs(sample[2] + 10*sample[0])/(10*sample[0])
let minus20_error_pct = 100*abs(sample[3] + 20*sample[0])/(20*sample[0])
let minus30_error_pct = 100*abs(sample[4] + 30*sample[0])/(30*sample[0])
let recovery_error_pct = 100*abs(sample[5] - sample[6])/sample[6]
print minus2_error_pct minus10_error_pct minus20_error_pct minus30_error_pct recovery_error_pct
.endc
.end
