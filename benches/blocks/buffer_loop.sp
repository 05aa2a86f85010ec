* buffer_loop: muna_buffer loop gain, Middlebrook voltage injection at fb
* signoff sim sweeps/crossings.toml buffer_loop --corner tt (or any corner of that file)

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

* follower with the loop opened at fb
* The injection source sits between out and the fb gate. The gate impedance is far above
* the output impedance at every frequency of interest, so the voltage ratio alone gives the loop gain.
Vin azo 0 {vsup/2}
Xbuf vdd_buf 0 azo fb out vbuf muna_buffer
Vinj fb out dc 0 ac 1

* ADC sampling capacitor and comparator gate
XCadc out 0 cap_cmim w=36.5u l=36.5u
XMcmp 0 out 0 0 sg13_hv_nmos w=2u l=2u

.options method=gear reltol=1e-5

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
op
let az_mid = v(vdd)/2
let az_low = v(vdd)/2 - 0.8
set az_list = ( $&az_mid $&az_low )

foreach vazo $az_list
  alter vin dc = $vazo
  ac dec 50 1 1e9
  let loop = -v(out)/v(fb)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let ugf_hz = 0
  let phase_ugf = 0
  let gain_db = 0
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg at=ugf_hz
  meas ac gain_db find loop_db at=10
  let pm_deg = 180 + phase_ugf
  echo
  echo azo = $vazo V
  print pm_deg ugf_hz gain_db
end
.endc

.end
