* MUNA reference step: the solution, vcm and vpark rise 1 mV against vss inside integration

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic), as in zero, with no electrode current.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 0
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic})

* the step falls in the middle of the third integrate phase, which runs from about 140 to 182 us;
* benches/reference.py runs this deck once more with step_mv=0
.param step_at=161u step_mv=1
VSOL sol 0 PWL(0 {vdd/2} {step_at} {vdd/2} {step_at+5n} {vdd/2+step_mv*1m})
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-3
.control
set num_threads=1
save out vcm sol zero valid
tran 200n 187u uic

* the third sample, out against vcm at the two strobes, referred to the input through the nominal
* 1 pF and 50 us
let outref = v(out) - v(vcm)
let vzero = -99
let vsignal = -99
meas tran vzero find outref when v(zero)=0.5 rise=3
meas tran vsignal find outref when v(valid)=0.5 rise=3
if vzero < -90 or vsignal < -90
  echo "reference: third strobe missing"
  quit 1
end
let sample_pa = (vzero - vsignal)*1e-12/50e-6*1e12

* a step must fall inside the third window
let lift = v(sol) - v(sol)[0]
let lift_mv = vecmax(abs(lift))*1e3
if lift_mv > 0.5
  let tstep = -1
  let tzero = -1
  let tvalid = -1
  meas tran tstep when lift=0.5m rise=1
  meas tran tzero when v(zero)=0.5 rise=3
  meas tran tvalid when v(valid)=0.5 rise=3
  if tstep <= 0 or tzero <= 0 or tvalid <= 0 or tzero > tstep or tvalid < tstep
    echo "reference: the step is not inside the third window"
    quit 1
  end
end
print sample_pa lift_mv
.endc
.end
