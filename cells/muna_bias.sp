* muna_bias: bias lines from the 1 uA reference, with power-down clamps

.subckt muna_bias vdd vss ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr

* reference input, opened in power-down so a reference left on draws nothing
XMSW ibias pd_b vbn vss sg13_hv_nmos w=2u l=0.45u
XMREF vbn vbn vss vss sg13_hv_nmos w=2u l=4u

* unit NMOS sinks, 1 uA each, same size as the reference diode
XMN1 vbp vbn vss vss sg13_hv_nmos w=2u l=4u
XMN2 vcp vbn vss vss sg13_hv_nmos w=2u l=4u
XMN3 vbuf vbn vss vss sg13_hv_nmos w=2u l=4u
XMN4 vcmp vbn vss vss sg13_hv_nmos w=2u l=4u

* PMOS unit diode: a source of w=4u l=4u on vbp carries 1 uA
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u

* PMOS cascode line: a weak diode sits one overdrive above the source's saturation
XMP2 vcp vcp vdd vdd sg13_hv_pmos w=0.6u l=4u

* NMOS cascode line, fed from the PMOS unit
XMP3 vcn vbp vdd vdd sg13_hv_pmos w=4u l=4u
XMN5 vcn vcn vss vss sg13_hv_nmos w=0.6u l=8u

* buffer and comparator lines: PMOS unit diodes of w=4u l=4u at 1 uA
XMP4 vbuf vbuf vdd vdd sg13_hv_pmos w=4u l=4u
XMP5 vcmp vcmp vdd vdd sg13_hv_pmos w=4u l=4u

* power-down clamps
XMCN vbn pd vss vss sg13_hv_nmos w=1u l=0.45u
XMCCN vcn pd vss vss sg13_hv_nmos w=1u l=0.45u
XMCP vbp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMCCP vcp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMCB vbuf pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMCC vcmp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u

* overrange threshold, 0.28 of vdd at about 0.7 uA, switched off in power-down
XMTS ntop pd vdd vdd sg13_hv_pmos w=2u l=0.4u
XRT1 ntop vthr vss rhigh w=0.5u l=1296u
XRT2 vthr vss vss rhigh w=0.5u l=504u

.ends muna_bias
