Design review table
===================

This table keeps every finding of the design review of the plan (R1 to R12), of the review of the
corner change (C1 to C5), the cases of the second review of the plan (S1 to S5), and the findings of
the review of the revised corner plan (V1 to V4), the cases found while the rail runs were
built (B1 to B8), the findings of the review of the built parts (P1 to P3), and the cases found
while the extracted flavour and the bounds were built or read again (E1 to E7), and the cases
found while the Verilog models and the Yosys mapping were built or compared with signoff's
verdicts and the kit's models (M1 to M11), the repairs found when what had landed was run again
on a clean clone (Q1 to Q7), the findings of the review of the STA, CCS and build revision (W1 to
W5), the cases found while the build pool was built (T1 to T7), and the findings of the review of
the grids as data and the device merge (G1 to G4) with the cases found while the grids and the
merge were built and checked (G5 to G7), and the cases found while the package was laid out by
the method (L1 to L6), the cases found while the crossing design was built (X1 to X6), and those
found while the driver waveforms were built (Y1 to Y4), and the energy at the tables' far corner
(Z1). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A finding whose part is not built yet says so and names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A kit Liberty read after ours replaces our lpflow timing cells in OpenSTA, while a check by
       library name still passes.
     - high
     - The crossing design reads our six cells alone, one per-cell file per cell name for each of
       min and max, and checks every instance's binding by value: report_dcalc's table value at an
       entry set by ``set_assigned_transition`` and ``set_load`` equals the file's entry.
     - ``tests/sta/test_flow.py`` (every instance bound; a second file of the same cells read later
       on the max side fails every max row); the binding table of every ``scaline crossing`` run
   * - R2
     - One level shifter cell on two rail pairs in one design is timed at the wrong rails for one
       of its instances.
     - high
     - isowell_4 carries every LH crossing of the crossing design and tap_1 only the HL one, and
       the flow reads isowell_4 from the LH file and tap_1 from the HL file of each side.
     - ``tests/sta/test_design.py`` (each shifter crosses one way); ``tests/sta/test_flow.py``
       (each cell from the corner of its crossing)
   * - R3
     - A two-rail corner that falls back to the equal-rail kit header writes 1.80 V over tables
       measured at 1.40 V.
     - high
     - Fixed: ``nom_voltage``, the operating conditions and every ``voltage_map`` come from the
       corner table in ``plan.toml``, and a corner names the kit corner whose header it takes.
       The writer also checks that the kit's voltage ranges hold both rails.
     - ``tests/views/test_two_rail.py`` (every ``voltage_map`` entry against the ``.param`` that the
       deck applied, LH and HL); signoff's liberty check on ``ci_lpflow_lh`` and ``ci_lpflow_hl``
   * - R4
     - CI configurations name files that CI does not build, and the full build does not fit CI.
     - high
     - ``signoff/ci_lpflow.toml`` names exactly the CI sample. Writer faults rebuild from the
       cached measurements. The 2-core time is measured with ``taskset -c 0,1``.
     - ``.ci/run``, ``bench/point_cost.py``
   * - R5
     - Libraries of level shifters alone cannot map the isolation design in Yosys.
     - high
     - Fixed: every equal-rail library maps the isolation design, and every two-rail library reads
       a netlist of explicit shifter instances with the top of its direction. A mapping passes
       only with every instance from that library and every kind asked for present.
     - ``tests/checks/test_yosys.py`` (a foreign cell, an internal cell and a missing kind fail);
       ``scaline yosys`` in ``.ci/run``
   * - R6
     - The latch's constraint searches meet "a threshold never crossed is an error" on every
       passing trial.
     - high
     - Fixed: each trial reads Q's level at a fixed time after the last edge and Q's crossing where
       it moved, and is classed captured in time, captured late or not captured. Only a failed
       solve or a missing level is an error. Hold passes while Q stays within 10 % of its swing.
       Both bracket ends are simulated first and must differ.
     - ``tests/procedures/test_constraints.py`` (a trial just past each limit, both bracket
       orders); ``tests/test_runner.py`` (a session whose deck does not converge); ``scaline
       check-constraints`` in ``make libs``; ``tests/procedures/test_latch.py`` (a setup written 30 %
       too large is caught)
   * - R7
     - The latch's SLEEP_B arc taken from a DC truth table flips with the sweep order.
     - high
     - Fixed: the latch's arcs come from transient runs that store each level from both starting
       states, change D while closed and open again. The DC sweep covers only the open rows.
     - ``tests/test_logic.py`` (the runs in both orders give the same arcs, a latch that does not
       hold, a step with two outcomes); signoff's logic and arcs checks of ``ci_lpflow``
   * - R8
     - A level shifter fault that moves the supply but not the thresholds ends in a crash, which
       signoff does not count as a catch.
     - medium
     - Fixed: each pg pin is one deck parameter, and every logic level and threshold of a signal
       pin is computed in the deck from its related pins' parameters. The truth table judges
       levels against the rails that the deck printed. The patch binds VPWR's parameter to the
       input rail, the build completes, and signoff's arcs check fails on isowell_4's delays at
       the LH corner.
     - ``tests/faults/level_shifter_output_rail.patch`` in signoff's faults check of
       ``ci_lpflow_lh``; ``tests/test_faults.py`` (the patched build writes its library)
   * - R9
     - A capacitance fault that skips its scale writes 1e-12 of the value, which prints as zero.
     - medium
     - Built: the fault converts to pF with the fF scale, a factor of 1000.
     - ``tests/faults/capacitance_ff_as_pf.patch`` in signoff's faults check, ``tests/test_faults.py``
   * - R10
     - The latch's ``special_nfet_01v8`` is missing from the continuous includes.
     - high
     - Fixed: the decks include signoff's model set with ``corners/PROCESS.spice`` and its
       specialized cells, and every model that a netlist names must resolve before any run. The
       latch is now characterised with it.
     - ``tests/test_runner.py``; the latch in ``ci_lpflow``
   * - R11
     - Refinement tests edge midpoints, but interpolation misses most at the cell centre, where
       signoff samples.
     - high
     - Fixed, with the tested points moved to thirds (see S5): every interval and every cell is
       tested, at 60 % of the bound, four passes and 25 points per axis at most. isobufsrc_8's
       SLEEP fall table needed two passes and ends at 12 by 13, and signoff's items between grid
       points pass on it.
     - ``tests/test_grid.py``; signoff's arcs items between grid points of ``ci_lpflow``
   * - R12
     - A reduction verdict counts the table's own error a second time.
     - medium
     - Each driver is also simulated into the lumped load that the table was asked for, and each
       gap is reported raw and less the table's error. The table's error itself is held to 5 % or
       2 ps.
     - ``tests/sta/test_stages.py`` (the lumped simulation at a grid entry equals the written
       table); the gap table of every ``scaline crossing`` run
   * - C1
     - The min path deck takes its rails from the max library and runs at 27 C.
     - high
     - One session per corner, and the replay adds the temperature. Not built yet.
     - pending ``plan:view:crossing``
   * - C2
     - One point per process costs 0.2 to 0.7 s, which breaks every budget.
     - high
     - Built: all points of an arc, edge and side state share one ngspice process through alter.
     - ``bench/point_cost.py`` and the figures in ``doc/report.rst``
   * - C3
     - A corner choice within the deck tolerance of the limit flips from run to run.
     - medium
     - The crossing design's corners are fixed in ``plan.toml``. Not built yet.
     - pending ``plan:view:crossing``
   * - C4
     - A corner left out has no measured median to quote.
     - medium
     - Candidate configurations run with ``--only reference``. Not built yet.
     - pending ``plan:config:candidates``
   * - C5
     - The ss sample was misquoted, and the max corner fell to typical process.
     - medium
     - ``plan.toml`` keeps ss_n40C_1v76 as the slow corner. Not built yet.
     - pending rows of the ss corners
   * - S1
     - Four planned corner files have measured floors above the kit median limit, so they stay in
       ``signoff/pending`` and no release can ever be cut, while the plan calls their misses no
       release blocker.
     - high
     - Fixed in the plan: only corner and flavour pairs whose measured floor passes the kit
       median are deliverables. ``ss_100C_1v60`` and its two-rail twins leave the plan in both
       flavours (floors of 27.3 % plain and 14.3 % extracted in the plan's corner table),
       ``ss_n40C_1v76`` is delivered extracted only (25.6 % plain) and ``ff_n40C_1v95`` plain only
       (15.4 % extracted). Their
       pending rows went with them. No release is cut while pending holds a row, without
       exception.
     - ``plan.toml`` (flavours per corner); the full configurations; ``make release``
   * - S2
     - Nothing compares the latch's setup, hold and pulse width with a simulation, so swapped or
       halved constraints would ship.
     - high
     - Fixed, with the rule of V2: at the middle entry of every constraint table a new session
       simulates the written value and one bisection step past it, and the first must pass and the
       second fail.
     - ``scaline check-constraints`` in ``make libs``; ``tests/procedures/test_latch.py``
   * - S3
     - ``make release`` runs only the signoff configurations, so the max path and the leakage of
       libraries outside the CI sample are never judged by our own checks.
     - high
     - Fixed: ``make release`` builds the twelve files and ``scaline release`` runs ``scaline
       check``, ``scaline check-constraints`` and the model playback on every library it built,
       whatever the other steps gave.
     - ``tests/test_release.py``; ``make release``
   * - S4
     - The Icarus testbench compares each specify delay with itself, so a swapped edge or a wrong
       load column passes.
     - medium
     - Fixed: ``scaline icarus`` reads the expected delays again from the written Liberty at the
       documented entry and allows only the rounding of the timescale (0.5 ps). A writer that
       swaps rise and fall and one that reads the next load column both fail on the delays.
     - ``tests/checks/test_models.py`` (both planted writers, and the limit just inside and just past);
       ``[[fault]]`` entries of ``signoff/ci_lpflow.toml``; ``scaline playback`` in ``.ci/run``
   * - S5
     - Refinement simulates the cell centres, which are the points signoff samples between the
       grid lines, so the off-grid check is not on unseen points. A curve that is +6 % at a quarter
       and -6 % at three quarters passes both.
     - high
     - Fixed: refinement tests each interval and each cell at its thirds and splits at midpoints,
       so no tested point is ever a grid point or a centre of a later grid. Thirds also catch the
       quoted curve.
     - ``tests/test_grid.py`` (no tested point lies on a final cell centre); signoff's arcs items
       between grid points
   * - V1
     - At 15 ms a point the CI sample may not fit 45 minutes on 2 cores once it grows.
     - high
     - Measured for every sample we build: the 2-core time of ``.ci/run`` is in
       ``doc/report.rst`` with the run that made it. The cost of each file at the ss and ff corners
       comes with those corners, and no sample is sized from them yet.
     - ``doc/report.rst``; pending rows of the ss and ff corners
   * - V2
     - A check that captures inside a constraint and fails 30 % outside it passes a value written
       30 % too large.
     - high
     - Fixed: the check simulates the written value and one bisection step past it, so a setup
       written 30 % large still captures one step past it and fails the check.
     - ``tests/procedures/test_latch.py`` (a planted fall setup 30 % large is caught, the other four tables
       pass); ``scaline check-constraints`` in ``make libs``
   * - V3
     - Corners that miss the kit median leave the plan with no row that names them.
     - high
     - No fix in the pending list, because a row for a corner no configuration names would be
       refused. The shipped-corner study will print their medians. Not built yet.
     - pending ``plan:config:candidates``
   * - V4
     - A deck that never ends runs CI to its time limit with no deck named.
     - medium
     - Fixed for the log: every ngspice run and constraint session prints its deck's path as it
       starts, so the last deck named without a result is the one that hangs. Runs keep no time
       limit, because limits are counts.
     - ``scaline/spice.py`` (``started``); no test starts a deck that never ends
   * - B1
     - The cards copy ``related_power_pin``, ``related_ground_pin`` and ``power_down_function`` from
       the kit, so a pin bound to the wrong rail in the kit would be written and driven as the kit
       says.
     - high
     - Fixed: every binding and every ``power_down_function`` is measured at each corner, the
       decks and the writer take the measured values, and a card's values are kept only for
       ``scaline rails``.
     - ``tests/procedures/test_rails.py`` (a made-up run where VPWR moves A most binds A to VPWR);
       ``tests/procedures/test_rails_sim.py``; ``scaline rails`` in CI
   * - B2
     - The truth table needs the bindings to drive its inputs, and a binding sweep needs a side
       state in which the input moves the output.
     - medium
     - The sweeps take their side states from the card's function and drive side inputs at 0 V or
       the highest rail, which needs no binding. An input that no state lets move an output stops
       the run, and the truth table checks the function afterwards.
     - ``tests/procedures/test_rails.py`` (sweeps of a shifter and of the latch)
   * - B3
     - A closed latch is bistable at DC, so a sweep of its enable can start on the level it opens
       to and never cross.
     - medium
     - The enable is swept while opening onto the other level, with the nodesets of the
       closed-latch leakage deck setting the stored level, and a sweep that never crosses is an
       error.
     - ``tests/procedures/test_rails.py`` (latch sweeps); the latch's binding run in ``make libs``
   * - B4
     - A power-down case that starts only from a low output passes ``lpflow_lsbuf_lh_isowell_4``
       with LOWLVPWR at 0 V, because X stays low, while X that was high stays at 1.80 V.
     - high
     - Every case runs from both earlier output levels.
     - ``tests/procedures/test_rails_sim.py`` (held at 0 V and left open, both earlier levels)
   * - B5
     - A rail step whose output never switches fails its delay measurement, which stops the scan as
       an error instead of ending it.
     - medium
     - Each step reads the output at a fixed time (the input's crossing plus three times the
       equal-rail delay), which always exists, and the first step, at equal rails, must pass.
     - ``tests/procedures/test_rails.py`` (step limits, scan shapes)
   * - B6
     - Each rail is raised by 10 % of its own voltage, so at the LH corner the input rail moves by
       0.14 V and VPWR by 0.18 V, and a pick by absolute shift favours VPWR.
     - low
     - No fix: the step is the one the plan states, and the margins measured are far from the
       limit (in the build listed under Rails in ``doc/report.rst``, A of isowell_4 at the LH
       corner moves by 64 mV for LOWLVPWR and by 0 mV for VPWR).
       A rail at 0 V is raised by 10 % of the highest rail, since 10 % of 0 V moves nothing.
     - ``tests/test_pg.py`` (raised rails); ``build/report/rails.txt``
   * - B7
     - At ``ff_n40C_1v95`` a DC sweep of the latch needs dynamic gmin stepping at most points, and
       the nodesets that hold a stored level fight the new level once the latch opens: one sweep
       took 23 s against 1.6 s at tt, and the latch's binding deck 8 minutes (the first
       ``ff_n40C_1v95`` build, ``scaline characterise --jobs 6`` on the working tree between
       commits 327cd89 and 1001dc6, and one sweep of its deck run alone).
     - medium
     - The latch is swept by slow ramps (10 us, one sweep step per largest time step) after a
       prelude that stores its level, with no nodesets. Its binding deck took 6.9 s at ff and 5.7 s
       at tt when run alone on two cores with the working tree that became commit 1001dc6.
     - ``tests/procedures/test_rails_sim.py`` (the ramp's point of D against a DC sweep of the open latch,
       within one sweep step)
   * - B8
     - The delay window (1 ns plus 30 ps per fF after the ramp) was sized at tt, and at
       ``ss_n40C_1v35_in1v76`` tap_1's rise at the larger loads had not reached its upper slew
       threshold by its end, which stopped the build.
     - high
     - A delay deck whose output has not crossed a threshold runs again with the settling part
       of every window doubled, at most twice. Corners whose windows suffice give the same
       results as before.
     - ``tests/procedures/test_worst.py`` (one retry, two at most, none for other errors); the
       ``ss_n40C_1v35_in1v76`` extracted build
   * - P1
     - ``.ci/run`` ran ``scaline report`` with its failure ignored, so a report that cannot run
       passed CI.
     - medium
     - Fixed: a failed report is listed with the other failures and fails CI.
     - ``.ci/run``
   * - P2
     - A ``[[fault]]`` build called ``python3 -m scaline``, so ``signoff run`` from a shell without
       the project's environment on PATH ended with the faults in error (no module ``liberty``).
     - medium
     - Fixed: every fault build calls ``.venv/bin/python -m scaline``, which signoff's copy of the
       project holds, and the README's commands name ``.venv/bin/scaline``.
     - ``signoff/ci_lpflow.toml``, ``signoff/ci_lpflow_lh.toml`` run by ``.ci/run``
   * - P3
     - ngspice runs had no bound of any kind, so a run that never ends would hold CI to its limit.
     - medium
     - Every deck template sets ngspice's own iteration counts (``itl1``, ``itl2``, ``itl4``, and
       ``itl6`` where source stepping is used), written at ngspice's defaults where the deck used
       them, and every run prints its deck as it starts (V4). Limits stay counts.
     - ``decks/*.sp``; a delay deck gives the same output with and without the written defaults
   * - E1
     - Magic writes the schematic's net names without their trailing ``#``, so the latch's
       nodesets on ``a_476_47#`` name no node in the extracted netlist.
     - high
     - The nodesets look each storage node up under both spellings and stop the run when
       neither exists.
     - ``tests/test_cdl.py`` (net names); the latch's extracted build in ``make libs``
   * - E2
     - A second simulation built from the characterisation decks repeats their faults, so a deck
       that halves every energy would pass its own check.
     - high
     - ``scaline/checks/power.py`` builds its decks from the written Liberty and the netlist alone:
       its own input edges from the library's driver waveform, its own rail sources from
       ``voltage_map`` and its own energy arithmetic, in templates of its own
       (``decks/check_leakage.sp`` and ``decks/check_energy.sp`` over ``library_header.sp``). Only
       the template filler is shared with the characterisation.
     - ``tests/checks/test_power.py``; ``scaline check`` in ``.ci/run``
   * - E3
     - A leakage or energy bound chosen after the judged run can be fitted to it.
     - medium
     - The rule (three times the largest spread of the class over the noise-floor settings) and
       the bounds are in ``doc/spec.rst`` with the noise-floor run that fixed them, and CI judges
       later builds against them.
     - ``doc/spec.rst``; ``tests/checks/test_power.py`` (bound rule)
   * - E4
     - ``scaline check`` passed a library whose arcs had no ``internal_power`` tables, judging its
       leakage alone.
     - high
     - Every arc with a ``timing_sense`` must have both ``rise_power`` and ``fall_power``, and an
       output's ``internal_power`` group without ``related_pin`` is an error.
     - ``tests/checks/test_power.py`` (missing energy tables)
   * - E5
     - A table with a row missing, or with its variables swapped, kept its middle entry and passed.
     - medium
     - The shape of every table and the variable order of its template are checked.
     - ``tests/checks/test_power.py`` (swapped variables)
   * - E6
     - The energy check read the output's level at the end of its window but never judged it, so
       a case whose output did not move could hide behind another side state.
     - medium
     - The output must end within 10 % of the level its edge goes to, and an energy that is not a
       number stops the check. The latch's prelude now follows the enable's opening edge.
     - ``tests/checks/test_power.py`` (the sample passes its own check)
   * - E7
     - The isolation gates are powered down by VPWR only because X, high before, is left above
       10 % of the swing by a floating residual (0.39 V at tt, 0.19 V against 0.18 V when the same
       deck was run at ff and 100 C).
     - medium
     - An input left open keeps the level it had, so the function is taken at that level: a gate
       whose inputs float at A=1, SLEEP=0 must hold X high, and it cannot without VPWR.
     - ``tests/procedures/test_rails_sim.py`` (open input taken at its earlier level)
   * - M1
     - The library holds no inverter. ABC's default script crashes on it, and plain ``map``
       returns netlists in which buffers stand in for the missing inverters (``one_in | sleep``
       came out as two inputiso0p_1 with the ``tt_025C_1v80`` plain library of the local build at
       commit 0ef5e8a), which every count-based check passes.
     - high
     - The flow maps with ``+strash;map,-a,-p``, and the mapped netlist must be proven equivalent
       to the RTL with each cell's Liberty function, or the library fails.
     - ``tests/checks/test_yosys.py`` (plain ``map`` fails the proof)
   * - M2
     - The CI sample had no clamp to 1, so no library that CI builds could map the isolation
       design.
     - high
     - inputiso1p_1 is back in the CI sample at every CI corner (114 s and 106 s of ngspice time at
       tt plain and extracted on two cores, in the run of commit 9dd9af6 in ``doc/design.rst``).
     - ``Makefile`` (``CI_CELLS``), ``signoff/ci_lpflow.toml``, ``scaline yosys`` in ``.ci/run``
   * - M3
     - Yosys reads a path polarity (``+=>``) as ``+=`` unless it is called with ``-specify``, and
       with ``-specify`` it refuses notifiers and ``$width``, so no model with the kit's path
       syntax could be read by Yosys at all.
     - medium
     - Paths are written without the polarity operator, which is informational only. Yosys reads
       every model without ``-specify``, with ``USE_POWER_PINS`` and as a blackbox, and any
       warning fails.
     - ``tests/checks/test_models.py`` (a ``+=>`` model fails the read)
   * - M4
     - signoff's liberty check asks every specify delay to lie within the range of the cell's
       tables in the configuration, but a model carries the plain typical equal-rail delays for
       every corner. tap_1's A to X fall (0.115 ns) lies below its two-rail typical tables (0.1264
       ns and up at the LH corner), and four cells of ``ci_lpflow_extracted`` miss because the
       extracted tables start above the plain delays at a fanout of four (``.ci/run`` of commit
       0ef5e8a).
     - medium
     - Fixed by M7. The items had stood in ``signoff/pending`` as ``tool:`` rows, but the check
       was fair and the fault was ours.
     - see M7
   * - M5
     - The documented load follows the median input capacitance of the library, so it depends on
       the cells that the library holds. The CI library of five cells gives 1.16 fF (``.ci/run`` of
       commit f843d59) and the full one 1.26 fF (the local build in ``doc/report.rst``).
     - low
     - Both medians pick the same load entry of every arc. ``ci_lpflow`` compares the models that
       CI writes with the committed ones (``[[rebuilt]]``), so a change of entry fails CI.
     - ``signoff/ci_lpflow.toml``
   * - M6
     - Icarus parses timing checks but does not run them, and prints a warning for each, so a
       check that fails on any Icarus warning could never pass the latch.
     - low
     - That one warning text is accepted, and every other line fails. The latch's checks are to be
       compared through OpenSTA's ``read_sdf`` with the crossing design.
     - ``tests/checks/test_models.py`` (a garbled or unfinished testbench fails); pending
       ``plan:view:crossing``
   * - M7
     - Every configuration named the models of the equal-rail plain library, so an extracted or
       two-rail configuration held specify delays that lie below all of its tables
       (inputiso0p_1's SLEEP to X fall at 0.109 ns against extracted tables from 0.1377 ns, in the
       ``.ci/run`` of commit 0ef5e8a).
       Fourteen ``tool:`` rows stood in ``signoff/pending`` for them, and no release could be cut.
     - high
     - One model set per rail family and flavour, each from the family's typical library, with
       the cells of that library only. Each configuration's ``verilog`` key names its own set, and
       the fourteen rows are gone. The Icarus check and the playback run on every set, an
       extracted set on the extracted netlist and a two-rail set at its own rails.
     - ``tests/views/test_verilog.py`` and ``tests/checks/test_models.py`` (each configuration names
       its family's set, a two-rail set plays back at its own rails, committed models name their
       library); signoff's liberty check of
       every configuration
   * - M8
     - The models ignored their rails: with ``USE_POWER_PINS`` and VPWR off, X still followed its
       function, where the kit's models give x.
     - high
     - Each output is x while its measured ``power_down_function`` is true or names a rail at x
       or z, and the latch loses its level while powered down. Without ``USE_POWER_PINS`` nothing
       changes.
     - the power check of ``scaline icarus``; ``tests/faults/model_power_down_dropped.patch``
       (``[[fault]]`` of ``ci_lpflow`` and ``lpflow``, and ``tests/checks/test_models.py``)
   * - M9
     - Against the kit's models in Icarus with every rail good, each level shifter passed A = z
       through as z, the latch passed D = z through while open, and with SLEEP_B at x or z and D
       unlike Q the latch kept Q where the kit gives x.
     - medium
     - Every input goes through a ``buf``, so z reads as x, and a latch with an unknown enable
       goes to x where D differs from the stored level.
     - the x check of ``scaline icarus``; ``tests/faults/model_floating_input.patch`` and
       ``model_latch_unknown_enable.patch`` (``[[fault]]`` entries and ``tests/checks/test_models.py``)
   * - M10
     - Yosys read the latch model's ``always @(notifier) stored <= 1'bx;`` as a driver of x, so a
       Yosys read of the model saw Q as the constant x.
     - medium
     - The notifier, its block and the specify block stand under ```ifndef FUNCTIONAL``, as in
       the kit's models. Each model read with ``-DFUNCTIONAL`` must be proven equal to its Liberty
       function and have no constant output.
     - the Yosys ``FUNCTIONAL`` read of ``scaline icarus``;
       ``tests/faults/model_notifier_functional.patch`` (``[[fault]]`` entries and
       ``tests/checks/test_models.py``); ``tests/checks/test_behaviour.py`` (a wrong function and a constant
       output fail)
   * - M11
     - The documented load follows the median input capacitance of the set's library, and the
       two-rail libraries hold level shifters alone, so their sets sit at about 22 fF where the
       equal-rail set sits near 5 fF (tap_1 at 20.18 fF against 3.18 fF in the plain sets of the
       full build in ``doc/report.rst``).
     - low
     - No change. One rule for every set lets each check find the entry in the set's own library,
       and no set depends on another file. ``build/report/verilog.txt`` lists every set's entries.
     - ``doc/design.rst`` (the documented entry); ``scaline icarus``
   * - Q1
     - Every file carried the kit's ``max_capacitance``, which the kit set for its own equal-rail
       corners, and at that load and the largest input slew our measured output slew passes the
       kit's ``max_transition``: tap_1's rise at ``tt_025C_1v40_in1v80`` reads 3.06 ns against
       1.51 ns, and the small gates read 1.70 to 1.79 ns at ``tt_025C_1v80`` (the full build in
       ``doc/report.rst``, Output limits and settled windows).
     - high
     - Output limits: each output's tables are judged at the largest input slew and the kit's
       ``max_capacitance``; where one passes ``max_transition``, the largest load inside is
       searched by simulation at that slew (and must hold in the written table too) and written,
       with the kit's ``max_transition`` kept. The writer judges every output again on the tables
       it writes. ``build/report/limits.txt`` lists every change with both figures.
     - ``tests/test_limits.py`` (a table just past the limit and one just inside, the worst first
       in either order, garbled tables and simulations, off-grid reads in the last interval);
       ``tests/procedures/test_worst.py`` (which tables are searched, the least load in either order);
       ``tests/views/test_liberty.py`` (a written limit just inside and just past, a garbled
       table); ``tests/procedures/test_limits_sim.py`` (second simulation of tap_1's written limit)
   * - Q2
     - The input-pin capacitance and energy decks keep the window sized at tt and had no test that
       the output settled, so an integral over a window that closes early at ``ss_n40C_1v76`` would
       be a wrong number with no error.
     - high
     - Each point of these decks reads every output one largest step before the window's end; an
       output more than 2 % of its swing from its final level runs the whole deck again with the
       settling part doubled, at most twice, and then stops the run with the deck's path.
     - ``tests/procedures/test_worst.py`` (one step outside the band runs again, one step inside runs once,
       three runs then the deck's path, a quiet output judged at its held level, a garbled end
       level); ``tests/procedures/test_pin_window_sim.py`` (ngspice: a window one doubling short runs again
       and agrees within 1 %; one still short after two doublings stops)
   * - Q3
     - ``scaline --build DIR release`` ran our checks on DIR and signoff on ``build/``, since the
       configurations name ``build/`` and signoff runs from the project's root, so a release could
       pass on a folder that was never judged by signoff.
     - high
     - The release reads the folder that the configurations name and refuses any other
       ``--build`` before it runs anything, with an error that names both folders.
     - ``tests/test_release.py`` (an empty folder is refused by name and left empty; the
       configurations read ``build/``; configurations that read two folders, none, or cannot be
       read fail)
   * - Q4
     - The missed build budget was not on the list of unmet figures.
     - medium
     - ``signoff/pending`` has a ``plan:budget:build`` row with the measured figure and its run;
       the issue that repairs the build's cost removes it.
     - ``signoff/pending``, printed by ``.ci/run``
   * - Q5
     - The delay decks retried only where the output had not crossed its slew thresholds, so an
       output that crossed them but had not settled had its charge integrated over a short window:
       tap_1's A to X rise at ``ss_n40C_1v35_in1v76`` at 1.5 ns and 0.0787 pF, on the once-doubled
       window, ends 6.6 % short of VPWR with an internal energy 44 % short of the settled one.
     - high
     - The delay decks take the same settling test as the pin decks: the output read one largest
       step before each window's end must stand within 2 % of its swing of its final level, or the
       deck runs again with the settling part doubled, at most twice.
     - ``tests/procedures/test_worst.py`` (a crossed output one step short of the band runs again, in either
       direction; one that never settles stops with its deck); ``bench/settling.py`` and its run
       in ``bench/README.rst``; the full build in ``doc/report.rst``, where tap_1's rise_power at
       the largest load of three HL files was negative before
   * - Q6
     - The runner read ``nan`` and ``inf`` as measured values, so a garbled number passed into a
       table.
     - medium
     - A value that is not finite is an error that names the deck and the key.
     - ``tests/procedures/test_worst.py`` (an end level of ``nan``, ``inf``, empty or text fails)
   * - Q7
     - With ``TERM=dumb``, as in a clean-clone run of ``.ci/run`` at commit 2c84037 under ``env -i``,
       ABC hangs inside every Yosys mapping until the 120 s time-out, so three Yosys tests failed.
     - medium
     - The mapping runs Yosys with ``TERM=xterm`` where TERM is unset or dumb.
     - ``tests/checks/test_yosys.py`` (the isolation design maps with TERM unset and with TERM dumb)
   * - W1
     - dmp_ceff_two_pole reports zero wire delay when it runs after dmp_ceff_elmore in one OpenSTA
       session, because it reuses the cached reduction.
     - high
     - One fresh session per calculator with the SPEF read anew. The flow also runs the two in one
       session and reports the order effect as a finding about the tool.
     - ``tests/sta/test_flow.py`` (two_pole fresh and after elmore on the 1000 um net)
   * - W2
     - The crossing design reads isobufsrc_8 at the CI corners, which the CI sample left out for
       time, and cutting every table into slices of a few dozen points would add a model load of
       0.27 to 0.50 s to each, a fifth to a third of a slice on a busy 2-core machine.
     - high
     - One pool for the whole build, and a pass is cut into slices only for slots that would sit
       idle, each slice at least ten model loads long. The CI sample holds isobufsrc_8 at
       ``tt_025C_1v80`` and ``ff_n40C_1v95`` plain and the fast two-rail twins. CI then takes 3323 s
       on two cores against 2700 s before the crossing flow is in, with both cores busy through the
       characterisation, so the room must come from less ngspice work.
     - ``tests/test_pool.py`` (a busy pool keeps a table whole, slices just under and past ten loads,
       no more slices than free slots); the CI runs in ``doc/report.rst`` (Cost, and Crossing
       design for the crossing flow's 51 s of a 2073 s run)
   * - W3
     - prima and ccs_ceff fall back to dmp_ceff_elmore with no message where a slew or load lies off
       the waveform axes (SLEEP_B at the wire's 0.4 ps).
     - medium
     - Every input port has an input transition on the kit's grid, and every arc's slew and load are
       checked against its table's axes, which are the waveforms' axes, before the report. A
       fall-back of prima or ccs_ceff is found per arc, from the files without waveforms and from a
       gate delay equal to dmp_ceff_elmore's, and written as a finding, never as the calculator's
       figure.
     - ``tests/sta/test_flow.py`` (an arc just past each end of its axes; a fall-back found from a
       file and from an arc's delay); the findings of every ``scaline crossing`` run
   * - W4
     - One ngspice reference per net charges an upstream slew error to the downstream stage.
     - medium
     - Each stage is simulated at the input slew that each calculator printed for its pin.
     - ``scaline/sta/flow.py`` (``stage_list``); the gap table of every ``scaline crossing`` run
   * - W5
     - An SDF written and read back by one tool annotates every arc by construction, so a dropped
       arc still counts as annotated.
     - medium
     - Expected arcs and checks derived by Scaline, read into a fresh session without the SPEF.
       Not built yet.
     - pending ``plan:view:crossing``
   * - T1
     - The twelve files ran one after another, each with its own pool, and in a file the three
       passes of isobufsrc_8's SLEEP to X fall table ran in one process each, one after the other
       (67, 128 and 125 s at ``tt_025C_1v80`` plain at commit 9f9144d), with every other job done
       and the cores 60 % busy. The latch's searches ran alone after every delay table.
     - high
     - ``scaline build`` runs every file in one pool, longest job first, with the latch's searches
       beside the other steps; a pass queued while slots sit idle is dealt over them, and a table's
       next pass is queued as soon as its previous one is in.
     - ``tests/test_pool.py`` (the longest queued job first in every order, equal costs in order,
       never more jobs than slots); ``tests/test_pool_sim.py`` (a sliced file equal entry for entry
       to the case of a build in the old order); the build profile in ``doc/report.rst`` (Cost)
   * - T2
     - A pass dealt over several decks that ran again only the slice that had not settled would mix
       points of two window lengths in one table, where a whole deck runs again as a whole.
     - medium
     - Where one slice has not settled or has not crossed a threshold, every slice of the pass runs
       again with the longer window, and each point goes back to its place in the pass.
     - ``tests/procedures/test_worst.py`` (one late slice reruns all four; five points over three decks come
       back in order)
   * - T3
     - With every file in one pool, a failure in one file left the others running for the rest of
       the build, and the error raised could be another file's cancellation instead of the cause.
     - medium
     - The first failure empties the queue, the running jobs end, and the build raises that first
       failure.
     - ``tests/test_pool.py`` (a failing file listed second is the one raised, and the other
       file's queued jobs are cancelled)
   * - T4
     - A job that fails on a dask.distributed worker could be lost or reported without its deck.
     - medium
     - The cluster runs the same job functions through the client's executor, and the job's own
       error, which names its deck, is raised in the build.
     - ``tests/test_pool_sim.py`` (a two-worker local cluster builds a small table and runs a latch
       search with the same numbers as the local pool, and a broken deck fails with its path);
       ``tests/test_pool.py`` (a scheduler that does not answer fails)
   * - T5
     - One tested point inside each cell instead of four would cut a 7 by 7 table's tested points
       from 312 to 204, and would lose refinement decisions if the data did not allow it.
     - medium
     - Not adopted. The replay of every table of the full build at commit 23aac2b on its recorded
       points finds a lost decision for each of the four choices of the point, the best of them
       on one table of 104 (``ff_n40C_1v95`` plain inputiso0p_1 A to X rise, two delay misses at
       1.01 and 1.00 of the tolerance). The four points stay.
     - ``tests/test_replay.py``; ``bench/refine_replay.py`` and its run in ``bench/README.rst``
   * - T6
     - ``scaline check`` ran one ngspice process per energy case, so model loading took most of its
       time.
     - low
     - Every energy case of a cell in a library runs in one ngspice process that alters the
       waveforms and the load between cases. The figures of five libraries of the full build
       match the old runs within 6.2e-25 J, about 2e-9 of the bound.
     - ``tests/checks/test_power.py`` (every case once and in order with its own step and load, a missing
       case's result fails with the deck)
   * - T7
     - isobufsrc_8's points cost 180 ms against 40 ms for the small gates, about half of every
       equal-rail file's delay time.
     - medium
     - No change to the method here. Its windows are longer (14.1 ns against 6.6 ns on the points
       measured, for its 0.42 pF loads) but the largest step is the window over 400, so both cells
       take about 450 steps a point, and window, time step and load range do not set the
       difference. The kit's netlist has 36 transistors (eight parallel copies of each output-stage
       device) against eight for the small gates, and each step evaluates every one. Merging the
       copies with ``m=`` brings a point from 208 ms to 34 ms and moves the largest delay by
       0.072 %, which was a method change left to the issue that took it up. Parallel devices are
       now merged with ``m=`` before a netlist is simulated (G4, G5).
     - ``bench/device_cost.py`` and its run in ``bench/README.rst``
   * - G1
     - A committed grid goes stale when a deck, rail, threshold, side state or extracted netlist
       changes, and only a release would see it: the build would keep simulating the old lines,
       and CI derives only one table again.
     - high
     - Every entry carries a sha256 digest of what its refinement read: the merged netlist, the
       deck template and the kit grid's decks with their rails, temperature, thresholds and driver
       waveform, the model files, ngspice's version, the header, the side states, the kit grid and
       the refinement and settling constants. The build computes it without simulating, and a
       changed digest stops it as a missing entry does (G3). The code of the refinement is not in
       it, so a change there is seen by ``scaline refine --check`` in ``make release`` alone.
     - ``tests/test_grid_files.py`` (the digest moves with the netlist, the template, a rail, a
       threshold, the driver waveform, the temperature, two refinement constants, the settling
       band, the model files, ngspice's version, the kit grid and the side states, and not with the
       build folder; a stale entry stops the build)
   * - G2
     - A refinement that stopped without passing is committed as a grid, and the build then
       writes the cell as passing.
     - high
     - Every entry records its status and worst miss. ``scaline refine`` exits non-zero on a table
       that did not pass, the build carries the status into the measurement so the writer leaves
       the cell out as before, and ``--check`` compares the status too.
     - ``tests/test_grid_files.py`` (a committed failing status and worst miss reach the
       measurement; refine fails on a table that did not pass; status and worst miss must agree
       in the file); ``scaline refine --check`` in ``.ci/run`` and ``make release``; the fault
       ``grid_line_dropped`` in ``signoff/ci_lpflow.toml``, caught on the line it lacks
   * - G3
     - A missing entry is refined quietly inside the build, so CI time drifts back with no
       failure.
     - medium
     - The build stops on a missing or stale entry and names the file and every such table, unless
       ``--refine-missing`` is given, which no make target passes. A file that cannot be read, or an
       entry that is not strictly ascending or lacks a kit line or the kit's ends, stops the build
       with its path.
     - ``tests/test_grid_files.py`` (every missing and stale table named with the file; a refined
       build names what it refined; garbled, unordered and short entries fail with the path)
   * - G4
     - Our own second simulations read the merged netlist too, so a mis-merge off the one arc that
       signoff compares would be seen only by signoff's bounds.
     - medium
     - ``scaline merge-check`` simulates the merged and the unmerged netlist of every cell of the
       CI sample, both flavours, at one grid point of every arc and edge at reltol 1e-6 and a
       largest step of 1 ps, and leakage in every state, and fails where a delay, slew or supply
       charge differs by more than the largest difference that a run at 1e-7 and 0.5 ps made to
       that figure of that cell. A planted fault that swaps the
       drain and source areas of one finger of isobufsrc_8's extracted netlist is a ``[[fault]]``
       entry that it catches on delay and charge. isobufsrc_8 plain's VGND charge of the A fall
       stands at its noise exactly (2.1e-18 C, commit c57119e), so that figure passes on the limit.
     - ``.ci/run``; ``tests/checks/test_merge.py``; ``tests/test_merge.py``; the fault
       ``merge_swapped_areas`` in ``signoff/ci_lpflow_extracted.toml``
   * - G5
     - ngspice's ``m=`` on the kit's BSIM4 devices is not exact for leakage at the femtoampere
       level: merging isobufsrc_8's eight SLEEP pfets moves the VPB current by 1.33 fA in one
       state (3.02307 against 3.02174 pA), where reordering the same devices moves it by 0.05 fA
       and a reltol change does not move it (the leakage decks that the merge check wrote at commit
       74f3243, run again with one group merged at a time).
     - low
     - Every DC deck (bindings, truth table, leakage and closed-latch leakage) and the leakage deck
       of ``scaline check`` read the devices as the kit lists them. The merge check reports the
       merged leakage and does not judge it.
     - ``tests/test_merge.py`` (the leakage deck includes the unmerged netlist and the delay deck
       the merged one); ``scaline merge-check`` reports the leakage difference of every cell
   * - G6
     - The DC sweep that binds tap_1's A at the LH corner ``tt_025C_1v80_in1v40`` depends on how the
       solver follows the cross-coupled pair: with the merged netlist it gives a switching point of
       0.721 V moved most by VPWR (-0.047 V), with the kit's devices 0.675 V moved most by VPWRIN
       (+0.046 V), in the measurement files of ``scaline refine --check`` at commit 410db91 and of
       ``scaline refine`` at commit 7d897e7. The other rail moved A's thresholds and power-down cases, and tap_1's two grids of
       ``tt_025C_1v80_in1v40`` plain, derived at commit 74f3243 with merged DC decks, were derived
       on it. Their digests caught them as stale once the DC decks changed. The extracted netlist
       and the other LH corners kept the kit's binding either way.
     - high
     - The DC decks read the unmerged netlist, which gives the kit's VPWRIN, and every grid was
       derived again at commit 7d897e7. The sweep itself stays path-dependent, so a binding that is decided by a
       branch of the solver is a weakness of the method that remains open: a sweep that follows
       the pair in time, as the latch's ramps do, is the likely repair.
     - ``tests/test_merge.py`` (listed miss, strict xfail: the binding on the merged netlist
       differs from the one on the kit's devices); pending ``plan:method:bindings``
   * - G7
     - ``scaline refine --check`` compared the window points of an entry as read (tuples) with the
       ones just derived (lists), so the six tables whose grid points run at a longer window were
       reported as differing in a run at commit 410db91 where their points were the same.
     - low
     - The points are compared as sets of tuples, and a difference is reported as the deck, scale
       and number of points.
     - ``tests/test_grid_files.py`` (window points as read and as derived are equal; a changed
       scale is named)
   * - L1
     - A step moved out of the one class that held every step reads or formats one value
       differently, and a table changes while every test still passes, because the tests hold
       limits and not every value.
     - high
     - The move is checked on the runs themselves. Every deck of a whole ``scaline refine`` after
       the move is byte for byte the deck of one before it, and so is every measurement file,
       library and model. A clean ``make libs`` with the own checks is compared with one before
       the move in the same way, ``scaline write`` from the measurements cached before the move
       gives the same files, and the grids derived again differ in their digests and run labels
       alone. ``doc/report.rst`` names the runs.
     - the comparisons in ``doc/report.rst`` (Layout by the method); ``tests/test_decks.py`` (the
       latch's SLEEP_B to Q delay deck against its text)
   * - L2
     - A module at the top imports a step, a writer or a check, so that data runs back and forth
       between the rooms and a change in a check reaches the characterisation.
     - medium
     - Imports run one way: the top-level modules import none of the folders, a step imports no
       writer or check, and a writer imports no step or check. The deck-header of the second
       simulations lives with the decks, where the checks took it from a check before.
     - ``tests/test_layout.py`` (every module, and an import against the rule is found both as a
       relative and as a whole name)
   * - L3
     - The move left names that hide one another: a list named ``decks`` in the grid digest hid
       the deck module, a loop variable named ``run`` in the latch's sequences hid the cell, and a
       constraint search passed a ``self`` that no longer existed.
     - high
     - Fixed. Each was found by running the moved code: the grid tests, the first whole
       refinement after the move, and a comparison of the rendered decks.
     - ``tests/test_grid_files.py`` (the digest); the latch's sequences and searches in every
       build, and ``tests/test_pool_sim.py`` (a latch search on a cluster)
   * - L4
     - A template with a value left out, or with a block that it does not have, writes a deck
       that ngspice runs with a line missing, since the block markers are comments to it.
     - medium
     - The filler refuses a missing value, a block given no list, a list for a block that the
       template does not have and a block that is not closed, and names the template.
     - ``tests/test_decks.py``
   * - L5
     - A constraint trial kept in ``decks/constraint.sp`` would run once when the session loads
       the deck, before any trial is sent.
     - low
     - The session loads the deck with both trial blocks repeated zero times, and each trial is
       the block filled and sent through the pipe.
     - ``tests/procedures/test_constraints.py`` (the loaded deck holds no trial; a hold and a
       capture trial line by line)
   * - L6
     - Every written library and model names its writer's path in its first line
       (``scaline/liberty.py``), which the move made wrong.
     - low
     - After the comparison, in a commit of its own, the first line names the writer's new path
       and the committed samples were written again. No other line of them changed.
     - ``tests/views/test_verilog.py`` (the committed models say their generator)
   * - X1
     - The per-cell files of one corner all named the same library, so an OpenSTA session that
       reads several of them warns ``library ... already exists`` for each one after the first.
     - medium
     - Each per-cell file names a library of its own, ``scaline_lpflow__CORNER__FLAVOUR__CELL``.
       The full libraries keep their names.
     - ``tests/views/test_liberty.py``; every crossing session fails on a warning
   * - X2
     - Under arnoldi and prima, report_dcalc prints the table at the net's total capacitance, not
       the delay that the timing used, so a gap read from it judges the wrong figure.
     - medium
     - The gate delay is taken from report_edges for every calculator, and report_dcalc's figure is
       kept beside it and stands only as the table's value at the lumped load.
     - the finding line and the arc tables of ``build/report/crossing.txt``
   * - X3
     - With the second-simulation header's options (trapezoidal steps, abstol 1e-16), the stage
       deck of isobufsrc_8 with A and SLEEP high stops with ``Timestep too small`` at its first step.
     - medium
     - The stage deck sets the delay decks' gear integration and tolerances over the header's.
     - the crossing run in CI (isobufsrc_8's stage deck on both sides)
   * - X4
     - ``set_load`` refuses an edge on a net, and the refined ``cell_rise`` and ``cell_fall`` tables
       of one arc have different grids, so one load cannot land on both middle entries.
     - low
     - The binding entry is the middle one that both tables share, which is a point of the kit's
       grid.
     - ``tests/sta/test_flow.py`` (every lookup lands on its entry)
   * - X5
     - OpenSTA keeps one wire delay and slew per load pin, the worst over the arcs that drive it,
       so a reference of one arc does not match it.
     - medium
     - Those figures are set against the worst of the arcs' references (the latest on max, the
       earliest on min); gate delays stay per arc.
     - ``tests/sta/test_flow.py`` (the worst kept in either order, on each side)
   * - X6
     - The nets came from a set, so the SPEF and the report listed them in another order on each
       run.
     - low
     - The nets follow the netlist's ports and then its wire declaration.
     - ``tests/sta/test_design.py`` (the order of the nets)
   * - Y1
     - A driver waveform that starts at the input's crossing makes OpenSTA 3.1.0's prima early. In
       the probe that found it (inputiso0p_1 alone at ``tt_025C_1v80``, into a lumped 9.2 fF net)
       prima gave 84.8 ps where dmp_ceff_elmore gave 142.5 ps, and a vector that started with no
       current gave every delay as the negative reference time.
     - high
     - Each vector starts where the output has moved 0.5 % of its swing. The same probe then gave
       145.7 ps.
     - ``tests/procedures/test_ccs.py`` (the first sample at 0.5 %, a coupling dip left out); the
       prima figures of every ``scaline crossing`` run
   * - Y2
     - A PWL current source holds its first value from time 0, so ngspice driven by a vector charged
       the load from the start and crossed 70 ps too early.
     - medium
     - The driven deck holds 0 A until the vector's first sample.
     - ``tests/checks/test_waveforms.py`` (a square pulse crosses at the hand-calculated time)
   * - Y3
     - A measurement cached before the currents were recorded writes a library without waveforms,
       on which prima and ccs_ceff fall back without a message.
     - medium
     - The writer leaves out the vectors that a measurement does not hold, and ``scaline
       waveforms`` fails on every library without them, in CI and in ``make release``.
     - ``tests/views/test_liberty.py``; ``tests/checks/test_waveforms.py`` (a library without
       waveforms fails)
   * - Y4
     - The delay deck's text changed, so the digest of every committed grid changed and every build
       would have stopped.
     - low
     - The grids were derived again at 7ee9209 on a clean checkout. Only the digests and run labels
       changed; every index, status and worst miss is as before.
     - ``scaline refine --check`` in ``.ci/run``; ``git diff`` of ``grids/`` at 3db67ed
   * - Z1
     - The shifters' rising X energy at the largest slew and load missed the 3.0e-16 J bound:
       windows ended short, steps grew with load.
     - high
     - Subtract the load's charge within the window; cap the step at 3 ps.
     - ``tests/checks/test_far_energy.py``
