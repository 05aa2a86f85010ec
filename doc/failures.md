# Design failures

Each entry is a failure met while building the channel, with its cause and the fix.

## Comparator drew 12 uA in power-down with the logic supply at 0
The `supply_dead_logic` bench at the fast corner read 12.2 uA. The power-down pull-up on the gain-stage output fought the gain-stage NMOS, whose gate (the mirror output) floated once the bias was clamped. We added an NMOS clamp on that gate, driven by `pd`, so the comparator now takes both `pd` and `pd_b`. The same bench then read 1.5 nA.

## Buffer overshoot on a rising 0.5 V step
With a 3 uA tail, a 5 uA output stage and a 1.35 pF Miller capacitor, the rising step overshot by 150 mV and took 0.99 us to settle. The output stage current was below tail x (1 + C_L/C_c), so the mirror pulled the first-stage output to 0.27 V and its recovery kicked `out` through the capacitor. The tail is now 2.5 uA and the output stage 6.5 uA.

## Buffer noise above its share
A 20u/2u input pair with a 1.0 pF Miller capacitor gave 117 uV rms at the output. The pair was in moderate inversion and the integrated noise goes as kT/C_c. A 40u/1u pair in weak inversion and 1.35 pF bring it to 96.5 uV at typical, for about 1 uA more supply current.

## Buffer nulling resistor too large
With the `rhigh` nulling resistor at 16 or 30 um long, far above 1/gm of the output stage, the zero lifted the loop gain, the crossover moved to 4 to 11 MHz and the margin fell to 59 deg. It is now 8 um long (about 3/gm).

## Little headroom across the OTA's PMOS mirror
With `vcp` at vdd - 1.62 V the mirror devices sat only 70 mV above saturation, and a wide-swing mirror would have put the diode-side cascode in triode. A wide-swing mirror needs `vcp` about Vsg of the cascode plus 0.3 V below vdd. The `vcp` diode in `muna_bias` is now 4 um long instead of 8 um, giving vdd - 1.31 V, and the gain rose by 4 to 5 dB.

## OTA offset dominated by the folding sinks
The first OTA (12 uA tail, 4 uA cascode branches) gave 0.99 mV sigma, 0.75 mV of it from the sinks, whose gm was close to the pair's. A 14 uA tail with 3 uA branches keeps the sinks at 10 uA and raises the pair's gm to 130 uS, giving 0.93 mV sigma.

## Operating points of the loop benches latched
With switches open, the OTA block bench's operating point fell through gmin and source stepping to a transient operating point with `int` at the rail. The default gmin of 1e-12 S is as large as the 1 TOhm bias paths. The block bench now sets gmin to 1e-15 and checks `int` before it prints a margin, and the channel's loop bench uses 100 MOhm bias paths.

## Controller decode rejected by Icarus
Icarus 13 rejects `case ... inside` with value ranges, although slang accepts it. The switch decode is an if/else chain on the next cycle count.

## Controller outputs unknown at the start of the directed test
The testbench declared `rst_n` and `en` with an initial value of 0, which gives no event, so the asynchronous clear never ran until a clock edge. The testbench now drives them to 0 at 1 ns. The RTL is unchanged, because the silicon clears on the level.

## Loop bench operating point unsolved or unsettled
The first sign-off run lost `loop` at tt: Newton's method, gmin and source stepping all failed, and ngspice's transient fallback ended in "timestep too small". At slow and fast the fallback did finish, but in the auto-zero configuration with S1d closed it left `dum` near 0.2 V, and the loop gain at 1 Hz read 7 dB instead of 95 dB. The cause is the middle nodes of the open stacked switches, which float between two off devices. A 1 TOhm shunt on every node (`rshunt`, in this AC bench only, where it cannot bias a sample) lets Newton's method converge directly at all three corners, and the deck now stops with an error when any configuration's loop gain at 1 Hz is under 60 dB, the sign of a wrong operating point.

