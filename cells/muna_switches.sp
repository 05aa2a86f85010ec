* muna_switches: input, dummy, reset and auto-zero switches with the integrator capacitors

.subckt muna_switches vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h

* S1, stacked around 10 fF so leakage first fills the middle node
XS1A in phi1_h mid vss sg13_hv_nmos w=4u l=0.45u
XS1B mid phi1_h sum vss sg13_hv_nmos w=4u l=0.45u
XCM mid vss cap_cmim w=2.53u l=2.53u

* S1d and Cdum, drawn like S1 and the electrode
XS1DA dumin phi1d_h midd vss sg13_hv_nmos w=4u l=0.45u
XS1DB midd phi1d_h dum vss sg13_hv_nmos w=4u l=0.45u
XCMD midd vss cap_cmim w=2.53u l=2.53u
XCDUM dumin vss cap_cmim w=81.59u l=81.59u

* Cf and its replica, bottom plates on the driven nodes
XCF sum int cap_cmim w=25.77u l=25.77u
XCFD dum vcm cap_cmim w=25.77u l=25.77u

* S2 and S2d
XS2 int rst_h sum vss sg13_hv_nmos w=4u l=0.45u
XS2D vcm rst_h dum vss sg13_hv_nmos w=4u l=0.45u

* fixed load, auto-zero capacitor and S4
XCL int vss cap_cmim w=51.58u l=51.58u
XCAZ azo int cap_cmim w=51.58u l=51.58u
XS4 vcm phi2_h azo vss sg13_hv_nmos w=2u l=0.45u

.ends muna_switches
