.. ---------------------------------------------------------------------------
.. datasheet.rst  epoch-arcs method, figures and budgets
.. ---------------------------------------------------------------------------

=====================
epoch-arcs datasheet
=====================

1 Design
========

epoch-arcs reads one cell of the ASAP7 kit's transistor netlist, finds its timing arcs by a switch-level evaluation, characterises every arc state in ngspice 45 and writes Liberty. Every figure in a written library comes from the project's own ngspice runs. The shipped Liberty gives only header values (units, thresholds, ``slew_derate_from_library``, ``nom_voltage``, ``nom_temperature``, ``nom_process`` and the templates) and each cell's own index grids, each read from the files of the corner's own process, and a separate step compares discovery with it.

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
   * - 3 threshold
     - ``epoch-arcs threshold``
     - ``build/ageing/thresholds.json``
   * - 4 age
     - ``epoch-arcs age``
     - ``build/netlists/<corner>/<cell>.sp``, an aged netlist at an aged corner
   * - 5 characterise
     - ``epoch-arcs characterise``
     - ``build/tables/<corner>/<cell>.json``
   * - 6 derate
     - ``epoch-arcs write`` (fit), ``epoch-arcs derate-check``
     - the derates in the aged library and ``<library>.derates.csv`` beside it, ``build/derates/<corner>/dropped.json``
   * - 7 write
     - ``epoch-arcs write``
     - ``build/lib/<corner>/epoch_arcs_<flavour>_<corner>.lib`` and ``build/netlists/<corner>/<cell>.sp``; with ``--candidate``, ``build/candidates/<corner>/<flavour>/epoch_arcs_<cell>_<flavour>_<corner>.lib``
   * - 8 verify
     - ``epoch-arcs compare-kit``, ``slew-range``, ``age --report``, ``pairing``, ``second-route``, ``unequal-loads``, ``chain``, ``signoff-report``
     - printed reports, and ``reports/`` for a release

The cells written so far are INVx8, NAND4xp25, AOI211xp5, MAJIxp5, XOR2xp5, NAND2xp5, NOR2xp33 and INVx1 in the R, L and SL flavours at the five TT corners, 15 libraries, the aged ones with derates (section 5). NAND2xp5 and NOR2xp33 are there so that every library maps (section 7.5), and INVx1 so that the ring oscillators of section 7.7 have a small inverter whose stages sit near the first load index.

The release also builds the eight cells of ``[release]`` at the kit's own fast and slow corners in the three flavours, fresh and ten years aged under each degradation model, 18 libraries more, so that it writes 33 libraries in all. Their supply and temperature are the ``nom_voltage`` and ``nom_temperature`` of the kit's ``_FF_`` and ``_SS_`` files, and their decks load ``7nm_FF.pm`` and ``7nm_SS.pm``. ``signoff/release-corners-fresh.toml`` signs the fresh ones off, one flavour a run, against the kit's FF and SS tables, and ``signoff/release-corners-aged.toml`` the aged ones on their aged netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - age
     - written by the release
   * - ref_ff_0p77v_0c
     - ff
     - 0.77 V
     - 0 C
     - fresh
     - yes
   * - hdm_ff_0p77v_0c
     - ff
     - 0.77 V
     - 0 C
     - 10 years, HDM
     - yes
   * - idm_ff_0p77v_0c
     - ff
     - 0.77 V
     - 0 C
     - 10 years, IDM
     - yes
   * - ref_ss_0p63v_100c
     - ss
     - 0.63 V
     - 100 C
     - fresh
     - yes
   * - hdm_ss_0p63v_100c
     - ss
     - 0.63 V
     - 100 C
     - 10 years, HDM
     - yes
   * - idm_ss_0p63v_100c
     - ss
     - 0.63 V
     - 100 C
     - 10 years, IDM
     - yes

The kit ships two ``SIMPLE_RVT_FF`` files, dated 211120 and 250407. Their unpacked text is the same, and the project reads the 211120 file, the date of every TT and SS ``SIMPLE`` file. The CI sample builds the eight in R at the reference and fresh 100 C corners and INVx8, NAND4xp25, MAJIxp5, NAND2xp5, NOR2xp33 and INVx1 in R at both aged corners. It also builds INVx8, NAND4xp25, MAJIxp5 and NAND2xp5 in R at ref_ss_0p63v_100c, hdm_ss_0p63v_100c and idm_ss_0p63v_100c, the cells of the CI chain, so that CI times that chain at the slow corner under both models, and NAND2xp5, so that ABC can map onto those libraries (section 7.1). FAx1 is characterised in the three flavours at the reference corner, and FAx1_R also at aged_tt_0p50v_100c on its aged netlist, each written to a candidate library of its own, and it stays out of the written libraries while its SN timing at unequal output loads misses (section 7.3).

2 Netlist reader
================

The reader takes one ``.subckt`` and every subcircuit under it from ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``, joins continuation lines and drops the kit's ``$`` annotations. For switch-level work, nodes joined by resistors are merged into one net and capacitors are left out. A device is NMOS or PMOS by its model name. Inputs are ports that reach gates only, and outputs are ports that reach a drain or source.

For ngspice the same circuit is written with its devices renamed ``N...`` (OSDI instances) and without ``W=``, because BSIM-CMG takes ``nfin``. Parasitic resistors and capacitors stay, and every resistor under 0.05 ohm is raised to 0.05 ohm, as in the netlist that ``signoff`` simulates, so the fresh corners simulate that netlist. The kit's FAx1 holds two resistors of 10 micro-ohm, with which ngspice found no operating point by any stepping method at A=0 with B or CI high and fell back to a transient operating point of about 100 s (design review B1). The other cells' least resistors, 0.031 ohm, move by 0.02 ohm.

A garbled line, a missing subcircuit, an unknown model, a port that is neither input nor output and a net that reaches no device each stop the reader with the file and line.

2.1 sky130_fd_sc_hd
-------------------

The second kit is described by ``config/sky130.toml``, and every command takes it with ``--config config/sky130.toml``. The kit has one library and no flavours, so its cells are named in full (``sky130_fd_sc_hd__inv_1``) and their files land in ``build/discover/`` and ``build/netlist/`` without a flavour folder. The configuration names the supply, bulk and device names that the reader uses in place of ASAP7's.

.. list-table::
   :header-rows: 1

   * - key of ``[kit]``
     - sky130_fd_sc_hd
     - ASAP7 (unset)
   * - ``power``, ``ground``
     - VPWR, VGND
     - VDD, VSS
   * - ``nwell``, ``pwell``
     - VPB, VNB
     - none
   * - ``nmos``, ``pmos``
     - ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8_hvt``
     - ``nmos_*``, ``pmos_*``
   * - ``device_scale``
     - 1e-6 m a unit of ``w`` and ``l``
     - none (M devices take ``nfin``)

Its devices are ``X`` instances of the model subcircuits, with drain, gate, source and bulk in that order. The combined models set ``.option scale=1.0u``, so the netlist's ``w=650000u`` (0.65) is a 0.65 um device. The probe deck ``tests/cases/probes/sky130_device_scale.sp`` (ngspice 45 at commit 93edba6, cores 2 and 3, 19.3 s wall) runs ``sky130_fd_pr__nfet_01v8`` from the models' ``tt`` section at 25 C with 1.80 V on gate and drain. For ``w=650000u l=150000u`` the inner BSIM4 device reads back W = 6.5e-07 m and L = 1.5e-07 m and draws 296.14 uA, the same as with ``w=0.65 l=0.15``, and ``w=1.3`` draws 630.94 uA. The prepared netlist writes each ``X`` device with its nodes and model and with ``w`` and ``l`` as plain numbers in micrometres (``w=0.65 l=0.15``). A device that lacks ``w`` or ``l`` stops the reader, because the model wrapper would take its own default of 1 um without a message, and so do a size that is not a number above 0, a device that is not four nodes and an ``X`` instance that is neither a subcircuit of the netlist nor a listed device.

A bias pin (``nwell`` or ``pwell``) must reach device bulks only. It is neither an input nor an output, so discovery sees the signal pins alone. The Liberty writer takes the same names: a library of this kit carries ``pg_pin`` groups VPWR (``primary_power``, bias VPB), VGND (``primary_ground``, bias VNB), VPB (``nwell``) and VNB (``pwell``), as the kit's own library does, and every signal pin relates to VPWR and VGND. ASAP7's libraries keep VDD and VSS alone.

A prepared netlist of this kit runs in ngspice as it is written. The probe deck ``tests/cases/probes/sky130_nand2_prepared.sp`` (ngspice 45 at commit 3448984, cores 2 and 3, 20.3 s wall) sweeps the prepared ``sky130_fd_sc_hd__nand2_1`` with the models' ``tt`` section at 25 C and 1.80 V, VPB tied to VPWR and VNB to VGND. Y is 1.80 V in the three input states with a low input and 1.9e-08 V with both inputs high.

A configuration without ``[sample]`` and ``[release]`` describes a kit for discovery and its comparison alone. It may leave out ``[flavours]``, ``osdi`` and ``lef``, and it must leave out every section that only the build reads. ``config/asap7.toml`` has both sets, so it still needs every section.

3 Arc discovery
===============

3.1 Switch-level evaluation
---------------------------

Each input vector is evaluated with three levels (0, 1, X). A net is 1 when a path of conducting devices reaches VDD and no path that may conduct reaches VSS, 0 in the opposite case, and X otherwise. Nets that drive gates inside the cell are evaluated again until none changes. An output that is X or floating for any vector is an error, whether it is pulled both ways or not at all. Functions are minimal sums of products (Quine-McCluskey with Petrick's method).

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

An arc with one sensitising state is written as one timing group with no ``when``. An arc with several states gets one group per state with ``when``, ``sdf_cond`` and that state's sense, and a default group that holds the slowest state's delay and that state's slew at each table point. AOI211xp5 (B and C), MAJIxp5 and XOR2xp5 carry such groups, and XOR2xp5's arcs are non-unate.

3.2 Comparison with the kit
---------------------------

``epoch-arcs compare-kit`` reads the shipped TT Liberty of each flavour and compares, per cell, the pins, each output's ``function`` as a truth table, the set of arcs, and each arc's timing groups: every ``when`` as a Boolean function over the cell's inputs, and the sense of the group with the same ``when``. Discovery itself never reads Liberty. Liberty expressions are read with negation first, then XOR, AND and OR. A difference that ``tests/cases/kit_differences.toml`` does not list with its reason fails the command, and so does an entry there that matches nothing, names no cell of the kit netlist or names a pin that the cell lacks.

In CI the comparison covers the six cells in three flavours. Twelve of the 18 cells agree, and the nine differences are all listed. The table gives them.

.. list-table::
   :header-rows: 1

   * - cell
     - difference
     - reason
   * - XOR2xp5 (each flavour)
     - The kit has no default group for A to Y, nor for B to Y.
     - epoch-arcs writes a default group for every arc with several states, so that STA always has an unconditioned arc with the slowest state's delay and slew.
   * - FAx1 (each flavour)
     - The kit has seven timing groups on SN related to the output CON, which discovery does not find.
     - Discovery finds arcs from input ports. OpenSTA reads such groups with warning 1212 (timing group from output port), and no warning is allowed. FAx1's SN timing at unequal output loads is checked separately, and FAx1 stays out of the libraries while that check misses.

3.3 sky130_fd_sc_hd against its kit
------------------------------------

``epoch-arcs --config config/sky130.toml compare-kit`` compares the nine sky130 cells with ``sky130_fd_sc_hd__tt_025C_1v80.lib`` and takes its accepted differences from ``tests/cases/sky130_kit_differences.toml``. Pins, functions and the set of arcs agree for every cell. The kit writes every timing group without a ``when``. An arc of several sensitising states has one group there, and a non-unate arc has two, one ``positive_unate`` and one ``negative_unate``. All 49 differences come from that convention, and all are listed. The table gives discovery and the comparison per cell, from the run at commit 93edba6 on cores 2 and 3 (0.58 s wall).

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - arcs (sensitising states), sense
     - differences from the kit
   * - inv_8, inv_1
     - Y = !A
     - A to Y (1), negative
     - none
   * - nand4_1
     - Y = !A | !B | !C | !D
     - A, B, C, D to Y (1 each), negative
     - none
   * - nand2_1
     - Y = !A | !B
     - A, B to Y (1 each), negative
     - none
   * - nor2_1
     - Y = !A & !B
     - A, B to Y (1 each), negative
     - none
   * - a211oi_1
     - Y = (!A1 & !B1 & !C1) | (!A2 & !B1 & !C1)
     - A1, A2 to Y (1 each), B1, C1 to Y (3 each), negative
     - 6, a ``when`` group for each state of B1 and C1
   * - maj3_1
     - X = (A & B) | (A & C) | (B & C)
     - A, B, C to X (2 each), positive
     - 6, a ``when`` group for each state
   * - xor2_1
     - X = (A & !B) | (!A & B)
     - A, B to X (2 each), non-unate
     - 10, per arc two ``when`` groups, a default group that is ``non_unate`` where the kit's two are unate, and the kit's two groups of one condition
   * - fa_1
     - COUT = maj(A, B, CIN), SUM = A ^ B ^ CIN
     - A, B, CIN to COUT (2 each), positive; to SUM (4 each), non-unate
     - 27, as for maj3_1 on COUT and as for xor2_1 on SUM, with four ``when`` groups an arc

Two of these cells differ from their ASAP7 counterparts by design, and discovery shows it. The kit has no inverting majority, so maj3_1 is positive-unate where MAJIxp5 is negative-unate. fa_1 drives COUT and SUM each from an inverter of its own, and neither output reaches a gate inside the cell (``Sky130Discovery.FullAdderOutputsDriveNoGateInside``), whereas FAx1's CON drives its SN stage. Its kit library therefore has no COUT to SUM groups. Whether fa_1 meets the timed-path bound at unequal output loads has not been measured yet.

4 Characterisation
==================

4.1 Decks
---------

``decks/arc_op.sp`` sweeps the points of one table for one arc state in one ngspice run. On ASAP7 the active input is the output edge of a gate: ``decks/driver_waveform.sp`` runs INVx1_R driving the A pin of one INVx1_R, itself driven by an INVx1_R from a 20 ps ramp, at each corner's models, supply and temperature, and reads each output edge as the times at which it has made 1%, 2%, 5%, 10%, 15%, 20%, 30% ... 80%, 85%, 90%, 95%, 98% and 99% of its swing (1% taken as the edge's start and 99% as its end; ``[characterise] input_edge_*`` in ``config/asap7.toml``). Each edge is stretched so that its slew thresholds lie one table slew times ``slew_derate_from_library`` apart, and the rising and falling inputs take the rising and falling edge. Every deck that is compared with the library takes the same edge (table, capacitance, chain, fan-out, settled-point and unequal-load decks), and each library carries it as ``normalized_driver_waveform`` groups ``epoch_arcs_rise`` and ``epoch_arcs_fall`` at each slew of its index, named by ``driver_waveform_rise`` and ``driver_waveform_fall`` on every input pin, which OpenSTA reads with no warning and signoff's own runs take as their input edge. A straight ramp, as ``config/sky130.toml`` keeps, has a full length of the table's slew times the derate over the share of the swing between the slew thresholds (1.25 for 10% and 90%). The gate's edge is not a ramp: at fresh_tt_0p50v_100c the rising edge of INVx1_R driving one INVx1 reaches 50% 0.27 slews after its 10% point and 90% 1.00 slews after it, with a slow tail after 80%: 80% to 85% takes 0.23 slews (the sample's library of that corner, written at commit c364f1c). Tables taken from a straight ramp read a gate-driven stage 4% to 7% fast at its real slew (design review Z2). The edge of INVx1_R driving four INVx1 inputs has a longer tail; with it the sample's libraries (commit c364f1c with ``input_edge_fanout = 4``) read the ring of five INVx1_R at 0.70 V 11.1% slow and three paths into gate loads at aged_tt_0p50v_100c 10.3% to 11.1% slow, so the edge into one input is the one taken. Side inputs are held at their sensitising levels, and every output carries the table's load; FAx1's CON and SN both carry it, which is also how signoff simulates the cell. No deck drives an output. Each point runs two transients, each from the operating point of the input's starting level, as signoff starts its own runs and as a chip holds an input for nanoseconds before it moves: in the first the input rises at 10 ps, in the second it falls at 10 ps, so each point gives both output edges (``[characterise] edges_from_operating_point`` in both kits' configurations). The output must start within 10% of the supply from its rail, or the deck stops before it measures (``@start``).

An input that falls shortly after it has risen starts its edge from what the rising edge left inside the cell, not from the operating point. The sequence deck ``decks/arc.sp``, which no configuration now names, runs the falling input once the outputs have settled after the rising one in the same transient. A stack's inner node that the rising edge leaves floating is still far from its operating point then: MAJIxp5_R B to Y rise with A = 0 and C = 1 at aged_tt_0p50v_100c, at the grid point of 5 ps and 0.36 fF, measured 24.69 ps in the sequence deck (the library of commit b1cf502) and measures 27.00 ps in ``decks/arc_op.sp``, against 26.99 ps in the settled-point check's own run (design review Y6). ``epoch-arcs settled-points`` holds the written libraries to runs from the operating point at the points of ``tests/cases/settled_points.toml`` (section 7.1).

Each point's windows come from the point run before it, scaled by the load step, or from the first point of the row before with the longer ramp added. The first point of a deck has no neighbour, so it is run once from the first guess (20 ps for every delay and slew, or the row before plus the longer ramp in a deck that follows measured rows) to learn its delays and slews, and then run again and measured with windows made from them. Every output must sit within 1% of the supply of its level, from the truth table, at the end of each transient, and the arc's own output must then be at the other rail, so a state that does not move it is refused. A window that falls short is doubled and the point run again, up to four tries, and then the point fails with the cell, arc, state, slew and load named. A doubling on a measured point carries on to the points after it, because FAx1's SN settles after CON, and a doubling while learning does not. No failed run is given a default.

The learning run exists because a first guess can let the output settle only just inside 1%. For NAND4xp25 A to Y (B=1 C=1 D=1) at 0.50 V, 100 C, 5 ps and 0.36 fF, Y sat 0.89% of the supply from the rail at the end of the first guess's window, and the rise that followed was timed 0.12 ps early (design review A3). At a maximum step of 0.2 ps the measured point and a second run with 2 ns windows agree within 0.0009 ps on that rise (14.9548 against 14.9557 ps), while the learning run alone is 0.13 ps early (``Characterise.FirstPointLearntAgreesWithAFullySettledRun``, which also bounds both slews and the fall delay to 0.01 ps). At the step that the decks take there, the rule's 2 ps floor, the same comparison differs by 0.0105 ps, because runs whose windows differ take different time points: fully settled runs with windows from 1.5 to 20 times the learnt ones gave 14.9296 to 14.9393 ps. ``tests/cases/probes/window_saving.sh`` runs the whole 7 x 7 table with per-point windows against one window for the table at the 2 ps step; in its run at commit 77beb92 every one of the 98 delays agreed within 0.0079 ps, the first point's rise within 0.0037 ps, and the learning runs added 0.19 ns to the 111.0 ns simulated (one window: 331.1 ns).

Delays are taken between the input and output thresholds of the kit header (50%), and slews between 10% and 90% over the derate. The options are those of signoff's own fine runs (``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``).

Each point's maximum time step follows that point's own time scale, the smallest of its input slew and the two output slews measured at the point that its windows come from (the point before it in the row, or the first point of the row before), or the first guess in the learning run. The step is 1/20 of that scale, never under 2 ps and never over 20 ps (``step_share``, ``step_floor_ps`` and ``step_ceiling_ps`` in ``[characterise]`` of ``config/asap7.toml``), and the deck echoes it for each point on an ``@step`` line. The faster of the input and output edges sets the step because a slow ramp can drive a fast output: NAND2xp5 A to Y at 0.50 V, 100 C, 452.5 ps and 0.36 fF falls in 79.6 ps. Halving the step must move no delay by more than 0.2% or 0.1 ps, whichever is larger.

The share was chosen by measurement with ``tests/cases/probes/step_share.sh``, run at commit 326f28f pinned to two cores. The probe first finds where each supply's slew index ends, from AOI211xp5 A1 to Y at 23.04 fF, whose output slew at the heaviest load was the greatest in every library of the release then (section 4.2 gives the present ones). It gives the release's 1810.2 ps at 0.50 V and 905.1 ps at 0.70 V, and 1280 ps at 0.63 V and 452.5 ps at 0.77 V, whose corners have no library yet. It then runs NAND2xp5 A to Y at 5 ps, at 452.5 ps and at that last slew, each slew row a deck of its own, with 0.36 and 23.04 fF, at each supply at the conditions of its corner, for four shares and for half of each (share, floor and ceiling all halved). The table gives the largest delay change from halving, as a share of the allowed change.

.. list-table::
   :header-rows: 1

   * - supply
     - models, temperature
     - last slew
     - 1/5
     - 1/10
     - 1/20
     - 1/40
   * - 0.50 V
     - TT, 100 C
     - 1810.2 ps
     - 181.8%
     - 181.8%
     - 51.7%
     - 15.2%
   * - 0.63 V
     - SS, 100 C
     - 1280 ps
     - 193.0%
     - 261.5%
     - 65.3%
     - 17.5%
   * - 0.70 V
     - TT, 25 C
     - 905.1 ps
     - 42.0%
     - 215.4%
     - 46.8%
     - 15.7%
   * - 0.77 V
     - FF, 0 C
     - 452.5 ps
     - 16.1%
     - 113.5%
     - 26.2%
     - 19.3%

1/20 is the largest share that holds every delay at every supply, and it is the share of ``config/asap7.toml``. The worst points are the first output edge at the last slew and 0.36 fF, where a light load follows a slow ramp. The changes do not fall steadily with the share: at 0.70 and 0.77 V the 1/5 decks pass where 1/10 does not. At 1/20 the slews moved by up to 0.454% (0.63 V, 1280 ps, 0.36 fF); the halving rule bounds delays only. The unit test ``FourSupplies/StepRule.HalvingTheRuleHoldsDelays`` keeps this measurement at the smallest and largest slew and load of each supply (5 ps and the last slew, 0.36 and 23.04 fF). When it ran at commit 326f28f, the largest delay changes were 51.7%, 65.3%, 46.8% and 26.2% of the allowed change at 0.50, 0.63, 0.70 and 0.77 V, and the slews moved by up to 0.388%, 0.454%, 0.339% and 0.421%. ``StepRuleClamp.DeckStepsAgainstAHandCalculation`` runs decks of one slew and two loads (0.36 and 0.72 fF) at a share of 1/10 whose learning runs have time scales of 19, 205, 80 and 60 ps, and reads the steps that the deck echoes: 2 ps (raised to the floor), 20 ps (cut to the ceiling), 8 ps (an output the fastest) and 6 ps (the input the fastest). Each measured point's step must then be the rule applied to the slews learnt for the first point and to the first point's measured slews, unscaled, for the second. ``StepRuleClamp.PointStepAgainstAHandCalculation`` holds the same arithmetic in C++.

``tests/cases/probes/step_library.sh`` gives the same evidence for a whole library. It characterised every library cell of R at fresh_tt_0p50v_100c (2442 points, 4704 delays) at the rule and with its share, floor and ceiling halved, each in a scratch build with an empty cache, at commit 326f28f pinned to two cores. The rule's run took 250.0 s of wall time and the halved one 409.2 s. 28 of the 4704 delays moved by more than 0.2% or 0.1 ps, by up to 0.113 ps (112.9% of the allowed change, AOI211xp5 C to Y fall at 20 ps and 0.36 fF). All 28 are at input slews of 10 and 20 ps, where the two runs take their floors, 2 ps against 1 ps, which are also the steps of the old fixed 2 ps decks and their halving. These misses belong to the 2 ps floor, not to the share, and they stand as an open weakness of the floor. The slews moved by up to 0.53% (NAND4xp25 A to Y rise at 1810.2 ps and 0.36 fF), and 1114 of them by more than 0.2% or 0.1 ps.

The first version of the rule took the time scale from the output slews of the windows' estimate, the neighbour's scaled by the load step, which doubles a light load's slew. With the decks of commit 6ca8b9f the same probe found 219 delays past the halving rule, by up to 184.4% of the allowed change (NOR2xp33 A to Y rise at 905.1 ps and 0.72 fF), 126 of them at 0.72 fF. The deck therefore takes the neighbour's slews as measured. In the rule's run of that library every output slew grows with the load, and only 44 first-column slews fall below the row before, by at most 0.5% and only at 10 and 20 ps, where the step is the floor. The neighbour's slews are thus no longer than the point's own where the share sets the step.

The pin capacitance, loads and chain decks keep a fixed maximum step at the rule's floor, 2 ps. The loads and chain decks take input slews of 5 to 20 ps, where the rule gives the floor anyway, and the pin capacitance decks take 320 ps (section 4.3), where 2 ps is finer than the rule's step. The fan-out decks keep their own 0.5 ps (``[fanout] max_step_ps``, section 7.6), and ``decks/vth.sp`` is a DC sweep. The text of every table deck changed with the rule, so the first run after the change is cold for every arc deck (the tables, the derate check and the second route), while the pin capacitance, loads, chain and fan-out decks kept their text and their cache entries.

ngspice can stop a transient short with "timestep too small" at a breakpoint of the input ramp under these options. In the sequence deck ``decks/arc.sp``, MAJIxp5_L B to Y at 80 ps and 5.76 fF stopped at 466 ps, the start of the falling input, and ran through with the ngspice default ``trtol=7``. FAx1_R CI to SN with A=1 B=0 at 2560 ps and 23.04 fF stopped at 6.325 ns, again the start of the falling input, under both option sets, and ran through at a tenth of the maximum step. A transient that stops short is therefore run once more with ``trtol=7 itl4=100 vntol=1e-5`` and a tenth of the point's maximum step, as signoff runs its own a second time with looser options and a shorter step, and a second stop fails the point. The same failure on the very last step, where the stop time meets ngspice's own time grid, leaves every figure up to the stop time in hand (XOR2xp5_R B to Y at 1280 ps and 5.76 fF stopped 1.2e-22 s before 6.20962 ns). The reader passes over that failure alone, when the time it names equals the try's stop time to one part in a million, and every other error line of a try fails the point. ngspice's standard output is line-buffered (``stdbuf -oL``) so that its error lines keep their place among the deck's own lines.

A run in which ngspice notes that it started a transient operating point, because no direct method found the operating point, fails with the cell, state and point named.

4.2 Grids and the slew range
----------------------------

Each table uses ``index_2`` (loads) of the same cell's own table in the kit's Liberty of the corner's process, so INVx8 runs from 5.76 to 368.64 fF, INVx1 from 0.72 to 46.08 fF and the other cells from 0.36 to 23.04 fF. The eight cells of the release have the same ``index_1`` and ``index_2`` in the kit's TT, FF and SS files of every flavour, which ``ProcessCorners.HeadersAndGridsReadFromTheKit`` reads from the kit. ``max_capacitance`` is the last load index.

Legal loads drive slews past the kit's last slew index of 320 ps. The slew index of each library (one flavour at one corner) is therefore the kit's ``index_1`` extended in steps of the square root of two, each rounded to 0.1 ps (452.5, 640, 905.1, 1280, 1810.2, 2560 ps and on), until its last value covers the greatest output slew at the heaviest load of every cell in the library, and every input carries ``max_transition`` at the last slew. The kit doubles its slews, but at the slow end a doubled interval is too coarse for bilinear reading: on the doubled grid five 0.50 V rise derates missed their check by 5.1% to 5.7% at 1810 ps, the middle of the 1280 to 2560 ps interval (design review A4). The kit's seven rows are run first. Every step up to the greatest output slew seen so far is then run for every arc state of the library, in decks that start from the measured row before them, and the rows are judged again, because a slower input slows the output too. An extended table is written under a template of its own size, such as ``delay_template_10x7``. Fresh and aged libraries of one supply share one index, the further of the two, so that derates compare like points; the TT reference corner has its own. At FF and SS the reference library is also the fresh partner of the HDM- and IDM-aged libraries of its corner, so the three share one index, and the release characterises them in the same rounds. FAx1's candidate libraries keep the doubled index while FAx1 is kept out (``[candidates] slew_ratio`` in ``config/asap7.toml``). The limit is a count: 64 times the kit's last slew, 12 steps of the square root of two, past which characterisation fails. ``ExtendSlews.OnePicosecondEitherSideOfCovering`` holds the rule 1 ps either side of covering. The table shows the index of each TT library of the release, from the release run of commit b8e57af, with the greatest output slew at the heaviest load over the whole table. It is AOI211xp5's A1 to Y rise in every library except the three of L at 0.70 V, where NOR2xp33's B to Y rise is the greatest (AOI211xp5's A1 to Y rise gives 574.0, 696.1 and 707.7 ps there). The FF and SS indices stand in the second table, after it. FAx1's candidates stand in section 7.3.

