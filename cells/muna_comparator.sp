* muna_comparator: continuous-time overrange comparator, ovr high while out is below vthr

.subckt muna_comparator vdd vss vdd_logic out vthr vcmp pd pd_b ovr

* input pair, PMOS for inputs down to 0.6 V
XMT tail vcmp vdd vdd sg13_hv_pmos w=4u l=4u $ unit source, 1 uA
XMA na vthr tail vdd sg13_hv_pmos w=4u l=1u $ a few mV of offset against a 10 mV budget
XMB nb out tail vdd sg13_hv_pmos w=4u l=1u $ matches XMA
XMLA na na vss vss sg13_hv_nmos w=2u l=2u $ mirror load
XMLB nb na vss vss sg13_hv_nmos w=2u l=2u $ matches XMLA

* gain stage, 1 uA
XMG x nb vss vss sg13_hv_nmos w=2u l=1u $ twice the mirror's W/L, so x swings fully
XMGL x vcmp vdd vdd sg13_hv_pmos w=4u l=4u $ unit source, 1 uA

* power-down: hold x high and the gain stage off, so ovr rests low without a path through XMG
XMPD x pd_b vdd vdd sg13_hv_pmos w=0.5u l=0.4u $ holds x against leakage only
XMPN nb pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ holds XMG off

* output on the logic supply
XMOP ovr x vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.4u $ drives the controller's input at 1.08 V
XMON ovr x vss vss sg13_hv_nmos w=1u l=0.45u $ minimum

.ends muna_comparator
