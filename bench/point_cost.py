"""Wall time of a delay point in a shared ngspice process, in a process of its own, and of the CI sample."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from scaline import kit, plan, spice
from scaline.cards import load as load_card
from scaline.procedures import delay, rails, truth
from scaline.procedures.cell import CellRun

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
SAMPLE = ["lpflow_inputiso0p_1", "lpflow_inputiso1p_1"]
SINGLE_POINTS = 5


def say(text):
    print(text, file=sys.stderr, flush=True)


def cpu_list(text):
    cpus = set()
    for part in text.split(","):
        first, _, last = part.partition("-")
        cpus.update(range(int(first), int(last or first) + 1))
    return sorted(cpus)


def busy_seconds():
    """CPU time of the whole machine since boot, idle and iowait left out."""
    fields = [int(value) for value in Path("/proc/stat").read_text().split("\n", 1)[0].split()[1:9]]
    user, nice, system, _, _, irq, softirq, steal = fields
    return (user + nice + system + irq + softirq + steal) / os.sysconf("SC_CLK_TCK")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def warm_header(corner, build):
    """The kit header in the build folder, and how it got there."""
    cache = build / f"kit_header.{corner['kit']}.json"
    shipped = ROOT / "build" / cache.name
    cells = plan.load()["cells"]
    how = f"already in {build}"
    if not cache.is_file() and shipped.is_file():
        shutil.copy(shipped, cache)
        how = f"copied from {shipped}"
    if not cache.is_file() or not set(cells) <= set(json.loads(cache.read_text())["cells"]):
        how = "parsed from the kit Liberty before the timed run"
    return kit.header(corner["kit"], cells, kit.kit_root(), build), how


class Arc:
    """A->X rising of the cell, with its side state and input edge taken from a measured truth table."""

    def __init__(self, corner, header, build):
        self.run = CellRun(load_card(ROOT / "cells", CELL), corner, "plain", header, kit.kit_root(), build)
        rails.apply_binding(self.run, spice.run(rails.binding_job(self.run)))
        truth.apply_truth(self.run, spice.run(truth.truth_job(self.run)))
        self.arc = next(arc for arc in self.run.arcs if arc["related_pin"] == "A" and arc["output"] == "X")
        (_, inputs), = [edge for edge in delay.edges(self.run, self.arc) if edge[0]]
        (self.state, self.input_rising, _, _), = delay.combinations(self.run, self.arc, inputs)
        xs, ys = delay.kit_grid(self.run, self.arc, True)
        self.grid = [(x, y) for x in xs for y in ys]
        self.shape = (len(xs), len(ys))
        self.keys = ["delay", "t_first", "t_second", "window"] + [f"q_{name}" for name in self.run.rails]

    def time(self, points, tag, repeat):
        # Keep the fastest run, because other work on the machine only ever adds time.
        deck = self.run.bench.delay(self.arc, self.input_rising, True, self.state, points)
        job = self.run.job(f"delay A-X rise {tag}", deck, len(points), self.keys)
        fastest = None
        for _ in range(repeat):
            started = time.perf_counter()
            spice.run(job)
            elapsed = time.perf_counter() - started
            fastest = elapsed if fastest is None else min(fastest, elapsed)
        return fastest


def sample(build, jobs, cpus):
    command = [sys.executable, "-m", "scaline", "--build", str(build), "characterise", "--corner", CORNER,
               "--cells", *SAMPLE, "--jobs", str(jobs)]
    if cpus:
        command = ["taskset", "-c", cpus] + command
    log = build / "sample.log"
    busy, own = busy_seconds(), child_seconds()
    with open(log, "w") as handle:
        started = time.perf_counter()
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle,
                                stderr=subprocess.STDOUT)
        elapsed = time.perf_counter() - started
    others = (busy_seconds() - busy) - (child_seconds() - own)
    return elapsed, others / elapsed, result.returncode, log


def main(argv=None):
    parser = argparse.ArgumentParser(description="cost of one delay point and of the CI sample")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice processes for the sample (default: nproc, or the --taskset CPUs)")
    parser.add_argument("--build", default=None, help="scratch build folder (default: a temporary one)")
    parser.add_argument("--taskset", metavar="CPUS", default=None,
                        help="run the sample under taskset -c CPUS, e.g. 0,1")
    parser.add_argument("--repeat", type=int, default=3,
                        help="runs of each delay deck, of which the fastest is kept (default: 3)")
    arguments = parser.parse_args(argv)
    cores = len(os.sched_getaffinity(0))
    jobs = arguments.jobs or (len(cpu_list(arguments.taskset)) if arguments.taskset else cores)

    scratch = arguments.build is None
    build = Path(arguments.build or tempfile.mkdtemp(prefix="scaline-bench-")).resolve()
    build.mkdir(parents=True, exist_ok=True)
    corner = plan.corner(CORNER)
    header, header_source = warm_header(corner, build)

    # shared process
    say("truth table of the cell")
    arc = Arc(corner, header, build / "points")
    middle = arc.grid[len(arc.grid) // 2]
    say(f"{len(arc.grid)} points in one deck")
    t_all = arc.time(arc.grid, "all", arguments.repeat)
    say("1 point in one deck")
    t_one = arc.time([middle], "one", arguments.repeat)
    per_point = (t_all - t_one) / (len(arc.grid) - 1)
    fixed = t_one - per_point

    # one process per point
    chosen = arc.grid[::(len(arc.grid) - 1) // (SINGLE_POINTS - 1)][:SINGLE_POINTS]
    singles = []
    for index, point in enumerate(chosen):
        say(f"point {index + 1} of {len(chosen)} in a deck of its own")
        singles.append(arc.time([point], f"single{index}", arguments.repeat))
    single = sum(singles) / len(singles)

    # CI sample
    say(f"CI sample with --jobs {jobs}" + (f" under taskset -c {arguments.taskset}" if arguments.taskset else ""))
    t_sample, others, status, log = sample(build, jobs, arguments.taskset)

    rows = [
        (f"delay deck, {len(arc.grid)} points (t49)", f"{t_all:.2f} s"),
        ("delay deck, 1 point (t1)", f"{t_one:.2f} s"),
        ("per point, shared process", f"{per_point:.3f} s"),
        ("fixed cost, model load", f"{fixed:.2f} s"),
        (f"one point per process, mean of {len(singles)}", f"{single:.2f} s"),
        ("own process / shared point", f"{single / per_point:.1f}"),
        (f"CI sample, --jobs {jobs}" + (f", taskset -c {arguments.taskset}" if arguments.taskset else ""),
         f"{t_sample:.1f} s"),
    ]
    width = max(len(name) for name, _ in rows)
    print(f"{CELL} A->X rise, {CORNER}, kit grid {arc.shape[0]}x{arc.shape[1]}")
    print(f"nproc {cores}, kit header {header_source}")
    print(f"other work during the sample: {others:.2f} cores busy on average")
    print()
    for name, value in rows:
        print(f"{name:<{width}}  {value:>9}")
    print()
    print("one point per process, each: " + ", ".join(f"{value:.2f}" for value in singles) + " s")
    if status:
        print(f"scaline characterise exited with {status}, see {log}")

    if scratch and not status:
        shutil.rmtree(build)
    return status


if __name__ == "__main__":
    sys.exit(main())
