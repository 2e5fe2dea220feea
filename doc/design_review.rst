.. ---------------------------------------------------------------------------
.. design_review.rst  review findings, their cases, fixes and coverage
.. ---------------------------------------------------------------------------

==============================
epoch-arcs design review table
==============================

1 Findings of the plan review
=============================

The first review of the plan came before any design work, and looked at ordinary operation, at limits and errors, and at budgets. The table gives each finding with its failing case, the fix that the project carries, and what covers it now. A finding whose part is not built yet points at its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The CI sample built only R cells, while the signoff configurations named all flavours and corners, so signoff stopped on missing libraries and every L and SL cell failed ``present``.
     - high
     - Two pairs of configurations. ``signoff/sample-fresh.toml`` names exactly the fresh cells and corners that CI characterises (the five R cells at ref_tt_0p70v_25c and fresh_tt_0p70v_100c), ``signoff/sample-aged.toml`` the aged ones (INVx8, NAND4xp25 and MAJIxp5 in R at aged_tt_0p70v_100c, on the aged netlists by the ``netlist`` key, with ``unlike_kit`` giving its reason), and ``signoff/release-fresh.toml`` every written cell in the three flavours. signoff judges every cell of a configuration at each of its corners, so the fresh 100 C corner carries all five sample cells.
     - ``signoff run signoff/sample-fresh.toml`` and ``signoff run signoff/sample-aged.toml`` in ``.ci/run``, and ``signoff run signoff/release-fresh.toml`` in ``make release``. ``release-aged.toml`` waits in ``epoch-arcs:configurations:release-aged``.
   * - R2
     - The cache digest hashed the first line of ``ngspice -v``, a row of asterisks, so an upgraded simulator would hit every old entry.
     - high
     - The digest holds the whole ``ngspice -v`` output, the SHA-256 of the ngspice binary, the workers' ``.spiceinit``, the compiled device model and the command line that starts ngspice.
     - ``Cache.TwoVersionTextsGiveTwoDigests`` and ``Cache.BinarySpiceinitOsdiAndLaunchEnterTheDigest``.
   * - R3
     - One window per table priced every point at the slowest, and the 0.50 V part of the sample overran the CI budget.
     - high
     - ``decks/arc.sp`` gives each point its own windows from the point run before it, and doubles a window that has not let the output settle within 1% of the rail.
     - The CI run, which characterises both 0.50 V corners of the sample, and ``FourSupplies/StepRule`` (four corner points of NAND2xp5 A to Y at each supply). ``tests/cases/probes/window_saving.sh`` measured one whole 0.50 V table (NAND4xp25 A to Y): per-point windows simulate 110.8 ns against 324.7 ns for one window (section 5.5 and 8 of the datasheet).
   * - R4
     - One scalar derate left 5% at both ends of NAND4xp25 A to Y rise at 0.50 V, and three diagonal check points could not see it.
     - high
     - A derate pair (factor and slew term) fitted with the check's own weights, checked at the middle of every interval of every table (48 points at 0.70 V, 54 at 0.50 V), read back from the written library. The single factor is written beside it and misses by 6.9% to 27.6%.
     - ``epoch-arcs derate-check --pending signoff/pending`` in ``.ci/run`` at both aged corners; ``DerateFit.*``, ``DerateCheck.*``, ``Bilinear.*`` and ``DerateReadBack.*``. Six pairs miss by 5.1% to 5.7% and stand dropped in ``epoch-arcs:derates:*``.
   * - R5
     - A rise and fall derate swap planted before the check was off by only 4.2% and passed.
     - medium
     - The check reads the derates back from the written library, and the fault patches the writer on the arc that the check's rule prints (MAJIxp5 C to Y at aged_tt_0p50v_100c, 76.25 ps past the bound and both residuals).
     - The fault ``derates_exchanged`` in ``signoff/sample-aged.toml``; ``SwapCandidate.WidestMarginInBothOrdersAndNoneFails``.
   * - R6
     - A CMake tree copied into signoff's fault folder still points at the original sources.
     - high
     - A fault configures a fresh tree in the copy through ccache. The main build already runs through ccache with ``CCACHE_BASEDIR`` at the root and the cache under ``build/`` (``scripts/setup.sh``).
     - The MAJIxp5 side-input fault of ``signoff/sample-fresh.toml``, whose command ``scripts/fault-check.sh`` configures ``build/fault`` in signoff's copy through ccache and then characterises MAJIxp5. The other faults wait in ``epoch-arcs:faults:*``.
   * - R7
     - A 2 ps step moved an 8.26 ps delay by 0.72%, over a 0.2% rule.
     - medium
     - The rule is 0.2% or 0.1 ps, whichever is larger. Each point's maximum step later became a share of its own time scale (datasheet section 4.1).
     - ``FourSupplies/StepRule.HalvingTheRuleHoldsDelays`` at 0.50, 0.63, 0.70 and 0.77 V at the conditions of their corners, smallest and largest slew and load, and ``StepRuleClamp.*``.
   * - R8
     - The template's loads gave INVx8 one eighth of its range and the small cells twice their limit.
     - medium
     - Each table takes ``index_1`` and ``index_2`` from the same cell's own shipped table, and ``max_capacitance`` is the last load index.
     - ``KitLiberty.Grids``, and signoff's reference check, which compares all 49 entries of each INVx8 table with the kit.
   * - R9
     - The kit gives FAx1's SN arcs a default group but not XOR2xp5's, so a plan that copied the kit's habit would fail its own comparison.
     - medium
     - Every arc with several states gets a default group that holds the slowest state at each point, with that state's slew.
     - ``Writer.SlowestStatePicksTheGreaterAtEachPointInBothOrders`` and ``Writer.GroupsPinsAndUnits``, and ``epoch-arcs compare-kit`` in ``.ci/run`` on the six cells in three flavours, with XOR2xp5's default groups and FAx1's CON to SN groups listed in ``tests/cases/kit_differences.toml``.

2 Findings of the second review
===============================

A second reading of the plan gave four cases. Each was held against the built design with the shortest simulation that shows it, where one could run. The probes are in ``tests/cases/probes/run.sh``, and the figures below come from one run of that script.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - S1
     - FAx1 SN timing is characterised with CON carrying the same load as SN. With B=1 and CI=0, A rising gives an SN delay of 36.6 ps with 0.72 fF on CON and 358.8 ps with 46.08 fF on CON (probe run), so a table read at the SN load alone can be ten times short.
     - high
     - Holds, and is measured. The fix first planned, CON to SN groups beside the direct ones, was withdrawn by T1, whose fix is built: in the CI run of commit 017c632, A rising with B=1 CI=0 gave SN 358.79 ps in ngspice and 36.64 ps in OpenSTA with 46.08 fF on CON and 0.72 fF on SN.
     - ``epoch-arcs unequal-loads`` in ``.ci/run`` (R) and ``make release`` (R, L, SL); ``epoch-arcs:cells:FAx1_ASAP7_75t_R``, ``_L`` and ``_SL`` and ``epoch-arcs:arc-kinds:fax1-con-to-sn``.
   * - S2
     - At 0.50 V and 100 C, legal loads give output slews far beyond the last slew index. NAND4xp25 A to Y at 320 ps and 23.04 fF gives a 1109 ps fall slew and a 605 ps rise slew (probe run), against a last index of 320 ps.
     - high
     - Fixed at the reference corner, where it held too (INVx8 rose in 456 ps and NAND4xp25 fell in 572 ps at ``max_capacitance``). The slew index of a library is doubled until it covers the greatest output slew at the heaviest load of every cell, and ``max_transition`` stands on every input at the last slew. At ref_tt_0p70v_25c the doubled index ran to 1280 ps, because AOI211xp5 A1 to Y rises in 609 ps at 320 ps and in 657 ps at 640 ps. Since A4 the index steps by the square root of two and runs to 905.1 ps there, 1810.2 ps at 0.50 V.
     - ``ExtendSlews.*``, ``WriterRanges.ExtendedSlewIndexGetsItsOwnTemplate``, ``SlewRange.*`` and ``epoch-arcs slew-range`` on every written library in ``.ci/run``. The 0.50 V grid waits in ``epoch-arcs:corners:slew-range-0p50v``.
   * - S3
     - With every pin probability at 0.5 every PMOS of a flavour gets one shift, so a netlist writer that pairs shifts with the wrong devices would pass every check.
     - medium
     - The fix first planned, the second route under unequal pin probabilities, was narrowed by T3, whose fix stands. The second route runs under both the configured probabilities and ``tests/cases/unequal_probabilities.toml`` (no two pins of a cell alike), with each device's DELVTRAND from the table of gate-low states read off the netlist (``tests/cases/gate_low.toml``).
     - ``epoch-arcs second-route`` in ``.ci/run`` (five R cells, both probability sets, 0.5%), the pairing check of T3, and the faults ``shift_on_nmos`` and ``sign_flipped`` in ``signoff/sample-aged.toml``.
   * - S4
     - The cache stored parsed measurements, so a corrected parser would keep serving old values from a warm cache.
     - medium
     - Fixed. The cache stores the raw ngspice output, and every hit is checked and parsed again by the current code.
     - ``Pool.SecondRunHitsTheCacheAndFailedRunIsNotStored`` and the second cached run in ``.ci/run``.

