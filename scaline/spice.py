"""Runs ngspice decks, one process and one thread each, in run folders of their own."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

FAILURES = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|singular matrix|"
                      r"no convergence|gmin stepping failed|source stepping failed|fatal error")


class SpiceError(Exception):
    pass


class Job:
    """One deck. With `waves`, every point writes its output's load current and voltage into wave_N (wrdata),
    and each point's values gain them as "wave"."""

    def __init__(self, name, run_dir, deck, points, keys, context=None, waves=False):
        self.name = name
        self.run_dir = Path(run_dir)
        self.deck = deck
        self.points = points
        self.keys = keys
        self.context = context
        self.waves = waves

    @property
    def deck_path(self):
        return self.run_dir / "deck.sp"


class Task:
    """Work for run_all that is more than one deck: a name for the progress line and a function that
    runs its decks and returns the values of its points."""

    def __init__(self, name, execute):
        self.name = name
        self.execute = execute


def parse(text, deck, points, keys):
    """Values of every point from 'scaline point=N key=value' lines; any gap is an error naming the deck."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("scaline point="):
            continue
        fields = line.split()[1:]
        entries = dict(field.split("=", 1) if "=" in field else (field, "") for field in fields)
        try:
            index = int(entries.pop("point"))
        except ValueError as error:
            raise SpiceError(f"{deck}: unreadable result line {line!r}") from error
        values = {}
        for key in keys:
            text_value = entries.get(key, "")
            try:
                values[key] = float(text_value)
            except ValueError:
                raise SpiceError(f"{deck}: point {index}: {key} was not measured "
                                 f"(a failed measurement or a threshold never crossed)") from None
            if not math.isfinite(values[key]):
                raise SpiceError(f"{deck}: point {index}: {key} is {text_value}, no measured value")
        if index in found:
            raise SpiceError(f"{deck}: point {index} reported twice")
        if not 0 <= index < points:
            raise SpiceError(f"{deck}: point {index} lies outside the {points} points of the deck")
        found[index] = values
    missing = [index for index in range(points) if index not in found]
    if missing:
        raise SpiceError(f"{deck}: no result for points {missing}")
    return [found[index] for index in range(points)]


@lru_cache(maxsize=None)
def version(ngspice="ngspice"):
    """ngspice's name and version as it prints them, such as 'ngspice-45'."""
    try:
        result = subprocess.run([ngspice, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice cannot be started: {error}") from error
    found = re.search(r"\b(ngspice-\S+)", result.stdout + result.stderr)
    if result.returncode != 0 or not found:
        raise SpiceError(f"ngspice --version printed no version (exit {result.returncode})")
    return found.group(1)


def started(deck_path):
    """Name the deck as it starts: ngspice has no time limit here, so a run that never ends is named in the log."""
    # one write a line, so that lines from several threads never run into each other
    sys.stderr.write(f"  ngspice {deck_path}\n")
    sys.stderr.flush()


def run(job, ngspice="ngspice"):
    job.run_dir.mkdir(parents=True, exist_ok=True)
    job.deck_path.write_text(job.deck)
    (job.run_dir / ".spiceinit").write_text(SPICEINIT)
    started(job.deck_path)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = job.run_dir / "deck.log"
    try:
        result = subprocess.run([ngspice, "-b", job.deck_path.name], cwd=job.run_dir, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"{job.deck_path}: ngspice cannot be started: {error}") from error
    log.write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise SpiceError(f"{job.deck_path}: ngspice exited with {result.returncode}\n{tail}")
    failure = FAILURES.search(result.stdout + result.stderr)
    if failure:
        raise SpiceError(f"{job.deck_path}: ngspice reports '{failure.group(0)}' (see {log})")
    values = parse(result.stdout, job.deck_path, job.points, job.keys)
    if job.waves:
        for index, point in enumerate(values):
            point["wave"] = read_wave(job.run_dir / wave_file(index))
    return values


def wave_file(index):
    return f"wave_{index}"


def read_wave(path):
    """(time, current, volts) lists from a wrdata file of a load current and its node's voltage, which is
    removed once read: the waveform goes on in the measurements."""
    try:
        rows = [[float(value) for value in line.split()] for line in Path(path).read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: no readable waveform ({error})") from None
    if len(rows) < 2 or any(len(row) != 4 or row[0] != row[2] for row in rows):
        raise SpiceError(f"{path}: not the time, current, time and voltage columns of wrdata")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SpiceError(f"{path}: time does not rise")
    Path(path).unlink()
    return {"time": [row[0] for row in rows], "current": [row[1] for row in rows], "volts": [row[3] for row in rows]}


def run_all(jobs, workers, label="", stream=sys.stderr):
    """Every job (a Job or a Task), one worker each, with progress on the terminal. The first error stops
    the lot."""
    if not jobs:
        return []
    started = time.monotonic()
    results = [None] * len(jobs)
    done = 0
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {(pool.submit(job.execute) if isinstance(job, Task) else pool.submit(run, job)): index
                   for index, job in enumerate(jobs)}
        try:
            for future in _as_completed(futures):
                index = futures[future]
                results[index] = future.result()
                done += 1
                if stream:
                    print(f"  [{done}/{len(jobs)}] {label} {jobs[index].name} "
                          f"({time.monotonic() - started:.1f} s)", file=stream, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def _as_completed(futures):
    from concurrent.futures import as_completed
    return as_completed(futures)


# pipe mode

class Session:
    """An ngspice process in pipe mode: the deck is loaded once and each trial is sent to it."""

    def __init__(self, name, run_dir, deck, ngspice="ngspice"):
        self.name = name
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck_path = self.run_dir / "deck.sp"
        self.deck_path.write_text(deck)
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.run_dir / "deck.log", "w")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        started(self.deck_path)
        try:
            self.process = subprocess.Popen([ngspice, "-p", self.deck_path.name], cwd=self.run_dir, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as error:
            raise SpiceError(f"{self.deck_path}: ngspice cannot be started: {error}") from error

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def ask(self, lines, keys, optional=()):
        """Send one trial; return its values, with None for an optional key that was not measured."""
        self.count += 1
        marker = f"scaline end {self.count}"
        try:
            self.process.stdin.write("\n".join(lines) + f'\necho "{marker}"\n')
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SpiceError(f"{self.deck_path}: ngspice has stopped") from error
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"{self.deck_path}: ngspice stopped in trial {self.count}")
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        output = "".join(text)
        failure = FAILURES.search(output)
        if failure:
            raise SpiceError(f"{self.deck_path}: trial {self.count}: ngspice reports '{failure.group(0)}'")
        values = parse(output, self.deck_path, 1, keys)[0]
        for key in optional:
            values[key] = None
            for line in output.splitlines():
                if line.startswith("scaline optional "):
                    name, _, value = line.split()[2].partition("=")
                    if name == key:
                        try:
                            values[key] = float(value)
                        except ValueError:
                            values[key] = None
        return values
