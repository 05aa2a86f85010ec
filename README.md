# MUNA

MUNA is a picoampere current front end for a wearable electrochemical sensing chip. It is a
pseudo-differential auto-zeroed capacitive transimpedance amplifier (AZ-CTIA) that turns an
electrode current of 10 pA to 10 nA into a voltage sample for the chip's ADC every 60 us, each
sample collecting 50 us of current. It is built on IHP SG13G2, with sg13_hv devices on a 3.0 to
3.6 V analog supply and a small sg13g2_stdcell controller on 1.2 V, for 0 to 70 C.

```
                        +---------------- S2 ----------------+
                        |                                    |
 pad -- in ---S1a-+-S1b-- sum ---+--- Cf (1 pF) ---------+-- int --+-- C_AZ --+-- azo --[buffer]-- out --> ADC (2 pF)
  (Cp)  |  |      |              |                       |         |          |                |
        |  |    10 fF            +--(-) OTA (+)-- dum    C_L      vss        S4 -- vcm    [comparator]-- ovr
        |  +--park (pd)-- vpark                   |     (4 pF)                            vthr
    diodes to grd, grd fed from vpark, primary protection on grd
                                                  |
 dumin --S1da-+-S1db----------------------------- dum --- Cf' -- vcm,  S2d: dum -- vcm
  (Cdum 10 pF to vcm) 10 fF, off park stack to vcm

 muna_ctrl (RTL) --> kit buffers --> level shifters (gated by run) --> S1 S1d S2 S2d S4, pd
 muna_bias: 1 uA reference --> vbp vcp vcn vbn vbuf vcmp vthr, clamped in power-down

 drawn (muna_core): the OTA, S1, S1d, S2, S2d, S4, the dummy's off stack, the 10 fF middle nodes,
 Cf, Cf', Cdum, C_L, C_AZ, the vcm capacitor and the wires between them; muna_pin and every
 other block are schematics
```

