* MUNA core charge gain: one integration of 200 fC against 1/Cf at the corner

.include cells/muna_core.sp
.include cells/muna_bias.sp
.include cells/muna_drivers.sp
.include cells/muna_buffer.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic) with vdd ramping up in 1 us, as in the channel benches.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}

* switches: settle with reset and S4 closed until 10 us, then integrate with S1 and S1d closed
VRUN run_src 0 {vdd_logic}
VPHI1 phi1_src 0 {vdd_logic}
VPHI1D phi1d_src 0 {vdd_logic}
VRST rst_src 0 PWL(0 {vdd_logic} 10u {vdd_logic} 10.005u 0)
VPHI2 phi2_src 0 PWL(0 {vdd_logic} 9u {vdd_logic} 9.005u 0)
XBRUN run run_src vdd_logic 0 sg13g2_buf_2
XBPHI1 phi1 phi1_src vdd_logic 0 sg13g2_buf_2
XBPHI1D phi1d phi1d_src vdd_logic 0 sg13g2_buf_2
XBRST rst rst_src vdd_logic 0 sg13g2_buf_2
XBPHI2 phi2 phi2_src vdd_logic 0 sg13g2_buf_2

* 10 nA for 20 us into in: 200 fC
VI isrc 0 PWL(0 0 12u 0 12.001u 10 32u 10 32.001u 0)

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XDRV vdd 0 vdd_logic run phi1 phi1d rst rst phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h muna_drivers
XBIAS vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
* no pin here, so the isolated wells sit on vpark, where the pin's feed holds the guard
XDUT vdd 0 in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn tail vpark muna_core
XBUF vdd 0 azo out out vbuf muna_buffer
XCOUT out 0 cap_cmim w=36.47u l=36.47u

* one unit of the MIM array on its own, charged with 1 pC, gives Cf at this corner
XCREF cref 0 cap_cmim w=25.77u l=25.77u
IREF 0 cref PWL(0 0 2u 0 2.001u 1u 3u 1u 3.001u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
save int cref
tran 100n 40u uic

meas tran vref0 find v(cref) at=1.9u
meas tran vref1 find v(cref) at=3.5u
meas tran vint0 find v(int) at=11.5u
meas tran vint1 find v(int) at=40u
let cf = 1e-12/(vref1 - vref0)
let charge = 10e-9*20e-6
let gain_error_pct = 100*((vint0 - vint1)*cf/charge - 1)
let cf_ff = cf*1e15
print cf_ff gain_error_pct
.endc
.end
