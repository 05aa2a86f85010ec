# MUNA picoampere current front end

MUNA converts an electrode current of 10 pA to 10 nA into a voltage sample for an ADC every
60 us, each sample collecting the current over 50 us. It is a pseudo-differential auto-zeroed
capacitive transimpedance amplifier on IHP SG13G2: sg13_hv devices on a 3.0 to 3.6 V analog
supply, a small sg13g2_stdcell controller on 1.2 V, and 0 to 70 C. The electrode charges its own
capacitance while the input switch is open and the charge moves onto a 1 pF feedback capacitor
while it is closed, so no current is lost between samples. A dummy input that repeats the signal
side cancels the switches' injection and leakage in the amplifier's difference, and the ADC takes
two samples per conversion, a zero level after the auto-zero and a signal level after
integration, whose difference is I x 50 us / 1 pF (0.5 V at 10 nA).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vdd_logic | supply | 1.08 to 1.32 V | controller supply |
| vss | supply | 0 V | ground |
| in | analog in | near `vcm` | electrode (working electrode current in), with its own protection |
| vcm | analog in | `vdd`/2 | working-electrode potential from the chip's reference; the dummy input and `out` follow it, and it carries no signal current |
| vpark | analog in | `vdd`/2 | the same potential on a line of its own; takes the parked electrode's current and the guard's leakage |
| ibias | analog in | 1 uA | reference current into the channel |
| out | analog out | about 0.8 V below to 1.3 V above its zero level | sample to the ADC, drives a 2 pF sampling capacitor (section ADC interface) |
| clk | logic in | 1 MHz | conversion clock |
| rst_n | logic in | low active | asynchronous reset |
| en | logic in | high active | enable; low is power-down |
| zero | logic out | | strobe: the ADC samples the zero level on its rising edge |
| valid | logic out | | strobe: the ADC samples the signal level on its rising edge |
| ovf | logic out | | the sample read at this `valid` is overrange |

## Operation

A conversion takes 60 cycles of the 1 MHz clock. S1 joins `in` to the amplifier's summing node,
S2 resets the 1 pF feedback capacitor Cf, and S4 ties the auto-zero capacitor's output side to
`vcm` while the zero level is set. S1d and S2d do the same on the dummy side.

| cycles | S1 | S1d | S2d | S2 | S4 | phase |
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

The window runs from S1's opening in cycle 10 to its opening in cycle 0, exactly 50 us. While S1
is open the electrode current charges the electrode's own capacitance, and that charge moves onto
Cf when S1 closes in cycle 17, so the sample holds all of it. The ADC samples `out` on the rising
edge of `zero` (the zero level) and on the rising edge of `valid` (the signal level), and the
sample is their difference:

    V(zero) - V(valid) = I x 50 us / Cf

For example, 2 nA gives 0.1 V with the nominal 1 pF. A positive current (into `in`) moves `out`
down from the zero level. The settle phase restarts the electrode capacitance from the present
current, so a step in the current shows in the next sample and no later one.

| timing | value |
|---|---|
| clock | 1 MHz, 5 ns edges at the pins |
| conversion | 60 cycles, 60 us |
| window | 50 us, from the falling edge of S1 in cycle 10 to the next in cycle 0 |
| `zero` | high for cycle 16 |
| `valid` | high for cycle 1 |
| `ovf` | set with the edge into cycle 0, valid at the rising edge of `valid`, held for one conversion |
| `en` to start of integration | 8-cycle wake reset, then cycles 10 to 16 |
| `en` to first `valid` | about 61 us |
| S1d against S1 | on the same edges wherever both switch; S1d closes alone for the dummy node's reset in cycles 11 to 13 |
| S2d against S2 | S2d opens half a cycle ahead of S2 at every release |

`en` low clears the controller at once, whether the clock runs or not. Its release passes two
flops, and an 8-cycle wake reset (four cycles with every switch closed, four with S1 and S1d alone)
leads into cycle 10, so the first window opens 10 us after `en`. `rst_n` does the same as `en`
low. In power-down a park switch holds `in` at `vpark`, so the electrode stays at its working
potential however much current flows, and the wake reset finds it there. S1 and S1d switch on
the same edges, so the dummy node never holds Cf' alone while S1 is closed, where supply ripple
and its kT/C would reach the electrode's capacitance.

## Electrical characteristics

