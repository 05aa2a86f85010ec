* muna_drivers: 1.2 V to 3.3 V switch drivers, every output gated by run

* one cross-coupled shifter with its run gate
.subckt muna_shift vdd vss vdd_logic x pd y
XINV xb x vdd_logic vss sg13g2_inv_1
* shifter
XMN1 a x vss vss sg13_hv_nmos w=3u l=0.45u $ wins against XMP1 with 1.08 V of gate drive
XMN2 b xb vss vss sg13_hv_nmos w=3u l=0.45u $ matches XMN1
XMP1 a b vdd vdd sg13_hv_pmos w=0.5u l=2u $ weak, so the pull-downs win
XMP2 b a vdd vdd sg13_hv_pmos w=0.5u l=2u $ matches XMP1
* y = x and not pd, as a NOR of a and pd
XMP3 n1 pd vdd vdd sg13_hv_pmos w=2u l=0.4u $ series pair, twice the NMOS width
XMP4 y a n1 vdd sg13_hv_pmos w=2u l=0.4u $ same as XMP3
XMN3 y a vss vss sg13_hv_nmos w=1u l=0.45u $ minimum, a switch gate is the load
XMN4 y pd vss vss sg13_hv_nmos w=1u l=0.45u $ minimum
.ends muna_shift

.subckt muna_drivers vdd vss vdd_logic run phi1 phi1d rst rstd phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h

* run shifter, pulled up to power-down so a dead logic supply powers down too
XMRN pdx run vss vss sg13_hv_nmos w=3u l=0.45u $ wins easily against XMRP
XMRP pdx vss vdd vdd sg13_hv_pmos w=0.3u l=40u $ long, so it draws well under 1 uA while running
XMI1P pd_b pdx vdd vdd sg13_hv_pmos w=1u l=0.4u $ inverter, light load
XMI1N pd_b pdx vss vss sg13_hv_nmos w=0.5u l=0.45u $ inverter, light load
XMI2P pd pd_b vdd vdd sg13_hv_pmos w=1u l=0.4u $ inverter, light load
XMI2N pd pd_b vss vss sg13_hv_nmos w=0.5u l=0.45u $ inverter, light load

* switch drivers
XS1 vdd vss vdd_logic phi1 pd phi1_h muna_shift
XS1D vdd vss vdd_logic phi1d pd phi1d_h muna_shift
XS2 vdd vss vdd_logic rst pd rst_h muna_shift
XS2D vdd vss vdd_logic rstd pd rstd_h muna_shift
XS4 vdd vss vdd_logic phi2 pd phi2_h muna_shift

.ends muna_drivers
