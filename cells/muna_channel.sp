* muna_channel: the MUNA front end, blocks and controller

.include muna_bias.sp
.include muna_core.sp
.include muna_drivers.sp
.include muna_buffer.sp
.include muna_comparator.sp
.include muna_pin.sp

.subckt muna_channel vdd vdd_logic vss in vcm vpark ibias out clk rst_n en zero valid ovf

* controller RTL under d_cosim
AIN [clk rst_n en ovr] [dclk drst_n den dovr] ctrl_in
.model ctrl_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1n fall_delay=1n
ACTRL [dclk drst_n den dovr] [drun dphi1 dphi1d drst drstd dphi2 dzero dvalid dovf] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/muna_ctrl"]
AOUT [drun dphi1 dphi1d drst drstd dphi2 dzero dvalid dovf] [crun cphi1 cphi1d crst crstd cphi2 czero cvalid covf] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* controller outputs through kit buffers
XBRUN run crun vdd_logic vss sg13g2_buf_2
XBPHI1 phi1 cphi1 vdd_logic vss sg13g2_buf_2
XBPHI1D phi1d cphi1d vdd_logic vss sg13g2_buf_2
XBRST rst crst vdd_logic vss sg13g2_buf_2
XBRSTD rstd crstd vdd_logic vss sg13g2_buf_2
XBPHI2 phi2 cphi2 vdd_logic vss sg13g2_buf_2
XBZERO zero czero vdd_logic vss sg13g2_buf_2
XBVALID valid cvalid vdd_logic vss sg13g2_buf_2
XBOVF ovf covf vdd_logic vss sg13g2_buf_2

* analog blocks
XPIN vdd vss in vpark pd grd muna_pin
XDRV vdd vss vdd_logic run phi1 phi1d rst rstd phi2 pd pd_b phi1_h phi1d_h rst_h rstd_h phi2_h muna_drivers
XBIAS vdd vss ibias pd pd_b vbp vcp vcn vbn vbuf vcmp vthr muna_bias
XCORE vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn tail grd muna_core
XBUF vdd vss azo out out vbuf muna_buffer
XCMP vdd vss vdd_logic out vthr vcmp pd pd_b ovr muna_comparator

* estimated wiring between the blocks, in fF at about 0.17 fF per um of Metal2
* The floorplan puts the pin and the controller with the drivers at the core's left edge, the
* bias below the OTA, and the buffer and comparator at the right edge beside azo. phi1d_h, rstd_h
* and phi2_h cross the core's width to reach S1d, S2d and S4.
* The in wire runs between vss shields. The dummy island's wiring over the Cdum array has 39 fF
* to vss, and the in wire's 50 fF to vss balances it, so a step of the solution against vss moves
* in and the island alike. Between vpark shields a 1 mV step moved a sample by 1.05 pA.
CWIN in vss 50f $ pad to S1, 300 um
CWAZO azo vss 10f $ core to the buffer, 60 um
CWPHI1 phi1_h vss 5f $ 30 um
CWPHI1D phi1d_h vss 33f $ 200 um
CWRST rst_h vss 5f $ 30 um
CWRSTD rstd_h vss 33f $ 200 um
CWPHI2 phi2_h vss 33f $ 200 um
CWPD pd vss 60f $ to the pin, the bias and the comparator, 350 um
CWPDB pd_b vss 40f $ to the bias and the comparator, 250 um
CWVBP vbp vss 8f $ bias to the OTA, 50 um each
CWVCP vcp vss 8f
CWVCN vcn vss 8f
CWVBN vbn vss 8f
CWVBUF vbuf vss 25f $ bias to the buffer and comparator, 150 um each
CWVCMP vcmp vss 25f
CWVTHR vthr vss 25f
CWOUT out vss 17f $ buffer to the comparator and the output pin, 100 um
CWOVR ovr vss 60f $ comparator back to the controller, 350 um
CWVCM vcm vss 50f $ pin to the core, 300 um
CWVPARK vpark vss 17f $ pin to the guard feed, 100 um
* The extraction has no well capacitance, so the input pair's n-well (17 x 36 um on tail) is
* loaded here with the kit's deep n-well junction figures (70 aF/um2, 0.47 fF/um at 0 V), about
* 95 fF at 0 V and 70 fF at the tail's 2 V of reverse bias.
CWTAIL tail vss 70f
* The extraction has no isolbox either, so the core's two isolated wells on grd (5.76 x 11.5 um
* each, as drawn) get the kit's model here for their junction to the substrate.
XISOS1 grd grd vss isolbox w=11.5u l=5.76u
XISOS1D grd grd vss isolbox w=11.5u l=5.76u

.ends muna_channel