3 Findings of the third review
==============================

The third review read the changes of the second, with short probes in ngspice and OpenSTA on FAx1_R at 0.70 V and 25 C. Its four findings stand below with what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - T1
     - OpenSTA reads the kit's CON to SN groups with "Warning 1212: timing group from output port", one per group, and the specification allows no warning. A ``related_output_pin`` table is read cleanly, but OpenSTA takes the other output's load as zero (4.1 ps whether it carries 1 fF or 50 fF).
     - high
     - Built. FAx1 is characterised with both outputs at the table load, as signoff simulates it, into a candidate library per flavour that ``signoff run signoff/fax1-candidate.toml`` signs off, and checked at 46.08 fF and 0.72 fF on its two outputs both ways round in OpenSTA against ngspice, with the 10% bound of a timed path. It misses in every flavour (24 of 48 cases; worst +197.18% for R, +181.32% for L, +166.83% for SL), so it stays out of the libraries. The kit's CON to SN groups are a listed kit difference.
     - ``epoch-arcs unequal-loads --pending signoff/pending`` and ``signoff run signoff/fax1-candidate.toml`` in ``.ci/run`` (R) and ``make release`` (all three), ``UnequalLoads.*``, ``StaOutput.*``, ``OpenSta.*``, ``KeptOut.*``, ``CompareKit.RealCellsGiveExactlyTheListedDifferences``; the open rows ``epoch-arcs:cells:FAx1_ASAP7_75t_R``, ``_L``, ``_SL`` and ``epoch-arcs:arc-kinds:fax1-con-to-sn``.
   * - T2
     - An ideal source on CON at the vector of the kit's ``when`` made ngspice's operating point fail every stepping method and fall back to a transient solve: 32 s to 219 s a transient, with no time-out in the pool.
     - high as planned, moot after T1
     - No deck drives an output. The arc and pin capacitance decks drive inputs only, and every output carries only its load. A run in which ngspice notes that it started a transient operating point fails with the cell, arc, state and point named, and is not stored.
     - ``Measure.TransientOperatingPointFallbackFailsWithThePointNamed``. The kit's 10 micro-ohm resistors in FAx1 brought the same fallback with no source on an output (B1).
   * - T3
     - Under p = (0.9, 0.5, 0.1) FAx1's PMOS gated by CON has the duty of the four gated by B, and duties 0.7 and 0.9 give shifts of 9.15% and 9.56% of Vth0, which move a delay by 0.45% to 1.0% at 0.50 V, at or under the second route's 0.5%.
     - medium
     - Pairing is checked in the written aged netlist against a table of gate-low states read off the netlist, within 0.1%, and a planted fault rotates the shifts. Under the configured probabilities the check reads the netlists that the sample characterised. Under ``tests/cases/unequal_probabilities.toml`` it rediscovers the five R cells, writes their aged netlists with the product's writer and pairs them. Under ``make release`` it pairs the five cells in R, L and SL and FAx1_R at aged_tt_0p50v_100c, from a table of 90 rows that ``tests/cases/gate_low.py`` writes with a switch-level evaluation of its own. In a probe with the shifts rotated, the second route moved XOR2xp5's A to Y rise by 0.27%, under its 0.5%, while pairing failed on four of five cells, as T3 foresaw.
     - ``epoch-arcs pairing`` in ``.ci/run``; ``Pairing.*`` (just past and just under 0.1%, a missing and an extra source, a source off its own gate, a garbled line); ``Duty.DiscoveryAgreesWithTheGateLowTable``; the faults ``shifts_rotated`` and ``stress_on_gate_high`` in ``signoff/sample-aged.toml``.
   * - T4
     - A doubled slew index gives 9 x 7 = 63 points, and one row more gives 70, which the pool's 64-point limit refuses.
     - medium
     - A table is split into decks by slew rows, as many rows a deck as the limit allows, each deck cached on its own. The rows that extend the index are measured in decks of their own after the kit's rows, each starting from the measured row before it.
     - ``RowDecks.RowsFillDecksUpToThePointLimit``, ``RowDecks.OneRowOverTheLimitFails`` and ``Characterise.TableSplitByRowsMatchesOneDeck`` (a table split into three decks against one deck, within 0.2% or 0.1 ps).

4 Findings while building FAx1
==============================

