* muna_bias reference input: the voltage at ibias, and the lowest supply of the bench's reference source
* signoff sim sweeps/crossings.toml bias_input --corner tt (or any corner of that file)

.param vsup={vdd}

.include cells/muna_bias.sp

.options method=gear reltol=1e-4

* the channel benches' 1 uA source, with its own supply vsrc in place of vdd
.subckt reference_from ibias vsrc
EREFS vrefs 0 vsrc 0 1
IREF vgref 0 1u
XMRD vgref vgref vrefs vrefs sg13_hv_pmos w=4u l=4u
XMREF ibias vgref vsrc vsrc sg13_hv_pmos w=4u l=4u
.ends reference_from

Vdd vdd 0 {vsup}
Vpd pd 0 0
Vpdb pd_b 0 {vsup}

* an ideal 1 uA into the input
Iref vdd ibias_ideal 1u
Xideal vdd 0 ibias_ideal pd pd_b vbp_i vcp_i vcn_i vbn_i vbuf_i vcmp_i vthr_i muna_bias

* the bench's source, its supply swept from vdd down to 0
Vsrc vsrc 0 {vsup}
XREF ibias_src vsrc reference_from
Vmeter ibias_src ibias 0
Xswept vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias

.control
set num_threads=1
op
let ibias_v = v(ibias_ideal)
let vbn_v = v(vbn_i)
let drop_mv = 1000*(v(ibias_ideal) - v(vbn_i))
let supply_v = v(vdd)

* lowest source supply that still gives the input current within 1 % of its value at vdd
dc vsrc 0 $&supply_v 2m
let input_na = 1e9*i(vmeter)
let full_na = input_na[length(input_na)-1]
let low_na = 0.99*full_na
let lowest_v = -1
meas dc lowest_v when input_na=$&low_na rise=1
if lowest_v <= 0
  echo "bias_input: the source never reaches its current"
  quit 1
end
let ibias_v = op1.ibias_v
let vbn_v = op1.vbn_v
let drop_mv = op1.drop_mv
let headroom_v = lowest_v - ibias_v
print ibias_v vbn_v drop_mv full_na lowest_v headroom_v
.endc
.end
