"""Setup, hold and minimum pulse width of a latch, each bisected in one ngspice session."""

import os
import subprocess
from pathlib import Path

from . import spice
from .decks import LEAD, PRELUDE, driver_times, node, source

CAPTURED = "captured in time"
LATE = "captured late"
MISSED = "not captured"

STEPS = 12             # halvings after both bracket ends; a 4 ns bracket ends at 0.98 ps
SETTLE = 3e-9          # Q is read this long after the last edge of a trial
HOLD_SHARE = 0.1       # a held level may move by this share of its swing
TRIAL_STEPS = 1000     # tmax is a trial's length over this
PAST = 20e-12          # a trial runs this far past its last reading


class ConstraintError(Exception):
    pass


# trials

def classify_capture(level_at_end, crossing, reference, edge_time, new_level, low, high, degrade_pct):
    """Class of a capture trial from Q's level at the end and Q's crossing time (None where Q never crossed)."""
    share = (level_at_end - low) / (high - low)
    arrived = share >= 0.9 if new_level else share <= 0.1
    if not arrived:
        return MISSED
    if crossing is None:
        raise ConstraintError(f"Q ended at {level_at_end:.3f} V but never crossed its threshold")
    delay = crossing - edge_time
    return CAPTURED if delay <= reference * (1 + degrade_pct / 100) else LATE


def held(extreme, old_level, low, high):
    """True when Q's farthest excursion from its held level stays within HOLD_SHARE of the swing."""
    swing = high - low
    old_volts = high if old_level else low
    return abs(extreme - old_volts) < HOLD_SHARE * swing


def bisect(trial, first, second, steps=STEPS):
    """The passing end of the bracket after `steps` halvings; trial(x) is True where x passes.

    The two ends may be given in either order, are simulated first, and must differ.
    """
    passes = {first: trial(first), second: trial(second)}
    if passes[first] == passes[second]:
        raise ConstraintError(f"both ends of the bracket {first:.4g} and {second:.4g} "
                              f"{'pass' if passes[first] else 'fail'}")
    good, bad = (first, second) if passes[first] else (second, first)
    for _ in range(steps):
        middle = (good + bad) / 2
        if trial(middle):
            good = middle
        else:
            bad = middle
    return good, abs(good - bad)


