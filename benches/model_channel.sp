* MUNA model bench, transistor side: the channel's first sample after en, at 1 nA or with no current

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic), as in the channel benches.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
.param current_na=1
VI isrc 0 {current_na}
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic})

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

* reltol 3e-4, as in zero: at 1e-3 the first conversion at slow carried 1.3 pA of numerical error
.options method=gear reltol=3e-4
.control
set num_threads=1
save out vcm zero valid ovf
tran 200n 66u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

let vzero = -99
let vsignal = -99
let flag = -99
meas tran vzero find outref when v(zero)=0.5 rise=1
meas tran vsignal find outref when v(valid)=0.5 rise=1
meas tran flag find v(ovf) when v(valid)=0.5 rise=1
if vzero < -90 or vsignal < -90 or flag < -9
  echo "model_channel: strobe missing"
  quit 1
end
let zero_v = vzero
let signal_v = vsignal
let sample_v = vzero - vsignal
let flagged = flag
print zero_v signal_v sample_v flagged
.endc
.end
