Scaline specification
=====================

This page holds the limits that our own checks and measurements apply. signoff's limits are its
own and are not repeated here.

Rails
-----

The pg data of every cell is measured at each corner that is characterised
(``scaline/pg.py`` holds the same figures).

=====================================  ===================================================
figure                                 limit
=====================================  ===================================================
rail raised for a binding run          10 % of its nominal voltage; a rail at 0 V is
                                       raised by 10 % of the cell's highest rail
input switching point                  where the output passes midway between its levels
                                       at the ends of the sweep, averaged over every
                                       sweep of the input (up and down for a
                                       combinational input, opening onto either level
                                       for a latch enable)
input sweep                            0 V to 1.1 times the cell's highest rail, in 2 mV
                                       steps; side inputs at 0 V or the highest rail; a
                                       latch is ramped over 10 us with a largest time step
                                       of one such step
binding margin                         the chosen rail moves the point (or the output
                                       level) at least 2 times as much as the next rail
                                       of its kind, and by at least 2 mV, or the run
                                       stops as undecided and names the pin
candidates for ``related_power_pin``   pg pins of type ``primary_power``,
                                       ``backup_power``, ``internal_power``, ``nwell``
                                       and ``deepnwell``
candidates for ``related_ground_pin``  pg pins of type ``primary_ground``,
                                       ``backup_ground``, ``internal_ground``, ``pwell``
                                       and ``deeppwell``
powered output                         within 10 % of its nominal swing of the level
                                       that the function gives, 200 ns after its rail
                                       reached 0 V (a 1 ns ramp)