Every figure below comes from one run, `.ci/run` on a clean clone of commit b54e3a9 with an empty
HOME (the "CI run" in the source column), unless the source names another run. "Extracted" means
that the drawn core (OTA and switch network) is its extracted layout, with the bias, drivers,
buffer, comparator and pin as schematics and wire loads estimated from the floorplan. "Model"
means `model/muna_model.sv`. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, high R and
C) and fast (ff, 3.6 V, 70 C, low R and C). A dash marks a corner where the row is not run. The
figures assume 1 kOhm from the solution to `vcm` and 10 kOhm to `vpark` (section References).

| parameter | condition | tt | slow | fast | limit | source |
|---|---|---|---|---|---|---|
| supply current, active | 1 nA, one conversion, 1 uA reference included | 62.6 uA | - | - | at most 100 uA | CI run, `supply`, extracted |
| supply current, power-down | `en` low after conversions, reference left on | - | - | 1.16 nA | at most 100 nA | CI run, `supply`, extracted |
| supply current, power-down, `vdd_logic` at 0 | our row | - | - | 1.56 nA | at most 100 nA | CI run, `supply_dead_logic`, extracted |
| `in` against `vpark` in power-down | 10 nA flowing, our row | 0.064 mV | 0.076 mV | 0.061 mV | at most 20 mV | CI run, `supply`, extracted |
| integration start after `en` | worse of two `en` phases | 16.99 us | 16.99 us | 16.99 us | at most 20 us | CI run, `wake`, extracted |
| integration start after `en`, clock 0.95 MHz | `en` 10 ns after a rising edge, our row | 17.89 us | 17.89 us | 17.89 us | at most 20 us | CI run, `wake`, extracted |
| first sample valid after `en` | 1 nA | 60.99 us | 60.99 us | 60.99 us | at most 80 us | CI run, `wake`, extracted |
| first sample error | 1 nA, against the third sample | 0.053 % | 0.041 % | 0.069 % | at most 1 % | CI run, `wake`, extracted |
| input error, 70 C | no current, input at mid-rail | 1.27 pA | 1.10 pA | 2.37 pA | within 10 pA | CI run, `zero` (`reltol = 3e-4`), extracted |
| input error, 27 C | no current, stretch row | 0.89 pA | - | - | within 1 pA | CI run, `zero` (`reltol = 3e-4`), extracted |
| residual offset, 3 sigma of 20 mismatch samples | mean less and plus 3 sigma | -2.43 to 3.96 pA | - | -1.78 to 5.87 pA | within 10 pA | CI run, `zero`, extracted |
| input error, 70 C, 5 pF electrode | no current, our row | 1.16 pA | 1.01 pA | 2.66 pA | within 10 pA | CI run, `zero`, extracted |
| input error, 70 C, 50 pF electrode | no current, our row | 2.48 pA | 2.38 pA | 1.49 pA | within 10 pA | CI run, `zero`, extracted |
| residual offset, 50 pF electrode | mean less and plus 3 sigma of 20 mismatch samples, our row | -0.60 to 5.88 pA | - | - | within 10 pA | CI run, `zero`, extracted |
| first sample error, 50 pF electrode | 1 nA, against the third sample, our row | - | 0.52 % | - | at most 1 % | CI run, `wake`, extracted |
| reference step | 1 mV of the solution, `vcm` and `vpark` inside a window, against the same deck without it, our row | 0.052 pA | -0.10 pA | 0.29 pA | within 1 pA | CI run, `reference`, extracted |
| pin leakage | `in` 10 mV from the guard, our row | - | - | -0.077 pA | within 1 pA | CI run, `pin`, schematic pin |
| supply rejection | 20 mV at 7.3 kHz on `vdd`, 1 nA, largest change of five samples, our row | 1.90 pA | - | - | at most 10 pA | CI run, `ripple`, extracted |
| endpoint nonlinearity | 100 pA to 10 nA, one conversion a level | 0.0108 % | 0.0104 % | 0.0139 % | at most 0.5 % of 0.5 V | CI run, `inl`, extracted |
| worst sample error over the pattern | 1 nA and above, against I x 50 us / 1 pF | 1.45 % | 10.25 % | 9.59 % | 2 % at tt, 15 % | CI run, `pattern`, extracted |
| low-current error | 10 pA and 100 pA samples, our row | 1.29 pA | - | - | within 10 pA | CI run, `pattern`, extracted |
| full scale above the trip level | 10 nA, least distance of `out` above `vthr`, our row | 232 mV | - | - | at least 0 | CI run, `full_scale`, extracted |
| integrator loop phase margin | worst of seven switch configurations | 74.3 deg | 75.2 deg | 73.4 deg | at least 60 deg | CI run, `loop`, extracted |
| OTA gain at 1 Hz | our row | 95.5 dB | 94.8 dB | 96.1 dB | at least 70 dB | CI run, `loop`, extracted |
| buffer phase margin | 2 pF load | 86.6 deg | 97.7 deg | 74.4 deg | at least 60 deg | CI run, `buffer`, schematic buffer |
| core charge gain against 1/Cf | our row, core alone | -0.203 % | -0.196 % | -0.208 % | within 0.5 % | CI run, `core` in the core's configuration, extracted |
| Cf, one MIM unit | | 1000 fF | 1100 fF | 901 fF | none | CI run, `model` block run |
| model against transistors | first 1 nA sample after `en` | 0.022 % | 0.044 % | 0.0067 % | at most 2 % | CI run, `model`: model (noise off) and extracted channel |
| block run against the channel | first sample after `en`, no current, our row | 0.56 pA | -0.19 pA | 0.63 pA | within 1 pA | CI run, `model`: the block run's conversion, which the model repeats, and the extracted channel |
| white noise per sample | referred to the input through 1 pF and 50 us, MUNA's own terms and the 1 kOhm `vcm` line | 8.72 pA rms | - | - | none (9 pA budget at tt) | estimate from `.noise`: CI run, `allan`; `signoff sim signoff/muna.toml noise --corner tt` on b5d492d gives 8.58 pA of MUNA's own |
| flicker floor of the Allan deviation | sqrt(2 ln 2 K) | 4.80 fA | 4.59 fA | 4.94 fA | none | estimate from `.noise`: tt in the CI run, `allan`; slow and fast from `signoff sim signoff/muna.toml noise` on the tree of 17e8bbd |
| minimum Allan deviation | 18 million conversions, least value over the admitted points (below) | 6.95 fA at 126 s, the last admitted point | - | - | at most 100 fA, stretch | CI run, `allan`, model |
| overrange trip below the zero level | `vthr` against the zero level | 0.725 V | 0.659 V | 0.791 V | none | CI run, `model` block run |
| controller bench | failed checks, unknown outputs | 0, 0 | - | - | 0 | CI run, `controller`, RTL and model in Icarus |
| controller flow | clocked setup, asynchronous bound and hold slack, 5 % derate; route violations | 18.8 ns, 8.86 ns, 0.102 ns; 0 | - | - | at least 0; 0 | CI run, `flow`, routed netlist timed at the kit's slow and fast corners |

