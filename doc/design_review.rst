.. ---------------------------------------------------------------------------
.. design_review.rst  review findings, their cases, fixes and coverage
.. ---------------------------------------------------------------------------

=============================
epoch-arcs design review table
=============================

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
     - Two pairs of configurations. ``signoff/sample-fresh.toml`` names exactly the cells and corners that CI characterises (INVx8 and NAND4xp25, R, ref_tt_0p70v_25c).
     - ``signoff run signoff/sample-fresh.toml`` in ``.ci/run``. The other three configurations wait in ``epoch-arcs:configurations:*``.
   * - R2
     - The cache digest hashed the first line of ``ngspice -v``, a row of asterisks, so an upgraded simulator would hit every old entry.
     - high
     - The digest holds the whole ``ngspice -v`` output, the SHA-256 of the ngspice binary, the workers' ``.spiceinit`` and the compiled device model.
     - ``Cache.TwoVersionTextsGiveTwoDigests`` and ``Cache.BinarySpiceinitAndOsdiEnterTheDigest``.
   * - R3
     - One window per table priced every point at the slowest, and the 0.50 V part of the sample overran the CI budget.
     - high
     - ``decks/arc.sp`` gives each point its own windows from the point run before it, and doubles a window that has not let the output settle within 1% of the rail.
     - The CI run (windows at 0.70 V) and ``BothSupplies/StepRule`` (four corner points at 0.50 V, 100 C). The measured 0.50 V table waits in ``epoch-arcs:corners:fresh_tt_0p50v_100c``.
   * - R4
     - One scalar derate left 5% at both ends of NAND4xp25 A to Y rise at 0.50 V, and three diagonal check points could not see it.
     - high
     - A derate pair (factor and slew term) fitted with the check's own weights, checked at the 36 interval middles.
     - Not built: ``epoch-arcs:derates:fit`` and ``epoch-arcs:derates:check``.
   * - R5
     - A rise and fall derate swap planted before the check was off by only 4.2% and passed.
     - medium
     - The check reads the derates back from the written library, and the fault patches the writer on an arc chosen by rule.
     - Not built: ``epoch-arcs:faults:derates-exchanged``.
   * - R6
     - A CMake tree copied into signoff's fault folder still points at the original sources.
     - high
     - A fault configures a fresh tree in the copy through ccache. The main build already runs through ccache with ``CCACHE_BASEDIR`` at the root and the cache under ``build/`` (``scripts/setup.sh``).
     - No fault exists yet. The fault entries wait in ``epoch-arcs:faults:*``.
   * - R7
     - A 2 ps step moved an 8.26 ps delay by 0.72%, over a 0.2% rule.
     - medium
     - The rule is 0.2% or 0.1 ps, whichever is larger.
     - ``BothSupplies/StepRule.HalvingTheStepHoldsDelays`` at 0.70 V, 25 C and at 0.50 V, 100 C, smallest and largest slew and load.
   * - R8
     - The template's loads gave INVx8 one eighth of its range and the small cells twice their limit.
     - medium
     - Each table takes ``index_1`` and ``index_2`` from the same cell's own shipped table, and ``max_capacitance`` is the last load index.
     - ``KitLiberty.Grids``, and signoff's reference check, which compares all 49 entries of each INVx8 table with the kit.
   * - R9
     - The kit gives FAx1's SN arcs a default group but not XOR2xp5's, so a plan that copied the kit's habit would fail its own comparison.
     - medium
     - Every arc with several states gets a default group that holds the slowest state at each point, with that state's slew.
     - ``Writer.SlowestStatePicksTheGreaterAtEachPointInBothOrders`` and ``Writer.GroupsPinsAndUnits``. The kit comparison and its listed differences wait in ``epoch-arcs:checks:compare-kit``.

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
     - Holds for the plan. Not built yet. The rule for the FAx1 work: write CON-to-SN arcs for the states in which CON switches, keep direct input-to-SN arcs for the others, and compare SN with ngspice at unequal output loads.
     - ``epoch-arcs:arc-kinds:fax1-con-to-sn``.
   * - S2
     - At 0.50 V and 100 C, legal loads give output slews far beyond the last slew index. NAND4xp25 A to Y at 320 ps and 23.04 fF gives a 1109 ps fall slew and a 605 ps rise slew (probe run), against a last index of 320 ps.
     - high
     - Holds for the plan. ``max_transition`` is now written on every input at the last slew index, so STA flags a slew past it. Extending ``index_1`` at 0.50 V, or lowering ``max_capacitance``, is not built yet.
     - ``Writer.GroupsPinsAndUnits`` (max_transition) and ``epoch-arcs:corners:slew-range-0p50v``.
   * - S3
     - With every pin probability at 0.5 every PMOS of a flavour gets one shift, so a netlist writer that pairs shifts with the wrong devices would pass every check.
     - medium
     - Holds for the plan. Not built yet. The rule for the ageing work: run the second route with a different probability on each pin, over arcs that together use every PMOS, against shifts from hand-derived gate-low states.
     - ``epoch-arcs:ageing:per-pmos-shifts``.
   * - S4
     - The cache stored parsed measurements, so a corrected parser would keep serving old values from a warm cache.
     - medium
     - Fixed. The cache stores the raw ngspice output, and every hit is checked and parsed again by the current code.
     - ``Pool.SecondRunHitsTheCacheAndFailedRunIsNotStored`` and the second cached run in ``.ci/run``.
