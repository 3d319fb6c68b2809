# Scaline

Scaline characterises the low-power cells of sky130_fd_sc_hd (the lpflow level shifters and
isolation cells) with ngspice, starting from the kit's own netlists, and writes Liberty with the
low-power attributes that flows read: pg pins, isolation and level shifter attributes, enable arcs
with their `when` conditions, internal power and leakage per state and rail, and the driver's
output current waveforms (CCS) that OpenSTA's prima and ccs_ceff read. Every number in the
written tables comes from our own ngspice runs. The kit's Liberty supplies only the header, the
index grids, `max_transition` and `max_capacitance`. Where the kit's `max_capacitance` would let our
measured output slew pass `max_transition` at the largest input slew, the largest load that keeps it
inside is found by simulation and written instead. The rail bindings and `power_down_function` of every pin are measured
too, and compared with the kit's values.

The six cells are the isolation gates `lpflow_inputiso0p_1`, `lpflow_inputiso1p_1` and
`lpflow_isobufsrc_8`, the isolation latch `lpflow_inputisolatch_1` with its setup, hold and pulse
width, and the level shifters `lpflow_lsbuf_lh_isowell_4` and `lpflow_lsbuf_lh_hl_isowell_tap_1`.
They are characterised at `tt_025C_1v80` from the kit's netlists (plain) and from its layouts
extracted by Magic (extracted), at `ss_n40C_1v76` extracted and at `ff_n40C_1v95` plain. The level
shifters are also characterised at the two-rail corners of each process, with the input rail under
VPWR (both shifters, for example `tt_025C_1v80_in1v40`) or above it (tap_1, for example
`tt_025C_1v40_in1v80`). That makes twelve Liberty files, listed in doc/design.rst.

Each cell also gets a Verilog model in the kit's port order, with its function from the measured
truth table and a specify block whose delays are a library's values at one table entry. The models
come in one set per rail family (equal-rail, LH and HL) and flavour, each written from the family's
typical library. With `USE_POWER_PINS` an output goes to x while its measured
`power_down_function` holds, an input at z reads as x, and the timing checks stand under
`ifndef FUNCTIONAL` as in the kit's models. Icarus runs every path of each model against the
written Liberty and checks its power-down and x behaviour, Yosys proves each model read with
`FUNCTIONAL` equal to its Liberty function, and ngspice plays every path back on the transistors. Yosys maps a small isolation design (designs/isolation) with each
equal-rail library and checks a netlist of level shifters (designs/shifters) against each two-rail
library. OpenSTA times a small crossing design (designs/crossing) with the per-cell files of the
min and max corners under four delay calculators, with each instance's binding checked by value,
and ngspice simulates every stage again into the same wires. signoff/pending lists every cell,
corner, view and check of the plan that is not built yet.

## Set-up on a fresh machine

The main job (characterise the twelve Liberty files of the plan, every corner in the flavours it
delivers, and write them into build/):

    make libs

The tests:

    make test

Both make a virtual environment in .venv with the Python packages from pyproject.toml. `make libs`
puts every file into one pool of `JOBS` ngspice processes (all cores by default), and
`make libs SCHEDULER=tcp://HOST:8786` hands the same jobs to a dask.distributed cluster instead.
The delay tables are simulated on the refined grids committed in grids/, one file per Liberty file,
and a table whose grid is missing or was derived from other inputs stops the build. `make grids`
refines every table again from the kit's grid and writes those files.
`make check`
runs the whole CI script, .ci/run, which also rebuilds the smaller CI sample (`make ci-libs`) and
signs it off. `make release` builds the twelve files and fails unless every committed grid is what
the refinement gives now, every own check passes, signoff/pending is empty and every full
configuration passes with `--release`.

## Tools

The machine must have ngspice, OpenSTA (`sta`), Yosys, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. The project also needs `signoff`, the sign-off command that judges every Liberty file
against fresh simulations of its own. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and the
work is not signed off.

## Commands

`make libs` leaves the `scaline` command in .venv/bin, and the commands below work from a fresh shell
in the project folder as they are written.

