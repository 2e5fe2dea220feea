.. ---------------------------------------------------------------------------
.. datasheet.rst  epoch-arcs method, figures and budgets
.. ---------------------------------------------------------------------------

=====================
epoch-arcs datasheet
=====================

1 Design
========

epoch-arcs reads one cell of the ASAP7 kit's transistor netlist, finds its timing arcs by a switch-level evaluation, characterises every arc state in ngspice 45 and writes Liberty. Every figure in a written library comes from the project's own ngspice runs. The shipped Liberty gives only header values (units, thresholds, ``slew_derate_from_library``, ``nom_voltage``) and each cell's own index grids.

The stages below are built. Each reads the files of the stage before it from ``build/``.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - writes
   * - 1 netlist
     - ``epoch-arcs discover``
     - ``build/netlist/<flavour>/<cell>.sp``, the cell as ngspice takes it
   * - 2 discover
     - ``epoch-arcs discover``
     - ``build/discover/<flavour>/<cell>.json``
   * - 5 characterise
     - ``epoch-arcs characterise``
     - ``build/tables/<corner>/<cell>.json``
   * - 7 write
     - ``epoch-arcs write``
     - ``build/lib/<corner>/epoch_arcs_<flavour>_<corner>.lib`` and ``build/netlists/<corner>/<cell>.sp``

Stages 3, 4, 6 and 8 (threshold, ageing, derates and the own verification checks) are not built, and stand in ``signoff/pending``.

2 Netlist reader
================

The reader takes one ``.subckt`` and every subcircuit under it from ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``, joins continuation lines and drops the kit's ``$`` annotations. For switch-level work, nodes joined by resistors are merged into one net and capacitors are left out. A device is NMOS or PMOS by its model name. Inputs are ports that reach gates only, and outputs are ports that reach a drain or source.

For ngspice the same circuit is written with its devices renamed ``N...`` (OSDI instances) and without ``W=``, because BSIM-CMG takes ``nfin``. Parasitic resistors and capacitors stay, so the fresh corners simulate the netlist that ``signoff`` prepares from the kit.

A garbled line, a missing subcircuit, an unknown model, a port that is neither input nor output and a net that reaches no device each stop the reader with the file and line.

3 Arc discovery
===============

Each input vector is evaluated with three levels (0, 1, X). A net is 1 when a path of conducting devices reaches VDD and no path that may conduct reaches VSS, 0 in the opposite case, and X otherwise. Nets that drive gates inside the cell are evaluated again until none changes. An output that is X for any vector is an error. Functions are minimal sums of products (Quine-McCluskey with Petrick's method).

The counts below were found for all six cells of the first release, and agree in the R, L and SL flavours (``epoch-arcs discover``).

.. list-table::
   :header-rows: 1

   * - cell
     - function found
     - arcs
     - arc states
     - PMOS
   * - INVx8
     - ``!A``
     - 1
     - 1
     - 8
   * - NAND4xp25
     - ``!A | !B | !C | !D``
     - 4
     - 4
     - 4
   * - AOI211xp5
     - ``(!A1 & !B & !C) | (!A2 & !B & !C)``
     - 4
     - 8
     - 4
   * - MAJIxp5
     - ``(!A & !B) | (!A & !C) | (!B & !C)``
     - 3
     - 6
     - 5
   * - XOR2xp5
     - ``(A & !B) | (!A & B)``
     - 2
     - 4
     - 5
   * - FAx1
     - CON and SN, each a minimal sum of products
     - 6
     - 18
     - 12

An arc with one sensitising state is written as one timing group with no ``when``. An arc with several states gets one group per state with ``when``, ``sdf_cond`` and that state's sense, and a default group that holds the slowest state's delay and that state's slew at each table point.

4 Characterisation
==================

4.1 Decks
---------

``decks/arc.sp`` sweeps all points of one table for one arc state in one ngspice run. The active input is a straight ramp whose full length is the table's slew times ``slew_derate_from_library`` over the share of the swing between the slew thresholds (1.25 for the kit's 10% and 90%). Side inputs are held at their sensitising levels, and every output carries the table's load. The input rises at 10 ps and falls once the output has settled, so each point gives both output edges. The output must start within 10% of the supply from its rail.

