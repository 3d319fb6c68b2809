Run report
==========

Each section names the run that made its figures. The first sections hold the typical corners of
the plain flavour: the six cells at ``tt_025C_1v80``, both level shifters at
``tt_025C_1v80_in1v40`` and tap_1 at ``tt_025C_1v40_in1v80``. They come from the plan's full
build, ``make libs JOBS=5`` on a clean checkout of commit 37e617b (``taskset -c 3-7``). Then
``scaline --build build release --jobs 6`` ran ``signoff run --release`` on ``signoff/lpflow.toml``,
``lpflow_lh.toml`` and ``lpflow_hl.toml`` (each ``SIGNOFF PASS``), and ``scaline report`` ran on
each, whose full text lands in ``build/report/CONFIG.txt``. These configurations hold the fast
corners too, so the worst errors below are taken over signoff's items at the typical corners only.

Accuracy
--------

==================================================  =========================================
figure                                              value
==================================================  =========================================
kit median error, tt_025C_1v80 plain, six cells     17.46 % (limit 25 %)
kit median error of the constraints (not judged)    21.50 %
worst off-grid error that signoff reported          -2.20 %, inputiso0p_1 A->X rise delay
                                                    (limit 5 % or 2 ps)
worst grid-point difference from signoff's deck     +1.01 %, inputiso0p_1 SLEEP->X rise slew
                                                    (17.61 ps against 17.43 ps)
==================================================  =========================================

The grid-point differences are the difference between our deck and signoff's. They are well
inside the 40 % of the bound that refinement leaves for them. signoff compares no table with the
kit at the two-rail corners (``unlike_kit``), so they have no kit median.

The kit median of each cell at ``tt_025C_1v80``, read from signoff's reference table (its pooled
median is signoff's own figure), and the worst off-grid error of each cell at each corner:

=====================  ===========  ===================  ===================  ===================
cell                   kit median   off-grid, equal      off-grid, LH         off-grid, HL
=====================  ===========  ===================  ===================  ===================
inputiso0p_1           17.45 %      -2.20 %              (not planned)        (not planned)
inputiso1p_1           14.28 %      -1.96 %              (not planned)        (not planned)
isobufsrc_8            21.19 %      -1.09 %              (not planned)        (not planned)
inputisolatch_1        15.35 %      -2.16 %, fall slew   (not planned)        (not planned)
lsbuf_lh_isowell_4     19.60 %      -1.22 %, fall slew   -0.90 %, fall slew   (not planned)
tap_1                  13.76 %      -1.56 %, fall delay  +0.84 %, rise delay  -1.37 %, fall delay
=====================  ===========  ===================  ===================  ===================

Latch constraints
-----------------

Our values at the middle of the kit's grid (0.5 ns on SLEEP_B and 0.5 ns on D), against the
kit's, in ns. The rise and fall constraints are D rising and D falling.

=====================================  ==========  ==========  ===============================
constraint                             ours        kit         set by
=====================================  ==========  ==========  ===============================
setup_falling, rise_constraint         -0.05957    -0.06026    10 % push-out of D to Q
setup_falling, fall_constraint         0.22852     0.36211     10 % push-out of D to Q
hold_falling, rise_constraint          0.07812     0.07524     Q moving 10 % of its swing
hold_falling, fall_constraint          -0.19434    -0.24824    Q moving 10 % of its swing
min_pulse_width at 0.5 ns              0.83333     0.83333     the full swing of the pulse
min_pulse_width at 0.01 ns             0.16598     0.31149     10 % push-out of SLEEP_B to Q
=====================================  ==========  ==========  ===============================

The D rising values agree with the kit's within 3 ps, and the D falling ones do not: our setup
is 134 ps shorter and our hold 54 ps longer. A probe of the fall setup entry (a scratch script,
run once on the ``make libs JOBS=6`` build at commit 1034eea, whose entry holds the same value,
and not kept) showed the stored node dipping to 0.38 V and recovering at our value, with Q's delay
9.2 % longer than at the far end of the bracket, so by our rule the level is captured in time. The
kit's rule for these tables is not written in its Liberty.
``scaline check-constraints`` passed on all nine entries it checks in the same build.

Table points after refinement
-----------------------------

The kit's grid is 7 slews by 7 loads.

=====================  =============  ========  ==============  ======
cell                   arc            edge      slews x loads   passes
=====================  =============  ========  ==============  ======
inputiso0p_1           A -> X         rise      8 x 7           1
inputiso0p_1           A -> X         fall      7 x 7           0
inputiso0p_1           SLEEP -> X     rise      7 x 7           0
inputiso0p_1           SLEEP -> X     fall      7 x 7           0
inputiso1p_1           A -> X         rise      9 x 7           1
inputiso1p_1           A -> X         fall      7 x 7           0
inputiso1p_1           SLEEP -> X     rise      9 x 7           1
inputiso1p_1           SLEEP -> X     fall      7 x 7           0
isobufsrc_8            A -> X         rise      8 x 7           1
isobufsrc_8            A -> X         fall      7 x 7           0
isobufsrc_8            SLEEP -> X     rise      8 x 10          1
isobufsrc_8            SLEEP -> X     fall      12 x 13         2
inputisolatch_1        D -> Q         rise      8 x 7           1
inputisolatch_1        D -> Q         fall      7 x 7           0
inputisolatch_1        SLEEP_B -> Q   rise      7 x 7           0
inputisolatch_1        SLEEP_B -> Q   fall      7 x 7           0
both level shifters    A -> X         both      7 x 7           0
=====================  =============  ========  ==============  ======

Level shifter delays
--------------------

A to X delay at one grid point that every typical corner's table holds (slew 0.122474 ns, and the
middle load of each cell's grid), in ns. The change is against the equal-rail corner.

=====================  =====================  ======================  ================  ================
cell                   corner                 rails (input, VPWR)     rise              fall
=====================  =====================  ======================  ================  ================
isowell_4, 16.573 fF   tt_025C_1v80           1.80 V, 1.80 V          0.21510           0.23397
isowell_4, 16.573 fF   tt_025C_1v80_in1v40    1.40 V, 1.80 V          0.23481 (+9 %)    0.30026 (+28 %)
tap_1, 8.00574 fF      tt_025C_1v80           1.80 V, 1.80 V          0.23227           0.18324
tap_1, 8.00574 fF      tt_025C_1v80_in1v40    1.40 V, 1.80 V          0.25164 (+8 %)    0.25732 (+40 %)
tap_1, 8.00574 fF      tt_025C_1v40_in1v80    1.80 V, 1.40 V          0.37777 (+63 %)   0.23327 (+27 %)
=====================  =====================  ======================  ================  ================

Deliverable files
-----------------

From the plan's full build, ``make libs JOBS=5`` on a clean checkout of commit 37e617b
(``taskset -c 3-7``). Then ``scaline --build build release --jobs 6`` ran every own check and
``signoff run --release`` on the six full configurations (each ``SIGNOFF PASS``), and ``scaline
report`` ran on each.

============================  =========  ===========  ============================================
file                          flavour    kit median   worst off-grid error that signoff reported
============================  =========  ===========  ============================================
``tt_025C_1v80``              plain      17.46 %      -2.20 %, inputiso0p_1 A->X rise delay
``tt_025C_1v80``              extracted  7.10 %       +8.09 %, isobufsrc_8 SLEEP->X fall delay
                                                      (-2.83 ps against -2.61 ps)