.. list-table::
   :header-rows: 1

   * - library
     - last slew index
     - greatest output slew at the heaviest load, and the input slew it follows
   * - R, ref_tt_0p70v_25c
     - 905.1 ps (10 rows)
     - 709.0 ps at 905.1 ps
   * - R, fresh_tt_0p70v_100c
     - 905.1 ps (10 rows)
     - 780.3 ps at 905.1 ps
   * - R, aged_tt_0p70v_100c
     - 905.1 ps (10 rows)
     - 810.0 ps at 905.1 ps
   * - R, fresh_tt_0p50v_100c
     - 1810.2 ps (12 rows)
     - 1431.6 ps at 1810.2 ps
   * - R, aged_tt_0p50v_100c
     - 1810.2 ps (12 rows)
     - 1550.7 ps at 1810.2 ps
   * - L, ref_tt_0p70v_25c
     - 640 ps (9 rows)
     - 574.4 ps at 640 ps
   * - L, fresh_tt_0p70v_100c
     - 905.1 ps (10 rows)
     - 697.8 ps at 905.1 ps
   * - L, aged_tt_0p70v_100c
     - 905.1 ps (10 rows)
     - 708.8 ps at 905.1 ps
   * - L, fresh_tt_0p50v_100c
     - 1280 ps (11 rows)
     - 1053.9 ps at 1280 ps
   * - L, aged_tt_0p50v_100c
     - 1280 ps (11 rows)
     - 1099.3 ps at 1280 ps
   * - SL, ref_tt_0p70v_25c
     - 640 ps (9 rows)
     - 533.1 ps at 640 ps
   * - SL, fresh_tt_0p70v_100c
     - 640 ps (9 rows)
     - 600.0 ps at 640 ps
   * - SL, aged_tt_0p70v_100c
     - 640 ps (9 rows)
     - 603.6 ps at 640 ps
   * - SL, fresh_tt_0p50v_100c
     - 905.1 ps (10 rows)
     - 832.1 ps at 905.1 ps
   * - SL, aged_tt_0p50v_100c
     - 905.1 ps (10 rows)
     - 847.8 ps at 905.1 ps

The table below gives the shared index of each FF and SS group of the release run of commit b8e57af, with the greatest output slew at the heaviest load of each library of the group. In R the FF reference library alone stopped at 452.5 ps (422.2 ps at 320 ps), while the HDM-aged FF tables (459.3 ps at 452.5 ps) and the IDM-aged ones (484.2 ps at 320 ps) took the group's index to 640 ps, so ref_ff_0p77v_0c was run again on the added row. Every other group ended where its reference library alone would have.

.. list-table::
   :header-rows: 1

   * - library
     - last slew index
     - greatest output slew at the heaviest load, the input slew it follows, and its cell
   * - R, ref_ff_0p77v_0c
     - 640 ps (9 rows)
     - 481.3 ps at 640 ps (NAND4xp25)
   * - R, hdm_ff_0p77v_0c
     - 640 ps (9 rows)
     - 494.2 ps at 640 ps (AOI211xp5)
   * - R, idm_ff_0p77v_0c
     - 640 ps (9 rows)
     - 530.0 ps at 640 ps (AOI211xp5)
   * - R, ref_ss_0p63v_100c
     - 1280 ps (11 rows)
     - 1153.5 ps at 1280 ps (AOI211xp5)
   * - R, hdm_ss_0p63v_100c
     - 1280 ps (11 rows)
     - 1213.5 ps at 1280 ps (AOI211xp5)
   * - R, idm_ss_0p63v_100c
     - 1280 ps (11 rows)
     - 1170.2 ps at 1280 ps (AOI211xp5)
   * - L, ref_ff_0p77v_0c
     - 452.5 ps (8 rows)
     - 408.7 ps at 452.5 ps (NAND4xp25)
   * - L, hdm_ff_0p77v_0c
     - 452.5 ps (8 rows)
     - 409.6 ps at 452.5 ps (NAND4xp25)
   * - L, idm_ff_0p77v_0c
     - 452.5 ps (8 rows)
     - 426.4 ps at 452.5 ps (AOI211xp5)
   * - L, ref_ss_0p63v_100c
     - 1280 ps (11 rows)
     - 993.3 ps at 1280 ps (NOR2xp33)
   * - L, hdm_ss_0p63v_100c
     - 1280 ps (11 rows)
     - 1016.1 ps at 1280 ps (NOR2xp33)
   * - L, idm_ss_0p63v_100c
     - 1280 ps (11 rows)
     - 999.9 ps at 1280 ps (NOR2xp33)
   * - SL, ref_ff_0p77v_0c
     - 452.5 ps (8 rows)
     - 392.5 ps at 452.5 ps (NAND4xp25)
   * - SL, hdm_ff_0p77v_0c
     - 452.5 ps (8 rows)
     - 392.2 ps at 452.5 ps (NAND4xp25)
   * - SL, idm_ff_0p77v_0c
     - 452.5 ps (8 rows)
     - 392.0 ps at 452.5 ps (NAND4xp25)
   * - SL, ref_ss_0p63v_100c
     - 905.1 ps (10 rows)
     - 823.6 ps at 905.1 ps (AOI211xp5)
   * - SL, hdm_ss_0p63v_100c
     - 905.1 ps (10 rows)
     - 832.4 ps at 905.1 ps (AOI211xp5)
   * - SL, idm_ss_0p63v_100c
     - 905.1 ps (10 rows)
     - 826.3 ps at 905.1 ps (AOI211xp5)

``epoch-arcs slew-range`` reads every written library and fails where an output's greatest slew at ``max_capacitance`` (the column at that load, interpolated in load where it lies between two) exceeds the least ``max_transition`` of the library's inputs. It runs in CI on the eight sample libraries and in the release on its 33 libraries and the four FAx1 candidates.

4.3 Pin capacitance
-------------------

``decks/pin_cap.sp`` drives each input pin with the input edge of section 4.1 at 320 ps, the slowest slew of the kit's own grids, with every output at 0.36 fF, the lightest load of the library's tables. It runs in every side state of the pin, switching the outputs or holding them (8 states a pin for NAND4xp25 and AOI211xp5, 4 for MAJIxp5, 2 for XOR2xp5), and takes two charges from the pin's source on each edge, each divided by the input's swing by the charge's end. The table gives the two (``[characterise] capacitance``, ``capacitance_least``, ``capacitance_slew_ps`` and ``capacitance_load`` in ``config/asap7.toml``).

.. list-table::
   :header-rows: 1

   * - charge
     - taken until
     - written as
     - timed by
   * - greatest
     - the last switching output or the input crosses its delay threshold, whichever is later; in a state that holds every output, the input crosses its own. A state whose later charge is the smaller, as where the output moves with the input and its Miller charge runs the other way, takes the least's charge here too
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and the greatest of each ``rise_capacitance_range`` and ``fall_capacitance_range``, the greatest over the states
     - OpenSTA's latest arrivals, the rings
   * - least
     - the input crosses its delay threshold
     - the least of each range, the least over the states
     - OpenSTA's earliest arrivals

The rule is that a gate load holds its driver's net until its own output has crossed the delay threshold, the next point at which a path's arrival is taken, and the charge it draws by then is the capacitance of the latest arrival. A load's Miller charge flows while its output switches, so most of it comes after the driver's 50% point, where it slows the net's edge and the next stage, and the charge up to the input's threshold misses it (design review Z3). Both charges grow as the output crosses sooner, with a slower input or a lighter load, so they are taken at the kit's slowest slew and with the outputs at the library's lightest load, where a cell's own grid may start far heavier (5.76 fF for INVx8). The paths into gate loads of section 7.10 read slow under this capacitance, as they do under the kit's own libraries. On INVx1_R A at aged_tt_0p50v_100c the range is 0.42916 to 0.52224 fF rising in the sample of commit 560ecf1, against 0.5713 to 0.5722 fF over the whole swing in signoff's run, and on INVx8_R A 3.16652 to 3.91424 fF against 4.181 to 4.182 fF. Signoff compares ``capacitance`` with the whole swing within its factor of 1.35, and every sample pin passes. The charge over the whole edge, which ``config/sky130.toml`` keeps for both ends of each range, adds the charge that flows after the last output has crossed.

``ThresholdCapacitance.MeasuresOfEachCharge`` holds the deck's measures of each charge against hand-written levels, including a side state of NAND2 that holds its output. ``ThresholdCapacitance.ALinearCapacitorReadsTheSameUpToEitherThreshold`` runs both charges on a 10 fF capacitor, which must read the same as over the whole edge, and ``CapacitanceRange.LeastAndGreatestFromTheirOwnCharges`` takes each end of a range from its own charge in both orders of the states. ``CapacitanceRange.TheLightestLoadOfEveryTableInBothOrders`` finds the library's lightest load in both orders of its cells. ``CapacitanceRange.AStateTakesTheLargerChargeAsItsGreatestEitherWay`` holds a state's greatest to the larger of its two charges on each edge. The window of every state is the greatest over the pin's switching states of 1.3 times the delay plus two output slews, plus 5 ps, and every output must sit within 1% of the supply of its level at the end of each window.

In states where a floating stack node drifts after the window (NAND4xp25 B with D = 0, MAJIxp5 A with B = C = 0), the charge still changes by about 1% when the window is doubled. The window does not count that drift.

A second route checks the least end of one range of the whole-edge form. For NAND4xp25_R pin A, the side state with the least rise capacitance holds the output, and a constant current of 20 uA, released at 10 ps from a switch that held the pin at 0 V, charges the pin to the supply (``tests/cases/pin_cap_current.sp``). The charge it delivers over the supply must agree within 5% (``Characterise.LeastRiseCapacitanceAgreesWithAConstantCurrent``). In the CI run of section 8 the least rise capacitance of pin A came from side B=0 C=1 D=1: 0.2822 fF by the ramp and 0.2831 fF by the constant current.

4.4 sky130_fd_sc_hd
-------------------

``config/sky130.toml`` builds sky130_fd_sc_hd libraries with the same stages. The kit has one library and no flavours, so its cells are named in full, its sets list no flavour, and its libraries are named after ``[kit] library`` (``epoch_arcs_sky130_fd_sc_hd_<corner>.lib``). The kit differs from ASAP7 in the points below, each taken from the configuration.

.. list-table::
   :header-rows: 1

   * - item
     - ASAP7
     - sky130_fd_sc_hd
   * - models in a deck
     - ``.include`` of the process's file, with the BSIM-CMG OSDI
     - ``.lib "<combined>/sky130.lib.spice" tt`` once a deck (``[kit] models_by_section``), no OSDI, the kit's ``spinit`` in each worker's ``.spiceinit``
   * - supply and bulk ports
     - VDD, VSS
     - VPWR and VPB on the deck's ``vdd`` rail, VGND and VNB on ``vss``
   * - header and grids
     - the process's files
     - the file of the corner's process and temperature (``{temperature}``: ``tt_025C_1v80``, ``tt_100C_1v80``)
   * - units and thresholds
     - ps and fF, 50%, 10% to 90%
     - ns and pF, 50%, 20% to 80% (a full ramp is the slew over 0.6)
   * - slew index
     - the kit's doubling index, extended by the square root of two
     - the kit's index (10 ps to 1.5 ns, about 2.3 a step) with the geometric middle of each interval, extended by the square root of two

Table values are printed to 1e-4 ps and capacitances to 1e-5 fF whatever the unit, so seven decimals in ns and eight in pF. The load index is each cell's own (0.5 fF to 156.6 fF for fa_1, 0.5 fF to 181.3 fF for inv_1).

The kit's slew index is too coarse for bilinear reading. On it, signoff's points between the grid points missed on nine items of the first build, by 5.0% to 7.9% (inv_8 A to Y fall at 202.4 ps and 14.56 fF read 38.21 ps against 41.05 ps), so ``[characterise] slew_splits = 2`` adds the middle of every interval (15.2, 35.0, 80.7, 185.9, 428.6 and 988.0 ps) under a template of its own size (design review Y5).

The table decks run each input edge from its own operating point, as ASAP7's do (section 4.1). In nor2_1, 2.9 ns after A rises, the node between the two PMOS still sits at 0.74 V against 0.48 V at the operating point, and A to Y rise at 428.6 ps and 0.5 fF read a 77.78 ps slew with the falling input after the rising one, against 74.2 ps from the operating point, where signoff starts its own run (74.58 ps). ``Sky130Decks.EachEdgeFromItsOperatingPointAgainstAHandDeck`` holds the table deck's delay within 0.1% and its slew within 0.5% of a deck written in the test.

5 Ageing
========

An aged library is characterised on aged netlists, in which every PMOS carries its own ten-year NBTI threshold shift. The shift of each device follows from the fresh threshold of its flavour, a stress and recovery law, and the share of the lifetime that the device's gate is held low under stated input probabilities. No model file is edited.

5.1 Threshold of each flavour
-----------------------------

``decks/vth.sp`` sweeps a one-fin PMOS (L = 20 nm) in \|Vgs\| from 0 to 0.70 V in 0.5 mV steps at \|Vds\| = 50 mV and 100 C. The threshold is the \|Vgs\| at which \|Id\| reaches 100 nA x Weff / L, with Weff = 2 x HFIN + TFIN read from the model card of the process corner. HFIN and TFIN are 32 and 6.5 nm in ``7nm_TT.pm``, 34 and 7 nm in ``7nm_FF.pm`` and 30 and 6 nm in ``7nm_SS.pm``, so the current is 352.5 nA at TT, 375 nA at FF and 330 nA at SS in every flavour (``ThresholdKit.CriterionCurrentOfEachProcessCard``). A least-squares quadratic of ln \|Id\| over the five points nearest the crossing is solved inside the bracketing interval. A sweep that starts above the current, never reaches it, falls back below it, or has a missing, repeated or garbled point fails with the model named. ``epoch-arcs threshold`` runs the nine sweeps, three flavours with the TT, FF and SS cards, through the pool and writes them to ``build/ageing/thresholds.json`` by process. ``epoch-arcs sample`` runs the same stage whenever its set has an aged corner. The TT thresholds set every shift (section 5.7), and the FF and SS thresholds are reported beside them. A process missing from the file, or an entry that is garbled or not between 0 and 1 V, fails whatever reads it.

The table gives the thresholds at 100 C and their ratios to TT, from ``epoch-arcs age --report --probabilities tests/cases/unequal_probabilities.toml`` at commit 317922c on cores 2 and 3 (15.4 s with a cold deck cache, while ``epoch-arcs sample`` shared the cores). The TT figures are those of every earlier ``make sample`` run.

.. list-table::
   :header-rows: 1

   * - flavour
     - model
     - FF
     - TT
     - SS
     - FF / TT
     - SS / TT
   * - R
     - pmos_rvt
     - 249.402 mV
     - 257.611 mV
     - 267.203 mV
     - 0.9681
     - 1.0372
   * - L
     - pmos_lvt
     - 188.457 mV
     - 196.148 mV
     - 205.174 mV
     - 0.9608
     - 1.0460
   * - SL
     - pmos_slvt
     - 126.652 mV
     - 134.083 mV
     - 142.839 mV
     - 0.9446
     - 1.0653

The FF and SS cards' own currents matter at this precision. Read at TT's 352.5 nA, the same FF and SS sweeps of pmos_rvt cross at 246.38 and 271.01 mV (a straight line in log \|Id\| between the bracketing points of the outputs of that run), 3.0 mV below and 3.8 mV above the thresholds at 375 and 330 nA.

A second simulation checks one point: an operating point of the pmos_rvt device with \|Vgs\| at the fitted threshold draws the sweep's current within 0.5% (``ThresholdKit.OperatingPointAtTheFittedThresholdDrawsTheCurrent``), and the same holds for pmos_rvt at FF and SS with each card's own current (375.01 and 330.01 nA drawn, ``ThresholdKit.RvtFastBelowTypicalBelowSlow``). The fit also agrees with a straight-line interpolation of log \|Id\| between the bracketing points within 1 mV in every flavour (``ThresholdKit.FlavoursFallFromRvtToSlvt``).

5.1.1 Threshold of the sky130 PMOS
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A BSIM4 card has no HFIN or TFIN, and the hvt threshold lies above ASAP7's 0.70 V sweep end (design review V4). ``decks/vth_device.sp`` therefore sweeps one ``sky130_fd_pr__pfet_01v8_hvt`` instance of W = 1 um and L = 0.15 um in \|Vgs\| from 0 to the kit's 1.80 V in 0.5 mV steps at \|Vds\| = 50 mV and 100 C, one deck a library section that loads the section once (``.lib "<file>" <section>``). The threshold is the \|Vgs\| at which \|Id\| reaches 100 nA x W / L, 666.7 nA. The kit's models set ``.option scale=1.0u`` (``libs.tech/combined/corners/all.spice``), so the deck writes ``w=1 l=0.15``, and the deck's output must report that scale or the run fails. ``[threshold]`` of ``config/sky130.toml`` gives the device, sections, W, L, sweep end and temperature, and ``epoch-arcs --config config/sky130.toml threshold`` runs them. The cache key of a section's deck covers every file that the section reads, followed through ``.include`` and ``.lib``, so a changed file re-runs only the decks of the sections that read it; in a copy of the kit a change to ``parameters_fet_ff.spice`` re-ran only ff, and one to ``models_fet.spice``, which every section reads, re-ran both sections tried. ASAP7's keys are unchanged (``Cache.AsapDeckKeyIsPinned``).

The table gives the five thresholds from ``epoch-arcs --config config/sky130.toml threshold`` (cores 6 and 7, 57.0 s with a cold cache, 2026-12-21, while CI shared the machine) beside the figures measured while planning. ``DeviceThresholdKit.HvtCrossesInEverySection`` holds each within 1 mV of the plan, checks ff < tt < ss and fs < tt < sf, and runs an operating point at tt's threshold, which draws 666.67 nA within 0.5%; the same sweep ending at ASAP7's 0.70 V fails at tt.

.. list-table::
   :header-rows: 1

   * - section
     - threshold at 100 C
     - planning figure
   * - tt
     - 747.432 mV
     - 0.747 V
   * - ff
     - 667.652 mV
     - 0.668 V
   * - ss
     - 827.545 mV
     - 0.828 V
   * - sf
     - 839.785 mV
     - 0.840 V
   * - fs
     - 641.301 mV
     - 0.641 V

Loading a section took 13.9 to 16.7 s of a one-point run here under a load average of about 17, against about 3.4 s measured while planning, so a sky130 deck must carry many points.

5.1.2 One table deck against one process a point on sky130
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A sky130 table deck loads its library section once (``.lib "<combined>" tt``) and sweeps every point of one arc state with ``alterparam``. The ``reset`` before each point rebuilds the circuit from the deck already read, and the library is not read again, so one table pays the model load once.

