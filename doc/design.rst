Scaline design
==============

Scaline characterises the sky130_fd_sc_hd lpflow isolation cells and level shifters with ngspice,
from the kit's own netlists, and writes Liberty with the low-power attributes and a Verilog model of
each cell. This page describes what is built today: the chain from the kit's netlist to a
signed-off Liberty file for the six cells (the isolation gates ``lpflow_inputiso0p_1``,
``lpflow_inputiso1p_1`` and ``lpflow_isobufsrc_8``, the isolation latch
``lpflow_inputisolatch_1``, and the level shifters ``lpflow_lsbuf_lh_isowell_4`` and
``lpflow_lsbuf_lh_hl_isowell_tap_1``) at the corners below, from the kit's netlists (plain) and
from its extracted layouts (extracted), the Verilog models and their checks, the Yosys mapping
of two small designs, and the crossing design timed in OpenSTA against ngspice. Everything else of
the plan stands in ``signoff/pending``.

Flow
----

``scaline characterise`` works on a list of cells at one corner and one flavour, and ``scaline
build`` on every file of the plan at once (see Build pool below). Each file runs these steps, each
a set of independent ngspice jobs that a pool of workers executes:

1. The kit check looks for all six cells of ``plan.toml`` in the kit's SPICE, CDL, Verilog model
   and in the Liberty of every shipped corner. A missing kit or cell stops the run with a list of
   what is missing.
2. The kit header is parsed once with liberty-parser and cached in
   ``build/kit_header.CORNER.json``.
3. The cell's subcircuit is copied from the kit's SPICE netlist (or converted from its CDL, see
   below) into its run folder, and every device model it names must resolve in the model include
   set (design review R10). Parallel devices are merged into one with ``m=`` for the transients,
   and the DC decks read the devices as the kit lists them (see Merged devices below).
4. DC sweeps of every input, with each rail raised in turn, give each signal pin's
   ``related_power_pin`` and ``related_ground_pin`` (see Rails below). Every later deck drives
   and judges a pin by these measured rails.
5. A DC truth table gives the function, and from it each arc's ``timing_sense`` and ``when``.
6. Leakage is measured per input state and per rail.
7. Transients with one primary rail at 0 V give ``power_down_function``, and at an equal-rail
   corner the level shifters' rails are stepped down to find their lowest working rails.
8. Input capacitance and the internal energy of input pins are measured.
9. Delay, slew and internal energy are simulated on each table's refined grid, committed in
   ``grids/`` (see Committed grids below). ``scaline refine`` derives those grids from the kit's
   grid, refining until interpolation holds between the grid lines.
10. The measurements are cached in ``build/measure/CORNER/FLAVOUR/CELL.json``, and the Liberty
    writer turns them into ``build/lib/FLAVOUR/``. The Verilog model sets of the flavour are
    written from the typical library of each rail family into ``build/verilog/FLAVOUR/CORNER/``
    (see Verilog models below).

``scaline write`` repeats only the last step, so a writer change (or a writer fault) costs a
second, not a characterisation.

Layout
------

The package follows the method. Each step of the method is one module under
``scaline/procedures/``: it turns a cell at one corner and flavour into ngspice jobs for the pool
and reads their results back into the cell's measurement. ``scaline/characterise.py`` holds only
the order of the steps and the build of every file in one pool, which is the list in Flow above.

=========================  =================================================================
folder                     modules
=========================  =================================================================
``scaline/``               kit reading (``kit.py``), cell cards (``cards.py``), netlists
                           (``netlist.py``), grids (``grid.py``, ``grid_files.py``), logic,
                           units, the plan, the ngspice runner and its pipe-mode session
                           (``spice.py``), the worker pool, the deck builder (``decks.py``),
                           the rules that judge rail bindings and power-down (``pg.py``) and the
                           output-limit search (``limits.py``)
``scaline/procedures/``    ``cell.py`` (one cell under characterisation, its run folders and
                           the runs that settle), ``truth.py``, ``rails.py``, ``leakage.py``,
                           ``capacitance.py``, ``energy.py``, ``delay.py`` (the tables on their
                           grids and the output limits), ``constraints.py``
``scaline/views/``         ``liberty.py`` and ``verilog.py``, the writers
``scaline/checks/``        our second simulations and tool runs: ``power.py`` (``scaline
                           check``), ``constraints.py`` (``scaline check-constraints``),
                           ``models.py`` and ``behaviour.py`` (the Icarus check and the
                           playback), ``yosys.py``, ``merge.py`` (``scaline merge-check``)
``scaline/sta/``           the crossing design's flow (``scaline crossing``): ``design.py`` (the
                           netlist, the wire table and the RC networks), ``spef.py``,
                           ``crossing.tcl`` (one OpenSTA session), ``reports.py`` (its readers),
                           ``stages.py`` (the ngspice references), ``flow.py`` and ``report.py``
``scaline/`` (commands)    ``characterise.py``, ``release.py``, ``replay.py``, ``cli.py``
=========================  =================================================================

Imports run one way. The top-level modules import none of the folders, a procedure imports no
view or check, and a view imports no procedure or check. A check may read a view (the models
check reads the written library with the Verilog writer's reader). The crossing flow may read the
views and the checks (the stage references build their stimuli as the power check does), and no
check imports it. ``tests/test_layout.py``
holds the package to these rules, and the tests are laid out as the code they test is.

Corners
-------

A corner and flavour pair is delivered only where the kit median can pass, so that a release can be
cut (design review S1). The equal-rail corners repeat shipped corners of the kit, and the two-rail
corners put a level shifter's input rail on the switched rail, which follows the kit's
low-voltage corners at ss and ff. ``plan.toml`` lists each corner's flavours and cells, and
``scaline characterise`` refuses a pair or a cell that it does not list.

=========================  =======  ========  =========  ===========  ==========  ==============
corner                     process  temp (C)  VPWR (V)   input (V)    flavours    cells
=========================  =======  ========  =========  ===========  ==========  ==============
``tt_025C_1v80``           tt       25        1.80       1.80         both        all six
``ss_n40C_1v76``           ss       -40       1.76       1.76         extracted   all six
``ff_n40C_1v95``           ff       -40       1.95       1.95         plain       all six
``tt_025C_1v80_in1v40``    tt       25        1.80       1.40         both        both shifters
``ss_n40C_1v76_in1v35``    ss       -40       1.76       1.35         extracted   both shifters
``ff_n40C_1v95_in1v56``    ff       -40       1.95       1.56         plain       both shifters
``tt_025C_1v40_in1v80``    tt       25        1.40       1.80         both        tap_1
``ss_n40C_1v35_in1v76``    ss       -40       1.35       1.76         extracted   tap_1
``ff_n40C_1v56_in1v95``    ff       -40       1.56       1.95         plain       tap_1
=========================  =======  ========  =========  ===========  ==========  ==============

The typical corners are delivered in both flavours, because both pass the kit median there. At ss
the plain netlists sit on the limit (the floor measured for the plan, in its Corners section, is 25.6 % against 25 %), while the extracted
ones pass easily, and at ff it is the other way round (15.4 % extracted against 10 %), so each of
those corners is delivered in the flavour that passes. The two-rail corners follow the flavours of
their equal-rail corner, whose kit header they take. That is twelve Liberty files, and
``make libs`` builds all of them.

What is read from the kit
-------------------------

The kit's Liberty of the corner supplies the header and each cell's settings. No table value of
the kit reaches our output.

============================  ==============================================================
from the kit header           units, thresholds, ``slew_derate_from_library``, the normalized
                              driver waveform, table templates, operating conditions
from the kit's cell group     ``area``, ``cell_footprint``, each arc's ``index_1`` and
                              ``index_2``, ``max_capacitance``, ``max_transition``, the input
                              power grid
from the corner table         ``nom_voltage``, ``nom_temperature``, the operating conditions'
                              name, voltage and temperature, and every ``voltage_map``
from the cell card            pins, pg pins with ``pg_type`` and ``voltage_name``, class,
                              enable pin and active level, intended function
============================  ==============================================================

The corner table is ``plan.toml``. Its ``kit`` field names the equal-rail kit corner whose header
a corner takes over, so the two-rail corners will use the header of their equal-rail twin while
writing every voltage from the table.

Cell cards
----------

A card in ``cells/`` holds what the kit's views say about a cell, and every value cites the view
and group it was read from, for example::

    [function]
    X = { value = "A & !SLEEP", source = "Verilog model, module sky130_fd_sc_hd__lpflow_inputiso0p_1: not0, and0" }

The card's function is only the intent. The function that is written is checked against the
transistors first, and a vector that differs stops the run with that vector.

Isolation latch
---------------

``lpflow_inputisolatch_1`` is transparent while SLEEP_B is high (Q follows D) and holds Q while
SLEEP_B is low. A closed latch is bistable, so no DC analysis can tell what it does, and the
latch is handled in four places.

Function and arcs
    The DC sweep covers only the open rows (SLEEP_B=1) and must give Q=D. The rest comes from four
    transient runs in one ngspice process. Each run opens the latch at one level, loads the other
    level or the same one, closes the latch, moves D to the other level and opens the latch again,
    and Q is read at the end of every 2 ns step. Q must follow D in every open step and keep its
    level in every closed one, or the run stops with the step. In a step that keeps Q's level, Q may
    not move by 10 % of its swing at any time, so a glitch that recovers stops the run too. The arcs
    are derived from the steps in which one input moved: D moves Q on both of its edges, but only
    while SLEEP_B is high, which gives a combinational, positive unate arc whose ``when`` is
    SLEEP_B. SLEEP_B moves Q only on its rising edge and in both directions, which gives
    ``rising_edge``, ``non_unate``. The card's latch group (``IQ``, ``IQ_N``, enable SLEEP_B,
    data_in D) is written only after these runs agree with it.

