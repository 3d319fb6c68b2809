"""Characterisation of cells at one corner and flavour: truth table, arcs, tables, pins, leakage."""

import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import grid, kit, logic, netlist, plan, spice, units
from .cards import load as load_card
from .decks import Bench


class CharacteriseError(Exception):
    pass


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def state_key(vector, names):
    return "".join(str(int(vector[name])) for name in names)


class CellRun:
    def __init__(self, card, corner, flavour, header, root, build):
        self.card = card
        self.corner = corner
        self.flavour = flavour
        self.header = header
        self.root = root
        self.rails = plan.rails(card, corner)
        self.run_dir = Path(build) / "run" / corner["name"] / flavour / short(card.name)
        ports, path = netlist.prepare(card, root, corner["process"], self.run_dir / "netlist")
        self.bench = Bench(card, ports, path, corner, self.rails, header, root)
        self.kit_cell = header["cells"].get(card.name)
        if self.kit_cell is None:
            raise CharacteriseError(f"{card.name}: not in the kit header of {header['source']}")
        self.time_scale = units.time_scale(header)
        self.result = {"generator": "scaline characterise (scaline/characterise.py)", "cell": card.name,
                       "corner": corner["name"], "flavour": flavour, "rails": self.rails, "kit_header": header["source"], "temp": corner["temp"]}

    def job(self, name, deck, points, keys):
        return spice.Job(f"{short(self.card.name)} {name}", self.run_dir / name.replace(" ", "_"),
                         deck, points, keys)

    # truth table

    def truth_job(self):
        self.vectors = logic.vectors(self.card.inputs)
        keys = [f"{prefix}{pin}" for pin in self.card.outputs for prefix in ("", "lo_", "hi_")]
        return self.job("truth", self.bench.truth(self.vectors), len(self.vectors), keys)

    def level(self, pin, volts, vector, low=None, high=None):
        low = self.rails[self.card.ground_of(pin)] if low is None else low
        high = self.rails[self.card.rail_of(pin)] if high is None else high
        share = (volts - low) / (high - low)
        if share >= 0.9:
            return 1
        if share <= 0.1:
            return 0
        raise CharacteriseError(f"{self.card.name}: {pin} settles at {volts:.3f} V for "
                                + " ".join(f"{name}={bit}" for name, bit in vector.items())
                                + f", which is no logic level (deck {self.run_dir / 'truth' / 'deck.sp'})")

    def apply_truth(self, values):
        rows = []
        for vector, measured in zip(self.vectors, values):
            rows.append((vector, {pin: self.level(pin, measured[pin], vector, measured[f"lo_{pin}"],
                                                  measured[f"hi_{pin}"]) for pin in self.card.outputs}))
        self.table = logic.table_from_rows(self.card.inputs, rows)
        for output in self.card.outputs:
            intended = self.card.functions.get(output)
            if intended is None:
                raise CharacteriseError(f"{self.card.name}: card gives no function for {output}")
            differ = logic.compare(self.table, self.card.inputs, output, logic.Expression(intended))
            if differ:
                raise CharacteriseError(f"{self.card.name}: the transistors differ from {output} = {intended} at "
                                        + "; ".join(" ".join(f"{k}={v}" for k, v in vector.items())
                                                    for vector in differ))
        self.arcs = []
        for output in self.card.outputs:
            self.arcs += logic.arcs(self.card.inputs, output, self.table)
        self.result["truth"] = {"inputs": self.card.inputs, "outputs": self.card.outputs,
                                "rows": [[*key, *[outputs[pin] for pin in self.card.outputs]]
                                         for key, outputs in sorted(self.table.items())]}
        self.result["function"] = {output: self.card.functions[output] for output in self.card.outputs}
        self.result["measured_function"] = {output: logic.function_of(self.table, self.card.inputs, output)
                                            for output in self.card.outputs}

    # leakage

    def leakage_job(self):
        keys = [f"i_{name}" for name in self.rails] + [f"i_{pin}" for pin in self.card.inputs] \
            + self.card.outputs
        return self.job("leakage", self.bench.leakage(self.vectors), len(self.vectors), keys)

    def apply_leakage(self, values):
        self.leakage = {}
        states = []
        for vector, measured in zip(self.vectors, values):
            power = {name: -volts * measured[f"i_{name}"] for name, volts in self.rails.items() if volts != 0}
            current = {name: measured[f"i_{name}"] for name in self.rails}
            key = state_key(vector, self.card.inputs)
            self.leakage[key] = sum(power.values())
            states.append({"state": vector, "when": "&".join(logic.literal(pin, bit) for pin, bit in vector.items()),
                           "power": power, "current": current})
        self.result["leakage"] = states

    def leak(self, vector):
        return self.leakage[state_key(vector, self.card.inputs)]

    # delay, slew and internal energy

    def edges(self, arc):
        """(output rising, [input rising ...]) for each output edge of an arc."""
        sense = arc["timing_sense"]
        found = []
        for output_rising in (True, False):
            if sense == "positive_unate":
                inputs = [output_rising]
            elif sense == "negative_unate":
                inputs = [not output_rising]
            else:
                inputs = [True, False]
            found.append((output_rising, inputs))
        return found

    def combinations(self, arc, inputs):
        """Side states and input edges that move the output the right way."""
        pin, output = arc["related_pin"], arc["output"]
        chosen = []
        for state in arc["side_states"]:
            for input_rising in inputs:
                before = dict(state, **{pin: int(not input_rising)})
                after = dict(state, **{pin: int(input_rising)})
                key_before = tuple(before[name] for name in self.card.inputs)
                key_after = tuple(after[name] for name in self.card.inputs)
                if self.table[key_before][output] != self.table[key_after][output]:
                    chosen.append((state, input_rising, before, after))
        return chosen

    def simulate_points(self, arc, output_rising, inputs, points, tag):
        """Worst over side states and input edges of delay, slew and internal energy at each point."""
        if not points:
            return []
        output = arc["output"]
        rail = self.card.rail_of(output)
        swing = self.rails[rail] - self.rails[self.card.ground_of(output)]
        derate = float(self.header["attributes"]["slew_derate_from_library"])
        cap = units.capacitance_scale(self.header)
        keys = ["delay", "t_first", "t_second", "window"] + [f"q_{name}" for name in self.rails]
        combined = [None] * len(points)
        for state, input_rising, before, after in self.combinations(arc, inputs):
            name = (f"delay {arc['related_pin']}-{output} {'rise' if output_rising else 'fall'} "
                    f"{state_key(state, list(state)) or 'none'} {'r' if input_rising else 'f'} {tag}")
            deck = self.bench.delay(arc, input_rising, output_rising, state, points)
            values = spice.run(self.job(name, deck, len(points), keys))
            leak = (self.leak(before) + self.leak(after)) / 2
            for index, ((slew, load), measured) in enumerate(zip(points, values)):
                supplied = sum(-volts * measured[f"q_{rail_name}"] for rail_name, volts in self.rails.items())
                internal = supplied - leak * measured["window"]
                if output_rising:
                    internal -= load * cap * swing * self.rails[rail]
                entry = {"delay": measured["delay"] / self.time_scale,
                         "slew": abs(measured["t_second"] - measured["t_first"]) / derate / self.time_scale,
                         "energy": internal}
                if combined[index] is None:
                    combined[index] = entry
                else:
                    combined[index] = {key: max(combined[index][key], entry[key]) for key in entry}
        if any(entry is None for entry in combined):
            raise CharacteriseError(f"{self.card.name}: arc {arc['related_pin']}->{output} has no state that "
                                    f"moves {output} {'up' if output_rising else 'down'}")
        return combined

    def kit_grid(self, arc, output_rising):
        grids = self.kit_cell["pins"][arc["output"]].get("timing_grids", {}).get(arc["related_pin"])
        table = "cell_rise" if output_rising else "cell_fall"
        if not grids or table not in grids:
            raise CharacteriseError(f"{self.card.name}: the kit has no {table} grid for "
                                    f"{arc['related_pin']}->{arc['output']}")
        return grids[table]["index_1"], grids[table]["index_2"]

    def timing(self, arc, output_rising, inputs, progress):
        xs, ys = self.kit_grid(arc, output_rising)
        counter = [0]

        def simulate(points):
            counter[0] += 1
            return self.simulate_points(arc, output_rising, inputs, points, f"run{counter[0]}")

        # the kit grid is simulated by refine, together with its first tested points
        values = {}
        time_ps = self.time_scale / 1e-12
        refined = grid.refine(xs, ys, {},
                              lambda points: [{k: v[k] for k in ("delay", "slew")} for v in
                                              self._keep(values, points, simulate(points))],
                              time_ps)
        energy = [[values[(x, y)]["energy"] for y in refined["index_2"]] for x in refined["index_1"]]
        worst = refined["worst"]
        entry = {
            "related_pin": arc["related_pin"], "output": arc["output"],
            "edge": "rise" if output_rising else "fall", "timing_sense": arc["timing_sense"],
            "timing_type": arc["timing_type"], "when": arc["when"], "side_states": arc["side_states"],
            "index_1": refined["index_1"], "index_2": refined["index_2"],
            "delay": refined["tables"]["delay"], "slew": refined["tables"]["slew"], "energy": energy,
            "passes": refined["passes"], "tested": refined["tested"], "status": refined["status"],
            "worst_miss": None if worst is None else {"error": worst[0], "slew": worst[1], "load": worst[2],
                                                     "table": worst[3], "relative": worst[6]},
        }
        progress(f"{short(self.card.name)} {arc['related_pin']}->{arc['output']} {entry['edge']}: "
                 f"{len(entry['index_1'])} by {len(entry['index_2'])} after {entry['passes']} passes, "
                 f"{entry['status']}")
        return entry

    @staticmethod
    def _keep(values, points, simulated):
        """Grid points go into the table store; tested points only answer the test."""
        for point, entry in zip(points, simulated):
            values.setdefault(point, entry)
        return simulated

    # pins

    def nominal(self):
        arc = self.arcs[0]
        xs, ys = self.kit_grid(arc, True)
        return xs[len(xs) // 2], ys[len(ys) // 2]

    def capacitance_jobs(self):
        slew, load = self.nominal()
        jobs = []
        for pin in self.card.inputs:
            side = [name for name in self.card.inputs if name != pin]
            for state in logic.vectors(side):
                deck = self.bench.capacitance(pin, state, slew, {output: load for output in self.card.outputs})
                jobs.append((pin, state, self.job(f"capacitance {pin} {state_key(state, side) or 'none'}",
                                                  deck, 2, ["q_in"])))
        return jobs

    def apply_capacitance(self, jobs, values):
        found = {}
        for (pin, state, job), measured in zip(jobs, values):
            swing = self.rails[self.card.rail_of(pin)] - self.rails[self.card.ground_of(pin)]
            entry = found.setdefault(pin, {"per_state": []})
            entry["per_state"].append({"state": state, "rise": abs(measured[0]["q_in"]) / swing,
                                       "fall": abs(measured[1]["q_in"]) / swing})
        for pin, entry in found.items():
            entry["rise"] = max(item["rise"] for item in entry["per_state"])
            entry["fall"] = max(item["fall"] for item in entry["per_state"])
        slew, load = self.nominal()
        self.result["capacitance"] = {"slew": slew, "load": load, "pins": found}

    def quiet_states(self, pin):
        side = [name for name in self.card.inputs if name != pin]
        quiet = []
        for state in logic.vectors(side):
            low = self.table[tuple(0 if name == pin else state[name] for name in self.card.inputs)]
            high = self.table[tuple(1 if name == pin else state[name] for name in self.card.inputs)]
            if low == high:
                quiet.append(state)
        return side, quiet

    def energy_jobs(self):
        _, load = self.nominal()
        jobs = []
        for pin in self.card.inputs:
            side, quiet = self.quiet_states(pin)
            grid_entry = self.kit_cell["pins"].get(pin, {}).get("power_grid")
            slews = grid_entry["index_1"] if grid_entry else self.kit_grid(self.arcs[0], True)[0]
            for state in quiet:
                deck = self.bench.energy(pin, state, slews, {output: load for output in self.card.outputs})
                keys = ["window"] + [f"q_{name}" for name in self.rails]
                jobs.append((pin, state, slews, self.job(f"energy {pin} {state_key(state, side) or 'none'}",
                                                         deck, 2 * len(slews), keys)))
        return jobs

    def apply_energy(self, jobs, values):
        found = {}
        for (pin, state, slews, job), measured in zip(jobs, values):
            rise, fall = [], []
            for index, _ in enumerate(slews):
                for rising, target in ((True, rise), (False, fall)):
                    point = measured[2 * index + (0 if rising else 1)]
                    before = dict(state, **{pin: int(not rising)})
                    after = dict(state, **{pin: int(rising)})
                    leak = (self.leak(before) + self.leak(after)) / 2
                    supplied = sum(-volts * point[f"q_{name}"] for name, volts in self.rails.items())
                    target.append(supplied - leak * point["window"])
            when = "&".join(logic.literal(name, bit) for name, bit in state.items()) or None
            found.setdefault(pin, []).append({"state": state, "when": when, "index_1": slews,
                                              "rise": rise, "fall": fall})
        self.result["input_energy"] = found


def characterise(cells, corner_name, flavour, build, workers, cells_dir, root=None, stream=sys.stderr):
    """Characterise the cells at one corner and flavour, and cache what was measured in build/."""
    started = time.monotonic()
    root = Path(root) if root else kit.kit_root()
    the_plan = plan.load()
    corner = plan.corner(corner_name, the_plan)
    if flavour != "plain":
        raise CharacteriseError(f"flavour {flavour} is not built yet")
    kit.check_cells(the_plan["cells"], root)
    header = kit.header(corner["kit"], the_plan["cells"], root, Path(build))
    runs = [CellRun(load_card(cells_dir, cell), corner, flavour, header, root, build) for cell in cells]

    def say(text):
        if stream:
            print(text, file=stream, flush=True)

    say(f"{corner_name} {flavour}: truth tables and leakage of {len(runs)} cells")
    values = spice.run_all([run.truth_job() for run in runs], workers, "truth", stream)
    for run, measured in zip(runs, values):
        run.apply_truth(measured)
    values = spice.run_all([run.leakage_job() for run in runs], workers, "leakage", stream)
    for run, measured in zip(runs, values):
        run.apply_leakage(measured)

    say("input capacitance and input pin energy")
    capacitance = [run.capacitance_jobs() for run in runs]
    energy = [run.energy_jobs() for run in runs]
    flat = [entry[-1] for jobs in capacitance for entry in jobs] + [entry[-1] for jobs in energy for entry in jobs]
    values = iter(spice.run_all(flat, workers, "pins", stream))
    for run, jobs in zip(runs, capacitance):
        run.apply_capacitance(jobs, [next(values) for _ in jobs])
    for run, jobs in zip(runs, energy):
        run.apply_energy(jobs, [next(values) for _ in jobs])

    say("delay, slew and internal energy on the kit grid, then refinement")
    lock = threading.Lock()

    def progress(text):
        with lock:
            say("  " + text)

    tasks = [(run, arc, output_rising, inputs) for run in runs for arc in run.arcs
             for output_rising, inputs in run.edges(arc)]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        entries = list(pool.map(lambda task: task[0].timing(task[1], task[2], task[3], progress), tasks))
    for run in runs:
        run.result["timing"] = [entry for (owner, *_), entry in zip(tasks, entries) if owner is run]

    out = Path(build) / "measure" / corner_name / flavour
    out.mkdir(parents=True, exist_ok=True)
    for run in runs:
        failed = [entry for entry in run.result["timing"] if entry["status"] != "pass"]
        run.result["status"] = "pass" if not failed else "; ".join(
            f"{entry['related_pin']}->{entry['output']} {entry['edge']}: {entry['status']}, "
            f"worst miss {100 * entry['worst_miss']['relative']:+.1f} % in {entry['worst_miss']['table']}"
            for entry in failed)
        (out / f"{run.card.name}.json").write_text(json.dumps(run.result, indent=1))
        say(f"{run.card.name}: {run.result['status']}")
    say(f"{corner_name} {flavour}: {len(runs)} cells in {time.monotonic() - started:.0f} s")
    return [run.result for run in runs]
