# MUNA

MUNA is a picoampere current front end for a wearable electrochemical sensing chip. It is a
pseudo-differential auto-zeroed capacitive transimpedance amplifier (AZ-CTIA) that turns an
electrode current of 10 pA to 10 nA into a voltage sample for the chip's ADC every 55 us, each
sample collecting 50 us of current. It is built on IHP SG13G2, with sg13_hv devices on a 3.0 to
3.6 V analog supply and a small sg13g2_stdcell controller on 1.2 V, for 0 to 70 C.

```
            +---------------- S2 ----------------+
            |                                    |
 in --S1a-+-S1b-- sum ---+--- Cf (1 pF) ---------+-- int --+-- C_AZ --+-- azo --[buffer]-- out --> ADC (2 pF)
  (Cp)    |              |                       |         |          |                |
        10 fF            +--(-) OTA (+)-- dum    C_L      vss        S4 -- vcm    [comparator]-- ovr
                                          |     (4 pF)                            vthr
 dumin --S1da-+-S1db------------------- dum --- Cf' -- vcm,  S2d: dum -- vcm
  (Cdum 10 pF) 10 fF

 muna_ctrl (RTL) --> kit buffers --> level shifters (gated by run) --> S1 S1d S2 S2d S4
 muna_bias: 1 uA reference --> vbp vcp vcn vbn vbuf vcmp vthr, clamped in power-down
```