Stored state in transients
    Every transient that starts with the latch closed begins with a prelude of 1 ns. The latch
    opens at the operating point with D at the level it must hold, SLEEP_B falls at 0.2 ns, and D
    moves to its start level at 0.6 ns. The measured edge then follows, and every measurement and
    charge integral starts after the prelude. The SLEEP_B arc is simulated with the latch holding
    the level opposite to D, and the input energy of SLEEP_B with the latch holding D's level.

Leakage
    There are six states: two open ones (Q=D) and four closed ones (every D and stored Q). A closed
    state is an operating point with nodesets on the two nodes of the storage loop, which the card
    names from the kit's SPICE netlist (``a_476_47#`` is ``IQ_N`` and ``a_629_21#`` is ``IQ``).
    The nodesets only steer the first iterations, and Q must settle at the stored level or the run
    stops. We tried two other ways first. A DC sweep that closes the latch and then moves D lands
    on either level from one point to the next, and a long transient keeps its floating nodes
    charging for far longer than 2 us. In a scratch build made just before commit 1034eea, its end
    currents for the state !D&!SLEEP_B&!Q gave 12.55 pW against 8.27 pW from signoff's operating
    point (``signoff run signoff/ci_lpflow.toml --only arcs`` on that build), which failed signoff's
    leakage item.

Constraints
    ``scaline/procedures/constraints.py`` finds ``setup_falling`` and ``hold_falling`` of D against
    SLEEP_B on the kit's 3 by 3 grid (SLEEP_B slew by D slew, both edges of D), and
    ``min_pulse_width`` of a high pulse on SLEEP_B for the kit's three slews. Every search is a
    bisection in one ngspice process in pipe mode: the deck is loaded once and each trial, a block
    of ``decks/constraint.sp`` with its ``alter`` lines, is sent to it. Q drives 1 fF in every
    trial.
    Both ends of the bracket (2 ns on either side of the closing edge, or a pulse of 3 ns and the
    narrowest full-swing pulse) are simulated first and must differ, and 12 halvings follow, so a
    written value is within 1 ps of the boundary (0.98 ps for setup and hold, and at most 0.73 ps
    for the pulse width).

    A pulse is a rising ramp and a falling ramp of the library's driver waveform at the given slew,
    and its width runs from one 50 % point to the other. A pulse narrower than its own ramp never
    reaches the rail, so the narrowest pulse we try is one ramp wide (slew / 0.6 with the kit's
    20 % to 80 % thresholds). Where that pulse already captures, its width is written and the table
    records that the full swing set it. At the kit's slews of 0.5 ns and 1.5 ns this gives 0.8333 ns
    and 2.5 ns, and in the build of ``doc/report.rst`` only the 10 ps entry is set by the latch.

    Each trial ends with Q's level read 3 ns after the last edge and Q's last crossing of its delay
    threshold, where it crossed. A setup or pulse trial is captured in time when Q reached the new
    level and its delay from D's 50 % point (from SLEEP_B's rising 50 % point for a pulse) is within
    the kit's ``violation_delay_degrade_pct`` (10 %) of the delay at the passing end of the bracket.
    It is captured late when Q got there later, and not captured when Q did not reach the new level.
    Only captured in time passes. A hold trial passes when Q stayed within 10 % of its swing from
    the stored level for the whole trial, a glitch during the closing edge included. A failed solve
    or a missing level reading is an error, and a missing crossing is one only where Q reached the
    new level. The pulse width is the wider of the two data levels.

    ``scaline check-constraints`` is our own check of what was written. It reads the values back
    from the written library, and for the middle entry and one entry off the diagonal of every setup
    and hold table it starts a new ngspice session and simulates the trial at the written value and
    one bisection step past it. The written value must pass and the one past it must fail. A pulse
    width table is checked at an entry that the latch sets (the middle one where it can be). The
    off-diagonal entry is there because a transposed table keeps its middle entry. ``make libs``
    runs the check, so CI does.

Isolation gate with a strong clamp
----------------------------------

``lpflow_isobufsrc_8`` is characterised as the other isolation gates are. Its tables reach 0.42 pF,
and the SLEEP arcs bend in both axes, so refinement adds points in both axes there.

Level shifters
--------------

The two level shifters take their input on a rail of their own and drive X from VPWR.

=====================================  ==========  ==========  ====================  =========
cell                                   input rail  type        netlist               corners
=====================================  ==========  ==========  ====================  =========
``lpflow_lsbuf_lh_isowell_4``          LOWLVPWR    LH          kit CDL, converted    equal, LH
``lpflow_lsbuf_lh_hl_isowell_tap_1``   VPWRIN      HL_LH       kit SPICE (no VNB)    equal, LH,
                                                                                     HL
=====================================  ==========  ==========  ====================  =========

