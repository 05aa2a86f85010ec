* muna_bias start-up and power-down, loaded by the OTA, buffer and comparator it feeds
* signoff sim sweeps/crossings.toml bias_start --corner tt (or any corner of that file)

.param vsup={vdd}

.include cells/muna_bias.sp
.include cells/muna_ota.sp
.include cells/muna_buffer.sp
.include cells/muna_comparator.sp
.include benches/fixture.sp

.options method=gear reltol=1e-4

* vdd ramps up in 1 us with power-down released; power-down at 40 us, released again at 80 us
Vdd vdd 0 PWL(0 0 1u {vsup})
* the channel benches' reference: a kit PMOS source from vdd, left on in power-down
XREF ibias vdd muna_reference
Vpd pd 0 PWL(0 0 40u 0 40.005u {vsup} 80u {vsup} 80.005u 0)
Vpdb pd_b 0 PWL(0 {vsup} 40u {vsup} 40.005u 0 80u 0 80.005u {vsup})
Xbias vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias

* loads: the blocks that take the bias lines, at their working input levels
Vcm vcm 0 {vsup/2}
Xota vdd 0 vcm vcm int vbp vcp vcn vbn tail muna_ota
XCL int 0 cap_cmim w=51.58u l=51.58u
Xbuf vdd 0 vcm out out vbuf muna_buffer
XCO out 0 cap_cmim w=36.47u l=36.47u
Vlog vdd_logic 0 1.2
Xcmp vdd 0 vdd_logic out vthr vcmp pd pd_b ovr muna_comparator

.control
set num_threads=1
tran 50n 120u
* start-up: each line within 1 % of its settled value (taken at 38 us), and the time it took
let idd = -i(vdd)
meas tran vbp_on find v(vbp) at=38u
meas tran vcp_on find v(vcp) at=38u
meas tran vcn_on find v(vcn) at=38u
meas tran vbn_on find v(vbn) at=38u
meas tran vthr_on find v(vthr) at=38u
meas tran idd_on_ua find idd at=38u
meas tran idd_pd_na find idd at=78u
meas tran vbn_restart find v(vbn) at=118u
let idd_on_ua = idd_on_ua*1e6
let idd_pd_na = idd_pd_na*1e9
let vbn_low = 0.99*vbn_on
meas tran start_us when v(vbn)=vbn_low cross=1
let start_us = start_us*1e6
let restart_error_pct = 100*abs(vbn_restart - vbn_on)/vbn_on
print vbp_on vcp_on vcn_on vbn_on vthr_on idd_on_ua idd_pd_na start_us restart_error_pct
.endc
.end
