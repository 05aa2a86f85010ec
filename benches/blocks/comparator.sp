* muna_comparator trip point against vthr, both directions, with the bias block feeding it
* signoff sim sweeps/crossings.toml comparator --corner tt (or any corner of that file)

.param vsup={vdd}
.param vlog={vdd_logic}

.include cells/muna_bias.sp
.include cells/muna_comparator.sp

.options method=gear reltol=1e-4

Vdd vdd 0 {vsup}
Vlog vdd_logic 0 {vlog}
Iref vdd ibias 1u
Vpd pd 0 0
Vpdb pd_b 0 {vsup}
Xbias vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
* out falls from the zero level to 0.5 V and back, 1 V in 50 us each way, as a full-scale ramp does
Vout out 0 PWL(0 {vsup/2} 10u {vsup/2} 60u {vsup/2-1} 70u {vsup/2-1} 120u {vsup/2})
* the controller's input pin as load
Cin ovr 0 5f
Xcmp vdd 0 vdd_logic out vthr vcmp pd pd_b ovr muna_comparator

.control
set num_threads=1
tran 10n 120u
meas tran vlog_v find v(vdd_logic) at=5u
meas tran vsup_v find v(vdd) at=5u
let halfl = vlog_v/2
meas tran vthr_v find v(vthr) at=5u
meas tran trip_down find v(out) when v(ovr)=halfl rise=1
meas tran trip_up find v(out) when v(ovr)=halfl fall=1
let offset_down_mv = 1000*(trip_down - vthr_v)
let offset_up_mv = 1000*(trip_up - vthr_v)
let below_zero_v = vsup_v/2 - vthr_v
print vthr_v below_zero_v offset_down_mv offset_up_mv
.endc
.end