``ss_n40C_1v76``              extracted  8.46 %       +2.86 %, isobufsrc_8 SLEEP->X fall slew
``ff_n40C_1v95``              plain      15.30 %      -2.65 %, inputiso1p_1 SLEEP->X rise delay
``tt_025C_1v80_in1v40``       plain                   -0.90 %, isowell_4 A->X fall slew
``tt_025C_1v80_in1v40``       extracted               -0.61 %, isowell_4 A->X fall slew
``ss_n40C_1v76_in1v35``       extracted               +0.61 %, isowell_4 A->X fall slew
``ff_n40C_1v95_in1v56``       plain                   -1.44 %, isowell_4 A->X fall delay
``tt_025C_1v40_in1v80``       plain                   -1.37 %, tap_1 A->X fall delay
``tt_025C_1v40_in1v80``       extracted               -1.26 %, tap_1 A->X fall delay
``ss_n40C_1v35_in1v76``       extracted               -0.61 %, tap_1 A->X fall slew
``ff_n40C_1v56_in1v95``       plain                   -0.95 %, tap_1 A->X fall delay
============================  =========  ===========  ============================================

The limits are 25 % (plain) and 10 % (extracted) for the kit median, which signoff judges at the
equal-rail corners only, and 5 % or 2 ps off the grid. Per cell, the kit medians of the two new
equal-rail files are:

=====================  ==================  ==================
cell                   ss_n40C_1v76,       ff_n40C_1v95,
                       extracted           plain
=====================  ==================  ==================
inputiso0p_1           7.80 %              15.56 %
inputiso1p_1           5.29 %              11.87 %
isobufsrc_8            20.64 %             17.86 %
inputisolatch_1        5.77 %              13.72 %
lsbuf_lh_isowell_4     12.23 %             9.10 %
tap_1                  5.56 %              14.66 %
=====================  ==================  ==================

``scaline check`` found no miss in the twelve files. The closest figures to their bounds were the
isolation gate energy at ``tt_025C_1v80`` extracted (92 %) and at ``ss_n40C_1v76`` (88 %), both
isobufsrc_8 A->X fall. Every latch constraint check passed at the four equal-rail files.

