"""One worker pool for a whole build, on local threads or on a dask.distributed cluster."""

import heapq
import itertools
import math
import resource
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor

# An ngspice run spends 0.27 to 0.50 s loading the models before its first point, so a slice of a
# deck must run at least SLICE_LOADS times that to keep the loading under a tenth of its time.
MODEL_LOAD = 0.5
SLICE_LOADS = 10

# What one transistor costs a transient point inside a shared run, from the profile of commit 9f9144d
# (40 ms a point for the eight devices of the isolation gates, 180 ms for the 36 of isobufsrc_8).
POINT_SECONDS_PER_DEVICE = 5e-3

# jobs that gate a file's later phases go ahead of every delay table
URGENT = math.inf


class PoolError(Exception):
    pass


class Pool:
    """A concurrent.futures executor fed from a queue that hands out the longest job first.

    At most one job a worker slot is handed to the executor at a time, so the queue keeps its order
    whether the slots are local threads or the threads of a dask.distributed cluster.
    """

    def __init__(self, workers, scheduler=None, connect=30):
        self.client = None
        if scheduler:
            try:
                from distributed import Client
            except ImportError as error:
                raise PoolError(f"--scheduler {scheduler} needs dask.distributed, which is not installed: "
                                f"{error}") from error
            try:
                self.client = Client(scheduler, timeout=connect)
            except (OSError, TimeoutError) as error:
                raise PoolError(f"no dask.distributed scheduler answers at {scheduler}: {error}") from error
            self.slots = sum(self.client.nthreads().values())
            if not self.slots:
                self.client.close()
                raise PoolError(f"the cluster at {scheduler} has no worker thread")
            self.executor = self.client.get_executor(pure=False)
        else:
            self.slots = max(1, workers)
            self.executor = ThreadPoolExecutor(max_workers=self.slots)
        self.lock = threading.Lock()
        self.queue = []
        self.order = itertools.count()
        self.running = 0
        self.closed = False
        self.spans = []
        self.started = time.monotonic()
        self.cpu_start = _children_cpu()

    def submit(self, function, *arguments, cost=1.0, phase="", name=""):
        """A Future of function(*arguments); of the queued jobs the one with the largest cost starts first."""
        future = Future()
        with self.lock:
            if self.closed:
                raise PoolError("the pool is closed")
            heapq.heappush(self.queue, (-cost, next(self.order), function, arguments, future, phase, name))
        self._dispatch()
        return future

    def idle(self):
        """Worker slots that neither a running nor a queued job will fill."""
        with self.lock:
            return max(0, self.slots - self.running - len(self.queue))

    def slices(self, count, seconds):
        """How many jobs `count` points of `seconds` each go into: one, unless slots would sit idle."""
        longest = int(count * seconds // (SLICE_LOADS * MODEL_LOAD))
        return max(1, min(count, self.idle(), longest))

    def _dispatch(self):
        while True:
            with self.lock:
                if self.closed or self.running >= self.slots or not self.queue:
                    return
                _, _, function, arguments, future, phase, name = heapq.heappop(self.queue)
                if not future.set_running_or_notify_cancel():
                    continue
                self.running += 1
            begun = time.monotonic()
            try:
                inner = self.executor.submit(function, *arguments)
            except BaseException as error:
                with self.lock:
                    self.running -= 1
                future.set_exception(error)
                continue
            inner.add_done_callback(lambda done, future=future, begun=begun, phase=phase, name=name:
                                    self._finished(done, future, begun, phase, name))

    def _finished(self, done, future, begun, phase, name):
        with self.lock:
            self.running -= 1
            self.spans.append((phase, name, begun, time.monotonic()))
        try:
            future.set_result(done.result())
        except BaseException as error:
            future.set_exception(error)
        self._dispatch()

    def close(self, cancel=False):
        """Stop taking jobs; with cancel, the queued ones are dropped and the running ones left to end."""
        with self.lock:
            self.closed = True
            dropped = [entry[4] for entry in self.queue] if cancel else []
            if cancel:
                self.queue.clear()
        for future in dropped:
            future.cancel()
        if self.client is not None:
            self.executor.shutdown(wait=not cancel)
            self.client.close()
        else:
            self.executor.shutdown(wait=True, cancel_futures=cancel)

    def profile(self):
        """Wall time, ngspice seconds and busy share of the slots, over the whole pool and each phase."""
        wall = time.monotonic() - self.started
        with self.lock:
            spans = list(self.spans)
        phases = {}
        for phase, _, begun, ended in spans:
            entry = phases.setdefault(phase, {"first": begun, "last": ended, "seconds": 0.0, "jobs": 0})
            entry["first"] = min(entry["first"], begun)
            entry["last"] = max(entry["last"], ended)
            entry["seconds"] += ended - begun
            entry["jobs"] += 1
        rows = []
        for phase, entry in sorted(phases.items(), key=lambda item: item[1]["first"]):
            span = entry["last"] - entry["first"]
            rows.append({"phase": phase, "jobs": entry["jobs"], "from": entry["first"] - self.started,
                         "wall": span, "seconds": entry["seconds"],
                         "busy": entry["seconds"] / (span * self.slots) if span > 0 else 0.0})
        seconds = sum(ended - begun for _, _, begun, ended in spans)
        return {"slots": self.slots, "wall": wall, "seconds": seconds,
                "cpu": _children_cpu() - self.cpu_start if self.client is None else None,
                "busy": seconds / (wall * self.slots) if wall > 0 else 0.0, "phases": rows}


class Inline:
    """The pool of a single cell run outside a build: every job runs at once in the calling thread."""

    slots = 1

    def submit(self, function, *arguments, cost=1.0, phase="", name=""):
        future = Future()
        future.set_running_or_notify_cancel()
        try:
            future.set_result(function(*arguments))
        except BaseException as error:
            future.set_exception(error)
        return future

    def slices(self, count, seconds):
        return 1


def gather(futures):
    """The results in order; the first failure is raised once every future has ended."""
    results, failure = [], None
    for future in futures:
        try:
            results.append(future.result())
        except BaseException as error:
            results.append(None)
            failure = failure or error
    if failure is not None:
        raise failure
    return results


def parallel(calls):
    """Run coordinating functions in threads of their own, each free to wait on the pool; the results
    in order, and the first failure raised once all have ended."""
    futures = []
    for call in calls:
        future = Future()
        future.set_running_or_notify_cancel()

        def body(call=call, future=future):
            try:
                future.set_result(call())
            except BaseException as error:
                future.set_exception(error)

        threading.Thread(target=body, daemon=True).start()
        futures.append(future)
    return gather(futures)


def profile_text(profile, title):
    lines = [title, f"  {profile['slots']} worker slots, {profile['wall']:.0f} s wall, "
                    f"{profile['seconds']:.0f} s of jobs, busy {100 * profile['busy']:.0f} %"]
    if profile["cpu"] is not None:
        lines.append(f"  ngspice processor time {profile['cpu']:.0f} s (user and system, every child process)")
    lines.append(f"  {'phase':<12} {'jobs':>6} {'from s':>8} {'wall s':>8} {'job s':>9} {'busy':>6}")
    for row in profile["phases"]:
        lines.append(f"  {row['phase']:<12} {row['jobs']:>6} {row['from']:>8.0f} {row['wall']:>8.0f} "
                     f"{row['seconds']:>9.0f} {100 * row['busy']:>5.0f}%")
    return "\n".join(lines) + "\n"


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def devices(netlist_text):
    """Transistors and other instances of a subcircuit, which set what a transient point costs."""
    count = 0
    for line in netlist_text.splitlines():
        if line[:1] in "XxMm" and not line.lower().startswith("xdut"):
            count += 1
    return count


def point_seconds(device_count):
    return max(1, device_count) * POINT_SECONDS_PER_DEVICE


def say_profile(pool, title, stream=sys.stderr):
    text = profile_text(pool.profile(), title)
    if stream:
        print(text, end="", file=stream, flush=True)
    return text
