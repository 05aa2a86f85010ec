* MUNA integrator loop gain in every switch configuration, broken at int

* The blocks are joined as in muna_channel, with the switch drivers held at DC logic levels and
* the loop opened between the OTA's output devices (into) and the rest of int. benches/loop.py
* builds muna_core_open, the core with that cut, and runs this deck. Middlebrook's double
* injection gives the loop gain: a series voltage run and a shunt current run.
* Nodes that the open switches leave floating get 100 MOhm bench resistors for the operating
* point; against 1 pF and more they act below 2 kHz, far under every crossover.

.include benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 0
VRUN run 0 {vdd_logic}
VPHI1 phi1 0 0
VPHI1D phi1d 0 0
VRST rst 0 0
VPHI2 phi2 0 0

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XDRV vdd 0 vdd_logic run phi1 phi1d rst rst phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h muna_drivers
XBIAS vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XCORE vdd 0 in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn tail grd into muna_core_open
XBUF vdd 0 azo out out vbuf muna_buffer
XCMP vdd 0 vdd_logic out vthr vcmp pd pd_b ovr muna_comparator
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

* operating point only
RDSUM sum int 100meg
RDDUM dum vcm 100meg
RDAZO azo vcm 100meg

* loop break
VINJ into int DC 0 AC 0
IINJ 0 int DC 0 AC 0

* The middle nodes of the open stacked switches float between two off devices. A 1 TOhm shunt
* on every node (rshunt) lets Newton's method find the operating point directly at every corner;
* without it ngspice fell back to a transient operating point that left `dum` unsettled or
* failed. The nodesets start the loop nodes at mid-rail.
.options method=gear reltol=1e-4 rshunt=1e12
.nodeset v(into)={vdd/2} v(int)={vdd/2} v(sum)={vdd/2} v(dum)={vdd/2} v(azo)={vdd/2}
.control
set num_threads=1
op
set base = $curplot
let logic = v(vdd_logic)

* configurations in the order phi1 phi1d rst phi2: reset, auto-zero with S1d, auto-zero,
* hold and gap, integrate, overrange (also the settle cycle with reset), wake reset
compose s1 values 0 0 0 0 1 1 1
compose s1d values 1 1 0 0 1 1 1
compose s2 values 1 0 0 0 0 1 1
compose s4 values 1 1 1 0 0 0 1
let phase_margin_deg = 1000
let ota_gain_db = -1
let k = 0
repeat 7
  setplot $base
  let level = s1[k]*logic
  alter vphi1 dc = $&level
  let level = s1d[k]*logic
  alter vphi1d dc = $&level
  let level = s2[k]*logic
  alter vrst dc = $&level
  let level = s4[k]*logic
  alter vphi2 dc = $&level

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 1g
  let tv = -v(into)/v(int)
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
    echo "loop: no crossover"
    quit 1
  end
  meas ac margin find loop_phase at=crossover
  if margin < -999
    echo "no phase at the crossover"
    quit 1
  end
  meas ac gain_dc find loop_db at=1
  if gain_dc < 60
    echo "loop gain at 1 Hz below 60 dB: the operating point is off"
    quit 1
  end
  set margin_value = "$&margin"
  set crossover_value = "$&crossover"
  set gain_value = "$&gain_dc"
  setplot $base
  echo "configuration $&k: crossover $crossover_value Hz, margin $margin_value deg, gain at 1 Hz $gain_value dB"
  if $margin_value < phase_margin_deg
    let phase_margin_deg = $margin_value
  end
  if k = 0
    let ota_gain_db = $gain_value
  end
  let k = k + 1
end
print phase_margin_deg ota_gain_db
.endc
.end