## Zero-input error from a soft vcm at the switch edges
The `zero` bench read -6.1 pA at tt, the same at 27 C and 70 C, and -14.3 pA at the fast corner, against 10 pA. The sample carried about -0.3 mV. A run that saved the switch nodes showed `int` rising by 0.9 mV each time S1 and S1d opened together. The dummy's Cf' returns to `vcm`, which reaches the channel through 10 kOhm and had almost no capacitance of its own, while the signal side's Cf returns to `int`, held by the 4 pF C_L. The two switches therefore split their channel charge differently. With a bench capacitor on `vcm` as a trial, the figure moved to +2.4 pA with 4 pF and +2.2 pA with 2 pF at tt, and to +3.6 pA with 4 pF at the fast corner. A 2 pF cap_cmim from `vcm` to `vss` is now inside `muna_switches`. `signoff sim` of `zero` then gave +2.15 pA at tt, +1.97 pA at tt and 70 C and +3.22 pA at the fast corner, and 3 sigma about the mean of 20 mismatch samples of 5.5 pA at tt and 7.1 pA at fast. Part of what is left is likely the electrode's 1 GOhm: in the debug run before the capacitor, `in` sat 0.83 mV below mid-rail on average over a conversion, 0.8 pA, because the virtual ground follows `dum`, which S2d leaves about 0.7 mV below `vcm`. That run was not repeated with the capacitor.

## Transient benches started from ngspice's transient fallback
Every transient bench ramped `vdd` from 0 and let ngspice take the operating point, which fell through Newton's method, gmin stepping and source stepping to the transient fallback. Copies of the `supply` deck at tt showed that the unpowered start was not the only cause: with `vdd` at its full value (channel in power-down) the same three methods failed. Shunts of 1 TOhm on the stacked switches' middle nodes alone, or fixed logic levels in place of the controller's bridges, changed nothing. A 1 TOhm shunt on every node (`rshunt`) let Newton's method converge directly, and 1e16 Ohm did not, so the cause is the many nodes that the unpowered or powered-down channel holds only through off hv devices. A shunt can't stay in these decks, because 1 TOhm at `in` or `sum` is 1.65 pA. The fallback's state also lingered: from it, `zero` read +16.1 pA at tt with three conversions and +2.15 pA with four, against -0.06 pA from rest at reltol 1e-4, and the power-down current after one conversion read 0.79 nA against 0.03 nA from rest. Each transient deck now starts from rest (`tran ... uic`), every node at 0 V with `vdd` ramping up in 1 us as at power-up, and the wake deck sets `in` 1 V above mid-rail with `.ic`, where 1 nA holds it through a long power-down. The earlier entry on the soft `vcm` gave figures from the fallback start, so part of its +2.15 pA was this effect.

## Core charge gain 1 % high after the first extraction
The core's own bench read +0.97 to +1.51 % against 1/Cf on the first extracted layout, against -0.05 % on the schematic. The extraction showed 9.4 fF from `int` to `dumin` and 3.0 fF from `azo` to `dumin`. C_L had its top plate on `int` beside Cdum's top plates, and the C_AZ units had Cdum units above them. `dumin` is joined to `dum` through S1d while integrating, and `azo` follows `int`, so both act like coupling from `int` to `dum` that has no twin on `sum`. C_L now has its top plate on `vss` and its bottom plate on `int`, and a sixth row of the array puts dummies between C_AZ and Cdum. The same bench then read -0.04 to +0.03 %, with `int` to `dumin` at 0.33 fF.

## Cf' coupled to vcm where Cf coupled to int
Magic gives each 1 pF unit about 1.7 fF from its top plate's edge to its own bottom plate. On Cf that lands between `sum` and `int`, but on Cf' between `dum` and `vcm`, so `dum` had 0.2 fF to `int` against 2.3 fF on `sum`, a 0.2 % gain error. A Metal4 line from the `int` trunk runs under the vss sheet along `dum`'s route (`BALANCE_LENGTH` in the layout script) and brings the two couplings to 2.83 and 2.80 fF.

