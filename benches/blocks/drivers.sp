* muna_drivers edges into the switch network's gates, and power-down through run
* signoff sim sweeps/crossings.toml drivers --corner tt (or any corner of that file)

.param vsup={vdd}
.param vlog={vdd_logic}

.include cells/muna_drivers.sp
.include cells/muna_switches.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

* The transient starts from rest (uic) with both supplies ramping up in 300 ns, because the
* operating point failed at ff, 3.6 V, 70 C with wcs passives.
Vdd vdd 0 PWL(0 0 0.3u {vsup})
Vlog vdd_logic 0 PWL(0 0 0.3u {vlog})
* controller outputs through kit buffers, 5 ns edges; run falls at 8 us
Vrun run_src 0 PWL(0 {vlog} 8u {vlog} 8.005u 0)
Vphi1 phi1_src 0 PULSE(0 {vlog} 1u 5n 5n 2u 4u)
Vrst rst_src 0 PULSE(0 {vlog} 1.5u 5n 5n 1u 4u)
XBRUN run run_src vdd_logic 0 sg13g2_buf_2
XBPHI1 phi1 phi1_src vdd_logic 0 sg13g2_buf_2
XBPHI1D phi1d phi1_src vdd_logic 0 sg13g2_buf_2
XBRST rst rst_src vdd_logic 0 sg13g2_buf_2
XBPHI2 phi2 rst_src vdd_logic 0 sg13g2_buf_2
Xdrv vdd 0 vdd_logic run phi1 phi1d rst rst phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h muna_drivers

* load: the switch network at its working levels
Vcm vcm 0 {vsup/2}
Rin in vcm 1G
Cin in vcm 10p
Xsw 0 in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vcm muna_switches
Rsum sum vcm 100meg
Rdum dum vcm 100meg
Rint int vcm 100meg
Razo azo vcm 100meg

.control
set num_threads=1
tran 2n 10u uic
meas tran vsup_v find v(vdd) at=0.5u
meas tran vlog_v find v(vdd_logic) at=0.5u
let half = vsup_v/2
let halfl = vlog_v/2
let v10 = 0.1*vsup_v
let v90 = 0.9*vsup_v
* Every edge is the one near 5 us, counted from 4 us, because a glitch on the gates while the
* supplies ramp can add a crossing of one level and not of the other.
meas tran rise_ns trig v(phi1) val=halfl rise=1 td=4u targ v(phi1_h) val=half rise=1 td=4u
meas tran fall_ns trig v(phi1) val=halfl fall=1 td=4u targ v(phi1_h) val=half fall=1 td=4u
meas tran t1 when v(phi1_h)=half rise=1 td=4u
meas tran t1d when v(phi1d_h)=half rise=1 td=4u
meas tran edge_10_90_ns trig v(phi1_h) val=v10 rise=1 td=4u targ v(phi1_h) val=v90 rise=1 td=4u
meas tran high_v find v(phi1_h) at=2.5u
meas tran pd_v find v(pd) at=9.5u
meas tran phi1_h_pd find v(phi1_h) at=9.5u
meas tran rst_h_pd find v(rst_h) at=9.5u
let rise_ns = rise_ns*1e9
let fall_ns = fall_ns*1e9
let edge_10_90_ns = edge_10_90_ns*1e9
let skew_ps = abs(t1 - t1d)*1e12
print rise_ns fall_ns edge_10_90_ns skew_ps high_v pd_v phi1_h_pd rst_h_pd
.endc
.end
