"""Setup, hold and minimum pulse width of a latch, each bisected in one ngspice session."""

from ..decks import LEAD, PRELUDE, driver_times, node, template
from ..spice import Session
from .cell import CharacteriseError

CAPTURED = "captured in time"
LATE = "captured late"
MISSED = "not captured"

STEPS = 12             # halvings after both bracket ends; a 4 ns bracket ends at 0.98 ps
SETTLE = 3e-9          # Q is read this long after the last edge of a trial
HOLD_SHARE = 0.1       # a held level may move by this share of its swing
TRIAL_STEPS = 1000     # tmax is a trial's length over this
PAST = 20e-12          # a trial runs this far past its last reading
FAR = 2e-9             # bracket ends: D this far on either side of the closing edge
PULSE_FAR = 3e-9       # a pulse this wide always captures

# a latch's search runs many short transients in one ngspice session, about this long in all
SEARCH_SECONDS = 20.0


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
        # every trial of a session fills one of these blocks, so the template is read once
        self.trials = {name: template("constraint").block(name) for name in ("capture_trial", "hold_trial")}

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
        """The deck that the session loads; every trial is a block of the same template, sent after it."""
        return self.bench.render("constraint", {"capture_trial": [], "hold_trial": []}, arc=kind)

    def wave(self, points, start_level):
        return self.bench.pwl([(0.0, float(start_level))] + [(t, l) for t, l in points if t > 0])

    def trial(self, block, data_wave, enable_wave, stop, **values):
        """The lines of one trial; the run goes a little past the reading, which ngspice refuses at the very
        last time point."""
        step = (stop + PAST) / TRIAL_STEPS
        values |= {"data": node(self.data), "enable": node(self.enable), "output": node(self.output),
                   "data_wave": data_wave, "enable_wave": enable_wave, "step": f"{step:.6g}",
                   "run_to": f"{stop + PAST:.6g}", "stop": f"{stop:.6g}"}
        return self.trials[block].substitute(values).splitlines()

    def capture(self, data_wave, enable_wave, stop, rising):
        return self.trial("capture_trial", data_wave, enable_wave, stop, edge="rise" if rising else "fall",
                          output_pin=self.output)

    # setup: D moves while the latch is open, and must reach Q in time before it closes

    def setup_trial(self, session, related_slew, data_slew, rising, setup, reference=None):
        base = PRELUDE + LEAD + self.length(data_slew) + 2e-9
        clock_middle = base + self.length(related_slew)
        data_middle = clock_middle - setup
        new = int(rising)
        stop = clock_middle + self.length(related_slew) + SETTLE
        lines = self.capture(self.wave(self.edge(data_slew, rising, data_middle), 1 - new),
                             self.wave(self.edge(related_slew, False, clock_middle), 1), stop, rising)
        values = session.ask(lines, ["q_end"], optional=["q_cross"])
        if reference is None:
            return values, data_middle
        return classify_capture(values["q_end"], values["q_cross"], reference, data_middle, new, self.low,
                                self.high, self.degrade_pct)

    # hold: D moves after the latch closed, and the stored level must survive

    def hold_trial(self, session, related_slew, data_slew, rising, hold):
        base = PRELUDE + LEAD + self.length(related_slew) + 2e-9
        clock_middle = base + self.length(data_slew)
        data_middle = clock_middle + hold
        new = int(rising)
        old = 1 - new
        stop = max(clock_middle, data_middle) + self.length(data_slew) + SETTLE
        # Q must stand for the whole trial: a glitch while the latch closes is a failure too
        lines = self.trial("hold_trial", self.wave(self.edge(data_slew, rising, data_middle), old),
                           self.wave(self.edge(related_slew, False, clock_middle), 1), stop,
                           extreme="min" if old else "max", lead=f"{LEAD:.6g}")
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
        stop = opens + max(width, 0) + 2 * self.length(related_slew) + SETTLE
        lines = self.capture(self.bench.pwl(prelude[self.data]), self.bench.pwl(enable), stop, bool(level))
        values = session.ask(lines, ["q_end"], optional=["q_cross"])
        if reference is None:
            return values, opens
        return classify_capture(values["q_end"], values["q_cross"], reference, opens, level, self.low, self.high,
                                self.degrade_pct)


