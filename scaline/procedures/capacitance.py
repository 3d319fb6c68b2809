"""Input pin capacitance by charge over swing."""

from .. import logic, pg
from . import delay
from .cell import state_key


def quiet_level(run, pin, state):
    """The level a latch holds while `pin` toggles with the other inputs at `state`; None for an open one.

    The enable toggles with the stored level equal to the data, and the data toggles while closed.
    """
    if not run.card.latch:
        return None
    enable, data = run.card.latch["enable"], run.card.latch["data_in"]
    if pin == enable:
        return state[data]
    if logic.Expression(enable)(dict(state, **{pin: 0})):
        return None
    return 0


def capacitance_jobs(run):
    slew, load = delay.nominal(run)
    jobs = []
    for pin in run.card.inputs:
        side = [name for name in run.card.inputs if name != pin]
        for state in logic.vectors(side):
            stored = quiet_level(run, pin, state)
            loads = {output: load for output in run.card.outputs}
            edges = (True, False)
            finals = [final_levels(run, dict(state, **{pin: int(rising)}), stored) for rising in edges]
            task = run.settled_task(
                f"capacitance {pin} {state_key(state, side) or 'none'}",
                lambda scale, pin=pin, state=state, stored=stored, loads=loads: run.bench.capacitance(
                    pin, state, slew, loads, edges, stored, scale),
                ["q_in"], finals)
            jobs.append((pin, state, task))
    return jobs


def final_levels(run, after, stored):
    """The level each output ends at once the inputs stand at `after`, a closed latch keeping `stored`."""
    return {output: pg.expected_level(run.card, output, after, stored) for output in run.card.outputs}


def apply_capacitance(run, jobs, values):
    found = {}
    for (pin, state, job), measured in zip(jobs, values):
        swing = run.rails[run.card.rail_of(pin)] - run.rails[run.card.ground_of(pin)]
        entry = found.setdefault(pin, {"per_state": []})
        entry["per_state"].append({"state": state, "rise": abs(measured[0]["q_in"]) / swing,
                                   "fall": abs(measured[1]["q_in"]) / swing})
    for pin, entry in found.items():
        entry["rise"] = max(item["rise"] for item in entry["per_state"])
        entry["fall"] = max(item["fall"] for item in entry["per_state"])
    slew, load = delay.nominal(run)
    run.result["capacitance"] = {"slew": slew, "load": load, "pins": found}