The electrode current charges the electrode capacitance Cp while S1 is open and flows onto Cf
while it is closed, so every sample collects the current over the whole window. The dummy input
(S1d, Cdum, Cf', S2d) repeats the signal side on the OTA's other input, so switch injection and
junction leakage cancel in the OTA's difference. The ADC takes the zero level at the rising edge of
`zero` and the signal level at the rising edge of `valid`, and their difference is
I x 50 us / Cf, 0.5 V at 10 nA.

## Blocks

| block | file | contents | current (tt) |
|---|---|---|---|
| muna_bias | cells/muna_bias.sp | reference input opened in power-down, unit mirrors, cascode lines, `vthr` divider at 0.28 of `vdd` | about 6 uA |
| muna_ota | cells/muna_ota.sp | PMOS-input folded cascode, wide-swing PMOS mirror, single-ended output | 21 uA |
| muna_switches | cells/muna_switches.sp | stacked S1 and S1d with 10 fF middle nodes, Cf, Cf', Cdum, S2, S2d, C_L, C_AZ, S4, 2 pF local return on `vcm` | 0 |
| muna_drivers | cells/muna_drivers.sp | cross-coupled 1.2 V to 3.3 V shifters, each gated by `run`; `run` shifter pulled up to power-down | under 1 uA |
| muna_buffer | cells/muna_buffer.sp | two-stage Miller follower, PMOS input, `fb` sense pin | 9 uA |
| muna_comparator | cells/muna_comparator.sp | continuous-time comparator, `ovr` high while `out` is below `vthr` | 2 uA |
| muna_ctrl | rtl/muna_ctrl.sv | conversion sequencer, run in ngspice under d_cosim with Icarus | 1.2 V |
| muna_channel | cells/muna_channel.sp | the blocks, the controller and estimated wiring on `in`, `sum`, `dum`, `int`, `azo` | |

Pins of `muna_channel`:

| pin | direction | meaning |
|---|---|---|
| vdd, vdd_logic, vss | supply | 3.3 V analog, 1.2 V logic, ground |
| in | analog in | electrode |
| vcm | analog in | working-electrode potential, mid-rail |
| ibias | analog in | 1 uA reference current |
| out | analog out | sample to the ADC |
| clk, rst_n, en | logic in | 1 MHz clock, reset, enable |
| zero, valid, ovf | logic out | strobes and overrange flag |

## Phases

The controller counts a 1 MHz clock, and a conversion takes 55 cycles.

| cycles | S1 | S1d | S2, S2d | S4 | phase |
|---|---|---|---|---|---|
| 0 | open | open | open | open | hold, window closes |
| 1 | open | open | open | open | hold, `valid` |
| 2 | closed | closed | closed | open | settle with reset |
| 3 to 4 | closed | closed | open | open | settle |
| 5 | open | open | open | open | hold, window opens |
| 6 to 7 | open | closed | closed | closed | reset |
| 8 | open | closed | open | closed | auto-zero |
| 9 | open | open | open | closed | auto-zero |
| 10 to 11 | open | open | open | open | gap, `zero` in 11 |
| 12 to 54 | closed | closed | open | open | integrate |

The settle phase restarts Cp from the present current, because while integrating I the OTA also
drives 4I into C_L and `in` sits 5I/gm above virtual ground. Without it a sample after a falling
step reads high. An `en` low clears the controller at once. Its release passes a two-flop
synchroniser, then a 10-cycle wake reset (eight cycles with every switch closed, two with S1 and
S1d alone) leads into cycle 5, so the first window opens 12 us after `en` and integration starts
at about 19 us. If `ovr` is seen during integrate up to cycle 52, S2 and S2d close with S1 kept
closed until cycle 53 and the sample is flagged with `ovf`; a later trip only sets `ovf`.

## Benches

Each bench in `benches/` is a plain ngspice deck around `muna_channel`, driven from the electrode
model in `benches/fixture.sp` (1 GOhm and 10 pF to a mid-rail source that also feeds `vcm`
through 10 kOhm, a kit PMOS 1 uA reference left on in power-down, 5 ns edges through kit buffers,
2 pF cap_cmim on `out`). The transient decks ramp `vdd` over the first 1 us, so ngspice takes the
operating point of an unpowered channel, through its transient fallback, and the wake reset
settles every node before the first sample. The ADC's two samples are read at the rising edges of
`zero` and `valid`.

| bench | stimulus | figures |
|---|---|---|
| supply | one conversion of 1 nA, then power-down with the reference left on | `active_ua`, `powerdown_na` |
| supply_dead_logic | the same with `vdd_logic` at 0 | `powerdown_na` |
| wake | 1 nA flowing through a power-down, then `en` | `start_us`, `done_us`, `first_error_pct` |
| zero | no electrode current, four conversions after a wake-up | `input_pa`, the signed mean of the last two |
| inl | 0.1, 0.5, 1, 2, 5, 8 and 10 nA, two conversions each | `inl_pct`, endpoint fit |
| pattern | 10 pA to 30 nA, with 10 to 1, 30 to 1 and 20 to 5 nA steps and a power-down inside | `gain_error_pct` |
| loop | integrator loop broken at `int`, in seven switch configurations (AC) | `phase_margin_deg`, `ota_gain_db` |
| buffer | buffer loop broken at `fb`, 2 pF load (AC) | `phase_margin_deg` |

The blocks' own benches, each loaded by its next stage, are in `benches/blocks/`; they are run
by hand and not by CI.

## Results

Every figure below is from the schematic (no layout is drawn yet), with estimated wire loads, at
the corners of the locked limits: tt (3.3 V, 27 C), slow (ss, 3.0 V, 0 C, high R and C) and
fast (ff, 3.6 V, 70 C, low R and C). All come from one run: `signoff run signoff/muna.toml`
inside `make test`, in a clean clone on 2026-12-22 (commit 0662e70, whose circuits and benches
are those of this commit).

| row | limit | worst | where | status |
|---|---|---|---|---|
| active current (supply) | at most 100 uA | 38.8 uA | tt | met |
| power-down current (supply) | at most 100 nA | 1.34 nA | fast | met |
| power-down current with `vdd_logic` at 0 (supply_dead_logic, our row) | at most 100 nA | 2.08 nA | fast | met |
| integration start after `en` (wake) | at most 20 us | 18.5 us | slow | met |
| first 1 nA sample valid after `en` (wake) | at most 80 us | 62.5 us | slow | met |
| first sample error (wake) | at most 1 % | 0.084 % | fast | met |
| input error at 70 C, input at mid-rail (zero) | within 10 pA | 3.22 pA | fast | met |
| residual offset, 3 sigma about the mean of 20 samples (zero) | within 10 pA | 7.06 pA | fast | met |
| input error at 27 C, typical (zero, stretch) | within 1 pA | 2.15 pA | tt | missed |
| nonlinearity, 100 pA to 10 nA (inl) | at most 0.5 % of 0.5 V | 0.0052 % | fast | met |
| worst sample error over the pattern (pattern, typical) | at most 2 % | 0.98 % | tt | met |
| the same at every corner, MIM moving by 10 % (pattern) | at most 15 % | 10.3 % | fast | met |
| integrator loop phase margin, seven configurations (loop) | at least 60 deg | 74.8 deg | tt | met |
| OTA open-loop gain at 1 Hz (loop, our row) | at least 70 dB | 95.1 dB | slow | met |
| buffer phase margin with 2 pF (buffer) | at least 60 deg | 74.4 deg | fast | met |

The document "Error budget" sets these figures beside the budget of each row and its terms. The
rows of the model, the Allan measurement, the controller bench and the controller flow are not
measured yet; they stand in `signoff/pending` with the parts still to build. A tenfold
tighter `reltol` moved `zero` by 0.03 pA and `inl` by 2e-5 % at tt (the document "Numerical
tolerance of zero and inl", made by `tools/tolerance.py`).

## Use

`make demo` runs the channel on a short pattern at typical and plots its output to
`build/demo.png` (it needs matplotlib). `make test` builds the controller, runs its directed
Icarus test and then `signoff run signoff/muna.toml`, and prints `signoff/pending`.

The project needs `signoff`, the sign-off command of this machine's image, together with
ngspice 45 with XSPICE and Icarus (`ivlng`), Icarus Verilog, Yosys and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending` with its reason.

## Run times

In the run named above, `.ci/run` took 1437 s of wall time on the eight cores of this machine,
1436 s of it in the sign-off. CI aims at 30 minutes within a limit of 120. The longest deck is
`pattern`, 922 us of transient with the controller under d_cosim, at 514 to 564 s per corner.
`inl` takes 441 to 466 s, the 44 `zero` runs 133 to 178 s each, and `supply` and `wake` 85 to
127 s. The AC benches `loop` and `buffer` take 11 s and 1 s. Every ngspice run uses one thread,
and the sign-off runs them side by side.