working rail step                      0.05 V, from VPWR down to 0.05 V, every step run
working rail                           every output level within 10 % of its swing at
                                       DC, and after each input edge the output past its
                                       threshold within 3 times the delay at equal rails
                                       (middle entry of the kit's grid)
=====================================  ===================================================

An output is powered down by a primary power rail when, with that rail at 0 V and the others at
nominal, any case leaves it off the level that the function gives. The inputs whose measured
``related_power_pin`` is that rail are held at 0 V in one set of cases and left open in another,
the other inputs go through all their states, and every case starts from each output level in
turn. An input left open keeps the level it had, so the function is taken with that level. For a
closed latch the function gives the level it held.

Windows and output limits
-------------------------

``scaline/procedures/cell.py`` and ``scaline/limits.py`` hold the same figures.

=====================================  ===================================================
figure                                 limit
=====================================  ===================================================
settled output (delay, capacitance     within 2 % of the output's swing of its final
and input-energy decks)                level, read one largest time step before the
                                       run's end; otherwise the settling part of
                                       every window of the deck doubles, at most twice,
                                       and then the run stops
output slew at ``max_capacitance``     at most the kit's ``max_transition``, at the
                                       table's largest input slew, in every table of the
                                       output, both in simulation and in the written
                                       table
search for ``max_capacitance``         3 rounds of 7 loads spread evenly over the
                                       bracket, from the largest grid load inside to the
                                       next one up (or the kit's value); the written load
                                       is rounded down to 1e-6 pF
=====================================  ===================================================

Refinement and committed grids
------------------------------

``scaline/grid.py`` and ``scaline/grid_files.py`` hold the same figures.

=====================================  ===================================================
figure                                 limit
=====================================  ===================================================
interpolation at a tested point        within 60 % of 5 % of the simulated value or 2 ps,
                                       whichever is larger, for delay and slew
refinement                             at most 4 passes and 25 points per axis, counted
committed grid                         strictly ascending, every kit line present, the
                                       kit's first and last line at its ends, and a
                                       digest equal to the one that the build computes;
                                       otherwise the build stops
``scaline refine --check``             every committed grid line, status, worst miss,
                                       pass and tested count and window scale equal to
                                       what the refinement gives
=====================================  ===================================================

Merged devices
--------------

``scaline merge-check`` runs each delay deck of a cell at the middle entry of the kit's grid on
the merged netlist and on the unmerged netlist at reltol 1e-6 and a largest step of 1 ps, and on
the unmerged netlist at 1e-7 and 0.5 ps. A figure is the delay, the slew or the supply charge of
one rail of one cell, and its noise is the largest absolute difference that the tighter run made
to it over the cell's decks.
Every merged value must lie within the noise of its figure of the unmerged value. Leakage is simulated in
every state the same way and reported. It has no limit, because the build reads it from the
unmerged netlist.

Leakage and internal energy
---------------------------

``scaline check`` simulates every ``leakage_power`` value of every built library, and every
internal energy table of every arc at its middle entry, a second time with decks of its own, and
the difference from the library must stay within the bound of the cell's class. The bounds are
absolute, one per class and figure, and they come from a measured noise floor by one rule: three
times the largest spread of that figure over the class, rounded up to two significant figures.
The bound holds for every written entry. ``tests/checks/test_far_energy.py`` judges the level
shifters' rising X entry from A at the largest input slew and load (tap_1 at ``tt_025C_1v80`` and
``tt_025C_1v80_in1v40``, isowell_4 at ``tt_025C_1v80_in1v40`` and ``ff_n40C_1v95``, plain, in the
committed samples) against the energy check's deck with its settling part doubled until a further
doubling moves the figure by under a tenth of the bound, and with a largest step of a
2500th of the input's ramp.

The noise floor is how far the second simulation moves when a setting that should not change the
figure is changed. Leakage is an operating point at gmin 1e-15 and reltol 1e-3, and energy a
transient at ngspice's default gmin (1e-12), reltol 1e-4 and a largest step of a four-hundredth of
the window, as the characterisation decks had it when the floor was measured. The check's largest
step now also stops at 3 ps (1.5 ps in its halved-step run), as the characterisation decks' does.
The floor was not measured again, and the bounds stand as they were fixed.

=====================  =======================  ============================  =============
figure                 setting                  what changes                  compared with
=====================  =======================  ============================  =============
leakage                gmin                     1e-14                         gmin 1e-15
leakage                reltol                   halved (5e-4)                 1e-3
leakage                netlist                  the other flavour             the library's
energy                 gmin                     1e-15 against 1e-14           each other
energy                 reltol                   halved (5e-5)                 1e-4
energy                 largest time step        halved (an eight-hundredth)   a four-hundredth
=====================  =======================  ============================  =============

The spreads were measured by ``scaline noise-floor --jobs 5`` on the ``tt_025C_1v80`` libraries of
both flavours (all six cells), built by the tree of commit 9dd9af6, before any build was judged
against the bounds. Each cell shows the larger spread of the two flavours.

===============  ========  ==========  ===========  ==========  ===========  ==========
class            figure    gmin        reltol       netlist     time step    bound
===============  ========  ==========  ===========  ==========  ===========  ==========
level shifter    leakage   2.33e-13 W  0            6.62e-13 W               2.0e-12 W
level shifter    energy    9.2e-22 J   6.3e-17 J                9.86e-17 J   3.0e-16 J
isolation gate   leakage   5.47e-13 W  0            3.75e-13 W               1.7e-12 W
isolation gate   energy    5.08e-17 J  9.22e-17 J               1.44e-16 J   4.4e-16 J
isolation latch  leakage   1.37e-13 W  5.4e-18 W    1.06e-13 W               4.2e-13 W
isolation latch  energy    4.33e-18 J  5.18e-17 J               6.96e-17 J   2.1e-16 J
===============  ========  ==========  ===========  ==========  ===========  ==========

The largest spreads are gmin for the leakage of the isolation gates and the latch (isobufsrc_8 at
!A&!SLEEP on VPB moves by 0.55 pW), the netlist for the leakage of the level shifters (isowell_4 at
A on VPWR), and the time step for every energy. No class has a rule of its own.

Verilog models and Yosys
------------------------

``scaline/views/verilog.py``, ``scaline/checks/models.py``, ``scaline/checks/behaviour.py`` and
``scaline/checks/yosys.py`` hold the same figures.
Each rule holds for every model set, and the entry is taken in the set's own library.

=====================================  ===================================================
figure                                 limit
=====================================  ===================================================
documented entry                       the kit's smallest slew of the arc, and the kit's
                                       load entry nearest 4 times the median input pin
                                       capacitance of the library (linear distance, the
                                       smaller entry on a tie)
Icarus delay against the Liberty       within half the timescale's precision
value at the entry                     (``1ns / 1ps``, so 0.5 ps)
Icarus delay against ngspice at the    5 % of the ngspice delay or 2 ps, whichever is
entry                                  larger
Icarus output                          only ``warning: Timing checks are not supported.``
power check (``USE_POWER_PINS``)       every level exact: x while the Liberty
                                       ``power_down_function`` is true or names a rail at
                                       x or z, else the function; a latch stays x after
                                       its power returns until it is opened
x check (every rail good)              no output at z, and no 0 or 1 where some 0/1
                                       completion of the inputs at x or z gives the other
                                       level; an x where every completion agrees is
                                       counted as pessimistic, and with every input known
                                       the level must be exact
Yosys read with ``FUNCTIONAL``         proven equal to the cell's Liberty function, no
                                       output driven by a constant, one inferred latch in
                                       the latch model and none in a gate, and no other
                                       warning
Yosys and OpenSTA output               no warning or error line, except ABC's
                                       ``genlib library reader cannot detect the invertor
                                       gate.``; the isolation netlist must be proven
                                       equivalent to its RTL
mapping                                every instance from the library, every kind that
                                       the design asks for present, and the counts of
                                       ``stat -liberty``, the JSON netlist and OpenSTA's
                                       link equal
=====================================  ===================================================
