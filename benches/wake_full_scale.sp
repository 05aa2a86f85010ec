* MUNA wake-up at full scale: 10 nA flows through a power-down, then en rises

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* In power-down the park switch holds in at vpark while the 10 nA flows, so the deck starts from
* rest like the others and the electrode is held from the start.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 10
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
tran 200n 187u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

let sample = vector(3)
let flags = vector(3)
let k = 1
repeat 3
  let vzero = -99
  let vsignal = -99
  let flag = -99
  meas tran vzero find outref when v(zero)=0.5 rise=$&k
  meas tran vsignal find outref when v(valid)=0.5 rise=$&k
  meas tran flag find v(ovf) when v(valid)=0.5 rise=$&k
  if vzero < -90 or vsignal < -90 or flag < -9
    echo "wake_full_scale: conversion $&k strobe missing"
    quit 1
  end
  let sample[k-1] = vzero - vsignal
  let flags[k-1] = flag
  echo "conversion $&k: sample $&vzero - $&vsignal V, flag $&flag"
  let k = k + 1
end
let first_v = sample[0]
let settled_v = sample[2]
let first_error_pct = 100*(sample[0] - sample[2])/sample[2]
let first_flagged = flags[0] gt 0.5
print first_v settled_v first_error_pct first_flagged
.endc
.end
