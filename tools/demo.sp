* MUNA demo: a short pattern at typical, 2, 8, 0.5 and 5 nA

.include muna_channel.sp
.include ../../benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* from rest, vdd ramping up in 1 us, as in the benches
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
* current in nA; steps fall in cycle 1 of a conversion, after valid
VI isrc 0 PWL(0 2 123.5u 2 123.501u 8 183.5u 8 183.501u 0.5 243.5u 0.5 243.501u 5)
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic})

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out zero valid isrc
tran 200n 312u uic
wrdata demo.txt v(out) v(zero) v(valid) v(isrc)
.endc
.end
