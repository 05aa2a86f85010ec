* MUNA wake-up: 1 nA flows through power-down, then en rises

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 1
* The first wake-up has en rising in mid-cycle. en then falls after the third sample and rises
* again 10 ns after a rising clock edge, the phase that the synchroniser passes latest.
* A third wake-up runs on a clock 5 % slow, from 290 us, with en again 10 ns after a rising edge.
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic} 188u {vdd_logic} 188.005u 0 210.010u 0 210.015u {vdd_logic}
+ 286u {vdd_logic} 286.005u 0 293.167896u 0 293.172896u {vdd_logic})

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in pulses=290
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-3
.control
set num_threads=1
save out vcm zero valid en xdut.phi1_h
tran 200n 313u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

* S1 closes once for the wake reset and again where the first integrate phase starts; the
* figures are the worst of the two wake-ups
let start_us = 0
let done_us = 0
compose wake_at values 0 200u
let k = 0
repeat 2
  let after = wake_at[k]
  let tenable = -1
  let tintegrate = -1
  let tvalid = -1
  meas tran tenable when v(en)=0.5 rise=1 td=$&after
  meas tran tintegrate when v(xdut.phi1_h)=1 rise=2 td=$&after
  meas tran tvalid when v(valid)=0.5 rise=1 td=$&after
  if tenable <= 0 or tintegrate <= tenable or tvalid <= tenable
    echo "wake: edge missing after $&after s"
    quit 1
  end
  let start = (tintegrate - tenable)*1e6
  let done = (tvalid - tenable)*1e6
  echo "wake-up $&k: en at $&tenable s, start $&start us, first valid $&done us"
  if start > start_us
    let start_us = start
  end
  if done > done_us
    let done_us = done
  end
  let k = k + 1
end

let sample = vector(3)
let k = 1
repeat 3
  let vzero = -99
  let vsignal = -99
  meas tran vzero find outref when v(zero)=0.5 rise=$&k
  meas tran vsignal find outref when v(valid)=0.5 rise=$&k
  if vzero < -90 or vsignal < -90
    echo "wake: conversion $&k strobe missing"
    quit 1
  end
  let sample[k-1] = vzero - vsignal
  echo "conversion $&k: sample $&vzero - $&vsignal V"
  let k = k + 1
end
let first_error_pct = 100*abs(sample[0] - sample[2])/sample[2]
print start_us done_us first_error_pct

* the wake-up on the slow clock
let tenable = -1
let tintegrate = -1
meas tran tenable when v(en)=0.5 rise=1 td=290u
meas tran tintegrate when v(xdut.phi1_h)=1 rise=2 td=290u
if tenable <= 0 or tintegrate <= tenable
  echo "wake: edge missing with the slow clock"
  quit 1
end
let start_slow_us = (tintegrate - tenable)*1e6
print start_slow_us
.endc
.end