``epoch-arcs --config config/sky130.toml benchmark-decks --cell sky130_fd_sc_hd__nand2_1 --arc 'A->Y' --corner ref_tt_1p80v_25c --output FOLDER`` writes the decks of the arc's first state (B=1) on the index of the cell's characterised table. That table has 14 slews (the kit's seven, their six middles and the 2121.3 ps row of the slew range) and 7 loads, which characterise runs as two decks split by slew rows; the benchmark takes the first, 9 slews from 10 to 428.6 ps and 7 loads (63 points), filled as characterise fills it (``decks/arc_op.sp``, each input edge from its own operating point). Each point deck is the same template with one slew and one load. A point deck has no neighbour to size its windows from, and from the 20 ps first guess the heaviest point (2121.3 ps, 166.6 fF) did not settle in four tries. Each point deck therefore starts its learning run from the greatest delay or output slew of the characterised table at its own point, which puts the point side at its cheapest. ``load.sp`` is the first point deck with its control section cut to an ``@done`` echo, so that ngspice loads the models and the circuit and runs nothing. The folder also holds the workers' ``.spiceinit`` (the kit's ``spinit`` settings and ``num_threads=1``).

``scripts/benchmark-sky130.sh --core 6`` runs the table deck once, then the 56 point decks one after another and then ``load.sp``. Each is one ``ngspice -b`` process pinned to core 6 in the folder of that ``.spiceinit``, started as the pool starts it. The script fails on a non-zero exit, a missing ``@done``, a point that is missing, given twice or run at another slew or load, and a delay at its check point (122.5 ps and 9.13 fF unless ``--check`` names another) more than 0.1% off the table deck's. With ``--reuse``, ``--side table``, ``points`` or ``load`` runs one side alone on the decks already written.

The table gives one run of ``taskset -c 6,7 scripts/benchmark-sky130.sh --core 6`` at commit 971cbcc (2026-12-21, from 17:02 UTC, while a cold characterisation ran on cores 4 and 5 and signoff on cores 0 to 3) and the medians of two whole-process pairs of ``scripts/benchmark-sky130.sh --reuse --side table --core 7`` and ``--reuse --side points --core 7``, taken in turn with no warm-up from 17:12 UTC, with the ratio taken pair by pair. An earlier run at commit fc55191, on the 56-point table of the kit's slews with ``decks/arc.sp``, gave a ratio of 35.97 (11.93 s against 429.27 s), and three whole-process pairs 34.5 to 37.5.

.. list-table::
   :header-rows: 1

   * - figure
     - script run
     - whole-process pairs, median
   * - table deck, 1 deck of 63 points
     - 18.282 s
     - 19.08 s
   * - one deck a point, 63 decks
     - 606.545 s (6.237 to 11.659 s a deck)
     - 633.84 s
   * - ratio, points over table
     - 33.18
     - 33.2 (32.2 to 34.4)
   * - model-load share, ``load.sp`` over ``point-0-0.sp``
     - 113.3% (9.330 s against 8.235 s)
     -

One process a point took 32.2 to 34.4 times the wall time of the table deck. The model-load share cannot be told apart from 100% at this machine's noise, since either deck ran slower when it came first in its pair. ngspice's own clock resolves it. With ``rusage elapsed`` printed at the start and at the end of the control section of a copy of a point deck of commit fc55191, the control section, both transients and their measures included, took 0.118 to 0.124 s of 9.88 to 10.69 s at the first point (three runs), 0.135 s of 9.67 s at 122.5 ps and 9.13 fF, and 0.185 s of 9.27 s at 2121.3 ps and 166.6 fF. Loading the models and the circuit is thus about 98% of a one-point run, as planned (3.4 s of 3.5 s), although it took 8.5 to 10.2 s here against 3.4 s then.

A second simulation checks the table deck's figures. At the check point (122.5 ps and 9.13 fF) the point deck gave 71.9225 ps and 97.0618 ps, the same as the table deck to the printed digits, and over all 126 delays the two sides agree within 0.0338%, inside the halving rule's 0.2% or 0.1 ps of section 4.1. In the first version, whose decks ran the falling edge after the rising one, they agreed within 0.104%. The sides take different windows and steps, because a point deck learns its own and the table deck takes them from the point before.

5.2 Stress and recovery law
---------------------------

The law is that of Evaluation of FPGA Design Guardband Caused by Inhomogeneous NBTI Degradation Considering Process Variations, section III, equations 1 and 2: dVth = A t^n in stress with n = 1/6, and dVth(t0) (1 - B log10(t - t0)) in relax, with no recovery below 1 s of relax. A makes continuous stress shift the threshold by 10% of Vth0 in ten years (3.1536e8 s), so A = 0.00383294 x Vth0 per s^n. B makes five years of relax recover 3% of the shift, so B = 0.03 / log10(1.5768e8) = 3.65953e-3. A PMOS with stress duty a is stressed for a L and relaxes for (1 - a) L, with t0 the total stress time, so its shift is A (a L)^n (1 - B log10((1 - a) L)). The shift does not depend on supply or temperature, because the calibration gives no such dependence, and every aged library says so in its header comment.

``epoch-arcs age --report`` recomputes the paper's two stated figures. Five years of static stress gives 8.909% of Vth0, which agrees with the stated 8.9%. Duty 0.5 over ten years gives 8.642% (5.909% if B is read as three points of threshold, B = 0.04108), and neither reading reproduces the stated dynamic 3% of Table I. The libraries use the model's own values. The command fails unless the two figures come out as 8.909% and 8.642% to four digits.

A stays calibrated at ten years, and the age t enters the law on its own, dVth(a, t) = A (a t)^n (1 - B log10((1 - a) t)), so a shorter age ages less (design review V1). The report prints the law at both ages, and ``Nbti.ShorterAgeAgesLessWithTheSameCalibration`` holds the figures at 1e8 s against a hand calculation.

.. list-table::
   :header-rows: 1

   * - age
     - duty 0.5
     - continuous stress
   * - 1e8 s (3.17 years)
     - 7.150% of Vth0
     - 8.258% of Vth0
   * - 3.1536e8 s (ten years)
     - 8.642% of Vth0
     - 10.000% of Vth0

5.3 Stress duty
---------------

Each input pin carries a probability of being 1 (``[probabilities]`` in ``config/asap7.toml``, 0.5 on every pin by default), and the inputs are taken as independent. A PMOS's duty is the sum, over the input vectors in which discovery finds its gate at 0, of the product of each pin's probability of its level in that vector. A PMOS whose gate is an internal net, such as XOR2xp5's M9 on the NOR of A and B, takes its gate-low states in the same way. A probability outside 0 to 1 is refused with its cell and pin named, and so is a pin that the cell does not have.

With 0.5 on every pin, every PMOS of the eight sample cells has duty 0.5 and a shift of 8.642% of Vth0 (22.262 mV in R), except XOR2xp5's M9, whose gate is low in three of four states (duty 0.75, 23.845 mV). Under ``tests/cases/unequal_probabilities.toml``, where no two pins of a cell are alike, NAND4xp25 with p_A = 0.9 gives A's PMOS duty 0.1 and a shift of 6.602% of Vth0 (17.008 mV), against 7.932% to 9.360% for the others. In a hand calculation, duty 0.1 stresses for 3.1536e7 s and relaxes for 2.83824e8 s, and 0.1 x 0.1^(1/6) x (1 - 3.65953e-3 x 8.45305) = 0.066022 (``Nbti.ShiftAtDutyOneTenthAgainstAHandCalculation``, ``Duty.Nand4PmosOfAWithPA09``). ``reports/ageing.md`` lists every PMOS of the eight cells under both sets.

5.4 Aged netlists and their checks
----------------------------------

``epoch-arcs age`` writes each aged netlist to ``build/netlists/<corner>/<cell>.sp``. The prepared netlist's ``N<name> d g s b pmos_* ...`` becomes ``N<name> d g_age_<name> s b pmos_* ...`` with ``VAGE_<name> g_age_<name> g DC <shift>`` after it, so the internal gate sits the shift above the driven gate and the PMOS is weakened as a raised threshold weakens it. NMOS devices and the parasitic subcircuits are unchanged, and the subcircuit keeps the kit's name and ports. The aged corner characterises these netlists, and ``signoff/sample-aged.toml`` simulates them through its ``netlist`` key.

Two checks cover the netlists. Both take their shifts from ``tests/cases/gate_low.toml``, a table of gate-low states read off the kit netlists device by device. It holds the eight cells in R, L and SL and FAx1_ASAP7_75t_R, 105 PMOS rows, and ``tests/cases/gate_low.py`` writes it. The script follows each PMOS gate node through the cell's ``PM_<cell>%<net>`` resistor subcircuits to its pin or internal net and takes the states from a switch-level evaluation of its own, which shares no code with discovery and is held to each cell's logic function at every input state. The R rows it wrote are the 26 rows of the earlier table, unchanged. No PMOS gate in L or SL differs from R, so every L and SL cell has R's device names, gate nets and states (``GateLowTable.LAndSlRowsEqualRsRows``), and ``Duty.DiscoveryAgreesWithTheGateLowTable`` holds discovery to all 105 rows in the three kit netlists.

The table is read strictly. A garbled state, a state or device given twice, a row without its device, gate or states, or an unknown key fails with the cell and device named. Wherever the table meets a netlist (pairing, the second route and the discovery test), a PMOS of the cell with no row, a row for a device that the netlist lacks, a row for an NMOS, and rows for a cell that its flavour's kit netlist lacks or that is of no configured flavour all fail the same way.

The pairing check reads every ``VAGE_`` source of a written aged netlist and compares it with the shift that the table gives its device, within 0.1%. A device with no source, a source on a device with no expected shift, a source that does not drive its own device's gate, or a garbled source line fails. It covers every aged cell of the set at the corner in every flavour of the set, with the candidate cells built there (under ``make release`` the eight cells in R, L and SL at the six aged corners, and FAx1_R at aged_tt_0p50v_100c; section 7.2 gives the four process corners). A cell with an aged netlist but no rows fails by name, and so does any aged netlist under ``build/netlists/<corner>/`` whose cell has no rows. Under the configured probabilities the check reads the netlists that the sample or the release characterised. Under the unequal set it rediscovers every cell of the set in each flavour, with the candidates, writes their aged netlists with the same writer and checks those, so that a shift given to the wrong device shows in the netlist itself (design review T3). The CI sample is checked in R alone, as before.

The second route sets the BSIM-CMG instance parameter ``delvtrand = -shift`` on every device whose model name begins with ``pmos``, with the shift from the table read off the netlist. In ngspice with the kit's OSDI model a pmos_rvt device with ``DELVTRAND = -0.02`` draws the drain current of one behind a 0.02 V gate-series source within one part in 10^5 at \|Vgs\| = 0.2 and 0.5 V and 100 C (``AgedNetlistKit.DelvtrandDrawsTheCurrentOfAGateSource``). For the first arc and state of every cell of the set, at the middle point of its kit grid (40 ps, 2.88 fF; INVx8 46.08 fF, FAx1 5.76 fF), the rise and fall delays through the gate-series sources and through DELVTRAND must agree within 0.5%, and aged INVx8 must rise slower than fresh. Each flavour of the set built at the corner is run and judged on its own INVx8, with the candidate cells built there (FAx1_R's A to CON with B = 1 and CI = 0 at aged_tt_0p50v_100c), and ``reports/second-route.<corner>.md`` has a section for each flavour under each probability set. The CI sample runs R at aged_tt_0p70v_100c. In a scratch build of the five cells in R, L and SL and FAx1_R at both aged corners (discovery, thresholds and ``age`` alone, then both checks), all 62 rows passed under both probability sets, with the largest difference 0.026% (XOR2xp5_SL at 0.70 V under the unequal set). Aged INVx8 rose slower than fresh by 6.2% to 13.6% in R, 4.2% to 7.8% in L and 2.7% to 4.4% in SL, the least at 0.70 V under the configured probabilities and the most at 0.50 V under the unequal set. The R rows equal those of the release run's reports.

5.5 The aged corners
--------------------

In the release each aged corner, at TT, FF and SS, holds the eight cells in R, L and SL. In the CI sample each aged TT corner holds INVx8, NAND4xp25, MAJIxp5, NAND2xp5, NOR2xp33 and INVx1, each slow corner INVx8, NAND4xp25, MAJIxp5 and NAND2xp5, and each fresh 100 C corner the eight cells, because signoff judges every cell of a configuration at each of its corners. The fresh and the aged library of one supply share one slew index (section 4.2), the further that either needs, so that derates compare like points. The table gives the shared index of each flavour at both supplies, from the libraries of the release run of commit b8e57af. The greatest slew at the heaviest load is AOI211xp5's A1 to Y rise in every library except L's three libraries at 0.70 V, where NOR2xp33's B to Y rise lies 0.5 ps (ref_tt_0p70v_25c), 1.6 ps (fresh) and 1.1 ps (aged) above it (section 4.2).

.. list-table::
   :header-rows: 1

   * - flavour
     - 0.70 V, fresh and aged
     - 0.50 V, fresh and aged
   * - R
     - 905.1 ps
     - 1810.2 ps
   * - L
     - 905.1 ps
     - 1280 ps
   * - SL
     - 640 ps
     - 905.1 ps

A 0.50 V table holds 12 x 7 = 84 points, past the pool's 64, so it runs as decks split by slew rows: the kit's seven rows in one deck and the added rows of each round in another. In the CI sample, whose aged libraries lack AOI211xp5, the aged 0.50 V library reaches 1810.2 ps on its own, because NOR2xp33's A to Y rise gives 1354.88 ps at the heaviest load from a 320 ps input in the CI run of commit b8e57af. The header comment of an aged library gives the lifetime, the stress temperature, the law with A, B and n and the threshold of its flavour, and each cell's pin probabilities.

Ageing slows every rising output and speeds some falling ones. Over all 1330 points of each edge in the six aged cells' tables at 0.70 V in the CI sample (aged_tt_0p70v_100c against fresh_tt_0p70v_100c, written by ``epoch-arcs sample`` at commit 293aca8), aged ``cell_rise`` is 1.061 to 1.552 times fresh and aged ``cell_fall`` 0.752 to 1.004 times. The fall gains most at the slowest input edge and lightest load (NAND2xp5 A to Y at 905.1 ps and 0.36 fF falls in 19.27 ps aged against 25.64 ps fresh): the weaker PMOS moves the switching point, which a slow input edge reaches earlier. A single factor per arc and edge cannot hold both ends, which is why each derate carries a slew term.

The four aged process-corner libraries (hdm_ff_0p77v_0c, idm_ff_0p77v_0c, hdm_ss_0p63v_100c and idm_ss_0p63v_100c) are built in the same way in R, L and SL. Their aged netlists carry the shift of section 5.7, the model's factor times the TT shift at the same duty. Their fresh twin is the reference library of the same process, supply and temperature (ref_ff_0p77v_0c or ref_ss_0p63v_100c), with which they share one slew index (section 4.2) and against which their derates are fitted and checked (section 5.6). One corner folder holds the libraries of all three flavours, so each derates file is named after its library, for example ``epoch_arcs_R_idm_ff_0p77v_0c.derates.csv``. The header comment gives the stress temperature (100 C) beside the timing temperature of the corner (0 C at FF), the model with its factor, and A after the factor (0.3 x 0.00383294 = 0.00114988 x Vth0 per s^n at idm_ss_0p63v_100c).

The pin capacitance decks take up to 1000 Newton iterations for the direct operating point (``itl1``, 100 by default). At idm_ff_0p77v_0c the A1 and A2 decks of AOI211xp5_R with B = C = 1 cut the PMOS stack off on both sides, and the direct operating point needed more than 500 iterations (design review W3). A converged operating point does not depend on the limit, and R's libraries at ref_tt_0p70v_25c, fresh_tt_0p50v_100c, ref_ff_0p77v_0c and ref_ss_0p63v_100c, written again on the new decks, came out byte-identical.

IDM at FF ages the most, three times the TT shift (66.786 mV in R). In the libraries of the release run of commit b8e57af, INVx8_R's ``cell_rise`` at 5.76 fF is 1.162 times fresh at 5 ps and 1.993 times at 640 ps, while its ``cell_fall`` at the same load drops to 0.041 times fresh at 640 ps (0.91 against 22.33 ps). Section 5.6 gives the effect of this on the derates.

5.6 Derates
-----------

Every aged timing group (each state's group and the default group) carries, for each output edge, a factor k and a slew term c, so that aged = k x fresh + c x slew. Both are fitted by Eigen least squares over every grid point of the fresh twin's and the aged table, each point weighted by 1 / max(5% of the aged delay, 2 ps), the check's own measure. The single factor (c = 0) is fitted the same way and written beside the pair. The aged library declares ``aged_cell_rise_derate``, ``aged_cell_rise_slew_term``, ``aged_cell_rise_scalar_derate`` and the three fall attributes with ``define`` and writes them in each timing group, and ``<library>.derates.csv`` beside it lists every pair with its worst weighted residual on the grid. The default group's fit uses the slowest state at each point of both tables.

``epoch-arcs derate-check`` writes the aged library, reads the derates back from it and the fresh tables from the written fresh twin, and runs every arc state on the aged netlist at the geometric middle of every interval of its table, points that the fit never saw: in R 9 x 6 = 54 per table at 0.70 V and 11 x 6 = 66 at 0.50 V, fewer in L and SL, whose indices are shorter. The middles run in swept decks of whole slew rows up to the pool's 64 points, as the tables do, each cached on its own (design review U3), so a 0.50 V table takes a deck of ten rows and one of a single row. At each point the fresh table, interpolated bilinearly and derated, must lie within 5% or 2 ps, whichever is larger, of the direct aged run. A derate that misses is dropped (``build/derates/<corner>/dropped.json``), the library is written again without it, and the group and edge stand in ``signoff/pending`` by name with their measured error. ``epoch-arcs sample`` and ``release`` run this check on each aged library as soon as they have written it and its fresh twin, so the libraries of the main job carry no derate that misses. CI and ``make release`` then run ``derate-check --as-written``, which judges each library as the set command left it: a derate that misses and is still written fails, and nothing is dropped. The check fails on a miss that is not listed, on a listed derate that passes, and on a written library whose derate attribute is missing or garbled. The middles are rounded to six significant digits, the precision with which ngspice prints a point back.

In the release run of commit b8e57af (``reports/derates.md``, section 7.2) 66 of 70 groups and edges pass at each aged TT corner in every flavour, except R at 0.50 V, where 65 pass. The worst passing errors are -4.56% and -4.89% in R (0.70 and 0.50 V), -4.71% and -4.77% in L and -3.79% and -4.51% in SL. Four that miss at each corner and flavour, 24 in all, are the default groups of XOR2xp5, rise and fall of A to Y and B to Y, by 13.1% to 15.6% in R, 11.2% to 18.5% in L and 6.0% to 14.4% in SL. A default group takes the slower of the arc's two states at each point, and XOR2xp5's two states have slew terms of opposite sign (R, A to Y rise at 0.70 V: -0.0194 and +0.0178 ps/ps), while each state's own group passes. The 24 are dropped from the aged libraries and stand in ``signoff/pending`` with their errors (design review E2). The fifth in R at 0.50 V is NOR2xp33_R's B to Y rise, which misses by -5.26% at 1522.2 ps and 0.509 fF and is dropped and listed the same way (design review M1); its A to Y rise passes at -4.89%. The single factor, reported and not gated, is judged at the point where it lies furthest past the same bound (design review G6). Group by group, its worst error there runs from 8.6% to 32.4% (6.0 to 16.3 ps) in R at 0.70 V and from 4.3% to 28.4% (10.5 to 51.0 ps) at 0.50 V, and up to 24.74 ps in L and 12.25 ps in SL. At a slow ramp and a light load the aged delay can be a fraction of a picosecond, so a single factor's few picoseconds there read as hundreds of percent (INVx1_SL fall at 0.70 V: -1256.47%, 3.88 ps).

The aged process-corner libraries are checked against the reference library of their own corner, ref_ff_0p77v_0c or ref_ss_0p63v_100c, in the same way. Each holds the same 70 groups and edges in every flavour, and each table is checked at 48 middles in R at FF and 42 in L and SL, and at 60 middles at SS in R and L and 54 in SL. The figures below come from the release run of commit b8e57af (``reports/derates.md``). The table gives how many of the 70 were dropped at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - R
     - L
     - SL
   * - hdm_ff_0p77v_0c
     - 4
     - 4
     - 1
   * - idm_ff_0p77v_0c
     - 36
     - 31
     - 4
   * - hdm_ss_0p63v_100c
     - 4
     - 4
     - 4
   * - idm_ss_0p63v_100c
     - 4
     - 3
     - 1

Apart from IDM at FF in R and L, every derate that misses belongs to a default group of XOR2xp5, as at TT. Under HDM they miss by 6.0% to 18.2%, and under IDM at SS, whose shift is 0.3 times the TT shift, by only 5.3% to 7.9%. Under IDM at FF they miss by 11.6% to 24.1% in every flavour.

Under IDM at FF the pair also misses on 32 fall edges in R and 27 in L. In R only one fall derate passes there, that of XOR2xp5's B to Y when !A. The shift there is three times that of TT (66.8 mV in R and 50.9 mV in L at duty 0.5), and the corner is timed at 0 C. The weakened PMOS fights the NMOS less while the input ramps, so the aged fall delay drops below the fresh one as the input slows, and the drop grows faster than in proportion to the slew. INVx8_R at 5.76 fF falls in 12.92 ps aged against 16.28 ps fresh at 160 ps, and in 0.91 ps against 22.33 ps at 640 ps. A factor and a slew term cannot follow that curve, and the derated fresh table lies short of the aged run, which is optimistic for a late path. The worst point of 55 of the 59 lies at 226.3 ps, the middle of the 160 to 320 ps interval. The errors there are -6.5% to -8.5% in R (INVx8 A to Y fall -8.21% at 32.584 fF) and -5.0% to -6.6% in L. SL, whose shift is 34.8 mV, keeps all of these derates. Every dropped derate stands in ``signoff/pending`` by name with its figure, and the aged library carries no derate for that group and edge, so the per-edge timing of section 7.4 cannot be made on the chains of R and L at idm_ff_0p77v_0c.

On the doubled grid of commit e3e1992 six derates missed, all with the prediction short of the aged run, five of them at 1810 ps, the middle of the 1280 to 2560 ps interval (``reports/derates.doubled-grid.md``). On the grid of section 4.2 all six pass, and the report sets each beside its earlier figure.

.. list-table::
   :header-rows: 1

   * - group and edge
     - doubled grid
     - square-root-of-two grid
   * - INVx8 A to Y fall, 0.70 V
     - -5.18% at 905.1 ps, 65.167 fF
     - -4.56% at 226.3 ps, 16.292 fF
   * - INVx8 A to Y rise, 0.50 V
     - -5.68% at 1810.2 ps, 8.146 fF
     - -4.59% at 7.1 ps, 260.668 fF
   * - NAND4xp25 A to Y rise, 0.50 V
     - -5.12% at 1810.2 ps, 0.509 fF
     - -4.55% at 7.1 ps, 16.292 fF
   * - NAND4xp25 B to Y rise, 0.50 V
     - -5.17% at 1810.2 ps, 0.509 fF
     - -4.37% at 7.1 ps, 16.292 fF
   * - NAND4xp25 C to Y rise, 0.50 V
     - -5.24% at 1810.2 ps, 0.509 fF
     - -4.38% at 1522.2 ps, 0.509 fF
   * - NAND4xp25 D to Y rise, 0.50 V
     - -5.31% at 1810.2 ps, 0.509 fF
     - -4.46% at 1522.2 ps, 0.509 fF

The margins to the 5% bound are small, 0.4% to 0.6%, and the worst points moved to the light end of the slew axis and to the middle of the last interval.

A hand calculation checks one prediction. NAND4xp25 A to Y fall at 0.70 V has k = 1.013498 and c = -0.01533491 in the aged library. At 226.274 ps and 2.03647 fF (u = v = 0.414214 in the cell of 160 to 320 ps and 1.44 to 2.88 fF) the fresh library's corners 57.9768, 80.3491, 76.7703 and 106.266 ps interpolate to 67.2437 and 88.9879 ps along load and 76.2504 ps between them, and 1.013498 x 76.2504 - 0.01533491 x 226.274 = 73.810 ps, which is the report's 73.81 ps (the aged run gives 76.65 ps, -3.70%). ``DerateFit.PredictionAtAMiddleAgainstAHandCalculation`` and ``Bilinear.*`` check the arithmetic on a made-up table whose corners all differ.

The fault of the exchanged derates is chosen by rule: over every written group, the one whose rise and fall derates, exchanged, move a prediction by more than the bound plus both edges' worst residuals, by the widest margin. ``derate-check`` prints it. Only groups whose rise and fall derates both pass count, because a derate that misses is dropped from the library (design review M8). Over the CI sample's six aged cells on the step rule's decks it is NOR2xp33_R A to Y at aged_tt_0p50v_100c (77.13 ps past, in the CI run of commit b8e57af). On the fixed 2 ps step it was MAJIxp5 B to Y when !A & C (69.58 ps past), because NOR2xp33's A to Y rise derate missed by 0.01 points there and was dropped; on the new decks it passes at -4.89%. The fault is declared in the sample configuration, so ``tests/faults/derates_exchanged.patch`` exchanges the rise and fall derates of NOR2xp33_R A to Y in the writer, and the check, which reads the written library, misses on them.

5.7 Process corners and degradation models
------------------------------------------

The guardband paper compares two models of how NBTI depends on the process corner (section III, Table I). Both are read as a factor on the law's A, with B and n unchanged, and are given in ``[degradation.hdm]`` and ``[degradation.idm]`` of ``config/asap7.toml``. The table gives the factors.

.. list-table::
   :header-rows: 1

   * - model
     - FF
     - TT
     - SS
   * - homogeneous (HDM)
     - 1
     - 1
     - 1
   * - inhomogeneous (IDM)
     - 3
     - 1
     - 0.3

A device's shift at FF or SS is its model's factor times its TT shift at the same duty, and the TT shift comes from the flavour's TT threshold, so HDM gives the same shift in volts at every process corner. An aged corner names its model with ``degradation = "hdm"`` or ``"idm"``. A corner that names none takes the one factor that every model gives at its process, 1 at TT, and is refused where the models differ. ``epoch-arcs age``, the pairing check and the second route all scale their shifts by the corner's factor. An aged corner may lie at any temperature, because the devices are stressed at 100 C, where the thresholds are swept, and timed at the corner's own temperature. The aged library's header gives both temperatures and the corner's model, process and factor, and its A line carries the factor. At both TT aged corners the aged netlists of the nine configured cells in R, L and SL (54 netlists, written by ``epoch-arcs age``) are byte-identical to those of commit d6f6d1d, and the headers differ only by the two added lines ``timing at`` and ``degradation`` (compared side by side at commit b0bb14e).

The ageing check is part of ``epoch-arcs age --report``. It computes each flavour's shift at duty 0.5 over ten years under each configured model at FF, TT and SS, with the configured factor, and holds it to a hand figure within 0.1%. The hand figures and the specification's factors are constants of the check, independent of the configuration, so that a wrong factor in either fails. R's hand figures are the specification's: HDM 22.262 mV at every corner, IDM 66.786 mV at FF, 22.262 mV at TT and 6.679 mV at SS. L's and SL's are their TT threshold x 8.6417% x the specification's factor, where 8.6417% = 0.1 x 0.5^(1/6) x 0.97 is the law at duty 0.5 over ten years (the relax term is exactly 0.97, because half the lifetime equals the five years of B's calibration). A model, process or flavour without its shift, a configured model with no hand figure and no shift of R all fail. The table gives the shifts from the run of section 5.1, each within 0.006% of its hand figure.

.. list-table::
   :header-rows: 1

   * - flavour
     - TT Vth0
     - HDM, every corner
     - IDM, FF
     - IDM, SS
   * - R
     - 257.611 mV
     - 22.262 mV (8.642%)
     - 66.786 mV (25.925%)
     - 6.679 mV (2.593%)
   * - L
     - 196.148 mV
     - 16.951 mV
     - 50.852 mV
     - 5.085 mV
   * - SL
     - 134.083 mV
     - 11.587 mV
     - 34.761 mV
     - 3.476 mV

Every check that times an aged process-corner library compares it with transistor runs of the same aged netlists, so none of them would see a wrong factor (design review V3). The guardband comparison of section 7.8 does show the factors, as IDM's path degradation over HDM's (3.17 to 3.48 at FF and 0.284 to 0.295 at SS in the release run of commit b8e57af), but it is not gated. This check carries that case, with the fault ``degradation_factors_exchanged`` in ``signoff/sample-aged.toml``, which gives IDM's FF factor to SS and SS's to FF in the configuration. In a copy of the project at commit 10bc2d1 with the patch applied, ``scripts/fault-check.sh age --report --probabilities tests/cases/unequal_probabilities.toml`` on cores 2 and 3 exited 1 after 7.3 s with "degradation check: FAIL": R's IDM shift came out 6.679 mV at FF against 66.786 mV (-90.000%) and 66.786 mV at SS against 6.679 mV (+899.940%), and L and SL missed the same way. The unpatched copy passed the same command in 24.4 s, with the fresh build's 50 objects from the compiler cache. Both ran while ``epoch-arcs sample`` shared the two cores. The unit tests hold each model's shift at each process corner just inside and just past 0.1% on both sides in R and L, the exchanged factors (failing at IDM's FF and SS alone), a factor applied twice and a wrong HDM factor, a missing or unknown model and a missing flavour or threshold, the threshold stage's nine sweeps written and read back with each card's current, ``thresholds.json`` with a process missing, empty, garbled, negative or cut short, an aged header and INVx1_R's aged netlist at an IDM FF corner at 0 C (66.786 mV), an IDM SS corner (6.679 mV) and an HDM SS corner (22.262 mV), and the report's figures at both ages.

