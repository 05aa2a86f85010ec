* MUNA supply current: one 1 nA conversion, then power-down with the reference left on and 10 nA flowing

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
* 1 nA through the conversion, 10 nA from just before en falls
VI isrc 0 PWL(0 0 10u 0 10.001u 1 124.5u 1 124.501u 10)
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic} 125u {vdd_logic} 125.005u 0)

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-3
.control
set num_threads=1
save vdd#branch in vpark
tran 200n 175u uic

* one whole conversion, cycle 2 to cycle 2, then power-down once the bias lines have settled
meas tran iactive avg vdd#branch from=64u to=124u
meas tran ipd avg vdd#branch from=155u to=175u
let active_ua = -iactive*1e6
let powerdown_na = -ipd*1e9

* the park switch holds the flowing electrode at vpark through the power-down
let offset = abs(v(in) - v(vpark))
let worst = -1
meas tran worst max offset from=126u to=175u
if worst < 0
  echo "supply: no hold figure"
  quit 1
end
let hold_mv = worst*1e3
print active_ua powerdown_na hold_mv
.endc
.end
