* MUNA model parameters: the core, bias, drivers and buffer with the switches stepped by sources

.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic) with vdd ramping up in 1 us, as in the channel benches.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}

* The blocks wake as the channel does: power-down with the park switch closed until run rises at
* 4 us, every switch closed until 8 us (S2 to 8.5 us) and S1 and S1d alone to 12 us (the
* controller's wake reset), then one conversion's cycles 10 to 1 with no current, one cycle a
* microsecond from cycle 10 at 12 us: S1 and S1d open, the reset of cycles 11 to 13 with S4 to
* cycle 14, S2d opening half a cycle ahead of S2, zero read in cycle 16 (18.5 us), integration
* from 19 us, S1 and S1d open again at 62 us and the signal read in cycle 1 (63.1 us). The
* leakage and the charge of these edges reach the model as one current, because a static
* integration misses the edges' part. A second reset then ends as in the conversion, S2d at
* 66 us, S2 at 66.5 us and S4 at 73 us, so the loop has settled from the S2 edge as it has by
* cycle 16, the zero level is read at 74 us, and 1 nA flows for exactly 50 us from 74.5 us.
VRUN run_src 0 PWL(0 0 4u 0 4.005u {vdd_logic})
VPHI1 phi1_src 0 PWL(0 {vdd_logic} 12u {vdd_logic} 12.005u 0 19u 0 19.005u {vdd_logic} 62u {vdd_logic} 62.005u 0
+ 64u 0 64.005u {vdd_logic})
VPHI1D phi1d_src 0 PWL(0 {vdd_logic} 12u {vdd_logic} 12.005u 0 13u 0 13.005u {vdd_logic} 16u {vdd_logic} 16.005u 0
+ 19u 0 19.005u {vdd_logic} 62u {vdd_logic} 62.005u 0 64u 0 64.005u {vdd_logic})
VRST rst_src 0 PWL(0 {vdd_logic} 8.5u {vdd_logic} 8.505u 0 13u 0 13.005u {vdd_logic} 15.5u {vdd_logic} 15.505u 0
+ 64.5u 0 64.505u {vdd_logic} 66.5u {vdd_logic} 66.505u 0)
VRSTD rstd_src 0 PWL(0 {vdd_logic} 8u {vdd_logic} 8.005u 0 13u 0 13.005u {vdd_logic} 15u {vdd_logic} 15.005u 0
+ 64.5u 0 64.505u {vdd_logic} 66u {vdd_logic} 66.005u 0)
VPHI2 phi2_src 0 PWL(0 {vdd_logic} 8u {vdd_logic} 8.005u 0 13u 0 13.005u {vdd_logic} 17u {vdd_logic} 17.005u 0
+ 64.5u 0 64.505u {vdd_logic} 73u {vdd_logic} 73.005u 0)
XBRUN run run_src vdd_logic 0 sg13g2_buf_2
XBPHI1 phi1 phi1_src vdd_logic 0 sg13g2_buf_2
XBPHI1D phi1d phi1d_src vdd_logic 0 sg13g2_buf_2
XBRST rst rst_src vdd_logic 0 sg13g2_buf_2
XBRSTD rstd rstd_src vdd_logic 0 sg13g2_buf_2
XBPHI2 phi2 phi2_src vdd_logic 0 sg13g2_buf_2
VI isrc 0 PWL(0 0 74.5u 0 74.501u 1 124.5u 1 124.501u 0)

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XDRV vdd 0 vdd_logic run phi1 phi1d rst rstd phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h muna_drivers
XBIAS vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XCORE vdd 0 in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn tail grd muna_core
XBUF vdd 0 azo out out vbuf muna_buffer
XCOUT out 0 cap_cmim w=36.47u l=36.47u

* the pin and the estimated wiring, as in muna_channel
XPIN vdd 0 in vpark pd grd muna_pin
CWIN in 0 50f
CWAZO azo 0 10f
CWPHI1 phi1_h 0 5f
CWPHI1D phi1d_h 0 33f
CWRST rst_h 0 5f
CWRSTD rstd_h 0 33f
CWPHI2 phi2_h 0 33f
CWVCM vcm 0 50f
CWVPARK vpark 0 17f
CWTAIL tail 0 70f
XISOS1 grd grd 0 isolbox w=11.5u l=5.76u
XISOS1D grd grd 0 isolbox w=11.5u l=5.76u

* one unit of the MIM array on its own, charged with 1 pC, gives Cf at this corner
XCREF cref 0 cap_cmim w=25.77u l=25.77u
IREF 0 cref PWL(0 0 2u 0 2.001u 1u 3u 1u 3.001u 0)

.options method=gear reltol=1e-4
.control
set num_threads=1
save out cref in vthr sol
tran 100n 127u uic

meas tran vref0 find v(cref) at=1.9u
meas tran vref1 find v(cref) at=3.5u
let cf = 1e-12/(vref1 - vref0)

* the zero-current sample, the static drift inside its integration, and the offset across the
* electrode's 1 GOhm
meas tran conv_zero find v(out) at=18.5u
meas tran conv_signal find v(out) at=63.1u
meas tran drift0 find v(out) at=25u
meas tran drift1 find v(out) at=60u
let across = v(sol) - v(in)
meas tran offset avg across from=25u to=60u
let rate = (drift0 - drift1)/35e-6

* 50 fC of signal plus the drift over the 52.5 us between the reads
meas tran zero_level find v(out) at=74u
meas tran signal_level find v(out) at=126.5u
meas tran threshold find v(vthr) at=59u
let zero_v = zero_level
let thr_v = threshold
let per_coulomb = ((zero_level - signal_level) - rate*52.5e-6)/50e-15
let cf_ff = cf*1e15
let gain_loss_pct = 100*(1 - per_coulomb*cf)
let drift_pa = 1e12*rate/per_coulomb
let sample_pa = 1e12*(conv_zero - conv_signal)/(per_coulomb*50e-6)
let offset_pa = 1e12*offset/1e9
let leak_pa = sample_pa - offset_pa
print cf_ff gain_loss_pct drift_pa offset_pa leak_pa zero_v thr_v
.endc
.end