6 Job pool and cache
====================

Every deck goes through a pool of two workers, each with its own run folder (``build/runs/worker-<n>``) and a ``.spiceinit`` that loads the OSDI model and sets ``num_threads=1``. Jobs are taken in a fixed order and results are stored by job. The pool refuses a deck of more than 64 table points, so a table with more is split into decks by slew rows, as many rows a deck as the limit allows, each cached on its own. At ref_tt_0p70v_25c a table has at most 9 rows of 7 loads (63 points). A table split into three decks gives the values of one deck within 0.2% or 0.1 ps (``Characterise.TableSplitByRowsMatchesOneDeck``).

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
     - the whole output of ``ngspice -v``, the SHA-256 of the ngspice binary, the workers' ``.spiceinit`` and the command line that starts ngspice

A run that fails any check is not stored.

7 Verification
==============

7.1 The CI sample
-----------------

Two configurations sign off the CI sample. ``signoff run signoff/sample-fresh.toml`` takes the eight R cells at ref_tt_0p70v_25c, fresh_tt_0p70v_100c and fresh_tt_0p50v_100c on the kit's netlists, with the MAJIxp5 side-input fault. ``signoff run signoff/sample-aged.toml`` takes INVx8, NAND4xp25, MAJIxp5, NAND2xp5, NOR2xp33 and INVx1 at aged_tt_0p70v_100c and aged_tt_0p50v_100c on the aged netlists of section 5.4, with the four ageing faults, the exchanged-derates fault and the exchanged degradation factors. The kit ships no tables at 100 C, so signoff compares only the reference corner with the kit, and the aged corners give their reason by ``unlike_kit``. The figures below are from the CI run of commit 7dd016d on a clean clone (2026-12-22).

.. list-table::
   :header-rows: 1

   * - check
     - sample-fresh
     - sample-aged
   * - liberty
     - 84 of 84 items passed. OpenSTA read the three libraries with no complaint, Yosys read them, and conditions, pins, tables and senses agree with the other views.
     - 44 of 44 items passed, the defined derate attributes included.
   * - logic
     - 24 of 24 items passed.
     - 12 of 12 items passed, on the aged netlists.
   * - arcs
     - 969 of 969 items passed. Pin capacitances lie within signoff's factor of 1.35.
     - 330 of 330 items passed.
   * - reference
     - The median error against the kit's tables at ref_tt_0p70v_25c is 2.5877% over 6860 entries (bound 25%).
     - not applicable (``unlike_kit``)
   * - faults
     - 1 of 1 caught: the MAJIxp5 side input.
     - 6 of 6 caught: shift on NMOS, sign flipped, shifts rotated, stress on gate high, derates exchanged, degradation factors exchanged.
   * - verdict
     - SIGNOFF PASS
     - SIGNOFF PASS

The sample also holds a slice of the slow corner: INVx8, NAND4xp25, MAJIxp5 and NAND2xp5 in R at ref_ss_0p63v_100c and aged under each model at hdm_ss_0p63v_100c and idm_ss_0p63v_100c. The first three are the cells of the CI chain, so CI times that chain at SS under both models beside its fresh twin and writes the guardband comparison at TT and SS (section 7.8), and NAND2xp5 lets ABC map onto the slice's libraries (section 7.5). The derate check covers the two slow aged corners with the two TT ones. Two more configurations sign the slice off. ``signoff run signoff/sample-ss-fresh.toml`` compares ref_ss_0p63v_100c with the kit's SS tables on the kit's netlists, and ``signoff run signoff/sample-ss-aged.toml`` signs off both aged corners on their aged netlists, each with its ``unlike_kit`` reason. Neither declares a planted fault; the ageing faults and the exchanged degradation factors stay in ``signoff/sample-aged.toml``. In CI the pairing check and the second route run at each of the sample's four aged corners. The fast corner, the other cells at SS and the L and SL flavours run under ``make release`` alone, to keep CI within its 60 minutes (section 8).

After the derate check, CI runs ``epoch-arcs settled-points`` on the cases of ``tests/cases/settled_points.toml``, MAJIxp5_R B to Y with A = 0 and C = 1 at three points of aged_tt_0p50v_100c (7.5 ps and 0.54 fF, the grid point 5 ps and 0.36 fF, and 7.5 ps and 2.16 fF), at 120 ps and 0.54 fF at hdm_ss_0p63v_100c and at 7.5 ps and 0.54 fF at fresh_tt_0p50v_100c. Each case runs the cell from the operating point of each input level (``decks/loads_op.sp`` at a 0.25 ps maximum step) and holds the library's table, and at an aged corner the derates on the fresh twin's table, to 5% or 2 ps on both output edges. In the CI run of commit b8e57af every one of the ten edges passed. The library's largest error was -1.82% (43.45 against 44.25 ps, Y fall at hdm_ss_0p63v_100c) and the derates' -2.86% at the same point. ``make release`` runs the same cases on the release's libraries.

The sample of ``config/sky130.toml`` is sky130_fd_sc_hd__inv_1, nand2_1 and nor2_1 fresh at ref_tt_1p80v_25c, which ``make sample`` builds after the ASAP7 sample. ``signoff run signoff/sky130-sample.toml`` signs it off with kit ``sky130hd`` and compares it with the kit's ``tt_025C_1v80`` tables, CI maps the adder onto it (section 7.5) and writes its report to ``build/reports/sky130-sample.ref_tt_1p80v_25c.md``, and the second run from the cache covers it too. ABC maps onto no library of fewer than three cell classes, so the slice holds the two gates beside the inverter and no more (section 8); the other six cells and the 100 C corner run under ``make release`` (section 7.9).

CI prints ``epoch-arcs signoff-report`` for the reference corner and the four 100 C corners of the sample, and writes it for the three slow corners (``build/reports/sample-ss-fresh.ref_ss_0p63v_100c.md`` and ``build/reports/sample-ss-aged.<corner>.md``). The committed reports of each corner's worst arcs errors come from the release, whose libraries hold the same eight cells at every corner in every flavour (section 7.2).

The ageing faults are declared in ``signoff/sample-aged.toml``, where their catch lives. ``shift_on_nmos`` moves the gate-series sources to the NMOS devices, and ``sign_flipped`` writes each source as the negative of its shift. The second route catches both (``epoch-arcs second-route``: the first disagrees by 5.8% to 7.9%, the second by 9.3% to 14.1%, and aged INVx8 then rises faster than fresh). ``shifts_rotated`` gives each PMOS the next device's shift, and ``stress_on_gate_high`` makes discovery record the gate-high states as stress. The pairing check under the unequal probabilities catches both (``epoch-arcs pairing``: NAND4xp25's A device carries 24.112 mV and 24.618 mV where its table gives 17.008 mV). Under 0.5 on every pin the rotated netlist still passed the second route, moving XOR2xp5's rise by 0.27%, which is the case of design review T3. The figures of the faulted runs are from local runs of the patched copies at commit d4e9422. The exchanged-derates fault, also declared there, is described in section 5.6, and the exchanged degradation factors in section 5.7.

The planted fault (``tests/faults/maji_side_input.patch``) holds side input B of MAJIxp5's arc from A at the other level, which does not sensitise the arc. signoff plants it in a copy of the project and runs ``scripts/fault-check.sh``, which configures a fresh CMake tree (``build/fault``) through ccache with ``CCACHE_BASEDIR`` at the copy's root, rebuilds ``epoch-arcs`` and characterises MAJIxp5. On a clean copy every deck comes from the cache; on the planted copy the two states of A fail with "the output does not switch". Both builds run with no locale variable set (ccache hashes ``LANG``, ``LC_ALL``, ``LC_CTYPE`` and ``LC_MESSAGES``, and signoff runs a fault's command with ``LC_CTYPE`` set), so a copy's build hits the main build's cache whatever the caller's environment, and ``scripts/fault-check.sh`` prints how many objects came from the cache. In the CI run of section 8, started with no locale variable in its environment, every planted copy took 38 of its 39 objects from the cache and compiled the one file its patch touches, and every clean copy took all 39; the faults check took 40 s of the 73 s sample-fresh step and the five faults of the aged configuration 68 s of its 77 s.

The unit tests cover the reader's errors, discovery against hand-derived tables and an output pulled both ways, the kit comparison (a planted wrong sense and ``when``, missing and extra arcs, a wrong function) and its differences file, Liberty expressions, minimisation, the Liberty reader and writer, capacitance ranges with states in both orders, the measurement parser (the transient operating point, a stop short of the stop time with and without a retry, a failure on the last step), the cache digest and store, the pool's point limit, decks split by rows, the slew extension and the slew-range check one picosecond either side of its limit, the signoff report, the step rule, a non-sensitising side state that must be refused, and pin capacitance against a 10 fF capacitor and against a constant current. For FAx1 and the unequal-load check they cover resistors raised just under, at and just over 0.05 ohm, an arc deck that holds both outputs to their levels and retries at a tenth of the step, SN's dip before its edge timed by the last crossing (one ngspice point), the loads deck against the arc deck at one grid point and a loads deck whose output never moves, OpenSTA's output with a missing path, an unparsed line, a warning, a repeated or missing arrival, OpenSTA itself on a made-up two-output library whose every entry differs (the held side input picks its state's group, 2.5 fF reads half way between the 1 and 4 fF columns, and with nothing held the latest arrival is the default group's), the 10% bound just past and just under in both load exchanges, the worst case with unequal errors in both orders, the equal-load bound of 5% or 2 ps, the plan of runs on FAx1, the candidate and unequal-load settings with the first window of the loads decks by corner, the check's files at the reference corner and at the operating point (the aged netlist and candidate picked there, a missing netlist or library, a netlist with no ``VAGE_`` source), a report that names no netlist, the candidate configurations against ``[candidates]`` (a missing, an extra or a doubled corner, another library, other cells, a configuration of no flavour), and the rule that keeps a missing cell out of the library and in the open items. For the timed chain they cover the 10% bound just past and just under on each edge and the arrival further from ngspice, the worst edge with unequal errors in both orders, OpenSTA's output with a missing or garbled line, a warning or error, a stage missing from a path, a repeated point, a point off the chain and a SPEF net missing or of another capacitance, OpenSTA itself on a made-up library of an inverter and a buffer whose entries all differ (one stage against a hand calculation of the bilinear lookup in the last interval of both axes, U4's probe of a rise factor of 2 moving the inverter's fall arrival, per-edge factors landing on their output edge through an inverting and a non-inverting stage, a net missing from the SPEF, SDF written and read back, a missing library), the SDF's tolerance just inside and past, stage delays and the flat derate's verdict against a hand calculation, the flat factor against a hand calculation on three made-up groups and with the 2 ps floor, the aged and fresh tables paired by group, the chain's Verilog, SPEF and Tcl case, stages of kit cells (the first sensitising state and sense, an unknown input, a cell of two outputs), the deck's ties and loads, a one-stage chain against the loads deck as a second simulation, and the chain settings. For the ageing model they cover the threshold fit on made-up sweeps (a crossing in the first and last interval and on a sweep point, a sweep that never reaches the current or starts above it, garbled, repeated, missing and cut-short output), the threshold against a second simulation, the law at duty 0 and 1 and its recovery clamp just below and above 1 s of relax, the recomputed figures and a miscalibrated law that fails them, the shift at duty 0.1 against a hand calculation, the duty with unequal probabilities in both orders, a probability outside 0 to 1 refused with its pin named and an unknown pin, NAND4xp25's duties with p_A = 0.9, discovery's gate-low states against the table read off the netlist in all three flavours, the L and SL rows against R's, the table's reader on a garbled, repeated or incomplete row or cell with the cell and device named and on 16 inputs against 17, the table against a netlist with a PMOS that has no row, a row for a device that the netlist lacks and a row for an NMOS, rows for a cell that the kit lacks or of no configured flavour, an aged cell with no rows in pairing and in the second route, the aged cells and candidates of the sample and the release at each aged corner, the aged and DELVTRAND netlists, DELVTRAND against a gate-series source in ngspice, the pairing check just past and just under 0.1% with a missing, an extra, a misplaced and a garbled source, the second route's bound just past and just under 0.5% with unequal edges in both orders, a failing flavour among passing ones in both orders, each flavour judged on its own INVx8, a report with a section for each flavour, the shared slew index in both orders, and the probability and per-corner cell settings.

For the release on the new grid they cover the square-root-of-two steps to 0.1 ps and the extension 1 ps either side of covering, from the kit's last slew and from a step past it, with the doubled steps of a candidate and the limit of steps; the learning run of a deck's first point against a run with 2 ns windows, and the reader's refusal of a point measured before its learning run or of a second learning run; a derate check table of 64 middles in one deck and of 65 in two; the drop verdict with a listed miss, an unlisted one, a listed derate that passes, a row that names no group and rows of cells the run did not check; the earlier derate report's reader (garbled rows, a missing file or section, the same key at two corners in both orders, a key the run lacks, and the six misses of the committed report); the release configurations against the release set (the real files, and a missing or extra cell, corner or library, and a wrong netlist or ``unlike_kit``); and the candidate sets and the release's corners per flavour.

7.2 The release
---------------

``make release`` first checks that the release configurations agree with the release set (``epoch-arcs release-configs``), then characterises the eight cells in R, L and SL at the five TT corners and at the six FF and SS corners, fresh and aged under each model, 33 libraries, and FAx1 in its candidate libraries at ref_tt_0p70v_25c in every flavour and at aged_tt_0p50v_100c in R. It checks the slew range of the 37 libraries and candidates, writes ``reports/ageing.md`` with every flavour's duties and shifts, runs the pairing check and the second route at the six aged corners for every flavour (``reports/second-route.<corner>.md``) and the derate check of every flavour, on the libraries as written, against the report of the doubled grid (``reports/derates.md``), the settled points (section 7.1), times the release chain in every flavour at the six aged corners beside its fresh twin (``epoch-arcs chain --release``, ``reports/chain.<corner>.md``, section 7.4) and writes the guardband comparison (``reports/guardband.md``, section 7.8), maps the adder onto every library of the release (``epoch-arcs map --release``, ``reports/mapping.md``, section 7.5) and reports the fan-out trend of every flavour (``epoch-arcs fanout --release``, ``reports/fanout.md``, section 7.6). For each flavour it then runs ``signoff run signoff/release-fresh.toml`` and ``signoff run signoff/release-aged.toml`` with ``-D flavour=<flavour>``, writes one signoff report a corner (``reports/release-fresh-<flavour>.<corner>.md``, ``reports/release-aged-<flavour>.<corner>.md``), runs ``signoff run signoff/release-corners-fresh.toml`` for the FF and SS reference libraries and ``signoff run signoff/release-corners-aged.toml`` for the four aged ones on their aged netlists, with a report each (``reports/release-corners-fresh-<flavour>.<corner>.md``, ``reports/release-corners-aged-<flavour>.<corner>.md``), and signs off the flavour's FAx1 candidate. ``epoch-arcs release-configs`` holds every fresh release corner to exactly one of the two fresh configurations and every aged one to exactly one of the two aged configurations, and each corner's ``process``, ``vdd`` and ``temp`` to ``config/asap7.toml``, with a ``nom_voltage`` supply read from the header of the corner's own process. ``signoff-report`` gives the reference median and histogram wherever signoff's report holds the corner's ``kit_median_error`` figure, and the worst arcs errors alone where signoff's reference check notes the corner as not compared, whatever the corner's name. Last come the unequal-load check of section 7.3 in every flavour (``reports/unequal-loads.ref_tt_0p70v_25c.md``), the same check for FAx1_R at aged_tt_0p50v_100c (``reports/unequal-loads.aged_tt_0p50v_100c.md``) and ``signoff run signoff/fax1-candidate-aged.toml``. ``epoch-arcs release-configs`` also holds ``signoff/fax1-candidate.toml`` and ``signoff/fax1-candidate-aged.toml`` together to the candidate corners of ``config/asap7.toml``, each corner in exactly one of them with its candidate library alone. The reference report gives the median error against the kit and a histogram from signoff's ``models/reference.ref_tt_0p70v_25c.csv``; its median must equal signoff's own figure to four digits, or the report is refused.

The committed ASAP7 reports come from the release run of commit 584ef1a (2026-12-22). Its tables were characterised cold as ``epoch-arcs release`` with five workers (a copy of ``config/asap7.toml`` with ``workers = 5``) on cores 2 to 7, while a CI run held cores 0 and 1, in a clone at commit 176c435, whose table decks equal those of 584ef1a, in 2992.2 s; at 584ef1a ``epoch-arcs release`` with six workers then took every table deck from the cache and ran the capacitance decks at 320 ps anew, in 116.4 s. The steps of ``make release`` after it were run in parts and in that order in the same build folder (with the same copy of the configuration for the pooled steps), and the target was not run as one command; the sky130 steps were not run, because sky130's libraries and reports do not change (section 7.9). The derate check passed at every corner in every flavour once ``signoff/pending`` held the derates that this run drops (81 rows, read off the check's output). Every configuration ended SIGNOFF PASS. At commit 7e77fb9 the release libraries were written again with the capacitance of section 4.3, by ``epoch-arcs release --flavour F`` for R, L and SL with six workers in a clone whose cache held the table decks of earlier attempts, and the steps of ``make release`` that read a pin capacitance were run after it: ``release-configs``, ``chain``, ``map``, ``fanout``, ``rings``, ``fanout-paths`` and every ASAP7 signoff configuration with its reports. Every configuration again ended SIGNOFF PASS, now with each pin's capacitance compared with signoff's whole-swing charge (38, 57 or 76 more arcs items, 3 for each FAx1 candidate), and the reference medians did not move. The age report, pairing, second route, derate check, settled points, unequal loads and the sky130 steps were not run again, because no pin capacitance enters them, and their reports are those of 584ef1a. The table gives the items of each, and the reference median of each compared corner against the kit's tables of that corner (bound 25%). The medians are larger than those of the straight input ramp (R at ref_tt_0p70v_25c: 4.29% against 2.59% in the release of commit b8e57af); the cause was not measured.

.. list-table::
   :header-rows: 1

   * - configuration
     - liberty
     - logic
     - arcs
     - reference median (bound 25%)
   * - release-fresh-R
     - 84 of 84
     - 24 of 24
     - 969 of 969
     - 4.2910% over 6860 entries
   * - release-fresh-L
     - 84 of 84
     - 24 of 24
     - 969 of 969
     - 3.4469% over 6860 entries
   * - release-fresh-SL
     - 84 of 84
     - 24 of 24
     - 969 of 969
     - 3.4171% over 6860 entries
   * - release-corners-fresh-R
     - 56 of 56
     - 16 of 16
     - 646 of 646
     - FF 3.1284%, SS 5.7975%
   * - release-corners-fresh-L
     - 56 of 56
     - 16 of 16
     - 646 of 646
     - FF 3.1190%, SS 4.9488%
   * - release-corners-fresh-SL
     - 56 of 56
     - 16 of 16
     - 646 of 646
     - FF 3.6531%, SS 4.1200%
   * - release-aged-R
     - 56 of 56
     - 16 of 16
     - 646 of 646
     - not compared (no aged kit tables)
   * - release-aged-L
     - 56 of 56
     - 16 of 16
     - 646 of 646
     - not compared (no aged kit tables)
   * - release-aged-SL
     - 56 of 56
     - 16 of 16
     - 646 of 646
     - not compared (no aged kit tables)
   * - release-corners-aged-R
     - 112 of 112
     - 32 of 32
     - 1292 of 1292
     - not compared
   * - release-corners-aged-L
     - 112 of 112
     - 32 of 32
     - 1292 of 1292
     - not compared
   * - release-corners-aged-SL
     - 112 of 112
     - 32 of 32
     - 1292 of 1292
     - not compared
   * - fax1-candidate-R
     - 7 of 7
     - 2 of 2
     - 201 of 201
     - section 7.3
   * - fax1-candidate-L
     - 7 of 7
     - 2 of 2
     - 207 of 207
     - section 7.3
   * - fax1-candidate-SL
     - 7 of 7
     - 2 of 2
     - 213 of 213
     - section 7.3
   * - fax1-candidate-aged-R
     - 7 of 7
     - 2 of 2
     - 195 of 195
     - not compared

The reference median of each flavour and its histogram are in ``reports/release-fresh-<flavour>.ref_tt_0p70v_25c.md`` and ``reports/release-corners-fresh-<flavour>.<corner>.md``. The histograms and the tables of worst arcs errors below were not written again from the run of commit 584ef1a: they are of the release run of commit b8e57af, whose libraries took a straight input ramp and the whole-edge capacitance; the reports hold the present ones. The histograms below count the entries of each flavour and corner by their error against the kit, 6860 entries each.

.. list-table::
   :header-rows: 1

   * - error (%)
     - R, TT
     - L, TT
     - SL, TT
     - R, FF
     - L, FF
     - SL, FF
     - R, SS
     - L, SS
     - SL, SS
   * - 0 to 1
     - 1015
     - 1523
     - 1583
     - 1514
     - 2279
     - 2243
     - 706
     - 1131
     - 1099
   * - 1 to 2
     - 1228
     - 1893
     - 1931
     - 2076
     - 1859
     - 1643
     - 738
     - 975
     - 1244
   * - 2 to 3
     - 1646
     - 1242
     - 1280
     - 1380
     - 921
     - 1006
     - 810
     - 1558
     - 1578
   * - 3 to 5
     - 1820
     - 1408
     - 1148
     - 958
     - 947
     - 975
     - 2193
     - 1449
     - 1820
   * - 5 to 10
     - 863
     - 441
     - 541
     - 617
     - 509
     - 601
     - 2194
     - 1427
     - 745
   * - 10 to 25
     - 218
     - 248
     - 222
     - 231
     - 222
     - 226
     - 159
     - 231
     - 222
   * - over 25
     - 70
     - 105
     - 155
     - 84
     - 123
     - 166
     - 60
     - 89
     - 152

The next table gives each library's worst arcs errors against the span of signoff's own ngspice values, every one inside signoff's bound of 5% or 2 ps. No library, cell or corner missed, so none is left out.