## Layout slips met while drawing the core
The kit's `via_stack` PCell from GatPoly to Metal3 leaves a Metal2 landing under the minimum area, which gave 13 DRC errors in the OTA. The layout script adds a small Metal2 patch around such stacks. The same PCell compares `vn_columns` and `vn_rows` as numbers, so the script passes them as integers. A first balancing patch on Metal5, placed for the stand-in OTA's pins, shorted `int` to `dum` and `vss` once the real OTA moved `sum` and `dum` closer to the centre line. LVS of the whole core showed it, and the Metal4 line above replaced the patch.

## Slow recovery after a clipping negative current
The `negative` crossing run steps 1 nA to -2, -10, -20 and -30 nA, one conversion each, and back to 1 nA. Down to -20 nA every sample lies within 0.4 % of the 1 nA sample scaled to its current, at tt and at the slow corner. At -30 nA `int` runs into the top of the OTA's swing and the sample clips (2.91 V at `out` at tt, 2.52 V at the slow corner, against a 1.65 V and 1.50 V zero level). The first 1 nA sample after it then read 27.5 % low at tt and 25.0 % low at slow, and the second was right. Saved waveforms at tt show the cause. The settle phase closed S2 with S1 in cycle 2, so the 1.5 V that C_L still held was shared with Cp, `sum` jumped by 0.2 V, and the OTA was still slewing `int` back when S2 opened at cycle 3. The rest was corrected through Cf in cycles 3 and 4 but not completely, and the charge left on Cp landed in the next window.

Three changes of the settle reset were run, each at tt with `negative` (our row: the first 1 nA sample within 1 % of the second) and `zero`:
1. S2 closed for cycles 2 and 3, opening one cycle before S1. Recovery read 0.004 %, but S2's injection then had only one cycle to settle with Cp on `sum`, so `zero` moved by -2.2 pA (the stretch row missed, at -2.16 pA), the pattern's worst error rose from 1.28 to 1.56 % and its low-current error from 1.42 to 3.58 pA. Rejected.
2. S2 opening at the falling edge in cycle 3. Recovery 0.75 % at tt, and `zero` moved by -0.5 pA.
3. S2 closing at the falling edge in cycle 1, with S1 still open, so C_L's charge is dumped before Cp joins. `zero` did not move, and recovery read 0.94 % at tt but 1.35 % at the slow corner.

The second and third together, the reset from the falling edge in cycle 1 to the falling edge in cycle 3, read 0.008 % at tt and 0.098 % at the slow corner, and the first sample after a wake-up improved from 0.091 to 0.012 % at tt. That is the controller now. S2 closes half a cycle before S1, which departs from the plan's rule that S1 never changes within a clock period of S2. The rule guards the window's edges, and those stay clear: S2 moves 1.5 cycles after S1 opens at cycle 0 and 1.5 cycles before it opens at cycle 5. The flow's constraints hold `rst`'s falling-edge launches to the same 20 ns as its rising ones.

## Controller's overrange window two cycles early
The controller bench drove the model's comparator high in the gap (cycles 10 and 11) and the controller took it for a trip: S2 closed from cycle 13 to 52 and the sample was flagged. The RTL's comment assumed that the synchronised `ovr` used at the edge into cycle c was the comparator in cycle c-1, but with two synchroniser flops it is the comparator at the end of cycle c-3. The window now starts at the edge into cycle 15, so only a comparator high in integrate (from cycle 12) counts. No transistor bench was affected, because the comparator is never high in the gap there.

## Overrange in the last two integrate cycles left unflagged
With the same latency, a comparator trip in cycle 53 or 54 reached the controller only after `ovf` had been set for that sample at the edge into cycle 0, so the sample went out unflagged. The controller bench caught both cases. `out` holds after S1 opens, so the comparator still shows such a trip at the window's close. `ovf` now also takes `ovr` itself at the edge into cycle 0, and that flop has the whole of cycle 0 to settle before the ADC reads `ovf` at `valid`.

## Model put a reset's charge onto Cf
The model integrated the input current with the switch states after each edge, and no step ran while S1 and S2 were both closed. The whole closed interval's charge then landed on Cf as S2 opened, so after an overrange reset at 86 nA `out` fell to about -1.7 V. The controller bench showed it, and no checked figure was disturbed, because flagged samples are not compared. The model now keeps the switch states as they stood since the last event, and its 100 ns step runs off the clock's 500 ns grid.

