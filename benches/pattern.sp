* MUNA pattern: steps over the range and beyond, with a power-down and wake-up inside

.include cells/muna_channel.sp
.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The transient starts from rest (uic): every node at 0 V and vdd ramping up in 1 us, as at
* power-up. An operating point is not taken, because in power-down most nodes hang on junctions.
VDD vdd 0 PWL(0 0 1u {vdd})
VDDL vdd_logic 0 {vdd_logic}

* current in nA; each step falls in cycle 1 of a conversion, after valid and before the settle phase
VI isrc 0 PWL(0 0.01 63.5u 0.01 63.501u 0.1 123.5u 0.1 123.501u 1 243.5u 1 243.501u 10
+ 363.5u 10 363.501u 1 483.5u 1 483.501u 30 603.5u 30 603.501u 1
+ 747.5u 1 747.501u 20 868.5u 20 868.501u 5)
* en falls after the twelfth valid and rises again 20 us later
VEN en_src 0 PWL(0 0 2.5u 0 2.505u {vdd_logic} 727.3u {vdd_logic} 727.305u 0 747.5u 0 747.505u {vdd_logic})

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XLOG clk en rst_n en_src vdd_logic muna_logic_in
XDUT vdd vdd_logic 0 in vcm vpark ibias out clk rst_n en zero valid ovf muna_channel
XCOUT out 0 cap_cmim w=36.47u l=36.47u

.options method=gear reltol=1e-3
.control
set num_threads=1
save out vcm zero valid ovf
tran 200n 992u uic

* every sample is out against vcm, the reference that the ADC takes
let outref = v(out) - v(vcm)

* the current of each conversion, in A; above 10 nA is overrange and must be flagged
compose current values 10e-12 100e-12 1e-9 1e-9 10e-9 10e-9 1e-9 1e-9 30e-9 30e-9 1e-9 1e-9 20e-9 20e-9 5e-9 5e-9
* gain_error_pct: worst error of the samples of 1 nA and above (a flagged in-range sample counts
* as 100 %, an unflagged overrange sample by its error); low_error_pa: worst absolute error of the
* 10 pA and 100 pA samples, referred to the input through the nominal 1 pF and 50 us, where a
* flagged sample counts as the full 10 nA
let gain_error_pct = 0
let low_error_pa = 0
let k = 1
repeat 16
  let level = current[k-1]
  let vzero = -99
  let vsignal = -99
  let flag = -99
  meas tran vzero find outref when v(zero)=0.5 rise=$&k
  meas tran vsignal find outref when v(valid)=0.5 rise=$&k
  meas tran flag find v(ovf) when v(valid)=0.5 rise=$&k
  if vzero < -90 or vsignal < -90 or flag < -9
    echo "conversion $&k: strobe missing"
    quit 1
  end
  let ideal = level*50e-6/1e-12
  let error_pct = 100*abs((vzero - vsignal) - ideal)/ideal
  let counted = error_pct
  if flag > 0.5
    let counted = 100
    if level > 10.5e-9
      let counted = 0
    end
  end
  if level < 0.95e-9
    let counted = 0
    let input_error_pa = 1e12*abs((vzero - vsignal)*1e-12/50e-6 - level)
    if flag > 0.5
      let input_error_pa = 10000
    end
    if input_error_pa > low_error_pa
      let low_error_pa = input_error_pa
    end
  end
  echo "conversion $&k: $&level A, sample $&vzero - $&vsignal V, flag $&flag, error $&error_pct %"
  if counted > gain_error_pct
    let gain_error_pct = counted
  end
  let k = k + 1
end
print gain_error_pct low_error_pa
.endc
.end
