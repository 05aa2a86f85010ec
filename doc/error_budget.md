# Error budget

The channel's error budget, row by row: the specification's limit, the share that the design
sets aside for it, the terms that make it up with their first-order size from the circuit's
values, and the figure simulated with the extracted core. Every simulated figure is from the sign-off
run named in the README's Results section (`signoff run signoff/muna.toml`, 2026-12-22), at the
corner that gave the worst value, unless another run is named.

## Current and timing

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| active current, tt | 100 uA | 40 uA | OTA 20.9, buffer 9.2, bias about 6, comparator 2, bench reference 1 (uA, block benches) | 38.2 uA |
| power-down current, fast, 70 C | 100 nA | 30 nA | junction and channel leakage of the hv devices, the reference's drain held by the opened `ibias` path | 0.52 nA |
| power-down with `vdd_logic` at 0, fast | 100 nA (our row) | 30 nA | as above, with `run`'s shifter pulled up to power-down | 0.89 nA |
| integration start | 20 us | 19 us | `en` through the two-flop synchroniser (2 to 3 cycles), the 10-cycle wake reset, cycles 5 to 11 of the first conversion | 18.99 us |
| first sample valid | 80 us | 65 us | integration start, 43 integrate cycles, hold to `valid` | 62.99 us |

## Signal errors

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| first sample error | 1 % | 0.4 % | charge left on Cp by finite gain, (Cp / Cf) / A = 10 / 57 000 = 0.02 % at 95 dB; bias settled inside the wake reset | 0.104 %, fast |
| gain error, tt | 2 % | 1.5 % | C_AZ against the parasitic at `azo` (about 1 %); finite gain, (Cp + Cf) / (Cf A) = 0.02 %; buffer gain; the previous current's charge on Cp, removed by the settle phase | 1.28 %, tt |
| gain error, corners | 15 % | 12 % | the MIM capacitance's corner (10 %) on Cf, plus the terms above | 10.1 %, slow |
| nonlinearity | 0.5 % of 0.5 V | 0.2 % | OTA gain over the 0.5 V swing at `int`, the buffer over the same swing, the C_AZ divider | 0.0087 %, slow |

## Input error

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| input error at 70 C, input at mid-rail | 10 pA | 5 pA | the virtual ground's offset from `vcm` across the electrode's 1 GOhm (1 pA per mV); S1 and S1d charge left unequal on the two OTA inputs; junction leakage of S1 and S2 on `in` and `sum` less the dummy's matched leakage | -0.23 pA, fast |
| residual offset, 3 sigma, tt and fast | 10 pA | 8 pA | mean: the terms above; spread: the OTA's offset, 0.93 mV sigma from its block bench, across 1 GOhm (0.93 pA), and S1 against S1d injection | 3.08 pA at fast |
| input error at 27 C, tt (stretch) | 1 pA | none set | as for 70 C | 0.03 pA, met |

## Noise and stability

| row | limit | budget | terms | simulated |
|---|---|---|---|---|
| noise per sample, tt | none | 9 pA rms | OTA noise into C_L times the noise gain (Cp + Cf) / Cf, doubled in power by the two-sample difference; kT/C on Cp when S1 opens; the dummy node's reset noise moved by Cp; the buffer at both samples | not run: the `.noise` estimate waits for the datasheet |
| integrator loop phase margin | 60 deg | 65 deg | the fixed 4 pF C_L at `int` in every configuration, feedback factor up to 0.8 in reset and auto-zero | 73.8 deg, fast |
| OTA gain | 70 dB (our row) | 80 dB | folded cascode with cascoded PMOS mirror | 94.9 dB, slow |
| buffer phase margin | 60 deg | 65 deg | Miller capacitor 1.35 pF with a left-half-plane zero, 2 pF load | 74.4 deg, fast (schematic buffer) |

The noise budget is the plan's estimate and is not yet checked by a run; it stands on the pending
list with the datasheet.
