* MUNA integrator noise in each switch configuration

* The blocks are joined as in muna_channel, with the switch drivers held at DC logic levels.
* model/noise.py adds the parameters, the island node ($DUMIN) and the control section.
* The 100 MOhm resistors only give the nodes that open switches leave floating an operating
* point, and carry no noise. Against 1 pF and more they act below 2 kHz, where the difference of
* the two samples removes what they change.

.include benches/fixture.sp

VDD vdd 0 {vdd}
VDDL vdd_logic 0 {vdd_logic}
VI isrc 0 DC 0 AC 1
VRUN run 0 {vdd_logic}
VPHI1 phi1 0 0
VPHI1D phi1d 0 0
VRST rst 0 0
VRSTD rstd 0 0
VPHI2 phi2 0 0

VSOL sol 0 {vdd/2}
XEL in vcm vpark sol isrc muna_electrode
XREF ibias vdd muna_reference
XDRV vdd 0 vdd_logic run phi1 phi1d rst rstd phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h muna_drivers
XBIAS vdd 0 ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XCORE vdd 0 in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn tail grd muna_core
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
RDSUM sum int 100meg noisy=0
RDDUM dum vcm 100meg noisy=0
RDAZO azo vcm 100meg noisy=0

* charge left on the input node, seen at int through Cf, with the dummy node that int follows
ECHARGE1 charge1 0 in 0 {cin/cf}
ECHARGE charge charge1 dum 0 1

* level that the dummy island keeps once S2d opens, its charge over its capacitance; Cf' and
* Cdum both return to vcm
EISLAND1 island1 0 dum vcm {cfd/(cfd+cdum)}
EISLAND island island1 $DUMIN vcm {cdum/(cfd+cdum)}

.options method=gear reltol=1e-4 rshunt=1e12 sparse
.nodeset v(int)={vdd/2} v(sum)={vdd/2} v(dum)={vdd/2} v(azo)={vdd/2}
