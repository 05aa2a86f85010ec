* muna_buffer: unity-gain output buffer to the ADC, two-stage Miller

.subckt muna_buffer vdd vss azo fb out vbuf

* tail, 2.5 uA from the vbuf line
XMT tail vbuf vdd vdd sg13_hv_pmos w=10u l=4u   $ 2.5 unit widths, same l as the vbuf diode

* input pair, azo on the output side of the mirror
* Bulk sits on the common source so the top of the input range keeps its headroom.
XM1 d1 fb tail tail sg13_hv_pmos w=40u l=1u     $ weak inversion for gm, 40 um2 gate against 1/f noise
XM2 d2 azo tail tail sg13_hv_pmos w=40u l=1u    $ matches XM1

* mirror load
XM3 d1 d1 vss vss sg13_hv_nmos w=2u l=8u        $ long, so its gm and noise stay below the pair's
XM4 d2 d1 vss vss sg13_hv_nmos w=2u l=8u        $ matches XM3

* output stage, 6.5 uA
XM6 out d2 vss vss sg13_hv_nmos w=40u l=1u      $ weak inversion, gm sets the output pole with 2 pF
XM7 out vbuf vdd vdd sg13_hv_pmos w=26u l=4u    $ above tail*(1+CL/CC), so the rising edge is not output limited

* Miller compensation
XRZ d2 z vss rhigh w=0.5u l=8u                  $ about 22 kohm, near 3/gm6, zero in the left half plane
XCC z out cap_cmim w=30u l=30u                  $ 1.35 pF, sets the crossover with the pair gm and the kT/C noise

.ends muna_buffer
