* MUNA output buffer loop gain with its 2 pF sampling load, broken at fb

* Middlebrook's double injection between out and the fb input, at vcm and at the overrange trip level

.include cells/muna_channel.sp
.include benches/fixture.sp

VDD vdd 0 {vdd}
VDDL vdd_logic 0 {vdd_logic}
VPD pd 0 0
VPDB pd_b 0 {vdd}
VAZO azo 0 {vdd/2}

XREF ibias vdd muna_reference
XBIAS vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XBUF vdd 0 azo fb out vbuf muna_buffer
XCMP vdd 0 vdd_logic out vthr vcmp pd pd_b ovr muna_comparator
XCOUT out 0 cap_cmim w=36.47u l=36.47u

VINJ out fb DC 0 AC 0
IINJ 0 fb DC 0 AC 0

.options method=gear reltol=1e-4
.control
set num_threads=1
op
set base = $curplot
let middle = v(azo)
let low = v(azo) - 0.8
compose level values 0 0
let level[0] = middle
let level[1] = low
let phase_margin_deg = 1000
let k = 0
repeat 2
  setplot $base
  let input = level[k]
  alter vazo dc = $&input
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 1g
  let tv = -v(out)/v(fb)
  set voltage_run = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 1g
  let ti = -i(vinj)/(1 + i(vinj))
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 + cph(loop)*180/pi
  let crossover = -1
  let margin = -1000
  meas ac crossover when loop_db=0 fall=1
  if crossover < 0
    echo "buffer: no crossover"
    quit 1
  end
  meas ac margin find loop_phase at=crossover
  if margin < -999
    echo "no phase at the crossover"
    quit 1
  end
  set margin_value = "$&margin"
  set crossover_value = "$&crossover"
  setplot $base
  echo "input $&input V: crossover $crossover_value Hz, margin $margin_value deg"
  if $margin_value < phase_margin_deg
    let phase_margin_deg = $margin_value
  end
  let k = k + 1
end
print phase_margin_deg
.endc
.end
