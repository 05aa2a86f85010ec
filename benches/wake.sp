* MUNA wake-up: 1 nA flows through power-down, then en rises

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* vdd ramps up in 1 us, so the operating point is taken unpowered and in power-down, with in
* 1 V above mid-rail
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 1
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic})

XEL in vcm isrc vdd muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-4
.control
set num_threads=1
save out zero valid en xdut.phi1_h
tran 200n 177u

* S1 closes once for the wake reset and again where the first integrate phase starts
let tenable = -1
let tintegrate = -1
let tvalid = -1
meas tran tenable when v(en)=0.5 rise=1
meas tran tintegrate when v(xdut.phi1_h)=1 rise=2
meas tran tvalid when v(valid)=0.5 rise=1
if tenable <= 0 or tintegrate <= 0 or tvalid <= 0
  echo "wake: edge missing"
  quit 1
end
let start_us = (tintegrate - tenable)*1e6
let done_us = (tvalid - tenable)*1e6

let sample = vector(3)
let k = 1
repeat 3
  let vzero = -99
  let vsignal = -99
  meas tran vzero find v(out) when v(zero)=0.5 rise=$&k
  meas tran vsignal find v(out) when v(valid)=0.5 rise=$&k
  if vzero < 0.01 or vsignal < 0.01
    echo "wake: conversion $&k strobe missing"
    quit 1
  end
  let sample[k-1] = vzero - vsignal
  echo "conversion $&k: sample $&vzero - $&vsignal V"
  let k = k + 1
end
let first_error_pct = 100*abs(sample[0] - sample[2])/sample[2]
print start_us done_us first_error_pct
.endc
.end