Building FAx1 at the reference corner showed four faults of the built design and one of a first draft of the OpenSTA script. Each stands below with the case that shows it, its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - B1
     - The kit's FAx1 holds two resistors of 10 micro-ohm (``r16`` and ``r19``, one in each of two parasitic subcircuits). With them ngspice found no operating point by dynamic gmin, true gmin or source stepping at A=0 B=0 CI=1, A=0 B=1 CI=0 and A=0 B=1 CI=1 under the default options, and at A=0 B=0 CI=1 under the decks' options, and fell back to a transient operating point that took 100 s with gear integration. Every FAx1 deck in those states would fail, as T2 requires. Raising those two resistors alone to 0.05 ohm let the operating point converge directly (probe runs).
     - high
     - Fixed. The prepared netlist raises every resistor under 0.05 ohm to 0.05 ohm, as the netlist that signoff simulates does; the kit's other cells hold resistors of 0.031 ohm, which move by 0.02 ohm. A resistor with no usable value stops the preparation.
     - ``PrepareForNgspice.ResistorsUnderTheLeastAreRaisedAndOthersKept``, ``PrepareForNgspice.ResistorWithNoUsableValueFails``, and FAx1_R characterised under ``make release`` (in CI until design review E1) with no fallback to a transient operating point.
   * - B2
     - The arc deck judged settling by the arc's own output alone. In a cell with two outputs the other can still be moving when the input falls: FAx1's SN waits for CON, so the falling edge of a CON arc could start before SN had settled, and the table would not start from a steady state.
     - medium
     - Fixed. Every output must sit within 1% of the supply of its level from the truth table when the input falls and at the end, and the arc's own output must be at the other rail when the input falls whatever the truth table says, so that a non-sensitising state is still refused. A window doubled at one point stays doubled for the points after it.
     - ``ArcDeck.EveryOutputIsHeldToItsLevelAndARetryTakesAShorterStep`` and ``Characterise.NonSensitisingStateIsRefused``.
   * - B3
     - FAx1_R CI to SN with A=1 B=0 at 2560 ps and 23.04 fF stopped with "timestep too small" at 6.325 ns, the start of the falling ramp, under the decks' options and again under the looser retry options (``trtol=7 itl4=100 vntol=1e-5``); with either window 1% longer or shorter it ran through.
     - high
     - Fixed. The retry runs with the looser options and a tenth of the maximum step (0.2 ps), as signoff runs its own a second time with a shorter step; the point above then ran through in 45 s. A second stop still fails the point.
     - ``ArcDeck.EveryOutputIsHeldToItsLevelAndARetryTakesAShorterStep`` (the retry's step in the deck) and FAx1_R characterised under ``make release`` (in CI until design review E1).
   * - B4
     - A first draft of ``sta/arrivals.tcl`` set ``sta_cond_default_arcs_enabled`` to 0 so that a state's own group would time the path. OpenSTA then dropped every timing group without ``when`` of the cell, and the made-up cell's Z = !A had no path at all.
     - medium
     - Fixed before use. The script leaves the variable alone: with every side input held, the case analysis makes one ``when`` true and OpenSTA times the path by that group alone, and the default group times neither arrival.
     - ``OpenSta.HeldSideInputPicksTheStateGroup`` (held high, held low, and nothing held, where the latest arrival is the default group's).
   * - B5
     - The arc deck timed each output edge from the output's first crossing of a threshold. FAx1_R SN with A=0 B=1 dips to 0.62 V, 89% of the supply, when CI falls and CON has not yet risen, then recovers to 0.685 V and falls for good. The fall slew at 20 ps and 0.72 fF was timed from the dip's 90% crossing: 45.9 ps against 23.4 ps for the edge itself, and ``signoff run signoff/fax1-candidate.toml`` failed the default group's fall slew of CI to SN (+75.7%).
     - high
     - Fixed. Every output crossing, for delays and slews, in the arc deck and in the loads deck, is the last one in the edge's window: before the input falls for the first edge, after it for the second. An output with no dip is timed as before.
     - ``ArcDeck.LastCrossingTimesTheEdgeAndNotTheDipBeforeIt`` (that point, its fall slew between 15 and 30 ps), ``ArcDeck.DelayMeasureTakesTheLastCrossingInEachWindowAndRefusesOtherEdges`` (the one delay measure of both decks) and ``signoff run signoff/fax1-candidate.toml`` under ``make release`` (in CI until design review E1).

5 Findings while building the ageing model and the derates
==========================================================

Building the thresholds, the aged netlists, the 100 C corners and the derates showed one limit of the signoff configurations, one slip in the plan's constants, a settling margin of the arc deck's first point and derates that miss in the last slew interval. Each stands below with its case, fix or reason for none, and coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - A1
     - signoff judges every cell of a configuration at each of its corners. With fresh_tt_0p70v_100c added to ``signoff/sample-fresh.toml`` for INVx8, NAND4xp25 and MAJIxp5 alone, AOI211xp5 and XOR2xp5 would fail ``present`` at that corner.
     - medium
     - Fixed. The fresh 100 C corner carries all five sample cells (``[sample.cells_at]`` in ``config/asap7.toml`` narrows the aged corner to three), at the cost of two more cells' decks in CI (section 8 of the datasheet gives the step's time).
     - ``signoff run signoff/sample-fresh.toml`` in ``.ci/run``; ``ConfigAgeing.AgedCornerCarriesThreeCellsAndEveryPinHalf`` and ``ConfigAgeing.CellsAtAnotherCornerOrCellFail``.
   * - A2
     - The plan gives B = 3.6596e-3 for 3% recovered in five years, but 0.03 / log10(1.5768e8 s) is 3.65953e-3, so a constant typed from the plan would differ from its own definition in the fifth digit.
     - low
     - Fixed. B is computed from its definition and never typed in; the recomputed 8.642% does not move at four digits either way.
     - ``Nbti.StatedFiguresRecomputed`` (B to 5e-9) and ``Nbti.ShiftAtDutyOneTenthAgainstAHandCalculation``.
   * - A3
     - The arc deck's first point takes its windows from the 20 ps first guess. For NAND4xp25 A to Y (B=1 C=1 D=1) at 0.50 V, 100 C, 5 ps and 0.36 fF, Y sat 4.46 mV (0.89% of the supply) from the rail at the end of the first window, inside the 1% settling test, and the following rise was timed 0.12 ps (0.82%) earlier than with a window long enough to settle fully (14.81 against 14.93 ps). Every other point of the table agreed within 0.009 ps.
     - low
     - Fixed. The first point of every deck is run once to learn its delays and slews and then measured with windows made from them, and a doubling while learning does not carry on to later points. At a 0.2 ps step the measured rise is 14.9548 ps against 14.9557 ps with 2 ns windows; the learning run alone gives 14.8237 ps. At the decks' 2 ps step, runs whose windows differ move this rise by up to 0.01 ps through the time grid alone.
     - ``Characterise.FirstPointLearntAgreesWithAFullySettledRun`` (0.01 ps, and the learning run alone must miss by more than 0.05 ps), ``Measure.LearningRunComesFirstAndOnce``, and ``tests/cases/probes/window_saving.sh``, which exits 0 in its run at commit 77beb92 (every delay of the table within 0.0079 ps of one window for the table).
   * - A4
     - At 0.50 V the slew index doubles from 1280 to 2560 ps, and five rise derates miss at the middle of that interval (1810 ps) by 5.1% to 5.7%, the prediction short of the aged run; at 0.70 V one fall derate misses by 5.18% at 905 ps.
     - medium
     - Fixed. The slew index now steps by the square root of two past the kit's last slew. On that grid all six pass (-4.37% to -4.59%), and their rows have left ``signoff/pending``; ``reports/derates.md`` sets each beside its earlier figure.
     - ``epoch-arcs derate-check --before reports/derates.doubled-grid.md`` under ``make release``, ``epoch-arcs derate-check`` in ``.ci/run``, and ``ExtendSlews.OnePicosecondEitherSideOfCovering``.

6 Findings of the fourth review
===============================

The plan was changed for the release at 100 C, for the slew grid and for the timed path, and a fourth review read it with probes in ngspice, OpenSTA and signoff. Its five findings stand below with the project's status for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - U1
     - The kit's FAx1_R as a one-cell library fails signoff's liberty check on seven OpenSTA "Warning 1212: timing group from output port" complaints. A 'tool:' row would waive a rule that signoff applies correctly, and, keyed per corner, it would hide every later OpenSTA complaint at that corner.
     - high
     - Fixed in the plan and in the project. No 'tool:' row stands, and no library with CON to SN groups is written. FAx1 stays out of every library and is listed by name with its measured figures.
     - ``signoff run signoff/fax1-candidate.toml`` (CI for R, ``make release``), whose candidate library has no CON to SN group, and the rows ``epoch-arcs:cells:FAx1_ASAP7_75t_*`` and ``epoch-arcs:arc-kinds:fax1-con-to-sn``.
   * - U2
     - FAx1_R at 0.70 V and 25 C, A rising, B = 1, CI = 0, 5.76 fF on SN: at the same 62 ps CON slew, the CON to SN delay is 72.85 ps after a 5 ps input and 66.09 ps after a 320 ps input, so a CON to SN table filled either way times A to SN 5.6% or 6.3% off ngspice, and the kit's low CON slew rows cannot be made.
     - high
     - Fixed in the plan. The CON to SN form is dropped; FAx1 keeps its equal-load tables in a candidate library and stays out while it misses at unequal loads.
     - ``epoch-arcs unequal-loads`` (CI for R, ``make release``) and the FAx1 rows of ``signoff/pending``.
   * - U3
     - With slews stepped by the square root of two, AOI211xp5_R's A1 rise slew of 1322 ps at 1280 ps and 23.04 fF takes the 0.50 V index to 1810.2 ps in 12 rows, so a table has 66 interval middles, and the derate check's one deck per arc state would exceed the pool's 64 points.
     - high
     - Fixed. The check measures its middles through the same row split as the tables: decks of whole slew rows up to the pool's limit, each cached on its own.
     - ``RowDecks.DerateCheckTableOfSixtyFourAndOfSixtyFiveMiddles`` and ``epoch-arcs derate-check --release`` under ``make release`` at aged_tt_0p50v_100c.
   * - U4
     - In OpenSTA 3.1.0 ``set_timing_derate -cell_delay -rise 2.0`` on an INVx8 doubles the fall arrival at Y and leaves the rise. The options select the arc's input edge, so an output-edge factor applied as it stands lands on the other edge of an inverting stage.
     - medium
     - Fixed. ``epoch-arcs chain`` gives each stage's output-edge single factor to the input edge that makes that output edge, by the arc's sense in its tied state: for an inverting stage the rise factor goes to ``-fall`` (``map_stage_derate``). The chain report prints both factors of each stage beside the options they were given to.
     - ``ChainOpenSta.ARiseFactorOnAnInverterMovesTheFallArrival`` (the probe, with OpenSTA on a made-up library whose entries all differ), ``ChainOpenSta.PerEdgeFactorsLandOnTheirOutputEdgeThroughEitherSense`` (an inverting and a non-inverting stage), and ``epoch-arcs chain`` in CI and under ``make release`` (``reports/chain.<corner>.md``).
   * - U5
     - FAx1 is built at the reference corner only, so at the four 100 C corners its rows would carry figures measured at 25 C alone.
     - medium
     - Fixed. ``make release`` builds FAx1_R's candidate at aged_tt_0p50v_100c on its aged netlist, signs it off there (SIGNOFF PASS, arcs 195 of 195) and checks it at unequal loads on the same netlist. In the release run of commit fd5559f it misses there in 24 of 48 cases, worst +244.05% (CI falling, A=0 B=1, SN at 46.08 fF), and that figure stands in FAx1_R's row beside the reference corner's. The rows of the other 100 C corners say why FAx1 is not built there.
     - ``epoch-arcs unequal-loads --corner aged_tt_0p50v_100c`` and ``signoff run signoff/fax1-candidate-aged.toml`` under ``make release`` (``reports/unequal-loads.aged_tt_0p50v_100c.md``), the candidate corners in ``epoch-arcs release-configs`` (``CandidateConfigs.MissingCornerFails``, ``CandidateConfigs.ExtraCornerFails``), ``UnequalInputs.AgedCornerPicksTheAgedNetlistAndItsCandidate``, and the rows ``epoch-arcs:cells:FAx1_ASAP7_75t_*`` and ``epoch-arcs:corners:*``.

7 Findings while building the release in R
==========================================

Building R at all five corners on the new grid showed a budget that CI could no longer keep, derates that one pair cannot hold, and two smaller slips. Each stands below with its case, fix or reason for none, and coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - E1
     - A clean-clone CI run of the sample on the new grid, with FAx1_R's candidate, took about 3907 s on two cores, past the 60 minutes: the candidate alone took 1279 s to characterise, and the five R libraries 1759 s.
     - high
     - Fixed. FAx1's candidate is built by ``make release`` alone (``[candidates] sets`` in ``config/asap7.toml``), where it is signed off and timed at unequal loads as before. CI keeps the five R cells at all five corners.
     - The CI runs of datasheet section 8, and ``signoff run signoff/fax1-candidate.toml`` and ``epoch-arcs unequal-loads`` under ``make release``.
   * - E2
     - The default groups of XOR2xp5 (A to Y and B to Y, rise and fall) miss the derate check by 13.1% to 15.6% at both aged corners. A default group takes the slower of two states at each point, and the two states' own slew terms have opposite signs (A to Y rise at 0.70 V: -0.0194 and +0.0179 ps/ps); each state's own group passes.
     - medium
     - Open. The derates are dropped from the aged libraries and listed with their errors: eight in R, and with L and SL in the release eight more in each (5.96% to 18.38%), the same four groups at both aged corners. A fit per region of the slower state, or no derate on such a default group, was not tried.
     - ``epoch-arcs derate-check --release`` under ``make release`` and the 24 XOR2xp5 ``epoch-arcs:derates:*`` rows.
   * - E3
     - The rule that picks the exchanged-derates fault's arc chose MAJIxp5 C to Y on the doubled grid and B to Y on the new one (over the sample's cells), so the old patch would have exchanged derates on an arc whose exchange the check might not see.
     - low
     - Fixed. The patch names the arc that ``derate-check`` now prints, and the datasheet says that it must follow the rule's pick when the decks change.
     - ``signoff run signoff/sample-aged.toml`` in ``.ci/run`` (the fault is caught).
   * - E4
     - With no derate dropped, ``build/derates`` is never written, and the cached-run comparison of ``.ci/run`` failed to copy and compare a folder that did not exist.
     - low
     - Fixed. CI copies and compares each written folder that exists after either run, so a folder present after only one of them still fails.
     - ``.ci/run``.