The kit's SPICE netlist of ``lpflow_lsbuf_lh_isowell_4`` cannot be simulated. The cell is double
height and its VGND is drawn in two labelled pieces, and the SPICE netlist gives the lower piece a
net of its own (``a_424_82#``), so nothing ties the output stage's nfets to ground and X never
falls below about 0.45 V. The truth table stops on it (A=0, X at 0.428 V at tt_025C_1v80 in a run
of that truth deck at commit 39ef9b2), and
``tests/test_cdl.py`` runs that case. The CDL netlist of the same cell joins the two pieces, so
the card names the CDL and ``scaline.netlist.cdl_to_spice`` converts it. Each M line becomes an X
line on the kit's device subcircuit (``pfet_01v8_hvt`` becomes ``sky130_fd_pr__pfet_01v8_hvt``).
Every parameter that the device subcircuit takes is kept (``w``, ``l``, ``m``, ``mult``, ``sa``,
``sb``, ``sd`` and the like), and the CDL's layout notes (``area``, ``perim``, ``topography``) are
dropped. Any other element or parameter stops the conversion. Note that ``sa`` and ``sb`` switch
on the models' stress terms, which lower an nfet's current by about 6 % at these sizes, so they
matter. One operating point of a 0.65 by 0.15 um nfet at tt and 27 C with 1.8 V on gate and drain,
run once while the converter was written, gave 278 uA with the CDL's ``sa``, ``sb`` and ``sd``
against 295 uA without. signoff is configured the same way: its cell entry names the kit's CDL as the schematic,
with ``joined = ["VGND"]``, and each side converts the kit's file itself.

A two-rail corner sets the input rail apart from VPWR. The LH corner ``tt_025C_1v80_in1v40`` puts
the input rail at 1.40 V under VPWR at 1.80 V, for both cells. The HL corner
``tt_025C_1v40_in1v80`` puts VPWR at 1.40 V under VPWRIN at 1.80 V, for tap_1 alone, because one
cell name can carry only one rail pair in a design (design review R2). VPB follows VPWR and the
grounds sit at 0 V. A two-rail corner takes its header, grids and limits from the kit corner of
the same process and temperature at equal rails (``kit`` in ``plan.toml``), and every voltage
from the corner table.

The input is driven between 0 V and its own rail, and its thresholds are fractions of that rail,
while X's thresholds are fractions of VPWR. The truth table judges each output level against the
rails that its deck applied, which the deck prints beside the level. Leakage has one
``leakage_power`` group per input state and per non-zero rail, so VPWR, VPB and the input rail
each get their own, with ``related_pg_pin``.

Extracted flavour
-----------------

The extracted flavour characterises the kit's layouts as Magic extracts them, with capacitance
only. ``scaline extract`` runs ``signoff extract`` on ``signoff/lpflow_extracted.toml`` and keeps
``build/extracted/CELL.spice``, the very netlists that signoff simulates when a configuration sets
``parasitics = "c"``. isowell_4 is extracted with VGND joined and matched against the kit's CDL, as
in the plain flavour. ``scaline characterise --flavour extracted`` takes these netlists through the
same netlist step as the plain ones, so every device model must resolve before a run. The
extracted netlists are build products and are not committed, and a missing one stops the run with
the command that makes it.

Magic writes the schematic's net names without their trailing ``#``, so the latch's storage nodes
(``a_476_47#`` in the kit's netlist) are looked up under either spelling when the nodesets are
written. The libraries go to ``build/lib/extracted/``, and the first line of each file names the
netlists it was measured on.

Rails
-----

We measure the pg data of every cell instead of copying the kit's. The cards keep the kit's
``related_power_pin``, ``related_ground_pin`` and ``power_down_function`` only so that
``scaline rails`` can compare them with what was measured. The limits of these runs are in
``doc/spec.rst``.

The binding deck (``decks/binding.sp``) sweeps each input from 0 V up to 1.1 times the highest rail
and back, in a side state where the input moves the output. The side states come from the card's
function, because the truth table itself needs the bindings to drive its inputs. Side inputs sit
at 0 V or at the highest rail, so only the raised rail moves between sweeps. The sweeps are
repeated at nominal rails and with each pg pin raised by 10 % in turn, all in one ngspice process
(``alterparam`` and ``reset``). The switching point is where the output passes midway between the
levels at the two ends of its sweep. The power rail that moves it most, by twice as much as the
next, is the input's ``related_power_pin``, and the ground rail chosen the same way is its
``related_ground_pin``. The output's high and low levels at the sweep ends name its own rails by
the same rule. An undecided pick stops the run and names the pin.

The latch is swept by slow ramps (10 us from 0 V to the top, so the input moves one sweep step per
largest time step) instead of DC sweeps, because at -40 C a DC sweep of the latch needs gmin stepping
at most points. Its enable is ramped while the latch opens onto the other level, after a prelude
that opens it with the data at the stored level, closes it and then moves the data.

The power-down deck (``decks/power_down.sp``) takes one primary power rail from nominal to 0 V
over 1 ns and reads each output 200 ns later. Every input comes through a switch, so an input on
the dead rail can be held at 0 V or left open. Each case starts from both output levels, because a
cross-coupled stage can hold either. For example, ``lpflow_lsbuf_lh_isowell_4`` keeps X high with
LOWLVPWR at 0 V and A at 0 V when X was high before, and low when it was low, so the input rail
powers X down. The isolation gates' X, high before VPWR goes, is left a few hundred millivolts
up, where the output pfet stops conducting (the levels are in ``doc/report.rst``). ``power_down_function`` names the rails that power the
output down, the inputs' rails first, then the output's own, and ends with the output's related
ground as the kit writes it, for example ``(!LOWLVPWR+!VPWR+VGND)``.

At an equal-rail corner the level shifters are also scanned in 0.05 V steps
(``decks/rail_scan.sp``). The LH scan takes the input rail down from VPWR, and for tap_1 the HL scan
takes VPWR (with VPB) down under VPWRIN at the corner's voltage. Every step checks the DC levels at
each input vector and, after each input edge, reads the output at the input's crossing plus three
times its delay at equal rails. That delay is measured first at the middle entry of the kit's grid
with the ordinary delay deck. A read at a fixed time always exists, so a step whose output never
switches fails the step rather than the measurement. The first step, at equal rails, must pass,
and the last step that passes before the first that fails is the lowest working rail. The ends of
the kit's ``input_voltage_range`` and ``output_voltage_range`` are checked by the same rule. The
two-rail corners do not repeat the scan, because it sets both rails itself.

``scaline rails`` writes ``build/report/rails.txt`` from every cached measurement: the kit's value
against the measured one for each pin, the levels that an output keeps when it is powered down,
the lowest working rails and the checks at the range ends. A disagreement with the kit is listed
as a finding there and does not stop the build. The library carries the measured value, and
signoff's logic and liberty checks judge it.

Decks
-----

The deck templates are in ``decks/``, one per kind of measurement, and each holds the whole SPICE
text of its run: the header, the analyses, every ``meas`` and the line that prints a point.
``scaline/decks.py`` fills in values and repeats blocks, and nothing else. A value is written
``${name}`` (ngspice's own ``$&name`` and ``$name`` pass through), and the lines between
``*{ point`` and ``*} point`` are written once for each point, with the point's values over the
deck's. Blocks nest, so ``delay.sp`` repeats a charge ``meas`` per rail inside each point. A line
``*< header.sp`` reads in the shared header (models, rails, netlist, cell, input drivers and output
loads), and ``*< thresholds.sp`` the delay and slew thresholds. None of these markers reaches the
deck that ngspice reads. A missing value, a block given no list and a list for a block that the
template does not have are errors that name the template.

===================  ========================================  ===============================
template             analysis                                  result per point
===================  ========================================  ===============================
``binding.sp``       ``dc`` sweep per input, rail setting      switching point, output levels
                     and direction                             at the sweep ends
``truth.sp``         ``op`` per input vector                   output voltages
``leakage.sp``       ``op`` at gmin 1e-15 per input state      current of every rail and input
``delay.sp``         ``tran`` per (slew, load), through alter  delay, slew crossings, charge
                                                               drawn from every rail
``capacitance.sp``   ``tran``, one rise and one fall           charge into the input pin
``energy.sp``        ``tran`` per slew, rise and fall          charge drawn from every rail
``power_down.sp``    ``tran`` per rail, input case and         output voltage 200 ns after the
                     earlier output level                      rail reached 0 V
``rail_scan.sp``     ``op`` per input vector and ``tran`` per  output voltages, output at the
                     input edge, per rail step                 delay bound
``hold_leakage.sp``  ``op`` per data and stored level of a     current of every rail and input
                     closed latch
``sequence.sp``      ``tran`` per input sequence of a latch    output levels at each step's end
``constraint.sp``    one ``tran`` a trial, sent through the    Q's level at the end and its
                     pipe once the deck is loaded              crossing, or its farthest swing
===================  ========================================  ===============================

The second simulations have templates of their own, ``check_leakage.sp``, ``check_energy.sp`` and
``playback.sp``, which read ``library_header.sp`` instead of ``header.sp``. Every voltage, the
temperature and the thresholds in them come from the written library, never from the
characterisation's decks, so that a fault in those shows as a miss in the check.

The decks include the same model set that signoff's decks use: ``libs.tech/combined/continuous``
with the corner's ``parameters_fet_PROCESS.spice``, ``combined/corners/PROCESS.spice`` with its
``specialized_cells.spice`` (where ``special_nfet_01v8`` is defined) and the typical rescap files.

Each pg pin is one ``.param`` (``VPWR``, ``VGND``, ``VPB``, ``VNB``), and its source is written
from it. Each signal pin gets ``lo_PIN`` and ``hi_PIN`` from its measured related ground and power
pins,
and every threshold of that pin (delay, and the slew thresholds) is a ``.param`` computed from
them, then handed to the control block through ``.csparam``. An input is driven by a normalized
source (0 to 1) scaled into its rail by a B source, so the driver level follows the rail
parameter and the stimulus can still be changed with ``alter``. Note that a deck fault that binds
one rail's parameter to another therefore moves the supply, the logic levels and the thresholds
together, and the run completes (design review R8).

All points of one arc, edge and side state in one refinement pass share one ngspice process, so the
model load (0.27 s to 0.50 s in the runs of ``bench/point_cost.py`` listed in ``doc/report.rst``) is
paid once per deck and pass. The input edge is the library's normalized driver waveform interpolated
at the slew. The transient runs for the edge plus 1 ns plus 30 ns per pF of load, with the largest
step one four-hundredth of that and at most 3 ps, so that the step does not grow with the load. Each
point's window ends one largest time step before the run's end: every rail's charge is integrated up
to there and the output is read there. Where an output has not crossed its thresholds by the end of
the window (the HL shifter at ``ss_n40C_1v35_in1v76``, where VPWR is 1.35 V at -40 C, is the case
met so far), or stands more than 2 % of its swing away from its final level there, the whole deck
runs again with the settling part of every window doubled, at most twice, and after that the run
stops with the deck's path. A point is never dropped, and no charge is integrated over a window that
ends with the output more than 2 % away from its level: in that HL case the doubled window let X
cross both slew thresholds and still end 6.6 % short of VPWR, where the supplied charge was 5.7 %
short of the settled run's and the internal energy 44 % short (``bench/settling.py``, its run in
``bench/README.rst``; design review Q5).

Runner
------

Every job gets its own run folder under ``build/run/CORNER/FLAVOUR/CELL/JOB/`` with its deck, a
``.spiceinit`` (``set num_threads=1``) and its log, and ngspice runs with ``OMP_NUM_THREADS=1``.
Each deck has ``.option seed=1``. The worker pool runs as many ngspice processes as ``--jobs``
says, and there is no time limit on a run.

Each point prints one line, ``scaline point=N key=value ...``. A value that is missing or not a
number (a failed ``meas``, a threshold never crossed), a point that is missing or out of range, a
non-zero exit and any of ngspice's convergence messages are errors that name the deck. No value
is defaulted and no point is dropped.

Build pool
----------

``scaline build`` characterises every file of the plan, or of a sample that the plan names (CI's
is ``ci``), in one worker pool, and ``make libs`` and ``make ci-libs`` call it. Each file runs the
steps above in a thread of its own, and every ngspice run of every file goes through one queue. A
job starts when a slot is free, and the queued job with the largest estimated cost goes first. The
jobs of the steps before the delay tables are short and gate the rest of their file, so they go
ahead of every delay deck. A delay deck's cost is its points times 5 ms for each transistor of the
cell, which matches the profile of commit 9f9144d (40 ms a point for the eight transistors of the
isolation gates, 180 ms for the 36 of isobufsrc_8). The latch's setup, hold and pulse-width
searches are queued once its truth table and sequences are in, and run beside the other steps of
every file. Kit headers that are not cached yet are parsed side by side before the pool starts.

A pass of a table is one deck per side state and input edge, as before, unless slots would sit
idle. When a pass is queued while some slots are free that no running or queued job will fill,
its points are dealt over that many decks, each in a run folder of its own (``..._part2`` and so
on), as long as each deck keeps at least ten model loads of work (5 s at 0.5 s a load). On a busy
2-core machine nothing is cut, and a large table spreads over the idle slots at the end of a build
(design review W2). A table's next pass is queued as soon as its previous pass is in. A point's
values do not depend on the deck it runs in, because each point alters every source and the load
and finds its own operating point, so a sliced build writes the same numbers. Where one slice of a
pass has not settled, every slice of it runs again with the longer window, as the whole deck would.
``tests/test_pool_sim.py`` builds tap_1 at ``tt_025C_1v40_in1v80`` on its committed grid with three
workers, with its points costed ten times over so that they cut its decks into slices, and compares
it entry for entry with the committed case, and its Liberty file with the committed sample. The case
came from the CI sample's build at commit 3db67ed, and its figures other than the output currents
equal those that the refining build of ``scaline refine`` at commit 7d897e7 measured. A build from committed grids runs the grid points in other decks than the
refinement did, and a grid point whose refinement deck needed a longer window starts at that window
(``windows`` in the grid file), so it writes the same numbers.

The pool feeds a ``concurrent.futures`` executor, local threads by default. ``--scheduler
ADDRESS`` (``make libs SCHEDULER=tcp://HOST:8786``) hands the same jobs to a dask.distributed
cluster through the client's own executor. The slots are then the cluster's worker threads, and
each worker must run one ngspice a thread and see the kit and the build folder at the same paths.
A job that fails on a worker raises its error, with the deck's path, in the build, as it does
locally. The first failure empties the queue and stops the build.

``scaline build`` writes ``build/report/build_profile.txt``: the wall time of the pool and of each
step, the seconds of jobs, the busy share of the slots and the processor time of ngspice.
``bench/build_profile.py`` runs a build and keeps that profile (``bench/README.rst``).

Committed grids
---------------

The refined grids are part of the design, so they are committed as data. ``grids/`` holds one
TOML file per Liberty file of the plan (``grids/tt_025C_1v80__plain.toml`` and so on), written by
``scaline refine``, with one entry per cell, arc and output edge. An entry gives the Liberty tables
it sets (``cell_rise``, ``rise_transition`` and ``rise_power``, say), the refined ``index_1`` in ns
and ``index_2`` in pF, the table's status and worst miss, the passes and tested points it took,
the window scale of any grid point whose deck had to run with a longer settling window, and a
sha256 digest of everything its refinement read. The first line of each file names the run that
derived it. The numbers are written as Python's ``repr`` of the float, the shortest text that
reads back as the same value, so a build simulates exactly the points that the refinement did
(the Liberty writer prints them to ten digits).

The digest covers the netlist after merging (comments dropped), the delay deck template, the delay
decks of the kit grid for every side state and input edge of the arc with the model and netlist
paths taken out (so the rails, temperature, thresholds, driver waveform, window and measurement
lines are in it), the contents of every model file the include set reads, ngspice's version, the
header's attributes, units and driver waveform, the side states, the kit grid, and the constants of
refinement and settling. It is computed from the truth table and the bindings, without simulating
a table. It does not cover the code of the refinement itself (``scaline/grid.py`` and the settling
rule), so a change there is seen only by ``scaline refine --check``, which ``make release`` runs on
every file.

``scaline build`` and ``make libs`` read the file of each Liberty file, compute each table's
digest, and simulate the grid points alone. The status is carried into the measurement, so a
table that did not pass leaves its cell out of the library as a refining build would. A table
with no entry, or whose digest differs, stops the build before any table is simulated, and the
error names the file and every such table. The files are checked as each reaches its tables, and
the first file to fail stops the others, so a change that touches every digest is named in one
file. ``--refine-missing`` refines those tables in the build
instead, names them, and writes the file with their grids into ``build/grids``. No make target
passes it, because a quiet fallback would let CI drift back to refining every table (design
review G3). A file that cannot be read, or an entry whose lines are not strictly ascending or lack
a kit line or the kit's ends, stops the build with its path.

``scaline refine`` runs the refinement below, unchanged, from the kit's grid: the build of the
files asked with every table refined, writing the views as ``scaline build`` does and then the
grid files. It exits non-zero on a table that did not pass, after writing its entry (design review
G2). ``scaline refine --check`` derives the grids the same way and compares them with the
committed ones, naming each table and the grid lines, status or digest that differ, and writes
nothing into ``grids/``. ``--corner`` with ``--flavour``, ``--cells`` and ``--table
CELL/PIN-OUT/EDGE`` narrow the run to part of a file, and then only the steps that the tables
need (bindings, truth tables and leakage) run and no view is written. ``make grids`` refines every
file into ``grids/``, ``make release`` checks every file before it signs anything off, and CI
checks ``lpflow_isobufsrc_8/SLEEP-X/fall`` at ``tt_025C_1v80`` plain, a table that took two
refinement passes.

Merged devices
--------------

The kit's netlist of isobufsrc_8 lists every finger of its output stage as a device of its own,
and each time step evaluates every device, so its points cost several times the small gates'.
Before a netlist is simulated, devices with the same model, the same gate and bulk nets, the same
drain and source nets (either way round, with ``ad`` and ``as``, ``pd`` and ``ps``, ``nrd`` and
``nrs`` swapped to match) and every other instance parameter equal are written as one device with
``m=`` their count (``scaline.netlist.merge_parallel``). A device that already carries ``m=``
adds its count, and devices that differ in any parameter stay apart, so the end fingers of an
extracted netlist, with their larger diffusion areas, are not merged. The netlist in the run
folder says in its second line how many devices were written as how many. The model files are
loaded with the Monte Carlo switches off, so ``m=`` and separate copies see the same parameters.
The counts below are those of ``bench/device_cost.py`` at commit 6f0f89e (its run in
``bench/README.rst``).

========================================  ===========  ===========  ===========  ===========
cell                                      plain        plain        extracted    extracted
                                          devices      merged       devices      merged
========================================  ===========  ===========  ===========  ===========
``lpflow_lsbuf_lh_isowell_4``             10           10           22           20
``lpflow_lsbuf_lh_hl_isowell_tap_1``      16           10           16           13
``lpflow_inputiso0p_1``                   8            8            8            8
``lpflow_inputiso1p_1``                   6            6            6            6
``lpflow_isobufsrc_8``                    36           6            36           12
``lpflow_inputisolatch_1``                16           16           16           16
========================================  ===========  ===========  ===========  ===========

isowell_4's CDL already carries ``m=`` on its output stage, so its plain netlist has nothing left
to merge. The transients of a merged netlist agree with the unmerged one within ngspice's own
noise (``scaline merge-check`` below). The DC decks do not, for two reasons. At the femtoampere
level ngspice's ``m=`` on these BSIM4 devices moves the bulk current of an on pfet, by 1.33 fA on
isobufsrc_8's VPB when its eight SLEEP pfets are merged (3.02307 pA against 3.02174 pA with A high
and SLEEP low, plain, ``tt_025C_1v80``), where a reorder of the same devices moves it by 0.05 fA
and a reltol change not at all (the leakage decks that the merge check wrote at commit 74f3243,
run again with one group merged at a time). And the DC sweep that binds tap_1's A at the LH corner
``tt_025C_1v80_in1v40`` follows its cross-coupled pair onto another branch when the four nfets on
each side are one device: the switching point moves from 0.675 V to 0.721 V and the rail that
moves it most from VPWRIN to VPWR, which then moves A's thresholds, its power-down cases and every
delay of the corner (design review G6; the measurement files of ``scaline refine --check`` at
commit 410db91, with merged DC decks, against those of ``scaline refine`` at commit 7d897e7). So the binding sweeps, the truth table and the leakage
decks read a second copy of the netlist, as the kit lists it, in ``netlist_unmerged/`` of the run
folder, and so does the leakage deck of ``scaline check``. The binding sweeps are the dearest of
them, and they cost what they did before the merge (558 s of jobs in the ``make libs`` run of
``doc/report.rst``).

``scaline merge-check`` is the second simulation of the merge, because our other checks prepare the
same merged netlist and could not see a mis-merge (design review G4). For each cell it runs the
bindings and truth table once, then every delay deck that ``simulate_points`` would run for each
arc, output edge, side state and input edge, at the middle point of the kit grid, three times: on
the merged netlist and on the unmerged one at ``reltol`` 1e-6 and a largest step of 1 ps, and on the
unmerged one at 1e-7 and 0.5 ps. At the build's own settings (1e-4 and up to 3 ps) the two netlists,
whose time steps each follow their own devices, differ by as much as ngspice's error there, which a
reltol change alone does not show: tap_1's VGND charge differed by 1.3 times the spread of a change
to 1e-5, where at 1e-6 and 1 ps the two differ by 2e-19 C (``scaline merge-check --sample ci`` on
the code of commits ca2b2b9 and c57119e). A figure is the delay, the slew or the supply charge of
one rail, and its noise is the largest difference that the tighter run made to it over the cell's
decks. A merged value that differs from the unmerged one by more than the noise of its figure is a
miss, so a small rail or a small cell is judged on its own noise and not on that of isobufsrc_8's
VPWR. Leakage in every state is simulated the same way and reported, and it is not judged, because
the build reads leakage from the unmerged netlist. The bindings and the truth table that choose the
decks run once on the unmerged netlist, as in the build. CI runs it on every cell and flavour of the
CI sample at the first corner where the sample holds it (``tt_025C_1v80``, plain and extracted),
since a netlist does not change with the corner, and ``make release`` on every cell of the plan in
both flavours.

Method
------

Truth table and arcs
    Each input vector is held at DC and each output must settle within 10 % of a rail.
    An output between those levels stops the run with the vector. For each input and each state
    of the other inputs, toggling the input either moves the output or not. The states that move
    it give the ``when`` condition (a minimal sum of products, left out where every state moves
    it), and the direction gives ``timing_sense``. The builder gives the same arcs for the rows in
    any order.

Delay and slew
    Delay is measured from the input's to the output's 50 % point and slew between the 20 % and
    80 % points, divided by ``slew_derate_from_library``. Where several side states sensitise an
    arc, each is simulated and the slowest is kept, point by point.

Refinement
    The kit's 7 by 7 grid is simulated in the same ngspice process as its first tested points.
    Every interval of both indexes is tested at its
    one-third and two-thirds points (at each grid value of the other index), and every cell at its
    four third-points. Where bilinear interpolation misses a tested value by more than 60 % of the
    arc bound (5 % or 2 ps, whichever is larger), the interval is split at its midpoint. A miss
    inside a cell splits the index whose edges of that cell miss by more. Up to four passes and
    25 points per axis are allowed, counted and not timed. A table that still misses leaves its
    cell out of the library with the measured error. ``scaline refine`` runs this and commits the
    grids, and a build simulates the committed grid points alone (Committed grids above).

    The tested points are thirds of the kit's intervals and the new grid points are dyadic
    midpoints, so a tested point is never a grid point or a cell centre of any later grid. The
    cell centres are where signoff samples between the grid lines, so signoff's off-grid check
    runs on points that the refinement never saw.

    Of all points simulated for the tables, 88 % are tested points. One tested point inside each
    cell instead of four would cut a 7 by 7 table from 312 tested points to 204, and is kept out
    because it does not make the same decisions. ``bench/refine_replay.py`` replays every table of
    the full build at commit 23aac2b on its recorded points: the present rule gives every recorded
    grid, and of the four choices of the one point, (1/3, 1/3) differs on one table of 104 and the
    others on 10 to 17. At (1/3, 1/3), ``ff_n40C_1v95`` plain inputiso0p_1 A to X rise would lose two
    delay misses of its second pass (1.01 and 1.00 of the tolerance, -1.50 ps and -2.21 ps) and stop
    at 9 by 8 points instead of 10 by 9 (``bench/README.rst`` has the whole list).

Output limits
    Each output's tables are judged at their largest input slew (the last ``index_1``, 1.5 ns) and
    the kit's ``max_capacitance``, by bilinear interpolation of the measured slews, against the
    kit's ``max_transition``. The kit set both for its own equal-rail corners. Where a table passes
    ``max_transition`` there, the load is searched by simulation at that input slew, with the
    arc's delay deck and its slowest side state. The search runs between the largest grid load that
    the table holds inside and the next grid load up (or the kit's value, where that comes first):
    three rounds of seven loads spread evenly, each round keeping the part between the last load
    inside and the first load outside, so the bracket shrinks 512 times. A load counts as inside
    only where both the simulation and the written table stay within ``max_transition``. The
    largest such load, rounded down to 1e-6 pF, is written as ``max_capacitance``, and the kit's
    ``max_transition`` is kept. The Liberty writer judges every output again on the tables it
    writes, and stops on a limit that they pass or on a garbled table. ``scaline limits`` lists
    every output with both figures in ``build/report/limits.txt``.

Capacitance
    Each input is ramped at the middle slew of the kit's grid with every output at the middle
    load, once rising and once falling, for every state of the other inputs. The charge drawn from
    the input's source over the swing gives the capacitance, and the largest over the states is
    written as ``rise_capacitance`` and ``fall_capacitance``, with ``capacitance`` the larger of
    the two. The charge is integrated until the outputs settle, not over the input's ramp alone,
    so fall_capacitance equals rise_capacitance and lies above the charge that a falling input
    draws during its ramp.

Settled pin decks
    The capacitance and input-energy decks integrate over a window sized like the delay window, and
    take the delay decks' settling test. Each of their points reads every output one largest time
    step before the run's end, where the input-energy decks' integrals end too. An output more than
    2 % of its swing away from its final level (the card's function of the inputs after the edge, a
    closed latch keeping its stored level) means the window closed too early. The whole deck then
    runs again with the settling part of every window doubled, at most twice, and after that the run
    stops with the deck's path. In ``tests/procedures/test_pin_window_sim.py`` a capacitance deck of
    inputiso0p_1 at tt whose settling part is cut to 160 ps ends with X outside the band, runs again
    on the doubled window and gives the same charge within 1 %, and one cut to 20 ps stops after its
    third run.

Internal energy
    For each delay point the charge drawn from every rail is integrated over the window and
    multiplied by the rail voltage. The leakage of the start and end states over the window is
    subtracted. On an output rise so is the energy that the load received within the window: its
    capacitance times the voltage of the rail that charges it times the output's change, from the
    start of the input edge to the window's end. A window may end with the output a few millivolts
    short of its rail, and the charge that the load still needs then counts on neither side.
    isobufsrc_8's node between its pull-up pfets floats while A is low, and after A falls, or SLEEP
    falls with A low, it discharges for microseconds. The energy of those edges covers the window
    alone, and the cell keeps drawing charge from VPB after it.
    Input pins get ``internal_power`` for each state of the other inputs in which the pin toggles
    with every output held, on the kit's input power grid.

Leakage
    For every input state an operating point at gmin 1e-15 gives each rail's current. The power
    of a rail is its voltage times its current, so only non-zero rails (``VPWR`` and ``VPB`` of
    the isolation gates, and the input rail of a level shifter too) get a ``leakage_power``
    group. ``cell_leakage_power`` is the mean over
    states of the sum over rails.

Liberty
-------

``scaline/views/liberty.py`` builds the library as liberty-parser groups and writes them in the kit's
layout. It writes ``build/lib/FLAVOUR/scaline_lpflow__CORNER__FLAVOUR.lib`` with every cell that
passed, and one file per cell under ``build/lib/FLAVOUR/cells/CORNER/``. The first line names the
generator.

=============================================  ===================================================
attribute                                      source
=============================================  ===================================================
``pg_pin``, ``pg_type``, ``voltage_name``      card
``related_bias_pin``                           card
``related_power_pin``, ``related_ground_pin``  measured by the binding sweeps, on every signal pin
``is_isolation_cell``                          card class
``isolation_cell_enable_pin``                  card enable pin
``isolation_cell_data_pin``                    card pin roles
``is_level_shifter``, ``level_shifter_type``   card
``input_signal_level``                         card, on A
``level_shifter_data_pin``                     card, on A
``output_signal_level``                        card, on X
``input_voltage_range``                        kit cell group, checked to hold the input rail
``output_voltage_range``                       kit cell group, checked to hold VPWR
``function``                                   card, after the truth table agreed
``power_down_function``                        measured by the power-down runs
``timing_sense``, ``when``, ``sdf_cond``       truth table
``internal_power``                             measured, with the arc's ``when``
``leakage_power`` per state and rail           measured, with ``when`` and ``related_pg_pin``
``max_capacitance``                            the kit's, or the largest load whose slew stays
                                               within ``max_transition`` (Output limits)
``max_transition``                             the kit's
``output_current_rise`` and ``_fall``          recorded with each delay point (Driver waveforms)
``voltage_map`` of ``VDD``                     the corner's VPWR, for prima (Driver waveforms)
=============================================  ===================================================

Capacitance is converted from farads in exactly one function, ``scaline.units.capacitance``,
with the header's ``capacitive_load_unit``. Energy is written in capacitance unit times voltage
unit squared (pJ), and leakage in ``leakage_power_unit``. Each table carries its own index, and
templates named by shape (``delay_8x7``, ``energy_7``) are declared for every shape used.

Driver waveforms
~~~~~~~~~~~~~~~~

Every delay table's arc also carries ``output_current_rise`` and ``output_current_fall``, with one
``vector`` a written slew and load: the current into the load against time, and the
``reference_time`` at which the input crossed its delay threshold. OpenSTA's prima and ccs_ceff
calculators read them. Each point of a delay deck records its load's current and output voltage
with ``wrdata`` in the same run that measures the delay (``decks/delay.sp``), and the runner reads
the file and removes it. For an arc of several side states the vector is the one of the slowest,
as the delay is. ``scaline/procedures/ccs.py`` samples the record:

==============================  =====================================================
part of the vector              samples
==============================  =====================================================
0.5 % to 10 % of the swing      4, evenly spaced
10 % to 90 % of the swing       12, evenly spaced, both ends included
90 % to settled                 8, closer together near 90 %, ending where the
                                output stands within 0.5 % of its final level
==============================  =====================================================

The vector starts where the output has moved 0.5 % of its swing rather than at the input's
crossing. OpenSTA 3.1.0's prima drives a net with the vector's current at the voltage that the
vector's own charge has reached, starting from the first sample, so a vector that starts before the
output moves gives it no current to start from, and one that starts with the input's coupling
pulse makes it start early. The charge left out at both ends is about 1 % of C times the swing.
Times are in the library's ``time_unit`` and currents in its ``current_unit`` (ns and mA), with six
digits. One ``output_current_template`` (``ccs_template``, input slew, load and time) serves every
vector, and each vector gives its own indexes.

Each library's ``voltage_map`` also carries ``VDD`` at the output rail's voltage (VPWR), because
prima takes the supply of every waveform from the name ``VDD`` and falls back to
``dmp_ceff_elmore`` without it. The pg pins keep the kit's names, and ``VDD`` is no pin's
``voltage_name``.

``scaline waveforms`` gives a second opinion on every built library, at the middle slew and load of
each arc and edge. The charge under the vector must equal the load times the output swing within
2 %, and ngspice, driving the vector into the same load from the rail that the edge leaves
(``decks/driven.sp``), must cross the output threshold at the written delay after the reference
time, within 5 % or 2 ps. ``tests/checks/test_waveforms.py`` checks both against hand
calculations, and a library with rise and fall swapped fails the charge.

Samples of the seven libraries that CI builds are committed in ``lib/``, and signoff's ``rebuilt``
check compares each with the one CI builds. The samples were written by the CI sample's build
(``make ci-libs``) at commit 3db67ed. Apart from the output current groups and the ``VDD`` entry they
equal, line for line, the samples that ``scaline write`` had written from the measurements of the
CI sample's cells in the one-pool full build of ``doc/report.rst`` (Cost). With the waveforms the
``tt_025C_1v80`` samples are 1.02 MB (plain) and 0.72 MB (extracted, five cells), under the plan's
2 MB.

Own checks of leakage and energy
--------------------------------

signoff compares leakage and energy only within a factor of 1.35, so ``scaline check`` judges them
more tightly with a second simulation. It reads each built library with liberty-parser and writes
its own decks from what the library says: rail sources from ``voltage_map``, input levels from each
pin's ``related_power_pin``, and input edges from the library's normalized driver waveform. Only the
netlist step and the card's latch storage nodes are shared with the characteriser.

Leakage is one operating point per ``when`` of the cell's ``leakage_power`` groups, with each rail's
source current printed on its own, and a closed latch held at its stored level by nodesets. Energy
is one single-edge transient per arc and edge at the middle entry of the table, in every side state
that the group's ``when`` allows and that moves the output that way, and the largest is kept, as
the characteriser keeps it. Its window is the edge plus 2 ns plus 40 ns per pF of load, and its
largest step one four-hundredth of that and at most 3 ps. The check works the internal energy out
itself: the energy drawn from every rail over the window, less the quiet power read in the 0.5 ns
before the edge times the window, less, when the output rises, the energy that the load received
within the window (its capacitance times the output's rail times the output's change).

Each difference must stay within the absolute bound of the cell's class in ``doc/spec.rst``, where
the noise floor behind the bounds is given. ``.ci/run`` runs the check on every library it builds
and fails on any miss, and ``build/report/check.txt`` lists the worst figure of each class and
every miss.

Verilog models
--------------

``scaline write`` writes one set of Verilog models for each rail family, from the family's typical
library in the flavour being written, so a set describes exactly one library:

==========  =========================  ==================================================  =============
family      typical corner             set folder                                          cells
==========  =========================  ==================================================  =============
equal-rail  ``tt_025C_1v80``           ``build/verilog/FLAVOUR/tt_025C_1v80/``             all six
LH          ``tt_025C_1v80_in1v40``    ``build/verilog/FLAVOUR/tt_025C_1v80_in1v40/``      both shifters
HL          ``tt_025C_1v40_in1v80``    ``build/verilog/FLAVOUR/tt_025C_1v40_in1v80/``      tap_1
==========  =========================  ==================================================  =============

That is six sets, plain and extracted for each family. The typical corner of a family is the one
corner of ``plan.toml`` at process tt with that family's rails, and a set is written whenever its
library is built. A set holds the cells of its library only. Each signoff configuration names the
set of its own family and flavour with its ``verilog`` key, because signoff's liberty check holds
every specify delay and limit to the range of the cell's tables in that configuration. A plain
delay at the smallest slew lies below every extracted table, and an equal-rail delay below the
two-rail tables, so a model of another family does not describe the library. ``verilog/`` keeps a
committed copy of all six sets from the full build, in the same folders, and the first line of each
model names the library that wrote it.

Nothing is taken from the kit's models except the port order, which is read from the module header
of the kit's Verilog. The ports and power pins follow the kit's convention. The power pins are
ports under ```ifdef USE_POWER_PINS`` and ``supply1``/``supply0`` nets otherwise.

The function comes from the measured truth table in ``build/measure``. A gate gets one ``assign``
of the smallest sum of products of its table (``A & ~SLEEP`` for inputiso0p_1). The latch's enable,
its active level and its data pin are those that fit every step of the measured transient
sequences, and exactly one choice must fit. The model then holds a ``reg`` that takes D while
SLEEP_B is high.

Unknown levels
~~~~~~~~~~~~~~

A model never turns an unknown into a known level, and never passes a floating input through as z.
Every input goes through a ``buf`` primitive, which gives x for z, before it reaches the logic. The
latch goes to x when its enable is at x or z and D differs from the stored level, and keeps the
level where they agree, as the kit's latch primitive does.

With ``USE_POWER_PINS`` each output is x while its measured ``power_down_function`` (from
``build/measure``, step 7 of the flow) is true, and while any rail that the function names is at
x or z. The isolation gates use ``(!VPWR+VGND)`` and the level shifters add their input rail, so
isowell_4's X goes to x with LOWLVPWR off. The latch also loses its stored level while powered
down, and stays at x after the power returns until it is opened again. Without
``USE_POWER_PINS`` the power-down term is the constant 0, and the model behaves as it would with
every rail good.

Timing checks and ``FUNCTIONAL``
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specify block has a rise and a fall delay for every arc of the library. An arc with a ``when``
becomes a conditional path with that condition, the latch's SLEEP_B arc becomes the edge path
``(posedge SLEEP_B => (Q +: D))``, and the latch gets one ``$setuphold`` per data edge and a
``$width`` on the high pulse of SLEEP_B, all with a notifier whose toggle sets the stored level to
x. We write ``$setuphold`` and not separate ``$setup`` and ``$hold`` checks, because the hold of a
falling D is negative at the entry below and ``$hold`` takes no negative limit.

The notifier, its ``always`` block and the specify block stand under ```ifndef FUNCTIONAL``, as in
the kit's models. Yosys reads ``always @(notifier) stored <= 1'bx;`` as a driver of x, so a read of
the latch without this guard sees Q as the constant x.

The documented entry
~~~~~~~~~~~~~~~~~~~~

A model carries one delay per path and edge, read from the Liberty at one table entry. The slew is
the kit's smallest slew of the arc (0.01 ns for every arc of the six cells), the usual
sharp-edge figure of a cell model. The load is the kit's load entry nearest four typical input
capacitances, where the typical input capacitance is the median ``capacitance`` of every input pin
of the set's library, so the delay is that of a fanout of four. Nearest is on a linear scale, and
the smaller entry wins a tie. Both indices are kit grid points, which every refined table keeps,
so no value is interpolated. Setup, hold and width take the kit's smallest related and constrained
pin transitions (0.01 ns).

The two-rail libraries hold level shifters alone, whose inputs are large, so their sets sit at a
heavier load than the equal-rail sets. In the full build of ``doc/report.rst`` the plain medians
are 1.26 fF at ``tt_025C_1v80`` (target 5.04 fF), 5.49 fF at ``tt_025C_1v80_in1v40`` and 5.48 fF
at ``tt_025C_1v40_in1v80`` (target about 22 fF), so tap_1 is at 3.18 fF in the equal-rail set and
at 20.18 fF in both two-rail sets. The extracted medians are higher (1.87 fF, 6.68 fF and 6.59 fF). We keep the one rule for every set, so that each check finds the
entry in the set's own library and no set depends on another file (design review M11). The entries
of every set are listed in ``build/report/verilog.txt``.

Delays are written in ns with three decimals under ```timescale 1ns / 1ps``.

Own checks of the models
~~~~~~~~~~~~~~~~~~~~~~~~

``scaline icarus`` runs on every set that the build wrote and checks each model four ways:

=========================  ========================================================================
check                      what it does
=========================  ========================================================================
Yosys reads                one Yosys run: ``read_verilog`` as a module, with ``USE_POWER_PINS`` and
                           with ``-lib``, with no warning; then the model read with
                           ``-DFUNCTIONAL`` after ``read_liberty`` of the cell's own file from the
                           set's flavour and corner, proven equal to the cell's Liberty function
                           (``equiv_make``, ``equiv_simple`` and ``equiv_induct``); no output may
                           be a constant, and the latch model must give exactly one inferred latch
delays                     every path and edge in Icarus against the Liberty at the entry
power                      with ``USE_POWER_PINS``, each pg pin in turn off, at x and at z, every
                           input vector, and the rails good again
x                          every rail good, every input at 0, 1, x and z; the latch from either
                           stored level, with SLEEP_B and D set in either order
=========================  ========================================================================

The delay check compiles each model with ``iverilog -gspecify`` and a generated testbench that
drives every path and edge in the side states that its ``when`` allows. A latch's SLEEP_B edge is
driven after the latch has stored the other level and D has moved while closed. The testbench
prints the time from the input change to the output change. The expected delay is read again from
the written Liberty at the documented entry, never from the model, and the two may differ by the
timescale's rounding only (0.5 ps). Icarus parses timing checks but does not run them and says so
once per check (``warning: Timing checks are not supported.``). That line is the one it may print,
and anything else fails the check. The latch's checks are compared only through OpenSTA's
``read_sdf``, with the crossing design.

The power and x checks take what the cell should do from the written Liberty, not from the
model's writer: the function, the ``latch`` group and the ``power_down_function`` of each output.
A reference steps through the same sequence as the testbench. Where an input or the stored level
is at x or z, it takes every 0/1 completion, and the output is 0 or 1 only where all completions
agree. A level at z always misses, and so does a 0 or 1 where the reference gives x or the other
level. An x where the reference knows the level is counted as pessimistic, which is allowed only
where the step has an input or rail at x or z.

``scaline playback`` runs the same checks and then plays every path of every set back in ngspice.
One transient per path, edge and side state drives the input with the library's driver waveform at
the entry's slew into the entry's load, and measures the delay at the library's thresholds. A set
plays back on its own flavour's netlist (the extracted netlist in ``build/extracted`` for an
extracted set), at its own corner's process and temperature, and with each rail at the voltage
that its library's ``voltage_map`` gives, so a two-rail set plays at its own rails. The transients
of a cell run in one ngspice process, which alters the input waveforms and the load between them,
so the device models load once a cell and set, and every set's decks share one worker pool. The
deck is written from the Liberty and the netlist alone, with the stimulus of ``scaline check``, so
it shares nothing with the characterisation decks. The Icarus delay must agree within 5 % or 2 ps,
whichever is larger. ``build/report/verilog.txt`` lists every path of every set with its Liberty,
Icarus and ngspice delays.

Six planted model errors are patches under ``tests/faults/``, run as ``[[fault]]`` entries of
``ci_lpflow`` and ``lpflow`` with ``scaline icarus`` as their command, and by
``tests/checks/test_models.py``. Each must make the check miss on a level or a delay:

==============================  ===============================================  ===============
patch                           the writer                                       missed by
==============================  ===============================================  ===============
``specify_rise_fall_swapped``   swaps each path's rise and fall delay            delays
``specify_load_column``         reads every delay one load column past the       delays
                                entry
``model_power_down_dropped``    drops the power-down term                        power
``model_floating_input``        joins inputs with an ``assign`` in place of a    x
                                ``buf``, so z passes through
``model_latch_unknown_enable``  leaves out the latch's branch for an unknown      x
                                enable
``model_notifier_functional``   puts the notifier block ahead of the             Yosys
                                ``FUNCTIONAL`` guard                             ``FUNCTIONAL``
==============================  ===============================================  ===============

signoff's logic check compares each model's function with the transistors at every corner of
every configuration, and its liberty check holds each specify delay and limit to the range of the
cell's tables in the configuration. Both run on the set that the configuration names.

Yosys mapping
-------------

``scaline yosys`` checks that synthesis can use our libraries. Every library of an equal-rail
corner maps ``designs/isolation/isolation.v``, a clamp to 0, a clamp to 1 and a latch that is
transparent while its enable is high. Every two-rail library reads
``designs/shifters/shifters.v``, a netlist of explicit level shifter instances, with the top of its
direction (``shifters_lh`` holds isowell_4 and tap_1, and ``shifters_hl`` holds tap_1, because
the HL libraries hold tap_1 alone). Level shifters are instantiated and never inferred, so the
two-rail libraries are not asked to map logic (design review R5).

The isolation flow (``designs/isolation/map.tcl``) reads the RTL with ``read_slang``, because
``read_verilog`` in this Yosys warns on every inferred latch. ``dfflibmap`` maps the latch onto
inputisolatch_1, since this Yosys maps latches as well as flip-flops, so no explicit instance is
needed. ABC maps the gates with the script ``+strash;map,-a,-p``. The library holds no inverter,
and ABC's default script crashes on it, while plain ``map`` can return a netlist in which buffers
stand in for the missing inverters. The flow therefore proves the mapped netlist equivalent to the
RTL (``equiv_make`` and ``equiv_induct``, with each cell's Liberty function), and a netlist that is
not proven fails. The shifter flow (``designs/shifters/read.tcl``) reads the netlist against the
library with ``hierarchy -check``.

A mapping passes when every instance is a cell of that library (no Yosys internal cell and no
cell of another name), every kind that the design asks for is present (a cell whose function is
``A & !SLEEP``, one with ``A | SLEEP`` and the latch, or every shifter that the top instantiates),
and ``stat -liberty`` counts the same cells as the JSON netlist. OpenSTA then reads the library
and the netlist (``designs/link.tcl``) and must link the same instances. Any warning or error line
of Yosys or OpenSTA fails the library, except one line that ABC prints on every mapping with
these cells, ``ABC: Warnings: genlib library reader cannot detect the invertor gate.``, which is
accepted because the equivalence proof must pass as well. ``build/report/yosys.txt`` lists the cell
counts of every library. ABC picks inputiso0p_1 over isobufsrc_8 for the clamp to 0, because it has
the smaller area.

Crossing design
---------------

``designs/crossing/crossing.v`` is a switched block's crossing into the always-on domain and back,
made of our six cells alone. OpenSTA times it with our tables, and every stage is simulated again
in ngspice, so the design gives a second opinion on the tables and on OpenSTA's delay calculators.

==================  ==========================  ==========================================
instance            cell                        connection
==================  ==========================  ==========================================
``u_shift_data``    lsbuf_lh_isowell_4          ``data_in`` (1.40 V) up to ``data_shifted``
``u_shift_enable``  lsbuf_lh_isowell_4          ``enable_in`` (1.40 V) up to ``enable_shifted``
``u_clamp_hold``    inputiso1p_1                ``hold``, clamped to 1 while ``sleep`` is high
``u_clamp_data``    inputiso0p_1                ``data_isolated``, clamped to 0 while ``hold``
``u_latch``         inputisolatch_1             ``data_held``, transparent while ``sleep_b``
``u_drive``         isobufsrc_8                 ``data_driven``, forced to 0 while ``hold``
``u_shift_out``     lsbuf_lh_hl_isowell_tap_1   ``data_out`` (1.40 V), down from 1.80 V
==================  ==========================  ==========================================

isowell_4 carries every LH crossing and tap_1 only the HL one, because one cell name is timed from
one file on each side (design review R2). ``designs/crossing/crossing.sdc`` puts a clock on
``sleep_b``, the latch's enable, propagates it, and sets input and output delays. Every input port,
``sleep_b`` included, gets a ``set_input_transition`` of 0.0531329 ns, the kit's third slew index.
Without it ``sleep_b`` would reach the latch at the wire's 0.4 ps, below every table's first index
(design review W3). ``data_out`` drives 5 fF in the switched domain.

Wires and SPEF
~~~~~~~~~~~~~~

``designs/crossing/wires.toml`` gives each net as a tree of segments from its driver, and
``scaline/sta/spef.py`` writes the SPEF from it into ``build/crossing/crossing.spef``. Every wire is
met1 at its minimum width, with the figures of ``LAYER met1`` in the kit's technology LEF
(``sky130_fd_sc_hd__nom.tlef``), read when the SPEF is written:

================================  ===================  ==============
figure                            LEF value            per um of wire
================================  ===================  ==============
``WIDTH``                         0.14 um
``RESISTANCE RPERSQ``             0.125 ohm            0.893 ohm
``CAPACITANCE CPERSQDIST``        25.7784e-6 pF/um2    0.0036 fF
``EDGECAPACITANCE`` (two edges)   40.567e-6 pF/um      0.0811 fF
================================  ===================  ==============

That is 0.0847 fF per um in all. Each segment is cut into pi sections of at most 20 um. The SPEF
holds no cell-internal parasitics. ``data_shifted`` runs 1000 um from isowell_4 across the domain
boundary, ``data_driven`` 600 um from isobufsrc_8 to tap_1, and ``hold`` branches 40 um from
inputiso1p_1 into 30 um to inputiso0p_1 and 200 um to isobufsrc_8's SLEEP, so the three reductions
differ. The other nets are 5 to 100 um. The lengths keep every input slew and load of every arc
inside its table's axes at both corners, and the flow checks this before it reports (see below).
``tests/sta/test_design.py`` reads the SPEF back in OpenSTA and compares each net's wire
capacitance with its length times the figure above.

Binding
~~~~~~~

For each of ``-min`` and ``-max`` the flow reads exactly one per-cell file per cell name: the
isolation cells from the equal-rail corner, isowell_4 from the LH corner and tap_1 from the HL
corner of the same process and temperature. ``plan.toml`` names the two sides (``[crossing]``):
ff_n40C_1v95 plain for min and ss_n40C_1v76 extracted for max, and in CI the typical plain files
for max. Each per-cell file names a library of its own (``scaline_lpflow__CORNER__FLAVOUR__CELL``),
because OpenSTA warns when a second library of one name is read.

OpenSTA 3.1.0 names the first file read for a cell in every report and takes its tables from the
last file read for that side, with no warning (design review R1). The binding is therefore checked
by value. In a session of its own with no parasitics, each instance's unate arc gets an input slew
(``set_assigned_transition``) and a load (``set_load -subtract_pin_load`` on its output net) at the
middle entry that its ``cell_rise`` and ``cell_fall`` tables share, and report_dcalc's table value
must equal our file's entry within the last printed digit (1 fs), on both sides and both edges.
``set_load`` takes no edge on a net, which is why one entry serves both tables. The reports of
the max side name the min file's library, as the probe found, and the check by value still holds.

Calculators
~~~~~~~~~~~

Each of ``dmp_ceff_elmore``, ``dmp_ceff_two_pole``, ``arnoldi``, ``prima`` and ``ccs_ceff`` runs in
a fresh OpenSTA session that reads the libraries, the netlist, the SDC and the SPEF anew
(``scaline/sta/crossing.tcl``). Set after ``dmp_ceff_elmore`` in one session,
``dmp_ceff_two_pole`` reuses the cached reduction and gives 0 ps on every wire (design review W1);
``tests/sta/test_flow.py`` shows this on the 1000 um net, and the flow repeats that session and
states the finding. Each session prints report_dcalc for every arc of every instance on both
sides (gate arcs, the latch's D to Q and SLEEP_B to Q, its setup, hold and width checks),
report_edges from every pin, and the slews and arrivals at every pin. ``scaline/sta/reports.py``
reads them, and any line it does not know fails the run.

The gate delay in the table is the one that the timing used, from report_edges. Under arnoldi and
prima, report_dcalc prints the table at the net's total capacitance, which is not the delay that
these calculators time with, so its figure is kept beside the gate delay and never stands for it.
Before anything is reported, every arc's input slew and load (the Ceff under the dmp calculators,
the total capacitance under the others) and every check's pin slews must lie inside the axes of
the file that the cell was read from.

``prima`` and ``ccs_ceff`` time with the driver waveforms of the libraries (see Driver waveforms
under Liberty). Either falls back to ``dmp_ceff_elmore``
without a message where a file has no waveforms or no ``VDD``, or where an arc's input slew or load
lies outside the waveforms' axes, which are the delay table's. The flow finds a fall-back in the run
itself. Every arc of a calculator has fallen back where a file read lacks ``output_current_rise`` or
``output_current_fall``, and one arc has where the calculator's gate delay equals
``dmp_ceff_elmore``'s to the last printed digit. A fall-back is written as a finding with its arcs,
and those figures stay out of the gaps. The arrivals of each calculator against
``dmp_ceff_elmore``'s are reported beside, with arnoldi's for scale.

Stage references
~~~~~~~~~~~~~~~~

For every gate arc and edge of every calculator that ran as itself, ngspice simulates the driving
cell's transistor netlist (the kit's netlist of the file's flavour, isowell_4 from the CDL) at the
corner and rails of the file it was bound to (``decks/stage.sp``). The input is the library's
driver waveform at the slew that the calculator printed for that pin, so an upstream net's slew
error is charged to the net that caused it (design review W4). The same deck holds a second copy
of the driver on the same inputs:

- one copy drives the net's RC network, exactly as the SPEF holds it, with each receiver's rise
  or fall capacitance from its own file and 5 fF at ``data_out``, and
- the other drives the lumped load that the table was asked for (the Ceff that report_dcalc
  printed, or the total capacitance).

Side inputs stand as the arc's ``when`` allows, and an arc of several side states takes its
slowest, as its table does. The stage deck uses the delay decks' gear integration and tolerances,
because with trapezoidal steps isobufsrc_8 with both inputs high stalls at its first time step.
Calculators that print the same input slew and load share one simulation.

The table's own error is the table's value at the lumped load (report_dcalc's printed figure)
less the lumped simulation. Each calculator's gate delay and the slew at every load pin are
compared with the reference raw and less that error (design review R12). A wire delay reads no
table, so it is compared raw. OpenSTA keeps the worst driving arc's wire delay and slew at a pin
(the latest on max, the earliest on min), so those figures are set against the worst of the arcs'
references. A reduction breaks down where its gap, less the table's error, exceeds 5 % of ngspice
or 2 ps. That is a finding about the calculator. The table's own error is our table at a point that
no build simulated, so it is held to the same 5 % or 2 ps and fails the run where it misses.

``scaline crossing`` runs all of this into ``build/crossing`` and writes
``build/report/crossing.txt``. CI runs it on the CI sample, and ``make release`` on the plan's
corners.

Sign-off
--------

``signoff`` judges every Liberty file against its own fresh simulations, and only a last line of
``SIGNOFF PASS`` is signed off. The CI configurations name exactly what CI builds.

=============================  ========================  ==========  ===============
configuration                  corner                    flavour     cells
=============================  ========================  ==========  ===============
``ci_lpflow.toml``             ``tt_025C_1v80``,         plain       five cells
                               ``ff_n40C_1v95``
``ci_lpflow_extracted.toml``   ``tt_025C_1v80``          extracted   five cells
``ci_lpflow_lh.toml``          ``tt_025C_1v80_in1v40``   plain       both shifters
``ci_lpflow_hl.toml``          ``tt_025C_1v40_in1v80``   plain       tap_1
=============================  ========================  ==========  ===============

So CI judges the kit median on every landing at 25 % for the plain flavour and at 10 % for the
extracted one. ``lpflow.toml`` is the full configuration of the six cells at the equal-rail
corners of the plain flavour (typical and fast), and ``lpflow_lh.toml`` and ``lpflow_hl.toml``
hold the shifters at the two-rail corners of that flavour. Their extracted twins
(``lpflow_extracted.toml``, ``lpflow_lh_extracted.toml`` and ``lpflow_hl_extracted.toml``) set
``parasitics = "c"`` and hold the typical and slow corners of the extracted flavour. ``make libs``
builds every file that they name, and CI builds only ``tt_025C_1v80`` of that flavour.
Every cell or corner of them that is not characterised yet stands in ``signoff/pending``. In the
two-rail configurations the input rail is a corner parameter (``vin``), each shifter's input rail
pin is tied to it with ``bias``, and ``unlike_kit`` gives the reason that no kit table is compared
(the kit ships tables at equal rails only).

The planted faults are patches under ``tests/faults/``. signoff applies each to a copy of the
project and runs the fault's build there. A fault of the models is caught by our own Icarus check,
which the ``[[fault]]`` entry runs as its command. A writer fault rewrites the Liberty from the cached
measurements (``.venv/bin/python -m scaline write``, which works from a fresh shell because
signoff's copy holds the project's ``.venv``), and a deck or netlist fault characterises the one
cell that it touches again. A deck or netlist fault changes the digest of every table of that cell,
so its build passes ``--refine-missing`` and refines them as a build without committed grids would.
The grid fault and the merge fault are caught by our own checks, ``scaline refine --check`` and
``scaline merge-check``, which their entries run as the command.

=================================  =============================================  ==============
fault                              patch                                          must fail
=================================  =============================================  ==============
inverted isolation enable          the writer inverts the enable pin in the       logic
                                   function and in the sense of its arcs
capacitance in fF written as pF    the capacitance conversion uses the fF scale,  arcs, the
                                   a factor of 1000                               capacitance
                                                                                  items
output rail on the input rail      the deck of a level shifter binds VPWR's       arcs, isowell_4
                                   parameter to the input rail, so supply,        delays at the
                                   levels and thresholds move together and the    LH corner
                                   run completes (design review R8)
long output pfet                   netlist preparation doubles ``l`` of tap_1's   arcs, tap_1
                                   output pfet                                    rise delay
swapped specify delays             the model writer swaps each path's rise and    ``scaline
                                   fall delay                                     icarus``
wrong load column                  the model writer reads each delay one load     ``scaline
                                   column past the documented entry               icarus``
power-down term dropped            the model writer leaves each output to its     ``scaline
                                   function whatever the rails                    icarus``, power
floating input passed through      the model writer joins inputs with an          ``scaline
                                   ``assign``, so z reaches the output            icarus``, x
latch keeps Q at an x enable       the model writer leaves out the latch's        ``scaline
                                   branch for an unknown enable                   icarus``, x
notifier outside ``FUNCTIONAL``    the model writer puts the notifier block       ``scaline
                                   ahead of the ``FUNCTIONAL`` guard              icarus``, Yosys
grid line dropped                  the committed grid of isobufsrc_8 SLEEP to X   ``scaline refine
                                   fall at ``tt_025C_1v80`` plain loses its       --check``, the
                                   refined line at 0.466527 ns                    line it lacks
swapped drain and source areas     the merged extracted netlist of isobufsrc_8    ``scaline
                                   gets ``ad`` and ``as``, ``pd`` and ``ps`` of   merge-check``,
                                   its end finger X12 swapped                     delay and charge
=================================  =============================================  ==============

``signoff/pending`` is the one list of what is not met or not built. Rows named ``lpflow``,
``lpflow_lh``, ``lpflow_hl`` and their extracted twins are signoff's items of the full
configurations, and rows named ``plan`` are ours. ``scaline pending`` prints the list and fails on any row that names an accuracy check (the kit median, delay or slew
against direct runs, timed paths), because those can never be pending.

CI
--

``.ci/run`` checks for ngspice, ``sta``, ``yosys``, ``iverilog`` and ``signoff``, installs the
system packages it needs, makes a fresh virtual environment and runs ``make test``. Then it
characterises the CI sample afresh on the committed grids with ``make ci-libs``, which also writes
the four Verilog model sets of the sample (equal-rail plain and extracted, LH plain and HL plain),
derives the grid of isobufsrc_8 SLEEP to X fall at ``tt_025C_1v80`` plain again with ``scaline
refine --check``, runs ``scaline merge-check --sample ci``, runs ``scaline check`` on every library
it built, ``scaline playback`` on every model set and ``scaline yosys`` on every
library, validates every configuration, runs ``signoff run`` whole on each ``signoff/ci_*.toml`` and
``scaline report`` after it, and prints the pending list. It fails when an own check misses, when a
report cannot run, or unless every run ends ``SIGNOFF PASS`` (or ``SIGNOFF OPEN`` with only
``tool:`` rows).

The CI sample is the plan's sample ``ci``: all six cells at ``tt_025C_1v80`` and ``ff_n40C_1v95``
plain, five at ``tt_025C_1v80`` extracted, and the two-rail typical and fast corners plain. It must
end within 45 minutes on two cores. isobufsrc_8 was left out of CI to fit that time while the files
ran one after another (its tt tables took 793 s and 788 s of ngspice time plain and extracted in the
2-core run of commit 9dd9af6). It is back at the plain equal-rail corners, with the fast two-rail
twins ``ff_n40C_1v95_in1v56`` and ``ff_n40C_1v56_in1v95``, because the crossing design reads those
files (design review W2). It stays out of the extracted typical file, which the crossing design does
not read. inputiso0p_1 carries the isolation faults, and Yosys maps the isolation design with every
equal-rail library that CI builds. The whole of ``.ci/run`` must end within 45 minutes on two cores.
With the committed grids and the merge it took 1864 s on a fresh clone of commit 6f0f89e, where the
sample's characterisation kept both cores busy for 599 s, against 3323 s and 2388 s at commit
c4725a8 (``doc/report.rst``, Cost). Running the tests beside the characterisation was tried at
commit 192daed and took longer (3450 s), so CI runs them first.

``make release`` builds the twelve files from the committed grids, derives every grid again with
``scaline refine --check`` (in ``build/refine``), runs ``scaline merge-check`` on every cell of the
plan in both flavours, and then runs ``scaline release``: ``scaline check`` on every
library, ``scaline check-constraints`` on every library that holds the latch, the pending list,
which must be empty, and ``signoff run --release`` on each of the six full configurations. It runs
every step whatever the others gave and fails on any miss or pending row, so no release is cut
while a view of the plan is missing. signoff runs from the project's root and reads the folder
that the configurations name (``build/``), so ``scaline --build DIR release`` refuses any other
folder before it runs anything, with an error that names both.

Not built yet
-------------

The crossing design's SDF and its min and max path decks replayed in ngspice, the datasheets and the
shipped-corner study are not built, and the binding sweep that
follows a branch of the solver (design review G6) is not repaired. Each has its row in
``signoff/pending``, so ``make release`` fails on them until they are.
