* MUNA full scale against the overrange threshold: 10 nA for two conversions after a wake-up

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 10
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
save out vcm zero valid ovf xdut.vthr
tran 200n 127u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

* the second conversion: its sample, its flag and how far out stayed above vthr
let vzero = -99
let vsignal = -99
let flag = -99
let tzero = -1
let tvalid = -1
meas tran vzero find outref when v(zero)=0.5 rise=2
meas tran vsignal find outref when v(valid)=0.5 rise=2
meas tran flag find v(ovf) when v(valid)=0.5 rise=2
meas tran tzero when v(zero)=0.5 rise=2
meas tran tvalid when v(valid)=0.5 rise=2
if vzero < -90 or vsignal < -90 or flag < -9 or tvalid <= tzero
  echo "full_scale: strobe missing"
  quit 1
end
let headroom = v(out) - v(xdut.vthr)
meas tran margin min headroom from=$&tzero to=$&tvalid
let sample_v = vzero - vsignal
let margin_mv = 1000*margin
let flagged = flag gt 0.5
print sample_v margin_mv flagged
.endc
.end