A to X delay of each level shifter at the two-rail typical corners beside its equal-rail delay, at
slew 0.122474 ns and 0.5 fF (the one grid point that every corner's table of the cell holds), in ns:

=====================  ===========  ======================  ========================  ========================
cell                   flavour      equal rails             LH                        HL
=====================  ===========  ======================  ========================  ========================
isowell_4              plain        0.18208 / 0.20070       0.20177 / 0.26698
isowell_4              extracted    0.25133 / 0.27049       0.26912 / 0.37334
tap_1                  plain        0.15898 / 0.15186       0.17837 / 0.22593         0.24454 / 0.18723
tap_1                  extracted    0.22752 / 0.20736       0.24524 / 0.31050         0.36983 / 0.27121
=====================  ===========  ======================  ========================  ========================

Each entry is rise / fall, at ``tt_025C_1v80``, ``tt_025C_1v80_in1v40`` and ``tt_025C_1v40_in1v80``.

``scaline rails`` finds five disagreements with the kit's voltage ranges, all at the range end of
1.2 V where the delay passes three times its equal-rail value. At ``ss_n40C_1v76`` both shifters
fail with the input rail at 1.2 V and with VPWR at 1.2 V, and at ``ff_n40C_1v95`` tap_1 fails with
VPWR at 1.2 V. Their lowest working input rails are 1.26 V at ss for both shifters, and 1.10 V
(isowell_4) and 1.20 V (tap_1) at ff.

Output limits and settled windows
---------------------------------

From the plan's full build, ``make libs JOBS=5`` on a clean checkout of commit 37e617b
(``taskset -c 3-7``), which wrote ``build/report/limits.txt``. Later commits change no deck or
measurement code. A slew that passes ``max_transition`` at the kit's
``max_capacitance`` and the largest input slew (1.5 ns) is the table's value there, from the
slowest table of the output, and the written value is the largest load inside found by
simulation. The kit's ``max_transition`` is kept, between 1.486 and 1.511 ns.

=========================  =========  ==============  ==============  ===========  ============
corner                     flavour    cell, output    kit value (pF)  slew there   written (pF)
=========================  =========  ==============  ==============  ===========  ============
``tt_025C_1v80``           plain      inputiso0p_1 X  0.169383        1.7850 ns    0.142664
``tt_025C_1v80``           plain      inputiso1p_1 X  0.164805        1.7363 ns    0.14247
``tt_025C_1v80``           plain      latch Q         0.162058        1.7082 ns    0.142287
``tt_025C_1v80``           plain      tap_1 X         0.128184        1.6996 ns    0.113685
``tt_025C_1v80``           extracted  inputiso0p_1 X  0.169383        1.7940 ns    0.141842
``tt_025C_1v80``           extracted  inputiso1p_1 X  0.164805        1.7472 ns    0.141473
``tt_025C_1v80``           extracted  latch Q         0.162058        1.7164 ns    0.141504
``tt_025C_1v80``           extracted  tap_1 X         0.128184        1.7107 ns    0.112779
``ss_n40C_1v76``           extracted  inputiso0p_1 X  0.108042        1.5565 ns    0.104045
``ss_n40C_1v76``           extracted  inputiso1p_1 X  0.105296        1.5193 ns    0.104567
``ss_n40C_1v76``           extracted  tap_1 X         0.078745        1.4956 ns    0.078219
``ff_n40C_1v95``           plain      inputiso0p_1 X  0.223399        2.1101 ns    0.158782
``ff_n40C_1v95``           plain      inputiso1p_1 X  0.217905        2.0580 ns    0.159362
``ff_n40C_1v95``           plain      latch Q         0.214243        2.0238 ns    0.158905
``ff_n40C_1v95``           plain      tap_1 X         0.172129        1.9099 ns    0.135937
``tt_025C_1v80_in1v40``    plain      tap_1 X         0.128184        1.6996 ns    0.113685
``tt_025C_1v80_in1v40``    extracted  tap_1 X         0.128184        1.7107 ns    0.112779
``ss_n40C_1v76_in1v35``    extracted  tap_1 X         0.078745        1.4956 ns    0.078219
``ff_n40C_1v95_in1v56``    plain      tap_1 X         0.172129        1.9099 ns    0.135937
``tt_025C_1v40_in1v80``    plain      tap_1 X         0.128184        3.0555 ns    0.062939
``tt_025C_1v40_in1v80``    extracted  tap_1 X         0.128184        3.0760 ns    0.062033
``ss_n40C_1v35_in1v76``    extracted  tap_1 X         0.078745        4.5116 ns    0.024949
``ff_n40C_1v56_in1v95``    plain      tap_1 X         0.172129        2.8267 ns    0.091587
=========================  =========  ==============  ==============  ===========  ============

These 23 outputs change. In every one the slowest table is a rise (from A, from SLEEP or from
D), so the output's pull-up sets the limit. isobufsrc_8 and isowell_4 stay inside the kit's
value at every corner (0.61 to 1.45 ns), and so does the latch at ``ss_n40C_1v76`` (1.4907 ns).
The kit set its values for its own equal-rail corners. Our equal-rail rises at the kit's load run
0.6 % to 40 % past ``max_transition``. At the HL corners, where tap_1's VPWR is its lower rail,
its rise runs 1.9 to 3 times past it, so its written limit falls to between a third and a half
of the kit's. The second simulation of ``tests/procedures/test_limits_sim.py`` (the energy
check's own deck) gives tap_1's rise at ``tt_025C_1v40_in1v80`` plain as 1.50684 ns at the
written 0.062939 pF, against 1.50683 ns in the search and 1.508223 ns allowed, and 3.05551 ns at
the kit's 0.128184 pF (its ``rise_slew`` run once on the committed sample at commit a98b565).

In this build the settling test ran six decks again with a doubled window, and none stopped the
build: tap_1's A capacitance deck at ``ss_n40C_1v35_in1v76`` and five of tap_1's A to X rise
searches for the limits (one in each flavour at ``tt_025C_1v40_in1v80`` and three at
``ss_n40C_1v35_in1v76``). In six files the committed grids start tap_1's grid pass of the rise
with a longer window, doubled, or four times as long at ``ss_n40C_1v35_in1v76``.

In the full build at commit 23aac2b the settling test ran 12 decks again with a doubled window,
and one of them (tap_1's A to X rise at ``ss_n40C_1v35_in1v76``, first grid pass) a second time.
Every one was a tap_1 rise, except for tap_1's A capacitance deck at ``ss_n40C_1v35_in1v76``,
whose capacitance moved by 0.01 %. Against the libraries of the full build at 9f9144d (written by
the code of 71f3832), the delays of that build moved by 0.06 % at most and the slews by 0.6 % at
most (the larger time step of a doubled window), while tap_1's A to X rise_power at the smallest
slew and largest load moved a long way:

=======================  =========  ====================  ====================
corner                   flavour    9f9144d (pJ)          23aac2b (pJ)
=======================  =========  ====================  ====================
``tt_025C_1v40_in1v80``  plain      -0.01337              0.01451
``tt_025C_1v40_in1v80``  extracted  -0.00552              0.02569
``ss_n40C_1v35_in1v76``  extracted  -0.00216              0.02205
``ff_n40C_1v56_in1v95``  plain      0.00930               0.01880
``ss_n40C_1v76``         extracted  0.03539               0.04143
``ss_n40C_1v76_in1v35``  extracted  0.03405               0.04016
=======================  =========  ====================  ====================

The earlier windows had let X cross its slew thresholds and stop short of VPWR, so the load's
C V\ :sup:`2` was subtracted from a supply charge that had not all been drawn, and the internal
energy came out short or negative. ``scaline check`` judges each table at its middle entry, so
it did not see these corners of the tables.

Extracted flavour
-----------------

From the plan's full build, ``make libs JOBS=5`` on a clean checkout of commit 37e617b
(``taskset -c 3-7``): the six cells at ``tt_025C_1v80`` from the kit's layouts extracted by Magic.
Then ``scaline --build build release --jobs 6`` ran ``signoff run
signoff/lpflow_extracted.toml --release`` (``SIGNOFF PASS``), and ``scaline report`` ran on it.
The configuration holds ``ss_n40C_1v76`` too, so the errors below are taken over signoff's items
at ``tt_025C_1v80`` only. The plain column repeats the figures above.

=====================  ===============  ===============  ============================
cell                   kit median,      kit median,      worst off-grid error,
                       plain            extracted        extracted
=====================  ===============  ===============  ============================
inputiso0p_1           17.45 %          5.44 %           -1.94 %, A->X rise delay
inputiso1p_1           14.28 %          8.23 %           -2.40 %, SLEEP->X rise delay
isobufsrc_8            21.19 %          11.36 %          +8.09 %, SLEEP->X fall delay
                                                         (-2.83 ps against -2.61 ps)
inputisolatch_1        15.35 %          4.87 %           -1.14 %, SLEEP_B->Q fall slew
lsbuf_lh_isowell_4     19.60 %          4.12 %           -1.25 %, A->X fall slew
tap_1                  13.76 %          7.72 %           -1.58 %, A->X fall delay
all six                17.46 %          7.10 %
                       (limit 25 %)     (limit 10 %)
=====================  ===============  ===============  ============================

The gate is the median over the library, as signoff computes it. isobufsrc_8 on its own is 11.36 %
from the kit's tables in the extracted flavour. The kit median of the constraints (not judged) is
29.88 % extracted against 21.50 % plain.

The two-rail corners of the extracted flavour were signed off in the same release run with
``lpflow_lh_extracted.toml`` and ``lpflow_hl_extracted.toml``, each ``SIGNOFF PASS`` on its
typical and slow corner. The worst off-grid errors there were +0.61 % (isowell_4 A->X fall slew,
LH, at ``ss_n40C_1v76_in1v35``) and -1.26 % (tap_1 A->X fall delay, HL, at
``tt_025C_1v40_in1v80``).

Own checks of leakage and energy
--------------------------------

``scaline check`` in the CI run of commit d761abd (``.ci/run`` on a fresh clone, empty HOME,
``taskset -c 0,1``), against the bounds of ``doc/spec.rst``. Each entry is the figure closest to
its bound, over every library that CI built.

=================  =====================================  =====================================
class              worst leakage (share of the bound)     worst energy (share of the bound)
=================  =====================================  =====================================
level shifter      0 %                                    27 %, isowell_4 A->X fall,
                                                          ``ff_n40C_1v95_in1v56`` plain
isolation gate     0 %                                    48 %, isobufsrc_8 A->X fall, plain tt
                                                          (5.6749e-14 J against 5.696e-14 J)
isolation latch    0 %                                    35 %, SLEEP_B->Q fall, extracted tt
=================  =====================================  =====================================

The leakage differences round to 0 % of their bounds, because both sides solve the same operating
point. The bounds are 2.0e-12 W and 3.0e-16 J for the level shifters, 1.7e-12 W and 4.4e-16 J for
the isolation gates, and 4.2e-13 W and 2.1e-16 J for the latch (``doc/spec.rst``).

The check simulates the middle entry of each table, and a bound holds for every written entry.
``tests/checks/test_far_energy.py`` judges the level shifters' rising X entry from A at the largest
input slew (1.5 ns) and the largest load against the energy check's deck with its settling part
doubled until a further doubling moves the figure by under a tenth of the bound, and with a
largest step of a 2500th of the input's ramp. It passes in the same CI run, on the samples in
``lib/`` that ``make ci-libs JOBS=3`` wrote at commit 37e617b. The test prints no figures, so those
below come from a script that ran the test's own reference on the same samples once, at commit
ed13e79, and was not kept:

=========================  =========  ==========  =============  =============  ================
corner                     cell       load (pF)   written (J)    settled (J)    share of bound
=========================  =========  ==========  =============  =============  ================
``tt_025C_1v80``           tap_1      0.128184    6.9548e-14     6.9555e-14     2 %
``tt_025C_1v80_in1v40``    tap_1      0.128184    6.5402e-14     6.5436e-14     11 %
``tt_025C_1v80_in1v40``    isowell_4  0.549326    9.3008e-14     9.3057e-14     16 %
``ff_n40C_1v95``           isowell_4  0.724192    1.20225e-13    1.20287e-13    21 %
=========================  =========  ==========  =============  =============  ================

The same script gave tap_1 at ``tt_025C_1v80`` extracted, at the same entry, 9.2776e-14 J written
against 9.2784e-14 J settled (3 %), on the CI build's extracted netlist. The test holds no
extracted row, because the tests run before anything is extracted.


Rails
-----

These figures come from ``.ci/run`` on a fresh clone of commit 19ac918 (empty HOME,
``taskset -c 0,1``), whose ``make libs`` ends with ``scaline rails`` (the full text is
``build/report/rails.txt``). The 2-core time of that run was 1658 s, with other ngspice jobs on the
machine's remaining cores. The plan's full build, ``make libs JOBS=5`` on a clean checkout of
commit 37e617b (``taskset -c 3-7``), measured the same figures.

The measured ``related_power_pin``, ``related_ground_pin`` and ``power_down_function`` agree with
the kit's on every pin of the six cells at ``tt_025C_1v80``, and on both level shifters at the
two-rail corners, so the report has no finding.

====================  =============  =================  ==================  ======================
cell                  pin            related_power_pin  related_ground_pin  power_down_function
====================  =============  =================  ==================  ======================
inputiso0p_1          A, SLEEP, X    VPWR               VGND                (!VPWR+VGND)
inputiso1p_1          A, SLEEP, X    VPWR               VGND                (!VPWR+VGND)
isobufsrc_8           A, SLEEP, X    VPWR               VGND                (!VPWR+VGND)
inputisolatch_1       D, SLEEP_B, Q  VPWR               VGND                (!VPWR+VGND)
lsbuf_lh_isowell_4    A              LOWLVPWR           VGND                (input pin)
lsbuf_lh_isowell_4    X              VPWR               VGND                (!LOWLVPWR+!VPWR+VGND)
tap_1                 A              VPWRIN             VGND                (input pin)
tap_1                 X              VPWR               VGND                (!VPWRIN+!VPWR+VGND)
====================  =============  =================  ==================  ======================

The closest pick is the ground of isowell_4's A at ``tt_025C_1v80``: raising VGND moves its
switching point by 106 mV and raising VNB by 24 mV, 4.4 times less (the margin is 2). Every power
pick is at least 6.2 times clear of the next rail.

With its input rail at 0 V and A held at 0 V or left open, each level shifter keeps X at the level
it had. X stands at 1.800 V when it was high (1.400 V for tap_1 at ``tt_025C_1v40_in1v80``, which is
VPWR there) and at 0 V when it was low, so X does not follow X = A and the input rail is part of
``power_down_function``. With VPWR at 0 V the isolation gates' X, high before, stands between
0.394 V and 0.609 V.

Lowest working rails at ``tt_025C_1v80``, stepped by 0.05 V, with the delay at the middle entry of
the kit's grid kept within three times its equal-rail value:

=====================  ============  ==============  ===========================================
cell                   rail stepped  lowest working  first step that fails
=====================  ============  ==============  ===========================================
isowell_4              LOWLVPWR      1.10 V          1.05 V, X not fallen within the delay bound
tap_1                  VPWRIN        1.15 V          1.10 V, X not fallen within the delay bound
tap_1                  VPWR (HL)     1.20 V          1.15 V, X not risen within the delay bound
=====================  ============  ==============  ===========================================

Both cells work at each end of the kit's ``input_voltage_range`` and ``output_voltage_range``
(1.2 V and 2.1 V for each), by the same rule.

Second opinions
---------------

The isolation gate figures come from ``tests/procedures/test_second_opinion.py`` on inputiso0p_1
at ``tt_025C_1v80``, and the level shifter figures from
``tests/procedures/test_second_opinion_shifters.py`` at ``tt_025C_1v80_in1v40``, and the switching
points from ``tests/procedures/test_rails_sim.py`` at the same corner. The leakage, energy and
delay figures are those that ``pytest -s`` printed on the first two files at commit b75722e. Each
second simulation is a hand-written deck that reads one rail's current, ramps A in a straight
line, or sweeps A at a quarter of the binding run's step, with no part of the characteriser's
decks.

=============================================  ================  ================  ==========
figure                                         characteriser     second opinion    difference
=============================================  ================  ================  ==========
leakage, A=1 SLEEP=0, VPWR                     3.0910e-13 W      3.0910e-13 W      0.000 %
leakage, A=1 SLEEP=0, VPB                      8.1374e-12 W      8.1374e-12 W      0.000 %
supply energy A->X rise, 50 fF less 10 fF      1.2990e-13 J      1.2960e-13 J      +0.23 %
                                                                 ((C2-C1) V^2)
isowell_4 leakage, A=0, VPWR                   1.0102e-12 W      1.0102e-12 W      0.000 %
isowell_4 leakage, A=0, LOWLVPWR               2.9148e-14 W      2.9148e-14 W      0.000 %
tap_1 leakage, A=1, VPWR                       1.1445e-12 W      1.1445e-12 W      0.000 %
tap_1 leakage, A=1, VPWRIN                     9.7178e-14 W      9.7170e-14 W      +0.009 %
isowell_4 A->X rise delay, 122 ps, 5.16 fF     0.21371 ns        0.21362 ns        +0.04 %
isowell_4 A switching point, LOWLVPWR 1.40 V   0.67700 V         0.67725 V         -0.25 mV
isowell_4 A switching point, LOWLVPWR 1.54 V   0.74100 V         0.74175 V         -0.75 mV
=============================================  ================  ================  ==========

Verilog models
--------------

The six model sets were written by the plan's full build, ``make libs JOBS=5`` on a clean
checkout of commit 37e617b (``taskset -c 3-7``), from its own libraries, and judged by the
playback of ``scaline --build build release --jobs 6`` in the same folder. Every committed model
in ``verilog/`` is identical to the one that build wrote. No path, power level, x level or Yosys
read of any set missed. Each entry is at the kit's smallest slew, 0.01 ns, and the load entry
nearest four times the median input capacitance of the set's library. Delays are in ps.

.. list-table::
   :header-rows: 1
   :widths: 26 10 24 28 6 6

   * - set
     - median input
     - worst Icarus against Liberty
     - worst Icarus against ngspice
     - power levels
     - x levels
   * - plain ``tt_025C_1v80``
     - 1.261 fF
     - -0.404, isowell_4 fall
     - +0.324 of 3.334, inputiso1p_1 SLEEP rise
     - 361
     - 312
   * - extracted ``tt_025C_1v80``
     - 1.869 fF
     - +0.483, isobufsrc_8 SLEEP fall
     - +0.471 of 2.000, isobufsrc_8 SLEEP fall
     - 361
     - 312
   * - plain ``tt_025C_1v80_in1v40``
     - 5.495 fF
     - -0.488, tap_1 fall
     - -0.560 of 11.828, tap_1 fall
     - 85
     - 8
   * - extracted ``tt_025C_1v80_in1v40``
     - 6.680 fF
     - -0.416, tap_1 rise
     - -0.449 of 16.372, tap_1 fall
     - 85
     - 8
   * - plain ``tt_025C_1v40_in1v80``
     - 5.481 fF
     - -0.432, tap_1 fall
     - -0.388 of 12.119, tap_1 fall
     - 38
     - 4
   * - extracted ``tt_025C_1v40_in1v80``
     - 6.586 fF
     - -0.457, tap_1 fall
     - -0.381 of 16.719, tap_1 fall
     - 38
     - 4

Every power and x level was exact (no pessimistic level), and every model read with ``FUNCTIONAL``
was proven equal to its Liberty function with no constant output.

tap_1 is in every family, so its specify delays show what the sets change. Each range is that of
the cell's ``cell_rise`` and ``cell_fall`` tables over the corners of the configuration, read from
the libraries of the same build. Before the sets, the equal-rail plain model (151 ps and 115 ps)
stood in every configuration, and its 115 ps fall lay below the range of each extracted
configuration.

=================================  ===========  ===========  =============================
configuration                      rise (ps)    fall (ps)    table range (ns)
=================================  ===========  ===========  =============================
``lpflow``                         151          115          0.07834 to 1.452
``lpflow_extracted``               262          192          0.1574 to 1.613
``lpflow_lh``                      313          236          0.09428 to 1.748
``lpflow_lh_extracted``            378          327          0.192 to 1.959
``lpflow_hl``                      551          242          0.09566 to 2.492
``lpflow_hl_extracted``            672          334          0.2226 to 4.264
=================================  ===========  ===========  =============================

Each of the six full configurations then ended ``SIGNOFF PASS`` on this build with ``signoff run
--release`` in the same release run, with every specify item passing.

The six planted model errors were applied to copies of the project at commit 71f3832 with the
measurements of the full build at commit 9f9144d, each written in both flavours and judged by
``scaline icarus``.
Each missed on every set that holds the cell it touches, and on nothing else:

==============================  ===========================================================
patch                           misses
==============================  ===========================================================
``specify_rise_fall_swapped``   52 of the 52 paths of the six sets
``specify_load_column``         52 of the 52 paths of the six sets
``model_power_down_dropped``    186 power levels in each flavour: 132 in the equal-rail set,
                                36 in the LH set and 18 in the HL set
``model_floating_input``        9 x levels in each flavour: isowell_4 and tap_1 at A = z,
                                and the latch at D = z while open
``model_latch_unknown_enable``  24 x levels of the latch in each flavour, SLEEP_B at x or z
                                with D unlike Q
``model_notifier_functional``   the latch in each flavour: Q driven by a constant, and not
                                proven equal to its Liberty function
==============================  ===========================================================

Yosys mapping
-------------

``scaline yosys`` ran within ``scaline --build build release --jobs 6`` at commit 37e617b on the
twelve deliverable files of the plan's full build (``make libs JOBS=5``, ``taskset -c 3-7``).
Every library passed, with the same cells in each of its kind, and OpenSTA linked every netlist
with no warning.

========================================  =============  ========================================
libraries                                 design         cells
========================================  =============  ========================================
``tt_025C_1v80`` plain and extracted,     isolation      inputiso0p_1 1, inputiso1p_1 1,
``ss_n40C_1v76`` extracted,                              inputisolatch_1 1
``ff_n40C_1v95`` plain
the four LH files                         shifters_lh    lsbuf_lh_isowell_4 1,
                                                         lsbuf_lh_hl_isowell_tap_1 1
the four HL files                         shifters_hl    lsbuf_lh_hl_isowell_tap_1 1
========================================  =============  ========================================

Crossing design
---------------

These figures come from ``scaline crossing`` as ``scaline --build build release --jobs 6`` ran it
at commit 37e617b on the plan's full build (``make libs JOBS=5`` at 37e617b under
``taskset -c 3-7``), with ff_n40C_1v95 plain as the min side and ss_n40C_1v76 extracted as the max
side. The CI run of commit d761abd, with the typical plain files as the max side, is named where it
is quoted. ``build/report/crossing.txt`` holds the whole table of every run.

Every one of the seven instances was bound to the file of its side on both edges (28 of 28 rows,
in the plan's run and in the CI run): report_dcalc's table value at the middle shared entry
equalled the file's entry to the printed femtosecond. On the max side OpenSTA's report names the
min file's library for every instance, as the probe found, while its values are the max file's.

The longest net (``data_shifted``, 1000 um from isowell_4 to inputiso0p_1) and the shortest
(``enable_shifted``, 5 um from isowell_4 to inputiso1p_1), rising edges, in ps. The table column is
the table's own error at the lumped load. prima and ccs_ceff, which read the driver waveforms,
follow in the next section.

=====================  ====  ===============  ========  ======  ===============  ========
calculator             side  gate, OpenSTA    ngspice   table   wire, OpenSTA    ngspice
=====================  ====  ===============  ========  ======  ===============  ========
``data_shifted``
dmp_ceff_elmore        max   520.63           519.67    -0.21   38.64            39.92
dmp_ceff_two_pole      max   520.63           519.67    -0.21   39.40            39.92
arnoldi                max   515.51           519.67    -0.19   41.65            39.92
dmp_ceff_elmore        min   236.48           235.66    -0.02   37.11            40.02
dmp_ceff_two_pole      min   236.48           235.66    -0.02   38.75            40.02
arnoldi                min   231.49           235.66    -0.10   42.61            40.02
``enable_shifted``
dmp_ceff_elmore        max   315.99           316.02    -0.03   0.01             0.01
dmp_ceff_two_pole      max   315.99           316.02    -0.03   0.01             0.01
arnoldi                max   316.00           316.02    -0.03   0.00             0.01
dmp_ceff_elmore        min   130.32           130.30    +0.03   0.01             0.01
dmp_ceff_two_pole      min   130.32           130.30    +0.03   0.01             0.01
arnoldi                min   130.33           130.30    +0.03   0.00             0.01
=====================  ====  ===============  ========  ======  ===============  ========

On the falling edge of ``data_shifted`` the wire delay is 36.87, 39.14 and 43.01 ps against
38.53 ps at max, and 35.15, 37.57 and 45.56 ps against 37.71 ps at min. Over all five
calculators the table's own error reached -3.78 ps, on inputiso0p_1's SLEEP to X fall at max under
prima (of 377 ps). Its largest share of the limit was 46 %, -1.72 ps on the same arc at min under
ccs_ceff (of 75 ps), so no table missed.

Each calculator's worst gap against ngspice, less the table's error, of 108 figures a calculator
(gate delays, wire delays and slews at the load pins, on both sides):

=====================  ==========================================  ===================
calculator             worst                                       beyond 5 % or 2 ps
=====================  ==========================================  ===================
dmp_ceff_elmore        +10.18 ps, slew at inputiso0p_1's A, min    5
dmp_ceff_two_pole      -6.49 ps, slew at tap_1's A, min            4
arnoldi                +23.03 ps, slew at inputiso0p_1's A, min    9
=====================  ==========================================  ===================

Every reduction that breaks down does so on the two long nets, ``data_shifted`` and
``data_driven``. arnoldi overstates the far-end slew (by up to 28 ps) and the wire delay (by up to
7.85 ps), dmp_ceff_two_pole understates the far-end slew (by up to 17 ps), and dmp_ceff_elmore
overstates the far-end slew (by up to 12 ps) and understates the wire delay by 2.6 to 2.9 ps at
min. Gate delays hold within the limit under these three calculators. No gap on the 270 um branch
of ``hold`` or on a short net breaks down.

Two findings concern the tool rather than the tables:

- Set after ``dmp_ceff_elmore`` in one session, ``dmp_ceff_two_pole`` gave 0 ps on all 24 wire
  edges. Alone it gave 39.40 ps on ``data_shifted`` (rise, max), and 38.74 ps in the CI run.
- Under arnoldi, prima and ccs_ceff, report_dcalc prints the table at the total capacitance, which
  is not the delay that the timing used, so the gate delays here come from report_edges.

The crossing flow took about 35 s of the CI run on two cores, 31.9 s of it in the stage
references. The whole ``.ci/run`` of commit d761abd, on a fresh clone with an empty HOME and
``taskset -c 0,1``, was green in 1418 s (955 tests and the listed miss in 318 s, the pool of
``make ci-libs`` 424 s), with all four CI configurations ``SIGNOFF PASS``.

Driver waveforms
----------------

Two builds made these figures with the deck and measurement code of commit 37e617b: the CI
sample's build in the CI run of commit d761abd (``make ci-libs JOBS=2`` under ``taskset -c 0,1``)
with ``scaline waveforms`` and ``scaline crossing --sample ci`` on it, and the plan's full build
(``make libs JOBS=5`` at 37e617b under ``taskset -c 3-7``) with ``scaline waveforms`` on its
twelve files and ``scaline crossing`` on the plan's corners (ff_n40C_1v95 plain against
ss_n40C_1v76 extracted), both run by ``scaline --build build release --jobs 6``.

The two second opinions on the waveforms, at the middle slew and load of every arc and edge of the
seven CI libraries (68 vectors), missed nowhere. The charge under a vector came within -0.89 % to
+0.78 % of the load times the swing (the 0.5 % left out at each end accounts for most of it), and
ngspice driven by a vector crossed the output threshold within +1.80 ps of the written delay
(isobufsrc_8 SLEEP to X rise at ``tt_025C_1v80``, of 157.5 ps). In the plan's twelve files one
vector misses the charge check, tap_1's A to X fall at ``ss_n40C_1v35_in1v76`` extracted
(-3.97 %), because X overshoots VPWR before it falls, and the miss stands in ``signoff/pending``.
Over every vector of isowell_4 at ``ss_n40C_1v76_in1v35`` extracted and ``tt_025C_1v80_in1v40``
plain, the charge stayed within 0.68 %.

prima and ccs_ceff ran on every one of the 44 arc edges of the crossing design in both runs, with
no fall-back found. Their gate and wire delays on the longest and the shortest net, rising edges, in
ps, beside ngspice:

=====================  ====  ==============  ========  ==============  ========
calculator             side  gate, OpenSTA   ngspice   wire, OpenSTA   ngspice
=====================  ====  ==============  ========  ==============  ========
``data_shifted``
dmp_ceff_elmore        max   520.63          519.67    38.64           39.92
arnoldi                max   515.51          519.67    41.65           39.92
prima                  max   552.95          519.67    39.93           39.92
ccs_ceff               max   549.65          519.57    42.45           39.92
dmp_ceff_elmore        min   236.48          235.66    37.11           40.02
arnoldi                min   231.49          235.66    42.61           40.02
prima                  min   236.28          235.66    39.87           40.02
ccs_ceff               min   235.56          235.60    41.85           40.02
``enable_shifted``
dmp_ceff_elmore        max   315.99          316.02    0.01            0.01
arnoldi                max   316.00          316.02    0.00            0.01
prima                  max   320.59          316.02    0.01            0.01
ccs_ceff               max   315.89          315.92    0.01            0.01
dmp_ceff_elmore        min   130.32          130.30    0.01            0.01
arnoldi                min   130.33          130.30    0.00            0.01
prima                  min   131.09          130.30    0.01            0.01
ccs_ceff               min   130.27          130.23    0.01            0.01
=====================  ====  ==============  ========  ==============  ========

prima gives the rising wire delay of the long net best of all (39.93 ps against 39.92 ps at max),
but its gate delays and far-end slews miss more often than the other calculators': 33 of its 108
figures break down in the plan's run (24 for ccs_ceff, 9 for arnoldi, 5 for dmp_ceff_elmore). Its
largest misses are the latch's D to Q fall at the typical max side (172.7 ps against 272.9 ps in
the CI run), tap_1's fall (166.4 ps against 241.7 ps, CI run), the rising slew at ``data_out``
behind tap_1 at ss (1064.9 ps against 457.6 ps), and the falling slew at inputiso1p_1's A behind
isowell_4 at ss (305.0 ps against 37.4 ps). The vectors that these arcs read pass both second
opinions, so we read these misses as prima's own in this OpenSTA. ccs_ceff's worst gap is
+46.2 ps on the far-end slew of ``data_shifted`` at max.

