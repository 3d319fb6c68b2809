"""One cell at one corner and flavour under characterisation, and the runs that settle its decks."""

from pathlib import Path

from .. import netlist, plan, spice, units
from .. import pool as pools
from ..decks import Bench
from ..pg import settled


class CharacteriseError(Exception):
    pass


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def state_key(vector, names):
    return "".join(str(int(vector[name])) for name in names)


class CellRun:
    """One cell at one corner and flavour: its bench, its run folders, and the result that the steps fill in."""

    def __init__(self, card, corner, flavour, header, root, build, pool=None, merge=True, run_dir=None):
        self.pool = pool or pools.Inline()
        self.card = card
        self.corner = corner
        self.flavour = flavour
        self.header = header
        self.root = root
        self.rails = plan.rails(card, corner)
        self.run_dir = Path(run_dir) if run_dir else Path(build) / "run" / corner["name"] / flavour / short(card.name)
        ports, path = netlist.prepare(card, root, corner["process"], self.run_dir / "netlist", flavour, build, merge)
        _, devices = netlist.prepare(card, root, corner["process"], self.run_dir / "netlist_unmerged", flavour, build,
                                     merge=False)
        self.bench = Bench(card, ports, path, corner, self.rails, header, root, devices)
        self.point_seconds = pools.point_seconds(pools.devices(Path(path).read_text()))
        self.kit_cell = header["cells"].get(card.name)
        if self.kit_cell is None:
            raise CharacteriseError(f"{card.name}: not in the kit header of {header['source']}")
        self.time_scale = units.time_scale(header)
        self.result = {"generator": "scaline characterise (scaline/characterise.py)", "cell": card.name,
                       "corner": corner["name"], "flavour": flavour, "rails": self.rails, "kit_header": header["source"],
                       "temp": corner["temp"]}

    def __getstate__(self):
        # a cluster worker gets the cell without the pool, which holds threads and locks
        return {key: value for key, value in self.__dict__.items() if key != "pool"}

    def __setstate__(self, state):
        self.__dict__.update(state)
        self.pool = pools.Inline()

    def job(self, name, deck, points, keys, waves=False):
        return spice.Job(f"{short(self.card.name)} {name}", self.run_dir / name.replace(" ", "_"),
                         deck, points, keys, waves=waves)

    # runs that settle

    WINDOW_SCALES = (1, 2, 4)
    SETTLE_BAND = 0.02

    def settled_run(self, name, deck_of, keys, finals, crossing=False, parts=1, phase="pins", first_scale=1,
                    used=None, waves=False):
        """Values of a deck whose outputs all stand within SETTLE_BAND of their swing of their final levels
        one step before the end of each window. Otherwise, and with `crossing` where an output has not
        crossed a threshold, the whole deck runs again with the settling part of every window doubled,
        at most twice; then the run stops with the deck's path. `deck_of(scale, chosen)` writes the deck
        of the points numbered in `chosen`, `finals` holds the final level of each output at each point,
        and `parts` is the number of decks that share the points. A run can start at a longer window
        (`first_scale`, one of WINDOW_SCALES), and the list `used` receives the scale that settled. With
        `waves`, every point's values carry its recorded waveform (spice.Job)."""
        count = len(finals)
        groups = [list(range(count))[part::parts] for part in range(parts)] if parts > 1 else [list(range(count))]
        cost = pools.URGENT if phase == "pins" else count * self.point_seconds / len(groups)
        if first_scale not in self.WINDOW_SCALES:
            raise CharacteriseError(f"{name}: no window scale {first_scale}")
        for scale in self.WINDOW_SCALES[self.WINDOW_SCALES.index(first_scale):]:
            label = name if scale == 1 else f"{name} window x{scale}"
            jobs = [self.job(label if len(groups) == 1 else f"{label} part{number + 1}", deck_of(scale, chosen),
                             len(chosen), keys, waves) for number, chosen in enumerate(groups)]
            futures = [self.pool.submit(spice.run, job, cost=cost, phase=phase, name=job.name) for job in jobs]
            outcomes = []
            for future in futures:
                try:
                    outcomes.append(future.result())
                except spice.SpiceError as error:
                    outcomes.append(error)
            errors = [outcome for outcome in outcomes if isinstance(outcome, spice.SpiceError)]
            fatal = [error for error in errors
                     if not crossing or "was not measured" not in str(error) or scale == self.WINDOW_SCALES[-1]]
            if fatal:
                raise fatal[0]
            if errors:
                continue
            values = [None] * count
            for chosen, measured in zip(groups, outcomes):
                for index, entry in zip(chosen, measured):
                    values[index] = entry
            away = unsettled(values, finals, self.SETTLE_BAND)
            if not away:
                if used is not None:
                    used.append(scale)
                return values
        index, output, volts, level = away[0]
        job = next(job for job, chosen in zip(jobs, groups) if index in chosen)
        raise CharacteriseError(
            f"{job.deck_path}: {output} of point {index} stands at {volts:.4f} V at the end of a window "
            f"doubled twice, more than {100 * self.SETTLE_BAND:g} % of its swing from its level {level}")

    def settled_task(self, name, deck_of, keys, finals):
        """A pin deck for the pool, run until every output has settled (settled_run)."""
        keys = keys + end_keys(self.card.outputs)
        return spice.Task(f"{short(self.card.name)} {name}",
                          lambda: self.settled_run(name, lambda scale, _: deck_of(scale), keys, finals))


def end_keys(outputs):
    """The keys of each output's level at a window's end and of its rail levels as the deck applied them."""
    return [f"{prefix}_{output}" for output in outputs for prefix in ("end", "lo", "hi")]


def unsettled(values, finals, band):
    """(point, output, volts, level) of every output that ends a window more than `band` of its swing away
    from its final level; the swing is the deck's own, between the output's lo_ and hi_ parameters."""
    if len(values) != len(finals):
        raise CharacteriseError(f"{len(values)} points measured against {len(finals)} final levels")
    away = []
    for index, (measured, levels) in enumerate(zip(values, finals)):
        for output, level in levels.items():
            volts = measured[f"end_{output}"]
            if not settled(volts, level, measured[f"lo_{output}"], measured[f"hi_{output}"], band):
                away.append((index, output, volts, level))
    return away