8 Findings while building the release in L and SL
=================================================

Adding L and SL, FAx1_R at the operating point and the release benchmark showed two hazards in shared state, a window too short at the operating point, a cost that a single table pays alone and two weak spots in what is checked or reported. Each stands below with its case, fix or reason for none, and coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - G1
     - The second route took the table's rows of a cell by its base name, so with three flavours in the table every flavour would have been aged with SL's rows.
     - high
     - Fixed. The second route runs once a flavour with that flavour's rows and its own INVx8, and the report has a section a flavour.
     - ``SecondRoute.EveryFlavourMustPassInBothOrders``, ``SecondRoute.EachFlavourChecksItsOwnInverter``, ``SecondRoute.ReportCarriesEveryFlavour``, and ``epoch-arcs second-route --release`` under ``make release``.
   * - G2
     - Two ``epoch-arcs`` runs on one build folder shared ``build/runs/worker-N``. A run beside another garbled 11 of its decks, and because the loads decks of one state differ only in their loads, a deck whose log was overwritten by its twin can pass the reader and be cached under the wrong deck.
     - high
     - Fixed. The pool holds a lock on each worker folder while it lives, and a second pool on the same folders is refused with the folder named.
     - ``Pool.WorkerFoldersAreHeldByOnePoolAtATime``.
   * - G3
     - At aged_tt_0p50v_100c, FAx1_R with 46.08 fF on both outputs had not settled 4 ns after its input, the longest window that four doublings reach from the loads deck's first window of 500 ps (SN 7.6 mV short of the supply), so the unequal-load check failed there.
     - medium
     - Fixed. ``[unequal_loads]`` sets the first window by corner, 2000 ps at aged_tt_0p50v_100c and 500 ps elsewhere; the reference corner's decks are unchanged (their cache entries still hit).
     - ``ConfigCandidates.FirstWindowOfTheLoadsDecksByCorner`` and ``epoch-arcs unequal-loads --corner aged_tt_0p50v_100c`` under ``make release``.
   * - G4
     - One table alone runs its row decks one after another on one worker, because a table's first round is one deck of up to 64 points. Against one ngspice process a point, which keeps both workers busy, the project's single table is slower in wall time though it uses less ngspice time.
     - low
     - Not fixed. In a library, many tables fill both workers (ngspice's process time is 94% to 98% of the two workers' wall time in the cold release), so splitting a table's first round would help a single table only.
     - ``tests/cases/probes/one_process_per_point.sh`` and datasheet section 8.
   * - G5
     - The kept-out verdict of the unequal-load check reads only that FAx1's row stands in ``signoff/pending``, not that it carries the figure of the corner just measured, and it does not check that the aged netlist it simulates is the one the candidate was characterised on.
     - low
     - Open. Both files are written by the same ``make release`` from the same configuration, and the row's figures are compared with the report when the row is edited.
     - None yet.
   * - G6
     - The derate report gave the single factor's worst error as the largest relative error over the middles, so at a slow ramp and light load, where the aged delay is a fraction of a picosecond, it read -1716.90% (MAJIxp5_L B to Y when A & !C, fall, 0.70 V) and -1548.16% (AOI211xp5_SL A1 to Y, fall), figures that say nothing about the factor.
     - low
     - Fixed. The single factor's worst point is picked by the check's own measure, the distance past 5% or 2 ps, and its error is given there.
     - ``DerateCheck.WorstSingleFactorPointByTheBoundInBothOrders`` and ``reports/derates.md``.

9 Findings while building the timed chain
=========================================