The pattern's error at the slow and fast corners is mostly the MIM corner, which moves Cf by 10 %
(1100 fF and 901 fF above). With a 10 pF electrode, a system that calibrates the gain once, with a
known current, removes it; with other electrodes the gain also moves with temperature (section
Electrode range). The worst figure of the controller flow's two kit corners is listed: clocked setup 18.8 ns
(slow) and 19.4 ns (fast), the asynchronous bound 8.66 ns (slow) and 9.44 ns (fast), hold
0.397 ns (slow) and 0.105 ns (fast).

## Noise and Allan deviation

The noise per sample is an estimate from `.noise`, because ngspice has no periodic noise
analysis. Each level that a switch freezes is taken from a `.noise` run of the switch
configuration that holds just before that switch opens, and the levels are combined as the
zero-minus-signal difference combines them. The terms at tt with a 10 pF electrode are the dummy
node's two resets moved by the electrode capacitance (5.82 pA), the OTA and bias (4.82 pA, mostly
frozen on the electrode capacitance as S1 opens), the buffer at both samples (3.46 pA), kT/C on
the electrode capacitance as S1 opens (2.02 pA) and the other switches, the pin, the drivers and
the MIM plates (0.73 pA), 8.58 pA rms of MUNA's own. The fixture's 1 kOhm `vcm` line adds
1.52 pA (0.374 pA per nV/sqrt(Hz), section Connecting MUNA), 8.72 pA rms in all (`make electrode`
on the tree of 1689330; the CI run's `allan` bench, which repeats the estimate at tt, read
8.718 pA). At 50 pF the total is 30.8 pA (section Electrode range). The document "Error budget"
holds the method, the band and every term at each corner.

The plot below gives the current noise density referred to `in` in the integrate configuration,
the density at `int` over the gain from the electrode current, with the electrode's own 1 GOhm left
out. The dotted line is sqrt(K / f), the current that the OTA's flicker drives through the
electrode. Below 1.6 kHz (shaded) the noise deck's 100 MOhm across Cf, which is there only for its
operating point, sets the gain from the electrode current, so that part of the curve belongs to
the deck and not to the channel.

![Current noise density at in, integrate configuration](noise.png)

