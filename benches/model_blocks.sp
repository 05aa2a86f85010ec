* MUNA model parameters: the core, bias, drivers and buffer with the switches stepped by sources

.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic) with vdd ramping up in 1 us, as in the channel benches.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}

* S1 and S1d stay closed. Reset with S4 until 10 us, then 50 us of integration with no current
* for the leakage and offset. A second reset ends as in the conversion, S2 at 62 us and S4 at
* 63 us, the zero level is read at 64 us, and 1 nA flows for exactly 50 us from 64.5 us.
VRUN run_src 0 {vdd_logic}
VPHI1 phi1_src 0 {vdd_logic}
VPHI1D phi1d_src 0 {vdd_logic}
VRST rst_src 0 PWL(0 {vdd_logic} 10u {vdd_logic} 10.005u 0 60u 0 60.005u {vdd_logic} 62u {vdd_logic} 62.005u 0)
VPHI2 phi2_src 0 PWL(0 {vdd_logic} 9u {vdd_logic} 9.005u 0 60u 0 60.005u {vdd_logic} 63u {vdd_logic} 63.005u 0)
XBRUN run run_src vdd_logic 0 sg13g2_buf_2
XBPHI1 phi1 phi1_src vdd_logic 0 sg13g2_buf_2
XBPHI1D phi1d phi1d_src vdd_logic 0 sg13g2_buf_2
XBRST rst rst_src vdd_logic 0 sg13g2_buf_2
XBPHI2 phi2 phi2_src vdd_logic 0 sg13g2_buf_2
VI isrc 0 PWL(0 0 64.5u 0 64.501u 1 114.5u 1 114.501u 0)

XEL in vcm isrc vdd muna_electrode
XREF ibias vdd muna_reference
XDRV vdd 0 vdd_logic run phi1 phi1d rst phi2 pd pd_b phi1_h phi1d_h rst_h phi2_h muna_drivers
XBIAS vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XCORE vdd 0 in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h vbp vcp vcn vbn muna_core
XBUF vdd 0 azo out out vbuf muna_buffer
XCOUT out 0 cap_cmim w=36.47u l=36.47u

* estimated wiring outside the core, as in muna_channel
CWIN in 0 50f
CWAZO azo 0 10f

* one unit of the MIM array on its own, charged with 1 pC, gives Cf at this corner
XCREF cref 0 cap_cmim w=25.77u l=25.77u
IREF 0 cref PWL(0 0 2u 0 2.001u 1u 3u 1u 3.001u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
save out cref in vthr xel.mid
tran 100n 117u uic

meas tran vref0 find v(cref) at=1.9u
meas tran vref1 find v(cref) at=3.5u
let cf = 1e-12/(vref1 - vref0)

* drift over 48 us with no current, and the offset across the electrode's 1 GOhm
meas tran drift0 find v(out) at=11u
meas tran drift1 find v(out) at=59u
let across = v(xel.mid) - v(in)
meas tran offset avg across from=20u to=59u

* 50 fC of signal plus the drift over the 52.5 us between the reads
meas tran zero_level find v(out) at=64u
meas tran signal_level find v(out) at=116.5u
meas tran threshold find v(vthr) at=59u
let zero_v = zero_level
let thr_v = threshold
let per_coulomb = ((zero_level - signal_level) - (drift0 - drift1)*52.5/48)/50e-15
let cf_ff = cf*1e15
let gain_loss_pct = 100*(1 - per_coulomb*cf)
let drift_pa = 1e12*(drift0 - drift1)/(per_coulomb*48e-6)
let offset_pa = 1e12*offset/1e9
let leak_pa = drift_pa - offset_pa
print cf_ff gain_loss_pct drift_pa offset_pa leak_pa zero_v thr_v
.endc
.end
