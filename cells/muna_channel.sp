* muna_channel: the MUNA front end, blocks and controller

.include muna_bias.sp
.include muna_core.sp
.include muna_drivers.sp
.include muna_buffer.sp
.include muna_comparator.sp

.subckt muna_channel vdd vdd_logic vss in vcm ibias out clk rst_n en zero valid ovf

* controller RTL under d_cosim
AIN [clk rst_n en ovr] [dclk drst_n den dovr] ctrl_in
.model ctrl_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1n fall_delay=1n
ACTRL [dclk drst_n den dovr] [drun dphi1 dphi1d drst dphi2 dzero dvalid dovf] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/muna_ctrl"]
AOUT [drun dphi1 dphi1d drst dphi2 dzero dvalid dovf] [crun cphi1 cphi1d crst cphi2 czero cvalid covf] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* controller outputs through kit buffers
XBRUN run crun vdd_logic vss sg13g2_buf_2
XBPHI1 phi1 cphi1 vdd_logic vss sg13g2_buf_2
XBPHI1D phi1d cphi1d vdd_logic vss sg13g2_buf_2
XBRST rst crst vdd_logic vss sg13g2_buf_2
XBPHI2 phi2 cphi2 vdd_logic vss sg13g2_buf_2
XBZERO zero czero vdd_logic vss sg13g2_buf_2
XBVALID valid cvalid vdd_logic vss sg13g2_buf_2
XBOVF ovf covf vdd_logic vss sg13g2_buf_2

* analog blocks
XDRV vdd vss vdd_logic run phi1 phi1d rst phi2 pd pd_b phi1_h phi1d_h rst_h phi2_h muna_drivers
XBIAS vdd vss ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XCORE vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h vbp vcp vcn vbn muna_core
XBUF vdd vss azo out out vbuf muna_buffer
XCMP vdd vss vdd_logic out vthr vcmp pd pd_b ovr muna_comparator

* estimated wiring outside the drawn core: in from the channel's pin, about 300 um of Metal2, and
* azo to the buffer beside the core, about 60 um
CWIN in vss 50f
CWAZO azo vss 10f

.ends muna_channel
