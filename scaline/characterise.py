"""Characterisation of cells at one corner and flavour: the order of the method's steps, and the build of
every file in one worker pool."""

import json
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import grid_files, kit, plan, spice
from . import pool as pools
from .cards import load as load_card
from .procedures import capacitance, constraints, delay, energy, leakage, rails, truth
from .procedures.cell import CellRun, CharacteriseError, short


def phase(pool, items, label, say, step=None):
    """Values of Jobs run in the pool and of Tasks run in threads of their own that use it, in order;
    the pool's profile counts the Jobs under `step`."""
    if not items:
        return []
    started = time.monotonic()
    done = [0]
    lock = threading.Lock()

    def counted(item, value):
        with lock:
            done[0] += 1
            say(f"  [{done[0]}/{len(items)}] {label} {item.name} ({time.monotonic() - started:.1f} s)")
        return value

    def call(item):
        if isinstance(item, spice.Task):
            return lambda: counted(item, item.execute())
        future = pool.submit(spice.run, item, cost=pools.URGENT, phase=step or label, name=item.name)
        return lambda: counted(item, future.result())

    return pools.parallel([call(item) for item in items])


def characterise_file(pool, cells, corner_name, flavour, build, cells_dir, root, header, say, book=None,
                      timing_only=False):
    """One file's cells at one corner and flavour, with every ngspice run in `pool`; caches what was
    measured in build/measure and returns the results.

    The delay tables take their grids from `book` (a GridBook). With `timing_only`, only the steps that
    the tables need run (bindings, truth tables, leakage) and nothing is cached or returned but the
    tables themselves."""
    started = time.monotonic()
    corner = plan.corner(corner_name)
    runs = [CellRun(load_card(cells_dir, cell), corner, flavour, header, root, build, pool) for cell in cells]
    where = f"{corner_name} {flavour}"

    def run_phase(items, label):
        return phase(pool, items, f"{where} {label}", say, label)

    say(f"{where}: rail bindings, truth tables and leakage of {len(runs)} cells")
    values = run_phase([rails.binding_job(run) for run in runs], "bindings")
    for run, measured in zip(runs, values):
        rails.apply_binding(run, measured)
    values = run_phase([truth.truth_job(run) for run in runs], "truth")
    for run, measured in zip(runs, values):
        truth.apply_truth(run, measured)
    latches = [run for run in runs if run.card.latch]
    values = run_phase([truth.sequence_job(run) for run in latches], "sequences")
    for run, measured in zip(latches, values):
        truth.apply_sequences(run, measured)

    if book is not None:
        choose_grids(runs, book, where)

    # the latch's searches need only its bindings, so they run beside everything that follows
    searches = [] if timing_only else [(run, task) for run in latches for task in constraints.constraint_tasks(run)]
    if searches:
        say(f"{where}: latch setup, hold and pulse width, one ngspice session a search")
    searched = [pool.submit(constraints.constraint_point, run, task, cost=constraints.SEARCH_SECONDS,
                            phase="constraints", name=f"{short(run.card.name)} {task[1]} {task[2]}")
                for run, task in searches]

    values = run_phase([leakage.leakage_job(run) for run in runs]
                       + [leakage.hold_leakage_job(run) for run in latches], "leakage")
    for run, measured in zip(runs, values):
        leakage.apply_leakage(run, measured)
    for run, measured in zip(latches, values[len(runs):]):
        leakage.apply_hold_leakage(run, measured)

    if timing_only:
        return timing_phase(runs, where, say, book)

    say(f"{where}: power-down, and the level shifters' working rails")
    shifters = [run for run in runs if rails.scans(run)]
    references = [rails.scan_reference_jobs(run) for run in shifters]
    jobs = [rails.power_down_job(run) for run in runs] + [job for found in references for *_, job in found]
    values = run_phase(jobs, "power-down")
    for run, measured in zip(runs, values):
        rails.apply_power_down(run, measured)
    values = iter(values[len(runs):])
    scans = []
    for run, found in zip(shifters, references):
        delays = {input_rising: (output_rising, next(values)[0]["delay"]) for input_rising, output_rising, _ in found}
        scans.append(rails.scan_job(run, delays))
    for run, measured in zip(shifters, run_phase(scans, "rail scans")):
        rails.apply_scans(run, measured)

    say(f"{where}: input capacitance and input pin energy")
    charges = [capacitance.capacitance_jobs(run) for run in runs]
    energies = [energy.energy_jobs(run) for run in runs]
    flat = [entry[-1] for jobs in charges for entry in jobs] + [entry[-1] for jobs in energies for entry in jobs]
    values = iter(run_phase(flat, "pins"))
    for run, jobs in zip(runs, charges):
        capacitance.apply_capacitance(run, jobs, [next(values) for _ in jobs])
    for run, jobs in zip(runs, energies):
        energy.apply_energy(run, jobs, [next(values) for _ in jobs])

    for run, entries in zip(runs, timing_phase(runs, where, say, book)):
        run.result["timing"] = entries

    say(f"{where}: output limits, max_capacitance against max_transition at the largest input slew")
    work = [(run, task) for run in runs for task in delay.limit_tasks(run)]
    found = pools.parallel([lambda item=item: delay.limit_search(item[0], item[1][1]) for item in work])
    for run in runs:
        mine = [(task, row) for (owner, task), row in zip(work, found) if owner is run]
        delay.apply_limits(run, [task for task, _ in mine], [row for _, row in mine])
        for output, entry in run.result["limits"].items():
            if entry["max_capacitance"] != entry["kit_max_capacitance"]:
                say(f"  {where} {short(run.card.name)} {output}: max_capacitance {entry['kit_max_capacitance']:g} "
                    f"-> {entry['max_capacitance']:g} for max_transition {entry['max_transition']:g}")

    found = pools.gather(searched)
    for run in latches:
        mine = [(task, value) for (owner, task), value in zip(searches, found) if owner is run]
        constraints.apply_constraints(run, [task for task, _ in mine], [value for _, value in mine])

    out = Path(build) / "measure" / corner_name / flavour
    out.mkdir(parents=True, exist_ok=True)
    for run in runs:
        failed = [entry for entry in run.result["timing"] if entry["status"] != "pass"]
        run.result["status"] = "pass" if not failed else "; ".join(
            f"{entry['related_pin']}->{entry['output']} {entry['edge']}: {entry['status']}, "
            f"worst miss {100 * entry['worst_miss']['relative']:+.1f} % in {entry['worst_miss']['table']}"
            for entry in failed)
        (out / f"{run.card.name}.json").write_text(json.dumps(run.result, indent=1))
        say(f"{run.card.name} at {where}: {run.result['status']}")
    say(f"{where}: {len(runs)} cells in {time.monotonic() - started:.0f} s")
    return [run.result for run in runs]