Cost. The ``make libs JOBS=3`` build at c31df8e, with the recording, took 1997 s of jobs (592 s of
them in the delay tables) on three slots, against 2078 s (572 s) on six at dc3497c without it, so
the recording costs about 20 s of jobs, within what the slot count moves. Each library grew by a
factor of about ten (the sizes after are those of the plan's build at 37e617b):

=================================  ============  ============
file                               before (KB)   after (KB)
=================================  ============  ============
``tt_025C_1v80`` plain             106           1017
``tt_025C_1v80`` extracted         105           1008
``ss_n40C_1v76`` extracted         102           947
``ff_n40C_1v95`` plain             118           1187
``tt_025C_1v80_in1v40`` plain      22            174
``tt_025C_1v40_in1v80`` plain      13            90
=================================  ============  ============

Cost
----

``bench/point_cost.py`` measured these on an 8-core machine in four runs at commit 2c0e256: two
with ``--jobs 8`` and two with ``--taskset 0,1``. ``bench/README.rst`` gives the commands and the
full figures of one run of each kind. Each range below spans the runs of its kind.

==========================================  ==================================
figure                                      value
==========================================  ==================================
delay point in a shared ngspice process     36 ms to 48 ms
one point per ngspice process               0.36 s to 0.48 s
fixed cost of a deck (model load)           0.27 s to 0.50 s
ratio                                       8.5 to 10.3
two-gate sample, 8 cores (``--jobs 8``)     35.0 s and 37.2 s
two-gate sample, 2 cores (``taskset 0,1``)  109.3 s and 112.5 s
==========================================  ==================================

The CI sample has grown to the six cells at ``tt_025C_1v80`` and the two shifter corners. On a
fresh clone of commit 564976b with an empty HOME, ``taskset -c 0,1 .ci/run`` was green in 1492 s.
Its parts:

==========================================  ==================================
part (2 cores)                              time
==========================================  ==================================
``make test`` (297 tests)                   202 s
``tt_025C_1v80``, six cells                 819 s
``tt_025C_1v80_in1v40``, two shifters       94 s
``tt_025C_1v40_in1v80``, tap_1              56 s
whole ``.ci/run``                           1492 s
==========================================  ==================================

A second run of the same kind at commit b1c29e2 was green in 1070 s, with 581 s for
``tt_025C_1v80``, so the time on this machine varies by a third from run to run. The earlier
sample of four cells (commit 5fdca42) took 884 s in the same way, 247 s of it for
``tt_025C_1v80``. The growth there (247 s to 819 s) comes with the two new cells: isobufsrc_8,
whose SLEEP fall table took two refinement passes to 12 by 13 points, and the latch with its 42
constraint searches. We did not time the two apart.

A level shifter has one arc, so its two tables run in two ngspice processes, each holding the 49
grid points and 312 tested points of its table. That makes one table the critical path of a
shifter's corner: tap_1 alone at ``tt_025C_1v40_in1v80`` took 63 s with ``--jobs 8`` in the
``make libs`` run at 39ef9b2, and 56 s on 2 cores in the CI run above.

The plan's budget of 15 ms a point assumed signoff's own deck. Our decks take about 40 ms,
because they use a tighter reltol (1e-4 against 1e-3) and integrate every rail's charge for the
energy tables.

The twelve deliverable files, from the ``make libs`` run listed under Deliverable files (6 cores,
``--jobs 6``, not the 8 cores of the plan's budget, because a CI run held the other two). Grid
points are the points of the written tables, and tested points the extra points that refinement
simulated to test the interpolation between them:

============================  =========  ======  ==========  ===========  ============
file                          flavour    cells   time (s)    grid points  tested points
============================  =========  ======  ==========  ===========  ============
``tt_025C_1v80``              plain      6       431         1181         8624
``tt_025C_1v80``              extracted  6       506         1156         8264
``ss_n40C_1v76``              extracted  6       398         1085         7480
``ff_n40C_1v95``              plain      6       607         1394         11166
``tt_025C_1v80_in1v40``       plain      2       60          196          1248
``tt_025C_1v80_in1v40``       extracted  2       69          196          1248
``ss_n40C_1v76_in1v35``       extracted  2       80          196          1248
``ff_n40C_1v95_in1v56``       plain      2       109         196          1248
``tt_025C_1v40_in1v80``       plain      1       67          98           624
``tt_025C_1v40_in1v80``       extracted  1       58          98           624
``ss_n40C_1v35_in1v76``       extracted  1       89          98           624
``ff_n40C_1v56_in1v95``       plain      1       50          98           624
all twelve                                       2524        5992         43022
============================  =========  ======  ==========  ===========  ============

The twelve files took 42 minutes of characterisation against the plan's budget of 12 minutes on 8
cores, so the budget is missed by more than three times. The fast corner costs most, because its
sharper edges need more refinement (1394 grid points against 1181 at tt). The time of
``ss_n40C_1v35_in1v76`` includes one delay deck run again with a doubled window.

The CI sample after the fast corner was added (four cells at ``tt_025C_1v80`` in both flavours and
at ``ff_n40C_1v95`` plain, and the two-rail typical corners plain) was green in 2181 s on a fresh
clone of commit 1001dc6 with an empty HOME and ``taskset -c 0,1``, against the 45-minute budget
(2700 s). A run of the same kind at commit 327cd89, before the cut and without the fast corner,
took 2427 s. With the Verilog model sets (four sets played back, and the power, x and Yosys checks
with their four planted errors), ``.ci/run`` on a fresh clone of commit 33acd4d was green in 2285 s
in the same way, with no other job on the machine. We did not time its parts. With the output
limits and the settling test, ``.ci/run`` on a fresh clone of commit 9a6f8bc was green in 2259 s
in the same way (577 tests, every CI configuration ``SIGNOFF PASS``, every ``rebuilt`` item
passing against the samples in ``lib/``), with only a short test run on the other cores in its
first minutes. The characterisation steps took 437 s (``tt_025C_1v80`` plain), 411 s (extracted), 476 s (``ff_n40C_1v95``), 97 s and
95 s (the two-rail corners).

One pool for the twelve files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make libs JOBS=8`` on a fresh clone of commit 7a4ce59, with only a few seconds of unit tests
beside it on the 8 cores, took 1119 s: 67 s to make the virtual environment, 4 s to extract the
layouts, 34 s to parse three kit headers one after another (later commits parse them side by
side), 956 s for the twelve files in one pool, and 52 s for the four constraint checks. The pool's
slots were busy 100 % of its 956 s, with 7630 s of jobs, and ngspice used 7511 s of processor
time. Every measurement file and every library of the build is identical to those of the full
build at commit 23aac2b, which ran the files one after another.
The steps over all twelve files (``build/report/build_profile.txt``, summed over the files by
step):

============  ======  ===========  ======  ========  ======
step          jobs    from (s)     wall    job s     busy
============  ======  ===========  ======  ========  ======
bindings      36      1            89      520       73 %
truth         36      56           41      15        5 %
sequences     4       66           41      11        3 %
leakage       40      59           60      22        5 %
power-down    52      61           65      40        8 %
rail scans    8       84           69      121       22 %
pins          121     64           134     150       14 %
delay         259     66           890     6150      86 %
constraints   156     694          99      598       76 %
============  ======  ===========  ======  ========  ======

A step's busy share is its job seconds over its wall time on 8 slots. The steps overlap, and the
slots were never idle. The delay tables and the output-limit searches (counted with them in this
run) take 81 % of the work, and no deck was cut into slices because the queue never ran short.
With every slot busy, the wall time is the ngspice work over eight cores, so the plan's 12
minutes on 8 cores were missed by a third at that commit (the grids and the merge below met them).

The CI sample now holds isobufsrc_8 at ``tt_025C_1v80`` and ``ff_n40C_1v95`` plain and the fast
two-rail twins. ``taskset -c 0,1 .ci/run`` on a fresh clone of commit c4725a8 with an empty HOME
was green in 3323 s (658 tests in 457 s, every CI configuration ``SIGNOFF PASS``, every
``rebuilt`` item passing), while the full build's sign-off and the benchmarks of ``bench/README.rst``
used cores 2 to 7 for most of it. The
pool of ``make ci-libs`` ran 2388 s with both slots busy (4774 s of jobs, 4710 s of ngspice
processor time), and the four sign-off runs took about 340 s, 233 s of it for their faults. That
is over the 45 minutes (2700 s) of the plan, against the 1906 to 2447 s of the earlier sample
without isobufsrc_8, and it stands in ``signoff/pending`` as ``plan:budget:ci``. A second run at
commit 192daed, with the tests beside the characterisation and nothing else on the machine, took
3450 s (the tests 907 s and the pool 2920 s), so the tests went back to running first.

What a point costs was measured with ``bench/device_cost.py``. isobufsrc_8's points take about as
many time steps as the small gates' (447 against 462), because the largest step is a fixed share
of the window, so its longer window and larger loads do not make it dear. Its netlist has 36
transistors (eight parallel copies of each output-stage device) against eight in inputiso0p_1, and
each time step evaluates every one: 208 ms a point against 52 ms in the run at commit 55ca3f8, and
34 ms with the copies merged by ``m=``. The run at commit 6f0f89e (``bench/README.rst``), with
the merge in the build, gave 157 ms a point on the kit's 36 devices and 30 ms on the 6 merged
ones, against 42 ms for inputiso0p_1.

Committed grids and merged devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the refined grids committed in ``grids/`` and parallel devices merged for the transients, a
build simulates the grid points alone, on fewer devices.

``scaline refine`` at commit 7d897e7 (``.venv/bin/scaline --build build/refine refine --jobs 8``,
with the layouts extracted and the three kit headers cached beforehand, nothing else on the 8
cores) took 620 s for the whole command, of which the pool ran 617 s on 8 slots, busy 98 %, with
4855 s of jobs and 4774 s of ngspice processor time. Every one of the 104 tables passed. That is the
build of every file with the refinement of every table, the work of the 1119 s run at 7a4ce59 less
what the merge saves. The grids committed now come from the same command at commit dc05d06 on 6
cores (``taskset -c 2-7``, 915 s, while a CI run held cores 0 and 1), after ngspice's version
joined the digest. It changed every digest and no grid line, and its measurement files, Liberty
files and Verilog models are byte-identical to those of the run at 7d897e7.

``make libs JOBS=8`` on a fresh clone of commit 2c84037 with an empty HOME and nothing else on the
machine took 415 s, against 1119 s at 7a4ce59, the plan's 12 minutes and its goal of 6. That
includes the virtual environment, the extraction, the kit headers, the four constraint checks and
the reports. The pool ran 270 s on 8 slots, busy 99 %, with 2137 s of jobs and 2090 s of ngspice
processor time (``build/report/build_profile.txt``):

============  ======  ===========  ======  ========  ======
step          jobs    from (s)     wall    job s     busy
============  ======  ===========  ======  ========  ======
bindings      36      2            90      558       77 %
truth         36      59           36      20        7 %
leakage       40      62           37      22        7 %
power-down    52      65           39      37        12 %
pins          121     68           66      123       23 %
sequences     4       68           29      11        5 %
delay         104     71           185     538       36 %
rail scans    8       82           45      105       29 %
constraints   156     82           117     613       65 %
limits        107     254          15      111       90 %
============  ======  ===========  ======  ========  ======

``signoff run`` on each of the six full configurations of that build (``taskset -c 2-7``, one after
another, while a CI run held cores 0 and 1) ended ``SIGNOFF PASS`` every time: ``lpflow`` in 226 s
with its ten faults caught (the dropped grid line among them, on the line it lacks),
``lpflow_extracted`` in 107 s with the merge fault caught, ``lpflow_lh`` in 48
s, and the other three in 6 s or less.

``scaline refine --check`` on a fresh clone of commit 2c84037 (``--jobs 6`` under ``taskset -c
2-7``, while CI runs held cores 0 and 1) derived every grid again and found all 104 equal to the
committed ones, in 927 s for the whole command (922 s of pool, 5518 s of jobs).

``.ci/run`` on a fresh clone of commit 6f0f89e with an empty HOME, ``TERM=dumb`` and ``taskset -c
0,1`` was green in 1864 s, against 3323 s at c4725a8, the plan's 45 minutes and its goal of 30
(1800 s). Other runs held cores 2 to 7 for most of it (the refinement of commit dc05d06 and, at the
start, this sign-off of the full build). Its parts:

==============================================  ==========================================
part (2 cores)                                  time
==============================================  ==========================================
``make test`` (763 tests and one listed miss)   443 s
pool of ``make ci-libs`` (7 files)              599 s, both slots busy, 1196 s of jobs
``scaline merge-check --sample ci``             105 s (171 ngspice runs)
faults of ``ci_lpflow``                         250 s
faults of ``ci_lpflow_extracted``               82 s
faults of ``ci_lpflow_lh``                      68 s
whole ``.ci/run``                               1864 s
==============================================  ==========================================

All four CI configurations ended ``SIGNOFF PASS``, with every ``rebuilt`` item passing against the
samples in ``lib/``. The first run of the same kind, at commit 2c84037, failed in ``make test``:
with ``TERM=dumb`` ABC hung inside three Yosys tests until their time-out (design review Q7). A
third, at commit ac7bbaa with the merge check judging each figure on its own noise, was green in
1580 s (773 tests and the listed miss in 369 s, the pool 530 s with 1059 s of jobs, the merge check
92 s), while the sign-off and the grid check of the full build at commit 6451208 held cores 2 to 7.

The merge check of that run (``build/report/merge_check.txt``) found no miss. The noise of the
figures, the largest difference that the reltol change made to each figure of each cell over its
decks, ran from 3.1e-14 s (inputiso1p_1 plain) to 1.43e-13 s (isowell_4 extracted) in delay, from
2e-14 s to 1.65e-13 s in slew, and from 3.81e-19 C (inputiso1p_1's VNB) to 7.87e-17 C
(isobufsrc_8's VPWR) in supply charge. The merged figures closest to their noise were isobufsrc_8
plain's VGND charge (4.41e-17 C against 4.55e-17 C) and tap_1 plain's VGND charge (2.9e-18 C
against 3.5e-18 C). Cells with nothing to merge gave differences of 0. The merged leakage, which is
reported and not judged, differed by up to 1.82 fA (isobufsrc_8's VPB), where the reltol change
moved no leakage figure by more than 0.1 fA.

The delay tables fell from 6150 s of jobs to 538 s. The latch's searches (613 s) and the binding
sweeps (558 s, on the kit's devices, since the DC decks are not merged) are now the largest steps,
and the 6-minute goal is missed by 55 s. Every Liberty file of the build (12 libraries and 36
per-cell files), every measurement file and every Verilog model is byte-identical to those of the
refining build above.

A second ``make libs JOBS=8`` in the same way, on a fresh clone of commit 6451208 with the grids of
dc05d06, took 383 s (pool 244 s, busy 99 %, 1932 s of jobs, 1902 s of ngspice processor time),
23 s over the goal, and its 48 Liberty files, 36 measurement files and 18 Verilog models are again
byte-identical to those of the refining build at dc05d06.


The 3 ps largest step
~~~~~~~~~~~~~~~~~~~~~

The delay, capacitance and input-energy decks stop their largest time step at 3 ps since commit
ca2b2b9. Two ``make ci-libs JOBS=3`` runs side by side on this machine, each on three cores
(``taskset -c 2-4`` on the code of commit 3f17de0, and ``taskset -c 5-7`` on 37e617b), took 238 s
and 306 s of pool with 709 s and 913 s of jobs. The delay tables grew from 162 s to 319 s of jobs
and the output limits' searches from 36 s to 98 s, and every other phase stayed within 11 s.
``make grids JOBS=6`` on a clean checkout of ca2b2b9 took 907 s with 5184 s of jobs (4379 s in the
delay decks), and the full build of the plan at 37e617b (``make libs JOBS=5``) 309 s of pool with
1536 s of jobs (684 s in the delay decks). ``.ci/run`` on a fresh clone of commit d761abd (empty
HOME, ``taskset -c 0,1``) was green in 1418 s: 955 tests and the listed miss in 318 s, the pool of
``make ci-libs`` 424 s with 846 s of jobs, and the merge check, whose delay decks run at reltol
1e-6 and 1 ps, 66 s for its 171 ngspice runs.

Layout by the method
--------------------

The package was laid out by the method at commit 748f93c (see Layout in ``doc/design.rst``), and
every deck template now holds the whole SPICE text of its run. The move was meant to change no
figure, and these runs compared it with the code of commit 77f8611, every file byte for byte with
the path of its build folder taken out.

``make JOBS=6 libs`` on a fresh clone of 77f8611, then ``make write``, ``scaline check``, ``scaline
playback`` and ``scaline yosys`` (536 s), against the same commands on a fresh clone of 68428bb
(the move and its grids, ``make JOBS=7 libs``, 469 s):

==============================================  =======================================
files of the build                              compared
==============================================  =======================================
ngspice decks (``deck.sp``), every step and     806 identical
check, the pipe-mode constraint decks included
measurement and other JSON files                66 identical
Liberty files (12 libraries, 36 per-cell)       48 identical
Verilog models and testbenches                  84 identical
netlists, ours and the extracted ones           191 identical
reports (checks, playback, Yosys, rails,        21 identical
limits, constraint checks)
==============================================  =======================================

What differed was the pool's timing profile, the 54 Icarus ``.vvp`` files (which hold memory
addresses) and the 18 intermediate files of signoff's extraction (a time stamp, and the order of
the capacitor lines in ``flat.spice``). The netlists that our decks read from that extraction are
identical.

``scaline write`` at 68428bb from the measurements cached by the build of 77f8611 gave 66 files
(48 Liberty files and 18 models) that ``cmp`` finds identical to those that 77f8611 wrote.

A whole ``scaline refine`` on a fresh clone of 748f93c (``make JOBS=7 grids``, 1103 s) simulated
every cell at every corner afresh from the kit grid. Its 723 decks, 36 measurement files, 48
Liberty files, 18 models and 78 netlists are identical to those of the refinement at dc05d06, whose
simulation code 77f8611 still had. The grids it wrote differ from the committed ones only in their
104 digests, which hash the delay template, and in the commit named in their run labels.

Before the build, the rendered decks were compared without simulating. Every kind of deck, for
every cell at the nine corners and both flavours, rendered by the code of 77f8611 and by the new
templates with the same arguments, gave 10386 identical decks. The 716 characterisation decks that
the clean build of 77f8611 ran (its 208 constraint decks among them) were rendered again from the
new templates with the points that each deck recorded, and all were identical. So were 1296 trials
sent through the pipe (setup, hold and pulse width at every corner of the latch), the 72 decks of
``scaline check`` and the 18 of the playback, which make up the build's 806 decks.
