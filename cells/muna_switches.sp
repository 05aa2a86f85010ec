* muna_switches: input, dummy, reset and auto-zero switches with the integrator capacitors

.subckt muna_switches vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h

* S1, stacked around 10 fF so leakage first fills the middle node
XS1A in phi1_h mid vss sg13_hv_nmos w=4u l=0.45u $ about 2 kOhm each with 1.65 V of drive, 40 ns with Cp
XS1B mid phi1_h sum vss sg13_hv_nmos w=4u l=0.45u $ same as XS1A
XCM mid vss cap_cmim w=2.53u l=2.53u $ 10 fF

* S1d and Cdum, drawn like S1 and the electrode
XS1DA dumin phi1d_h midd vss sg13_hv_nmos w=4u l=0.45u $ matches XS1A
XS1DB midd phi1d_h dum vss sg13_hv_nmos w=4u l=0.45u $ matches XS1B
XCMD midd vss cap_cmim w=2.53u l=2.53u $ matches XCM
XCDUM dumin vss cap_cmim w=81.59u l=81.59u $ 10 pF, the electrode model's Cp

* Cf and its replica, bottom plates on the driven nodes
XCF sum int cap_cmim w=25.77u l=25.77u $ 1 pF, 0.5 V at 10 nA over 50 us
XCFD dum vcm cap_cmim w=25.77u l=25.77u $ matches XCF

* S2 and S2d
XS2 int rst_h sum vss sg13_hv_nmos w=4u l=0.45u $ low enough in series with Cp to keep the reset loop's margin
XS2D vcm rst_h dum vss sg13_hv_nmos w=4u l=0.45u $ matches XS2 for its injection

* local return of Cf', S2d and S4: vcm arrives through the reference's impedance (10 kOhm in the
* electrode model), and without it vcm moved at the S1d edge where int, held by C_L, did not
XCVCM vcm vss cap_cmim w=36.47u l=36.47u $ 2 pF, about as stiff as C_L at the edge; 4 pF moved the zero figure by only 0.25 pA more

* fixed load, auto-zero capacitor and S4
XCL int vss cap_cmim w=51.58u l=51.58u $ 4 pF sets the loop bandwidth and noise in every phase
XCAZ azo int cap_cmim w=51.58u l=51.58u $ 4 pF, about 1 % loss against the parasitic at azo
XS4 vcm phi2_h azo vss sg13_hv_nmos w=2u l=0.45u $ settles 4 pF well inside a cycle, small injection

.ends muna_switches