.. list-table::
   :header-rows: 1

   * - library
     - worst delay
     - worst slew
   * - R, ref_tt_0p70v_25c
     - -2.92% (-3.17 ps), INVx1 A to Y, rise, between points
     - -2.73% (-1.97 ps), AOI211xp5 C to Y, fall, between points
   * - R, fresh_tt_0p70v_100c
     - -2.08% (-1.11 ps), MAJIxp5 B to Y when A & !C, fall, between points
     - -2.70% (-1.67 ps), INVx1 A to Y, fall, between points
   * - R, aged_tt_0p70v_100c
     - -2.41% (-1.06 ps), NAND2xp5 B to Y, fall, between points
     - -2.58% (-1.44 ps), NAND2xp5 B to Y, fall, between points
   * - R, fresh_tt_0p50v_100c
     - -2.21% (-3.00 ps), NOR2xp33 B to Y, rise, between points
     - -2.44% (-1.64 ps), AOI211xp5 B to Y when !A1 & A2 & !C, fall, between points
   * - R, aged_tt_0p50v_100c
     - -1.80% (-1.82 ps), NAND2xp5 A to Y, fall, between points
     - -2.60% (-13.72 ps), INVx1 A to Y, fall, between points
   * - R, ref_ff_0p77v_0c
     - +4.00% (+1.90 ps), XOR2xp5 A to Y, fall, between points
     - -2.67% (-1.69 ps), INVx1 A to Y, fall, between points
   * - R, ref_ss_0p63v_100c
     - -3.04% (-1.54 ps), INVx8 A to Y, rise, between points
     - -2.19% (-4.13 ps), INVx1 A to Y, fall, between points
   * - L, ref_tt_0p70v_25c
     - -2.86% (-3.10 ps), NAND4xp25 A to Y, rise, between points
     - -2.65% (-2.60 ps), NAND2xp5 B to Y, rise, between points
   * - L, fresh_tt_0p70v_100c
     - +2.78% (+1.26 ps), XOR2xp5 B to Y, rise, between points
     - -2.07% (-2.12 ps), AOI211xp5 C to Y when !A1 & !A2 & !B, fall, between points
   * - L, aged_tt_0p70v_100c
     - -2.32% (-1.58 ps), NOR2xp33 B to Y, rise, between points
     - -2.28% (-0.72 ps), MAJIxp5 A to Y when !B & C, rise, between points
   * - L, fresh_tt_0p50v_100c
     - -2.53% (-1.98 ps), INVx1 A to Y, fall, between points
     - -2.85% (-2.87 ps), NAND2xp5 A to Y, rise, between points
   * - L, aged_tt_0p50v_100c
     - -2.68% (-2.92 ps), INVx8 A to Y, fall, between points
     - -2.17% (-4.57 ps), NAND2xp5 B to Y, rise, between points
   * - L, ref_ff_0p77v_0c
     - -8.65% (-0.27 ps), NAND2xp5 A to Y, fall, between points
     - -1.80% (-0.58 ps), INVx1 A to Y, fall, between points
   * - L, ref_ss_0p63v_100c
     - -2.39% (-0.33 ps), INVx8 A to Y, fall, between points
     - -2.22% (-2.38 ps), NAND4xp25 D to Y, rise, between points
   * - SL, ref_tt_0p70v_25c
     - -2.98% (-0.92 ps), NAND2xp5 A to Y, fall, between points
     - -1.88% (-2.06 ps), INVx1 A to Y, rise, between points
   * - SL, fresh_tt_0p70v_100c
     - -7.32% (-0.22 ps), INVx8 A to Y, fall, between points
     - -1.85% (-1.64 ps), INVx1 A to Y, fall, between points
   * - SL, aged_tt_0p70v_100c
     - -4.47% (-0.11 ps), MAJIxp5 A to Y when B & !C, fall, between points
     - -1.84% (-1.99 ps), AOI211xp5 B to Y, fall, between points
   * - SL, fresh_tt_0p50v_100c
     - +4.77% (+1.55 ps), XOR2xp5 B to Y, fall, between points
     - -1.90% (-0.93 ps), NAND2xp5 B to Y, rise, between points
   * - SL, aged_tt_0p50v_100c
     - -11.79% (-0.44 ps), NAND2xp5 A to Y, fall, between points
     - -1.88% (-1.44 ps), AOI211xp5 B to Y when A1 & !A2 & !C, fall, between points
   * - SL, ref_ff_0p77v_0c
     - -12.98% (-0.23 ps), NAND4xp25 D to Y, fall, between points
     - -1.32% (-0.96 ps), AOI211xp5 C to Y, fall, between points
   * - SL, ref_ss_0p63v_100c
     - -3.71% (-0.49 ps), NAND2xp5 A to Y, fall, between points
     - -1.72% (-1.89 ps), NOR2xp33 B to Y, fall, between points

Of the 20580 reference entries of the three flavours at ref_tt_0p70v_25c, 330 lie 25% or more from the kit (70, 105 and 155 in R, L and SL), against 327 of 19992 in the release on the fixed 2 ps step without INVx1. At ref_ff_0p77v_0c there are 373 (84, 123 and 166) and at ref_ss_0p63v_100c 301 (60, 89 and 152), of 20580 each. Most are XOR2xp5 output slews spread over every input slew (in R, 68 of the 70 at TT, 70 of the 84 at FF and all 60 at SS). Their cause was not measured. The kit's tables were made with its PreDriver input waveform and ours with a straight ramp, and signoff's own ngspice runs, with a straight ramp, agree with ours within its bounds.

In the release run of commit b8e57af, ``signoff run signoff/release-corners-aged.toml`` ended SIGNOFF PASS in every flavour. signoff compared none of the four corners with the kit, which ships no aged tables, and each corner gives its reason by ``unlike_kit``. The configuration declares no planted fault. The table gives the items.

.. list-table::
   :header-rows: 1

   * - configuration
     - liberty
     - logic
     - arcs
     - reference
   * - release-corners-aged-R
     - 112 of 112
     - 32 of 32
     - 1292 of 1292
     - not compared
   * - release-corners-aged-L
     - 112 of 112
     - 32 of 32
     - 1292 of 1292
     - not compared
   * - release-corners-aged-SL
     - 112 of 112
     - 32 of 32
     - 1298 of 1298
     - not compared

The next table gives the worst arcs errors of each aged process-corner library against the span of signoff's own ngspice values (``reports/release-corners-aged-<flavour>.<corner>.md``), every one inside signoff's bound of 5% or 2 ps. The largest percentages are NAND2xp5 falls of 0.21 to 0.33 ps.

.. list-table::
   :header-rows: 1

   * - library
     - worst delay
     - worst slew
   * - R, hdm_ff_0p77v_0c
     - -2.66% (-2.80 ps), INVx8 A to Y, fall, between points
     - -2.42% (-2.08 ps), NAND4xp25 A to Y, fall, between points
   * - R, idm_ff_0p77v_0c
     - -28.24% (-0.22 ps), NAND2xp5 A to Y, fall, between points
     - -2.88% (-1.85 ps), MAJIxp5 A to Y when !B & C, fall, between points
   * - R, hdm_ss_0p63v_100c
     - +2.30% (+1.25 ps), XOR2xp5 A to Y, fall, between points
     - -2.44% (-9.40 ps), NAND2xp5 B to Y, fall, between points
   * - R, idm_ss_0p63v_100c
     - -1.95% (-1.02 ps), INVx1 A to Y, fall, between points
     - -2.43% (-1.78 ps), MAJIxp5 A to Y when B & !C, rise, between points
   * - L, hdm_ff_0p77v_0c
     - +4.64% (+0.94 ps), XOR2xp5 B to Y, fall, between points
     - -1.88% (-1.16 ps), AOI211xp5 B to Y, fall, between points
   * - L, idm_ff_0p77v_0c
     - -10.89% (-0.30 ps), NAND2xp5 A to Y, fall, between points
     - -2.17% (-0.69 ps), INVx1 A to Y, fall, between points
   * - L, hdm_ss_0p63v_100c
     - -2.49% (-0.35 ps), INVx8 A to Y, fall, between points
     - -2.08% (-0.60 ps), MAJIxp5 A to Y when B & !C, fall, between points
   * - L, idm_ss_0p63v_100c
     - -2.36% (-1.12 ps), NOR2xp33 A to Y, rise, between points
     - -1.84% (-1.65 ps), MAJIxp5 A to Y, fall, between points
   * - SL, hdm_ff_0p77v_0c
     - -14.60% (-0.33 ps), NAND2xp5 A to Y, fall, between points
     - -1.23% (-0.89 ps), AOI211xp5 C to Y when A1 & !A2 & !B, fall, between points
   * - SL, idm_ff_0p77v_0c
     - -79.53% (-0.21 ps), NAND2xp5 B to Y, fall, between points
     - -1.53% (-1.87 ps), INVx1 A to Y, fall, between points
   * - SL, hdm_ss_0p63v_100c
     - +2.51% (+0.22 ps), MAJIxp5 C to Y when !A & B, fall, grid point
     - -1.72% (-2.02 ps), AOI211xp5 C to Y when !A1 & !A2 & !B, fall, between points
   * - SL, idm_ss_0p63v_100c
     - -2.23% (-2.60 ps), NAND2xp5 B to Y, rise, between points
     - -2.14% (-2.21 ps), INVx1 A to Y, rise, between points

The same run checked the aged netlists of the four new corners. Pairing held every one of the 93 gate-series sources of the 24 aged netlists at each corner to the table read off the netlist, under the configured and the unequal probabilities, and each agreed to the four printed decimals. The second route agreed within 0.034% on all 48 rows of each corner (eight cells in three flavours under two probability sets). Aged INVx8 rose slower than fresh in every flavour at every corner, by the amounts below (configured probabilities, then the unequal set, ``reports/second-route.<corner>.md``).

.. list-table::
   :header-rows: 1

   * - corner
     - R
     - L
     - SL
   * - hdm_ff_0p77v_0c
     - 5.44%, 5.79%
     - 4.00%, 4.23%
     - 2.83%, 3.00%
   * - idm_ff_0p77v_0c
     - 17.72%, 18.90%
     - 12.45%, 13.21%
     - 8.61%, 9.12%
   * - hdm_ss_0p63v_100c
     - 7.81%, 8.30%
     - 4.98%, 5.28%
     - 3.02%, 3.19%
   * - idm_ss_0p63v_100c
     - 2.24%, 2.37%
     - 1.45%, 1.54%
     - 0.88%, 0.93%

7.3 FAx1, kept out of the libraries
-----------------------------------

FAx1's SN edge waits for CON to charge its own load in every state in which an input moves CON. The kit times this with timing groups on SN related to the output CON, which OpenSTA reads with "Warning 1212: timing group from output port", and the specification allows no warning. A three-dimensional table with ``related_output_pin`` is read with no warning, but OpenSTA's gate delay takes the other output's load as zero (a probe gave 4.1 ps whether the other output carried 1 fF or 50 fF; design review T1). No Liberty form that OpenSTA reads cleanly times SN at unequal loads, so FAx1 is characterised like every other cell, with both outputs at the table load, and checked at unequal loads. While that check misses, FAx1 stays out of the written libraries and stands in ``signoff/pending`` by name in each flavour, with its worst case.

FAx1 is written alone to a candidate library per flavour, ``build/candidates/ref_tt_0p70v_25c/<flavour>/epoch_arcs_FAx1_<flavour>_ref_tt_0p70v_25c.lib``, on a slew index of its own: FAx1_R's SN rises in 1302 ps at the heaviest load and 1280 ps input slew, so the R index runs to 2560 ps; L and SL stop at 1280 ps (1021 and 910 ps at 640 ps). At the operating point FAx1_R's SN slews past 2560 ps (3383.5 ps at 5120 ps input slew, CI to SN rise), so its aged candidate's index runs to 5120 ps in 11 rows. ``signoff run signoff/fax1-candidate.toml`` signs the candidate off under ``make release`` for each flavour of the release, with both outputs at the table load as the library states them. It ended SIGNOFF PASS in every flavour in the release run of commit b8e57af (section 7.2). FAx1's index stays doubled while it is kept out.

.. list-table::
   :header-rows: 1

   * - flavour
     - slew index to
     - items (liberty, logic, arcs)
     - kit median
     - worst delay outside signoff's span
     - worst slew outside signoff's span
   * - R
     - 2560 ps
     - 7, 2, 207
     - 3.1854%
     - 2.81% (11.28 ps) under, B to CON when !A & CI, rise, between points
     - 7.96 ps (2.41%) under, CI to CON when A & !B, fall, between points
   * - L
     - 1280 ps
     - 7, 2, 213
     - 2.5170%
     - 2.54% (4.15 ps) under, CI to CON when A & !B, fall, between points
     - 1.50 ps (2.60%) under, CI to SN when !A & !B, rise, between points
   * - SL
     - 1280 ps
     - 7, 2, 213
     - 2.0198%
     - 2.75% (1.15 ps) under, CI to CON when A & !B, fall, between points
     - 2.17 ps (1.52%) under, CI to CON when A & !B, fall, between points
   * - R at aged_tt_0p50v_100c
     - 5120 ps
     - 7, 2, 195
     - not compared
     - 2.68% (25.52 ps) under, A to CON when B & !CI, rise, between points
     - 3.40% (41.08 ps) under, CI to CON fall, between points

In signoff's liberty check OpenSTA read each candidate with no complaint. The candidates hold no CON to SN group, the difference from the kit that section 3.2 lists.

``epoch-arcs unequal-loads`` takes every state in which A, B or CI moves CON (six states) and runs each twice, with 46.08 fF on CON and 0.72 fF on SN, and with the loads exchanged, at an input slew of 20 ps. Each run is the cell at transistor level in ``decks/loads_op.sp`` (side inputs tied, a straight ramp, one capacitor on each output, the input rising in one transient and falling in another, each from its operating point), and the same circuit in OpenSTA: ``sta/arrivals.tcl`` reads the candidate library, a one-instance Verilog netlist and the loads, holds the side inputs by case analysis and reports the latest and earliest arrival at each output for the rising and the falling input. Every output that the input moves is judged, CON as well as SN, against the bound of a timed path, 10% of the transistor-level delay, on whichever arrival lies further from it. A report with a warning, an unparsed line or a missing path fails the check, and so does a transistor run whose output never crosses or never settles. The same state is also run with both outputs at 0.72 fF and both at 46.08 fF, grid points of the table, as a second simulation of OpenSTA's figures, within 5% or 2 ps.

In every flavour the check misses, and FAx1 stays out. CON is within 10% in every case (the worst is -0.64%, R, CI rising with A=0 B=1 and SN heavy), and SN misses in all 24 of its cases. With CON heavy, OpenSTA reads SN's table at 0.72 fF, where the table's CON carried 0.72 fF too, and gives about a tenth of the transistor-level delay; with SN heavy, the table's CON carried 46.08 fF and OpenSTA gives two to three times the delay. Every error of the equal-load second simulation prints as 0.00% in every flavour (R: SN rises in 36.64 ps in both at 0.72 fF, and in 866.23 ps in both at 46.08 fF).

.. list-table::
   :header-rows: 1

   * - flavour
     - cases past 10%
     - worst, CON light and SN heavy
     - worst, CON heavy and SN light
     - equal loads, worst
   * - R
     - 24 of 48
     - +194.70%: CI falling, A=0 B=1, SN fall, 317.84 ps in ngspice, 936.69 ps in OpenSTA
     - -91.15%: CI falling, A=1 B=0, SN fall, 454.78 against 40.23 ps
     - 0.00% in all eight cases
   * - L
     - 24 of 48
     - +179.35%: CI falling, A=0 B=1, SN fall, 253.81 against 709.02 ps
     - -90.89%: CI falling, A=1 B=0, SN fall, 342.21 against 31.17 ps
     - 0.00% in all eight cases
   * - SL
     - 24 of 48
     - +165.15%: CI falling, A=0 B=1, SN fall, 217.68 against 577.18 ps
     - -90.80%: A falling, B=0 CI=1, SN fall, 278.32 against 25.62 ps
     - 0.00% in all eight cases

The figures are from the release run of commit b8e57af (section 7.2), which ``reports/unequal-loads.ref_tt_0p70v_25c.md`` names. Its candidates come from ``decks/arc_op.sp`` with the learning run of section 4.1, and its transistor-level runs from ``decks/loads_op.sp``, each input edge from its operating point.

At the operating point, aged_tt_0p50v_100c, ``make release`` also builds FAx1_R's candidate, ``build/candidates/aged_tt_0p50v_100c/R/epoch_arcs_FAx1_R_aged_tt_0p50v_100c.lib``, from its aged netlist and without derates, because no fresh FAx1 library is built at 0.50 V. The check there simulates the aged netlist on which the candidate was characterised, ``build/netlists/aged_tt_0p50v_100c/FAx1_ASAP7_75t_R.sp``, which is also the file that signoff simulates through its ``netlist`` key, and OpenSTA reads the aged candidate. A missing netlist or library fails with its path, and so does a netlist with no ``VAGE_`` source. A miss passes only while FAx1_R's row stands in ``signoff/pending`` and the written library of that corner, ``build/lib/aged_tt_0p50v_100c/epoch_arcs_R_aged_tt_0p50v_100c.lib``, leaves FAx1 out. The report names the corner and the aged netlist. The loads decks there start from a window of 2 ns instead of 500 ps (``first_window_ps_at`` in ``config/asap7.toml``). With 46.08 fF on both outputs SN was still 7.6 mV short of the supply after 4 ns, the last window that four tries reach from 500 ps, and it settled within 1% only in the 8 ns window; that was measured on the sequence deck ``decks/loads.sp`` and was not repeated on ``decks/loads_op.sp``. The reference corner keeps its decks unchanged. FAx1 is built at no other 100 C corner while it misses, because a check of every flavour at every corner would add about four hours to the release for a cell that is left out (design review U5).

At the operating point the check misses as it does at 25 C, and by more. In the release run of commit b8e57af, 24 of the 48 cases lie past 10%, all of them on SN. The worst is +241.03%, CI falling with A=0 and B=1, CON at 0.72 fF and SN at 46.08 fF, where SN falls in 649.50 ps in ngspice and in 2215.00 ps in OpenSTA, and with the loads exchanged -92.28% (CI falling, A=1 B=0: 1135.81 against 87.66 ps). CON stays within 0.89% in every case, and every error of the equal-load second simulation prints as 0.00%. The candidate itself signs off (``fax1-candidate-aged-R``, section 7.2), so its tables hold at equal loads; it is SN's dependence on CON's load that no form of the library can carry.

The full table of cases at the operating point follows.

.. include:: ../reports/unequal-loads.aged_tt_0p50v_100c.md
   :literal:

The full table of cases at the reference corner, written by ``make release``, follows.

.. include:: ../reports/unequal-loads.ref_tt_0p70v_25c.md
   :literal:

7.4 The timed chain
-------------------

``epoch-arcs chain`` times a chain of five cells in OpenSTA with the aged library and compares it with the same chain at transistor level (architecture 10.3). The chain and its settings are the ``[chain]`` table of ``config/asap7.toml``: the CI chain is INVx8, NAND4xp25 (A), MAJIxp5 (A), NAND4xp25 (A), INVx8 in R at aged_tt_0p50v_100c, aged_tt_0p70v_100c, hdm_ss_0p63v_100c and idm_ss_0p63v_100c; the release chain is INVx8, NAND4xp25 (A), AOI211xp5 (A1), MAJIxp5 (A), XOR2xp5 (A) in R, L and SL at the six aged corners, aged_tt_0p70v_100c, aged_tt_0p50v_100c, hdm_ff_0p77v_0c, idm_ff_0p77v_0c, hdm_ss_0p63v_100c and idm_ss_0p63v_100c. Each stage's side inputs are held at the first sensitising state of its arc in discovery's order (NAND4xp25 B=1 C=1 D=1, AOI211xp5 A2=1 B=0 C=0, MAJIxp5 B=1 C=0, XOR2xp5 B=0, which makes XOR2xp5 the one stage that does not invert).

``decks/chain.sp`` joins the aged netlists of the stages, each cell's netlist once, with the side inputs on the rails, 1 fF on each of the four nets between stages and 4 fF on the output. The input is the input edge of section 4.1 at 20 ps from 10% to 90%, rising and then falling, and the arrival at every stage output is taken from the input's 50% point to the output's 50% point, the library's thresholds, with the arc deck's window rule (section 4.1): every stage output must settle within 1% of the supply, the window starts at 1000 ps and doubles. The deck runs through the pool and its cache.

``sta/chain.tcl`` reads the library, the chain's Verilog (each side input a port of its own), SPEF with the same 1 fF on each net between stages, the input slew, the output load and case analysis of the side inputs, and prints the latest and earliest arrival at every pin of the one path from the input for each input edge. SPEF puts each net's capacitance on the driver pin with a 0 ohm resistor to the load pin, and the chain reads each net's wire capacitance back from OpenSTA, because a net missing from the SPEF raises no warning (design review H3). OpenSTA then writes SDF with four digits, and a fresh OpenSTA run that reads the Verilog, the library and that SDF must give every stage's arrival within half a unit of the SDF's last digit a stage (design review H5). The gate is the path delay of each input edge: whichever of the latest and earliest arrival at the output lies further from ngspice must be within 10% of it. The command fails on a miss, on an OpenSTA warning or error, on a stage missing from a path, a missing SPEF net, an unparsed line or an SDF read back off its precision.

Beside the aged library, the chain is timed three more ways with the fresh library of the same supply and reported without a gate: alone; with one flat late derate on every instance, the factor k that best fits every aged timing group of that corner and flavour (weighted least squares of aged = k x fresh over every grid point of every cell_rise and cell_fall table of the aged library against the same group of the fresh one, each point weighted by 1 / max(5% of the aged delay, 2 ps), the measure of the derate fit of section 5.6); and with each instance derated by its own arc's single factors, read from its timing group in the tied state of the aged library. OpenSTA 3.1.0 applies ``set_timing_derate -rise`` and ``-fall`` by the arc's input edge, so each output-edge factor goes to the input edge that makes it (design review U4); both derates are late only, as OpenSTA asks for ``-early`` or ``-late`` (design review H4). The report gives every stage's arrival in all four timings beside ngspice, and each stage's own delay with the flat derate's verdict, pessimistic or optimistic and by how much.

Each chain is also simulated on the fresh netlists at its fresh twin, the fresh corner of the same models, supply and temperature (fresh_tt_0p70v_100c and fresh_tt_0p50v_100c at TT, ref_ff_0p77v_0c for both FF corners and ref_ss_0p63v_100c for both SS corners), and timed in OpenSTA on the fresh library with the same SPEF. The report gives the fresh path delay in ngspice beside the fresh library's, and the degradation (aged - fresh) / fresh of the path and of every stage in ngspice. None of this is gated, and a twin that is not at the aged corner's models, supply and temperature fails the command. The fresh run is the reference of the guardband comparison (section 7.8).

In the release run of commit 584ef1a, with the input edge of section 4.1 and the capacitance then taken up to the input's threshold alone, all 18 release chains pass on both edges, the gate's error lying from -6.93% to -4.58% (``reports/chain.<corner>.md``, ``reports/guardband.md``). In the release steps run at commit 7e77fb9 (the release characterisation of R, L and SL with six workers, then ``chain --release``), all 18 release chains pass on both edges, the gate's error lying from -6.93% to -4.46%, again the earliest arrival's. In the sample of commit 560ecf1 the CI chain passes at its four corners: the latest arrivals read +4.76% (aged_tt_0p50v_100c, falling input) to +9.00% (aged_tt_0p70v_100c, rising input: 123.50 against 113.31 ps) of ngspice, and the earliest -8.14% (aged_tt_0p50v_100c, rising input: 211.56 against 230.31 ps) to -3.94%. The figures below and in section 7.8 were not written again from that run: they are of the release run of commit b8e57af, whose libraries took a straight input ramp and the whole-edge capacitance. In that run too each chain passed on both edges. The gate's error is that of the earliest arrival in every release chain: OpenSTA times the earliest arrival with the least capacitance of each pin's range over its states (NAND4xp25 A 0.27 fF against 0.47 fF at 0.50 V), which lies below the tied state's. Arrivals at the output, with their errors against ngspice:

.. list-table::
   :header-rows: 1

   * - chain
     - input
     - ngspice
     - aged library, latest
     - aged library, earliest
     - fresh library
     - fresh, flat derate
     - fresh, per-edge factors
   * - R at aged_tt_0p70v_100c
     - rise
     - 155.69 ps
     - 159.51 ps (+2.45%)
     - 147.20 ps (-5.45%)
     - 151.88 ps (-2.45%)
     - 157.38 ps (+1.08%), k = 1.0362
     - 157.50 ps (+1.16%)
   * - R at aged_tt_0p70v_100c
     - fall
     - 154.74 ps
     - 159.29 ps (+2.94%)
     - 145.29 ps (-6.11%)
     - 152.95 ps (-1.16%)
     - 158.49 ps (+2.42%), k = 1.0362
     - 160.50 ps (+3.72%)
   * - L at aged_tt_0p70v_100c
     - rise
     - 119.07 ps
     - 122.68 ps (+3.03%)
     - 113.25 ps (-4.89%)
     - 119.22 ps (+0.12%)
     - 121.82 ps (+2.31%), k = 1.0218
     - 120.98 ps (+1.60%)
   * - L at aged_tt_0p70v_100c
     - fall
     - 117.70 ps
     - 121.80 ps (+3.48%)
     - 111.75 ps (-5.06%)
     - 118.69 ps (+0.83%)
     - 121.28 ps (+3.04%), k = 1.0218
     - 122.18 ps (+3.81%)
   * - SL at aged_tt_0p70v_100c
     - rise
     - 97.80 ps
     - 100.96 ps (+3.22%)
     - 93.05 ps (-4.86%)
     - 99.45 ps (+1.68%)
     - 101.20 ps (+3.47%), k = 1.0176
     - 100.44 ps (+2.69%)
   * - SL at aged_tt_0p70v_100c
     - fall
     - 97.16 ps
     - 101.06 ps (+4.01%)
     - 92.45 ps (-4.85%)
     - 99.72 ps (+2.63%)
     - 101.48 ps (+4.44%), k = 1.0176
     - 101.48 ps (+4.44%)
   * - R at aged_tt_0p50v_100c
     - rise
     - 320.24 ps
     - 322.76 ps (+0.79%)
     - 298.03 ps (-6.94%)
     - 291.96 ps (-8.83%)
     - 312.07 ps (-2.55%), k = 1.0689
     - 315.80 ps (-1.39%)
   * - R at aged_tt_0p50v_100c
     - fall
     - 317.51 ps
     - 319.72 ps (+0.70%)
     - 290.53 ps (-8.50%)
     - 297.74 ps (-6.23%)
     - 318.26 ps (+0.23%), k = 1.0689
     - 323.61 ps (+1.92%)
   * - L at aged_tt_0p50v_100c
     - rise
     - 200.07 ps
     - 204.39 ps (+2.16%)
     - 188.82 ps (-5.62%)
     - 192.71 ps (-3.68%)
     - 199.73 ps (-0.17%), k = 1.0364
     - 200.64 ps (+0.28%)
   * - L at aged_tt_0p50v_100c
     - fall
     - 196.09 ps
     - 200.67 ps (+2.34%)
     - 182.74 ps (-6.80%)
     - 192.33 ps (-1.91%)
     - 199.34 ps (+1.66%), k = 1.0364
     - 202.19 ps (+3.11%)
   * - SL at aged_tt_0p50v_100c
     - rise
     - 141.02 ps
     - 144.79 ps (+2.68%)
     - 133.71 ps (-5.18%)
     - 140.57 ps (-0.32%)
     - 143.48 ps (+1.75%), k = 1.0207
     - 143.12 ps (+1.49%)
   * - SL at aged_tt_0p50v_100c
     - fall
     - 138.16 ps
     - 143.01 ps (+3.51%)
     - 130.35 ps (-5.65%)
     - 139.68 ps (+1.10%)
     - 142.57 ps (+3.20%), k = 1.0207
     - 143.26 ps (+3.69%)

