"""The scaline command."""

import argparse
import os
import sys
from pathlib import Path

from . import plan


def _errors():
    from .cards import CardError
    from .checks.behaviour import BehaviourError
    from .checks.merge import MergeCheckError
    from .checks.power import CheckError
    from .checks.waveforms import WaveformError
    from .checks.yosys import YosysError
    from .grid import GridError
    from .grid_files import GridFileError
    from .kit import KitError
    from .limits import LimitError
    from .logic import LogicError
    from .netlist import NetlistError
    from .plan import PlanError
    from .pg import RailsError
    from .pool import PoolError
    from .procedures.cell import CharacteriseError
    from .procedures.constraints import ConstraintError
    from .release import ReleaseError
    from .report import ReportError
    from .spice import SpiceError
    from .sta.design import DesignError
    from .sta.flow import CrossingError
    from .sta.stages import StageError
    from .units import UnitError
    from .views.liberty import LibertyError
    from .views.verilog import VerilogError
    return (BehaviourError, CardError, CharacteriseError, CheckError, ConstraintError, CrossingError, DesignError,
            GridError, GridFileError, KitError, LibertyError, LimitError, LogicError, MergeCheckError, NetlistError,
            PlanError, PoolError, RailsError, ReleaseError, ReportError, SpiceError, StageError, UnitError,
            VerilogError, WaveformError, YosysError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scaline")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--cells-dir", default=str(plan.ROOT / "cells"), help="folder of cell cards")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="simulate cells at one corner and cache the measurements")
    run.add_argument("--corner", required=True)
    run.add_argument("--flavour", default="plain", choices=["plain", "extracted"])
    run.add_argument("--cells", nargs="+", required=True, help="full or short cell names")
    run.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    run.add_argument("--no-write", action="store_true", help="leave the Liberty files as they are")
    run.add_argument("--scheduler", default=None, help="address of a dask.distributed scheduler that runs the "
                                                       "jobs instead of local threads")
    grid_options(run)

    build = commands.add_parser("build", help="characterise every file of the plan, or of a sample of it, in one "
                                              "worker pool, then write the views")
    build.add_argument("--sample", default=None, help="a sample named in the plan, such as ci (default: every "
                                                      "deliverable file)")
    build.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    build.add_argument("--scheduler", default=None, help="address of a dask.distributed scheduler that runs the "
                                                         "jobs instead of local threads")
    grid_options(build)

    refine = commands.add_parser("refine", help="refine every delay table from the kit grid and write the grids "
                                                "into grids/, or compare them with the committed ones")
    refine.add_argument("--sample", default=None, help="a sample named in the plan, such as ci (default: every "
                                                       "deliverable file)")
    refine.add_argument("--corner", default=None, help="one file: its corner, with --flavour")
    refine.add_argument("--flavour", default=None, choices=["plain", "extracted"])
    refine.add_argument("--cells", nargs="+", default=None, help="only these cells (full or short names); the "
                                                                 "file's other entries are kept")
    refine.add_argument("--table", action="append", default=None,
                        help="only this table, as CELL/PIN-OUTPUT/EDGE (lpflow_isobufsrc_8/SLEEP-X/fall); "
                             "may be given again")
    refine.add_argument("--check", action="store_true", help="compare with the committed grids and fail on any "
                                                             "difference, writing nothing into the grid folder")
    refine.add_argument("--grids", default=str(plan.ROOT / "grids"), help="folder of the grid files (default: "
                                                                          "grids/)")
    refine.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    refine.add_argument("--scheduler", default=None, help="address of a dask.distributed scheduler")

    extract = commands.add_parser("extract", help="extract the kit's layouts with signoff extract into "
                                                   "build/extracted")
    extract.add_argument("--config", default="signoff/lpflow_extracted.toml",
                         help="signoff configuration that names the cells (default: signoff/lpflow_extracted.toml)")

    write = commands.add_parser("write", help="rewrite every Liberty file of a flavour from build/measure, and the "
                                              "Verilog model sets of that flavour, simulating nothing")
    write.add_argument("--flavour", default="plain", choices=["plain", "extracted"])

    check = commands.add_parser("kit-check", help="look for every cell of the plan in the installed kit")
    check.add_argument("--kit", default=None, help="kit name under $PDK_ROOT (default: $PDK or sky130A)")
    check.add_argument("--cells", nargs="*", default=None)

    check = commands.add_parser("check-constraints", help="simulate each latch's written setup, hold and pulse "
                                                          "width at one grid point, and one step past it")
    check.add_argument("--corner", default="tt_025C_1v80")
    check.add_argument("--flavour", default="plain", choices=["plain", "extracted"])

    own = commands.add_parser("check", help="judge the leakage and internal energy of every built library "
                                            "against a second simulation, into build/report/check.txt")
    own.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    currents = commands.add_parser("waveforms", help="judge the output current waveforms of every built library: "
                                                     "their charge against the load's, and ngspice driven by them "
                                                     "against the written delay, into build/report/waveforms.txt")
    currents.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    release = commands.add_parser("release", help="every own check on every built library, signoff/pending "
                                                  "empty, and every full configuration with --release")
    release.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    floor = commands.add_parser("noise-floor", help="measure the spread of leakage and energy over simulator "
                                                    "settings, into build/report/noise_floor.txt")
    floor.add_argument("--corner", default="tt_025C_1v80")
    floor.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    pending = commands.add_parser("pending", help="print signoff/pending and fail on a row that names an "
                                                  "accuracy check")
    pending.add_argument("path", nargs="?", default="signoff/pending")

    commands.add_parser("icarus", help="run every path of every Verilog model set in Icarus against the Liberty "
                                       "value at the documented entry, with the power and x checks and the Yosys "
                                       "FUNCTIONAL proof, into build/report/icarus.txt")

    played = commands.add_parser("playback", help="the Icarus check, and every path played back in ngspice at the "
                                                  "documented entry, into build/report/verilog.txt")
    played.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    commands.add_parser("yosys", help="map designs/isolation with every equal-rail library and check "
                                      "designs/shifters against every two-rail library, into build/report/yosys.txt")

    crossing = commands.add_parser("crossing", help="time designs/crossing in OpenSTA under every delay calculator "
                                                    "against the ngspice stage references, into "
                                                    "build/report/crossing.txt")
    crossing.add_argument("--sample", default=None, help="a sample named in the plan's crossing table, such as ci "
                                                         "(default: the plan's min and max corners)")
    crossing.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    commands.add_parser("rails", help="compare the measured rail bindings and power_down_function with the kit's, "
                                      "into build/report/rails.txt")

    commands.add_parser("limits", help="list each output's max_capacitance, the kit's against the one written, "
                                       "into build/report/limits.txt")

    merged = commands.add_parser("merge-check", help="simulate every cell asked on its merged and its unmerged "
                                                     "netlist at one point of every arc and edge, and fail beyond "
                                                     "ngspice's own noise, into build/report/merge_check.txt")
    merged.add_argument("--sample", default=None, help="a sample named in the plan, such as ci")
    merged.add_argument("--corner", default=None, help="one file: its corner, with --flavour")
    merged.add_argument("--flavour", default=None, choices=["plain", "extracted"])
    merged.add_argument("--cells", nargs="+", default=None, help="only these cells (full or short names)")
    merged.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")

    figures = commands.add_parser("report", help="gather a signoff run's figures and the grids into build/report")
    figures.add_argument("--config", default="ci_lpflow", help="signoff configuration name")

    arguments = parser.parse_args(argv)
    try:
        return dispatch(arguments)
    except _errors() as error:
        print(f"scaline: {error}", file=sys.stderr)
        return 1


