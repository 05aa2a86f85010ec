* muna_pin: electrode pad, its diodes to the guard, the primary protection and the park switch

.subckt muna_pin vdd vss in vpark pd grd

* bond pad over a Metal1 plate on grd
* The plate makes the pad's capacitance follow the working potential, so a step of the solution
* moves no charge through it onto Cf. The kit's bondpad model is an empty placeholder, so MIMs of
* the same values stand in, from the kit's Magic figures for the 80 um octagon (Metal3 at the
* bottom of its stack).
XPAD in bondpad $ the kit's 80 um pad, outside the macro
XCPAD in grd cap_cmim w=9.36u l=9.36u $ 132 fF: Metal3 over Metal1, 5300 um2 at 23.1 aF/um2 with fringe
* The plate's own 0.19 pF to the substrate is left out. It only loads grd, and with it every
* channel transient at 70 C ran 30 % (as an ideal capacitor) to several times (as a MIM) slower.

* diodes from in to the guard
* Every zap on in passes through them, so each is sized like the kit pad's primary diodes. The
* kit's reverse current at high bias grows with the number of devices, not with the area, so the
* two stripes are given as m=2.
XDINP in grd dpantenna w=27.78u l=1.26u m=2 $ 70 um2 as the kit's DCPDiode, p+ on in in an n-well on grd
XDINN grd in dantenna w=27.78u l=1.26u m=2 $ 70 um2 as the kit's DCNDiode, n+ on in in the isolated p-well
* The isolation is tied to grd as well, so the p-well's junction to it has no bias. With the
* isolation on vdd, that junction's model (9.7 V breakdown, nbv 0.1) ran away in the Newton steps
* and the operating point at tt came out false, with grd at -1.3 V.
XISO grd grd vss isolbox w=10u l=34u $ holds both stripes and their grd taps, an estimate until drawn

* primary protection on grd: the kit's analog pad cell with its clamp banks merged
* Each bank is one device with the kit cell's fingers and summed width, and with the junctions of
* its separate devices, which the kit would compute smaller for one device.
XCLAMPN grd offn vss vss sg13_hv_nmos w=88u l=0.6u ng=20 as=29.92p ad=29.92p ps=189.6u pd=189.6u $ 20 x 4.4 um
XOFFN offn vss vss rppd w=0.5u l=3.54u $ gate tie as in the kit cell
XCLAMPP grd offp vdd vdd sg13_hv_pmos w=266.4u l=0.6u ng=40 as=90.58p ad=90.58p ps=560u pd=560u $ 40 x 6.66 um
XOFFP offp vdd vdd rppd w=0.5u l=12.9u $ gate tie as in the kit cell
* The kit cell's secondary protection (a 2 um rppd and two small diodes behind it) is merged as a
* third stripe each way. Its small n+ diode leaks as much as a stripe in the kit's model, and its
* own node behind the resistor made the channel transients several times slower.
XDIODEVSS vss grd dantenna w=27.78u l=1.26u m=3 $ the kit's two stripes and the secondary's n+ diode
XDIODEVDD grd vdd dpantenna w=27.78u l=1.26u m=3 $ the kit's two stripes and the secondary's p+ diode

* guard feed
XRFEED vpark grd vss rppd w=0.5u l=39u $ 20 kOhm, so 5 nA moves grd by 0.1 mV

* park switch, closed in power-down
* The outer device sits in an isolated p-well on grd, so its drain on in is a junction to grd and
* not to vss. The inner one stays in the substrate, behind the outer one's channel.
XPARKA in pd parkmid grd sg13_hv_nmos w=1u l=0.45u $ as the dummy input's off stack, 10 nA drops under 0.1 mV
XISOPARK grd grd vss isolbox w=4.5u l=5.9u $ device, body tap and ring with the core's margins, an estimate until drawn
XPARKB parkmid pd vpark vss sg13_hv_nmos w=1u l=0.45u $ same as XPARKA

.ends muna_pin
