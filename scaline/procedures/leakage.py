"""Leakage at every input state, and a closed latch's leakage for each stored level."""

from .. import logic
from . import truth
from .cell import CharacteriseError, state_key


def leakage_job(run):
    keys = [f"i_{name}" for name in run.rails] + [f"i_{pin}" for pin in run.card.inputs] \
        + run.card.outputs
    return run.job("leakage", run.bench.leakage(run.vectors), len(run.vectors), keys)


def apply_leakage(run, values):
    run.leakage = {}
    run.result["leakage"] = []
    for vector, measured in zip(run.vectors, values):
        stored = vector[run.card.latch["data_in"]] if run.card.latch else None
        add_leakage(run, vector, stored, measured)


def add_leakage(run, vector, stored, measured):
    power = {name: -volts * measured[f"i_{name}"] for name, volts in run.rails.items() if volts != 0}
    current = {name: measured[f"i_{name}"] for name in run.rails}
    state = dict(vector)
    if stored is not None:
        # a latch's state names its output, as Liberty's when does
        for output in run.card.outputs:
            state[output] = stored
    run.leakage[leak_key(run, vector, stored)] = sum(power.values())
    run.result["leakage"].append({"state": state, "when": "&".join(logic.literal(pin, bit)
                                                                     for pin, bit in state.items()),
                                   "power": power, "current": current})


def leak_key(run, vector, stored=None):
    key = state_key(vector, run.card.inputs)
    if run.card.latch:
        if stored is None:
            if not logic.Expression(run.card.latch["enable"])(vector):
                raise CharacteriseError(f"{run.card.name}: a closed latch's leakage needs its stored level")
            stored = vector[run.card.latch["data_in"]]
        key += f"/{int(stored)}"
    return key


def leak(run, vector, stored=None):
    return run.leakage[leak_key(run, vector, stored)]


# closed latch

def hold_states(run):
    return [(data, stored) for data in (0, 1) for stored in (0, 1)]


def hold_leakage_job(run):
    keys = [f"i_{name}" for name in run.rails] + [f"i_{pin}" for pin in run.card.inputs] \
        + run.card.outputs
    states = hold_states(run)
    return run.job("hold leakage", run.bench.hold_leakage(states), len(states), keys)


def apply_hold_leakage(run, values):
    enable, data = run.card.latch["enable"], run.card.latch["data_in"]
    for (target, stored), measured in zip(hold_states(run), values):
        vector = {enable: 0, data: target}
        vector = {name: vector[name] for name in run.card.inputs}
        for output in run.card.outputs:
            if truth.level(run, output, measured[output], dict(vector, **{output: stored})) != stored:
                raise CharacteriseError(f"{run.card.name}: the closed latch lost its level {stored} when "
                                        f"{data} went to {target} ({output} at {measured[output]:.3f} V)")
        add_leakage(run, vector, stored, measured)
