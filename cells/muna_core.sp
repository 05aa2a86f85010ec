* muna_core: the drawn core, OTA and switch network with the wires between them

.include muna_ota.sp
.include muna_switches.sp

* tail is a port only so that the channel can load the input pair's n-well, which the extraction
* leaves out. grd is the pin's guard, which holds the isolated wells of S1A, S1DA and the off stack.
.subckt muna_core vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn tail grd
XSW vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h grd muna_switches
XOTA vdd vss sum dum int vbp vcp vcn vbn tail muna_ota
.ends muna_core