The flat derate is optimistic on three to five of the ten stage edges and pessimistic on the rest in every flavour and corner but SL at 0.70 V, where it is pessimistic on all ten. At the operating point in R (k = 1.0689) it is optimistic on five of ten stage edges, by as much as 6.66% (MAJIxp5 A to Y rising, 5.08 ps), and pessimistic on five, by as much as 12.43%; on the whole path it lands 2.55% short of ngspice on the rising input and 0.23% over on the falling one. The first INVx8 stage drives 1 fF and NAND4xp25's A pin, a load below INVx8's first load index of 5.76 fF that OpenSTA reaches by extrapolation, and the aged library times it 3.53% to 21.64% slow across the six release chains (0.45 to 1.42 ps; design review H2).

The chains at the aged FF and SS corners come from the same run, and all twelve pass on both edges. As at TT, the gate's error is that of the earliest arrival in every chain, -4.57% (SL at hdm_ff_0p77v_0c, falling input) to -7.10% (R at hdm_ss_0p63v_100c, falling input), and the latest arrival lies 1.64% to 4.53% over ngspice. The table gives the arrivals at the output with their errors against ngspice, beside the fresh twin.

.. list-table::
   :header-rows: 1

   * - chain
     - input
     - ngspice, aged
     - aged library, latest
     - aged library, earliest
     - ngspice, fresh twin
     - fresh library
     - fresh, flat derate
   * - R at hdm_ff_0p77v_0c
     - rise
     - 101.05 ps
     - 104.17 ps (+3.08%)
     - 95.34 ps (-5.65%)
     - 96.72 ps
     - 99.91 ps
     - 103.77 ps (+2.69%), k = 1.0387
   * - R at hdm_ff_0p77v_0c
     - fall
     - 103.35 ps
     - 106.95 ps (+3.49%)
     - 97.54 ps (-5.62%)
     - 99.31 ps
     - 103.07 ps
     - 107.05 ps (+3.58%), k = 1.0387
   * - R at idm_ff_0p77v_0c
     - rise
     - 111.77 ps
     - 114.65 ps (+2.57%)
     - 105.24 ps (-5.84%)
     - 96.72 ps
     - 99.91 ps
     - 108.45 ps (-2.97%), k = 1.0855
   * - R at idm_ff_0p77v_0c
     - fall
     - 112.70 ps
     - 115.89 ps (+2.83%)
     - 105.56 ps (-6.33%)
     - 99.31 ps
     - 103.07 ps
     - 111.87 ps (-0.73%), k = 1.0855
   * - R at hdm_ss_0p63v_100c
     - rise
     - 236.75 ps
     - 241.54 ps (+2.02%)
     - 223.08 ps (-5.78%)
     - 221.65 ps
     - 226.50 ps
     - 237.45 ps (+0.29%), k = 1.0484
   * - R at hdm_ss_0p63v_100c
     - fall
     - 232.91 ps
     - 236.74 ps (+1.64%)
     - 216.38 ps (-7.10%)
     - 221.48 ps
     - 225.80 ps
     - 236.72 ps (+1.64%), k = 1.0484
   * - R at idm_ss_0p63v_100c
     - rise
     - 225.94 ps
     - 230.79 ps (+2.15%)
     - 212.74 ps (-5.84%)
     - 221.65 ps
     - 226.50 ps
     - 230.28 ps (+1.92%), k = 1.0167
   * - R at idm_ss_0p63v_100c
     - fall
     - 224.78 ps
     - 228.95 ps (+1.86%)
     - 209.32 ps (-6.88%)
     - 221.48 ps
     - 225.80 ps
     - 229.57 ps (+2.13%), k = 1.0167
   * - L at hdm_ff_0p77v_0c
     - rise
     - 80.69 ps
     - 83.18 ps (+3.09%)
     - 76.32 ps (-5.41%)
     - 78.66 ps
     - 81.23 ps
     - 83.44 ps (+3.41%), k = 1.0272
   * - L at hdm_ff_0p77v_0c
     - fall
     - 82.17 ps
     - 85.64 ps (+4.23%)
     - 78.24 ps (-4.78%)
     - 80.09 ps
     - 83.53 ps
     - 85.80 ps (+4.43%), k = 1.0272
   * - L at idm_ff_0p77v_0c
     - rise
     - 85.43 ps
     - 87.72 ps (+2.68%)
     - 80.47 ps (-5.80%)
     - 78.66 ps
     - 81.23 ps
     - 86.67 ps (+1.46%), k = 1.0671
   * - L at idm_ff_0p77v_0c
     - fall
     - 86.80 ps
     - 90.27 ps (+3.99%)
     - 82.38 ps (-5.09%)
     - 80.09 ps
     - 83.53 ps
     - 89.13 ps (+2.68%), k = 1.0671
   * - L at hdm_ss_0p63v_100c
     - rise
     - 169.75 ps
     - 174.09 ps (+2.56%)
     - 161.29 ps (-4.98%)
     - 163.08 ps
     - 167.58 ps
     - 171.32 ps (+0.93%), k = 1.0223
   * - L at hdm_ss_0p63v_100c
     - fall
     - 165.27 ps
     - 170.66 ps (+3.26%)
     - 155.94 ps (-5.65%)
     - 159.98 ps
     - 165.40 ps
     - 169.09 ps (+2.31%), k = 1.0223
   * - L at idm_ss_0p63v_100c
     - rise
     - 165.01 ps
     - 169.48 ps (+2.71%)
     - 156.91 ps (-4.91%)
     - 163.08 ps
     - 167.58 ps
     - 169.11 ps (+2.49%), k = 1.0092
   * - L at idm_ss_0p63v_100c
     - fall
     - 161.52 ps
     - 166.95 ps (+3.36%)
     - 152.61 ps (-5.52%)
     - 159.98 ps
     - 165.40 ps
     - 166.92 ps (+3.34%), k = 1.0092
   * - SL at hdm_ff_0p77v_0c
     - rise
     - 68.59 ps
     - 70.84 ps (+3.29%)
     - 65.04 ps (-5.17%)
     - 67.75 ps
     - 70.08 ps
     - 71.30 ps (+3.96%), k = 1.0175
   * - SL at hdm_ff_0p77v_0c
     - fall
     - 69.83 ps
     - 73.00 ps (+4.53%)
     - 66.64 ps (-4.57%)
     - 68.87 ps
     - 72.04 ps
     - 73.30 ps (+4.96%), k = 1.0175
   * - SL at idm_ff_0p77v_0c
     - rise
     - 70.47 ps
     - 72.56 ps (+2.96%)
     - 66.59 ps (-5.50%)
     - 67.75 ps
     - 70.08 ps
     - 73.20 ps (+3.87%), k = 1.0446
   * - SL at idm_ff_0p77v_0c
     - fall
     - 71.94 ps
     - 75.06 ps (+4.33%)
     - 68.56 ps (-4.70%)
     - 68.87 ps
     - 72.04 ps
     - 75.25 ps (+4.60%), k = 1.0446
   * - SL at hdm_ss_0p63v_100c
     - rise
     - 132.53 ps
     - 136.44 ps (+2.95%)
     - 126.31 ps (-4.70%)
     - 129.72 ps
     - 133.78 ps
     - 136.01 ps (+2.63%), k = 1.0167
   * - SL at hdm_ss_0p63v_100c
     - fall
     - 129.08 ps
     - 133.67 ps (+3.56%)
     - 122.48 ps (-5.11%)
     - 126.85 ps
     - 131.44 ps
     - 133.63 ps (+3.53%), k = 1.0167
   * - SL at idm_ss_0p63v_100c
     - rise
     - 130.55 ps
     - 134.56 ps (+3.07%)
     - 124.50 ps (-4.64%)
     - 129.72 ps
     - 133.78 ps
     - 134.56 ps (+3.07%), k = 1.0058
   * - SL at idm_ss_0p63v_100c
     - fall
     - 127.51 ps
     - 132.07 ps (+3.58%)
     - 120.99 ps (-5.11%)
     - 126.85 ps
     - 131.44 ps
     - 132.20 ps (+3.68%), k = 1.0058

On its latest arrival the fresh library times each fresh twin 2.0% to 4.6% over the twin's own ngspice run, about as the aged library times the aged run. The flat derate lands within -2.97% to +4.96% of ngspice on the whole path. It is least safe under IDM at FF, where the shift is largest. In R (k = 1.0855) it is optimistic on six of the ten stage edges, by as much as 12.10% (MAJIxp5 A to Y rising, 3.54 ps), and the path comes out 2.97% short on the rising input. In SL at hdm_ff_0p77v_0c and idm_ss_0p63v_100c it is pessimistic on all ten. The per-edge timing is missing from the chains of R and L at idm_ff_0p77v_0c, because the derate check dropped fall derates of their stages there (section 5.6), of all five in R and of INVx8, NAND4xp25 and MAJIxp5 in L. The report names the first stage's dropped derate. On the other ten chains it lies 0.72% to 5.16% over ngspice on the path.

In the CI run of commit b8e57af (section 8) the CI chain passed at all four corners. At aged_tt_0p50v_100c, for the rising input ngspice gives 229.45 ps at the output and OpenSTA with the aged library 243.61 ps latest (+6.17%) and 228.22 ps earliest (-0.54%); for the falling input 349.20 ps against 379.19 ps (+8.59%) and 361.17 ps (+3.43%). Here the gate's error is the latest arrival's, most of it from the fourth stage (design review H1). From the fresh library the output reads 222.58 ps (-2.99%) and 356.07 ps (+1.97%) alone, 236.81 ps (+3.21%) and 378.83 ps (+8.49%) under the flat derate of k = 1.0639 (fitted over the sample's six aged cells), and 240.06 ps (+4.62%) and 375.19 ps (+7.44%) under the per-edge factors. The flat derate is pessimistic on seven of the ten stage edges, by as much as 24.42% (the fourth stage's NAND4xp25 falling, 34.95 ps), and optimistic on three: the last INVx8 rising by 13.87% (9.04 ps), MAJIxp5 rising by 4.68% and the second stage's NAND4xp25 rising by 2.11%. The SDF read back within 0.00009 ps.

7.5 Mapping onto the written libraries
--------------------------------------

``epoch-arcs map`` maps a small design onto the written libraries and proves the result equal to its RTL (architecture 10.4). The design is ``synth/adder4.v``, a 4-bit adder with a carry in, a carry out and the parity of its four sum bits, nine inputs and six outputs. ``synth/map.tcl`` reads it into Yosys, flattens it with ``synth`` and maps it onto one library with ``abc -liberty LIB -script +strash;map``. ABC's default script stopped with status B on the R library of seven cells at ref_tt_0p70v_25c and on the made-up library of the unit tests, so the mapping runs strash and map alone. ABC cannot map onto the five cells of the first release at all ("Could not match both phases of AIG node 9"), because it needs a two-input NAND or AND, and this is why NAND2xp5 and NOR2xp33 are built.

``synth/prove.tcl`` reads the RTL as the gold design and the mapped netlist over ``read_liberty`` of the same library file, so that each cell's logic is taken from its ``function``. A miter with one assertion that every output agrees is proved for every input by SAT (``miter -equiv -flatten -make_assert``, ``sat -verify -prove-asserts``). OpenSTA then links the mapped netlist with the same library, with 20 ps at every input and 4 fF on every output (``[mapping]`` in ``config/asap7.toml``), and ``sta/longest_path.tcl`` gives the latest unconstrained path to every output, of which the longest is reported.

The command fails when the proof finds a difference, and also when the check cannot run: Yosys cannot be started or stops, Yosys or OpenSTA warns, a file is missing, a cell count, proof line or verdict is missing or garbled, the mapped netlist holds a cell that the library lacks, or an output has no path. A mapping that ABC cannot make fails unless, with ``--pending``, it stands in ``signoff/pending`` as ``epoch-arcs:mapping:<flavour>/<corner>`` with ABC's message in its reason; a row for a mapping that is made and proved fails, and so does a row that names no library of the sample or the release. When ABC stops on a signal it leaves no error line of its own, and Yosys's line ("ABC failed with status B") is then taken as its message (design review M3).

CI maps onto every library that the sample writes, the eight R libraries and the sky130 one, and ``make release`` onto the 33 libraries of the release and the two of the sky130 release, writing ``reports/mapping.md`` and ``reports/mapping.sky130.md``. The mapping check fails on any library that it cannot map unless that library stands in the open items, and none does. The table gives the sample's mappings from the CI run of commit 7dd016d (the ASAP7 libraries 3 s, the sky130 one under 1 s). Every proof ended equal. The sample's aged libraries hold no XOR2xp5, so ABC builds the exclusive ORs there from NAND2xp5 and NOR2xp33, and the slow-corner libraries hold INVx8, NAND4xp25, MAJIxp5 and NAND2xp5 alone (section 7.1), which take 55 cells.

.. list-table::
   :header-rows: 1

   * - library
     - cells
     - area (um2)
     - longest path
   * - sample, R at ref_tt_0p70v_25c
     - 22: INVx1 7, MAJIxp5 4, XOR2xp5 11
     - 2.1578
     - 211.20 ps
   * - sample, R at fresh_tt_0p70v_100c
     - 34: INVx1 9, MAJIxp5 3, NAND2xp5 10, NAND4xp25 1, NOR2xp33 1, XOR2xp5 10
     - 2.7410
     - 218.77 ps
   * - sample, R at aged_tt_0p70v_100c
     - 60: INVx1 16, MAJIxp5 4, NAND2xp5 25, NAND4xp25 2, NOR2xp33 13
     - 3.4992
     - 234.35 ps
   * - sample, R at fresh_tt_0p50v_100c
     - 22: INVx1 7, MAJIxp5 4, XOR2xp5 11
     - 2.1578
     - 438.65 ps
   * - sample, R at aged_tt_0p50v_100c
     - 68: INVx1 16, MAJIxp5 4, NAND2xp5 25, NAND4xp25 2, NOR2xp33 21
     - 3.9658
     - 492.07 ps
   * - sample, R at ref_ss_0p63v_100c
     - 55: INVx8 18, MAJIxp5 4, NAND2xp5 31, NAND4xp25 2
     - 5.0155
     - 498.64 ps
   * - sample, R at hdm_ss_0p63v_100c
     - 55: INVx8 18, MAJIxp5 4, NAND2xp5 31, NAND4xp25 2
     - 5.0155
     - 534.42 ps
   * - sample, R at idm_ss_0p63v_100c
     - 55: INVx8 18, MAJIxp5 4, NAND2xp5 31, NAND4xp25 2
     - 5.0155
     - 508.78 ps
   * - sample, sky130 at ref_tt_1p80v_25c
     - 74: inv_1 20, nand2_1 34, nor2_1 20
     - 277.7664
     - 817.98 ps

In the release (``epoch-arcs map --release`` at commit 7dd016d on the libraries of the release run of commit b8e57af, ``reports/mapping.md``) every one of the 33 mappings was made and proved equal: 22 to 34 cells over 2.1578 to 2.7410 um2, with longest paths from 102.46 ps (SL at ref_ff_0p77v_0c) to 489.52 ps (R at aged_tt_0p50v_100c), every one ending at parity. Section 7.9 gives the sky130 release's two.

ABC warned on every library that it found no buffer cell, and the mapping needs none. The proof holds the mapping to the library's own functions, so a wrong ``function`` in a written library would pass it (design review M4); functions are checked against the kit by ``compare-kit`` (section 3.2) and by signoff's logic check.