## Driver edge misread at one crossing
The crossing run of the drivers' block bench gave a 4000 ns gate edge at slow and hot, where every other figure of the same run showed a 0.6 ns rise. The bench counted the second crossing of 10 % and of 90 % of `vdd`, and while the supplies ramped the gate had crossed 10 % once without reaching 90 %, so the two counts fell on edges 4 us apart. The "Crossing runs" document of the previous session carried that miss while the README called every block row met. The bench now takes every edge after 4 us, and the edge reads 0.44 ns there.

## Merged pad protection disagreed with the kit's cell
The first merged form of the pin's primary protection drew 0.12 nA from the guard's feed at the fast corner against 0.67 nA for the kit's full `sg13g2_IOPadAnalog`, and in the opposite direction. Three causes were found in the `pin` bench. The kit's diode model takes its reverse current at high bias from a breakdown term (`ibv`, `nbv`) that does not scale with area, so one 70 um2 diode leaked as much as one 35 um2 stripe. The clamp banks, merged into single wide devices, leaked differently from the kit's narrow fingers (47 pA against 69 pA for the NMOS bank). The kit's cell also brings a secondary stage whose small n+ diode leaks 0.4 nA. The diodes are now kit stripes with `m`, the banks keep the kit's finger count and their junctions, and the secondary stage is counted as a third stripe each way. The two forms agree within 0.01 %.

## False operating point with the isolated well on vdd
With the isolation of the n+ diode's p-well tied to `vdd`, ngspice accepted an operating point at tt with `grd` at -1.27 V and 22 mA from `vdd`. The isolation junction's model (9.7 V breakdown, `nbv` of 0.1) ran away in the Newton steps. The isolation is now tied to `grd`, so that junction has no bias, and the `pin` bench stops when any operating point draws more than 1 uA from `vdd`.

## Secondary protection slowed every channel transient
With the kit cell's secondary stage in the merged pin (a 2 um rppd with two small diodes behind it), a 60 us slice of `zero` took more than 90 s of CPU against 26 to 31 s without it, and the full deck did not finish in 4 minutes. Removing the clamps or the primary diodes instead did not help, and tying the two small diodes straight to `grd` did not either, so the cost is in the small diodes themselves. Their leakage is now carried by a third stripe in each primary diode, and `zero` takes about 74 s a run at tt, as before the pin.