def grid_options(parser):
    parser.add_argument("--grids", default=str(plan.ROOT / "grids"), help="folder of the committed grid files "
                                                                          "(default: grids/)")
    parser.add_argument("--refine-missing", action="store_true",
                        help="refine the tables that have no committed grid or whose digest differs, instead of "
                             "stopping, and write the grids found into build/grids")


def grid_mode(arguments):
    return "missing" if arguments.refine_missing else "committed"


def save(build, name, text):
    """Write a report into build/report and print it."""
    out = build / "report" / name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")


def full_name(cell):
    return cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"


def write_views(arguments, flavour):
    """Every Liberty file of a flavour, and the Verilog model sets of that flavour whose library is built."""
    from .kit import kit_root
    from .views import verilog
    from .views.liberty import write
    for path in write(arguments.build, arguments.cells_dir, flavour, stream=sys.stderr):
        print(path)
    for path in verilog.write_sets(arguments.build, kit_root(), flavour):
        print(path)


def dispatch(arguments):
    if arguments.command == "characterise":
        from .characterise import characterise
        cells = [full_name(cell) for cell in arguments.cells]
        results = characterise(cells, arguments.corner, arguments.flavour, Path(arguments.build),
                               arguments.jobs, arguments.cells_dir, scheduler=arguments.scheduler,
                               grids=Path(arguments.grids), mode=grid_mode(arguments))
        if not arguments.no_write:
            write_views(arguments, arguments.flavour)
        return 0 if all(result["status"] == "pass" for result in results) else 3
    if arguments.command == "build":
        from .characterise import build_files
        from .pool import profile_text
        files = plan.sample(arguments.sample) if arguments.sample else plan.deliverables()
        build = Path(arguments.build)
        results, profile = build_files(files, build, arguments.jobs, arguments.cells_dir,
                                       scheduler=arguments.scheduler, grids=Path(arguments.grids),
                                       mode=grid_mode(arguments))
        title = (f"build profile: {len(files)} files of " + (f"sample {arguments.sample}" if arguments.sample
                                                             else "the plan") + f", --jobs {arguments.jobs}"
                 + (f", scheduler {arguments.scheduler}" if arguments.scheduler else ""))
        save(build, "build_profile.txt", profile_text(profile, title))
        for flavour in dict.fromkeys(flavour for _, flavour, _ in files):
            write_views(arguments, flavour)
        return 0 if all(result["status"] == "pass" for found in results for result in found) else 3
    if arguments.command == "refine":
        return refine_command(arguments)
    if arguments.command == "merge-check":
        from .kit import kit_root
        from .checks.merge import run as merge_check
        build = Path(arguments.build)
        text, misses = merge_check(build, arguments.cells_dir, kit_root(), merge_files(arguments), arguments.jobs,
                                   sys.stderr)
        save(build, "merge_check.txt", text)
        return 1 if misses else 0
    if arguments.command == "extract":
        from .netlist import extract
        config = Path(arguments.config)
        config = config if config.is_absolute() else plan.ROOT / config
        for path in extract(config, arguments.build, plan.load()["cells"], plan.ROOT):
            print(path)
        return 0
    if arguments.command == "write":
        write_views(arguments, arguments.flavour)
        return 0
    if arguments.command in ("icarus", "playback"):
        from .kit import kit_root
        from .checks.models import check_models
        build = Path(arguments.build)
        played = arguments.command == "playback"
        text, misses = check_models(build, kit_root(), arguments.cells_dir, getattr(arguments, "jobs", 1), played,
                                    sys.stderr)
        save(build, "verilog.txt" if played else "icarus.txt", text)
        return 1 if misses else 0
    if arguments.command == "kit-check":
        from . import kit
        cells = [full_name(cell) for cell in arguments.cells] if arguments.cells else plan.load()["cells"]
        kit.check_cells(cells, kit.kit_root(arguments.kit))
        print(f"{len(cells)} cells found in every view of the kit")
        return 0
    if arguments.command == "report":
        from .report import summary
        build = Path(arguments.build)
        text = summary(build / "signoff" / arguments.config / "report.json", build / "measure")
        save(build, f"{arguments.config}.txt", text)
        return 0
    if arguments.command == "waveforms":
        from .checks.waveforms import check_all
        build = Path(arguments.build)
        text, misses = check_all(build, arguments.jobs, sys.stderr)
        save(build, "waveforms.txt", text)
        return 1 if misses else 0
    if arguments.command == "crossing":
        from .kit import kit_root
        from .sta.flow import run
        build = Path(arguments.build)
        text, failures = run(build, kit_root(), arguments.cells_dir, arguments.sample, arguments.jobs, sys.stderr)
        save(build, "crossing.txt", text)
        for failure in failures:
            print(f"scaline crossing: {failure}", file=sys.stderr)
        return 1 if failures else 0
    if arguments.command == "yosys":
        from .checks.yosys import run_all
        build = Path(arguments.build)
        text, misses = run_all(build)
        save(build, "yosys.txt", text)
        return 1 if misses else 0
    if arguments.command == "limits":
        from .report import limits_summary
        build = Path(arguments.build)
        save(build, "limits.txt", limits_summary(build / "measure"))
        return 0
    if arguments.command == "rails":
        from .report import rails_summary
        build = Path(arguments.build)
        text = rails_summary(build / "measure", arguments.cells_dir)
        save(build, "rails.txt", text)
        return 0
    if arguments.command == "check":
        from .checks.power import check_all
        from .kit import kit_root
        build = Path(arguments.build)
        text, misses = check_all(build, arguments.cells_dir, kit_root(), arguments.jobs, stream=sys.stderr)
        save(build, "check.txt", text)
        return 1 if misses else 0
    if arguments.command == "release":
        from .kit import kit_root
        from .release import run
        return 1 if run(Path(arguments.build), arguments.cells_dir, kit_root(), arguments.jobs) else 0
    if arguments.command == "noise-floor":
        from .checks.power import floor_report
        from .kit import kit_root
        build = Path(arguments.build)
        text = floor_report(build, arguments.corner, arguments.cells_dir, kit_root(), arguments.jobs)
        save(build, "noise_floor.txt", text)
        return 0
    if arguments.command == "check-constraints":
        from .checks.constraints import check_constraints
        failed = check_constraints(Path(arguments.build), arguments.corner, arguments.flavour, arguments.cells_dir)
        return 1 if failed else 0
    if arguments.command == "pending":
        from .pending import report
        return report(arguments.path)
    return 2


