* muna_bias: bias lines from the 1 uA reference, with power-down clamps

.subckt muna_bias vdd vss ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr

* reference input, opened in power-down so a reference left on draws nothing
XMSW ibias pd_b vbn vss sg13_hv_nmos w=2u l=0.45u $ a few mV drop at 1 uA
XMREF vbn vbn vss vss sg13_hv_nmos w=1u l=4u $ NMOS unit, moderate inversion for matching

* NMOS sinks in units of the reference diode
* The OTA's lines take two units, so the OTA runs at twice the density of the buffer and
* comparator. Its loop then settles a 50 pF electrode within the wake's tail.
XMN1 vbp vbn vss vss sg13_hv_nmos w=2u l=4u $ two units, 2 uA
XMN2 vcp vbn vss vss sg13_hv_nmos w=2u l=4u $ two units, 2 uA
XMN3 vbuf vbn vss vss sg13_hv_nmos w=1u l=4u $ unit
XMN4 vcmp vbn vss vss sg13_hv_nmos w=1u l=4u $ unit

* PMOS diode for the OTA tail: a source of w=4u l=4u on vbp carries 2 uA
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u $ same density as the OTA tail

* PMOS cascode line for the OTA's wide-swing mirror
XMP2 vcp vcp vdd vdd sg13_hv_pmos w=0.6u l=4u $ vdd - 1.31 V, about 0.4 V across the mirror devices

* NMOS cascode line, fed from the PMOS unit
XMP3 vcn vbp vdd vdd sg13_hv_pmos w=4u l=4u $ 2 uA, as XMP1
XMN5 vcn vcn vss vss sg13_hv_nmos w=0.6u l=8u $ 1.16 V, about 0.4 V across the folding sinks

* buffer and comparator lines: PMOS unit diodes of w=4u l=4u at 1 uA
XMP4 vbuf vbuf vdd vdd sg13_hv_pmos w=4u l=4u $ unit
XMP5 vcmp vcmp vdd vdd sg13_hv_pmos w=4u l=4u $ unit

* power-down clamps
* clamps are small: they only hold gates against leakage
XMCN vbn pd vss vss sg13_hv_nmos w=1u l=0.45u
XMCCN vcn pd vss vss sg13_hv_nmos w=1u l=0.45u
XMCP vbp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMCCP vcp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMCB vbuf pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMCC vcmp pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u

* overrange threshold, 0.28 of vdd at about 0.7 uA, switched off in power-down
XMTS ntop pd vdd vdd sg13_hv_pmos w=2u l=0.4u $ under 1 mV drop at 0.7 uA
XRT1 ntop vthr vss rhigh w=0.5u l=1296u $ 0.72 of about 4.9 MOhm
XRT2 vthr vss vss rhigh w=0.5u l=504u $ 0.28 of the divider, same width for ratio

.ends muna_bias
