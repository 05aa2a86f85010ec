# Error budget

The channel's error budget, row by row: the specification's limit, the share that the design
sets aside for it, the terms that make it up with their first-order size from the circuit's
values, and the figure simulated with the extracted core. Every simulated figure is from the sign-off
run named in the README's Results section (`signoff run signoff/muna.toml` in the CI run of b54e3a9, 2026-12-23), at the
corner that gave the worst value, unless another run is named.

## Current and timing

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| active current, tt | 100 uA | 65 uA | OTA about 40 (twice the bias density, for a 50 pF electrode's settle), buffer 9.2, bias about 10, comparator 2, bench reference 1 (uA) | 62.6 uA |
| power-down current, fast, 70 C | 100 nA | 30 nA | junction and channel leakage of the hv devices, the pad protection's clamps and diodes (0.69 nA into the guard's feed, `pin` bench), the reference's drain held by the opened `ibias` path | 1.16 nA |
| power-down with `vdd_logic` at 0, fast | 100 nA (our row) | 30 nA | as above, with `run`'s shifter pulled up to power-down | 1.56 nA |
| integration start | 20 us | 19 us | `en` through the two-flop synchroniser (2 to 3 cycles), the 8-cycle wake reset, cycles 5 to 11 of the first conversion; 5 % more with the clock at 0.95 MHz | 16.99 us, and 17.89 us at 0.95 MHz |
| first sample valid | 80 us | 65 us | integration start, 43 integrate cycles, hold to `valid` | 60.99 us |

## Signal errors

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| first sample error | 1 % | 0.4 % | charge left on Cp by finite gain, (Cp / Cf) / A = 10 / 57 000 = 0.02 % at 95 dB; bias settled inside the wake reset; the 3.5 us wake tail, which leaves part of Cp's integrating state (5.5 I/gm above `dum`) unsettled, 0.52 % at 50 pF and slow (our row) | 0.069 %, fast |
| gain error, tt | 2 % | 1.5 % | C_AZ against every load on `azo` (1.4 to 1.7 %, below); finite gain, (Cp + Cf) / (Cf A) = 0.02 %; buffer gain; the previous current's charge on Cp, removed by the settle phase, which lasts 6.5 us after S2 opens so that a 50 pF electrode settles too | 1.45 %, tt |
| gain error, corners | 15 % | 12 % | the MIM capacitance's corner (10 %) on Cf, plus the terms above | 10.25 %, slow |
| nonlinearity | 0.5 % of 0.5 V | 0.2 % | OTA gain over the 0.5 V swing at `int`, the buffer over the same swing, the C_AZ divider, each level's first sample after its step | 0.0139 %, fast |

## Gain loss at azo

The share of the gain error set aside for the divider of C_AZ (4 pF) against everything else on
`azo` is 1 %, about 40 fF. Every load on `azo` counts against it:

| load on `azo` | capacitance | source |
|---|---|---|
| the core's wiring, without the 13.4 fF across C_AZ | 32.7 fF | Magic's extraction at tt (README, Layout; 32.3 fF to `vss` in the CI run's netlists) |
| the wire from the core to the buffer, about 60 um of Metal2 | 10 fF | estimate in `muna_channel` |
| the buffer's input: the PMOS pair's gate overlap and the part of its gate-source capacitance that the follower does not bootstrap | about 15 to 25 fF | first order from the 40/1 um pair; not simulated on its own |
| all | about 58 to 68 fF, 1.4 to 1.7 % of C_AZ | |

The share is therefore exceeded by up to 0.7 %. The model's block run measures the whole gain loss g
(the divider, the buffer's gain and the charge that finite gain leaves on Cp) as 1.75 % at tt (1.56 % at slow, 1.99 % at fast), and
the gain error row at tt holds with it (above). A larger C_AZ would buy the share back in area.

## Input error

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| input error at 70 C, input at mid-rail | 10 pA | 5 pA | the virtual ground's offset from the solution across the electrode's 1 GOhm (1 pA per mV); S1 and S1d charge left unequal on the two OTA inputs; junction leakage on `in` (S1A, the park switch and the pin's diodes, all to `grd` at a few mV) and `sum` less the dummy's matched leakage | 2.37 pA, fast (1.27 pA at tt and 70 C); 2.66 pA at 5 pF (fast) and 2.48 pA at 50 pF (tt), our rows |
| residual offset, 3 sigma, tt and fast | 10 pA | 8 pA | mean: the terms above; spread: the OTA's offset, 0.93 mV sigma from its block bench, across 1 GOhm (0.93 pA), and S1 against S1d injection | 5.87 pA at fast (mean less and plus 3 sigma from -1.78 to 5.87 pA); 5.88 pA at tt with 50 pF, our row |
| input error at 27 C, tt (stretch) | 1 pA | none set | as for 70 C | 0.89 pA, met (`reltol = 3e-4`) |

## Noise and stability

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| noise per sample, tt | none | 9 pA rms | the OTA's noise frozen on Cp as S1 opens; kT/C on Cp when S1 opens; the dummy node's reset noise moved by Cp; the buffer at both samples; the reference's own noise against the solution, kept apart | 8.58 pA rms of MUNA's own and 8.72 pA with the fixture's 1 kOhm line, tt at 10 pF, an estimate from `.noise` (`make electrode` on 1689330; the CI run's `allan` bench read 8.718 pA); 30.8 pA at 50 pF |
| integrator loop phase margin | 60 deg | 65 deg | the fixed 4 pF C_L at `int` in every configuration, feedback factor up to 0.8 in reset and auto-zero | 73.4 deg, fast |
| OTA gain | 70 dB (our row) | 80 dB | folded cascode with cascoded PMOS mirror | 94.8 dB, slow |
| buffer phase margin | 60 deg | 65 deg | Miller capacitor 1.35 pF with a left-half-plane zero, 2 pF load | 74.4 deg, fast (schematic buffer) |

## Noise per sample

The noise per sample is an estimate from `.noise`, because ngspice has no periodic noise analysis.
The bench `noise` (`model/noise.py`) simulates the extracted core with the schematic bias,
drivers, buffer and comparator, and holds the switch drivers at DC levels for each switch
configuration. Every level that a switch freezes is taken from a `.noise` run of the
configuration that holds just before the switch opens, and the levels are combined as the
difference of the zero and signal samples combines them. For example, the charge that Cp carries
into a sample is Cp times the difference of the input node's level as S1 opens after the settle
phase and after the integrate phase, 50 us apart. The levels that both samples share (Cf's reset,
C_AZ as S4 opens, the dummy island between its resets) cancel and are left out. Every term is
referred to the input through the nominal 1 pF and 50 us.

The densities are integrated from 0.1 Hz to 1 GHz. The two-sample difference leaves under 0.05 %
of the noise power below 1 kHz. The integrator's loop with C_L ends the OTA's terms near 1 MHz, but
the switches freeze faster modes, the fastest being S1d between Cf' and Cdum near 100 MHz, so the
upper edge is ten times that. Above 1 GHz the densities come from modes inside one node, such as
the MIM plate resistance, which no switch freezes. Carrying the integral on to 100 GHz would add
3.7 to 4.6 % to the noise power.

| term (estimate from `.noise`) | first order, tt | tt, 1 kOhm line | tt, 10 kOhm line | slow, 10 kOhm line | fast, 10 kOhm line |
|---|---|---|---|---|---|
| OTA and bias: mostly on Cp at both S1 openings (4.65 pA at tt), then at `int` in both samples and on the dummy island in the resets | 4.28 pA | 4.89 pA | 4.95 pA | 4.65 pA | 5.41 pA |
| kT/C on Cp: S1's noise as S1 opens after settle and after integrate | 4.08 pA | 1.91 pA | 1.90 pA | 1.96 pA | 1.92 pA |
| dummy node: both island resets moved by Cp, and S1d's own openings | 5.52 pA | 5.78 pA | 5.78 pA | 5.31 pA | 6.47 pA |
| buffer at both samples | 2.73 pA | 3.46 pA | 3.46 pA | 3.49 pA | 3.60 pA |
| S2, S4, drivers, comparator, the pin, the `vpark` line, MIM plates | | 0.81 pA | 0.87 pA | 0.83 pA | 0.94 pA |
| MUNA's own noise, every term above (`own_pa`) | 8.54 pA | 8.58 pA | 8.62 pA | 8.16 pA | 9.42 pA |
| `vcm` line at its own 4kTR, through Cp and the dummy island (`vcm_pa`) | 0.95 pA (R32, scaled to 1 kOhm) | 1.35 pA | 2.96 pA | 2.84 pA | 3.09 pA |
| white noise per sample, root sum of squares (`white_pa`) | 8.59 pA | 8.69 pA | 9.11 pA | 8.64 pA | 9.91 pA |

The column "tt, 1 kOhm line" comes from `signoff sim signoff/muna.toml noise --corner tt` on
commit b5d492d, with the fixture's 1 kOhm line to `vcm`, the controller whose S1 and S1d switch on
the same edges, and the extracted core. The other three columns are the earlier runs on 17e8bbd
with a 10 kOhm line, not repeated, and their own-noise rows are the root sum of squares of their
terms.

The first-order figures follow the MUNA architecture, section Budgets. The OTA's is 2kT(Cp + Cf) / (Cf C_L) at `int`, doubled by
the two samples. Most of our OTA term is its noise frozen on Cp as S1 opens, where the virtual
ground carries the OTA's input noise onto the electrode's node, and it is 16 % above the first
order at tt, because the folding sinks and the mirror add about as much as the input pair. The Cp
term's first order is one kT/Cp. S1's noise falls across Cp only within the loop's bandwidth, and
above it mostly across the small capacitance of `sum`, so even two openings leave less than half
of that. The dummy term's first order is two fresh kT/C samples on 11 pF moved by Cp (R19). With
Cdum and Cf' both returned to `vcm`, the island's kT/C is taken against `vcm`. In
the reset phase the OTA adds to the island through C_AZ and S4 onto `vcm`. The buffer's block
bench gives 96.5 uV at `out` up to 10 MHz, 2.73 pA for two samples, and this bench gives 95.6 uV
there. Between 10 MHz and 1 GHz the buffer still passes 78 uV, most of it from the nulling
resistor and the output stage, which brings the term to 3.46 pA. An ADC that samples with less
bandwidth sees less of it.

At tt MUNA's own noise is 8.58 pA against the 9 pA budget, and with the fixture's 1 kOhm line
the total is 8.69 pA. The OTA (4.9 against 5 pA) holds its share and the buffer (3.5 against
3 pA) is over its share. The electrode's own 1 GOhm is left out, and it adds 0.41 pA over a 50 us
window at 27 C.

### The reference's term

The electrode returns to the solution and the dummy island to `vcm`, so any noise of `vcm` against
the solution is a real change of the electrode's potential. It reaches the sample through Cp as
S1 opens (1.16 pA of the 1.35 pA at tt) and through the dummy island and the dummy node (0.14 and
0.65 pA), and C_AZ stores a little of it at `out` (0.20 pA). The bench therefore keeps this term
apart from MUNA's own. The fixture's line stands in for the reference: its density at `vcm` from
10 kHz to 1 MHz must be 4kTR within 3 %, and it read 4.07 nV/sqrt(Hz), 1.000 of 4kTR at 1 kOhm and
27 C. Because the line's noise moves `vcm` exactly as a reference of the same density would, the
term scales with the reference's density:

| figure, tt | value |
|---|---|
| sample noise per nV/sqrt(Hz) of reference noise, white to 1 GHz (`vcm_pa_per_nv`) | 0.332 pA |
| the same for a reference that is white from 10 kHz to 1 MHz only (`vcm_band_pa_per_nv`) | 0.195 pA |
| the term's power below 10 kHz, from 10 kHz to 1 MHz, above 1 MHz | 0.8 %, 34.4 %, 64.8 % |

For example, a reference with 10 nV/sqrt(Hz) against the solution over the band adds 1.95 pA in
quadrature to MUNA's own 8.58 pA, or 3.32 pA if its noise stays white up to 1 GHz. Most of the
term lies above 1 MHz, where the switches freeze modes faster than the integrator's loop. The
10 kOhm line rolled off against the capacitance on `vcm` (the 2 pF local capacitor and Cdum
behind the island) near 1 MHz, so the 1 kOhm line gives 1.35 pA rather than the 0.95 pA that a
square-root scaling of the 10 kOhm line's 2.96 pA suggests.

The flicker that auto-zero leaves is the input node's wander across the electrode's 1 GOhm. Its
input current has S_i(f) = K / f with K = (e_n(1 Hz) / 1 GOhm)^2, where e_n is the density at
`in` in the integrate configuration, and its Allan deviation is flat at sqrt(2 ln 2 K).

| figure (estimate from `.noise`) | tt | slow | fast |
|---|---|---|---|
| e_n at 1 Hz | 3.99 uV/sqrt(Hz) | 3.90 uV/sqrt(Hz) | 4.20 uV/sqrt(Hz) |
| slope of the power density, 0.1 to 10 Hz | -1.10 | -1.11 | -1.10 |
| K | 1.60e-29 A^2 | 1.52e-29 A^2 | 1.76e-29 A^2 |
| flicker floor of the Allan deviation | 4.70 fA | 4.59 fA | 4.94 fA |

The design review of the plan (R19) quotes an earlier OTA run of 4.1 uV/sqrt(Hz) and a floor near 5 fA, close
to these. With 8.72 pA per sample every 60 us, the white noise gives 68 fA at 1 s and reaches the
flicker floor near 188 s.

Each run also checks the kit. One rppd with no current through it makes 1.000 of its 4kTR at every
corner, and closed hv switches of the sizes of S1 and S4 make 1.012 to 1.013 of theirs. Every
density in every configuration is finite and not negative, each closed switch adds noise at every
frequency, and the device densities add up to the output's within 1 %. The decks set the Sparse
solver, because KLU breaks `.noise`. The integrate configuration's spectrum (`frequency_hz`,
`int_v_per_rthz`, `input_v_per_rthz`, and `in_a_per_rthz`, the density at `int` referred to a
current into `in` through ngspice's gain from the stimulus) is written to `noise_spectrum.csv` in
the run folder for the datasheet. Below about 2 kHz the bench's 100 MOhm across Cf, which only sets the operating point,
shapes the density at `int`.

The figures at tt come from `signoff sim signoff/muna.toml noise --corner tt` on commit b5d492d,
with the extracted core and the pin block. The slow and fast figures, and the tt figures with the
10 kOhm line, come from `signoff sim signoff/muna.toml noise --corner slow`, then `--corner fast`
and `--corner tt`, on the tree of commit 17e8bbd. Each corner took about 13 s of CPU time on one
thread. The estimate also reads the controller's switch edges from its phase table, which
`tests/tools/test_ctrl_phases.py` holds to the RTL, and stops on an order that its pairs do not
model. The sign-off itself
runs the estimate at tt inside the `allan` bench (README, Results); the `noise` bench has no row,
so `signoff run` does not run it.

## Electrode range

The electrode range changed three terms. The conversion is 60 us for a window of 50 us, so the
white noise per sample averages over 60 us samples (68 fA at 1 s against 64 fA at 55 us), and no
current is lost, because the window still runs from one S1 opening to the next. The OTA runs at
twice its former current, which the noise estimate counts: its term at 10 pF went from 4.90 to
4.82 pA, and the supply current from 38.2 to 62.6 uA. The settle's residual on Cp grows with Cp
and sets the zero-current error above 20 pF (2.7 pA at 50 pF and 23 pA at 100 pF at tt, section
Electrode range of the datasheet), where the dummy island's kT/C also grows as Cp / Cf and gives
30.8 pA per sample at 50 pF.