def choose_grids(runs, book, where):
    """Decide every table's grid before any is simulated; a committed build stops here, naming the file
    and every table that has no committed grid or whose digest differs."""
    chosen = set()
    for run in runs:
        chosen |= set(delay.choose_grids(run, book))
    unknown = sorted(book.only - chosen) if book.only is not None else []
    if unknown:
        raise CharacteriseError(f"{where}: no table {', '.join(unknown)} among the cells asked")
    stale = book.stale()
    if stale and book.mode == "committed":
        raise CharacteriseError(
            f"{book.path}: {len(stale)} tables have no grid to build on: "
            + "; ".join(f"{key} ({reason})" for key, reason in sorted(stale.items()))
            + ". Run scaline refine and commit the grids, or build with --refine-missing")


def timing_phase(runs, where, say, book):
    """Every delay table of every cell, each in a thread of its own; the entries of each cell."""
    say(f"{where}: delay, slew and internal energy on the committed grids, or refined from the kit grid")
    tasks = [(run, arc, output_rising, inputs) for run in runs for key, arc, output_rising, inputs in delay.tables(run)
             if book is None or book.wanted(key)]
    entries = pools.parallel([lambda task=task: delay.timing(task[0], task[1], task[2], task[3],
                                                                lambda text: say(f"  {where} {text}"), book)
                              for task in tasks])
    return [[entry for (owner, *_), entry in zip(tasks, entries) if owner is run] for run in runs]


