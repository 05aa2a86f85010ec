Design review
=============

The plan was reviewed before design work, a second review of the plan followed, and a fourth
review read the plan for the drawn core, the model and the controller flow. A later review read
the built channel (R22 to R29), and another the plan for what follows the specification (R30 to
R35). A review of the channel in its surroundings gave R36 to R46, and a review of the plan for its
repairs and the electrode range R47 to R51, of which R47 to R49 belong to the electrode range. Each finding below is one that held. The last column names the bench, test or run that covers it,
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
     - ``loop`` over reset, both auto-zero cycles, hold and gap, integrate, overrange and wake; ``noise``, the per-sample estimate from ``.noise`` with C_L in every configuration (9.11 pA at tt, document "Error budget").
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
     - The transient decks run at ``reltol = 1e-3``, each shown once to move its figures by less than a tenth of their limits, and ``zero`` reads the second conversion after a wake-up.
     - Run times in the README. The comparison of every transient bench at every corner against ``reltol = 1e-4``, and of ``zero`` against a later conversion, is the document "Numerical tolerance of the transient benches" (made by ``tools/tolerance.py`` at e5e28ab, when ``zero`` averaged its second and third conversions; not made again since).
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
     - ``model`` at every corner (the model and the channel's first 1 nA sample after ``en``: 0.51, 0.33 and 0.59 % at tt, slow and fast in the CI run of 7ad21fa); the model's noise tests in ``make test-tools`` (a white draw against its rms, a flicker draw against its Allan floor); ``allan`` checks its record's white rms against the ``.noise`` figure.
   * - R19
     - The dummy node's reset noise is white, not a first difference, and a 100 s record cannot reach the Allan minimum near 190 s.
     - serious
     - The model draws the dummy reset noise inside its white term and steps once a conversion, for a record of 18 million conversions (990 s).
     - ``noise`` gives the dummy term (5.78 pA at tt) and the white total; ``allan`` prints the least deviation where the estimate is firm (6.80 fA at 115 s in the CI run of 7ad21fa, see R25), the flicker floor (4.70 fA), the knee (206 s) and whether the curve turned up (it did not).
   * - R21
     - After a clipping negative current (-30 nA) the settle reset shared C_L's charge with Cp, and the first 1 nA sample read 25 to 28 % low.
     - serious
     - The settle reset runs from the falling edge in cycle 1, with S1 open, to the falling edge in cycle 3, so S2 closes half a cycle before S1 but still moves 1.5 cycles away from each window edge. Three variants were run ("Design failures").
     - ``negative`` crossing run at tt and slow; ``zero``, ``pattern`` and ``wake`` in sign-off; the ``controller`` bench checks both halves of every cycle; the flow times ``rst``'s falling-edge launches.
   * - R20
     - CI had used about 10,800 CPU seconds before extraction, 90 minutes on a 2-core machine.
     - minor
     - A budget of 6,000 s of user CPU time for ``.ci/run`` with the drawn core and 7,000 s with the model and flow: transient decks at ``reltol = 1e-3``, ``zero`` at three conversions, start from rest, the model stepped once a conversion.
     - ``.ci/run`` on a clean clone of ed77cf5 took 5,002 s of user CPU time with the drawn core, on a clean clone of fb173af, with the model, the Allan record and the flow, 6,333 s, and on a clean clone of 7ad21fa, with the pin, the references and their benches, 5,996 s and 984 s of wall time on eight cores, after ``zero`` and ``inl`` were shortened, 5,781 s on 5d6cb3b and 5,204 s on 721a9bf (README, Run times); the tolerance document named under R6.
   * - R22
     - Cdum returned to ``vss`` while the electrode returned to ``vcm``: a 1 mV step between them during integration moved ``int`` by 9 mV on the extracted core, about 180 pA, and no bench could see it while both were node 0.
     - serious
     - Cdum's bottom plates on ``vcm`` in the schematic and the array; the electrode returns to a solution source of its own, which feeds ``vcm`` and ``vpark`` through 10 kOhm each, and every bench reads the sample as ``out`` against ``vcm``. The pad sits over a plate on the guard and the ``in`` wire runs between ``vpark`` shields, so their capacitance follows the solution too. S1d leads S1 by half a cycle, because S1d's edges kick ``vcm``.
     - ``reference`` (1 mV step during integration, our row ``reference_step``, within 1 pA at every corner; 198 pA before the change, -1.8 pA with the pad on ``vss``): -0.11, 0.69 and 0.14 pA at slow, tt and fast in the CI run of 7ad21fa; ``zero`` and the residual offset (README, Results); the stretch row at 27 C is open ("Design failures", input error at 27 C).
   * - R23
     - The Metal4 line from ``int`` along ``dum`` balanced Cf's fringe only when Cp equals Cdum: +0.83 % of gain at 40 pF of electrode capacitance.
     - serious
     - The line is removed, ``dum`` has the same ``vss`` shields and Metal5 sheet as ``sum``, and Cf's fringe onto its own ``int`` plate counts as part of Cf.
     - ``core`` (our row ``core_charge_gain``): -0.269, -0.249 and -0.294 % at tt, slow and fast in the CI run of 7ad21fa, Cf's fringe now counted as Cf. Recorded once at tt on copies of the core bench with the 200 fC pulse moved to 60 us, where ``int`` has settled (tree of b994bca, extracted core): -0.19 % at 10 pF and +0.05 % at 40 pF, against +0.01 % and +0.83 % with the line.
   * - R24
     - The wires between blocks carried no load, and 50 fF on ``phi1d_h`` alone moved ``zero`` by 1.3 pA; the input pair's well had no capacitance in the extraction.
     - serious
     - Every net between blocks carries a load estimated from the floorplan in ``muna_channel`` (``phi1d_h`` and ``phi2_h`` 33 fF across the core, ``phi1_h`` and ``rst_h`` 5 fF), and the input pair's n-well loads the core's new ``tail`` port with 70 fF. The wake reset is two cycles shorter.
     - ``zero`` and the residual offset at fast with the loads (README, Results); ``wake`` prints the start with the clock 5 % slow (our row ``wake_start_slow_clock``): 17.89 us at every corner in the CI run of 7ad21fa, and 16.99 us at 1 MHz.
   * - R25
     - The Allan tool reported the record's last point as its minimum, accepted a record cut inside its last line, identified the noise type from 30 averages, and ended a constant record in a traceback.
     - serious
     - The minimum is searched only where the estimate has at least 10 degrees of freedom or tau is at most an eighth of the record, with its 95 % bounds; a record ends with a count line, and a cut last line, a missing end line, a count mismatch or a value beyond 1 uA fails; the noise type is taken from at least 1000 averages; a constant record gives a clear error; the tool prints where the curve flattens.
     - Cases in ``tests/cases/`` and their tests, and a seeded coverage test (195 of 200 white records inside the bounds at the longest admitted tau, 165 with the old rule) in ``make test-tools``; ``allan``: 6.80 fA at 115 s, bounds 4.80 to 11.67 fA, the curve flattening near 140 s, in the CI run of 7ad21fa.
   * - R26
     - The latch check could not fail: ``read_slang`` turns an incomplete decode into a combinational loop, not a latch.
     - serious
     - ``check -assert`` after ``synth`` in ``make synth-ctrl``.
     - ``make synth-ctrl`` in ``make test``; recorded once: a copy of the RTL without the decode's default assignment stops with 8 problems (logic loops on the switch decode) and passes without ``check -assert``.
   * - R27
     - The controller bench never cleared the controller while the settle-reset flop was set.
     - minor
     - The bench drops ``en`` in both halves of every cycle of one conversion (110 drops), with the clock stopped high in the first half and low in the second, in a conversion that trips, and checks that every output clears.
     - ``controller``; recorded once: with the settle-reset flop cleared by ``rst_n`` alone the bench gives 14 failures, where the old bench gave none.
   * - R28
     - The flow's setup figure was the asynchronous bound, and ``ovr``'s first flop was unconstrained.
     - minor
     - The flow prints the clocked setup slack (register to register and the output budget) and the asynchronous bound's slack apart, ``ovr`` has an input delay, and the bench stops on any unconstrained endpoint.
     - ``flow`` (rows ``flow_setup`` and ``flow_async``): clocked setup 18.8 ns, asynchronous bound 8.66 ns, hold 0.105 ns, no unconstrained endpoint, in the CI run of 7ad21fa.
   * - R29
     - Smaller points: ``cosim_smoke.sp`` asserted nothing; the model's agreement row could not see its 2 to 3 pA of leakage against the channel's zero error; the ``azo`` budget left out the wire and the buffer's input; ``core_sum_dum_ground`` counted the gate terms; ``doc/crossings.md`` spoke of one-cycle gaps; the error budget put the OTA's noise at ``int``.
     - minor
     - ``cosim_smoke.sp`` is removed, because every channel bench runs the controller under ``d_cosim``. The model's leakage comes from one conversion's phases with no current, stepped by sources in its block run, and the model bench compares the zero-current samples (our row ``model_agreement_zero``). The other points are mended in the error budget, the README and the crossings generator.
     - ``model``: 0.48, 0.24 and -0.11 pA at tt, slow and fast in the CI run of 7ad21fa; the README's Layout section (wiring figures of ``sum`` and ``dum``); "Error budget"; "Crossing runs" made again by ``make crossings``.
   * - R30
     - The kit's pad cells would push CI past its budget: 60 transistors a pin made a short channel transient 2.6 times slower.
     - serious
     - In ``muna_pin`` the kit cell's clamp banks are merged into single devices with the kit's fingers and junctions, its diodes into kit stripes with ``m``, and its secondary stage into a third stripe each way, whose own node had made the channel transients several times slower.
     - ``pin`` (our row ``pin_merged_agreement``, within 10 % of the kit's full cell at fast and 70 C): 0.007 % in the CI run of 7ad21fa; ``zero`` timed before the pin (62 to 78 s a run at tt) and after it (74 s with three conversions, 54 s with the two it now runs).
   * - R31
     - The macro could not meet 0.06 mm2 with the controller on its flow die.
     - serious
     - The drawn macro is the next piece of work; nothing of it is built here.
     - Not covered yet; the budgets stand in the plan.
   * - R32
     - With Cdum on ``vcm``, the ``vcm`` line's noise reaches the island.
     - serious for the noise goal
     - The noise estimate names the ``vcm`` line's term, and the datasheet states the source impedance that its figures assume (10 kOhm for ``vcm`` and ``vpark``).
     - ``noise`` prints ``vcm_pa``: 2.96 pA at tt, 2.84 pA at slow and 3.09 pA at fast (``signoff sim`` on the tree of 17e8bbd).
   * - R33
     - Parked electrodes would return their current into the node the island follows.
     - serious
     - ``vpark`` is a pin of its own and takes the park switch and the guard's feed; ``vcm`` carries only Cf', S2d, S4, Cdum, the dummy's off stack and the local capacitor.
     - The crosstalk bench comes with the four inputs; here ``reference`` steps ``vcm`` and ``vpark`` together.
   * - R34
     - Every zap passes through the diodes between ``in`` and the guard, and a diode whose well sat on ``in`` would put a junction to the substrate on ``in``.
     - serious
     - Two 70 um2 diodes, a p+ on ``in`` in an n-well on ``grd`` and an n+ on ``in`` in an isolated p-well on ``grd``, so ``in`` has junctions to ``grd`` alone besides the switches' drains; the kit's primary protection sits on ``grd``.
     - ``pin`` (our row ``pin_leakage``, within 1 pA at fast and 70 C with ``in`` 10 mV from ``grd``): 0.079 pA in the CI run of 7ad21fa; the planted fault ``pin_diode_well`` (the n+ diode in the plain substrate) fails it with about 800 pA.
   * - R35
     - In power-down a flowing electrode sat a diode drop from its working point.
     - minor
     - A stacked park switch from ``in`` to ``vpark``, closed in power-down from the ``vdd`` side by ``pd``, with a matched off stack on the dummy input in the core.
     - ``supply`` (our row ``powerdown_hold``, within 20 mV through a power-down with 10 nA): 0.07 to 0.09 mV in the CI run of 7ad21fa; the wake rows with the park switch (README, Results).
   * - R36
     - S1d's half-cycle lead over S1 left ``dum`` on Cf' alone while S1 was closed: 20 mV of ripple at 7.3 kHz spread 1 nA samples from 862 to 1122 pA, and the island's kT/C reached Cp (about 18 pA rms by calculation).
     - serious
     - S1 and S1d switch on the same edges wherever both switch; S1d still closes alone for the island's reset. The noise script takes its phase order from a table of the controller's switch states and stops on an order that it does not model.
     - ``ripple`` (our row ``supply_rejection``, within 10 pA at tt): 1.04 pA in the CI run of 4a8dea0; the planted fault ``s1d_lead`` (the lead put back) fails it with 34.6 pA (``signoff sim`` at tt on the tree of 9053c71); ``tests/tools/test_ctrl_phases.py`` holds the noise script's table to the RTL in Icarus.
   * - R37
     - The stretch row at 27 C missed at -2.49 pA because the bench fed ``vcm`` through 10 kOhm.
     - serious for the row
     - The fixture feeds ``vcm`` through 1 kOhm and ``vpark`` through 10 kOhm; the datasheet states 1 kOhm up to tens of MHz as the requirement on the chip's reference.
     - ``zero`` (stretch row ``input_leakage_typical``): 0.17 pA at tt in the CI run of 4a8dea0 (``reltol = 3e-4``, where ``1e-3`` carried 1.7 pA of numerical error); datasheet, section Connecting MUNA.
   * - R38
     - The reference row read the third sample less the second, mostly the drift between conversions.
     - serious
     - The step's effect is the stepped third sample against the third sample of the same deck without the step, run side by side; the no-step figure is printed beside it. The wire from the pad to S1 runs between ``vss`` shields, which balances the dummy island's array wiring to ``vss`` (1.05 pA between ``vpark`` shields).
     - ``reference`` (our row ``reference_step``, within 1 pA): -0.11 to 0.29 pA over the three corners in the CI run of 4a8dea0, the no-step third sample printed as ``quiet_pa``.
   * - R39
     - An electrode other than 10 pF breaks the input error.
     - serious
     - The runs of R47 found a settling residual, not a common-mode conversion. S2d opens half a cycle ahead of S2 on a gate line of its own, the settle lasts 6.5 us after S2 opens (a 60-cycle conversion), and the OTA runs at twice the bias density.
     - ``zero`` (our rows ``input_leakage_electrodes``, 5 and 50 pF at 70 C at every corner, and ``residual_offset_50pf``): 1.01 to 2.66 pA over the six runs and a mean less and plus 3 sigma of -0.60 to 5.88 pA at 50 pF in the CI run of b54e3a9; the curve against Cp from ``make electrode`` in the datasheet, section Electrode range.
   * - R40
     - ``in`` held junctions to ``vss`` (the NMOS drains of S1A and the park switch), which a negative zap finds before the protection.
     - serious
     - S1A and the park switch's outer device sit in isolated p-wells on ``grd`` (kit isolbox); S1DA and the dummy's off stack are matched on ``grd``. The kit's rules accepted an hv NMOS in the isolbox.
     - ``signoff run signoff/muna_core.toml`` (DRC, LVS with the bodies on ``grd``); the junctions on ``in`` listed in the datasheet, section Electrode pin and ESD; ``pin`` with a -1.33 A pulse of 10 ns (figures ``zap_*``).
   * - R41
     - The demo ran without its controller from a path with capitals and exited 0.
     - serious for users
     - The controller's image is named through a link in the demo's run folder, and the demo stops when it reads no sample.
     - ``make demo`` from a clone at ``/tmp/CapsCheck/MUNA`` with an empty HOME read all five samples in 103 s (README, Run times).
   * - R42
     - The controller bench dropped ``rst_n`` once, so flops cleared by ``en`` alone passed.
     - minor
     - ``rst_n`` falls in both halves of every cycle of a tripping conversion, with the clock stopped high and low, as ``en`` does.
     - ``controller``: 0 failures on the RTL; on copies, ``clear_n = en`` gave 16,286 failures (134 with the old bench) and a settle-reset flop that ignores ``rst_n`` gave 14 (0 with the old bench).
   * - R43
     - The Allan minimum was the last admitted averaging time on every white record.
     - minor
     - The tool prints ``min_at_edge`` and says when its least value is the last admitted point; the README and datasheet state the admission rule as it is run (at least 10 degrees of freedom, or tau at most an eighth of the record).
     - ``tests/tools/test_allan.py`` (white records give 1, a record that turns up inside the range gives 0); ``allan``: 6.64 fA at 115 s with ``min_at_edge = 1`` in the CI run of 4a8dea0.
   * - R44
     - ``model_agreement_zero`` compared the block run's own conversion with the channel, which the model repeats by construction.
     - minor
     - The row is reworded as what it checks: the block run's zero-current conversion, which the model repeats, against the channel's first conversion under the controller. Compared on the second conversion, which no parameter came from, it read -1.14 pA at slow against 1 pA, because the model holds one leakage for every conversion.
     - ``model`` (our row ``model_agreement_zero``): 0.16, -1.16 and 1.01 pA at tt, slow and fast in the CI run of 4a8dea0, missed and open in ``signoff/pending`` since the switch wells moved onto ``grd``; the second-conversion comparison in the CI run of 6038f81 ("Design failures").
   * - R45
     - ``ripple`` read two samples at one phase, and the fixture's reference moved with ``vdd``.
     - minor
     - Five samples at 7.3 kHz, whose phases spread over two ripple periods, against the same deck without ripple; the reference mirror's diode hangs from a copy of ``vdd``, so ``ibias`` holds.
     - ``ripple`` in CI (R36); ``make ripple`` at 1, 10 and 100 kHz in the datasheet.
   * - R46
     - The extracted clock loads were not reported, the crossing document mislabelled its netlists, the plots and README were hard to use, and the datasheet lacked what an integrator needs.
     - minor
     - Extracted ``phi1_h`` 14.41 fF and ``phi1d_h`` 14.59 fF in the core (README); ``doc/crossings.md`` names each run's netlist; the pattern plot marks flagged samples, the noise plot gives current density at ``in``, the layout plot names its run; the two commands stand after the results table; the datasheet's section Connecting MUNA.
     - ``tests/tools/test_crossings.py``, ``tests/tools/test_plots.py``; the documents.
   * - R47
     - At 50 pF the settle phase was too short for either proposed cure.
     - serious
     - The mechanism was settled first with ``zero`` at tt at 5, 40 and 50 pF, one change at a time (document "Design failures", The dummy input cancelled only at 10 pF): a longer settle and S2 and S2d without charge removed the error and S4's edges did nothing. The settle now lasts 6.5 us after S2 opens. Half-size dummies on S2 and S2d cut the 50 pF error only by a third and are not used; S2d leading S2 by half a cycle takes its place.
     - ``zero`` as R39; ``wake`` (our row ``wake_first_sample_50pf`` at slow): 0.52 % in the CI run of b54e3a9; the planted fault ``s2d_driver`` (S2d's shifter fed from ``rst``) fails that row (1.29 % in the same run).
   * - R48
     - An input common-mode feedback would be broken whenever S2d holds ``dum``.
     - serious, if that cure is chosen
     - Not built, because the runs of R47 showed no common-mode conversion: S4's edges had no effect and the 5 pF error kept its positive sign.
     - None; the ``loop`` bench now also runs at 5 and 50 pF on request (``--at cp=``), 74.25 deg at tt at both on the tree of 1689330.
   * - R49
     - Copying the offset row's structure to two more electrodes would blow CI's budget.
     - serious
     - The rows are chosen for cost: six runs of ``zero`` at 70 C (5 and 50 pF at three corners), twenty mismatch samples at 50 pF at tt, and one ``wake`` run at slow with 50 pF. The fixture's clock no longer passes through a kit buffer, whose edges had taken two thirds of every channel run's time steps (document "Design failures", CI ran over its CPU budget).
     - ``.ci/run`` on a clean clone of b54e3a9: 4,315 s of user CPU time against 8,000 s (README, Run times); the run of ce97c6c had taken 9,870 s.
   * - R50
     - The noise budget used the 1 kOhm of ``vcm`` as a noise figure.
     - serious for the noise goal
     - The noise bench keeps MUNA's own terms (``own_pa``) apart from the reference's (``vcm_pa`` at the 1 kOhm's own 4.07 nV/sqrt(Hz)) and prints the sample noise per nV/sqrt(Hz); the datasheet states the density that each figure assumes.
     - ``noise`` and ``tests/tools/test_noise.py``: 8.56 pA of MUNA's own and 1.36 pA of the line at tt, 0.334 pA per nV/sqrt(Hz) (the CI run's ``allan`` bench, which repeats the estimate).
   * - R51
     - A second diode stage behind a series resistor would protect nothing, since ``grd`` sits a drop below ``vss`` in a negative zap.
     - serious
     - No second stage; ``in`` holds junctions to ``grd`` alone (R40).
     - As R40.
   * - R52
     - The datasheet overclaimed: a switched ADC load, a one-time gain calibration at any electrode, one power-down current.
     - minor
     - Datasheet states conditions.
     - None: no bench runs a switched load, the gain with other electrodes at slow, or power-down from power-up.