| command | what it does |
| --- | --- |
| `.venv/bin/scaline build` | characterises every file of the plan in one worker pool (`--sample ci` for the CI sample, `--scheduler ADDRESS` for a dask.distributed cluster), writes the Liberty and Verilog views, and leaves the pool's profile in build/report/build_profile.txt |
| `.venv/bin/scaline characterise --corner tt_025C_1v80 --flavour plain --cells lpflow_inputiso0p_1 ...` | simulates the cells of one file, caches the measurements in build/measure and writes the Liberty |
| `.venv/bin/scaline refine` | refines every delay table of the plan from the kit's grid, as a build without committed grids does, writes the views and the grid files in grids/, and fails on a table that did not pass; `--check` compares with the committed grids instead and fails on any difference; `--corner`, `--flavour`, `--cells` and `--table CELL/PIN-OUT/EDGE` refine only part of a file |
| `.venv/bin/scaline build --refine-missing` | the build, refining the tables that have no committed grid or whose digest differs instead of stopping; it names them and writes their grids into build/grids (no make target passes it) |
| `.venv/bin/scaline merge-check --sample ci` | simulates every cell of the sample on its merged and its unmerged netlist at one point of every arc and edge, and fails where they differ by more than ngspice's own noise, in build/report/merge_check.txt |
| `.venv/bin/scaline extract` | extracts the kit's layouts with `signoff extract` into build/extracted, for `--flavour extracted` |
| `.venv/bin/scaline write` | rewrites every Liberty file of a flavour from build/measure, and the Verilog model sets of that flavour in build/verilog/FLAVOUR/CORNER, simulating nothing |
| `.venv/bin/scaline icarus` | checks every model set that the build wrote: each path's delay in Icarus against the written Liberty, the power-down and x behaviour in Icarus, and a Yosys proof of each model read with `FUNCTIONAL`, in build/report/icarus.txt |
| `.venv/bin/scaline playback` | the Icarus check, and every path of every set played back in ngspice at the same entry, in build/report/verilog.txt |
| `.venv/bin/scaline waveforms` | judges the output current waveforms of every built library at the middle slew and load of each arc: the charge under each against its load times the swing, and ngspice driven by each against the written delay, in build/report/waveforms.txt |
| `.venv/bin/scaline crossing` | times designs/crossing in OpenSTA with the per-cell files of the plan's min and max corners (`--sample ci` for CI's), checks each instance's binding by value, runs report_dcalc under dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi and prima in a fresh session each, and sets every stage against ngspice, in build/report/crossing.txt |
| `.venv/bin/scaline yosys` | maps designs/isolation with every equal-rail library and checks designs/shifters against every two-rail library, in build/report/yosys.txt |
| `.venv/bin/scaline check` | simulates every leakage and internal energy value of every built library a second time and judges it against the bounds in doc/spec.rst |
| `.venv/bin/scaline noise-floor` | measures how far leakage and energy move over simulator settings that should not move them, in build/report/noise_floor.txt |
| `.venv/bin/scaline check-constraints --corner tt_025C_1v80` | simulates each latch's written setup, hold and pulse width at chosen entries, at the value and one step past it |
| `.venv/bin/scaline rails` | compares the measured rail bindings and `power_down_function` with the kit's, and lists the level shifters' lowest working rails, in build/report/rails.txt |
| `.venv/bin/scaline limits` | lists each output's `max_capacitance`, the kit's against the one written, with the slew at each, in build/report/limits.txt |
| `.venv/bin/scaline release` | every own check on every built library, signoff/pending empty, and every full configuration with `--release`; it judges build/, the folder the configurations read, and refuses any other `--build` |
| `.venv/bin/scaline kit-check` | looks for the plan's six cells in every view of the installed kit |
| `.venv/bin/scaline pending` | prints signoff/pending and fails on a row that names an accuracy check |
| `signoff run signoff/ci_lpflow.toml` | signs off what CI builds at `tt_025C_1v80`; `ci_lpflow_extracted.toml`, `ci_lpflow_lh.toml` and `ci_lpflow_hl.toml` do the same for the extracted flavour and the two-rail corners |

Long runs print their progress on the terminal. The written files are build/lib/FLAVOUR/ with one
library per corner and one file per cell under build/lib/FLAVOUR/cells/CORNER/, and the model sets
are in build/verilog/FLAVOUR/CORNER/. Samples of the libraries that CI builds are committed in lib/,
the six model sets of the full build in verilog/FLAVOUR/CORNER/, and the refined grids of every file
in grids/.

The design is described in doc/design.rst, the design review table is doc/design_review.rst, and
the limits of our own runs and checks are in doc/spec.rst, and the measured figures of the last
full run are in doc/report.rst.