The unit tests of the mapping cover the cell-count reader on Yosys's ``stat`` table (a garbled count, cell or area line, a cell counted twice, lines that do not sum to the total, another module and each missing line), the mapping's log (ABC's error, ABC stopped on a signal, a Yosys warning or other error, no ABC pass, a log cut short), the proof's log (equal, and unequal with its counterexample, each line missing, garbled or repeated, a warning, a verdict against the exit status) and OpenSTA's output (the longest of two paths in both orders, a warning, an output with no path, garbled and repeated lines, no @done line), the verdict against the open items and the settings. Yosys itself runs on made-up cells in ``tests/cases/mapping/``: an RTL is proved against an equal gate netlist and against one that differs in the one minterm a=0 b=0 c=1, which the proof gives back as its counterexample, and one netlist against a library whose MAJ leaves out the minterm A=0 B=1 C=1. A missing file, a cell that the library lacks, no yosys on the search path and a real log cut before its verdict each fail. The adder is mapped onto the made-up cells, and onto the same cells without NAND2, where ABC's message is read and passes only while listed.

7.6 The fan-out trend
---------------------

``epoch-arcs fanout`` runs INVx8 driving 2, 4 and 8 instances of itself (``decks/fanout.sp``) in every flavour of the set at both 100 C supplies, fresh on the prepared kit netlist at the fresh corner and aged on the aged netlist at the aged corner, driver and loads alike. The loads' outputs carry only their own parasitics. The driver's input is the input edge of section 4.1 at 20 ps from 10% to 90%, and its rise and fall delays are taken between the library's 50% thresholds with the window rule of section 4.1, starting from 500 ps. The deck's maximum time step is 0.5 ps (``[fanout]`` in ``config/asap7.toml``), because the trend compares aged changes a few tenths of a percent apart: against a 0.2 ps run a change moves by up to 0.24% at the decks' 2 ps and by up to 0.07% at 0.5 ps (``tests/cases/probes/fanout.sh release``). A trend is therefore rising or falling only where every step between fan-outs exceeds 0.1% of change, and mixed otherwise. Every deck runs through the pool and its cache.

The same delays are read from the written fresh and aged libraries by bilinear lookup of the A to Y ``cell_rise`` and ``cell_fall`` tables at 20 ps, read on along the first interval where two INVx8 pins lie under the tables' first load of 5.76 fF, as OpenSTA reads a table off its index. The load is the number of loads times the A pin's ``rise_capacitance`` for the rising output and its ``fall_capacitance`` for the falling output, each library its own, because OpenSTA sums those attributes over a net's load pins for that edge. The trend is reported and not gated; the command fails only where a run or lookup cannot be made.

The routing-structure paper (NBTI-Induced Delay Degradation Analysis of FPGA Routing Structures, section 3.4) gives the changes below after ten years at 100 C, for a routing switch with level restorers driving 2, 4 or 8 inverters. Its rise degradation grows with fan-out and its fall change rises with fan-out.

.. list-table::
   :header-rows: 1

   * - fan-out
     - rise
     - fall
   * - 2
     - +2.59%
     - -3.85%
   * - 4
     - +3.46%
     - -3.36%
   * - 8
     - +4.85%
     - -2.81%

The table gives the aged changes from ngspice at fan-out 2, 4 and 8, from the release steps run at commit 7e77fb9 (``reports/fanout.md``).

.. list-table::
   :header-rows: 1

   * - flavour and supply
     - rise
     - rise trend
     - fall
     - fall trend
   * - R, 0.70 V
     - +8.28%, +7.16%, +6.58%
     - falling
     - -0.92%, -1.09%, -1.55%
     - falling
   * - R, 0.50 V
     - +12.23%, +10.73%, +11.53%
     - mixed
     - -0.24%, -0.63%, -1.22%
     - falling
   * - L, 0.70 V
     - +5.90%, +5.54%, +5.87%
     - mixed
     - -1.59%, -1.44%, -1.53%
     - mixed
   * - L, 0.50 V
     - +8.70%, +7.86%, +7.82%
     - mixed
     - -0.80%, -1.11%, -1.49%
     - falling
   * - SL, 0.70 V
     - +3.72%, +3.62%, +4.32%
     - mixed
     - -1.78%, -1.48%, -1.31%
     - rising, as in the paper
   * - SL, 0.50 V
     - +5.42%, +5.26%, +5.58%
     - mixed
     - -1.25%, -1.35%, -1.44%
     - mixed

In no flavour and supply does the rise degradation grow with fan-out as in the paper's; at 0.70 V it falls with fan-out in R, and elsewhere it is mixed. The fall change of the inverter is small and falls with fan-out in R and L, against the paper, which credits its own fall gain to the level restorer (section 3.3 of the same paper). In the same run the libraries read the delays 4.3% (SL, fresh, 0.70 V, fan-out 8, rising output: 22.93 against 21.98 ps) to 20.4% (R, aged, 0.50 V, fan-out 8, rising output: 50.86 against 42.25 ps) slower than the real fan-out, because the capacitance of section 4.3 counts each load's Miller charge for a next stage that these loads do not drive. These are paths of the class of section 7.10, and the trend is not gated (design review M5). The libraries' own aged change lies within 1.12 points of ngspice's at fan-out 2 (SL at 0.70 V, rise: +4.84% against +3.72%) and from 1.78 points under it (L at 0.70 V, fan-out 8, rise: +4.09% against +5.87%) to 1.05 points over it (SL at 0.70 V, fan-out 4, rise) at the others (design review M6).

CI reports the trend of the R sample at both supplies, twelve decks in 17 s in the CI run of commit b8e57af (section 8). The unit tests cover the summed load of four made-up A pins and the bilinear lookup at it against a hand calculation, the deck holding exactly its fan-out of load instances, the FO4 delays and aged rise change against a plain batch deck of the same circuit written by the test under ngspice's default integration (within 1%; 15.491 to 16.417 ps, +5.98%, against 15.545 to 16.456 ps, +5.86%), the readers on a missing, repeated or garbled delay or capacitance, and the trend's verdict with rising and falling changes in both orders and steps just under and just over 0.1%.

7.7 Ring oscillators
--------------------

``epoch-arcs rings`` builds the five-stage ring oscillators of the guardband paper (Evaluation of FPGA Design Guardband Caused by Inhomogeneous NBTI Degradation Considering Process Variations, section IV.A) from the written cells: INVx1, NAND2xp5 with B tied to VDD and NOR2xp33 with B tied to VSS (``decks/ring.sp``, ``[rings]`` in ``config/asap7.toml``). Each stage's ring input is the previous stage's output, and every ring net carries 1 fF of wire, because a stage's own input (0.62 fF for INVx1, 0.33 to 0.35 fF for NOR2xp33) lies under the first load index of the tables. The operating point is solved with the first ring net held at 0 V, and the ring then runs free. The transient starts with a 500 ps window and is run again, up to six runs, until the first ring net has made seven rising crossings of half the supply. The window doubles while fewer than two crossings are in and is then scaled to the seven crossings with one to spare. The first two cycles are skipped, and the period is the mean of the next four, which agree within 0.004% in a development run (the first differs by up to 0.1%). The ring must swing to within 10% of each rail over those cycles. A ring that does not oscillate, a stopped transient, a missing or repeated crossing and any tagged line that the deck does not write fail the command. Frequency is 1 / period, and a frequency loss is (f_fresh - f_aged) / f_fresh, as in the paper's Table II. Every deck runs through the pool and its cache, one pool for each process corner's model card (``7nm_TT.pm``, ``7nm_FF.pm`` and ``7nm_SS.pm``).

The fresh rings run the prepared kit netlist. Each aged ring runs an aged netlist with a ``VAGE_`` gate-series source on every PMOS (section 5.4), written to ``build/rings/``. A device's shift is the degradation model's factor at the process (section 5.5) times the NBTI law at the device's duty and age (section 5.2) times the TT threshold of its model at 100 C. Its duty is ``stress_duty`` over its gate-low states from discovery, under the ring's own probabilities of 0.5 on the ring input, 1 on a pin tied high and 0 on a pin tied low. Every ring runs fresh and under HDM and IDM after 1e8 s and ten years, at TT, FF and SS, at 0.70 and 0.50 V and 100 C. At TT both models give the factor 1, so the two aged decks are the same and run once. The duties and shifts in R at TT are these.

.. list-table::
   :header-rows: 1

   * - ring
     - device (gate)
     - duty
     - shift after 1e8 s
     - shift after ten years
   * - INVx1
     - M1 (A)
     - 0.5
     - 18.418 mV
     - 22.262 mV
   * - NAND2xp5, B = 1
     - M2 (A)
     - 0.5
     - 18.418 mV
     - 22.262 mV
   * - NAND2xp5, B = 1
     - M3 (B)
     - 0
     - 0
     - 0
   * - NOR2xp33, B = 0
     - M2 (A)
     - 0.5
     - 18.418 mV
     - 22.262 mV
   * - NOR2xp33, B = 0
     - M3 (B)
     - 1
     - 21.273 mV
     - 25.761 mV

The deck's maximum time step is 0.5 ps, chosen by halving. From 0.5 to 0.25 ps the period of INVx1_R at TT and 0.70 V moves from 137.976 to 137.959 ps (0.012%, unit test ``RingDeckRun``, bound 0.2%). In a development sweep of the same deck template run outside the pool (three cycles skipped and five measured, R at TT, both supplies), halving the step from 2 to 1 ps moved the three rings' periods by up to 0.15% (NAND2xp5 at 0.70 V) and from 0.5 to 0.25 ps by up to 0.012%. The coarser steps pass the 0.2% bound too, but the losses at SS under IDM are about 1%, so a step error of 0.1% would be a tenth of them.

Each TT ring is also computed from the written libraries of its supply, which are the gates of the check. The period is the sum over the five stages of the ring input's ``cell_rise`` and ``cell_fall``, read bilinearly at the stage's load and input slew. The load of an edge is the next stage's ring-input ``rise_capacitance`` or ``fall_capacitance`` plus the 1 fF of wire, and the input slew of an edge is the previous stage's output transition of the opposite edge. The slews start from the table's first slew index and are taken round the ring until no stage's slew moves by more than 0.1 fs in one round, within 100 rounds, or the check fails. The fresh library ring must give the transistor ring's fresh TT frequency within 10%. The aged TT library (ten years, duty from probability 0.5 on every pin) must give the transistor ring's ten-year TT frequency loss within a third of that loss, a bound that a shift doubled or lost breaks. Note that the library's tied-input devices were aged at duty 0.5, where the transistor rings hold NAND2xp5's B device at duty 0 and NOR2xp33's at duty 1. A miss of either bound fails the command.

The figures below come from the release steps run at commit 7e77fb9 (``epoch-arcs rings --release`` on that commit's release libraries, six workers; its ring decks are those of commit 176c435, whose 234 decks were first run cold in 98 s with five workers), and they stand in ``reports/rings.md``. Every one of the 36 library comparisons passes. The fresh library rings lie within -9.35% (INVx1, R, 0.70 V: 6.570 against 7.248 GHz) to -0.42% (NOR2xp33, B = 0, SL, 0.50 V) of ngspice, and the library's ten-year losses within 0.74 points of ngspice's (INVx1, R, 0.50 V, against a limit of 2.64 points). Every ring reads slow, because each stage's load takes its pin's greatest capacitance (section 4.3), most of which the next stage draws only as its own output switches. The table gives the comparisons.

.. list-table::
   :header-rows: 1

   * - ring, flavour, supply
     - fresh TT, ngspice
     - fresh TT, library
     - error
     - ten-year TT loss, ngspice
     - ten-year TT loss, library
     - difference (limit)
   * - INVx1, R, 0.70 V
     - 7.248 GHz
     - 6.570 GHz
     - -9.35%
     - 4.10%
     - 4.21%
     - +0.10 (1.37) points
   * - INVx1, R, 0.50 V
     - 3.701 GHz
     - 3.389 GHz
     - -8.45%
     - 7.92%
     - 8.66%
     - +0.74 (2.64) points
   * - NAND2xp5, B = 1, R, 0.70 V
     - 4.887 GHz
     - 4.632 GHz
     - -5.21%
     - 4.17%
     - 4.29%
     - +0.12 (1.39) points
   * - NAND2xp5, B = 1, R, 0.50 V
     - 2.434 GHz
     - 2.312 GHz
     - -5.01%
     - 7.55%
     - 7.83%
     - +0.27 (2.52) points
   * - NOR2xp33, B = 0, R, 0.70 V
     - 3.133 GHz
     - 2.966 GHz
     - -5.35%
     - 4.91%
     - 4.79%
     - -0.12 (1.64) points
   * - NOR2xp33, B = 0, R, 0.50 V
     - 1.553 GHz
     - 1.475 GHz
     - -4.99%
     - 9.16%
     - 8.88%
     - -0.28 (3.05) points
   * - INVx1, L, 0.70 V
     - 9.286 GHz
     - 8.564 GHz
     - -7.77%
     - 2.57%
     - 2.78%
     - +0.21 (0.86) points
   * - INVx1, L, 0.50 V
     - 5.727 GHz
     - 5.418 GHz
     - -5.39%
     - 4.79%
     - 4.91%
     - +0.11 (1.60) points
   * - NAND2xp5, B = 1, L, 0.70 V
     - 6.350 GHz
     - 6.095 GHz
     - -4.01%
     - 2.67%
     - 2.65%
     - -0.02 (0.89) points
   * - NAND2xp5, B = 1, L, 0.50 V
     - 3.832 GHz
     - 3.748 GHz
     - -2.20%
     - 4.74%
     - 4.80%
     - +0.05 (1.58) points
   * - NOR2xp33, B = 0, L, 0.70 V
     - 4.089 GHz
     - 3.886 GHz
     - -4.95%
     - 3.11%
     - 2.88%
     - -0.24 (1.04) points
   * - NOR2xp33, B = 0, L, 0.50 V
     - 2.444 GHz
     - 2.409 GHz
     - -1.46%
     - 5.63%
     - 5.55%
     - -0.08 (1.88) points
   * - INVx1, SL, 0.70 V
     - 11.139 GHz
     - 10.360 GHz
     - -6.99%
     - 1.37%
     - 1.34%
     - -0.03 (0.46) points
   * - INVx1, SL, 0.50 V
     - 7.908 GHz
     - 7.591 GHz
     - -4.01%
     - 2.54%
     - 2.56%
     - +0.01 (0.85) points
   * - NAND2xp5, B = 1, SL, 0.70 V
     - 7.703 GHz
     - 7.399 GHz
     - -3.95%
     - 1.44%
     - 1.52%
     - +0.08 (0.48) points
   * - NAND2xp5, B = 1, SL, 0.50 V
     - 5.375 GHz
     - 5.343 GHz
     - -0.60%
     - 2.58%
     - 2.67%
     - +0.09 (0.86) points
   * - NOR2xp33, B = 0, SL, 0.70 V
     - 4.984 GHz
     - 4.756 GHz
     - -4.59%
     - 1.69%
     - 1.52%
     - -0.17 (0.56) points
   * - NOR2xp33, B = 0, SL, 0.50 V
     - 3.448 GHz
     - 3.433 GHz
     - -0.42%
     - 3.04%
     - 2.82%
     - -0.22 (1.01) points

The next table sets the fresh frequency and the frequency losses in R at 0.70 V, from the same run, beside the paper's Table II, whose figures are given in parentheses (the paper's NAND and NOR rows beside NAND2xp5 and NOR2xp33). The report gives 0.50 V as well.

.. list-table::
   :header-rows: 1

   * - ring, process
     - fresh GHz
     - HDM, 1e8 s
     - IDM, 1e8 s
     - HDM, ten years
     - IDM, ten years
   * - INVx1, TT
     - 7.248 (4.56)
     - 3.39% (1.92%)
     - 3.39% (1.92%)
     - 4.10% (2.19%)
     - 4.10% (2.19%)
   * - INVx1, FF
     - 9.035 (6.18)
     - 3.32% (1.58%)
     - 10.18% (4.92%)
     - 4.02% (1.76%)
     - 12.41% (5.36%)
   * - INVx1, SS
     - 5.756 (3.68)
     - 3.45% (2.16%)
     - 1.03% (0.73%)
     - 4.18% (2.34%)
     - 1.25% (0.77%)
   * - NAND2xp5, TT
     - 4.887 (3.43)
     - 3.45% (1.49%)
     - 3.45% (1.49%)
     - 4.17% (1.65%)
     - 4.17% (1.65%)
   * - NAND2xp5, FF
     - 6.035 (4.62)
     - 3.40% (1.32%)
     - 10.38% (4.10%)
     - 4.11% (1.46%)
     - 12.62% (4.48%)
   * - NAND2xp5, SS
     - 3.904 (2.78)
     - 3.49% (1.61%)
     - 1.05% (0.53%)
     - 4.22% (1.78%)
     - 1.27% (0.61%)
   * - NOR2xp33, TT
     - 3.133 (2.83)
     - 4.05% (2.59%)
     - 4.05% (2.59%)
     - 4.91% (2.86%)
     - 4.91% (2.86%)
   * - NOR2xp33, FF
     - 3.915 (3.99)
     - 3.95% (2.19%)
     - 12.13% (6.63%)
     - 4.78% (2.42%)
     - 14.79% (7.21%)
   * - NOR2xp33, SS
     - 2.484 (2.25)
     - 4.15% (2.83%)
     - 1.23% (0.94%)
     - 5.02% (3.08%)
     - 1.49% (1.05%)

Both of the paper's tendencies hold for every ring in every flavour at both supplies and both ages, 36 verdicts each. Under HDM the SS ring loses more than the FF ring, though only by 0.01 to 0.24 points, because HDM gives both the same shift in volts and only the thresholds differ (design review W6). Under IDM the SS ring loses 0.095 to 0.104 of the FF ring's loss, close to the ratio of the factors (0.3 / 3), where "much less" is read as less than half (the paper's SS losses are 0.11 to 0.15 of its FF losses, design review W8). The tendencies are reported and not gated. In R at 0.70 V the losses here are 1.3 to 2.8 times the paper's, and at 0.50 V they are 1.8 to 2.0 times those at 0.70 V. The losses fall from R to L to SL, whose thresholds and shifts are smaller. The NOR2xp33 ring loses the most, as the paper's NOR ring does. The planning runs of INVx1 (decks written apart from the project's, with a TT period of 67 ps against 138 ps here) gave 3.9% at TT, 3.7% and 4.0% at FF and SS under HDM, and 11.7% and 1.2% under IDM, at 0.70 V and ten years, against 4.10%, 4.02%, 4.18%, 12.41% and 1.25% here.

The ASAP7 kit has no tri-state inverter, so the paper's fourth ring (TSI) is absent. The command searches for one and fails if it finds one. The kit netlists of the set's flavours hold 208 cell subcircuits each besides the parasitic ``PM_`` ones, and none is named with tri, tinv, tbuf or hiz. The configured Liberty files (INVBUF, SIMPLE and AO at TT) carry no ``three_state`` attribute. A wider search of every TT Liberty file of the kit's NLDM folder found no ``three_state`` attribute and no ``inout`` pin.

CI runs the rings of R at TT at both supplies, with both library comparisons, 18 decks in 28 s cold on two cores in the CI run of commit b8e57af (section 8). R's whole matrix of 78 decks took 3 min 21 s cold on two cores (``epoch-arcs rings`` on a build folder with no cache, the tree of commit 97764c0, ``taskset -c 4,5``), and 4 min 6 s in an earlier cold run of the deck without ``noinit``, which gives the same figures. CI's runs on a slower machine have taken up to 46 of their 60 minutes (section 8), so FF and SS run only under ``make release``, in every flavour (``reports/rings.md``). The unit tests cover the duties of the tied devices and the shifts against hand figures (R at duty 0.5 after 1e8 s, 7.150% of 257.611 mV; continuous stress 8.258%; the IDM factor of 3), a tied pin that the cell lacks or that stops the ring, the deck's five stages on their ring nets with the tied pin on its rail, the step halved, the reader on a missing, repeated, out-of-range, backward or garbled crossing, a stalled ring, an ngspice error and a short swing, the library ring on a made-up library whose tables differ in every entry (off the grid in both axes in the last and in the first interval, against hand calculations of 198.2143 and 100.8657 ps), a missing library, cell, pin or table, both gates just inside and just past each side, the worst gate and both tendencies with unequal values in both orders.

7.8 Guardband comparison
------------------------

The guardband paper (Evaluation of FPGA Design Guardband Caused by Inhomogeneous NBTI Degradation Considering Process Variations, sections IV and V) finds that IDM cuts the slow corner's ageing guardband to about a third of HDM's. ``epoch-arcs chain`` puts the same question to the timed chain of section 7.4. At FF and SS the chain is simulated on the aged netlists of each model and on the fresh netlists at the fresh twin, and each model's degradation is the path delay's (aged - fresh) / fresh in ngspice. TT is the aged corner at the kit's typical supply, aged_tt_0p70v_100c (``typical_corner`` of ``[chain]``), against fresh_tt_0p70v_100c, where both models give the same shift. Each process is timed at the kit's own supply and temperature for it (FF 0.77 V and 0 C, TT 0.70 V and 100 C, SS 0.63 V and 100 C), so a difference between processes also carries supply and temperature, while the two models at one process differ only in their factor on A (section 5.7). ``reports/guardband.md`` gives the path delays, the degradations in ngspice and in OpenSTA on the written libraries, IDM's degradation over HDM's beside the paper's figure, and for every stage edge the model that makes it slower. Stage delays within 0.02 ps (``same_within_ps``) are reported as equal, because between the chain deck's 2 ps step and a 0.25 ps step the HDM - IDM difference of a stage of the CI chain at SS moved by 0.013 ps at most. The report is not gated. The aged chains themselves are gated at 10% as in section 7.4.

The table gives the path degradation in ngspice from the release run of commit b8e57af (2026-12-22, ``reports/guardband.md``), with IDM's degradation over HDM's at FF and at SS.

.. list-table::
   :header-rows: 1

   * - flavour, input
     - FF, HDM
     - FF, IDM
     - TT
     - SS, HDM
     - SS, IDM
     - IDM / HDM, FF
     - IDM / HDM, SS
   * - R, rise
     - +4.47%
     - +15.56%
     - +5.29%
     - +6.82%
     - +1.94%
     - 3.478
     - 0.284
   * - R, fall
     - +4.07%
     - +13.48%
     - +4.34%
     - +5.16%
     - +1.49%
     - 3.313
     - 0.288
   * - L, rise
     - +2.57%
     - +8.60%
     - +3.14%
     - +4.08%
     - +1.18%
     - 3.343
     - 0.289
   * - L, fall
     - +2.60%
     - +8.38%
     - +2.74%
     - +3.31%
     - +0.96%
     - 3.225
     - 0.292
   * - SL, rise
     - +1.24%
     - +4.02%
     - +1.65%
     - +2.16%
     - +0.64%
     - 3.242
     - 0.295
   * - SL, fall
     - +1.41%
     - +4.46%
     - +1.44%
     - +1.76%
     - +0.52%
     - 3.167
     - 0.295

At SS, IDM's path degradation is 0.284 to 0.295 of HDM's in every flavour and on both edges. The paper's ten-year ring losses give 0.33 to 0.34 over the four rings of its Table II, so on this path IDM cuts the slow corner's guardband to a little under the paper's third. At FF the ratio is 3.17 to 3.48, against the paper's 2.98 to 3.07. Both ratios lie beyond the factor on A (3 and 0.3), which says that over this range the path's degradation grows somewhat faster than the shift. The report's OpenSTA degradations on the written libraries give ratios of 0.28 to 0.30 at SS and 3.1 to 3.5 at FF. As a hand check, R's rising input at SS gives (236.75 - 221.65) / 221.65 = 6.81% under HDM and (225.94 - 221.65) / 221.65 = 1.94% under IDM, a ratio of 0.284. The degradations fall from R to L to SL, as the shifts do. Under HDM they grow from FF through TT to SS in every flavour and on both edges, which is the paper's HDM tendency, although the processes also differ in supply and temperature here.

Per stage, every rising stage output is slower under the model with the larger shift, IDM at FF and HDM at SS, in every flavour, and so is XOR2xp5's falling output. The falling outputs of the first INVx8 and of NAND4xp25 are faster under the larger shift, or equal within 0.02 ps, because the weaker PMOS fights the pull-down less (section 5.6). AOI211xp5's and MAJIxp5's falling outputs go either way by flavour and process. The falling stage edges change by -14.1% to +14.6% against the fresh twin, and the rising ones by +0.7% to +35.3%.

7.9 sky130_fd_sc_hd libraries
-----------------------------

``make release`` builds the nine sky130_fd_sc_hd cells fresh at ref_tt_1p80v_25c and fresh_tt_1p80v_100c (``epoch-arcs --config config/sky130.toml release``), signs both libraries off with ``signoff run signoff/sky130-release.toml`` (kit ``sky130hd``), writes a report a corner (``reports/sky130-release.<corner>.md``), times fa_1 at unequal loads at both corners (``reports/unequal-loads.sky130.<corner>.md``) and maps the adder onto both libraries (``reports/mapping.sky130.md``). The kit ships tables at both temperatures, so signoff compares each library with the kit's tables of its own corner, ``tt_025C_1v80`` and ``tt_100C_1v80``.

The table gives the cold build of both libraries: ``taskset -c 4,5 epoch-arcs --config config/sky130.toml --build FOLDER release`` at commit ba3bd42 with the configuration's two workers and an empty cache, from 16:17 UTC on 2026-12-21, while other runs shared the machine's other cores. The whole command took 4732.5 s. Its libraries are byte for byte those of the six-worker build. A deck is one arc state's rows in up to 64 points or one pin in one side state, and points count table points and capacitance runs. Each library holds 46 arc states of 14 slews (the kit's 7, their middles and 2121.3 ps) and 7 loads. Each state's first 13 rows run in two decks (9 and 4 rows) and the last row, added once the first rows show the slew that it must cover, in a third, 138 decks in all, beside 102 capacitance decks.

.. list-table::
   :header-rows: 1

   * - library
     - decks
     - points
     - wall time
     - points/s
   * - ref_tt_1p80v_25c
     - 240
     - 4610
     - 2391.0 s
     - 1.93
   * - fresh_tt_1p80v_100c
     - 240
     - 4610
     - 2340.1 s
     - 1.97

The sign-off below is from ``signoff run signoff/sky130-release.toml`` on the libraries that ``epoch-arcs --config config/sky130.toml release`` built at commit ba3bd42 with six workers; the decks of later commits up to 971cbcc, whose reports ``reports/sky130-release.<corner>.md`` give it, are the same.

.. list-table::
   :header-rows: 1

   * - check
     - sky130-release
   * - liberty
     - 62 of 62 items passed: OpenSTA and Yosys read both libraries, and conditions, pins, tables and senses agree with the other views.
   * - logic
     - 20 of 20 items passed.
   * - arcs
     - 1036 of 1036 items passed, at one grid point and one point between them of every delay and slew table. The worst item uses 96% of its bound (inv_8 A to Y fall between points at 234.1 ps and 14.56 fF: 40.13 ps against 42.16 ps, -4.81%).
   * - reference
     - The median error against the kit is 15.7236% at ref_tt_1p80v_25c and 16.2248% at fresh_tt_1p80v_100c, over 21476 entries each (bound 25%, a plain netlist).
   * - verdict
     - SIGNOFF PASS

The libraries are faster than the kit's tables: the signed median of (own - kit) / kit is -15.1% at 25 C and -15.8% at 100 C, and -19.5% on ``cell_fall``, -12.7% on ``cell_rise``, -16.1% on ``fall_transition`` and -4.4% on ``rise_transition`` at 25 C. These come from the kit's schematic netlist, which carries no wiring capacitance, and signoff bounds the median of such a plain netlist at 25% rather than the 10% of an extracted one. fa_1 and maj3_1 lie furthest from the kit (medians of 20.7% and 17.5% at 25 C), nand2_1 nearest (7.8%). The reports give the histogram and each cell's worst arcs error.