def build_files(files, build, workers, cells_dir, root=None, stream=sys.stderr, scheduler=None,
                grids=grid_files.FOLDER, mode="committed", only=None, timing_only=False, books=None, committed=True):
    """Characterise every (corner, flavour, cells) of `files` in one pool, and cache what was measured
    in build/. The first failure stops the build and is raised. Returns the results of each file and
    the pool's profile.

    Each file's delay tables take their grids from its file in `grids` as `mode` says (GridBook);
    `only` maps a file's (corner, flavour) to the table keys to build, and `books` receives each file's
    GridBook, which reads the committed grids unless `committed` is false (a whole refinement, which
    takes none of them). With mode "missing", the grids that the build refined are written into
    build/grids."""
    root = Path(root) if root else kit.kit_root()
    command = "scaline refine" if mode == "refine" else "a build with --refine-missing"
    found_books = {(corner_name, flavour): grid_files.GridBook(grids, corner_name, flavour, mode,
                                                               (only or {}).get((corner_name, flavour)), command,
                                                               committed)
                   for corner_name, flavour, _ in files}
    if books is not None:
        books.update(found_books)
    the_plan = plan.load()
    for corner_name, flavour, cells in files:
        plan.deliverable(corner_name, flavour, cells, the_plan)
    kit.check_cells(the_plan["cells"], root)
    # each kit Liberty takes about 10 s to parse, so the uncached ones are parsed side by side
    names = list(dict.fromkeys(plan.corner(corner_name, the_plan)["kit"] for corner_name, _, _ in files))
    arguments = (names, [the_plan["cells"]] * len(names), [root] * len(names), [Path(build)] * len(names))
    if len(names) > 1 and workers > 1:
        with ProcessPoolExecutor(max_workers=min(len(names), workers)) as parsers:
            headers = dict(zip(names, parsers.map(kit.header, *arguments)))
    else:
        headers = dict(zip(names, map(kit.header, *arguments)))
    lock = threading.Lock()

    def say(text):
        if stream:
            with lock:
                stream.write(text + "\n")
                stream.flush()

    pool = pools.Pool(workers, scheduler)
    failed = []

    def flow(corner_name, flavour, cells):
        try:
            return characterise_file(pool, cells, corner_name, flavour, build, cells_dir, root,
                                     headers[plan.corner(corner_name, the_plan)["kit"]], say,
                                     found_books[(corner_name, flavour)], timing_only)
        except BaseException as error:
            # the first failure empties the queue, so the other files stop at their next job
            with lock:
                first = not failed
                failed.append(error)
            if first:
                pool.close(cancel=True)
            raise

    try:
        results = pools.parallel([lambda entry=entry: flow(*entry) for entry in files])
    except BaseException as error:
        raise (failed[0] if failed else error) from None
    finally:
        if not failed:
            pool.close()
    if mode == "missing":
        for book in found_books.values():
            if not book.refined:
                continue
            path = grid_files.write(Path(build) / "grids" / book.path.name, book.merged(), book.corner, book.flavour)
            say(f"{book.path}: refined in this build, with --refine-missing: "
                + "; ".join(f"{key} ({reason})" for key, reason in sorted(book.refined.items()))
                + f". The file with these grids is {path}")
    return results, pool.profile()


def characterise(cells, corner_name, flavour, build, workers, cells_dir, root=None, stream=sys.stderr,
                 scheduler=None, grids=grid_files.FOLDER, mode="committed"):
    """Characterise the cells at one corner and flavour, and cache what was measured in build/."""
    results, _ = build_files([(corner_name, flavour, cells)], build, workers, cells_dir, root, stream, scheduler,
                             grids, mode)
    return results[0]


def table_files(tables, files):
    """The one file of `files` that holds every table key given, with those keys and their cells."""
    if len(files) != 1:
        raise CharacteriseError("--table needs exactly one file: give --corner and --flavour")
    (corner_name, flavour, cells), = files
    named = list(dict.fromkeys(key.split("/")[0] for key in tables))
    unknown = [cell for cell in named if cell not in cells]
    if unknown:
        raise CharacteriseError(f"{', '.join(unknown)} not in the file of {corner_name} {flavour}")
    return [(corner_name, flavour, named)], {(corner_name, flavour): set(tables)}


def refine(files, build, workers, cells_dir, grids=grid_files.FOLDER, check=False, tables=None, partial=False,
           root=None, stream=sys.stderr, scheduler=None):
    """Refine every table of `files` from the kit grid, as a build without committed grids does, and
    write each file's grids, or with `check` compare them with the committed ones.

    A partial refinement (some cells, or the `tables` given) runs only the steps that the tables need
    and keeps the other entries of the file. Returns the report, the keys of tables that did not pass,
    the keys whose committed grid differs, the results of a whole build and the pool's profile."""
    only = None
    if tables:
        files, only = table_files(tables, files)
        partial = True
    planned = {(corner_name, flavour): set(cells) for corner_name, flavour, cells in plan.deliverables()}
    if any(set(cells) != planned.get((corner_name, flavour)) for corner_name, flavour, cells in files):
        # a sample or a list of cells leaves the other cells' entries as they are
        partial = True
    books = {}
    results, profile = build_files(files, build, workers, cells_dir, root, stream, scheduler, grids, "refine", only,
                                   partial, books, committed=check or partial)
    lines, failed, differ = [], [], []
    for (corner_name, flavour), book in books.items():
        for key, entry in sorted(book.derived.items()):
            if entry["status"] != "pass":
                failed.append(key)
                lines.append(f"did not pass: {key}: {entry['status']}")
            if check:
                found = grid_files.differences(book.entries.get(key), entry)
                if found:
                    differ.append(key)
                lines.append(f"grid differs: {key}: " + "; ".join(found) if found else f"grid matches: {key}")
        if check and not partial:
            for key in sorted(set(book.entries) - set(book.derived)):
                differ.append(key)
                lines.append(f"grid differs: {key}: committed in {book.path}, but the plan has no such table now")
        if not check:
            entries = book.merged() if partial else dict(book.derived)
            lines.append(f"wrote {grid_files.write(book.path, entries, corner_name, flavour)} "
                         f"({len(book.derived)} tables refined)")
    head = (f"refine{' --check' if check else ''}: {sum(len(book.derived) for book in books.values())} tables of "
            f"{len(books)} files against {Path(grids)}")
    return "\n".join([head] + lines) + "\n", failed, differ, (None if partial else results), profile
