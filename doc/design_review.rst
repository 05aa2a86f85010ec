Design review
=============

The plan was reviewed before design work, a second review of the plan followed, and a fourth
review read the plan for the drawn core, the model and the controller flow. Each finding
below is one that held for the plan. The last column names the bench, test or run that covers it,
or says why there is none yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 30 nA for one conversion, then 1 nA: with S1 opened on overrange, Cp kept 0.87 pC and the next unflagged sample read 84 % high.
     - serious
     - On overrange S2 and S2d close, S1 and S1d stay closed, S2 reopens at cycle 53 and the sample is flagged.
     - ``pattern`` (30 nA to 1 nA, 20 nA to 5 nA; a flagged in-range sample counts as 100 %); ``loop`` (S1 and S2 closed); ``controller`` bench.
   * - R2
     - In hold and gap the loop had about 28 deg of margin, because C_AZ does not load ``int`` while S4 is open.
     - serious
     - A fixed 4 pF C_L at ``int``.
     - ``loop`` over reset, both auto-zero cycles, hold and gap, integrate, overrange and wake; ``noise``, the per-sample estimate from ``.noise`` with C_L in every configuration (8.89 pA at tt, document "Error budget").
   * - R3
     - A threshold 0.6 V below ``vcm`` at 3.3 V flags every full-scale sample at 3.0 V with the low MIM corner.
     - serious
     - ``vthr`` from a divider at 0.28 of ``vdd``.
     - Crossing run ``full_scale`` at tt, 3.0 V and the low MIM corner with five mismatch samples, and the comparator's bench at six crossings (document "Crossing runs", made by ``make crossings``); our own rows there.
   * - R4
     - With ``vdd_logic`` at 0 the channel drew about 35 uA.
     - serious
     - ``run`` crosses through a single-ended shifter pulled up to power-down, and every switch driver is gated by it.
     - ``supply_dead_logic`` at the fast corner, our own row ``powerdown_dead_logic``.
   * - R5
     - At 60 dB the charge left on Cp after the first integration used the whole 1 % of the first-sample row.
     - serious
     - OTA gain of 70 dB or more at every corner.
     - ``loop`` prints the OTA gain, our own row ``ota_gain``; ``wake``.
   * - R6
     - The run times and the numerical error at ``reltol = 1e-4`` were underestimated.
     - minor
     - The transient decks run at ``reltol = 1e-3`` and ``zero`` at three conversions, each shown once to move its figures by less than a tenth of their limits.
     - Run times in the README. The comparison of every transient bench at every corner against ``reltol = 1e-4``, and of ``zero`` against four conversions, is the document "Numerical tolerance of the transient benches" (made by ``tools/tolerance.py``).
   * - R7
     - Leaving the wake reset opened S1, S2 and S4 on one edge, unlike every later conversion.
     - minor
     - The wake reset ends with two cycles of S1 and S1d alone, the same edges as the settle phase.
     - ``wake``; ``controller`` bench (wake-ups from integrate, reset, an overrange reset and the wake reset).
   * - R8
     - The residual offset had been budgeted with leakage at 27 C.
     - minor
     - 20 mismatch samples at typical and at the fast corner.
     - ``zero`` with its samples.
   * - R9
     - Negative currents clip near -8 nA at 3.0 V without a flag.
     - minor
     - The datasheet states that negative currents clip beyond about -5 nA.
     - ``negative`` at tt and the slow corner, from 1 nA to -2, -10, -20 and -30 nA and back (document "Crossing runs"). The datasheet's statement waits for the datasheet.
   * - R10
     - A reference left on in power-down pushed 1 uA through the clamped reference device.
     - minor
     - ``muna_bias`` opens the ``ibias`` path in power-down; the bench reference is a kit PMOS source left on.
     - ``supply``.
   * - R11
     - The dummy node was reset with only Cf' attached, 17 pA rms per sample.
     - serious
     - S1d also closes during the reset and opens one cycle after S2d.
     - ``controller`` bench for the sequence; ``noise`` names the dummy node's term in the per-sample estimate from ``.noise`` (5.95 pA at tt, document "Error budget").
   * - R12
     - While integrating I the OTA sinks 5I, so ``in`` sits 5I/gm above virtual ground, and the charge on Cp carries the previous current into the next sample (about 19 % after 30 nA falls to 1 nA).
     - serious
     - A settle phase after ``valid`` (one cycle of S1 with S2, two of S1 alone) restarts Cp from the present current, and the conversion grows to 55 cycles to keep 50 us of collection.
     - ``pattern`` steps 10 nA to 1 nA and 30 nA to 1 nA. The failure with the old phase table was not simulated.
   * - R13
     - ``zero`` rose on the same edge as S4 opened, so an ADC sampling on rising edges kept S4's injection in the difference.
     - serious
     - Two gap cycles with ``zero`` in the second, and the ADC samples both strobes on their rising edges.
     - Every channel bench samples ``out`` on the rising edges of ``zero`` and ``valid``.
   * - R14
     - An overrange trip in the last integrate cycles closed S2 as S1 opened and spoiled the next sample.
     - serious
     - A trip seen at cycle 53 or later only sets ``ovf``.
     - ``controller`` bench: a trip in every integrate cycle, 12 to 54, each followed by a clean conversion.
   * - R15
     - Stopping ``clk`` together with ``en`` left ``run`` high or froze the sequencer mid-conversion.
     - serious
     - ``en`` low clears the whole controller asynchronously, with a synchronised release.
     - ``controller`` bench (``en`` falls with the clock stopped high and stopped low).
   * - R16
     - Coupling from ``int`` onto ``sum`` and ``dum`` had no budget, and 13 fF of it would take the tt gain error past 2 %.
     - serious
     - At most 3 fF from ``sum`` and ``dum`` to ``int`` and ``azo``, matched within 1 fF, with the routes under vss-plated units or between vss shields.
     - Extracted parasitics in the README (2.83 and 2.80 fF to ``int``, 0 and 0.05 fF to ``azo``); our row ``core_charge_gain`` in the core's own configuration. The same bench found ``int`` and ``azo`` coupling onto ``dumin``, which the budget did not name (see "Design failures").
   * - R17
     - Two separately drawn blocks left the wires between them in neither layout.
     - serious
     - One core cell, ``muna_core``, holds the OTA, the switch network and the wires between them.
     - Every channel bench simulates the extracted ``muna_core``; ``loop`` cuts the OTA's output from ``int`` inside the extracted netlist.
   * - R18
     - A seeded noise draw of about 9 pA, 0.9 % of a 1 nA sample, in the model's agreement run would make the 2 % row depend on the seed.
     - serious
     - The ``model`` bench runs the model with its noise off. The noise path is tested on its own against the figures it is given.
     - ``model`` at every corner (the model and the channel's first 1 nA sample after ``en``: 0.061, 0.196 and 0.006 % at tt, slow and fast in the CI run of fb173af); the model's noise tests in ``make test-tools`` (a white draw against its rms, a flicker draw against its Allan floor); ``allan`` checks its record's white rms against the ``.noise`` figure.
   * - R19
     - The dummy node's reset noise is white, not a first difference, and a 100 s record cannot reach the Allan minimum near 190 s.
     - serious
     - The model draws the dummy reset noise inside its white term and steps once a conversion, for a record of 18 million conversions (990 s).
     - ``noise`` gives the dummy term (5.95 pA at tt) and the white total; ``allan`` prints the minimum (6.31 fA at 231 s in the CI run of fb173af), the flicker floor (4.70 fA), the knee (197 s) and whether the curve turned up (it did not).
   * - R21
     - After a clipping negative current (-30 nA) the settle reset shared C_L's charge with Cp, and the first 1 nA sample read 25 to 28 % low.
     - serious
     - The settle reset runs from the falling edge in cycle 1, with S1 open, to the falling edge in cycle 3, so S2 closes half a cycle before S1 but still moves 1.5 cycles away from each window edge. Three variants were run ("Design failures").
     - ``negative`` crossing run at tt and slow; ``zero``, ``pattern`` and ``wake`` in sign-off; the ``controller`` bench checks both halves of every cycle; the flow times ``rst``'s falling-edge launches.
   * - R20
     - CI had used about 10,800 CPU seconds before extraction, 90 minutes on a 2-core machine.
     - minor
     - A budget of 6,000 s of user CPU time for ``.ci/run`` with the drawn core and 7,000 s with the model and flow: transient decks at ``reltol = 1e-3``, ``zero`` at three conversions, start from rest, the model stepped once a conversion.
     - ``.ci/run`` on a clean clone of ed77cf5 took 5,002 s of user CPU time with the drawn core, and on a clean clone of fb173af, with the model, the Allan record and the flow, 6,333 s and 1,256 s of wall time on eight cores (README, Run times); the tolerance document named under R6.