fa_1's COUT and SUM each come from an inverter of their own, so neither output drives a gate inside the cell. The unequal-load check therefore runs every output's arcs (18 arc states) with one output at the last load index (156.565 fF) and the other at the first (0.5 fF), both ways round, and with both at each end (``[unequal_loads]`` of ``config/sky130.toml``, input slew 53.1 ps). Its decks run each input edge from its own operating point (``decks/loads_op.sp``), as the table decks do. At commit 971cbcc, on those libraries, every one of its 120 edges lay within the 10% bound at both corners: the worst was +5.29% at ref_tt_1p80v_25c and +5.12% at fresh_tt_1p80v_100c, both SUM rising after CIN falls with A = 1 and B = 0, COUT at 156.565 fF and SUM at 0.5 fF (ngspice 288.77 ps against OpenSTA's 304.04 ps at 25 C). The equal-load second simulations passed at 5% or 2 ps. fa_1 is therefore written into both libraries, and ``epoch-arcs unequal-loads --pending`` would fail if it were missing from them.

The adder maps onto both libraries of the sky130 release (``epoch-arcs --config config/sky130.toml map --release`` at commit 7dd016d, ``reports/mapping.sky130.md``), on libraries built cold at that commit with six workers in 798.6 s. At ref_tt_1p80v_25c it took 45 cells (226.4672 um2) and at fresh_tt_1p80v_100c 41 cells (216.4576 um2), both proved equal to the RTL, with longest paths from carry_in to parity of 894.04 ps and 856.94 ps. ABC warned that it found no buffer cell and that fa_1 has two outputs, and used neither. CI maps onto the sample's library of inv_1, nand2_1 and nor2_1 (section 7.5).


7.10 Paths into gate loads
--------------------------

``epoch-arcs fanout-paths`` times paths whose loads are gates, not capacitors, in OpenSTA with the written library (``sta/chain.tcl``, no SPEF, ideal wires) against ngspice on the netlists that the corner simulates (``decks/chain.sp`` with the loads), the port driven by the library's input edge (section 4.1) at the case's slew. Side inputs sit on the rails, and every load's own output is free. Each arrival is taken from the input's 50% point to the output's 50% point on both input edges, latest and earliest. CI runs it on the sample's libraries with ``--kit``, and ``make release`` on the release's R libraries (``reports/fanout-paths.md``); a miss fails the command. The two kinds of path are these.

.. list-table::
   :header-rows: 1

   * - kind
     - case file
     - paths
     - bound on the latest arrival
   * - two-stage paths into gate loads
     - ``tests/cases/fanout_paths.toml`` (``--cases``)
     - INVx1_R A into one INVx1 and then 2, 4 or 8 INVx1 at the sample's five TT corners (40 ps at 0.70 V, 80 ps at 0.50 V); NAND4xp25_R A with B = C = D = 1 into one NAND4xp25 and then 2 or 4 NAND4xp25 A pins at the three SS corners (40 ps)
     - 20% either way, the class bound below
   * - loaded chains
     - ``tests/cases/loaded_chains.toml`` (``--chains``)
     - light and heavy: INVx1, NAND4xp25 A (B = C = D = 1), MAJIxp5 B (A = 0, C = 1), NOR2xp33 A (B = 0), NAND2xp5 B (A = 1), INVx8, into 5.76 fF, at the five TT corners (20 and 200 ps at 0.70 V, 40 and 400 ps at 0.50 V); slow-light and slow-heavy: NAND4xp25 A, MAJIxp5 A (B = 0, C = 1), INVx8, NAND4xp25 C, MAJIxp5 B (A = 1, C = 0), INVx8, into 5.76 fF, at the three SS corners (20 and 200 ps). Their free gate loads are listed in the case file (two INVx8 on each of three nets of the heavy chain).
     - 10% either way, issue 1's bound over whole timed paths

The earliest arrival may be at most 10% slow on every path, and may be faster, because it takes each pin's least capacitance (section 4.3). At ref_tt_0p70v_25c and ref_ss_0p63v_100c, the corners at the kit's own conditions, ``--kit`` times every path again with the kit's INVBUF, SIMPLE and AO libraries of the flavour and process in place of the written one, with the same Verilog, Tcl and ngspice run. OpenSTA warns of the kit's FAx1 CON to SN groups (warning 1212) when it reads SIMPLE, so that one message is suppressed in the kit's runs alone.

The class bound of the two-stage paths is a wider bound with a measured reason. These paths end on a net whose loads are gates with free outputs, so the Miller charge that the greatest capacitance counts for the next stage has no next stage to slow, and a library reads them slow. The kit's own libraries miss 10% on them too, and the command takes 20% for the class only when the kit's library misses 10% on one of its paths in the same run, and 10% otherwise. The loaded chains keep 10%, because the kit's libraries hold it on them.

The figures below are of the sample of commit 560ecf1 (``epoch-arcs sample`` and ``epoch-arcs fanout-paths --cases tests/cases/fanout_paths.toml --chains tests/cases/loaded_chains.toml --kit``, seven workers). The release steps run at commit 7e77fb9 wrote ``reports/fanout-paths.md`` from the release's R libraries, with the same figures. The table gives each kind's range of latest-arrival errors beside the kit's.

.. list-table::
   :header-rows: 1

   * - paths
     - latest arrival, written library
     - earliest arrival
     - latest arrival, kit's libraries
     - verdict
   * - INVx1 into INVx1, 30 edges
     - +12.39% to +18.95%
     - +4.78% to +8.48%
     - +21.24% to +28.17% (ref_tt_0p70v_25c)
     - all pass
   * - NAND4xp25 into NAND4xp25 A, 12 edges
     - +7.57% to +14.56%
     - -12.51% to -7.23%
     - +8.47% to +15.24% (ref_ss_0p63v_100c)
     - all pass
   * - light, 20 edges
     - -4.20% to +1.85%
     - -21.52% to -13.72%
     - +3.19% to +7.36%
     - all pass
   * - heavy, 20 edges
     - -8.57% to -3.60%
     - -26.96% to -19.42%
     - -3.21% to -0.94%
     - all pass
   * - slow-light, 12 edges
     - +0.67% to +2.86%
     - -15.65% to -14.09%
     - +2.58% to +6.56%
     - all pass
   * - slow-heavy, 12 edges
     - -4.82% to -2.32%
     - -21.05% to -18.67%
     - -2.85% to +0.93%
     - all pass

Every path holds its bound. The nearest to their bounds are INVx1 into 8 INVx1 at fresh_tt_0p70v_100c with the input falling, 37.99 against 31.94 ps in ngspice (+18.95%, class bound 20%), and the heavy chain at aged_tt_0p50v_100c with the input rising at 40 ps, 1035.82 against 1132.93 ps (-8.57%). The kit's library reads the same INVx1 paths at ref_tt_0p70v_25c 21.24% to 28.17% slow, and the worst of them is the class bound's reason in the report. The report also gives the first stage's arrival of each two-stage path in both tools, which is not gated.

The unit tests cover both case files (a missing, garbled, empty or unknown key, a fan-out under 1, a slew not above 0, a load under 0, a stage number out of range, and a stage's held levels that name no state of its arc, leave a side input out, hold one twice or hold a pin that is not a side input), the bound just inside and just past 10% and 20% on the latest arrival either way and 10% on the slow side of the earliest, the class bound just inside and just past the kit's 10% miss in both directions, the kit's worst edge in both orders, no kit figure keeping 10%, each edge failing a path or chain in both orders, the report against hand figures, the Verilog, Tcl and deck with loads on a middle net, OpenSTA's arrival through an INV of ``tests/cases/chain_cells.lib`` into eight BUF pins (4.8 fF) against a hand calculation of the bilinear lookup in the last interval of both axes and a hand sum of the load pins on a middle net, the kit's corners and files, warning 1212 passing a kit run alone, the path deck of one INVx1 into four INVx1 loads against ``decks/fanout.sp`` as a second simulation (within 1%), and a missing driver discovery, undiscovered cell or aged netlist failing by name.

8 Budgets
=========

CI runs on a clean clone with an empty HOME and must end within 60 minutes on two cores. The times below come from the CI run of commit 7d90f08 on a clean clone (2026-12-22), pinned with taskset to cores 0 and 1 while release signoff runs used cores 2 to 7. It ended with exit 0, and its steps took 1532 s in all, 25.5 minutes. The table gives each step's time.

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - set-up, build with a cold ccache, unit tests (595)
     - 304 s
   * - discovery, three flavours
     - 2 s
   * - discovery against the kit
     - 1 s
   * - sky130 discovery against the kit
     - 0 s
   * - gate-low table against the kit
     - 1 s
   * - signoff configurations agree
     - 2 s
   * - characterise the sample (cold cache) with its derate check, and the sky130 slice
     - 1014 s
   * - slew range of every library
     - 0 s
   * - ageing model and duties
     - 2 s
   * - aged netlist pairing
     - 3 s
   * - second route for the shift
     - 21 s
   * - derates at unseen points
     - 3 s
   * - arc points from the operating point
     - 3 s
   * - timed chain
     - 10 s
   * - mapping onto the libraries
     - 3 s
   * - sky130 mapping onto its library
     - 0 s
   * - fan-out trend
     - 16 s
   * - ring oscillators
     - 26 s
   * - paths into gate loads (21 paths, ``epoch-arcs fanout-paths``)
     - 10 s
   * - signoff sample-fresh
     - 33 s
   * - signoff sample-aged
     - 44 s
   * - signoff sample-ss-fresh
     - 2 s
   * - signoff sample-ss-aged
     - 4 s
   * - signoff sky130-sample
     - 19 s
   * - reference report
     - 0 s
   * - 100 C reports
     - 0 s
   * - slow corner reports
     - 0 s
   * - sky130 reference report
     - 0 s
   * - second run from the cache
     - 9 s
   * - open items
     - 0 s

The sky130 slice adds sky130_fd_sc_hd__inv_1, nand2_1 and nor2_1 at ref_tt_1p80v_25c to ``make sample``: 24 decks and 499 points in 75.1 s cold on two cores in the CI run of commit 7dd016d, then the mapping, ``signoff run signoff/sky130-sample.toml`` with its planted fault, and the cached second run. inv_1 alone took 4 decks and 99 points in 35.3 s (``taskset -c 0,1 epoch-arcs --config config/sky130.toml --build FOLDER sample`` at commit 14d92da, 2026-12-21), but ABC maps onto no library of fewer than three cell classes. The whole library of nine cells at both corners would add 4732.5 s on two cores (section 7.9), so it runs under ``make release``.

The step times move with the machine's load: the same decks took 274.8 s and 320.1 s at ref_tt_0p70v_25c and 686.4 s and 618.9 s at fresh_tt_0p50v_100c in two CI runs on this machine beside other runs. The CI run of commit c5e5d9e, which still characterised FAx1_R's candidate, took about 3907 s: the candidate alone took 1279 s (66 decks, 1272 points), and its sign-off and unequal-load check another 54 s. FAx1's candidate is therefore built by ``make release`` alone (design review E1), and CI keeps the five R cells at the three fresh corners and three of them at the two aged ones.

The step rule of section 4.1 was timed on the CI sample's characterisation, cold, before and after the change, on the same two cores of this machine in one sitting (2026-12-21). ``/usr/bin/time -v taskset -c 0,1 build/cmake/epoch-arcs sample`` ran in a clean clone of commit d6f6d1d (a fixed 2 ps step) from 05:11 UTC and in one of commit 326f28f (the rule) from 05:54 UTC, each with an empty cache, while other sessions ran on the machine's other cores. Both ran the same decks and points, and both ended with exit 0. The table gives each library's figures from its ``characterise`` line, and the sample's from its last line; points count table points and pin capacitance runs. The whole command took 1766.67 s before and 857.48 s after (``/usr/bin/time``), 3436.1 s and 1627.4 s of user and system time.

.. list-table::
   :header-rows: 1

   * - library
     - decks
     - points
     - wall time, 2 ps step
     - wall time, step rule
     - points a second, 2 ps step
     - points a second, step rule
     - ratio of wall times
   * - R, ref_tt_0p70v_25c
     - 174
     - 2050
     - 324.7 s
     - 215.2 s
     - 6.31
     - 9.53
     - 1.51
   * - R, fresh_tt_0p70v_100c
     - 146
     - 2050
     - 294.4 s
     - 188.0 s
     - 6.96
     - 10.91
     - 1.57
   * - R, aged_tt_0p70v_100c
     - 86
     - 1174
     - 176.1 s
     - 86.2 s
     - 6.67
     - 13.61
     - 2.04
   * - R, fresh_tt_0p50v_100c
     - 174
     - 2442
     - 606.1 s
     - 235.2 s
     - 4.03
     - 10.38
     - 2.58
   * - R, aged_tt_0p50v_100c
     - 86
     - 1398
     - 357.4 s
     - 124.7 s
     - 3.91
     - 11.21
     - 2.87
   * - the sample, in all
     - 666
     - 9114
     - 1766.6 s
     - 857.5 s
     - 5.16
     - 10.63
     - 2.06

The rule saves most where the slow rows are, 2.6 to 2.9 times at 0.50 V against 1.5 to 2.0 times at 0.70 V. The reference corner's pool kept ngspice busy 84.5% of its wall time in the run after the change, against 92.4% before, so part of the difference there is the machine's load. Read against each other, the two runs' tables agree within 0.2% or 0.1 ps in 17468 of their 17472 delays. The four others differ by at most 0.224 ps (-0.26%, 131.9% of the allowed change, NOR2xp33 A to Y rise at fresh_tt_0p50v_100c, 1810.2 ps and 0.36 fF), and the slews by at most 0.64% (NAND4xp25 A to Y rise at the same point), read by the helper of ``tests/cases/probes/step_library.sh``.

The release on the step rule's decks (section 7.2) ran as three flavour runs side by side, each in a clean clone with an empty cache, pinned to two cores of its own with two workers (2026-12-21), while the CI run above shared the machine. R ran in two parts: its first stopped after about 30 minutes at the operating point of design review W3, and the second took the first part's decks from the cache, so R's cold time was not measured as one run. The table gives each step's time. The FF and SS groups of one flavour took 865.3 s of characterisation in L (section 4.2), against 900.6 s for its five TT libraries, and R's two FAx1 candidates 1936.8 s.

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - characterise L, every library and its FAx1 candidate, cold
     - 2203.9 s
   * - characterise SL, every library and its FAx1 candidate, cold
     - 1834.6 s
   * - characterise R, second part (its first part's decks from the cache), with both FAx1 candidates (703.7 s and 1233.1 s)
     - 2612.0 s
   * - signoff release-fresh, release-aged, release-corners-fresh, fax1-candidate: R
     - 37, 20, 31, 24 s
   * - the same: L
     - 28, 16, 29, 22 s
   * - the same: SL
     - 34, 19, 33, 21 s
   * - ageing report with the degradation check
     - 8 s
   * - derate check, three flavours at both aged corners, cold
     - 815 s
   * - release chains, six
     - 24 s
   * - mapping, six libraries
     - 3 s
   * - fan-out trend, three flavours
     - 106 s
   * - rings, three flavours at TT, FF and SS, cold
     - 635 s
   * - release configurations
     - 3 s
   * - slew range of the 25 libraries
     - 0 s
   * - pairing and second route, 0.70 V
     - 7 s and 29 s
   * - pairing and second route, 0.50 V
     - 7 s and 45 s
   * - unequal loads at ref_tt_0p70v_25c and at aged_tt_0p50v_100c
     - 97 s and 59 s
   * - signoff fax1-candidate-aged
     - 21 s

The cold release was run as three flavour runs side by side, each ``epoch-arcs release --flavour F`` in a clean clone of commit d0fbd8a with an empty cache and an empty HOME, each pinned to two cores of its own with two workers (2026-12-20). R took 5701.5 s with its two FAx1 candidates, L 2350.0 s and SL 2090.9 s, after 240 s, 244 s and 240 s to set up and build. Run one after another on two workers, the characterisation would take the sum of the libraries' wall times below, 10121.8 s (2 h 49 min); that sum was not measured as one run. The three caches were then gathered into one clean clone of commit b9d57bf, where ``make release`` ran everything after the characterisation (section 7.2) from that cache: the derate check of L and SL had already run in a scratch build of the same decks (792 s on two workers), so only R's derate decks, the second routes and the unequal-load decks were simulated there. The table gives each library's share. Points count table points and pin capacitance runs, and the learning run of each deck's first point comes on top. ngspice's share is the ngspice processes' user and system time over two workers times the pool's wall time, read from the operating system's accounting of each finished process (``wait4``); the rest is the pool's own work (deck writing, cache, parsing) and workers waiting at the end of a round.

.. list-table::
   :header-rows: 1

   * - library
     - decks
     - points
     - wall time
     - points a second
     - ngspice's share
   * - R, ref_tt_0p70v_25c
     - 150
     - 1691
     - 274.8 s
     - 6.15
     - 97.4%
   * - R, fresh_tt_0p70v_100c
     - 127
     - 1691
     - 300.1 s
     - 5.63
     - 97.2%
   * - R, aged_tt_0p70v_100c
     - 127
     - 1691
     - 305.8 s
     - 5.53
     - 98.5%
   * - R, fresh_tt_0p50v_100c
     - 150
     - 2013
     - 596.5 s
     - 3.37
     - 96.3%
   * - R, aged_tt_0p50v_100c
     - 127
     - 2013
     - 648.6 s
     - 3.10
     - 96.9%
   * - FAx1_R candidate, ref_tt_0p70v_25c
     - 66
     - 1272
     - 1083.2 s
     - 1.17
     - 96.9%
   * - FAx1_R candidate, aged_tt_0p50v_100c
     - 48
     - 1398
     - 2486.1 s
     - 0.56
     - 99.2%
   * - L, ref_tt_0p70v_25c
     - 127
     - 1530
     - 207.5 s
     - 7.37
     - 94.8%
   * - L, fresh_tt_0p70v_100c
     - 150
     - 1691
     - 305.5 s
     - 5.54
     - 95.3%
   * - L, aged_tt_0p70v_100c
     - 150
     - 1691
     - 293.3 s
     - 5.77
     - 96.7%
   * - L, fresh_tt_0p50v_100c
     - 150
     - 1852
     - 397.2 s
     - 4.66
     - 96.7%
   * - L, aged_tt_0p50v_100c
     - 127
     - 1852
     - 454.2 s
     - 4.08
     - 96.1%
   * - FAx1_L candidate, ref_tt_0p70v_25c
     - 48
     - 1146
     - 685.3 s
     - 1.67
     - 99.2%
   * - SL, ref_tt_0p70v_25c
     - 127
     - 1530
     - 197.2 s
     - 7.76
     - 93.9%
   * - SL, fresh_tt_0p70v_100c
     - 127
     - 1530
     - 242.9 s
     - 6.30
     - 94.6%
   * - SL, aged_tt_0p70v_100c
     - 127
     - 1530
     - 234.3 s
     - 6.53
     - 94.8%
   * - SL, fresh_tt_0p50v_100c
     - 127
     - 1691
     - 295.5 s
     - 5.72
     - 97.0%
   * - SL, aged_tt_0p50v_100c
     - 127
     - 1691
     - 290.1 s
     - 5.83
     - 96.8%
   * - FAx1_SL candidate, ref_tt_0p70v_25c
     - 48
     - 1146
     - 823.7 s
     - 1.39
     - 97.5%
   * - all 19 libraries
     - 2230
     - 30649
     - 10121.8 s
     - 3.03
     - 97.4%

Shares of 94% to 99% say that both workers are kept busy within a library and that the time goes into ngspice itself. FAx1_R at the operating point is the costliest library of the release: its SN output at 46.08 fF slews past 2560 ps, so its doubled index runs to 5120 ps, and its 1398 points at 0.50 V take 41 minutes, a quarter of R's run.

The 18 libraries of the fast and slow corners were characterised cold at the code of commit 5a298b8 (2026-12-21, from about 10:22 UTC). Each flavour ran ``epoch-arcs --config build/pc.toml release --flavour F`` in a build folder of its own with an empty cache, with a configuration whose ``[release]`` corners are the six process corners alone, the three side by side, each pinned to two cores of its own with two workers (R on cores 0 and 1, L on 2 and 3, SL on 4 and 5). R took 1310.4 s by the command's own count (21 min 51 s of wall time), L 1184.5 s (19 min 45 s) and SL 1020.2 s (17 min 1 s). The table gives each library's share, summed over its ``characterise`` lines. R's reference FF library ran a second round of 28 decks (196 points, 19.7 s) to add the 640 ps row that its aged partners needed (section 4.2), and every other library ran in one round. Points count table points and pin capacitance runs, and ngspice's share is taken as in the table above.

.. list-table::
   :header-rows: 1

   * - library
     - decks
     - points
     - wall time
     - points a second
     - ngspice's share
   * - R, ref_ff_0p77v_0c
     - 174
     - 1854
     - 146.7 s
     - 12.64
     - 98.9%
   * - R, hdm_ff_0p77v_0c
     - 174
     - 1854
     - 225.9 s
     - 8.21
     - 91.6%
   * - R, idm_ff_0p77v_0c
     - 146
     - 1854
     - 161.2 s
     - 11.50
     - 94.8%
   * - R, ref_ss_0p63v_100c
     - 146
     - 2246
     - 205.9 s
     - 10.91
     - 99.1%
   * - R, hdm_ss_0p63v_100c
     - 146
     - 2246
     - 319.0 s
     - 7.04
     - 73.9%
   * - R, idm_ss_0p63v_100c
     - 146
     - 2246
     - 240.2 s
     - 9.35
     - 98.7%
   * - L, ref_ff_0p77v_0c
     - 146
     - 1658
     - 126.1 s
     - 13.15
     - 99.1%
   * - L, hdm_ff_0p77v_0c
     - 146
     - 1658
     - 184.5 s
     - 8.99
     - 85.2%
   * - L, idm_ff_0p77v_0c
     - 146
     - 1658
     - 140.3 s
     - 11.82
     - 88.2%
   * - L, ref_ss_0p63v_100c
     - 174
     - 2246
     - 186.2 s
     - 12.06
     - 99.2%
   * - L, hdm_ss_0p63v_100c
     - 174
     - 2246
     - 279.9 s
     - 8.02
     - 74.3%
   * - L, idm_ss_0p63v_100c
     - 174
     - 2246
     - 257.1 s
     - 8.74
     - 93.4%
   * - SL, ref_ff_0p77v_0c
     - 146
     - 1658
     - 117.4 s
     - 14.12
     - 98.5%
   * - SL, hdm_ff_0p77v_0c
     - 146
     - 1658
     - 152.7 s
     - 10.86
     - 92.3%
   * - SL, idm_ff_0p77v_0c
     - 146
     - 1658
     - 146.8 s
     - 11.29
     - 82.0%
   * - SL, ref_ss_0p63v_100c
     - 146
     - 2050
     - 152.6 s
     - 13.43
     - 98.7%
   * - SL, hdm_ss_0p63v_100c
     - 146
     - 2050
     - 168.9 s
     - 12.14
     - 99.5%
   * - SL, idm_ss_0p63v_100c
     - 146
     - 2050
     - 271.8 s
     - 7.54
     - 67.4%
   * - all 18 libraries
     - 2768
     - 35136
     - 3483.2 s
     - 10.09
     - 89.0%

The aged libraries take longer than their fresh twins on the same points, 7.0 to 12.1 points a second against 10.9 to 14.1, and six of the twelve keep ngspice busy for only 67% to 88% of the pool's wall time. The aged decks were not profiled one by one, so how much of that is slower transients and how much is one worker waiting at the end of a round was not measured. Every fresh library of this run is byte-identical to the one that the ``make release`` run of commit 5a298b8 (section 7.2) wrote from its warm cache, and every aged library differs from it only by the derates that the derate check dropped (three attributes for each of the 99 groups and edges dropped at these corners, section 5.6). At this speed one flavour's six process-corner libraries take 17 to 22 minutes of two cores, about a third of CI's 60 minutes, against 33.1 minutes for the whole CI run of commit 2a7bbfd above. CI therefore holds the slow-corner slice of three cells in R (section 7.1).

The ``make release`` of commit b9d57bf on the gathered cache ended with exit 0 in 1385 s, the build with a cold compiler cache included. Every characterisation deck was a hit (release 28.2 s), and every sign-off ended SIGNOFF PASS (section 7.2); the simulated work was R's derate check, the second routes at both aged corners and the unequal-load checks. A second ``make release`` on the same clone took 317 s with every deck a hit, and ``epoch-arcs release --require-hits`` after it 29 s, exit 0. Every written file (``build/netlist``, ``discover``, ``ageing``, ``tables``, ``lib``, ``candidates``, ``netlists``, ``derates``) and every report was byte-identical to the first run's, except the verdict column of the 24 dropped derates in ``reports/derates.md``, which reads MISS on a clean build and "dropped, misses" once ``build/derates`` holds them. A third run on the same cache, ``make release`` of commit fd5559f (every deck a hit), wrote the reports again after the derate report gained the single factor's difference in ps (design review G6). The sign-offs take 1 to 30 s a check: the arcs check, which re-simulates, takes 26 to 30 s for each fresh configuration, 16 to 17 s for each aged one and 19 to 23 s for each candidate.

The timed chains, NAND2xp5 and NOR2xp33, the mapping and the fan-out trend joined ``make release`` after that, each on the same cache. Cold, the six release chains took 20.8 s of wall time on two cores (``epoch-arcs chain --release`` of commit a554ae5 in a build folder of its own over the release's libraries, with an empty cache): each chain deck took 2.1 to 3.5 s in ngspice, and the rest is OpenSTA's five runs a chain. ``make release`` of commit f8b910d characterised NAND2xp5 and NOR2xp33 in the 15 libraries, in 441.6 s of the pool's wall time over 16 characterisation runs (16 to 20 decks a library, and 4 more to bring L's fresh 0.70 V library to the slew index it shares with the aged one), and stopped with exit 2 after 763 s because two NOR2xp33_R derates missed and were not yet listed (design review M1). With them listed, ``make release`` of commit f6464f1 ended with exit 0 in 348 s. ``make release`` of commit 6eb3bdc ended with exit 0 in 731 s beside a CI run on two other cores. It simulated the 36 fan-out decks (3.6 to 12.5 s each) and took every other deck from the cache, and every sign-off ended SIGNOFF PASS. Its steps were not timed one by one.

``make release`` of commit 5a298b8, which writes the 33 libraries and signs off the aged process-corner libraries (section 7.2), ran on a warm cache pinned to cores 6 and 7 and took 14 min 36 s to its last step. Every characterisation deck and every derate check deck came from the cache. It simulated 12 chain decks at the four aged process corners and 12 on the fresh netlists at the four fresh twin corners, and the second-route decks that the cache did not hold. Its steps were not timed one by one.

``make release`` now prints each recipe line's time (``scripts/timed-recipe.sh`` as the release's shell). It ran again at commit 9605034 in the same build on the same cores after the run above, so every deck came from the cache but for the signoff runs, and took 709.5 s; its reports gave the same figures as the run of 5a298b8. The table gives its steps.

.. list-table::
   :header-rows: 1

   * - step
     - time, warm cache
   * - set-up
     - 1 s
   * - release configurations
     - 5 s
   * - ``epoch-arcs release``, 33 libraries and 4 candidates from the cache
     - 58 s
   * - slew range
     - 0 s
   * - ageing report with the degradation check
     - 11 s
   * - pairing and second route at the six aged corners, both probability sets
     - 123 s
   * - derate check, three flavours at six aged corners
     - 22 s
   * - chains at six corners in three flavours with their fresh twins, and the guardband report
     - 29 s
   * - mapping
     - 4 s
   * - fan-out trend
     - 2 s
   * - rings
     - 2 s
   * - signoff: release-fresh, release-aged, release-corners-fresh, release-corners-aged and fax1-candidate in three flavours, with their reports
     - 427 s
   * - FAx1 at unequal loads, both corners
     - 8 s
   * - signoff fax1-candidate-aged
     - 18 s

The cold derate check of the four aged process corners ran before it at commit 2ccd534, three flavours each, in two builds side by side: hdm_ff_0p77v_0c and idm_ff_0p77v_0c in 659.5 s on cores 0 and 1, hdm_ss_0p63v_100c and idm_ss_0p63v_100c in 934.5 s on cores 6 and 7.

The committed ``reports/`` come from the release run of commit b8e57af (2026-12-22), whose decks run each input edge from its own operating point. Its characterisation ran cold as ``taskset -c 2-7 epoch-arcs --config COPY release``, where the copy of ``config/asap7.toml`` sets six workers, and took 2156.6 s for the 33 libraries and the four FAx1 candidates (FAx1_R at aged_tt_0p50v_100c alone 228.8 s), while a CI run used cores 0 and 1. The steps of ``make release`` after it, up to the sky130 steps, then ran in that order in the same build on the same cores, with six workers for the pooled steps, and took 1055 s in all: ``release --require-hits`` 34 s, the pairing checks and second routes 129 s, the cold derate check 536 s, the settled points 4 s, the chains 57 s, the mapping 2 s, the fan-out trend 19 s, the rings 92 s, the 16 sign-offs 4 to 13 s each and the unequal-load checks 38 s. The sky130 steps were not run, because sky130's decks, libraries and reports do not change with the ASAP7 decks.

``tests/cases/probes/one_process_per_point.sh`` times one table side by side in one run: NAND4xp25 A to Y with B = C = D = 1 at fresh_tt_0p50v_100c over the release's 12 x 7 grid (84 points to 1810.2 ps), once by the project's decks (their row split, learning run, per-point windows and per-point steps, through the two-worker pool with an empty cache) and once by one ngspice process a point and input edge (168 runs). The one-process runs share one fixed window of 2540 ps, chosen from four untimed sizing runs at the heaviest load and the first and last slews (1.3 times the latest settling, 1948.6 ps, plus 5 ps), and take the same options, models and thresholds, each at the step that the rule gives for its point's own input slew and measured output slews, two processes at a time. Every one of the 168 delays agrees within 0.085 ps (0.07%). In three runs of commit 326f28f pinned to cores 6 and 7 (2026-12-21), the project's decks took 17.65, 17.57 and 15.03 s of wall time and 16.64, 16.07 and 14.01 s of ngspice process time, and one process a point 19.39, 17.89 and 16.39 s of wall time and 31.96, 28.23 and 30.16 s of process time. One process a point thus used 1.76 to 2.15 times the project's ngspice time (1.92 in the median run) and 1.02 to 1.10 times its wall time, although a table's first round is one deck of 49 points that runs on one worker while the other waits (design review G4). In a library the workers are kept full by other tables, which is where the process-time ratio applies.

On this machine the square-root-of-two grid and the learning run cost NAND4xp25 at fresh_tt_0p70v_100c 312 points in 54.6 s against 284 points in 45.7 s on the doubled grid without learning (commit 1b54afa), both pinned to the same two cores: 10% more points and 19% more time.

Per-point windows matter most at 0.50 V. ``tests/cases/probes/window_saving.sh`` runs one whole table, NAND4xp25 A to Y with B=1 C=1 D=1 at 0.50 V and 100 C over the kit's 7 x 7 grid, once as the project writes it and once with every point at the greatest windows that the per-point run settled with (4000.7 ps after the rising input and 2388.2 ps after the falling one). In its run at commit 77beb92 per-point windows simulated 111.0 ns, the learning run's 0.19 ns included, against 331.1 ns, 66.5% less, and ngspice's wall time fell by 57.0% and 65.3% in two runs (23.13 and 18.79 s against 53.85 and 54.10 s); the fixed cost of each point (circuit reload and operating point) keeps the wall-time saving below the simulated one. All 98 delays agree within 0.0079 ps.