## Model's zero-current sample 2.4 pA from the channel's
The model's leakage came from a static integration in its block run, read from 1 us after S2 opened, and gave -2.9 pA at tt where the channel's first sample with no current read -1.0 pA. A run that read `out` at several times showed `out` settling by 156 uV over the first 4 us after the S2 edge, which the static window counted as current. Starting the window later gave +0.4 pA, still 1.4 pA from the channel. The same block run, stepped through one conversion's cycles 5 to 1 by sources, gave -0.76 pA. The gap is therefore in the conversion's own edges (S1d's reset of the dummy island in cycles 6 to 8, S2, S4 and the two windows of S1 and S1d), which a static integration cannot see. The block run now steps one conversion with no current and the model takes that sample as its leakage, and its gain run reads the zero level 7.5 us after S2 opens, as the channel does. The two then agree within 0.2 pA at tt.

## A second transient run lost the controller
The first slow-clock wake-up reran the `wake` deck's transient after `alterparam` and `reset`. ngspice then reported that the `d_cosim` instance had 0 inputs and 0 outputs on the Icarus side, and every figure of the run was lost. The wake deck now runs a third wake-up in the same transient, on a clock that switches from 1 MHz to 0.95 MHz at 270 us (two pulse sources in series, the first limited to 270 pulses).

## Layout slips met while moving Cdum to vcm
With Cdum's bottom plates on `vcm`, the Metal5 join between the first and second rows at the array's right column shorted `vcm` to `vss`, and the dummy row between C_AZ and Cdum was left with floating bottom plates. LVS of the core showed both. The join was removed, the Cdum bottom plates reach `vcm` through the `vcm` unit's contact in the gap under that column, and each pair of neighbouring dummies ties its bottom plate to its top plate through a via in the gap.

## The kit's bond pad has no capacitance
The kit's `bondpad` subcircuit, which the header includes, is an empty placeholder, and signoff accepted it without a word. The pin block keeps the instance for the netlist's sake and adds the pad's capacitance as a 72 fF cap_cmim, from the kit's Magic figures for Metal3 to substrate on the 80 um octagon (64 fF of plate and 8 fF of fringe).

## Input error at 27 C after Cdum moved to vcm
With Cdum's bottom plates on `vcm` (R22), `zero` at tt moved from -0.48 pA to -1.80 pA on the extracted core, and with the pin, the estimated wire loads and the well on `tail` it read -1.52 pA at `reltol = 1e-3` and -2.13 pA at `reltol = 1e-4`. The stretch row holds it within 1 pA. Copies of the tt deck that `signoff sim` generated on the tree of 14bde31, at `reltol = 1e-4` and each changing one thing, found the cause in the `vcm` line: with the bench's 10 kOhm between the solution and `vcm` cut to 1 kOhm the figure read -0.41 pA, and with 1 Ohm -0.31 pA. The mean current in that line is only 23 pA (0.23 uV), so the cause is not a DC drop. S1d's edges kick `vcm` through Cdum and Cf', and S1, which moves on the same edge, freezes the electrode's node before `vcm` has settled. Before the change the island followed `vss`, which did not move. Three attempts were run at tt, the first two on copies of the deck:
1. The local `vcm` capacitor at 0, 1 and 2 pF read -2.03, -1.79 and -1.80 pA (`reltol = 1e-3`), and 2 pF with 10 pF more read -2.71 pA against -2.13 pA (`reltol = 1e-4`). A stiffer `vcm` settles more slowly through its line and makes it worse, so the 2 pF stays.
2. The driver edges, at `reltol = 1e-4`: the pull-ups of S1d's shifter latch doubled read -1.66 pA and quadrupled -2.45 pA, S1's at 0.6 of their width -1.67 pA, both changes together -1.81 pA, and 33 fF on `phi1_h` to match `phi1d_h` -1.85 pA. No driver change gives a steady trend, and none was kept.
3. S1 delayed against S1d by an RC on its logic input, 69 ns and 207 ns on every edge, read -0.93 and -0.27 pA at `reltol = 1e-4`, which confirms the cause. The controller now opens S1d half a cycle ahead of S1 at the window's two edges and closes it half a cycle ahead of S1 into integrate, which reads -1.25 pA at `reltol = 1e-4` but -2.08 pA at `reltol = 1e-3`, where the bench's numerical error is of the same size.

The row stays open in `signoff/pending` with its figure. The binding rows at 70 C and over mismatch keep their margins (figures in the README).

## CI over its CPU budget
The first `.ci/run` of this work, on a clean clone of 17e8bbd, ended SIGNOFF PASS for both configurations but took 7,197 s of user CPU time against 7,000 s. The new `reference` bench, the model bench's second channel run and the third wake-up added about 600 s, and `zero` already read only its second conversion (it had averaged the second and third, and the two differ by about 0.3 pA of numerical error at tt). Two changes followed. `inl` now runs one conversion a level, each the first after its step, with the endpoint line through the two end samples, which halves its 782 us. The divider fault, which reran the 922 us `pattern` deck, is now caught by a new row of our own on the 122 us `full_scale` deck (the least distance of `out` above `vthr` while 10 nA integrates, at tt), where it reads -27 mV against 230 mV without it. The same work found that the shorter wake reset had moved the current steps of `pattern`, `inl`, `negative` and the demo into cycle 3, inside the settle reset, and they were moved back to cycle 1.

## The demo lost the pin's models
After the pin joined the channel, `make demo` stopped at once in a clean clone: the demo writes its own header for the schematic at tt, and that header left out the kit's diode corner library and the bond pad model, so ngspice met an unknown subcircuit `bondpad`. The sign-off runs were not affected, because signoff's header brings both. The demo's header now includes them, and `make demo` ran in the clean clone of the CI run in 94 s.

## S1d's lead over S1 broke supply rejection
The half-cycle lead of S1d over S1, kept in the previous work for the input error at 27 C, leaves `dum` on Cf' alone while S1 is closed and S1d open. With 20 mV at 7.3 kHz on `vdd` and 1 nA flowing, seven samples then spread from 862 to 1122 pA on the extracted core, where the controller without the lead gave 978 to 988 pA, and by calculation the island's kT/C put about 18 pA rms a sample onto Cp, which the noise estimate left out because it assumed one edge. The 27 C error that the lead was meant to cure came from the bench's 10 kOhm `vcm` line, which no chip's reference is. S1 and S1d now switch on the same edges again, the fixture feeds `vcm` through 1 kOhm, and the `zero` bench at tt read 0.21 pA at 27 C and -0.38 pA at 70 C (`signoff sim` on the tree of 1799eb9). The new `ripple` bench (five samples at 7.3 kHz against the same deck without ripple) read a worst change of 1.08 pA at tt, and 34.6 pA with the lead put back (the planted fault `s1d_lead`).

## The reference row read the drift between conversions
The `reference` row took the third sample, with the 1 mV step of the solution inside it, less the second. The same deck without the step read almost the same difference, so the row measured the drift from one conversion to the next and numerical error, not the step. Measured against the same deck without the step, the step's effect read 1.08 pA at tt (`reltol = 1e-3`) and 1.05 pA (`reltol = 1e-4`), against the row's 1 pA. Saved waveforms of the two runs showed `dum`, and with it `in`, rising 9.3 uV less than the solution: the dummy island holds about 100 fF to `vss` (the wiring over the Cdum array alone 39 fF), so it follows `vcm` by 0.99, and the virtual ground follows the island. The input side, with the pad on `grd` and its wire between `vpark` shields, held about 40 fF less to `vss`, so the two sides no longer cancelled. A trial 60 fF from `dum` to `vss` raised the figure to 2.25 pA, which confirms the sign. The wire from the pad to S1 now runs between `vss` shields (50 fF, an estimate from the floorplan), which balances the island's array wiring, and the same pair of runs read 0.10 pA at tt.

## Layout slips met while drawing S1A's and S1DA's wells
The first isolbox around each switch had one contact on its ring, and DRC flagged LU.d (an n-well tie more than 6 um from a contact). Three more ring contacts, clear of the gate leads and the off stack's middle node, mended it. The kit's Activ-to-Metal1 via stack left too little Metal1 (M1.d), and each now has a 0.4 um pad. The noise script then stopped on the channel's two isolbox estimates ("belongs to no group"), and they now count with the pin. The pin bench's zap deck met "timestep too small" with a bare current source at the pad, and a 1.5 kOhm to ground pulled `in` to 0 V at rest, so the tester's 1.5 kOhm returns to `vpark`.

## The 27 C figure was numerical error
With S1A and S1DA in their wells on `grd`, `zero` at tt read 1.67 pA at `reltol = 1e-3` against the stretch row's 1 pA, where it had read 0.21 pA before. Copies of the generated deck changed one thing at a time. With the two bodies put back on `vss` in the extracted netlist it read 0.54 pA. Neither a stiffer `grd` (2 or 5 pF more to `vss`: 1.70 and 1.80 pA), nor S1A and S1DA at 3 or 2 um (1.22 and 1.52 pA), nor 200 fF from the dummy island to `grd` (1.59 pA) gave a steady trend. At `reltol = 1e-4` the same deck read 0.01 pA with the wells on `grd` and -0.36 pA with the bodies on `vss`, so the 1.66 pA was the solver's. At `reltol = 3e-4` it read 0.17 pA in 58 s of CPU against 46 s, and with `trtol = 1` at 1e-3 it stayed at 1.67 pA, while `chgtol = 1e-16` read -0.08 pA in 86 s. The `zero` deck now runs at `reltol = 3e-4`.

## The model's second zero-current sample at slow
To let `model_agreement_zero` see a model error, the model bench compared the second conversion after `en` with no current, which no parameter came from. It read -0.19 pA at tt on the tree of 1799eb9, but in the CI run of 6038f81 it read -1.14 pA at slow against the row's 1 pA (0.42 pA at fast). The model holds one leakage, taken from one conversion of the block run, for every conversion, while the channel's second conversion at slow differs from its first by about a picoampere. The row was returned to the first conversion and reworded as what it checks (the block run against the channel under the controller), and the model's conversion-to-conversion behaviour stays unchecked.

## A patch lost its header
The planted fault `s1d_lead` was regenerated by a shell line that read the patch's first lines while the same line had already emptied the file, so the patch lost its "deliberate test bug" header, and `signoff run` refused the fault in the CI run of 6038f81. The header is back.

## The block run and the channel parted once the switch wells moved onto grd
With the first conversion compared again, the CI run of 4a8dea0 read `model_agreement_zero` at 0.16, -1.16 and 1.01 pA (tt, slow, fast) against 1 pA. Three attempts were run with `signoff sim` on that tree. The channel deck at `reltol = 3e-4` read 1.18, 0.22 and 1.61 pA, and at `reltol = 1e-4` (the block deck's own) 1.34, 0.37 and 1.80 pA, so the gap is real and not the solver's: the block run's zero-current conversion reads 1.16 pA at tt where the channel's first conversion reads -0.20 pA. With the bodies of S1A and S1DA put back on `vss` in the extracted netlist, the same two decks at tt read 0.18 and -0.51 pA, within the row. The block run steps the switches by sources from power-up with the park switch open, and the channel wakes from power-down with it closed, so the wells on `grd` see two histories. The row stays open in `signoff/pending` until the block run follows the channel's wake.

## The dummy input cancelled only at 10 pF
With an electrode other than Cdum's 10 pF the zero-current error grew fast: `zero` at tt on the extracted core of 1753a37 read 0.72, 0.17, 105.3 and 166.6 pA at 5, 10, 40 and 50 pF (0.98, 0.14, 114.6 and 176.5 pA at 70 C). We changed one thing at a time in scratch copies of that tree and ran `zero` at tt again (27 C figures).

| change | 5 pF | 40 pF | 50 pF |
|---|---|---|---|
| none | 0.72 | 105.3 | 166.6 |
| settle three cycles longer, 4.5 us from S2's release to the window | 0.81 | 19.8 | |
| settle six cycles longer, 7.5 us | 0.82 | | 11.7 |
| S1d open through the reset phase, so the island is not reset to `vcm` there | 20.5 | -23.4 | |
| S2 and S2d as ideal switches without charge (schematic core, which read 12.3 and 127.0 pA unchanged) | 11.8 | -10.4 | |
| S4 as an ideal switch (schematic core) | | 127.0 | |
| half-size dummies on S2 and S2d | 1.20 | | 56.8 |
| the dummies with the 7.5 us settle | 1.23 | | 12.5 |

S4's edges play no part, and the error falls with a longer settle, so it is a settling residual, not a common-mode step that Cp and Cdum turn into different charges. The 5 pF figure also kept its positive sign, where a common-mode conversion predicts a negative one. The waveforms at 50 pF showed the cause. At S2d's release `dum` steps by 0.47 mV (5.1 fC on the island's 11 pF), while S2's own charge moves `sum` by only 0.15 mV across 51 pF. The integrating loop then has to move Cp by about 0.3 mV (15 fC), with a time constant of 2.2 us at 50 pF, and a 1.5 us settle leaves most of it on Cp. At 10 pF the two steps nearly match, which is why the dummy input looked right there. The half-size dummies cut the step only by a third, because most of S2d's charge goes to `vcm`, and they left the 7.5 us figure unchanged. The input common-mode feedback of He et al. was not built, because no common-mode conversion was found.

Opening S2d half a cycle before S2 (S2's gate on an ideal 0.5 us delay line, 7.0 us settle) lets the reset loop carry `dum`'s step onto Cp, and read 4.27 pA at 50 pF and 0.56 pA at 10 pF. A half-size dummy on `sum` alone made it worse (9.31 pA at 50 pF). Twice the OTA's bias current read 2.12 pA at 50 pF, where the rest is the two S2d releases leaving `dum` 2.3 uV apart (S4 is closed at the reset phase's release and open at the settle's). The channel now has S2d on a gate line of its own, opening half a cycle ahead of S2 at every release, a settle of 6.5 us after S2 opens (a 60-cycle conversion) and the OTA at twice the bias density. `zero` at tt then read 0.89 pA at 10 pF and 2.67 pA at 50 pF (1.27 and 2.47 pA at 70 C).

## The first sample at 50 pF was 2.3 % low at slow
The wake's tail, from S2's release to the first window, cannot grow by much, because integration must start within 20 us of `en`. With S2d leading S2 and the reset released after four wake cycles (a 3.5 us tail), `wake` at slow with a 50 pF electrode still read a first-sample error of 2.32 % against 1 %: Cp had not reached the integrating state, 5.5 I/gm above `dum`, when the window opened. With twice the OTA's bias current the loop is twice as fast and the state half as large, and the same run read 0.53 %. The supply current rose from 38.2 uA to the figure in the datasheet.

## The 70 C run at 5 pF stopped in the power-up ramp
`zero` at tt and 70 C with a 5 pF electrode stopped at 235 ns with "timestep too small" in the pin's diode from `grd` to `in`. A 20 ns maximum step and a tighter charge tolerance failed the same way. A print step of 100 ns in place of 200 ns ran through in the same CPU time (69 s), and the bench now uses it.

## Command benches ran at 10 pF whatever the row set
signoff hands a command bench its parameters in a header that our decks include at the top, and the fixture's own `.param cp=10p` comes later and wins. A `loop` run at 5 and 50 pF printed the same figures. `benches/command.py` and the noise estimate now set `cp` again at the end of every deck that they build.

## The block run and the channel parted once the switch wells moved onto grd (continued)
The block run now wakes as the channel does: power-down with the park switch closed until `run` rises, every switch closed for the wake reset, then S1 and S1d alone. On the 60-cycle tree `model_agreement_zero` then read -0.45 pA at tt and -0.03 pA at fast, but -1.53 pA at slow. The channel deck ran at `reltol = 1e-3`. At `3e-4` the slow figure was -0.21 pA and at `1e-4` (the block deck's own) -0.06 pA, so the rest was the solver's. The channel deck now runs at `3e-4`, as `zero` does, and the row is met.

## The slow run at 70 C with a 5 pF electrode stalled at power-up
In the first CI run of the electrode rows (tree of 1689330), `zero` at slow and 70 C with a 5 pF electrode ran for more than 20 minutes, where its neighbours took about a minute, and the run was stopped. A run of its deck to 0.5 us did not finish in 300 s, with a print step of 100 or 200 ns alike. The transient starts from rest with every node at 0 V, while the solution's source is at `vdd`/2 from the first step, so the first step put 1.5 V across Cp and into the pin's diodes, whose models are fitted in reverse bias only. `in` now starts at the solution's potential (`.ic`), as an electrode in solution does. The run then took 86 s and read 0.97 pA, and tt at 10 pF read 0.892 pA as before (0.893 pA).

## CI ran over its CPU budget
The CI run of ce97c6c took 9,870 s of user CPU against 8,000 s. A profile of `zero` at tt (tree of f1dfa45) put 87 % of its 77 s into device loads, most of it in the kit's PSP model, and nine in ten of its time steps from 20 to 30 us within 50 ns of a clock edge. Those steps followed the fixture's kit buffer on `clk`, whose output drives only the controller's input bridge, at both edges of every cycle. Looser truncation settings did not serve: `xtrtol = 7` read 3.87 pA against 0.79 pA at `reltol = 1e-4`, and ngspice kept the first tolerances when a deck changed them after a `stop`. With the clock fed straight from its 5 ns source, the same deck took 29 s and read 0.890 pA against 0.892 pA, and the other channel benches at tt took 36 to 52 % of their former CPU (the 40 us dead-logic deck about the same), with their figures within their numerical spread. `en` and `rst_n` still pass through kit buffers.
