* MUNA bench fixture: electrode, reference and logic inputs

* electrode: current source with 1 GOhm and 10 pF to mid-rail, vcm through 10 kOhm
.subckt muna_electrode in vcm isrc vdd
VMID mid 0 {vdd/2}
REL in mid 1G
CEL in mid 10p
RVCM mid vcm 10k
* the stimulus current arrives as a voltage, 1 V per nA, so each deck keeps its own PWL
GEL mid in isrc 0 1n
.ends muna_electrode

* 1 uA reference: a kit PMOS source from vdd, left on in power-down
.subckt muna_reference ibias vdd
VREFS vrefs 0 {vdd}
IREF vgref 0 1u
XMRD vgref vgref vrefs vrefs sg13_hv_pmos w=4u l=4u
XMREF ibias vgref vdd vdd sg13_hv_pmos w=4u l=4u
.ends muna_reference

* clock and control pins through kit cells, 5 ns edges at the sources
.subckt muna_logic_in clk en rst_n en_src vdd_logic
VCLK clk_src 0 PULSE(0 {vdd_logic} 0 5n 5n 495n 1u)
VRST rst_src 0 {vdd_logic}
XBCLK clk clk_src vdd_logic 0 sg13g2_buf_2
XBEN en en_src vdd_logic 0 sg13g2_buf_2
XBRST rst_n rst_src vdd_logic 0 sg13g2_buf_2
.ends muna_logic_in
