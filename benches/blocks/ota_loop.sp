* muna_ota loop gain and phase margin in the integrator's switch configurations
* signoff sim sweeps/crossings.toml ota_loop --corner tt (or any corner of that file)

.param vsup={vdd}

.include cells/muna_bias.sp
.include cells/muna_ota.sp

* The 1 TOhm paths only fix the DC operating point, so gmin is taken well below their conductance.
.options method=gear reltol=1e-5 gmin=1e-15

* supply and bias
Vdd vdd 0 {vsup}
Iref vdd ibias 1u
Vpd pd 0 0
Vpdb pd_b 0 {vsup}
Xbias vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
Vcm vcm 0 {vsup/2}

* amplifier, loop broken at int by double injection
* dum is tied straight to vcm, which costs a little phase margin against its 1 pF replica.
Xota vdd 0 sum vcm out vbp vcp vcn vbn tail muna_ota
Vinj out int dc 0 ac 1
Iinj 0 int dc 0 ac 0

* integrator around the amplifier
XCf sum int cap_cmim w=25.77u l=25.77u
XCL int 0 cap_cmim w=51.58u l=51.58u
XCaz az int cap_cmim w=51.58u l=51.58u
Cwsum sum 0 50f
Cwint int 0 50f

* electrode
Cp elec 0 10p

* Switches are resistors, 1 TOhm when open so floating nodes get a DC operating point.
* Vshift moves int in the hold configuration through the open S2 path only.
Rs1 elec sum 1e12
Vshift sum s2 dc 0
Rs2 s2 int 1e12
Rs4 az vcm 1e12

.control
set num_threads=1
set names = ( hold reset autozero integrate overrange wake hold_low hold_high )
foreach k 1 2 3 4 5 6 7 8
  set cfg = $names[$k]

  * switch states: closed S1 3 kOhm, S2 2 kOhm, S4 2 kOhm
  alter rs1 = 1e12
  alter rs2 = 1e12
  alter rs4 = 1e12
  alter vshift dc = 0
  if $k = 2
    alter rs2 = 2e3
    alter rs4 = 2e3
  end
  if $k = 3
    alter rs4 = 2e3
  end
  if $k = 4
    alter rs1 = 3e3
  end
  if $k = 5
    alter rs1 = 3e3
    alter rs2 = 2e3
  end
  if $k = 6
    alter rs1 = 3e3
    alter rs2 = 2e3
    alter rs4 = 2e3
  end
  if $k = 7
    alter vshift dc = 0.85
  end
  if $k = 8
    alter vshift dc = -0.35
  end

  op
  let vint = v(int)
  let vtarget = v(vcm) - @vshift[dc]
  let near = abs(vint - vtarget) lt 0.02
  let vint_v = floor(1000*vint + 0.5)/1000
  set opok = "$&near"
  set vint_v = "$&vint_v"

  * voltage injection, then current injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1 1g
  let tv = -v(out)/v(int)
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 1g
  let ti = -i(vinj)/(i(vinj) + 1)
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)

  * A failed meas leaves the preset value, which is then reported as a failure.
  let fc = -1
  let ph = 0
  meas ac fc when tmag=1 fall=1
  meas ac ph find tph at=fc
  let pm = floor(10*(180 + ph) + 0.5)/10
  let fc_mhz = floor(fc/1e4 + 0.5)/100
  if fc gt 0 & $opok
    echo "pm_$cfg = $&pm"
    echo "  fc_mhz = $&fc_mhz  int_v = $vint_v"
  else
    echo "pm_$cfg = fail"
  end
end
.endc

.end