def half_time(header, slew):
    """Time (s) from an edge's start to its 50 % point, for a slew in library units."""
    times, levels = driver_times(header, slew)
    for (t0, l0), (t1, l1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if l0 <= 0.5 <= l1 and l1 > l0:
            return (t0 + (0.5 - l0) / (l1 - l0) * (t1 - t0)) - times[0]
    raise ConstraintError("the driver waveform never reaches half its swing")


# session

class Session:
    """An ngspice process in pipe mode: the deck is loaded once and each trial is sent to it."""

    def __init__(self, name, run_dir, deck, ngspice="ngspice"):
        self.name = name
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck_path = self.run_dir / "deck.sp"
        self.deck_path.write_text(deck)
        (self.run_dir / ".spiceinit").write_text(spice.SPICEINIT)
        self.log = open(self.run_dir / "deck.log", "w")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        spice.started(self.deck_path)
        try:
            self.process = subprocess.Popen([ngspice, "-p", self.deck_path.name], cwd=self.run_dir, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError as error:
            raise spice.SpiceError(f"{self.deck_path}: ngspice cannot be started: {error}") from error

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
            raise spice.SpiceError(f"{self.deck_path}: ngspice has stopped") from error
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SpiceError(f"{self.deck_path}: ngspice stopped in trial {self.count}")
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        output = "".join(text)
        failure = spice.FAILURES.search(output)
        if failure:
            raise spice.SpiceError(f"{self.deck_path}: trial {self.count}: ngspice reports '{failure.group(0)}'")
        values = spice.parse(output, self.deck_path, 1, keys)[0]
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


# decks

class Trials:
    """Transients of one latch at one corner, with the library's driver waveform on every edge."""

    def __init__(self, run, degrade_pct):
        self.run = run
        self.bench = run.bench
        self.card = run.card
        self.enable = self.card.latch["enable"]
        self.data = self.card.latch["data_in"]
        self.output = self.card.outputs[0]
        self.degrade_pct = degrade_pct
        self.low = run.rails[self.card.ground_of(self.output)]
        self.high = run.rails[self.card.rail_of(self.output)]
        self.scale = run.time_scale

    def middle(self, slew):
        return half_time(self.bench.header, slew)

    def length(self, slew):
        times, _ = driver_times(self.bench.header, slew)
        return times[-1] - times[0]

    def edge(self, slew, rising, middle_at):
        """Points of one edge whose 50 % point lies at middle_at."""
        start = middle_at - self.middle(slew)
        times, levels = driver_times(self.bench.header, slew)
        return [(start + t - times[0], level if rising else 1 - level) for t, level in zip(times, levels)]

    def pulse(self, slew, middle_rise, middle_fall):
        """A high pulse, its rising edge then its falling edge; the width must leave room for both ramps."""
        rise = self.edge(slew, True, middle_rise)
        fall = self.edge(slew, False, middle_fall)
        if fall[0][0] < rise[-1][0]:
            raise ConstraintError(f"a pulse of {(middle_fall - middle_rise) * 1e12:.1f} ps is narrower than "
                                  f"its own ramps at this slew, so it never reaches the rail")
        return rise + fall

    def deck(self, kind):
        return self.bench.render("constraint", "", arc=kind)

    def alter(self, pin, points, start_level):
        points = [(0.0, float(start_level))] + [(t, l) for t, l in points if t > 0]
        return f"alter @{source(pin)}_n[pwl] = {self.bench.pwl(points)}"

    @staticmethod
    def transient(stop):
        step = stop / TRIAL_STEPS
        return f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"

    # setup: D moves while the latch is open, and must reach Q in time before it closes

    def setup_trial(self, session, related_slew, data_slew, rising, setup, reference=None):
        base = PRELUDE + LEAD + self.length(data_slew) + 2e-9
        clock_middle = base + self.length(related_slew)
        data_middle = clock_middle - setup
        new = int(rising)
        lines = [self.alter(self.data, self.edge(data_slew, rising, data_middle), 1 - new),
                 self.alter(self.enable, self.edge(related_slew, False, clock_middle), 1)]
        stop = clock_middle + self.length(related_slew) + SETTLE
        lines += self.capture_lines(stop, rising)
        values = session.ask(lines, ["q_end"], optional=["q_cross"])
        if reference is None:
            return values, data_middle
        return classify_capture(values["q_end"], values["q_cross"], reference, data_middle, new, self.low,
                                self.high, self.degrade_pct)

    def capture_lines(self, stop, rising):
        edge = "rise" if rising else "fall"
        # the run goes a little past the reading, which ngspice refuses at the very last time point
        return [self.transient(stop + PAST),
                f"meas tran q_end find v({node(self.output)}) at={stop:.6g}",
                f"meas tran q_cross when v({node(self.output)})=$&mid_{edge}_{self.output} cross=last",
                'echo "scaline point=0 q_end=$&q_end"',
                'echo "scaline optional q_cross=$&q_cross"',
                "destroy all"]

    # hold: D moves after the latch closed, and the stored level must survive

    def hold_trial(self, session, related_slew, data_slew, rising, hold):
        base = PRELUDE + LEAD + self.length(related_slew) + 2e-9
        clock_middle = base + self.length(data_slew)
        data_middle = clock_middle + hold
        new = int(rising)
        old = 1 - new
        stop = max(clock_middle, data_middle) + self.length(data_slew) + SETTLE
        # Q must stand for the whole trial: a glitch while the latch closes is a failure too
        lines = [self.alter(self.data, self.edge(data_slew, rising, data_middle), old),
                 self.alter(self.enable, self.edge(related_slew, False, clock_middle), 1),
                 self.transient(stop + PAST),
                 f"meas tran q_far {'min' if old else 'max'} v({node(self.output)}) "
                 f"from={LEAD:.6g} to={stop:.6g}",
                 'echo "scaline point=0 q_far=$&q_far"',
                 "destroy all"]
        values = session.ask(lines, ["q_far"])
        return held(values["q_far"], old, self.low, self.high)

    # pulse width: a closed latch opens for a pulse and must take the data in time

    def full_swing(self, slew):
        """The narrowest pulse that reaches the rail: its 50 % points one ramp apart."""
        return self.length(slew)

    def pulse_trial(self, session, related_slew, level, width, reference=None):
        opens = PRELUDE + LEAD + self.length(related_slew)
        prelude = self.bench.prelude({self.enable: 0, self.data: level}, 1 - level)
        enable = prelude[self.enable] + self.pulse(related_slew, opens, opens + width)
        lines = [f"alter @{source(self.data)}_n[pwl] = {self.bench.pwl(prelude[self.data])}",
                 f"alter @{source(self.enable)}_n[pwl] = {self.bench.pwl(enable)}"]
        stop = opens + max(width, 0) + 2 * self.length(related_slew) + SETTLE
        lines += self.capture_lines(stop, bool(level))
        values = session.ask(lines, ["q_end"], optional=["q_cross"])
        if reference is None:
            return values, opens
        return classify_capture(values["q_end"], values["q_cross"], reference, opens, level, self.low, self.high,
                                self.degrade_pct)


def reference_delay(values, edge_time):
    if values["q_cross"] is None:
        raise ConstraintError("the passing end of the bracket never moved Q, so it gives no reference delay")
    return values["q_cross"] - edge_time


# our own check of what was written

def check_points(table, limits):
    """Entries that our check simulates, as (related slew, data slew or None, value, limit).

    A grid gets its middle entry and one off the diagonal, so that a transposed table shows. A pulse
    width gets its middle entry where the latch sets it, else the first entry that the latch sets.
    """
    index_1 = table["index_1"]
    middle = len(index_1) // 2
    if "index_2" in table:
        picks = [(middle, len(table["index_2"]) // 2), (0, len(table["index_2"]) - 1)]
        return [(index_1[i], table["index_2"][j], table["values"][i][j], limits[i][j]) for i, j in picks]
    order = [middle] + [i for i in range(len(index_1)) if i != middle]
    chosen = next((i for i in order if limits[i] == "latch"), middle)
    return [(index_1[chosen], None, table["values"][chosen], limits[chosen])]


def verdict(at_written, just_past):
    """The written value must pass and a value one resolution step past it must fail."""
    if not at_written:
        return "fails at the written value"
    if just_past:
        return "still passes one step past the written value"
    return "pass"


def written_constraints(library_path, cell):
    """Constraint tables of one cell, read back from a written Liberty file, in library time units."""
    from liberty.parser import parse_liberty

    def text(value):
        return str(getattr(value, "value", value))

    def numbers(value):
        return [float(item) for item in text(value).replace("\\", "").split(",") if item.strip()]

    path = Path(library_path)
    if not path.is_file():
        raise ConstraintError(f"{path} is missing")
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not found:
        raise ConstraintError(f"{path} has no cell {cell}")
    tables = []
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type"))
            if kind not in ("setup_falling", "hold_falling", "min_pulse_width"):
                continue
            for group in timing.groups:
                entry = {"pin": text(pin.args[0]), "timing_type": kind, "table": group.group_name,
                         "index_1": numbers(group.get_attributes("index_1")[0][0])}
                rows = [numbers(row) for row in group.get_attributes("values")[0]]
                if group.get_attributes("index_2"):
                    entry["index_2"] = numbers(group.get_attributes("index_2")[0][0])
                    entry["values"] = rows
                else:
                    entry["values"] = rows[0]
                tables.append(entry)
    if not tables:
        raise ConstraintError(f"{path}: cell {cell} has no setup, hold or pulse width table")
    return tables


def check_written(run, library_path, measured):
    """At chosen entries of each written table, a fresh session places D at the value and one step past it.

    measured maps (timing_type, table) to the measured entry, with the bisection's step (resolution, in
    library units) and what set each value (limits). Returns report rows.
    """
    trials = Trials(run, 10.0)
    scale = run.time_scale
    rows = []
    for table in written_constraints(library_path, run.card.name):
        kind, name = table["timing_type"], table["table"]
        entry = measured[(kind, name)]
        step = entry["resolution"]
        rising = name == "rise_constraint"
        trials.degrade_pct = run.kit_cell["pins"][table["pin"]]["constraints"][kind].get(
            "violation_delay_degrade_pct", 10.0)
        for number, (related, data, value, limit) in enumerate(check_points(table, entry["limits"])):
            folder = run.run_dir / "constraint_check" / f"{kind}_{name}_{number}"
            label = f"check {kind} {name} {number}"
            at, past = value * scale, (value - step) * scale
            if kind == "setup_falling":
                with Session(label, folder, trials.deck(label)) as session:
                    values, edge = trials.setup_trial(session, related, data, rising, run.FAR)
                    reference = reference_delay(values, edge)
                    outcome = [trials.setup_trial(session, related, data, rising, x, reference) == CAPTURED
                               for x in (at, past)]
                result = verdict(*outcome)
            elif kind == "hold_falling":
                with Session(label, folder, trials.deck(label)) as session:
                    outcome = [trials.hold_trial(session, related, data, rising, x) for x in (at, past)]
                result = verdict(*outcome)
            else:
                # the written width is the wider of the two data levels: both capture there, one fails past it
                outcome = [True, True]
                widths = (at, past) if limit == "latch" else (at,)
                for level in (0, 1):
                    with Session(label, folder.with_name(f"{folder.name}_D{level}"), trials.deck(label)) as session:
                        values, edge = trials.pulse_trial(session, related, level, run.PULSE_FAR)
                        reference = reference_delay(values, edge)
                        results = [trials.pulse_trial(session, related, level, x, reference) == CAPTURED
                                   for x in widths]
                    outcome = [outcome[0] and results[0], outcome[1] and results[-1]]
                if limit == "latch":
                    result = verdict(*outcome)
                else:
                    result = ("pass at the written value, which the full swing sets at every slew" if outcome[0]
                              else "fails at the written value")
            rows.append({"pin": table["pin"], "timing_type": kind, "table": name, "related_slew": related,
                         "data_slew": data, "value": value, "step": step, "limit": limit, "verdict": result})
    return rows
