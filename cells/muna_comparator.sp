* muna_comparator: continuous-time overrange comparator, ovr high while out is below vthr

.subckt muna_comparator vdd vss vdd_logic out vthr vcmp pd pd_b ovr

* input pair, PMOS for inputs down to 0.6 V
* tail: unit source on vcmp, 1 uA
XMT tail vcmp vdd vdd sg13_hv_pmos w=4u l=4u
XMA na vthr tail vdd sg13_hv_pmos w=4u l=1u
XMB nb out tail vdd sg13_hv_pmos w=4u l=1u
XMLA na na vss vss sg13_hv_nmos w=2u l=2u
XMLB nb na vss vss sg13_hv_nmos w=2u l=2u

* gain stage, 1 uA
XMG x nb vss vss sg13_hv_nmos w=2u l=1u
XMGL x vcmp vdd vdd sg13_hv_pmos w=4u l=4u

* power-down: hold x high and the gain stage off, so ovr rests low without a path through XMG
XMPD x pd_b vdd vdd sg13_hv_pmos w=0.5u l=0.4u
XMPN nb pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* output on the logic supply
XMOP ovr x vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.4u
XMON ovr x vss vss sg13_hv_nmos w=1u l=0.45u

.ends muna_comparator