Each point's windows come from the point run before it, scaled by the load step, or from the first point of the row before with the longer ramp added. A window that has not let the output settle within 1% of the rail is doubled and the point run again, up to four tries, and then the point fails with the cell, arc, state, slew and load named. No failed run is given a default.

Delays are taken between the input and output thresholds of the kit header (50%), and slews between 10% and 90% over the derate. The maximum time step is 2 ps. Halving it must move no delay by more than 0.2% or 0.1 ps, whichever is larger, and the unit test ``BothSupplies/StepRule`` shows it for NAND4xp25 A to Y at the smallest and largest slew and load, at 0.70 V and 25 C and at 0.50 V and 100 C.

``decks/pin_cap.sp`` takes the rise and fall capacitance of a pin as the charge its source delivers over each edge, divided by the supply, at the first slew and load of the arc's table. A pin's capacitance is the greatest over its sensitising states.

4.2 Grids
---------

Each table uses ``index_1`` and ``index_2`` of the same cell's own table in the kit's TT Liberty, so INVx8 runs from 5.76 to 368.64 fF and NAND4xp25 from 0.36 to 23.04 fF, with slews from 5 to 320 ps. ``max_capacitance`` is the last load index and ``max_transition`` on every input the last slew index.

5 Job pool and cache
====================

Every deck goes through a pool of two workers, each with its own run folder (``build/runs/worker-<n>``) and a ``.spiceinit`` that loads the OSDI model and sets ``num_threads=1``. Jobs are taken in a fixed order and results are stored by job. The pool refuses a deck of more than 64 table points.

A result is stored under the SHA-256 digest of the parts below. The store holds the raw ngspice output, and every hit is checked and parsed again by the current code, so a corrected parser never reads stale figures.

.. list-table::
   :header-rows: 1

   * - part
     - content
   * - deck
     - the deck with the netlist inline, line endings and blank runs normalised, comment lines left out
   * - models
     - the text of each ``.model`` card that the deck names, and the SHA-256 of ``bsimcmg.osdi``
   * - simulator
     - the whole output of ``ngspice -v``, the SHA-256 of the ngspice binary and the workers' ``.spiceinit``

A run that fails any check is not stored.

6 Verification
==============

``signoff run signoff/sample-fresh.toml`` signs off the CI sample (INVx8 and NAND4xp25, R, at ref_tt_0p70v_25c). The figures below are from the CI run recorded in section 7.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - liberty
     - 10 of 10 items passed. OpenSTA read the library with no complaint, Yosys read it, and conditions, pins, tables and senses agree with the other views.
   * - logic
     - 2 of 2 items passed.
   * - arcs
     - 45 of 45 items passed. The worst delay is 2.07% (0.88 ps) off ngspice, NAND4xp25 B to Y rise between grid points, and the worst slew 2.25% (1.28 ps), NAND4xp25 C to Y rise between grid points. Pin capacitances lie within signoff's factor of 1.35.
   * - reference
     - The median error against the kit's tables is 3.18% over 980 entries (bound 25%).
   * - verdict
     - SIGNOFF PASS

The unit tests cover the reader's errors, discovery against hand-derived tables, minimisation, the Liberty reader and writer, the measurement parser, the cache digest and store, the pool's point limit, the step rule, a non-sensitising side state that must be refused, and pin capacitance against a 10 fF capacitor on the pin.

7 Budgets
=========

CI runs on a clean clone with an empty HOME and must end within 60 minutes on two cores. The times below come from the CI run of commit 25aaf74 on a clean clone (2026-12-19), pinned with taskset to two cores of an Intel Xeon at 2.0 GHz. The unit tests took 22 s of the first step.

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - set-up, build with a cold ccache, unit tests
     - 105 s
   * - discovery, three flavours
     - 1 s
   * - characterise the sample (cold cache)
     - 25 s
   * - signoff run signoff/sample-fresh.toml
     - 4 s
   * - second run from the cache
     - 2 s
   * - open items
     - 0 s

The sample is 5 arc-state decks (245 transients, each with both output edges) and 5 pin capacitance decks. Characterisation ran 250 transients in 23.7 s of wall time on two workers, 10.6 transients per second.
