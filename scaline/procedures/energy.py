"""Input pin internal energy, with the outputs held."""

from .. import logic
from . import capacitance, delay, leakage
from .cell import state_key


def quiet_states(run, pin):
    side = [name for name in run.card.inputs if name != pin]
    quiet = []
    if run.card.latch:
        enable, data = run.card.latch["enable"], run.card.latch["data_in"]
        # the enable never moves a latch whose data equals its level; the data never moves a closed one
        if pin == enable:
            return side, logic.vectors(side)
        return side, [state for state in logic.vectors(side) if not logic.Expression(enable)(
            dict(state, **{pin: 0}))]
    for state in logic.vectors(side):
        low = run.table[tuple(0 if name == pin else state[name] for name in run.card.inputs)]
        high = run.table[tuple(1 if name == pin else state[name] for name in run.card.inputs)]
        if low == high:
            quiet.append(state)
    return side, quiet


def energy_jobs(run):
    _, load = delay.nominal(run)
    jobs = []
    for pin in run.card.inputs:
        side, quiet = quiet_states(run, pin)
        grid_entry = run.kit_cell["pins"].get(pin, {}).get("power_grid")
        slews = grid_entry["index_1"] if grid_entry else delay.kit_grid(run, run.arcs[0], True)[0]
        for state in quiet:
            stored = capacitance.quiet_level(run, pin, state)
            loads = {output: load for output in run.card.outputs}
            finals = [capacitance.final_levels(run, dict(state, **{pin: int(rising)}), stored)
                      for _ in slews for rising in (True, False)]
            task = run.settled_task(
                f"energy {pin} {state_key(state, side) or 'none'}",
                lambda scale, pin=pin, state=state, slews=slews, stored=stored, loads=loads: run.bench.energy(
                    pin, state, slews, loads, stored, scale),
                ["window"] + [f"q_{name}" for name in run.rails], finals)
            jobs.append((pin, state, slews, task))
    return jobs


def apply_energy(run, jobs, values):
    found = {}
    for (pin, state, slews, job), measured in zip(jobs, values):
        rise, fall = [], []
        for index, _ in enumerate(slews):
            for rising, target in ((True, rise), (False, fall)):
                point = measured[2 * index + (0 if rising else 1)]
                before = dict(state, **{pin: int(not rising)})
                after = dict(state, **{pin: int(rising)})
                stored = capacitance.quiet_level(run, pin, state)
                leak = (leakage.leak(run, before, stored) + leakage.leak(run, after, stored)) / 2
                supplied = sum(-volts * point[f"q_{name}"] for name, volts in run.rails.items())
                target.append(supplied - leak * point["window"])
        condition = dict(state)
        if capacitance.quiet_level(run, pin, state) is not None:
            # a closed latch's energy depends on what it holds, so its output joins the condition
            condition.update({output: capacitance.quiet_level(run, pin, state) for output in run.card.outputs})
        when = "&".join(logic.literal(name, bit) for name, bit in condition.items()) or None
        found.setdefault(pin, []).append({"state": state, "when": when, "index_1": slews,
                                          "rise": rise, "fall": fall})
    run.result["input_energy"] = found
