* muna_ota open-loop DC gain over the output swing, offset and supply current
* signoff sim sweeps/crossings.toml ota_dc --corner tt (or any corner of that file)

.param vsup={vdd}

.include cells/muna_bias.sp
.include cells/muna_ota.sp

.options method=gear reltol=1e-5

* supply and bias
Vdd vdd 0 {vsup}
Vdda vdda vdd 0
Iref vdd ibias 1u
Vpd pd 0 0
Vpdb pd_b 0 {vsup}
Xbias vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
Vcm dum 0 {vsup/2}

* amplifier and load
Xota vdda 0 sum dum int vbp vcp vcn vbn tail muna_ota
XCL int 0 cap_cmim w=51.58u l=51.58u

* Slow servo: at DC it holds int at vtarget through the input, and its 1e9 s time
* constant leaves the loop open at the 0.1 Hz gain measurement.
.param vtarget={vsup/2}
Vtarget target 0 {vtarget}
Eservo err 0 int target 1
Rservo err servo 1e9
Cservo servo 0 1
Ein sum ac_in servo 0 1
Vac ac_in dum dc 0 ac 1
* The servo loop needs the nodeset to converge.
.nodeset v(int)={vtarget} v(sum)={vsup/2} v(err)=0 v(servo)=0

.control
set num_threads=1

* offset, current and pair at mid-range
op
let offset_mv = floor(1e6*(v(sum) - v(dum)) + 0.5)/1000
let idd_ua = floor(-1e8*i(vdda) + 0.5)/100
let gm_us = floor(1e6*@n.xota.xmi1.nsg13_hv_pmos[gm] + 0.5)
let tail_margin_v = floor(1000*(abs(@n.xota.xmt.nsg13_hv_pmos[vds]) - abs(@n.xota.xmt.nsg13_hv_pmos[vdss])) + 0.5)/1000
let vc = v(dum)
set vcm = "$&vc"
let vs0 = v(vdd)
set vsup = "$&vs0"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "gm_us = $&gm_us"
echo "tail_margin_v = $&tail_margin_v"

* gain over the swing, vcm - 0.85 V to vcm + 0.35 V
set gain_min = 1000
set failed = 0
foreach dv -0.85 -0.75 -0.65 -0.55 -0.45 -0.35 -0.25 -0.15 -0.05 0 0.05 0.15 0.25 0.35
  let vset = $vcm + $dv
  set vs = "$&vset"
  alterparam vtarget = $vs
  reset
  op
  let miss = abs(v(int) - $vs) gt 0.005 or abs(v(servo) - v(err)) gt 1e-7
  if miss
    set failed = 1
  end
  let vo = floor(1000*v(int) + 0.5)/1000
  set vo = "$&vo"
  ac dec 1 0.1 0.1
  let gain = floor(100*vdb(int) + 0.5)/100
  echo "  int_v = $vo  gain_db = $&gain"
  if gain lt $gain_min
    set gain_min = "$&gain"
  end
end
if $failed
  echo "gain_db_min = fail"
else
  echo "gain_db_min = $gain_min"
end

* power-down, with the servo and the reference current off because nothing holds their nodes then
alterparam vtarget = $vcm
reset
alter eservo gain = 0
alter iref dc = 0
alter vpd dc = $vsup
alter vpdb dc = 0
op
let idd_pd_na = floor(-1e11*i(vdda) + 0.5)/100
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
