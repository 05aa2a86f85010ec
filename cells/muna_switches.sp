* muna_switches: input, dummy, reset and auto-zero switches with the integrator capacitors

.subckt muna_switches vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h grd

* S1, stacked around 10 fF so leakage first fills the middle node
* S1A sits in an isolated p-well on grd, so in holds no junction to vss. A negative zap on in then
* finds the pin's diodes to grd before any switch drain, and the drain sees the few mV that in
* sees against grd.
XS1A in phi1_h mid grd sg13_hv_nmos w=4u l=0.45u $ about 2 kOhm each with 1.65 V of drive, 40 ns with Cp
XS1B mid phi1_h sum vss sg13_hv_nmos w=4u l=0.45u $ same as XS1A
XCM mid vss cap_cmim w=2.53u l=2.53u $ 10 fF

* S1d and Cdum, drawn like S1 and the electrode
XS1DA dumin phi1d_h midd grd sg13_hv_nmos w=4u l=0.45u $ matches XS1A, in a well of its own on grd
XS1DB midd phi1d_h dum vss sg13_hv_nmos w=4u l=0.45u $ matches XS1B
XCMD midd vss cap_cmim w=2.53u l=2.53u $ matches XCM
* Cdum's bottom plates go to vcm because the electrode returns there, so the dummy island follows
* the same node as Cp when vcm moves against vss
XCDUM1 dumin vcm cap_cmim w=25.77u l=25.77u $ ten units, 10 pF, the electrode model's Cp
XCDUM2 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM3 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM4 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM5 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM6 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM7 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM8 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM9 dumin vcm cap_cmim w=25.77u l=25.77u $ unit
XCDUM10 dumin vcm cap_cmim w=25.77u l=25.77u $ unit

* off stack on dumin, a copy of the park switch that the pin block puts from in to vpark, so dumin
* carries the same junction leakage as in. Its outer device shares S1DA's well, as the park switch's
* outer device sits in a well on grd in the pin. That well is on grd too, not vcm, so vcm carries
* no well current.
XPARKDA dumin vss parkmid grd sg13_hv_nmos w=1u l=0.45u $ the park switch's size, gate held off
XPARKDB parkmid vss vcm vss sg13_hv_nmos w=1u l=0.45u $ same as XPARKDA

* Cf and its replica, top plates on sum and dum
* Every large capacitor is made of one 1 pF MIM unit, repeated, so the drawn array matches unit for
* unit; the first node of each is the top plate.
XCF sum int cap_cmim w=25.77u l=25.77u $ one unit, 1 pF, 0.5 V at 10 nA over 50 us
XCFD dum vcm cap_cmim w=25.77u l=25.77u $ one unit, matches XCF

* S2 and S2d
* S2d has a gate line of its own, because it opens half a cycle ahead of S2
XS2 int rst_h sum vss sg13_hv_nmos w=4u l=0.45u $ low enough in series with Cp to keep the reset loop's margin
XS2D vcm rstd_h dum vss sg13_hv_nmos w=4u l=0.45u $ matches XS2 for its injection

* local return of Cf', S2d and S4: vcm arrives through the reference's impedance (10 kOhm in the
* electrode model), and without it vcm moved at the S1d edge where int, held by C_L, did not.
* Cdum on vcm can't stand in for it, because Cdum's top plate either floats or sits on vcm through
* S1d and S2d. Without these two units the zero figure at tt went from -1.80 to -2.03 pA.
XCVCM1 vcm vss cap_cmim w=25.77u l=25.77u $ two units, 2 pF, about as stiff as C_L at the edge; 4 pF moved the zero figure by only 0.25 pA more
XCVCM2 vcm vss cap_cmim w=25.77u l=25.77u $ unit

* fixed load, auto-zero capacitor and S4
XCL1 vss int cap_cmim w=25.77u l=25.77u $ four units, 4 pF, sets the loop bandwidth and noise in every phase; top on vss to shield Cdum from int
XCL2 vss int cap_cmim w=25.77u l=25.77u $ unit
XCL3 vss int cap_cmim w=25.77u l=25.77u $ unit
XCL4 vss int cap_cmim w=25.77u l=25.77u $ unit
XCAZ1 azo int cap_cmim w=25.77u l=25.77u $ four units, 4 pF, about 1 % loss against the parasitic at azo
XCAZ2 azo int cap_cmim w=25.77u l=25.77u $ unit
XCAZ3 azo int cap_cmim w=25.77u l=25.77u $ unit
XCAZ4 azo int cap_cmim w=25.77u l=25.77u $ unit
XS4 vcm phi2_h azo vss sg13_hv_nmos w=2u l=0.45u $ settles 4 pF well inside a cycle, small injection

.ends muna_switches