The electrode current charges the electrode capacitance Cp while S1 is open and flows onto Cf
while it is closed, so every sample collects the current over the whole window. The dummy input
(S1d, Cdum, Cf', S2d) repeats the signal side on the OTA's other input, so switch injection and
junction leakage cancel in the OTA's difference. Cdum matches a 10 pF electrode, and the
channel holds its input error for any electrode from 5 to 50 pF, because S2d opens half a cycle
ahead of S2 and the settle after S2's release lasts 6.5 us, so the loop carries the release's
step onto a large Cp before the window opens (section Electrode range). The electrode returns to the solution, which the
chip's potentiostat holds at `vcm`, so Cdum returns to `vcm` too, and `vcm` carries no current
that depends on the signal: the park switch and the pin's guard return through `vpark`, a second
pin at the same potential. The pin block protects `in` with diodes that see only a few mV, and
holds the electrode at `vpark` through a power-down. The ADC takes the zero level at the rising edge of
`zero` and the signal level at the rising edge of `valid`, and their difference is
I x 50 us / Cf, 0.5 V at 10 nA. Its 2 pF sampling capacitor must start each track at `vcm` (or stay
on `out`) and track `out` for at least 0.5 us before each edge (the datasheet, section ADC
interface).

## Results

All figures below come from one run: `.ci/run` in a clean clone of commit b54e3a9 with an empty
HOME on 2026-12-23, whose `make test` ran `signoff run signoff/muna_core.toml` and
`signoff run signoff/muna.toml` (verdicts under Run times). In every channel figure the core (OTA,
switch network and the wires between them) is the extracted layout, and the bias, drivers,
buffer, comparator and pin are schematics with wire loads estimated from the floorplan.
The electrode is 10 pF unless the row names another.
(`signoff` labels these rows "on the schematic", because it names a run by its schematic cells;
the run folders' netlists hold the core as extracted by Magic.) The corners are those of the
locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, high R and C) and fast (ff, 3.6 V, 70 C,
low R and C). The fixture feeds `vcm` through 1 kOhm and `vpark` through 10 kOhm. The datasheet
(`doc/datasheet.md`) gives every row at each corner.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| active current (supply) | at most 100 uA | 62.6 uA | tt | extracted core | met |
| power-down current after conversions (supply) | at most 100 nA | 1.16 nA | fast | extracted core | met |
| power-down current with `vdd_logic` at 0 (supply_dead_logic, our row) | at most 100 nA | 1.56 nA | fast | extracted core | met |
| integration start after `en`, worse of two `en` phases (wake) | at most 20 us | 16.99 us | tt and slow | extracted core | met |
| the same with the clock 5 % slow (wake, our row) | at most 20 us | 17.89 us | slow | extracted core | met |
| first 1 nA sample valid after `en`, worse of two `en` phases (wake) | at most 80 us | 60.99 us | tt and fast | extracted core | met |
| first sample error (wake) | at most 1 % | 0.069 % | fast | extracted core | met |
| input error at 70 C, input at mid-rail (zero) | within 10 pA | 2.37 pA | fast | extracted core | met |
| residual offset, 3 sigma about the mean of 20 samples (zero) | within 10 pA | 5.87 pA | fast | extracted core | met |
| input error at 27 C, typical (zero, stretch) | within 1 pA | 0.89 pA | tt | extracted core | met |
| change of a sample for a 1 mV step of the solution, `vcm` and `vpark`, against the same deck without it (reference, our row) | within 1 pA | 0.29 pA | fast | extracted core | met |
| change of five 1 nA samples with 20 mV at 7.3 kHz on `vdd` (ripple, our row) | at most 10 pA | 1.90 pA | tt | extracted core | met |
| `in` against `vpark` through a power-down with 10 nA (supply, our row) | at most 20 mV | 0.076 mV | slow | extracted core | met |
| pin leakage, `in` 10 mV from the guard, 70 C (pin, our row) | within 1 pA | -0.077 pA | fast | schematic pin with the extracted core | met |
| merged pad protection against the kit's full cell (pin, our row) | at most 10 % | 0.0069 % | fast | schematic pin | met |
| nonlinearity, 100 pA to 10 nA (inl) | at most 0.5 % of 0.5 V | 0.0139 % | fast | extracted core | met |
| worst sample error over the pattern (pattern, typical) | at most 2 % | 1.45 % | tt | extracted core | met |
| the same at every corner, MIM moving by 10 % (pattern) | at most 15 % | 10.25 % | slow | extracted core | met |
| 10 pA and 100 pA samples, absolute error (pattern, our row) | within 10 pA | 1.29 pA | tt | extracted core | met |
| `out` above `vthr` while 10 nA integrates (full_scale, our row) | at least 0 mV | 232 mV | tt | extracted core | met |
| integrator loop phase margin, seven configurations (loop) | at least 60 deg | 73.4 deg | fast | extracted core | met |
| OTA open-loop gain at 1 Hz (loop, our row) | at least 70 dB | 94.8 dB | slow | extracted core | met |
| buffer phase margin with 2 pF (buffer) | at least 60 deg | 74.4 deg | fast | schematic (no core in this bench) | met |
| model against the transistors, first 1 nA sample (model) | at most 2 % | 0.044 % | slow | model and extracted core | met |
| block run against the channel, first sample with no current (model, our row) | within 1 pA | 0.63 pA | fast | block run and extracted core | met |
| minimum Allan deviation of the model's record (allan, stretch) | at most 100 fA | 6.95 fA at 126 s, the last admitted point | tt | model | met |
| controller bench failures (controller) | 0 | 0 | no corner | RTL and model | met |
| unknown controller outputs from reset on (controller) | 0 | 0 | no corner | RTL and model | met |
| clocked setup slack of the routed controller, 5 % derate (flow) | at least 0 | 18.8 ns | slow | routed | met |
| slack of the 10 ns asynchronous bound (flow, our row) | at least 0 | 8.86 ns | slow | routed | met |
| hold slack of the routed controller, 5 % derate (flow) | at least 0 | 0.102 ns | fast | routed | met |
| detailed routing violations (flow) | 0 | 0 | | routed | met |
| core charge gain against 1/Cf (core, our row) | within 0.5 % | -0.208 % | fast | extracted core | met |
| input error at 70 C with 5 and 50 pF electrodes, every corner (zero, our row) | within 10 pA | 2.66 pA | fast, 5 pF | extracted core | met |
| residual offset with a 50 pF electrode, 3 sigma about the mean of 20 samples (zero, our row) | within 10 pA | 5.88 pA | tt | extracted core | met |
| first sample error with a 50 pF electrode (wake, our row) | at most 1 % | 0.52 % | slow | extracted core | met |

To try the channel, run `make demo`. It installs the Python packages that the project imports
(`requirements.txt`) into `build/venv`, builds the controller and simulates the channel's
schematic on a short pattern at typical, with its output plotted to `build/demo.png` (about 90 s).
`make test` runs the project's own tests and the whole sign-off, as CI does, and prints what is
still open in `signoff/pending`. The tools that both need are listed under Use below.

Every planted fault was caught (figures under Run times): the buffer's Miller capacitor at a
tenth of its width (`buffer_stability`), the overrange divider's lower leg at 804 um for 504 um
(`full_scale_headroom`), the overrange reset held one cycle longer (`controller_bench`), the n+
diode of the pin in the plain substrate (`pin_leakage`), S1d's half-cycle lead over S1 put back
(`supply_rejection`), S2d's shifter fed from `rst` so that S2d opens with S2 again
(`wake_first_sample_50pf`) and a Cdum unit typed as a dummy in the array (LVS of the core). The
20 mismatch samples of the residual offset gave a mean less and plus 3 sigma of -2.43 to 3.96 pA
at tt and -1.78 to 5.87 pA at fast, and -0.60 to 5.88 pA at tt with a 50 pF electrode. The run
of ce97c6c had read -1.34 to 2.93, -0.46 to 4.68 and 0.43 to 4.95 pA. The means held, and the
spread is that of another draw: with the kit buffer gone from the fixture's clock, every device
after it takes other random numbers for the same seed. Sample 1 at tt read -0.99 pA, and 0.25 pA
with the buffer put back in a copy of its deck, while the nominal run moved by 0.002 pA.

Our row `model_agreement_zero` is met (-0.19 to 0.63 pA). The block run now wakes as the
channel does, from power-down with the park switch closed, and the channel's deck runs at
`reltol = 3e-4`, where `1e-3` had carried 1.3 pA of numerical error at slow ("Design failures").

The stretch row at 27 C is met at 0.89 pA, with little margin. It read 0.17 pA before the settle
grew to 6.5 us, where a short settle's residual happened to offset part of the floor. It is held
at 10 pF only, and reads 1.47 pA at 20 pF (section Electrode range of the datasheet).

The document "Error budget" sets these figures beside the budget of each row and its terms.

The transient decks run at `reltol = 1e-3`, except `zero` at `3e-4`, and `zero` reads the second
conversion after a wake-up. The document "Numerical tolerance of the transient benches" (made by
`tools/tolerance.py` on the schematic core, at commit e5e28ab, when `zero` still averaged its
second and third conversions) compares every transient bench at every corner against
`reltol = 1e-4`. Every figure moved by less than a tenth of its tightest binding limit. The
largest moves were 0.55 pA of `zero` at 70 C and the slow corner (limit 10 pA) and 0.64 pA of
`low_error_pa` at tt (limit 10 pA). That document was not made again for this tree. On the
extracted core of this tree at tt, `zero` read 1.67 pA at `1e-3`, 0.17 pA at `3e-4` and 0.01 pA
at `1e-4`, and `reference` 1.08 pA at `1e-3` and 1.05 pA at `1e-4` before the `in` wire moved
between `vss` shields.

## Blocks

| block | file | contents | current (tt) |
|---|---|---|---|
| muna_bias | cells/muna_bias.sp | reference input opened in power-down, unit mirrors with the OTA's lines at two units, cascode lines, `vthr` divider at 0.28 of `vdd` | about 10 uA |
| muna_core | cells/muna_core.sp, layout/muna_core.py | the drawn core: `muna_ota` and `muna_switches` and the wires between them | |
| muna_ota | cells/muna_ota.sp | PMOS-input folded cascode (28 uA tail, 6 uA cascode branches), wide-swing PMOS mirror, single-ended output; inside `muna_core` | 40 uA |
| muna_switches | cells/muna_switches.sp | stacked S1 and S1d with 10 fF middle nodes, S1A and S1DA in isolated p-wells on `grd`, Cf, Cf', Cdum (returned to `vcm`), S2, and S2d on a gate line of its own (`rstd_h`), C_L, C_AZ, S4, 2 pF local return on `vcm`, an off stack on the dummy input that matches the park switch, every large capacitor made of 1 pF MIM units; inside `muna_core` | 0 |
| muna_drivers | cells/muna_drivers.sp | cross-coupled 1.2 V to 3.3 V shifters for S1, S1d, S2, S2d and S4, each gated by `run`; `run` shifter pulled up to power-down | under 1 uA |
| muna_buffer | cells/muna_buffer.sp | two-stage Miller follower, PMOS input, `fb` sense pin | 9 uA |
| muna_comparator | cells/muna_comparator.sp | continuous-time comparator, `ovr` high while `out` is below `vthr` | 2 uA |
| muna_pin | cells/muna_pin.sp | the electrode pad over a guard plate, 70 um2 diodes from `in` to the guard `grd` each way, the kit pad cell's primary protection merged on `grd`, `grd` fed from `vpark` through 20 kOhm and brought out for the core's wells, and the stacked park switch from `in` to `vpark` with its outer device in an isolated p-well on `grd` | 0 |
| muna_ctrl | rtl/muna_ctrl.sv | conversion sequencer, run in ngspice under d_cosim with Icarus | 1.2 V |
| muna_channel | cells/muna_channel.sp | the blocks, the controller, and the wiring between blocks estimated from the floorplan | |

Pins of `muna_channel`:

| pin | direction | meaning |
|---|---|---|
| vdd, vdd_logic, vss | supply | 3.3 V analog, 1.2 V logic, ground |
| in | analog in | electrode |
| vcm | analog in | working-electrode potential, mid-rail, the reference of the dummy input and of `out` |
| vpark | analog in | the same potential on a line of its own, for the park switch and the guard |
| ibias | analog in | 1 uA reference current |
| out | analog out | sample to the ADC |
| clk, rst_n, en | logic in | 1 MHz clock, reset, enable |
| zero, valid, ovf | logic out | strobes and overrange flag |

## Phases

The controller counts a 1 MHz clock, and a conversion takes 60 cycles.

| cycles | S1 | S1d | S2d (`rstd`) | S2 (`rst`) | S4 | phase |
|---|---|---|---|---|---|---|
| 0 | open | open | open | open | open | hold, window closes |
| 1 | open | open | closed from mid-cycle | closed from mid-cycle | open | hold, `valid` |
| 2 | closed | closed | closed | closed | open | settle with reset |
| 3 | closed | closed | open | closed to mid-cycle | open | settle |
| 4 to 9 | closed | closed | open | open | open | settle |
| 10 | open | open | open | open | open | hold, window opens |
| 11 to 12 | open | closed | closed | closed | closed | reset |
| 13 | open | closed | open | closed to mid-cycle | closed | auto-zero |
| 14 | open | open | open | open | closed | auto-zero |
| 15 to 16 | open | open | open | open | open | gap, `zero` in 16 |
| 17 to 59 | closed | closed | open | open | open | integrate |

The settle phase restarts Cp from the present current, because while integrating I the OTA also
drives 4I into C_L and `in` sits 5I/gm above virtual ground. Without it a sample after a falling
step reads high. Its reset closes S2 and S2d at the falling clock edge in cycle 1, half a cycle
after `valid` and while S1 is still open, so the OTA first dumps the charge on C_L without Cp and
has two cycles to bring `int` back from a clipped sample before S2 opens. This departs from the plan's phase
table, where S2 closed with S1 in cycle 2 and opened at cycle 3; the reason is in "Design
failures" (slow recovery after a clipping negative current).

S2d opens half a cycle before S2, here and wherever the two open. S2d leaves a charge step on
`dum` as it opens. While S2 is still closed, the fast reset loop carries that step onto Cp through
S1, so when S2 opens the integrating loop, which is slow with a large electrode, has to settle
only S2's own step. The settle lasts 6.5 us from S2's opening in mid-cycle 3 to the window in
cycle 10, about five time constants of the loop with a 50 pF electrode.

S1 and S1d switch on the same rising clock edges wherever both switch. The noise estimate relies
on that order, and an earlier controller in which S1d led S1 by half a cycle left the island's
kT/C on Cp out of its figures.

An `en` low clears the controller at once. Its release passes a two-flop synchroniser, then an
8-cycle wake reset leads into cycle 10. Every switch is closed for its first four cycles, then S2d
and S4 open, S2 half a cycle later, and S1 and S1d stay closed to the end of the wake reset, so
Cp settles on the running loop for 3.5 us. The first window opens about 10 us after `en` and
integration starts at about 17 us. In power-down the park switch holds `in` at `vpark`, so a
flowing electrode stays at its working potential and the wake reset finds it there.

If `ovr` is seen during integrate up to cycle 57, S2d and S2 close with S1 kept closed, S2d opens
at the edge into cycle 58 and S2 half a cycle later, and the sample is flagged with `ovf`. A later
trip only sets `ovf`. The controller sees `ovr` through two synchroniser flops, so a comparator
trip acts three cycles later, and one in the last two integrate cycles is caught by `ovf` taking
`ovr` itself as the window closes.

## Layout

The core is drawn by one short KLayout script, `layout/muna_core.py`, which places the OTA from
`layout/ota.py` and writes `build/gds/muna_core.gds` and the picture `doc/layout.png` (`make
layout`, whose title names `RUN` when it is given and otherwise the commit of the tree). Both use the kit's PCells with fixed placements and straight wires, so the floorplan
reads from the scripts. The core is 165.6 um by 270.1 um (0.045 mm2).

![MUNA core layout](doc/layout.png)

The MIM array takes the upper part: 36 units of 1 pF (25.77 um square) in six rows. Cf and Cf'
sit side by side in the middle of the bottom row with dummy units (both plates on `vss`) around
them. C_AZ and C_L fill the middle of rows 2 and 3, with C_L's top plate on `vss`, so the Cdum
units at the sides and in the top rows face `vss` rather than `int`, and a row of dummies keeps
C_AZ away from Cdum. Top plates carry `sum`, `dum`, `azo` and `dumin`, bottom plates `int` and
`vcm`: Cdum's bottom plates are on `vcm`, so the dummy island follows the node that the electrode
returns to. The OTA sits below the array on its centre line, with the input pair as a
common-centroid array of 16 fingers (ABBA and BAAB rows, a dummy finger at each end) in a well on
its common source, which the core brings out as the port `tail`. `sum` and `dum` rise to Cf and
Cf' as mirror images on Metal3, each between `vss` shields and under a `vss` Metal5 sheet, with
`int` on the centre line between them. S1 and S2 sit at the left, S1d and S2d as their mirror
image at the right, with S4 beside S2d and the dummy input's off stack under S1d. The reset's gate line under the OTA is split at the centre line, S2 taking `rst_h` from the left edge and S2d `rstd_h` from the right. `in` enters at
the left edge and crosses no clock line. S1A, and S1DA with the off stack's outer device, sit in
isolated p-wells (the kit's isolbox, 5.76 by 11.5 um each, mirrored) on the guard `grd`, which
the core brings out as a port and joins on Metal2 under the OTA, so `in` holds no junction to
`vss`. Inside the core `phi1_h` carries 14.41 fF and `phi1d_h` 14.59 fF, `in` 0.98 fF and `grd`
29.5 fF (extraction of the tree of 4a67199).

The core's own configuration, `signoff/muna_core.toml` (kind analog), checks DRC and LVS and
holds the core to our own row: the fall of `int` per charge into `in` against 1/Cf of one MIM
unit at the same corner, within 0.5 % (`benches/core.sp`), and its planted layout fault (a
Cdum unit typed as a dummy in the array) must fail LVS. Its results in the run named under
Results, where the fault was caught:

| check | result |
|---|---|
| DRC (kit deck) | no error |
| LVS | match, sizes within 1 % |
| charge gain against 1/Cf (our row) | -0.294 % (fast) to -0.249 % (slow), met |

Cf's top plate fringes onto its own `int` plate (about 2.1 fF), and that fringe counts as part of
Cf, which is why the charge gain sits about 0.27 % below 1/Cf of a lone unit. Cf' fringes onto
`vcm` instead. The gain at 10 and 40 pF of electrode capacitance, recorded once at tt on copies of
the core bench with the charge moved to 60 us where `int` has settled (tree of b994bca, extracted
core), was -0.19 % and +0.05 %.

The extracted capacitances of the inner nets, from Magic's extraction by `signoff extract` at tt
on the tree of b994bca (the same layout as the run under Results, without the `tail` label),
against the plan's budgets:

| net | to ground, wiring | with the gate terms | to `int` | to `azo` | budget |
|---|---|---|---|---|---|
| `sum` | 19.2 fF | 39.6 fF | 2.83 fF | 0 | under 30 fF of wiring to ground, 3 fF to `int` and `azo` |
| `dum` | 21.4 fF | 41.9 fF | 0.71 fF | 0.05 fF | as `sum`, matched within 5 fF to ground and 1 fF to `int` and `azo` |
| `azo` | 32.7 fF | | 13.4 fF | | see "Error budget" |
| `int` | 142 fF in all | | | 13.4 fF | none |

The plan budgets the wiring, which meets 30 fF on both inputs, and the two match within 2.3 fF either way.
The kit's Magic rules also count the gate area over the input pair's channels as capacitance to
the pair's common source (16.5 fF) and drains (3.9 fF), which the device model already holds.
"To ground" is everything but `int` and `azo`. The 13.4 fF from `azo` to `int` lies across C_AZ
and costs no gain. The document "Design failures" tells how the first extraction put `int` and
`azo` next to Cdum, and what moving Cdum to `vcm` took in the array.

## Benches

Each bench in `benches/` is a plain ngspice deck around `muna_channel`, driven from the electrode
model in `benches/fixture.sp`: 1 GOhm and a capacitance `cp` (10 pF unless a row sets another) to the solution, a mid-rail source of each
bench's own that feeds `vcm` through 1 kOhm and `vpark` through 10 kOhm, a kit PMOS 1 uA reference left on
in power-down, 5 ns edges (through kit buffers for `en` and `rst_n`, while the clock goes straight
to the controller's input bridge, which is all that it drives) and a 2 pF cap_cmim on `out`. Every channel bench
simulates the extracted core and the pin block. The transient decks
start from rest (`tran ... uic`): every node at 0 V and `vdd` ramping up over the first 1 us, as
at power-up, because an operating point of the powered-down channel only converged through
ngspice's transient fallback and left a state that moved the figures (see "Design failures").
The ADC's two samples are read as `out` against `vcm` at the rising edges of `zero` and `valid`.

| bench | stimulus | figures |
|---|---|---|
| supply | one conversion of 1 nA, then power-down with the reference left on and 10 nA flowing | `active_ua`, `powerdown_na`, `hold_mv` (the largest distance of `in` from `vpark` in power-down) |
| supply_dead_logic | the same with `vdd_logic` at 0 | `powerdown_na` |
| wake | 1 nA flowing through a power-down, then `en` in mid-cycle; after three samples `en` falls and rises again 10 ns after a rising clock edge; a third wake-up on a clock 5 % slow (0.95 MHz) from 290 us | `start_us`, `done_us` (the worse of the first two wake-ups), `first_error_pct`, `start_slow_us` |
| zero | no electrode current, two conversions after a wake-up | `input_pa`, the second sample |
| reference | no electrode current; the solution, and with it `vcm` and `vpark`, steps by 1 mV in the middle of the third integrate phase, and the same deck runs again without the step | `error_pa`, the third sample with the step less the third without it; `quiet_pa`, the third sample without it |
| inl | 0.1, 0.5, 1, 2, 5, 8 and 10 nA, one conversion each, stepped in cycle 1 | `inl_pct`, endpoint line through the two end samples |
| full_scale | 10 nA for two conversions after a wake-up | `flagged`, `margin_mv` (the least distance of `out` above `vthr` in the second window) |
| pattern | 10 pA to 30 nA, with 10 to 1, 30 to 1 and 20 to 5 nA steps and a power-down inside | `gain_error_pct`, `low_error_pa` |
| loop | integrator loop broken at the OTA's output inside the core, in seven switch configurations (AC) | `phase_margin_deg`, `ota_gain_db` |
| buffer | buffer loop broken at `fb`, 2 pF load (AC) | `phase_margin_deg` |
| noise | the integrator in five switch configurations (`.noise`), an rppd and two closed switches | `own_pa`, `vcm_pa`, `white_pa` and the terms, `vcm_pa_per_nv`, `en_1hz_uv`, `flicker_k`, `flicker_floor_fa` |
| core | the core alone with its bias, drivers and buffer, 200 fC into `in` (core configuration) | `gain_error_pct` |
| model | block runs for the model's parameters, then the model and the channel each deliver the first sample after `en` at 1 nA and with no current | `error_pct`, `zero_error_pa` |
| allan | the model's 18 million conversions at tt with its noise from `.noise`, then `tools/allan.py` | `min_fa` with its 95 % bounds `min_low_fa` and `min_high_fa`, `min_tau_s`, `min_at_edge`, `floor_tau_s`, `turned_up` |
| controller | Icarus bench of `rtl/muna_ctrl.sv` around the model, no corner | `failures`, `unknown_outputs` |
| flow | the kit's stock OpenROAD flow on the controller, timed at the slow and fast corners | `setup_slack_ns` (clocked paths), `async_slack_ns`, `hold_slack_ns`, `route_violations` |
| pin | `muna_pin` by operating points, with `in` 10 mV above and below the guard, once with the merged primary protection and once with the kit's full `sg13g2_IOPadAnalog` on the guard, and in power-down with 10 nA into `in`; then with the core, a -1.33 A pulse of 10 ns into the pad through 1.5 kOhm | `leak_pa`, `primary_na`, `primary_full_na`, `agreement_pct`, `hold_mv`, and the pulse's split `zap_*_pct` with `zap_in_v` and `zap_grd_v` |
| ripple | 20 mV peak on `vdd` at 7.3 kHz with 1 nA flowing for five conversions after a wake-up, and the same deck again without ripple | `worst_pa`, the largest change of a sample; `per_mv_pa`; `quiet_pa`, the first sample without ripple |

In `pattern`, `gain_error_pct` is the worst error of the samples of 1 nA and above against
I x 50 us / 1 pF, where a flagged in-range sample counts as 100 % and an unflagged overrange
sample by its error. `low_error_pa` is the worst absolute error of the 10 pA and 100 pA samples,
referred to the input through the nominal 1 pF and 50 us, held within 10 pA at tt by our row
`low_current_error`. At the slow and fast corners the MIM's 10 % alone moves a 100 pA sample by
10 pA, which `function_corners` covers.

The drawn core holds the OTA and the switch network on one net `int`, so `loop` is a command
bench: `benches/loop.py` copies `muna_core` from the netlist that signoff hands it, moves the
OTA's two output devices from `int` to a new port, and runs `benches/loop.sp` with Middlebrook's
injection there. The parasitics of `int` stay on the switch side.

`noise` is a command bench too. `model/noise.py` takes every level that a switch freezes from a
`.noise` run of the configuration before it opens and combines them as the two samples do, so its
figures are an estimate from `.noise`, because ngspice has no periodic noise analysis. The order
of the switch edges that it relies on comes from a table of the controller's switch states by
half cycle, which a test (`tests/tools/test_ctrl_phases.py`) holds to `rtl/muna_ctrl.sv` in
Icarus. The estimate stops on an order that it does not model, such as S1d opening ahead of S1
or S2 opening with S2d.
The allan bench calls its `estimate()` again at its own corner to size the model's noise.

The bench keeps MUNA's own noise (`own_pa`, every term but the `vcm` line) apart from the
reference's, because a change of `vcm` against the solution moves the electrode's potential and
reaches the sample through Cp and through the dummy island. `vcm_pa` is the fixture's 1 kOhm line
at its own 4.07 nV/sqrt(Hz) (checked against 4kTR within 3 %), and `white_pa` is the total.
`vcm_pa_per_nv` scales the line's term to 1 nV/sqrt(Hz) of reference noise against the solution,
white up to 1 GHz, and `vcm_band_pa_per_nv` counts only the part from 10 kHz to 1 MHz. At tt,
in `signoff sim signoff/muna.toml noise --corner tt` on commit b5d492d, they read:

| figure | tt |
|---|---|
| `own_pa`, MUNA's own terms | 8.58 pA |
| `vcm_pa`, the 1 kOhm line | 1.35 pA |
| `white_pa`, the total | 8.69 pA |
| `vcm_pa_per_nv`, reference white to 1 GHz | 0.332 pA per nV/sqrt(Hz) |
| `vcm_band_pa_per_nv`, reference from 10 kHz to 1 MHz | 0.195 pA per nV/sqrt(Hz) |

The terms and the method are in the document "Error budget", section Noise per sample.

`pin` is a command bench as well, because a plain deck with the kit's I/O cell is refused by
signoff (it takes the cell for a project cell). `benches/pin.py` writes its decks around the
header and netlist that signoff hands it, with the kit's I/O netlist and its substrate node tied
for the full form.

`reference` and `ripple` are command benches for one more reason. Each compares a run with its
stimulus against the same deck without it, and the controller under d_cosim cannot run a second
transient in one ngspice session (Icarus refuses a simulation that has already run), so
`benches/reference.py` and `benches/ripple.py` run the two decks side by side, one thread each.
At 7.3 kHz, against the conversion rate of 16.67 kHz, the five samples meet the ripple at phases
0.44 of a period apart, over two periods. Our row `supply_rejection` holds the worst change within
10 pA (0.5 pA per mV) at tt. `make ripple` runs the same bench at 1, 10 and 100 kHz for the
datasheet, with the frequency in `MUNA_RIPPLE_HZ`.

## Model, noise and Allan deviation

`model/muna_model.sv` is a real-number model of the channel without its controller, with the
controller's pins (`run`, `phi1`, `phi1d`, `rst`, `phi2` in, `ovr` out) and the electrode current
as a `real`. It does not take `rstd`, because the dummy's reset moves no charge that the model
keeps. The current charges Cp while S1 is open and moves onto Cf while it is closed, so a
sample is (I + I_leak + I_off) x 50 us / Cf x (1 - g), plus one noise draw a conversion. Its
parameters arrive as plusargs. The `model` bench (`benches/model.py`) takes them at each corner
from one block run, `benches/model_blocks.sp`: the core, bias, drivers, buffer and pin with the
switches stepped by sources. It gives Cf from one MIM unit, the gain loss g from a 50 fC
integration, the offset across the electrode's 1 GOhm, the zero level and the trip level `vthr`.
I_leak is the sample of one conversion's cycles 10 to 1 with no current, less the offset, because
the conversion's own switch edges (the dummy island's reset, S2, S4 and the two windows of S1 and
S1d) leave a charge that a static integration does not see. The model then runs under the
controller's RTL in Icarus with its noise off, the channel runs with the controller under
d_cosim, and each delivers the first sample after `en`, once at 1 nA and once with no current.
The channel run is never read for a parameter. The model's first sample with no current is the
block run's conversion over again (that is where I_leak came from), so our row
`model_agreement_zero` checks that the block run, with the switches stepped by sources, stands
for the channel's first conversion driven by the controller, and not the model's own arithmetic.
Compared on the second conversion after `en` instead, which no parameter came from, it read
-0.19 pA at tt (tree of 1799eb9) but -1.14 pA at slow in the CI run of 6038f81, against its
1 pA, because the model holds one leakage for every conversion while the channel's second
conversion differs from its first at slow. That comparison is therefore not the row, and the
model's conversion-to-conversion behaviour is not checked (see "Design failures").

The model's white noise and its 1/f current come from the `noise` figures at the same corner.
The 1/f current is a sum of fifteen relaxation processes, two a decade from 1 uHz to 10 Hz, and
every draw is seeded. The `allan` bench runs `model/noise.py` at tt, steps the model once a
conversion through `model/tb_allan.sv` for 18 million conversions (1080 s of input, about 130 s of
CPU), checks that the record's white rms is the `.noise` figure within 2 %, and passes the record
to `tools/allan.py`. A record ends with a line that counts its samples, and a record cut inside
its last line, without its end line, with a value beyond 1 uA or constant fails with a clear
message. The tool computes the overlapping Allan deviation with allantools at averaging times in
octaves from one conversion to a quarter of the record, with 95 % bounds from the degrees of
freedom of Greenhall's algorithm (the table of NIST SP 1065 where the algorithm has no case). The
noise type behind the bounds is identified only from at least 1000 averages. A point is admitted
to the minimum search when its estimate has at least 10 degrees of freedom or when 8 m is at
most N, for an average of m samples in a record of N. In the bench's record of 18 million
samples that admits every point up to 2^21 conversions (126 s, about 11 degrees of freedom) and
leaves out the last one, 2^22 conversions (252 s, about 4). The least admitted value is reported
as `min_fa`. On a record of white noise it lies at the last admitted point, and so it does on the
bench's record, whose curve is still falling into its floor there. The tool then prints
`min_at_edge = 1` and a line saying that the value is an upper bound on the floor and not a point
where the curve turns up. The curve counts as turned up only where a later point's bounds lie
wholly above those of the least value, and the tool fits where the curve flattens into its floor.
Its tests (with a seeded check of the bounds' coverage), and those of the model's noise
path, run in `make test`.

## Controller bench and flow

The `controller` bench (`benches/controller.py`) compiles `rtl/muna_ctrl.sv`, the model and
`tests/ctrl/tb_controller.sv` in its run folder and runs them in Icarus. The testbench checks
every output in both halves of every wake and conversion cycle against the phase table, that
each edge falls on its clock edge, both strobes and the sample that the model delivers between
them (within 0.1 %), an overrange trip in every integrate cycle from 17 to 59 each followed by a
clean conversion, wake-ups from integrate, the reset phase, an overrange reset and the wake
reset, and then `en` and `rst_n` in turn falling in both halves of every cycle of a conversion
that trips, with the clock stopped high and low. After each of those 240 drops every output must
be low at once, and the wake that follows must run the phase table from its first cycle. It
counts every output that is X or Z at any check from reset on. A copy of the RTL whose flops are
cleared by `en` alone (`clear_n = en`) gave 16,286 failures, and one whose half-cycle reset flop
alone ignored `rst_n` gave 14, where the bench with a single `rst_n` drop in cycle 20 gave 134 and
0 (mutants of the RTL of 1799eb9). A copy of the RTL of a6a7f2c in which S2 opens together with S2d
(`rst = rstd`) gave 1,865 failures. `make synth-ctrl` synthesises the RTL through `read_slang` and stops on an
inferred latch or on any problem that `check -assert` finds, such as the combinational loop that
an incomplete decode becomes.

`flow/run.sh` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on the
controller with `flow/config.mk`: synthesis through `read_slang`, the slow and fast corners with a
hold margin of 0.1 ns, the clock tree with clusters of 8 and timing repaired after it, a 160 um
die with a 120 um core, the cells' own track pitches and fill without decaps. The constraints
(`flow/muna_ctrl.sdc`) hold a 1 MHz clock with a 5 % derate, every output within 20 ns of the
clock edge that launches it, and `en`, `rst_n` and `ovr` as asynchronous inputs within 10 ns,
with `ovr`'s first flop timed. The routed design is then timed at each corner with one corner
loaded (`flow/timing.tcl`), which writes the register-to-register, output, asynchronous and hold
slacks and the count of unconstrained endpoints, and the `flow` bench reads both corners and the
detailed router's report and stops on any unconstrained endpoint. `make flow` runs the same
script into `build/flow`.

The blocks' own benches, each loaded by its next stage, are in `benches/blocks/`. They run under
`signoff sim sweeps/crossings.toml BENCH --corner tt` (or any corner there) and are not part of
CI.

## Crossings

`make crossings` runs each block's bench, the core's bench and three short channel decks once
through `signoff sim` on `sweeps/crossings.toml`, outside CI, at the crossings of the specified
ranges that the sign-off corners do not reach: slow and cold at 3.6 V, fast and hot at 3.0 V,
slow and hot, fast and cold, the resistor and MIM corners against the opposite transistor corner,
10 nA at 3.0 V with the low MIM corner (five mismatch samples), and 3.6 V at 70 C with
`vdd_logic` at 0. The generated document "Crossing runs", last made on the tree of commit
121ec60, holds every result and names the netlist of each run: the extracted core with the pin
and the other blocks as schematics for the channel decks and the core bench, and schematics alone
for the block benches. Every one of its 52 rows was met. A 10 nA sample at 3.0 V and the low MIM corner was never flagged and stayed 110 mV above
the threshold, and the power-down current with `vdd_logic` at 0 was 0.39 nA at most.

The same document holds the negative-current run (`benches/negative.sp`, tt and slow). A negative
current moves `out` up from the zero level. Down to -20 nA every sample lay within 0.2 % of the
1 nA sample scaled to its current. At -30 nA the sample clipped and no flag is raised. The first
1 nA sample after that clipping sample recovered within 0.1 % of the next (figures in "Crossing
runs").

## Run times

In the run named under Results (commit b54e3a9, a clean clone with an empty HOME and `CI=true`),
`.ci/run` ended with `SIGNOFF PASS` for `signoff/muna_core.toml` and for `signoff/muna.toml`
(33 of 33 rows, 6 of 6 faults caught: `buffer_stability` 4.50 deg, `pin_leakage` 801 pA,
`controller_bench` 858 failures, `full_scale_headroom` -27.0 mV, `wake_first_sample_50pf`
1.29 % and `supply_rejection` 43.3 pA), with 188 tests of the project's scripts passed. It took
686 s of wall time on the eight cores of this machine and 4,315 s of user CPU time (63 s of
system time), within the budget of 8,000 s. The run of ce97c6c had taken 9,870 s. Most of the
difference is the fixture's clock, which no longer passes through a kit buffer (see "Design
failures", "CI ran over its CPU budget"). The 70 runs of `zero` are still the largest share. In
`signoff sim` at tt on the same tree, three `zero` runs took 84 s of CPU, and `pattern` (992 us of
transient, the longest deck) took 159 s.

A run of commit 5c034e9, whose change from b54e3a9 is documents alone, on a clean clone with an
empty HOME and `CI=true` on another machine of eight cores, read every figure and fault above
unchanged and took 1,357 s of wall time and 8,708 s of user CPU time (112 s of system time), over
the budget of 8,000 s. It stands in `signoff/pending` as `ci_cpu_budget`. On that machine one
`zero` run at tt took 60 s of user CPU time, against 29 s before, and read the same 0.89036 pA.

Earlier clones sat under lowercase paths. ngspice lowercases the image path of a `d_cosim` model, so
from a clone whose path held a capital letter the demo ran without its controller, drew a flat
`out` with no samples and still exited 0. The demo now names the image through a link
`muna_ctrl` in its run folder, as signoff does for the benches, and stops with a message when it
reads no sample. From a clone of b52e341 at `/tmp/CapsCheck/MUNA` with an empty HOME,
`make demo` read all five samples (1.989, 1.989, 7.957, 0.496 and 4.973 nA for 2, 2, 8, 0.5
and 5 nA) in 103 s of wall time. With the link's name in capitals in a copy of the script, the
same clone stopped with "no sample was read" and exit status 2 from make. A clone of 4a8dea0 at
`/tmp/CapsFinal/MUNA` with an empty HOME ran `make demo` in 119 s of wall time beside the CI run
and read all five samples (2.00, 2.00, 7.97, 0.51 and 4.98 nA). A clone of b54e3a9 at
`/tmp/CapsCheck/MUNA` with an empty HOME ran it in 89 s beside the CI run and read 2.00, 2.00,
7.97, 0.51 and 4.99 nA.

## Use

Before its two `signoff run`s (on `signoff/muna_core.toml` and `signoff/muna.toml`), `make test`
builds the controller and checks its synthesis, draws the core and runs the short tests of the
project's scripts: the Allan tool, the model's noise path, the noise script, the benches'
measurement code, the loop cut, the pin bench's figures, the ripple tool and the tolerance and
crossing generators and the plots. `make layout` draws the core and its picture (`make layout RUN='the run'` names a run in its title), and `make crossings` writes
the document "Crossing runs" (about 10 minutes on three threads). `make flow` runs the
controller's OpenROAD flow into `build/flow`, `make ripple` prints the supply rejection at
typical (about 6 minutes on one thread), and `make plots RUN='the run'` draws the datasheet's
plots (`doc/transfer.png`, `doc/pattern.png`, `doc/allan.png`, `doc/noise.png`) from the last
sign-off run's folders, naming that run in their titles. `make electrode RUN='the run'` sweeps the
electrode from 5 to 100 pF at tt and writes the document "Channel against the electrode
capacitance" and its plot (`doc/electrode.md`, `doc/electrode.png`, about 15 minutes on two
threads). The datasheet is `doc/datasheet.md`.

The project needs `signoff`, the sign-off command of this machine's image, together with
ngspice 45 with XSPICE and Icarus (`ivlng`), Icarus Verilog, Yosys, KLayout, Magic, Netgen,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending` with its reason.