def reference_delay(values, edge_time):
    if values["q_cross"] is None:
        raise ConstraintError("the passing end of the bracket never moved Q, so it gives no reference delay")
    return values["q_cross"] - edge_time


# the steps

def constraint_tasks(run):
    """One task a constraint table entry: (pin, timing_type, table, related slew, data slew or None)."""
    tasks = []
    for pin in run.card.inputs:
        for kind, constraint in run.kit_cell["pins"].get(pin, {}).get("constraints", {}).items():
            if kind not in ("setup_falling", "hold_falling", "min_pulse_width"):
                raise CharacteriseError(f"{run.card.name}: {kind} constraints are not built")
            if constraint["related_pin"] != run.card.latch["enable"]:
                raise CharacteriseError(f"{run.card.name}: {kind} of {pin} is related to "
                                        f"{constraint['related_pin']}, not to the latch enable")
            for table, grid in sorted(constraint["tables"].items()):
                if kind == "min_pulse_width" and table != "rise_constraint":
                    raise CharacteriseError(f"{run.card.name}: only the high pulse width is built")
                for related in grid["index_1"]:
                    for data in grid.get("index_2", [None]):
                        tasks.append((pin, kind, table, related, data))
    return tasks


def constraint_point(run, task):
    """Bisect one constraint entry in one ngspice session per search.

    Returns (value, resolution) in s, and for a pulse width also what set it ("latch" or "full swing").
    """
    pin, kind, table, related, data = task
    degrade = run.kit_cell["pins"][pin]["constraints"][kind].get("violation_delay_degrade_pct", 10.0)
    trials = Trials(run, degrade)
    rising = table == "rise_constraint"
    label = f"{kind} {table} {related:g} {data if data is None else f'{data:g}'}"
    folder = run.run_dir / "constraints" / label.replace(" ", "_")
    if kind == "setup_falling":
        with Session(label, folder, trials.deck(label)) as session:
            values, at = trials.setup_trial(session, related, data, rising, FAR)
            reference = reference_delay(values, at)
            return bisect(lambda setup: trials.setup_trial(
                session, related, data, rising, setup, reference) == CAPTURED, FAR, -FAR)
    if kind == "hold_falling":
        with Session(label, folder, trials.deck(label)) as session:
            return bisect(lambda hold: trials.hold_trial(session, related, data, rising, hold),
                                      FAR, -FAR)
    # A pulse narrower than its ramp never reaches the rail, so the narrowest one tried is a full
    # swing. Where that already captures, the full swing sets the width and there is nothing to bisect.
    narrowest = trials.full_swing(related)
    found = []
    for level in (0, 1):
        with Session(label, folder.with_name(f"{folder.name}_D{level}"),
                                 trials.deck(label)) as session:
            values, at = trials.pulse_trial(session, related, level, PULSE_FAR)
            reference = reference_delay(values, at)

            def trial(width):
                return trials.pulse_trial(session, related, level, width, reference) == CAPTURED

            if trial(narrowest):
                found.append((narrowest, 0.0, "full swing"))
            else:
                found.append((*bisect(trial, PULSE_FAR, narrowest), "latch"))
    return max(found)


def apply_constraints(run, tasks, found):
    groups = {}
    for (pin, kind, table, related, data), (value, resolution, *limit) in zip(tasks, found):
        group = groups.setdefault((pin, kind), {"pin": pin, "related_pin": run.card.latch["enable"],
                                                "timing_type": kind, "tables": {}})
        entry = group["tables"].setdefault(table, {"index_1": [], "values": {}, "resolution": 0.0})
        if related not in entry["index_1"]:
            entry["index_1"].append(related)
        if data is not None:
            entry.setdefault("index_2", [])
            if data not in entry["index_2"]:
                entry["index_2"].append(data)
        entry["values"][(related, data)] = value / run.time_scale
        entry["resolution"] = max(entry["resolution"], resolution / run.time_scale)
        entry.setdefault("limits", {})[(related, data)] = limit[0] if limit else "latch"
    for group in groups.values():
        for entry in group["tables"].values():
            for key in ("values", "limits"):
                found_values = entry.pop(key)
                if "index_2" in entry:
                    entry[key] = [[found_values[(x, y)] for y in entry["index_2"]] for x in entry["index_1"]]
                else:
                    entry[key] = [found_values[(x, None)] for x in entry["index_1"]]
    run.result["constraints"] = list(groups.values())