The amplifier's flicker noise does not cancel entirely. `in` follows the virtual ground, so the
OTA's input-referred density, 4.08 uV/sqrt(Hz) at 1 Hz at tt, drives a real current through the
electrode's 1 GOhm, with a spectrum of K / f (K = 1.67e-29 A^2). Its Allan deviation is flat at
4.80 fA. The white noise alone averages as 8.72 pA x sqrt(60 us / tau), 68 fA at 1 s, and meets
the flicker floor near 198 s (the CI run's `allan` bench).

The Allan curve below is the model's: 18 million conversions (1080 s of input) with the white
noise and the 1/f current of the tt estimate, stepped once a conversion and measured by
`tools/allan.py` (overlapping Allan deviation, 95 % bounds). A point is admitted to the search for
the least value when its estimate has at least 10 degrees of freedom or when its average of m
samples satisfies 8 m <= N in the record of N samples. That admits every point up to 126 s
(2^21 conversions) and leaves out the last one plotted, at 252 s, which has about 4 degrees of
freedom. The least admitted value is 6.95 fA at 126 s (bounds 4.90 to 11.91 fA, the CI run). It is the last
admitted point, which the tool reports as `min_at_edge = 1`, so it is an upper bound on the floor
and not a minimum where the curve turns up. The curve flattens into the flicker floor of 4.80 fA
near 103 s, and it does not turn up within the record, because the model holds no drift term. Drift of the
electrode, the reference or the temperature will set where a real system's curve turns up.

![Allan deviation of the model's record](allan.png)

## Transfer and pattern

The transfer is linear within 0.008 % of 0.5 V from 100 pA to 10 nA at every corner, each level
read from the first sample after its step. With a 10 pF electrode the gain follows Cf, whose MIM
corner moves it by 10 %.

![Transfer and nonlinearity](transfer.png)

The pattern steps the current across the range and beyond it, with a power-down and wake-up
inside. Every in-range sample of 1 nA and above is within 1.47 % of I x 50 us / 1 pF at tt, and
the 10 pA and 100 pA samples within 0.84 pA. The 30 nA and 20 nA samples are flagged by `ovf`.
They are marked x on their own and the curve of the other samples is broken there, because a
flagged sample is no reading of the current.

![Pattern samples](pattern.png)

## Wake-up

In power-down the park switch holds `in` at `vpark`, so the electrode current flows into `vpark`
and the electrode stays at its working potential: with 10 nA, `in` stays within 0.08 mV of
`vpark` at every corner. The wake reset then starts from a held electrode, and the first 1 nA
sample after `en` reads within 0.07 % of the settled sample at every corner (the CI run,
`wake`, extracted core). The first sample is valid 61 us after `en`, and integration starts
17.0 us after `en`, or 17.9 us with the clock 5 % slow.

## Electrode range

The dummy input's Cdum is 10 pF, and the electrode's own capacitance Cp may lie anywhere from 5 to
50 pF. Our rows hold the specification's input error at 70 C with 5 and 50 pF electrodes at every
corner, the residual offset over mismatch with a 50 pF electrode at tt, and the first sample with
a 50 pF electrode at slow (section Electrical characteristics). Below 5 pF and above 50 pF no row
is held.

A large Cp slows the integrating loop, whose feedback factor falls from about 1/11 at 10 pF to
1/51 at 50 pF. Each settle phase therefore lasts 6.5 us after S2 opens, and S2d opens half a cycle
ahead of S2, so the step that S2d's release leaves on `dum` reaches Cp through the closed reset
loop and the integrating loop settles only S2's own step. The OTA runs at 28 uA for the same
reason. The wake's tail is 3.5 us, so the first sample settles less than later ones as Cp grows.

With an electrode other than 10 pF the gain moves with temperature at the slow corner. There the
input common mode (`sum`, `dum` and `in`) droops during integration while current flows, and a Cp
that Cdum does not match turns that droop into charge. A one-time calibration of the gain therefore
holds only with a 10 pF electrode. The gain column of the table below was run at tt only.

The curve below comes from `make electrode` (outside CI) on the tree of commit 1689330 at tt with
the extracted core and no mismatch. The gain error is the settled 1 nA sample against
I x 50 us / Cf with the zero-current error taken out, and it includes the loss to C_AZ's
parasitic (section Transfer and pattern).

| Cp | gain error, tt only | zero-current error, 27 C | zero-current error, 70 C | white noise per sample | first sample error |
|---|---|---|---|---|---|
| 5 pF | -1.39 % | 0.82 pA | 1.20 pA | 6.2 pA | 0.03 % |
| 10 pF | -1.33 % | 0.89 pA | 1.27 pA | 8.7 pA | 0.05 % |
| 20 pF | -1.27 % | 1.47 pA | 1.58 pA | 14.1 pA | 0.12 % |
| 50 pF | -1.05 % | 2.67 pA | 2.47 pA | 30.8 pA | 0.64 % |
| 100 pF | -0.96 % | 23.2 pA | 29.4 pA | 58.9 pA | 4.49 % |

The white noise per sample grows with Cp, mostly from the dummy island's kT/C, which reaches the
sample in proportion to Cp/Cf, and from the OTA's noise frozen on Cp. It is 30.8 pA at 50 pF,
about 0.24 pA at 1 s for white averaging, and it is stated here, not held by a row. At 100 pF the
settle no longer reaches its floor, and the zero-current error is 23 pA.

![Channel against the electrode capacitance](electrode.png)

## Negative currents

A current out of `in` moves `out` up from the zero level. The sample stays linear down to
-20 nA (within 0.2 % of the 1 nA sample scaled to its current, tt and slow). Near -25 nA `int`
reaches the top of the OTA's swing and the sample clips. Negative currents are never flagged. The
first sample after a clipping -30 nA reads within 0.04 % of the next at tt and slow, because the
settle reset dumps the charge on the load capacitor before the electrode capacitance joins.
These figures come from `make crossings` on the tree of 121ec60 with the extracted core
(document "Crossing runs").

## Overrange

The comparator watches `out` against `vthr`, 0.28 of `vdd` from a resistor divider, and trips
0.66 V below the zero level at 3.0 V and 0.79 V at 3.6 V. Full scale at the low MIM corner is
0.56 V, and a 10 nA sample at 3.0 V and the low MIM corner stayed 110 mV above the trip level
(document "Crossing runs", extracted core), against 232 mV at tt in the CI run. The controller sees `ovr` through two synchroniser flops, so a trip
acts three cycles later. A trip up to cycle 54 closes S2 and S2d from three cycles later with S1
kept closed until cycle 58, and a trip in cycles 55 to 59 leaves the sample running. Either way the sample is flagged with `ovf` at the next `valid`, including a trip
in the last integrate cycle, and the next conversion is clean. A flagged sample must be
discarded. The controller bench checks a trip in every integrate cycle.

## References and supply rejection

The electrode returns to the solution, which the chip's potentiostat holds at the working
potential, and MUNA takes that potential twice. `vcm` is the reference of the dummy input (Cf',
Cdum, S2d), of the auto-zero switch S4 and of `out`, and it carries no current that depends on
the signal. `vpark` takes the park switch's current and the leakage of the pin's guard. The ADC
must sample `out` against `vcm`. Every figure in this datasheet assumes 1 kOhm from the solution
to `vcm` and 10 kOhm to `vpark`, as in the benches. What the chip's reference must meet is in the
section Connecting MUNA.

A step of the solution, `vcm` and `vpark` together by 1 mV against `vss` in the middle of a
window moves that sample by between -0.11 and 0.29 pA over the three corners referred to the input (`reference`, our row, within 1 pA,
against the same deck without the step). The pad sits over a plate on the guard, and the wire
from the pad to the core runs between `vss` shields, whose 50 fF balance the dummy island's
wiring to `vss` over the Cdum array.

Supply rejection is measured with 20 mV peak on `vdd` and 1 nA flowing, the ripple starting as
the first window's integration begins. The figure is the largest change of the first five
samples after a wake-up against the same deck without ripple, referred to the input. At 7.3 kHz,
which the CI run holds within 10 pA (our row `supply_rejection`), the five samples meet the
ripple at phases 0.44 of a period apart. The fixture's 1 uA reference follows `vdd`, so the figures are
the channel's own, and the chip's bias source adds whatever its own current does with `vdd`.

| ripple on `vdd` | largest change of a sample | per mV of ripple |
|---|---|---|
| 1 kHz | 0.09 pA | 0.005 pA |
| 7.3 kHz | 1.90 pA | 0.095 pA |
| 10 kHz | 1.71 pA | 0.086 pA |
| 100 kHz | 2.95 pA | 0.147 pA |

The 7.3 kHz row is the CI run's. The others are `make ripple` on the tree of 6038f81, whose first
sample without ripple read 986.29 pA for 1 nA.

## Electrode pin and ESD

`in` is the electrode's pad. Two diodes of 70 um2 join it to a guard node `grd`, a p+ on `in` in
an n-well on `grd` and an n+ on `in` in an isolated p-well on `grd`. The NMOS switches whose
drains sit on `in` (S1A and the park switch's outer device) are in isolated p-wells on `grd`
too, so every junction on `in` goes to `grd`:

| junction on `in` | device | other side |
|---|---|---|
| p+ on `in` in an n-well, 70 um2 | pin diode XDINP | `grd` |
| n+ on `in` in an isolated p-well, 70 um2 | pin diode XDINN | `grd` |
| n+ drain in an isolated p-well, 4 um wide | S1A, the outer device of S1 (core) | `grd` |
| n+ drain in an isolated p-well, 1 um wide | XPARKA, the outer device of the park switch | `grd` |

The pad's plate (132 fF) and the wire to the core are capacitors, not junctions. `grd` is fed
from `vpark` through 20 kOhm and stays within 13 uV of it at fast and 70 C, so in operation these
junctions see only the virtual ground's offset from `vpark` and the few mV that `in` moves while
S1 is open. The pin's leakage with `in` 10 mV from `grd` is -0.077 pA at fast and 70 C (`pin`, our
row, within 1 pA). The dummy input's S1DA and off stack sit in a mirrored well on `grd`.

A zap on the pin passes through one of the two diodes, the p+ diode for a positive zap and the n+
diode for a negative one. On `grd` it reaches the primary protection of the kit's analog pad cell
(`sg13g2_IOPadAnalog`), whose diodes and clamp banks carry it to `vdd` and `vss`, and the chip's
supply clamp closes the path. A negative zap no longer finds a switch drain one drop from `vss`:
each drain is a junction to `grd`, behind the isolated well's own junction to the substrate. The
pin's rating rests on the kit pad cell's primary protection, on the two 70 um2 diodes, which are
sized like the kit cell's own, and on the chip's supply clamp. In the channel's benches the
primary protection's clamp banks and diodes are merged into single kit devices, which leak
within 0.0069 % of the kit's full cell (`pin`, our row, within 10 %).

The `pin` bench also drives a -1.33 A pulse of 10 ns (2 kV HBM) into the pad through 1.5 kOhm
with the core attached and prints how the current divides. Forward conduction is modelled and
snapback is not. The kit's antenna-diode and isolbox models are fitted in reverse bias, and in
forward bias at amperes they put about 220 kOhm um2 in series, so `in` reads about -344 V at the
pulse's end. The printed split (in the CI run at fast: 26.6 % through the two `in` diodes, 30.7 % through the park switch's drain, 42.7 % through S1A's drain and 14.6 % on into the wells, with `grd` at -1.29 V) therefore compares paths inside those models and is not
the split in silicon. It stays open in `signoff/pending`.

In power-down a stacked park switch, driven from the `vdd` side, joins `in` to `vpark`. With
10 nA flowing `in` stays within 0.09 mV of `vpark` (`supply`, our row, within 20 mV), so the
electrode sits at its working potential rather than a diode drop away.

## Power-down

`en` low clears the controller at once, which opens every switch, clamps the bias lines and opens the `ibias`
path, and the park switch joins `in` to `vpark`. After conversions the supply current falls to
1.16 nA at 3.6 V, 70 C and the fast corner (CI run, `supply`), most of it the pad protection's
leakage. It is higher when `en` has been low since power-up, because the nodes that float in
power-down then sit elsewhere. With `vdd_logic` also removed, the `run` level shifter, pulled up to
power-down, holds the channel in power-down (section Power-up). The 1 uA reference at `ibias` may
stay on.

## Connecting MUNA

The chip around MUNA provides the electrode, two references, the bias current, the clock and
the supplies, and takes its samples from `out`. Each figure below names its run. "On 59ba9c8"
means `signoff sim signoff/muna.toml BENCH --corner CORNER` on the tree of commit 59ba9c8, with
the extracted core and the fixture that feeds `vcm` through 1 kOhm and `vpark` through 10 kOhm,
before S1A's well and the `in` wire's `vss` shields. The CI run (section Electrical
characteristics) is of commit b54e3a9.

### Electrode and pad

The benches model the electrode as 1 GOhm and a capacitance Cp in parallel from `in` to the
solution, which they hold at the working potential. Every figure assumes Cp = 10 pF, the value
that the dummy input's Cdum matches, unless it names another. The channel holds its input error
and residual offset for any electrode from 5 to 50 pF (section Electrode range). The pad is the
kit's 80 um bond pad over a Metal1 plate on the guard, 132 fF from `in` to `grd`, and the wire
from the pad to S1 adds 50 fF to `vss` (estimated from the floorplan).

### References

| requirement | value | run |
|---|---|---|
| source impedance of `vcm` | at most 1 kOhm, up to tens of MHz | every channel bench on 59ba9c8 (1 kOhm) |
| source impedance of `vpark` | 10 kOhm was run | every channel bench on 59ba9c8 |
| `vcm` and `vpark` against each other | within 10 mV | `pin` in the CI run, `in` 10 mV from the guard: -0.077 pA at fast |
| level of `vcm` and `vpark` | `vdd`/2 exactly (1.5 V at 3.0 V, 1.65 V at 3.3 V, 1.8 V at 3.6 V) | every bench, and every run of "Crossing runs" |
| noise of `vcm` against the solution, about 10 kHz to 1 MHz | 4.07 nV/sqrt(Hz) assumed by every noise figure | `noise` on 59ba9c8, tt |
| sample noise per nV/sqrt(Hz) of `vcm`, white from 10 kHz to 1 MHz only | 0.1945 pA rms | `noise` on 59ba9c8, tt, `vcm_band_pa_per_nv` |
| sample noise per nV/sqrt(Hz) of `vcm`, white up to 1 GHz | 0.3319 pA rms | `noise` on 59ba9c8, tt, `vcm_pa_per_nv` |

S1d, S2d and S4 dump charge into `vcm` at their edges, so the reference must present at most
1 kOhm up to tens of MHz, where that charge arrives. The fixture's resistor is ideal at every
frequency. With 10 kOhm on `vcm` the input error at 27 C read -2.49 pA (the CI run of 7ad21fa),
and with 1 kOhm it reads 0.89 pA (the CI run, section Electrical characteristics), within the
1 pA stretch row.

Every noise figure takes the noise of `vcm` against the solution to be that of the fixture's
1 kOhm, 4.07 nV/sqrt(Hz). A reference with another density adds its own term in quadrature to
MUNA's own 8.58 pA rms at tt. For example, 20 nV/sqrt(Hz) that is white from 10 kHz to 1 MHz and
falls off outside that band adds 20 x 0.1945 = 3.9 pA rms. Note that a change of `vcm` against the
solution is a real step of the electrode's potential, so it reads as Cp x dV in the window where
it happens, about 200 pA per mV with 10 pF. That figure follows from the electrode's capacitance
and was not run as a bench. A step of the solution together with `vcm` and `vpark` by 1 mV is
the `reference` row (section References and supply rejection).

`vpark` carries the parked electrode's current and the guard's leakage, and the pin's leakage row
holds only with `in` within 10 mV of the guard, so `vpark` must stay within 10 mV of `vcm`. Both
were run at `vdd`/2 and nowhere else, apart from the 1 mV step of the `reference` bench.

### ADC interface

The ADC samples `out` against `vcm` on the rising edges of `zero` and `valid`, and the sample is
V(zero) - V(valid) = I x 50 us / Cf. A positive current moves `out` down. The ADC may load `out`
with a 2 pF sampling capacitor that starts each track at `vcm`, or that stays on `out`, and that
tracks `out` for at least 0.5 us before each strobe's rising edge. A sampling capacitor discharged
to `vss` before a 0.5 us track is not recharged in time, and its sample reads far low. The benches
hold a fixed 2 pF cap_cmim on `out`. The switched capacitor was run with 1 and 10 nA at tt and
slow, through a kit transmission gate, outside the benches, and no row holds it.

| item | tt | slow | fast | run |
|---|---|---|---|---|
| zero level, `out` against `vcm` | -1.11 mV | -0.89 mV | -1.43 mV | `wake` (tt, slow) and `reference` (fast) on 59ba9c8 |
| a 10 nA sample | 0.493 V | 0.449 V | - | `pattern` on 59ba9c8 |
| overrange trip below the zero level | 0.725 V | 0.659 V | 0.791 V | CI run, `model` block run |
| top of `out`, where a negative current clips | 1.27 V above the zero level | 1.02 V above it | - | `negative`, "Crossing runs" (tree of 121ec60) |
| `out` at the rising edge of `zero`, against its level 0.95 us later | within 0.1 uV | within 0.1 uV | - | `pattern` and `wake` on 59ba9c8 |
| `out` holds after the rising edge of `zero` | 1.00 us | 1.00 us | - | as above |
| `out` at the rising edge of `valid`, against its level 0.45 us later | within 0.4 uV | within 1.2 uV | - | as above |
| `out` holds after the rising edge of `valid` | 0.50 us | 0.50 us | - | as above |

Full scale is 0.5 V below the zero level at 10 nA with the nominal 1 pF, and up to 0.56 V at the
low MIM corner (section Overrange). Negative currents move `out` up, stay linear down to
-20 nA and are never flagged.

The settling figures are read from the waveforms of the 16 conversions of `pattern` (10 pA to
30 nA) and the conversions of `wake` at tt and slow, each rerun from its run folder's deck with `out`,
`vcm` and the strobes written out. "Holds" is the time from the strobe's rising edge until
`out` moves by more than 50 uV (1 pA referred to the input). After `zero`, `out` holds until S1
closes at the clock edge into cycle 17, a whole cycle. After `valid` it holds only until S2 and
S2d close at the falling clock edge in cycle 1, half a cycle, so the ADC must take its sample
within 0.5 us of `valid` rising. The worst residual at `valid` (1.2 uV at slow) is a flagged
30 nA sample, and every unflagged one was within 0.4 uV.

In power-down `out` is not driven, because the buffer's bias lines are clamped. With `en`
falling at 120 us in `supply` on 59ba9c8, `out` fell 0.13 V below `vcm` within 0.5 us at tt and
then drifted to 0.26 V below `vcm` at 170 us, still falling (0.24 V below at slow). The ADC must
ignore `out` while `en` is low.

### Clock

Every conversion ran on a 1 MHz clock with 5 ns edges and a 50 % duty cycle. The `wake` bench's
third wake-up runs on a clock 5 % slow (0.95 MHz) from 270 us, up to the start of integration
(17.89 us after `en`), and no conversion was run on it. The controller's flow is timed at 1 MHz
with a 5 % derate. The two holds above are a cycle and half a cycle of the clock.

### Bias reference

`ibias` takes 1 uA into a diode-connected NMOS behind a series switch that opens in power-down,
so a reference left on draws nothing then. The source must deliver 1 uA into the pin at the
voltage below. `bias_input` (`signoff sim sweeps/crossings.toml bias_input --corner CORNER` on
5b430e9) reads the pin at an ideal 1 uA, and sweeps the supply of the benches' own source (a kit
PMOS mirror, w = 4 um, l = 4 um) to the lowest value at which its current is within 1 % of that
at `vdd`.

| item | tt | slow | fast |
|---|---|---|---|
| voltage at `ibias`, 1 uA | 0.788 V | 0.853 V | 0.710 V |
| lowest supply of the benches' source | 1.058 V | 1.105 V | 1.007 V |
| the same above the voltage at `ibias` | 0.27 V | 0.25 V | 0.30 V |

Only 1 uA was run in the channel benches.

### Power-up

In every transient channel bench, `vdd_logic` is present from the start, `vdd` ramps from 0 to
its corner value in 1 us with `en` low and the clock running, the 1 uA source comes up with
`vdd`, and `en` rises at 2.5 us, 1.5 us after `vdd` has arrived. `rst_n` stays high throughout.
With `vdd` up, `vdd_logic` at 0 and `en` driven high from an unpowered cell, the channel stays in
power-down at 1.56 nA (`supply_dead_logic`, CI run, fast). A `vdd_logic` that rises after `vdd` was not run otherwise, so `en` must be held low
until both supplies are up.

A low `en` clears every flop of the controller at once, because the asynchronous clear is
`rst_n` and `en` together. `rst_n` is therefore not needed at power-up, as long as `en` is low
while `vdd_logic` comes up, and it may be tied high, as in the benches.

## Layout

The core (OTA and switch network) is drawn by `layout/muna_core.py` and measures 165.6 um by
270.1 um (0.045 mm2), most of it 36 MIM units of 1 pF. Cf and Cf' sit side by side in one
interleaved array with C_AZ, C_L, Cdum (its bottom plates on `vcm`) and the `vcm` capacitor, and
the OTA's input pair is a common-centroid array of 16 fingers. S1A and S1DA, with the dummy's off
stack, sit in mirrored isolated p-wells on `grd`. The core passes the kit's DRC and LVS in the CI
run. Its extracted parasitics at tt, in the CI run's netlists, are 2.83 fF from `sum` to `int` and
0.71 fF from `dum` to `int`, 32.3 fF from `azo` to `vss`, 15.9 fF of wiring from each of `sum` and
`dum` to `vss`, 14.4 fF on `phi1_h` and 14.6 fF on `phi1d_h`, and 29.5 fF on `grd`. The pin block and the other blocks are not drawn yet.

![Core layout](layout.png)

## Plots

The plots are made by `make plots RUN='the run'` (`tools/plots.py`) from a sign-off run's
folders. Those above name the CI run of b54e3a9 in their titles, and the layout picture is made
by `make layout RUN='the run'`.
