* muna_ota: PMOS-input folded cascode integrator amplifier

.subckt muna_ota vdd vss sum dum int vbp vcp vcn vbn tail

* tail
XMT tail vbp vdd vdd sg13_hv_pmos w=56u l=4u $ 28 uA, at vbp's density of w=4u per 2 uA

* input pair, wells on the tail to remove body effect at 3.0 V
XMI1 foldr sum tail tail sg13_hv_pmos w=112u l=1u ng=8 $ 112 um2 for offset, W/L 112 keeps 14 uA near weak inversion
XMI2 foldl dum tail tail sg13_hv_pmos w=112u l=1u ng=8 $ matched to XMI1

* folding sinks
XMN1 foldl vbn vss vss sg13_hv_nmos w=20u l=4u $ 20 uA, half the tail plus the 6 uA branch
XMN2 foldr vbn vss vss sg13_hv_nmos w=20u l=4u $ matched to XMN1

* NMOS cascodes
XMN3 mir vcn foldl vss sg13_hv_nmos w=16u l=2u $ l=2u for output resistance, weak inversion for a low Vdsat
XMN4 int vcn foldr vss sg13_hv_nmos w=16u l=2u $ matched to XMN3

* wide-swing PMOS mirror
XMP1 srcl mir vdd vdd sg13_hv_pmos w=12u l=4u $ 6 uA
XMP2 srcr mir vdd vdd sg13_hv_pmos w=12u l=4u $ matched to XMP1
XMP3 mir vcp srcl vdd sg13_hv_pmos w=32u l=2u $ wide so vcp leaves about 0.4 V across XMP1
XMP4 int vcp srcr vdd sg13_hv_pmos w=32u l=2u $ matched to XMP3

.ends muna_ota
