* buffer_step: muna_buffer follower settling with the ADC load, supply current
* signoff sim sweeps/crossings.toml buffer_step --corner tt (or any corner of that file)

.param vsup={vdd}
.param vcm={vsup/2}

.include cells/muna_bias.sp
.include cells/muna_buffer.sp

* supply and bias
Vdd vdd 0 {vsup}
Vidd vdd vdd_buf 0
Iref vdd ibias 1u
Vpd pd 0 0
Vpdb pd_b 0 {vsup}
Xbias vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias

* 0.5 V down at 1 us and back at 4 us, 10 mV down at 7 us and back at 10 us
Vin azo 0 pwl(0 {vcm} 1u {vcm} 1.005u {vcm-0.5} 4u {vcm-0.5} 4.005u {vcm}
+ 7u {vcm} 7.005u {vcm-0.01} 10u {vcm-0.01} 10.005u {vcm})

* follower with the ADC sampling capacitor and comparator gate
Xbuf vdd_buf 0 azo out out vbuf muna_buffer
XCadc out 0 cap_cmim w=36.5u l=36.5u
XMcmp 0 out 0 0 sg13_hv_nmos w=2u l=2u

.options method=gear reltol=1e-5

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* quiescent current
op
let idd_ua = i(vidd)*1e6
print idd_ua
let vdd_v = v(vdd)
set vdd_v = $&vdd_v

* settling, each edge against the value 2.95 us later
tran 1n 13u 0 2n
let settle_us = 0
compose edges values 1u 4u 7u 10u
let idx = 0
while idx < 4
  let t0 = edges[idx]
  let t1 = t0 + 2.95u
  let t_mid = t0 + 2u
  meas tran v_final find v(out) at=t1
  meas tran v_mid find v(out) at=t_mid
  let err = abs(v(out) - v_final)
  let t_in = t1
  meas tran t_in when err=50u fall=last from=t0 to=t1
  let edge_us = (t_in - t0)*1e6
  let drift_uv = abs(v_mid - v_final)*1e6
  echo
  echo edge at $&t0 s
  print edge_us drift_uv
  if edge_us > settle_us
    let settle_us = edge_us
  end
  let idx = idx + 1
end
echo
print settle_us

* power-down leakage with vbuf clamped to vdd
* The internal nodes and out float here, so this op ends in the transient op fallback.
alter vpd dc = $vdd_v
alter vpdb dc = 0
op
let idd_pd_na = i(vidd)*1e9
print idd_pd_na
.endc

.end
