"""Wall time, ngspice seconds and busy share of a whole build, per step, in one worker pool."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from point_cost import busy_seconds, child_seconds, cpu_list, say  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def scaline(build, arguments, cpus, log):
    command = [sys.executable, "-m", "scaline", "--build", str(build), *arguments]
    if cpus:
        command = ["taskset", "-c", cpus] + command
    with open(log, "a") as handle:
        return subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle,
                              stderr=subprocess.STDOUT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="profile of a build in one worker pool")
    parser.add_argument("--sample", default=None, help="a sample of the plan, such as ci (default: every file)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice processes (default: nproc, or the --taskset CPUs)")
    parser.add_argument("--taskset", metavar="CPUS", default=None, help="run the build under taskset -c CPUS")
    parser.add_argument("--build", default=None, help="build folder (default: a temporary one)")
    arguments = parser.parse_args(argv)
    jobs = arguments.jobs or (len(cpu_list(arguments.taskset)) if arguments.taskset
                              else len(os.sched_getaffinity(0)))

    scratch = arguments.build is None
    build = Path(arguments.build or tempfile.mkdtemp(prefix="scaline-profile-")).resolve()
    build.mkdir(parents=True, exist_ok=True)
    log = build / "profile.log"

    # the kit headers and the extracted netlists are made before the timer starts
    for cached in (ROOT / "build").glob("kit_header.*.json"):
        if not (build / cached.name).is_file():
            shutil.copy(cached, build / cached.name)
    say(f"extracted netlists into {build}")
    if scaline(build, ["extract"], arguments.taskset, log):
        say(f"scaline extract failed; see {log}")
        return 1

    command = ["build", "--jobs", str(jobs)] + (["--sample", arguments.sample] if arguments.sample else [])
    say(f"scaline {' '.join(command)}" + (f" under taskset -c {arguments.taskset}" if arguments.taskset else ""))
    busy, own = busy_seconds(), child_seconds()
    started = time.perf_counter()
    status = scaline(build, command, arguments.taskset, log)
    elapsed = time.perf_counter() - started
    others = (busy_seconds() - busy) - (child_seconds() - own)

    profile = build / "report" / "build_profile.txt"
    if profile.is_file():
        print(profile.read_text(), end="")
    print(f"whole command                 {elapsed:.0f} s, the Liberty and Verilog writers included")
    print(f"other work during the build   {others / elapsed:.2f} cores")
    if status:
        say(f"scaline build exited with {status}; the folder {build} and its profile.log are kept")
        return status
    if scratch:
        shutil.rmtree(build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
