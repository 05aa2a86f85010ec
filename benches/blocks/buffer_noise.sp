* buffer_noise: muna_buffer follower output noise with the ADC load
* signoff sim sweeps/crossings.toml buffer_noise --corner tt (or any corner of that file)

.param vsup={vdd}

.include cells/muna_bias.sp
.include cells/muna_buffer.sp

* supply and bias
Vdd vdd 0 {vsup}
Vidd vdd vdd_buf 0
Iref vdd ibias 1u
Vpd pd 0 0
Vpdb pd_b 0 {vsup}
Xbias vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias

* follower at vcm with the ADC sampling capacitor and comparator gate
Vin azo 0 dc {vsup/2} ac 1
Xbuf vdd_buf 0 azo out out vbuf muna_buffer
XCadc out 0 cap_cmim w=36.5u l=36.5u
XMcmp 0 out 0 0 sg13_hv_nmos w=2u l=2u

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

noise v(out) vin dec 20 1 10meg

* spot densities at 1 kHz and 100 kHz (points 60 and 100), every one must be positive
setplot noise1
let density_min_nv = vecmin(onoise_spectrum)*1e9
let vn_1k_nv = onoise_spectrum[60]*1e9
let vn_100k_nv = onoise_spectrum[100]*1e9
print frequency[60] frequency[100]
print density_min_nv vn_1k_nv vn_100k_nv

* integrated over 1 Hz to 10 MHz, one sample
setplot noise2
let vn_out_uv = onoise_total*1e6
print vn_out_uv
.endc

.end