def files_asked(arguments, verb):
    """(corner, flavour, cells) of the one file that --corner and --flavour name, of --sample, or of the plan."""
    if arguments.corner or arguments.flavour:
        if not (arguments.corner and arguments.flavour) or arguments.sample:
            raise plan.PlanError(f"{verb} takes --corner with --flavour, or --sample, not both")
        files = [entry for entry in plan.deliverables() if entry[:2] == (arguments.corner, arguments.flavour)]
        if not files:
            raise plan.PlanError(f"{arguments.flavour} at {arguments.corner} is not a deliverable of the plan")
        return files
    return plan.sample(arguments.sample) if arguments.sample else plan.deliverables()


def merge_files(arguments):
    """Each cell and flavour of the files asked once, at the first of its corners; a netlist does not
    change with the corner."""
    cells = [full_name(cell) for cell in arguments.cells] if arguments.cells else None
    seen, found = set(), []
    for corner, flavour, names in files_asked(arguments, "merge-check"):
        chosen = [cell for cell in names if (cell, flavour) not in seen and (cells is None or cell in cells)]
        seen |= {(cell, flavour) for cell in chosen}
        if chosen:
            found.append((corner, flavour, chosen))
    if not found:
        raise plan.PlanError("no cell of the files asked is left to check")
    return found


def refine_command(arguments):
    from .characterise import refine
    from .pool import profile_text
    files = files_asked(arguments, "refine")
    partial = False
    if arguments.cells:
        cells = [full_name(cell) for cell in arguments.cells]
        files = [(corner, flavour, [cell for cell in found if cell in cells]) for corner, flavour, found in files]
        files = [entry for entry in files if entry[2]]
        if not files:
            raise plan.PlanError(f"none of {', '.join(cells)} is in the files asked")
        partial = True
    tables = None
    if arguments.table:
        tables = [full_name(key) for key in arguments.table]
    build = Path(arguments.build)
    text, failed, differ, results, profile = refine(
        files, build, arguments.jobs, arguments.cells_dir, Path(arguments.grids), arguments.check, tables, partial,
        scheduler=arguments.scheduler)
    save(build, "refine_check.txt" if arguments.check else "refine.txt", text)
    if results is not None:
        save(build, "refine_profile.txt", profile_text(profile, f"refine profile: {len(files)} files, --jobs "
                                                                f"{arguments.jobs}"))
        for flavour in dict.fromkeys(flavour for _, flavour, _ in files):
            write_views(arguments, flavour)
    return 1 if failed or differ else 0