Building the aged chain of architecture 10.3 showed one limit of the libraries' pin capacitance that takes most of the chain's margin at the operating point, a load outside INVx8's grid, and three points where OpenSTA 3.1.0 needs the chain's files in a form of their own. Each stands below with its case, fix or reason for none, and coverage. The figures come from ``epoch-arcs chain`` in the CI run and the ``make release`` run named in datasheet section 7.4, and from ``tests/cases/probes/chain_pin_cap.sh``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - H1
     - In the CI chain at aged_tt_0p50v_100c, the fourth stage (NAND4xp25 A to Y, driving u5's INVx8) takes 168.26 ps in OpenSTA and 143.14 ps in ngspice for the falling input, +17.5% (its output falls in 283 ps), and 102.03 ps against 93.00 ps for the rising one, +9.7%; the other stages lie within 6.1%. With u5 taken out and its A pin replaced by a capacitor of the library's 4.19042 fF beside the net's 1 fF, ngspice gives 170.59 ps for the same falling stage, 1.4% from OpenSTA. So the NAND4xp25 table is right, and INVx8's charge-over-swing pin capacitance loads the driver more than the slowly switching gate does by the driver's 50% point. The path still meets its bound (+8.56% on that edge).
     - medium
     - Fixed in part. The earliest arrival takes the charge up to the input's threshold. The latest takes the charge up to the load's own output threshold (Z3), near the whole swing on INVx8, so the stage reads slow again, and the CI chain's latest arrival reads up to +9.00% (datasheet 7.4).
     - ``tests/cases/probes/chain_pin_cap.sh`` (run in the clone of the make release run of commit aa4608c, after it), and the stage rows of ``reports/chain.aged_tt_0p50v_100c.md``.
   * - H2
     - Both chains load INVx8 below its first load index of 5.76 fF, the kit's own grid: u1 drives 1 fF and NAND4xp25's A pin (1.47 fF at most), and the CI chain's u5 drives 4 fF. OpenSTA extrapolates there with no warning. In the CI chain at aged_tt_0p50v_100c, u1 is timed 5.63% slow (rising input) and 3.48% slow (falling input) against ngspice; in the release chain of R at aged_tt_0p70v_100c, 19.44% and 18.19% slow (6.37 ps against 7.61 ps, and 7.63 ps against 9.02 ps), where the fresh library reads 19.69% and 8.81% slow too.
     - low
     - Open. The extrapolated stages lie within the path's bound. A table gains points under a new template name where the error between grid points needs it (architecture 6.2); INVx8's grid has not been extended.
     - The u1 and u5 rows of ``reports/chain.<corner>.md``.
   * - H3
     - A SPEF net whose capacitance stands on the net's name (``1 n1 1``) is refused with warning 1656 ("pin n1 not found"), and one whose capacitance stands on the driver pin with no resistor leaves the load pin unannotated (``report_parasitic_annotation`` lists the driver as partially unannotated). A net missing from the SPEF reads no warning at all: its wire capacitance is 0.
     - medium
     - Fixed. Each net between stages carries its capacitance on the driver pin and a 0 ohm resistor to the load pin, and the chain reads every such net's wire capacitance back from OpenSTA and fails unless it is the configured 1 fF within 0.1%.
     - ``ChainOpenSta.ANetMissingFromTheSpefFails``, ``ChainStaOutput.ANetMissingFromTheSpefOrOfAnotherCapacitanceFails``, ``ChainFiles.VerilogGivesEverySideInputAPortAndSpefEveryNetBetweenStages``.
   * - H4
     - OpenSTA 3.1.0 refuses ``set_timing_derate`` with neither ``-early`` nor ``-late`` (error 111). A derate given as both would also have moved the earliest arrival, which a user's late flat derate does not.
     - low
     - Fixed. The flat and the per-edge derates are late only, and the report compares the latest arrival of the three timings from the fresh library; the aged library's gate takes whichever of the latest and earliest arrival lies further from ngspice.
     - ``ChainOpenSta.ARiseFactorOnAnInverterMovesTheFallArrival`` (the earliest arrival is unchanged).
   * - H5
     - OpenSTA reads an SDF value to the digits it was written with: from an SDF of three digits (the default) the arrivals read back differ from the computed ones by up to 1 fs a stage, so "the same arrivals" has to allow the SDF's precision.
     - low
     - Fixed. The chain writes SDF with ``sdf_digits`` = 4 and allows half a unit of the last digit for each stage on the way, plus single-precision rounding of the arrival; its time scale must be 1ps.
     - ``ChainSdf.ToleranceIsHalfALastDigitAStage``, ``ChainOpenSta.SdfWrittenAndReadBackGivesTheSameArrivals``, and ``epoch-arcs chain``.

10 Findings while building the mapping cells and the mapping
============================================================

Adding NAND2xp5 and NOR2xp33 to every library, mapping a small design onto the libraries and running INVx8 at fan-out 2, 4 and 8 showed two derates that miss by a hair at the operating point, two hazards in the mapping check's inputs, one limit of what its proof can see, the pin capacitance of finding H1 again at a real fan-out, a time step too coarse for the trend, and a fault rule that could pick a derate the check drops. Each stands below with its case, fix or reason for none, and coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - M1
     - NOR2xp33_R's A to Y and B to Y rise derates at aged_tt_0p50v_100c miss the derate check by -5.01% and -5.30% (9.03 ps and 9.70 ps) at 1522.2 ps and 0.509 fF, the middle of the last slew interval at the lightest load, where the pair predicts the aged delay short. The single factor misses there by 28%. Every other derate of the two cells passes in every flavour at both aged corners.
     - low
     - Open. The two derates are dropped from the aged library and stand in ``signoff/pending`` with their errors, beside the XOR2xp5 rows of E2. A slew term that varies over the slew axis, or a further slew row, was not tried.
     - ``epoch-arcs derate-check`` in CI and under ``make release``, and the two ``epoch-arcs:derates:aged_tt_0p50v_100c/NOR2xp33_ASAP7_75t_R/*`` rows.
   * - M2
     - A mapped netlist or cell count left by an earlier ``epoch-arcs map`` could stand in for a run that failed before writing its own.
     - medium
     - Fixed. Both files are removed before each mapping.
     - ``MappingRun.LibraryWithoutNand2GivesAbcMessage``.
   * - M3
     - When ABC stops on a signal it writes no error line of its own, only Yosys's "ABC failed with status B", so a reader that looked for ABC's message alone would have found none.
     - medium
     - Fixed. That Yosys line is taken as ABC's message, and the mapping passes only while it stands in ``signoff/pending`` under ``epoch-arcs:mapping:<flavour>/<corner>``.
     - ``MappingLogRead.AbcStoppedOnASignalGivesYosysLine``.
   * - M4
     - The equivalence proof reads each cell's logic from the ``function`` of the same library that ABC mapped onto, so a wrong ``function`` in a written library would map and prove equal.
     - low
     - Not fixed in the mapping check. Functions are compared with the kit's by ``epoch-arcs compare-kit`` (datasheet section 3.2) and checked by signoff's logic check against the netlists.
     - ``epoch-arcs compare-kit`` and ``signoff run signoff/sample-fresh.toml`` in CI.
   * - M5
     - Every delay that the libraries give INVx8 at fan-out 2, 4 and 8 (the tables at the loads' summed ``rise_capacitance`` or ``fall_capacitance``) reads 2.2% to 28.0% slower than ngspice with real INVx8 loads, the worst in R at 0.50 V at fan-out 8, falling. With the loads replaced by a capacitor of their summed pin capacitance, ngspice gives the table's figure (R, aged, 0.50 V, fan-out 2: 21.518 ps against a lookup of 21.51 ps, and 17.909 ps with real loads). The cause is that of H1.
     - medium
     - Open. With the capacitance of Z3 the R sample reads these delays 13.3% to 20.4% slow: the loads' Miller charge, which the capacitance counts for a next stage, has none to slow. They are paths of the class of datasheet 7.10.
     - The library columns of ``reports/fanout.md`` and ``tests/cases/probes/fanout.sh``.
   * - M6
     - The libraries' own aged change at a fan-out differs from ngspice's with real aged loads, by up to 2.1 points at fan-out 8 (L at 0.70 V, rise: +3.62% against +5.74%), and the library's trend runs another way than ngspice's in 5 of 12 verdicts.
     - low
     - Not fixed. Tables and derates are characterised on a capacitor load. The trend is reported, not gated.
     - The library columns of ``reports/fanout.md``.
   * - M7
     - At the decks' 2 ps maximum step an aged change moves by up to 0.24% against a 0.2 ps run, while one trend step (R at 0.70 V, fall, fan-out 2 to 4) was 0.04%, so the step alone could set a trend's direction.
     - low
     - Fixed. The fan-out deck runs at 0.5 ps (up to 0.07% against 0.2 ps), and a step between fan-outs must exceed 0.1% of change to count as rising or falling.
     - ``tests/cases/probes/fanout.sh release`` and ``FanoutTrend.RisingAndFallingInBothOrders``.
   * - M8
     - With NOR2xp33 in the CI sample, the rule that picks the arc of the exchanged-derates fault chose NOR2xp33_R A to Y at aged_tt_0p50v_100c (76.95 ps past the bound and both residuals), whose rise derate the same check then drops (M1). A fault on a derate that the library no longer holds could not be caught by the check that reads the library. The fault's patch still exchanged MAJIxp5 B to Y, the arc the rule had chosen before.
     - medium
     - Fixed. The rule takes only groups whose rise and fall derates both pass. In CI it picks MAJIxp5_R B to Y when !A & C again (69.58 ps past), the arc of ``tests/faults/derates_exchanged.patch``, and over the release AOI211xp5_R C to Y's default group (78.90 ps past), as before.
     - ``SwapCandidate.AGroupWithAMissingEdgeIsNotPicked`` and ``epoch-arcs derate-check`` in CI, where the fault is caught by ``signoff run signoff/sample-aged.toml``.

11 Findings of the fifth review
===============================

The fifth review read the plan after it was extended to the guardband paper's fast and slow corners under both degradation models, its ring oscillators, the step rule, sky130_fd_sc_hd as a second kit and signal flipping on buffer chains. It ran threshold sweeps and rings of its own and gave five faults, each fixed in the plan before any work was filed, and six notes. The table gives each with its case, the fix or the reason for none, and what covers it. A part that is not built yet points at its row in ``signoff/pending`` or at the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - V1
     - Ageing the rings to 1e8 s "with the same law at L = 1e8 s" recalibrated A, so three years of continuous stress gave the full 10% and the three-year shift at duty 0.5 (22.30 mV, 8.658% of pmos_rvt) exceeded the ten-year one (22.26 mV).
     - high
     - Fixed. A stays calibrated at ten years, and the age enters the law as its own argument (``NbtiModel::shift_at``).
     - ``Nbti.ShorterAgeAgesLessWithTheSameCalibration`` (7.150% at duty 0.5 and 8.258% under continuous stress at 1e8 s), ``Nbti.AgeNotAboveZeroFails``, and the two ages of the ageing report.
   * - V2
     - A library holds one probability set, so a flipped buffer chain at p = 0.9 (input-stage PMOS at duty 0.1, 17.01 mV; output stage 0.9, 24.62 mV; swapped behind the inverting stage) would be timed with one BUFx2 carrying 22.26 mV on both, and the path gate would pass while the library showed no flip effect.
     - high
     - Open with its part. Each buffer and inverter of the chains is to be aged for the signal it carries, in libraries at p = 0.9 and p = 0.1 on its input, and the change in each edge's degradation compared with the transistor runs within 1 point.
     - ``epoch-arcs:later:signal-flipping`` in ``signoff/pending``.
   * - V3
     - Every gate on an aged process-corner library compares it with transistor runs of the same aged netlists, so a patch that gave SS the fast factor (66.79 mV at SS and 6.68 mV at FF for pmos_rvt at duty 0.5) or applied a factor twice failed nothing.
     - medium
     - Fixed. The ageing check holds each model's shift at each process corner to its hand figure within 0.1% (R at duty 0.5: HDM 22.262 mV at FF, TT and SS; IDM 66.786 mV at FF and 6.679 mV at SS), a planted fault exchanges the FF and SS factors, and the aged TT ring computed from the aged TT library must agree with the transistor ring's degradation within a third of it.
     - ``Degradation.*`` (each shift just inside and just past 0.1%, the factors exchanged, a factor applied twice), ``AgedNetlistKit.ProcessCornerSourcesCarryTheFactor``, the step "ageing model and duties" in ``.ci/run``, the fault ``degradation_factors_exchanged`` in ``signoff/sample-aged.toml``, and the aged ring gate of ``epoch-arcs rings`` (``RingGates.LossWithinAThirdJustInsideAndJustPastOnEachSide``) in CI.
   * - V4
     - The constant-current sweep ends at 0.70 V and builds its current from HFIN and TFIN, but sky130's pfet_01v8_hvt crosses 666.7 nA at 0.747 V (tt), 0.828 V (ss) and 0.840 V (sf), and a BSIM4 card has no HFIN or TFIN.
     - medium
     - Open with the second kit. Its sweep is to run to the kit's 1.80 V and take W and L from the kit description, with a test that every section in use crosses.
     - Issue 26 and ``epoch-arcs:later:sky130``.
   * - V5
     - sky130's process corners were never planned although the flipped chains were to be timed at all five, and a factor read from the corner's name would give the inhomogeneous model's factor of 3 to sf, whose PMOS is the slowest.
     - high
     - Open with the second kit. The process corners are ss at 1.60 V and ff at 1.95 V at 100 C, and each device's factor is set from its own PMOS's measured threshold against tt.
     - Issue 26 and ``epoch-arcs:later:sky130``.
   * - V6
     - Note: a 2 ps step makes INVx1's TT ring period 2.1% long (67.99 against 66.63 ps at 0.1 ps), so the ring deck needs its own step.
     - medium
     - Fixed. ``decks/ring.sp`` runs at its own 0.5 ps maximum step; halving it moves INVx1_R's TT period at 0.70 V by 0.012%.
     - ``RingDeckRun.TheStepHalvedMovesThePeriodByLessThanTwoTenthsOfAPercent``.
   * - V7
     - Note: a ring stage's load lies under the first load index (INVx1's pin is 0.62 fF against 0.72 fF), so each ring net carries 1 fF of wire to put every stage load on the library's grid.
     - low
     - Fixed. Every ring net carries 1 fF (``wire_ff`` in ``[rings]``), and the library ring reads each stage at the next stage's pin capacitance plus that 1 fF; a load past the grid fails.
     - ``RingDeckText.FiveStagesOnTheirRingNetsWithTheTiedPinOnItsRail`` and ``RingLibrary.AMissingLibraryCellPinOrTableFails``.
   * - V8
     - Note: a tied input's PMOS has duty 0 (tied high) or 1 (tied low), not 0.5.
     - medium
     - Fixed. A ring's duties come from the gate-low states under probability 0.5 on the ring input and 1 or 0 on the tied input, by the same ``stress_duty`` as the libraries. The aged TT libraries age those devices at duty 0.5, which the ring report states beside the aged gate.
     - ``RingAgeing.DutiesAndShiftsAgainstHandFigures`` (NAND2xp5's B device at duty 0, NOR2xp33's at duty 1).
   * - V9
     - Note: degradation is the loss of frequency, as in the paper's Table II; the period grows by more (13.3% where the frequency falls by 11.7%).
     - low
     - Fixed. A ring's degradation is (f_fresh - f_aged) / f_fresh.
     - ``RingGates.*`` and ``reports/rings.md``.
   * - V10
     - Note: at FF and SS the reference library is the fresh partner of both aged libraries of its corner, so its grid must cover their slews, the IDM-aged FF slews included.
     - medium
     - Fixed. The four aged process corners are aged and characterised in the same rounds as the reference library of their corner, so the shared slew index reaches the furthest any of the three needs. Until the aged FF and SS libraries were written they stood in ``grid_corners`` of ``[release]``, characterised and not written; since then they are corners of the release like any other. In a trial on INVx1_R, idm_ff_0p77v_0c reached 336.9 ps at the heaviest load, past the kit's 320 ps, and took ref_ff_0p77v_0c's index to 452.5 ps.
     - ``ProcessCorners.ReleaseGroupsShareOneGridAtEachCondition``, ``ProcessCorners.GroupsFollowTheCornersOfAFlavour``, and ``epoch-arcs slew-range`` on every library under ``make release``.
   * - V11
     - Note: the FF and SS threshold sweeps must use their own cards' fin sizes (375 nA and 330 nA against 352.5 nA at TT).
     - low
     - Fixed. Each sweep reads HFIN and TFIN from its own card, so FF and SS are judged at 375 nA and 330 nA.
     - ``ThresholdKit.CriterionCurrentOfEachProcessCard`` and ``ThresholdKit.RvtFastBelowTypicalBelowSlow``.

12 Findings while building the step rule, the process corners and the rings
============================================================================

Building the step rule, the kit's FF and SS corners with the aged tables that set their grids, both degradation models and the ring oscillators showed the cases below. Each stands with its fix or the reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - W1
     - At the 2 ps floor the step fails the halving rule on 28 of 4704 delays of R's fresh_tt_0p50v_100c library, all at 10 to 20 ps input slews, the worst AOI211xp5 C to Y fall at 20 ps and 0.36 fF, moved by 0.113 ps against the 0.1 ps allowed. The fixed 2 ps step of the earlier decks gave the same steps at those points.
     - low
     - Open. The floor is the specification's 2 ps. Halving the floor there would lengthen the fast rows' decks about twofold for changes of about a hundredth of a picosecond.
     - ``tests/cases/probes/step_library.sh`` (datasheet section 4.1) and the row ``epoch-arcs:step-rule:floor``.
   * - W2
     - The first form of the rule took the time scale from the windows' estimate of the next point's slews, which scales the neighbour's slews by the load step. At 0.72 fF that doubled the step and moved 219 of 4704 delays of R's fresh 0.50 V library past the halving rule, by up to 184% of the allowed change.
     - medium
     - Fixed. The step follows the neighbouring point's measured slews, unscaled.
     - ``StepRuleClamp.DeckStepsAgainstAHandCalculation`` and ``tests/cases/probes/step_library.sh``.
   * - W3
     - At idm_ff_0p77v_0c (0 C, 66.8 mV on every pmos_rvt at duty 0.5) ngspice finds no direct operating point for AOI211xp5_R's A1 and A2 pin capacitance decks with B = C = 1, where the PMOS stack is cut off, and falls back to a transient operating point, which the pool refuses. The same decks at 25 C, and at hdm_ff_0p77v_0c, solve directly. Lower ``abstol`` helped one of the deck's operating points, and ``rshunt``, ``gmin`` and dropping KLU none.
     - medium
     - Fixed. The direct operating point of ``decks/pin_cap.sp`` takes up to 1000 Newton iterations (``itl1``, 100 by default). Run by hand on the two decks kept from the failing run, the A1 deck with A2 = 0 solved at 200 iterations and the A2 deck with A1 = 0 needed more than 500; at 1000 both solve, and their charges lie within 0.05% of the transient operating point's and within 0.01% of a run at 5000 iterations. A converged operating point is the same at any limit, so every library of the earlier release rewritten on the new decks (R at ref_tt_0p70v_25c, fresh_tt_0p50v_100c, ref_ff_0p77v_0c and ref_ss_0p63v_100c) came out byte-identical. The grid-only corners are gone: the aged FF and SS libraries are written with their pin capacitance.
     - ``PinCapDeck.CutOffStackSolvesDirectlyAtTheFastAgedCorner`` (the four decks of AOI211xp5_R at 0.77 V and 0 C with every PMOS 66.786 mV aged) and ``epoch-arcs release`` at idm_ff_0p77v_0c in R, L and SL.
   * - W4
     - A table on the kit's own slews named the cell's kit template (``delay_template_7x7`` of the SIMPLE files), which the written library does not define. Every TT table has extended rows, so it showed first at FF, where no row was added, and the slew-range check failed.
     - medium
     - Fixed. A table on the kit's slews takes the header's template.
     - ``Writer.KitSlewIndexNamesATemplateOfTheLibrary`` and ``epoch-arcs slew-range`` under ``make release``.
   * - W5
     - On the step rule's decks NOR2xp33_R's A to Y rise derate at aged_tt_0p50v_100c passes at -4.97% where it missed at -5.01% before, so its open row stood over a passing derate and the check failed, and the exchanged-derates rule now picks that arc (77.04 ps past).
     - medium
     - Fixed. The row goes, and ``tests/faults/derates_exchanged.patch`` exchanges NOR2xp33_R A to Y.
     - ``epoch-arcs derate-check --pending signoff/pending`` and the fault in ``signoff/sample-aged.toml`` in CI.
   * - W6
     - Under HDM the SS ring degrades more than the FF ring by only 0.01 to 0.24 points in R, because HDM gives every process the same shift in volts and only the thresholds differ, so that tendency's verdict can turn on a small change.
     - low
     - Not fixed. The report prints both losses beside the verdict.
     - ``reports/rings.md``.
   * - W7
     - The aged TT libraries age NOR2xp33's B device at duty 0.5, while the ring holds B low (duty 1), so the library's ring loss reads low (4.63% against 4.91% at 0.70 V in R).
     - low
     - Not fixed. The gate's bound of a third of the transistor loss holds, and the report says so beside the gate.
     - The aged ring gate of ``epoch-arcs rings``.
   * - W8
     - The paper's "much less" under IDM has no number. The report reads it as an SS loss under half the FF loss.
     - low
     - Stated in the report. In R the SS loss is 0.095 to 0.102 of the FF loss.
     - ``RingGates.TheTendenciesInBothOrders``.
   * - W9
     - The degradation check pins R's shifts to the specification's millivolts, but L's and SL's hand figures come from their own measured TT thresholds, so a wrong L or SL threshold is not caught by it.
     - low
     - Not fixed. The thresholds fall from R to SL by test, and each is printed with its criterion current.
     - ``ThresholdKit.FlavoursFallFromRvtToSlvt``.
   * - W10
     - The corners of one grid group are matched by how their supply is written, so an aged FF corner written with 0.77 in place of ``"nom_voltage"`` would stand in a group of its own and find no fresh partner.
     - low
     - Not fixed. Every process corner in ``config/asap7.toml`` takes ``"nom_voltage"``.
     - ``ProcessCorners.ReleaseGroupsShareOneGridAtEachCondition``.

13 Findings while building the aged FF and SS libraries and the guardband chain
===============================================================================

Writing the HDM- and IDM-aged libraries of the kit's FF and SS corners, checking their derates and timing the release chain at those corners showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - X1
     - At idm_ff_0p77v_0c (66.8 mV in R and 50.9 mV in L at duty 0.5, timed at 0 C) the derate pair misses on 33 of R's 35 fall derates and 29 of L's, by -6.5% to -8.5%, nearly all at the middle of the 160 to 320 ps slew interval. The weakened PMOS fights the NMOS less, so the aged fall delay drops under the fresh one as the input slows (INVx8_R at 5.76 fF: 12.92 against 16.28 ps at 160 ps, 0.91 against 22.33 ps at 640 ps), a curve that k x fresh + c x slew cannot follow. SL (34.8 mV) misses only on XOR2xp5's default groups, as at every other corner.
     - medium
     - Not fixed. The pair is the specification's form (architecture 9), so each miss is dropped from the library and stands in the open items by name with its figure. The aged library's own tables time these arcs and are signed off. With u1's fall derate dropped, the chain report at idm_ff_0p77v_0c gives no per-edge timing in R and L.
     - ``epoch-arcs derate-check`` under ``make release`` and the ``epoch-arcs:derates:idm_ff_0p77v_0c/...`` rows.
   * - X2
     - Each flavour's aged library at one corner wrote its derates to ``derates.csv`` in the corner's folder, which holds all three flavours' libraries, so the last flavour written overwrote the others. It showed when three flavours were first written into one build at the new corners.
     - low
     - Fixed. The table is ``<library>.derates.csv`` beside its own library.
     - ``epoch-arcs release``, which leaves three tables in each aged corner's folder.
   * - X3
     - With the aged process corners written, the fan-out trend took them as aged corners of the set, and its single pool, which loads one model card, stopped on the FF and SS cards.
     - low
     - Fixed. The trend is taken at the typical process, as the routing-structure paper's is.
     - ``FanoutSettings.EveryAgedCornerOfTheSetWithItsFreshTwin``.
   * - X4
     - The chain's fall-input path error sits near the bound: -8.58% in R at aged_tt_0p50v_100c under the release, and 8.1% to 8.6% at every corner of the CI chain.
     - low
     - Not fixed. The gate stands at 10%, and every chain passes.
     - ``epoch-arcs chain`` in CI and under ``make release``.
   * - X5
     - ``epoch-arcs release-configs`` holds the release's signoff configurations to ``[release]``, but nothing holds the four sample configurations to ``[sample]``. A corner added to the sample and left out of every sample configuration would be characterised and written in CI and never signed off.
     - medium
     - Fixed. ``epoch-arcs release-configs`` also holds ``sample-fresh``, ``sample-ss-fresh``, ``sample-aged`` and ``sample-ss-aged`` to ``[sample]`` by the release's rules, read for R. Every sample corner must stand in exactly one configuration of its age, and each configuration must list the cells that ``[sample.cells_at]`` builds at its corners. Because CI runs them without ``-D``, a sample configuration with a ``[vars] flavour`` must default to the sample's flavour.
     - ``epoch-arcs release-configs`` in CI, ``SampleConfigs.ProjectFilesAgree``, ``SampleConfigs.CornerInNoConfigurationIsNamed``, ``SampleConfigs.CornerInTwoConfigurationsIsNamedInEitherOrder``, ``SampleConfigs.CellsOtherThanTheCornersBuildFail``, ``SampleConfigs.ConditionsAndLibraryAreTheCorners``, ``SampleConfigs.FreshCornerWithANetlistOrAgedWithoutFails``, ``SampleConfigs.FlavouredConfigurationMustDefaultToTheSamplesFlavour``, ``SampleConfigs.UnflavouredConfigurationOfASampleOfTwoFlavoursFails`` and ``SampleConfigs.MissingOrUnreadableFileFails``.

14 Findings while starting the second kit
=========================================

Describing sky130_fd_sc_hd, reading its netlist, comparing its discovery with the kit, sweeping its PMOS threshold and building its fresh libraries at tt and 1.80 V showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - Y1
     - The kit's netlist writes ``w=650000u l=150000u``. Read as SPICE numbers that is 0.65 m, but the combined models set ``.option scale=1.0u``, so the device is 0.65 um wide. A reader that took the suffix literally, or a deck that left out the kit's scale, would size every device a million times too large.
     - high
     - Fixed. ``[kit] device_scale`` gives the units, the prepared netlist writes ``w=0.65 l=0.15``, and the threshold deck fails unless ngspice reports the scale it expects. A probe read W = 6.5e-07 m back from the inner BSIM4 device.
     - ``Sky130Reader.PreparedNetlistKeepsXDevicesInMicrometres``, ``DeviceThreshold.*`` and ``tests/cases/probes/sky130_device_scale.sp``.
   * - Y2
     - The kit's Liberty writes no ``when`` on any timing group and writes each non-unate arc as two default groups, one positive and one negative unate, so 49 of discovery's groups differ from it in form while functions, pins and arcs agree. The two differences that the specification names (maj3_1 non-inverting, fa_1's outputs) are not differences from the kit's Liberty at all.
     - low
     - Listed. ``tests/cases/sky130_kit_differences.toml`` holds the 49 with their reason; the two named ones are shown by tests against discovery.
     - ``Sky130Discovery.CompareKitPassesOnTheListedDifferencesAlone``, ``Sky130Discovery.FullAdderOutputsDriveNoGateInside`` and the CI step "sky130 discovery against the kit".
   * - Y3
     - The deck templates and the chain, ring and fan-out decks tie nodes named ``vdd`` and ``vss``, the pool loads the BSIM-CMG OSDI, and ``[kit] liberty`` of ``config/sky130.toml`` names the 25 C file for every tt corner. None of that can characterise a sky130 library as it stands: the supplies VPWR, VGND, VPB and VNB would float, and fresh_tt_1p80v_100c would take the 25 C header.
     - high
     - Fixed for the table, capacitance and loads decks. Each template takes its whole load line (``{{models}}``): ``.include`` of ASAP7's file, or ``.lib "<combined>" tt`` with ``[kit] models_by_section``, and the pool reads the files of that section with no OSDI. The cell's supply and bulk ports go on the deck's ``vdd`` and ``vss`` rails, and ``[kit] liberty`` takes the corner's temperature (``{temperature}``, 025 or 100). ASAP7's decks come out byte for byte as before: ``epoch-arcs sample --require-hits`` with the code of the review mend that follows f62f9fb, run on the cache that e0fbb8c's CI left, hit every deck of the ASAP7 sample, and its libraries were byte-identical to that CI's, but for the aged 0.50 V one, from which that CI's derate check had dropped one derate. The chain, ring and fan-out decks still name the supply ports as nodes; they come with sky130's ageing (``epoch-arcs:sky130:ageing``).
     - ``Sky130Decks.SuppliesAndBulksAreRailsAndTheSectionIsLoadedOnce``, ``Sky130Decks.ModelLineAndPortNodes``, ``Sky130Config.KitCellsCornersAndSets``, and signoff of ``signoff/sky130-sample.toml`` in CI.
   * - Y4
     - The model digest follows an include from the including file's folder; ngspice may also find a file relative to its working folder, which the digest would miss. The scale check reads ngspice 45's wording of its scale message.
     - low
     - Not fixed. A file that the digest cannot find fails the run, and another wording fails the check; neither passes silently.
     - ``Library.*`` and ``DeviceThreshold.*`` tests.
   * - Y5
     - The kit's slew index steps by about 2.3 (10 ps to 1.5 ns in six steps). On it, signoff's points between the grid points missed on nine items of the first build of both corners, by 5.0% to 7.9% (inv_8 A to Y fall at 202.4 ps and 14.56 fF: 38.21 ps against 41.05 ps) and by 2.7 ps on a delay near zero (a211oi_1 C1 to Y fall at 1075 ps and 0.78 fF).
     - high
     - Fixed. ``[characterise] slew_splits = 2`` puts the geometric middle of each of the kit's intervals into the index (15.2, 35.0, 80.7, 185.9, 428.6 and 988.0 ps), under a template of its own size, and the extension past 1.5 ns keeps its steps of the square root of two. The next build passed every arcs item at both corners.
     - ``SplitSlews.*``, ``Sky130Config.BuildSectionsWithoutASetOrAGarbledKitFail`` and signoff of ``signoff/sky130-release.toml`` under ``make release``.
   * - Y6
     - The table deck drives the falling input edge after the rising one in the same transient, so the falling edge starts from the charge that the rising edge left inside the cell, not from the operating point at which signoff starts it. In nor2_1 the node between the two PMOS is at 0.74 V 2.9 ns after A rises, against 0.48 V at the operating point, and A to Y rise at 428.6 ps and 0.5 fF read 155.3 ps and a 77.78 ps slew in sequence, against 159.8 ps and 74.2 ps from the operating point (signoff 159.7 ps and 74.58 ps). Over nor2_1's A to Y tables the two ways differ by up to 6.3%. ASAP7's decks do the same. Its worst grid point against signoff's runs is AOI211xp5_R C to Y rise at ref_ff_0p77v_0c, 3.46% fast (``reports/release-corners-fresh-R.ref_ff_0p77v_0c.md``), and AOI211xp5_R characterised there from the operating point (a copy of ``config/asap7.toml`` with the switch set, at commit 138cb6b) moved that arc by up to 4.3% (C to Y rise with A1 = A2 = B = 0 at 5 ps and 0.36 fF, 9.249 ps in sequence against 9.664 ps).
     - medium
     - Fixed in both kits: ``[characterise] edges_from_operating_point`` runs each edge of the table, derate-check and loads decks from its own operating point (``decks/arc_op.sp``, ``decks/loads_op.sp``). ASAP7's MAJIxp5_R B to Y rise had read 2.12 ps short at aged_tt_0p50v_100c.
     - ``epoch-arcs settled-points`` on ``tests/cases/settled_points.toml`` in CI and ``make release``, ``Sky130Decks.EachEdgeFromItsOperatingPointAgainstAHandDeck`` (the table deck within 0.1% in delay and 0.5% in slew of a deck written in the test that starts A high at its operating point), ``Sky130Decks.SettledChecksHoldEveryOutputAtTheEndOfEachRun``.
   * - Y7
     - The signoff report compared its median of the reference CSV with signoff's to half of the fourth digit, but the CSV prints each figure to 1e-4 ps, which moved the sky130 median (15.8683% against signoff's 15.8682%) by more than that. The report refused a folder that it reads correctly.
     - low
     - Fixed. Each entry carries the error that its printed digits can hide, and signoff's median must lie between the medians of every entry moved down and up by it, widened by half of the fourth digit. The bound follows the CSV's digits, so a CSV with more digits gets a tighter one.
     - ``SignoffReport.RoundingOfThePrintedDigits``, ``SignoffReport.MedianPerFlavourAndOverAll`` (inside at 3.00015% and 2.99985%, refused at 3.00016% and 2.99984%).

15 Findings of the review after the second kit
==============================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - case
     - severity
     - status and fix
     - covered by
   * - Z1
     - ``make sample`` wrote NOR2xp33_R's missing B to Y rise derate; ABC mapped nothing onto the slow-corner libraries.
     - low
     - Fixed. ``sample`` drops missing derates; the slices gained NAND2xp5, nand2_1 and nor2_1.
     - ``derate-check --as-written``, ``map`` of every library.
   * - Z2
     - Paths into gate loads read 13% to 21% slow: whole-edge pin capacitance over straight-ramp tables. Capacitance up to the threshold alone read the INVx1_R ring 12.82% fast.
     - medium
     - Fixed in part. Every deck takes a gate's output edge (``normalized_driver_waveform``), and earliest arrivals take the charge up to the input threshold. Latest arrivals take Z3's, and these paths stand under a 20% class bound.
     - ``epoch-arcs fanout-paths``, ``rings``; ``InputSource`` and ``ThresholdCapacitance`` tests.
   * - Z3
     - Six-cell chains whose nets carry free INVx8 inputs read 10.2% to 24.8% fast.
     - high
     - Fixed: latest arrivals take the charge up to the output threshold. Chains read -8.57% to +2.86%.
     - ``fanout-paths --chains --kit`` in CI.
