Scaline specification
=====================

This page holds the limits that our own checks and measurements apply. signoff's limits are its
own and are not repeated here.

Rails
-----

The pg data of every cell is measured at each corner that is characterised
(``scaline/rails.py`` holds the same figures).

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
                                       steps; side inputs at 0 V or the highest rail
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
turn. For a closed latch the function gives the level it held.
