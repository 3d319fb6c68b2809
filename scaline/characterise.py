"""Characterisation of cells at one corner and flavour: truth table, arcs, tables, pins, leakage."""

import json
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import decks as bench_decks
from . import grid, grid_files, kit, limits, logic, netlist, plan, rails, spice, units
from . import pool as pools
from .cards import load as load_card
from .decks import Bench


class CharacteriseError(Exception):
    pass


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def state_key(vector, names):
    return "".join(str(int(vector[name])) for name in names)


class CellRun:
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
                       "corner": corner["name"], "flavour": flavour, "rails": self.rails, "kit_header": header["source"], "temp": corner["temp"]}

    def __getstate__(self):
        # a cluster worker gets the cell without the pool, which holds threads and locks
        return {key: value for key, value in self.__dict__.items() if key != "pool"}

    def __setstate__(self, state):
        self.__dict__.update(state)
        self.pool = pools.Inline()

    def job(self, name, deck, points, keys):
        return spice.Job(f"{short(self.card.name)} {name}", self.run_dir / name.replace(" ", "_"),
                         deck, points, keys)

    # rail bindings

    def binding_sweeps(self):
        """(pin, output, side state, rising, stored) for every sweep that moves an output, from the card's function.

        A latch's data is swept with the latch open, and its enable opening onto the other level (R7).
        """
        sweeps = []
        for output in self.card.outputs:
            if self.card.latch:
                enable, data = logic.Expression(self.card.latch["enable"]), self.card.latch["data_in"]
                for pin in self.card.inputs:
                    side = [name for name in self.card.inputs if name != pin]
                    for state in logic.vectors(side):
                        opens = [bit for bit in (0, 1) if enable(dict(state, **{pin: bit}))]
                        if pin == data and enable(state):
                            sweeps += [(pin, output, state, True, None), (pin, output, state, False, None)]
                        elif pin != data and len(opens) == 1:
                            sweeps.append((pin, output, state, bool(opens[0]), 1 - state[data]))
                continue
            function = logic.Expression(self.card.functions[output])
            for pin in self.card.inputs:
                side = [name for name in self.card.inputs if name != pin]
                for state in logic.vectors(side):
                    if function(dict(state, **{pin: 0})) != function(dict(state, **{pin: 1})):
                        sweeps += [(pin, output, state, True, None), (pin, output, state, False, None)]
        missing = [pin for pin in self.card.inputs if not any(sweep[0] == pin for sweep in sweeps)]
        if missing:
            raise CharacteriseError(f"{self.card.name}: no input state lets {', '.join(missing)} move an output")
        still = [output for output in self.card.outputs if not any(sweep[1] == output for sweep in sweeps)]
        if still:
            raise CharacteriseError(f"{self.card.name}: no input moves {', '.join(still)}")
        return sweeps

    def binding_settings(self):
        """The nominal rails, then each pg pin raised in turn."""
        return [("nominal", dict(self.rails))] + [(name, rails.raised(self.rails, name)) for name in self.card.pg_pins]

    def binding_job(self):
        self.sweeps = self.binding_sweeps()
        self.settings = self.binding_settings()
        top = rails.SWEEP_TOP_SHARE * max(self.rails.values())
        deck = self.bench.binding([volts for _, volts in self.settings], self.sweeps, top, max(self.rails.values()))
        return self.job("binding", deck, len(self.settings) * len(self.sweeps), ["cross", "first", "last"])

    def apply_binding(self, values):
        per_setting = [values[index * len(self.sweeps):(index + 1) * len(self.sweeps)]
                       for index in range(len(self.settings))]
        levels = []
        for measured in per_setting:
            found = {}
            for (pin, output, *_), point in zip(self.sweeps, measured):
                found.setdefault(("point", pin), []).append(point["cross"])
                found.setdefault(("high", output), []).append(max(point["first"], point["last"]))
                found.setdefault(("low", output), []).append(min(point["first"], point["last"]))
            levels.append({key: sum(items) / len(items) for key, items in found.items()})
        nominal = levels[0]
        shifts = {key: {name: levels[index][key] - value for index, (name, _) in enumerate(self.settings) if index}
                  for key, value in nominal.items()}
        power = rails.candidates(self.card, rails.POWER_TYPES)
        ground = rails.candidates(self.card, rails.GROUND_TYPES)
        where = f"{self.card.name} at {self.corner['name']}"
        bindings = {}
        for pin in self.card.inputs:
            moved = shifts[("point", pin)]
            bindings[pin] = {
                "related_power_pin": rails.pick({name: moved[name] for name in power}, f"{where}: input {pin}"),
                "related_ground_pin": rails.pick({name: moved[name] for name in ground}, f"{where}: input {pin}"),
                "switching_point": nominal[("point", pin)], "shifts": moved}
        for output in self.card.outputs:
            high, low = shifts[("high", output)], shifts[("low", output)]
            bindings[output] = {
                "related_power_pin": rails.pick({name: high[name] for name in power},
                                                f"{where}: output {output} high level"),
                "related_ground_pin": rails.pick({name: low[name] for name in ground},
                                                 f"{where}: output {output} low level"),
                "high": nominal[("high", output)], "low": nominal[("low", output)],
                "high_shifts": high, "low_shifts": low}
        self.card.bind(bindings)
        self.result["pg"] = {"raised_by": {name: volts[name] - self.rails[name] for name, volts in self.settings[1:]},
                             "bindings": bindings}

    # power-down

    def power_down_cases(self):
        """Each primary power rail at 0 V, inputs on it held low and then left open, from both earlier levels."""
        cases = []
        primary = [name for name, pin in self.card.pg_pins.items() if pin["pg_type"] == "primary_power"]
        for output in self.card.outputs:
            earlier = {}
            for key, outputs in sorted(self.table.items()):
                earlier.setdefault(outputs[output], dict(zip(self.card.inputs, key)))
            if set(earlier) != {0, 1}:
                raise CharacteriseError(f"{self.card.name}: {output} does not take both levels")
            for rail in primary:
                off = [pin for pin in self.card.inputs if self.card.rail_of(pin) == rail]
                on = [pin for pin in self.card.inputs if pin not in off]
                for mode in ("held", "open") if off else ("on",):
                    for state in logic.vectors(on):
                        final = {pin: state.get(pin, 0) for pin in self.card.inputs}
                        for level in (0, 1):
                            # an input left open floats at the level it had, so the function sees that
                            seen = dict(final, **{pin: earlier[level][pin] for pin in off}) if mode == "open" \
                                else final
                            cases.append({"output": output, "rail": rail, "mode": mode, "off": off,
                                          "earlier": earlier[level], "earlier_level": level, "final": final,
                                          "expected": rails.expected_level(self.card, output, seen, level)})
        return cases

    def power_down_job(self):
        self.pd_cases = self.power_down_cases()
        return self.job("power down", self.bench.power_down(self.pd_cases), len(self.pd_cases), self.card.outputs)

    def apply_power_down(self, values):
        found = {}
        for case, measured in zip(self.pd_cases, values):
            output = case["output"]
            volts = measured[output]
            low = self.rails[self.card.ground_of(output)]
            high = self.rails[self.card.rail_of(output)]
            entry = found.setdefault(output, {}).setdefault(case["rail"], {"cases": []})
            entry["cases"].append({key: case[key] for key in ("mode", "earlier", "earlier_level", "final", "expected")}
                                  | {"volts": volts, "settled": rails.settled(volts, case["expected"], low, high)})
        order = list(dict.fromkeys([self.card.rail_of(pin) for pin in self.card.inputs]
                                   + [self.card.rail_of(output) for output in self.card.outputs]
                                   + list(self.card.pg_pins)))
        power_down = {}
        for output, by_rail in found.items():
            for entry in by_rail.values():
                entry["powered_down"] = rails.powered_down(entry["cases"])
            down = [rail for rail in order if by_rail.get(rail, {}).get("powered_down")]
            power_down[output] = {"function": rails.power_down_function(down, self.card.ground_of(output)),
                                  "rails": by_rail}
        self.result["pg"]["power_down"] = power_down

    # working rails of a level shifter

    def scans(self):
        """The scans and range ends of a level shifter at an equal-rail corner, as (name, settings)."""
        if not self.card.level_shifter or self.corner["input_rail"] != self.corner["vpwr"]:
            return []
        arc = self.shifter_arc()
        rail_in, output = self.card.rail_of(arc["related_pin"]), arc["output"]
        rail_out = self.card.rail_of(output)
        follow = [rail_out] + [self.card.pg_pins[rail_out][key] for key in ("related_bias_pin",)
                               if key in self.card.pg_pins[rail_out]]
        top = self.rails[rail_out]
        count = int(round(top / rails.SCAN_STEP))
        down = [round(top - step * rails.SCAN_STEP, 6) for step in range(count)]
        scans = [("input rail", [{rail_in: volts} for volts in down])]
        if self.card.level_shifter["type"] in ("HL", "HL_LH"):
            scans.append(("output rail", [{name: volts for name in follow} for volts in down]))
        low_in, high_in = self.kit_cell["input_voltage_range"]
        low_out, high_out = self.kit_cell["output_voltage_range"]
        scans.append(("range ends", [{rail_in: low_in}, {rail_in: high_in},
                                     {name: low_out for name in follow}, {name: high_out for name in follow}]))
        return scans

    def shifter_arc(self):
        for arc in self.arcs:
            if self.card.pins[arc["related_pin"]].get("level_shifter_data_pin"):
                return arc
        raise CharacteriseError(f"{self.card.name}: no arc from the level shifter's data pin")

    def scan_reference_jobs(self):
        arc = self.shifter_arc()
        slew, load = self.nominal()
        state = arc["side_states"][0]
        jobs = []
        for output_rising, inputs in self.edges(arc):
            for input_rising in inputs:
                deck = self.bench.delay(arc, input_rising, output_rising, state, [(slew, load)])
                keys = ["delay", "t_first", "t_second", "window"] + [f"q_{name}" for name in self.rails]
                jobs.append((input_rising, output_rising,
                             self.job(f"scan reference {'rise' if input_rising else 'fall'}", deck, 1, keys)))
        return jobs

    def scan_job(self, references):
        """references: {input rising: (output rising, equal-rail delay in s)}."""
        arc = self.shifter_arc()
        slew, load = self.nominal()
        self.scan_plan = self.scans()
        self.scan_references = references
        bounds = {("rise" if rising else "fall"): rails.DELAY_LIMIT * delay for rising, (_, delay) in references.items()}
        settings = [dict(self.rails, **change) for _, steps in self.scan_plan for change in steps]
        keys = [f"{output}_{number}" for number in range(2 ** len(self.card.inputs)) for output in self.card.outputs]
        keys += [f"late_{edge}" for edge in ("rise", "fall")]
        keys += [f"{prefix}{output}" for output in self.card.outputs for prefix in ("lo_", "hi_")]
        deck = self.bench.rail_scan(arc, arc["side_states"][0], settings, slew, load, bounds)
        return self.job("rail scan", deck, len(settings), keys)

    def scan_step(self, measured):
        """Whether one rail setting keeps the function and both delays within their bound, and why not."""
        why = []
        for number, vector in enumerate(logic.vectors(self.card.inputs)):
            for output in self.card.outputs:
                low, high = measured[f"lo_{output}"], measured[f"hi_{output}"]
                level = self.table[tuple(vector[name] for name in self.card.inputs)][output]
                if not rails.settled(measured[f"{output}_{number}"], level, low, high):
                    why.append(f"{output} at {measured[f'{output}_{number}']:.3f} V for "
                               + " ".join(f"{k}={v}" for k, v in vector.items()))
        output = self.shifter_arc()["output"]
        low, high = measured[f"lo_{output}"], measured[f"hi_{output}"]
        attributes = self.header["attributes"]
        for input_rising, (output_rising, _) in self.scan_references.items():
            edge = "rise" if input_rising else "fall"
            share = (measured[f"late_{edge}"] - low) / (high - low)
            if output_rising and share < float(attributes["output_threshold_pct_rise"]) / 100:
                why.append(f"{output} has not risen past its threshold {rails.DELAY_LIMIT:g} times the equal-rail "
                           f"delay after the input's {edge}")
            if not output_rising and share > float(attributes["output_threshold_pct_fall"]) / 100:
                why.append(f"{output} has not fallen past its threshold {rails.DELAY_LIMIT:g} times the equal-rail "
                           f"delay after the input's {edge}")
        return not why, why

    def apply_scans(self, values):
        index = 0
        found = {}
        for name, steps in self.scan_plan:
            rows = []
            for change in steps:
                passed, why = self.scan_step(values[index])
                rows.append({"rails": change, "volts": next(iter(change.values())), "pass": passed, "why": why})
                index += 1
            found[name] = {"steps": rows}
            if name != "range ends":
                lowest, failed = rails.lowest_working(rows)
                found[name].update({"lowest": lowest, "first_failing": failed})
        slew, load = self.nominal()
        found["reference"] = {"slew": slew, "load": load, "delays": {
            ("rise" if rising else "fall"): delay for rising, (_, delay) in self.scan_references.items()}}
        self.result["pg"]["working_rails"] = found

    # truth table

    def truth_job(self):
        self.vectors = logic.vectors(self.card.inputs)
        if self.card.latch:
            # a closed latch holds either level at DC, so only the open rows are swept (R7)
            enable = logic.Expression(self.card.latch["enable"])
            self.vectors = [vector for vector in self.vectors if enable(vector)]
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
        if self.card.latch:
            self.apply_open_rows(rows)
            return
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

    # latch

    SEQUENCE_STEP = 2e-9

    def apply_open_rows(self, rows):
        data = self.card.latch["data_in"]
        self.table = {}
        for vector, outputs in rows:
            for pin, level in outputs.items():
                if level != vector[data]:
                    raise CharacteriseError(f"{self.card.name}: open latch gives {pin}={level} for "
                                            + " ".join(f"{k}={v}" for k, v in vector.items()))
            self.table[tuple(vector[name] for name in self.card.inputs)] = dict(outputs)

    def latch_runs(self):
        """Store each level from both starting states, change the data while closed, then open (R7)."""
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        if set(self.card.inputs) != {enable, data}:
            raise CharacteriseError(f"{self.card.name}: only a latch with one enable and one data input is built")
        runs = []
        for stored in (0, 1):
            for start in (0, 1):
                runs.append([{data: start, enable: 1}, {data: stored, enable: 1}, {data: stored, enable: 0},
                             {data: 1 - stored, enable: 0}, {data: 1 - stored, enable: 1}])
        return [[{name: step[name] for name in self.card.inputs} for step in steps] for steps in runs]

    def sequence_job(self):
        self.runs = self.latch_runs()
        steps = len(self.runs[0])
        keys = [f"{pin}{kind}_{number}" for number in range(steps) for pin in self.card.outputs
                for kind in ("", "_min", "_max")]
        keys += [f"{prefix}{pin}" for pin in self.card.outputs for prefix in ("lo_", "hi_")]
        return self.job("sequence", self.bench.sequence(self.runs, self.SEQUENCE_STEP), len(self.runs), keys)

    def apply_sequences(self, values):
        latch = self.card.latch
        runs = []
        for steps, measured in zip(self.runs, values):
            run = []
            for number, vector in enumerate(steps):
                run.append((vector, {pin: self.level(pin, measured[f"{pin}_{number}"], vector, measured[f"lo_{pin}"],
                                                     measured[f"hi_{pin}"]) for pin in self.card.outputs}))
            runs.append(run)
        for steps, measured in zip(runs, values):
            for output in self.card.outputs:
                self.check_standing(output, steps, measured)
        enable = logic.Expression(latch["enable"])
        for output in self.card.outputs:
            misses = logic.latch_misses(self.card.inputs, output, runs, enable, latch["data_in"])
            if misses:
                raise CharacteriseError(f"{self.card.name}: {output} is no latch of {latch['data_in']} enabled by "
                                        f"{latch['enable']}: " + "; ".join(
                                            " ".join(f"{k}={v}" for k, v in vector.items())
                                            + f" took {output} from {before} to {after}"
                                            for vector, before, after in misses))
        for vector, outputs in (step for run in runs for step in run if enable(step[0])):
            if self.table[tuple(vector[name] for name in self.card.inputs)] != outputs:
                raise CharacteriseError(f"{self.card.name}: the transient and the DC sweep differ at {vector}")
        self.arcs = []
        for output in self.card.outputs:
            self.arcs += logic.sequence_arcs(self.card.inputs, output, runs)
        self.result["truth"] = {"inputs": self.card.inputs, "outputs": self.card.outputs,
                                "open_rows": [[*key, *[outputs[pin] for pin in self.card.outputs]]
                                              for key, outputs in sorted(self.table.items())]}
        self.result["sequences"] = [[{"inputs": vector, "outputs": outputs} for vector, outputs in run]
                                    for run in runs]
        self.result["function"] = {output: self.card.functions[output] for output in self.card.outputs}
        self.result["latch"] = dict(latch)

    STANDING_SHARE = 0.1

    def check_standing(self, output, steps, measured):
        """In a step that keeps the output's level, the output may not glitch by more than 10 % of its swing."""
        low, high = measured[f"lo_{output}"], measured[f"hi_{output}"]
        for number in range(1, len(steps)):
            before, after = steps[number - 1][1][output], steps[number][1][output]
            if before != after:
                continue
            level = high if after else low
            excursion = max(abs(measured[f"{output}_min_{number}"] - level),
                            abs(measured[f"{output}_max_{number}"] - level))
            if excursion >= self.STANDING_SHARE * (high - low):
                vector = steps[number][0]
                raise CharacteriseError(f"{self.card.name}: {output} should stand at {after} in the step to "
                                        + " ".join(f"{k}={v}" for k, v in vector.items())
                                        + f", and moves by {excursion:.3f} V on the way")

    # latch constraints

    FAR = 2e-9             # bracket ends: D this far on either side of the closing edge
    PULSE_FAR = 3e-9       # a pulse this wide always captures

    def constraint_tasks(self):
        """One task a constraint table entry: (pin, timing_type, table, related slew, data slew or None)."""
        tasks = []
        for pin in self.card.inputs:
            for kind, constraint in self.kit_cell["pins"].get(pin, {}).get("constraints", {}).items():
                if kind not in ("setup_falling", "hold_falling", "min_pulse_width"):
                    raise CharacteriseError(f"{self.card.name}: {kind} constraints are not built")
                if constraint["related_pin"] != self.card.latch["enable"]:
                    raise CharacteriseError(f"{self.card.name}: {kind} of {pin} is related to "
                                            f"{constraint['related_pin']}, not to the latch enable")
                for table, grid in sorted(constraint["tables"].items()):
                    if kind == "min_pulse_width" and table != "rise_constraint":
                        raise CharacteriseError(f"{self.card.name}: only the high pulse width is built")
                    for related in grid["index_1"]:
                        for data in grid.get("index_2", [None]):
                            tasks.append((pin, kind, table, related, data))
        return tasks

    def constraint_point(self, task):
        """Bisect one constraint entry in one ngspice session per search.

        Returns (value, resolution) in s, and for a pulse width also what set it ("latch" or "full swing").
        """
        from . import constraints

        pin, kind, table, related, data = task
        degrade = self.kit_cell["pins"][pin]["constraints"][kind].get("violation_delay_degrade_pct", 10.0)
        trials = constraints.Trials(self, degrade)
        rising = table == "rise_constraint"
        label = f"{kind} {table} {related:g} {data if data is None else f'{data:g}'}"
        folder = self.run_dir / "constraints" / label.replace(" ", "_")
        if kind == "setup_falling":
            with constraints.Session(label, folder, trials.deck(label)) as session:
                values, at = trials.setup_trial(session, related, data, rising, self.FAR)
                reference = constraints.reference_delay(values, at)
                return constraints.bisect(lambda setup: trials.setup_trial(
                    session, related, data, rising, setup, reference) == constraints.CAPTURED, self.FAR, -self.FAR)
        if kind == "hold_falling":
            with constraints.Session(label, folder, trials.deck(label)) as session:
                return constraints.bisect(lambda hold: trials.hold_trial(session, related, data, rising, hold),
                                          self.FAR, -self.FAR)
        # A pulse narrower than its ramp never reaches the rail, so the narrowest one tried is a full
        # swing. Where that already captures, the full swing sets the width and there is nothing to bisect.
        narrowest = trials.full_swing(related)
        found = []
        for level in (0, 1):
            with constraints.Session(label, folder.with_name(f"{folder.name}_D{level}"),
                                     trials.deck(label)) as session:
                values, at = trials.pulse_trial(session, related, level, self.PULSE_FAR)
                reference = constraints.reference_delay(values, at)

                def trial(width):
                    return trials.pulse_trial(session, related, level, width, reference) == constraints.CAPTURED

                if trial(narrowest):
                    found.append((narrowest, 0.0, "full swing"))
                else:
                    found.append((*constraints.bisect(trial, self.PULSE_FAR, narrowest), "latch"))
        return max(found)

    def apply_constraints(self, tasks, found):
        groups = {}
        for (pin, kind, table, related, data), (value, resolution, *limit) in zip(tasks, found):
            group = groups.setdefault((pin, kind), {"pin": pin, "related_pin": self.card.latch["enable"],
                                                    "timing_type": kind, "tables": {}})
            entry = group["tables"].setdefault(table, {"index_1": [], "values": {}, "resolution": 0.0})
            if related not in entry["index_1"]:
                entry["index_1"].append(related)
            if data is not None:
                entry.setdefault("index_2", [])
                if data not in entry["index_2"]:
                    entry["index_2"].append(data)
            entry["values"][(related, data)] = value / self.time_scale
            entry["resolution"] = max(entry["resolution"], resolution / self.time_scale)
            entry.setdefault("limits", {})[(related, data)] = limit[0] if limit else "latch"
        for group in groups.values():
            for entry in group["tables"].values():
                for key in ("values", "limits"):
                    found_values = entry.pop(key)
                    if "index_2" in entry:
                        entry[key] = [[found_values[(x, y)] for y in entry["index_2"]] for x in entry["index_1"]]
                    else:
                        entry[key] = [found_values[(x, None)] for x in entry["index_1"]]
        self.result["constraints"] = list(groups.values())

    # leakage

    def leakage_job(self):
        keys = [f"i_{name}" for name in self.rails] + [f"i_{pin}" for pin in self.card.inputs] \
            + self.card.outputs
        return self.job("leakage", self.bench.leakage(self.vectors), len(self.vectors), keys)

    def apply_leakage(self, values):
        self.leakage = {}
        self.result["leakage"] = []
        for vector, measured in zip(self.vectors, values):
            stored = vector[self.card.latch["data_in"]] if self.card.latch else None
            self.add_leakage(vector, stored, measured)

    def add_leakage(self, vector, stored, measured):
        power = {name: -volts * measured[f"i_{name}"] for name, volts in self.rails.items() if volts != 0}
        current = {name: measured[f"i_{name}"] for name in self.rails}
        state = dict(vector)
        if stored is not None:
            # a latch's state names its output, as Liberty's when does
            for output in self.card.outputs:
                state[output] = stored
        self.leakage[self.leak_key(vector, stored)] = sum(power.values())
        self.result["leakage"].append({"state": state, "when": "&".join(logic.literal(pin, bit)
                                                                         for pin, bit in state.items()),
                                       "power": power, "current": current})

    def leak_key(self, vector, stored=None):
        key = state_key(vector, self.card.inputs)
        if self.card.latch:
            if stored is None:
                if not logic.Expression(self.card.latch["enable"])(vector):
                    raise CharacteriseError(f"{self.card.name}: a closed latch's leakage needs its stored level")
                stored = vector[self.card.latch["data_in"]]
            key += f"/{int(stored)}"
        return key

    def leak(self, vector, stored=None):
        return self.leakage[self.leak_key(vector, stored)]

    # closed latch leakage

    def hold_states(self):
        return [(data, stored) for data in (0, 1) for stored in (0, 1)]

    def hold_leakage_job(self):
        keys = [f"i_{name}" for name in self.rails] + [f"i_{pin}" for pin in self.card.inputs] \
            + self.card.outputs
        states = self.hold_states()
        return self.job("hold leakage", self.bench.hold_leakage(states), len(states), keys)

    def apply_hold_leakage(self, values):
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        for (target, stored), measured in zip(self.hold_states(), values):
            vector = {enable: 0, data: target}
            vector = {name: vector[name] for name in self.card.inputs}
            for output in self.card.outputs:
                if self.level(output, measured[output], dict(vector, **{output: stored})) != stored:
                    raise CharacteriseError(f"{self.card.name}: the closed latch lost its level {stored} when "
                                            f"{data} went to {target} ({output} at {measured[output]:.3f} V)")
            self.add_leakage(vector, stored, measured)

    # delay, slew and internal energy

    def edges(self, arc):
        """(output rising, [input rising ...]) for each output edge of an arc."""
        sense = arc["timing_sense"]
        found = []
        for output_rising in (True, False):
            if arc["timing_type"] in ("rising_edge", "falling_edge"):
                inputs = [arc["timing_type"] == "rising_edge"]
            elif sense == "positive_unate":
                inputs = [output_rising]
            elif sense == "negative_unate":
                inputs = [not output_rising]
            else:
                inputs = [True, False]
            found.append((output_rising, inputs))
        return found

    def combinations(self, arc, inputs):
        """Side states, input edges and stored levels that move the output, as (state, rising, before, after,
        stored); stored is None where the output holds no state before the edge."""
        pin, output = arc["related_pin"], arc["output"]
        chosen = []
        if arc["timing_type"] != "combinational":
            # a latch that opens takes its data level, so it must hold the other one before
            data = self.card.latch["data_in"]
            for state in arc["side_states"]:
                for input_rising in inputs:
                    before = dict(state, **{pin: int(not input_rising)})
                    after = dict(state, **{pin: int(input_rising)})
                    chosen.append((state, input_rising, before, after, 1 - after[data]))
            return chosen
        for state in arc["side_states"]:
            for input_rising in inputs:
                before = dict(state, **{pin: int(not input_rising)})
                after = dict(state, **{pin: int(input_rising)})
                key_before = tuple(before[name] for name in self.card.inputs)
                key_after = tuple(after[name] for name in self.card.inputs)
                if self.table[key_before][output] != self.table[key_after][output]:
                    chosen.append((state, input_rising, before, after, None))
        return chosen

    def chosen(self, arc, output_rising, inputs):
        """(state, input rising, before, after, stored) of every run that makes one output edge of an arc."""
        return [(state, input_rising, before, after, stored)
                for state, input_rising, before, after, stored in self.combinations(arc, inputs)
                if stored is None or after[self.card.latch["data_in"]] == int(output_rising)]

    def simulate_points(self, arc, output_rising, inputs, points, tag, phase="delay", windows=None, record=None):
        """Worst over side states and input edges of delay, slew and internal energy at each point.

        windows: {deck number: {point: scale}} of points whose deck starts with a longer settling part,
        the decks numbered as chosen() lists their side states and input edges; record: a dict that
        receives the same for every point of this call.
        """
        if not points:
            return []
        output = arc["output"]
        rail = self.card.rail_of(output)
        swing = self.rails[rail] - self.rails[self.card.ground_of(output)]
        derate = float(self.header["attributes"]["slew_derate_from_library"])
        cap = units.capacitance_scale(self.header)
        keys = ["delay", "t_first", "t_second", "window"] + [f"q_{name}" for name in self.rails]
        combined = [None] * len(points)
        chosen = self.chosen(arc, output_rising, inputs)
        calls = []
        for number, (state, input_rising, _, _, stored) in enumerate(chosen):
            name = (f"delay {arc['related_pin']}-{output} {'rise' if output_rising else 'fall'} "
                    f"{state_key(state, list(state)) or 'none'} {'r' if input_rising else 'f'} {tag}")
            scales = (windows or {}).get(number, {})
            groups = {}
            for index, point in enumerate(points):
                groups.setdefault(scales.get(point, 1), []).append(index)
            for scale, indexes in sorted(groups.items()):
                # a group that starts longer gets a name of its own, so that no escalation of another
                # group shares its run folder
                label = name if scale == 1 else f"{name} from x{scale}"
                calls.append((number, indexes, lambda label=label, state=state, input_rising=input_rising,
                              stored=stored, indexes=indexes, scale=scale: self.delay_run(
                                  label, arc, input_rising, output_rising, state, [points[i] for i in indexes],
                                  stored, keys, phase, scale)))
        runs = pools.parallel([call for *_, call in calls]) if len(calls) > 1 else [call() for *_, call in calls]
        found = {}
        for (number, indexes, _), (values, scale) in zip(calls, runs):
            for index, measured in zip(indexes, values):
                found[(number, index)] = measured
                if record is not None:
                    record.setdefault(number, {})[points[index]] = scale
        for number, (state, input_rising, before, after, stored) in enumerate(chosen):
            leak = (self.leak(before, stored) + self.leak(after)) / 2
            for index, (slew, load) in enumerate(points):
                measured = found[(number, index)]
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

    WINDOW_SCALES = (1, 2, 4)
    SETTLE_BAND = 0.02

    def delay_run(self, name, arc, input_rising, output_rising, state, points, stored, keys, phase="delay",
                  first_scale=1):
        """One delay deck, run until its output has crossed its thresholds and settled (settled_run); where
        pool slots would sit idle, its points are shared among several decks. Returns the values and
        the window scale that they were measured at."""
        output = arc["output"]
        used = []
        values = self.settled_run(
            name, lambda scale, chosen: self.bench.delay(arc, input_rising, output_rising, state,
                                                         [points[index] for index in chosen], stored, scale),
            keys + end_keys([output]), [{output: int(output_rising)} for _ in points], crossing=True,
            parts=self.pool.slices(len(points), self.point_seconds), phase=phase, first_scale=first_scale,
            used=used)
        return values, used[0]

    def settled_run(self, name, deck_of, keys, finals, crossing=False, parts=1, phase="pins", first_scale=1,
                    used=None):
        """Values of a deck whose outputs all stand within SETTLE_BAND of their swing of their final levels
        one step before the end of each window. Otherwise, and with `crossing` where an output has not
        crossed a threshold, the whole deck runs again with the settling part of every window doubled,
        at most twice; then the run stops with the deck's path. `deck_of(scale, chosen)` writes the deck
        of the points numbered in `chosen`, `finals` holds the final level of each output at each point,
        and `parts` is the number of decks that share the points. A run can start at a longer window
        (`first_scale`, one of WINDOW_SCALES), and the list `used` receives the scale that settled."""
        count = len(finals)
        groups = [list(range(count))[part::parts] for part in range(parts)] if parts > 1 else [list(range(count))]
        cost = pools.URGENT if phase == "pins" else count * self.point_seconds / len(groups)
        if first_scale not in self.WINDOW_SCALES:
            raise CharacteriseError(f"{name}: no window scale {first_scale}")
        for scale in self.WINDOW_SCALES[self.WINDOW_SCALES.index(first_scale):]:
            label = name if scale == 1 else f"{name} window x{scale}"
            jobs = [self.job(label if len(groups) == 1 else f"{label} part{number + 1}", deck_of(scale, chosen),
                             len(chosen), keys) for number, chosen in enumerate(groups)]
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

    def kit_grid(self, arc, output_rising):
        grids = self.kit_cell["pins"][arc["output"]].get("timing_grids", {}).get(arc["related_pin"])
        table = "cell_rise" if output_rising else "cell_fall"
        if not grids or table not in grids:
            raise CharacteriseError(f"{self.card.name}: the kit has no {table} grid for "
                                    f"{arc['related_pin']}->{arc['output']}")
        return grids[table]["index_1"], grids[table]["index_2"]

    def table_key(self, arc, output_rising):
        return grid_files.table_key(self.card.name, arc["related_pin"], arc["output"],
                                    "rise" if output_rising else "fall")

    def grid_digest(self, arc, output_rising, inputs):
        """A digest of everything that the refinement of one table reads, computed without simulating:
        the merged netlist, the decks of the kit grid with the model and netlist paths taken out, the
        rails, temperature and model files, ngspice's version, the header, the side states, the kit
        grid and the constants of refinement and settling."""
        xs, ys = self.kit_grid(arc, output_rising)
        points = [(x, y) for x in xs for y in ys]
        runs = self.chosen(arc, output_rising, inputs)
        models = self.bench.models()
        path = str(self.bench.netlist.resolve())
        decks = [self.bench.delay(arc, input_rising, output_rising, state, points, stored)
                 .replace(models, "MODELS").replace(path, "NETLIST")
                 for state, input_rising, _, _, stored in runs]
        text = self.bench.netlist.read_text()
        parts = {
            "netlist": [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")],
            "template": bench_decks.template("delay").template,
            "decks": decks,
            "rails": self.rails, "temp": self.corner["temp"], "process": self.corner["process"],
            "models": netlist.model_digest(self.root, self.corner["process"]), "simulator": spice.version(),
            "attributes": self.header["attributes"], "driver_waveform": self.header["driver_waveform"],
            "units": [self.time_scale, units.capacitance_scale(self.header)],
            "side_states": arc["side_states"],
            "runs": [[state, input_rising, stored] for state, input_rising, _, _, stored in runs],
            "kit_grid": [list(xs), list(ys)],
            "refinement": grid.constants(),
            "settling": {"scales": list(self.WINDOW_SCALES), "band": self.SETTLE_BAND},
        }
        return grid_files.digest(parts)

    def tables(self):
        """(key, arc, output rising, input edges) of every delay table of the cell."""
        return [(self.table_key(arc, output_rising), arc, output_rising, inputs)
                for arc in self.arcs for output_rising, inputs in self.edges(arc)]

    def choose_grids(self, book):
        """For each table, the committed entry to simulate or None to refine it (GridBook.decide)."""
        self.grid_choice = {}
        for key, arc, output_rising, inputs in self.tables():
            if not book.wanted(key):
                continue
            xs, ys = self.kit_grid(arc, output_rising)
            found = self.grid_digest(arc, output_rising, inputs)
            self.grid_choice[key] = (found, book.decide(key, found, xs, ys))
        return self.grid_choice

    def timing(self, arc, output_rising, inputs, progress, book=None):
        """One table: the committed grid's points alone, or the refinement from the kit grid where no
        committed grid is taken; a refined grid goes into the book."""
        key = self.table_key(arc, output_rising)
        found, committed = self.grid_choice[key] if book is not None else (None, None)
        if committed is not None:
            xs, ys = committed["index_1"], committed["index_2"]
            points = [(x, y) for x in xs for y in ys]
            windows = {}
            for window in committed["windows"]:
                windows.setdefault(window["deck"], {}).update({tuple(point): window["scale"]
                                                                for point in window["points"]})
            values = dict(zip(points, self.simulate_points(arc, output_rising, inputs, points, "grid",
                                                           windows=windows)))
            refined = {"index_1": xs, "index_2": ys, "passes": committed["passes"], "tested": committed["tested"],
                       "status": committed["status"], "worst_miss": committed.get("worst_miss"),
                       "tables": {name: [[values[(x, y)][name] for y in ys] for x in xs]
                                  for name in ("delay", "slew")}}
            how = "committed grid"
        else:
            refined, values = self.refine_table(arc, output_rising, inputs, key, found, book)
            how = f"after {refined['passes']} passes"
        energy = [[values[(x, y)]["energy"] for y in refined["index_2"]] for x in refined["index_1"]]
        entry = {
            "related_pin": arc["related_pin"], "output": arc["output"],
            "edge": "rise" if output_rising else "fall", "timing_sense": arc["timing_sense"],
            "timing_type": arc["timing_type"], "when": arc["when"], "side_states": arc["side_states"],
            "index_1": refined["index_1"], "index_2": refined["index_2"],
            "delay": refined["tables"]["delay"], "slew": refined["tables"]["slew"], "energy": energy,
            "passes": refined["passes"], "tested": refined["tested"], "status": refined["status"],
            "worst_miss": refined["worst_miss"],
        }
        progress(f"{short(self.card.name)} {arc['related_pin']}->{arc['output']} {entry['edge']}: "
                 f"{len(entry['index_1'])} by {len(entry['index_2'])} {how}, {entry['status']}")
        return entry

    def refine_table(self, arc, output_rising, inputs, key, found, book):
        """Refinement from the kit grid (grid.refine): the result with its worst miss, the values of the
        grid points, and the window scale that each grid point settled at, kept in the book."""
        xs, ys = self.kit_grid(arc, output_rising)
        counter = [0]
        values = {}
        scales = {}

        def simulate(points):
            counter[0] += 1
            record = {}
            simulated = self.simulate_points(arc, output_rising, inputs, points, f"run{counter[0]}", record=record)
            for number, by_point in record.items():
                for point, scale in by_point.items():
                    scales.setdefault((number, point), scale)
            return simulated

        # the kit grid is simulated by refine, together with its first tested points
        time_ps = self.time_scale / 1e-12
        refined = grid.refine(xs, ys, {},
                              lambda points: [{k: v[k] for k in ("delay", "slew")} for v in
                                              self._keep(values, points, simulate(points))],
                              time_ps)
        worst = refined["worst"]
        refined["worst_miss"] = None if worst is None else {"error": worst[0], "slew": worst[1], "load": worst[2],
                                                            "table": worst[3], "relative": worst[6]}
        if book is not None:
            longer = {}
            for x in refined["index_1"]:
                for y in refined["index_2"]:
                    for (number, point), scale in scales.items():
                        if point == (x, y) and scale != 1:
                            longer.setdefault((number, scale), []).append((x, y))
            book.keep(key, {
                "tables": grid_files.liberty_tables("rise" if output_rising else "fall"),
                "index_1": list(refined["index_1"]), "index_2": list(refined["index_2"]),
                "status": refined["status"], "passes": refined["passes"], "tested": refined["tested"],
                "worst_miss": refined["worst_miss"],
                "windows": [{"deck": number, "scale": scale, "points": points}
                            for (number, scale), points in sorted(longer.items())],
                "digest": found, "run": book.run})
        return refined, values

    def limit_tasks(self):
        """(output, timing entry) of every table whose slew at the largest input slew passes the kit's
        max_transition at the kit's max_capacitance; each output's judgement goes into result["limits"]."""
        tasks = []
        self.result["limits"] = {}
        for output in self.card.outputs:
            kit_pin = self.kit_cell["pins"].get(output, {})
            cap, transition = kit_pin.get("max_capacitance"), kit_pin.get("max_transition")
            if cap is None or transition is None:
                raise CharacteriseError(f"{self.card.name}: the kit gives {output} no max_capacitance and "
                                        f"max_transition to judge")
            entries = [entry for entry in self.result["timing"] if entry["output"] == output]
            rows = limits.judge(entries, cap, transition)
            self.result["limits"][output] = {"kit_max_capacitance": cap, "max_transition": transition,
                                             "max_capacitance": cap, "at_kit": rows, "searched": []}
            for entry in entries:
                if any(row["over"] and (row["related_pin"], row["edge"]) == (entry["related_pin"], entry["edge"])
                       for row in rows):
                    tasks.append((output, entry))
        return tasks

    def limit_search(self, entry):
        """The largest load of one table inside max_transition at its largest input slew, by simulation."""
        output = entry["output"]
        kit_pin = self.kit_cell["pins"][output]
        arc = next(arc for arc in self.arcs if (arc["related_pin"], arc["output"]) == (entry["related_pin"], output))
        output_rising = entry["edge"] == "rise"
        inputs = dict(self.edges(arc))[output_rising]
        slew = entry["index_1"][-1]
        rounds = [0]

        def simulate(loads):
            rounds[0] += 1
            values = self.simulate_points(arc, output_rising, inputs, [(slew, load) for load in loads],
                                          f"limit{rounds[0]}", "limits")
            return [value["slew"] for value in values]

        load, found, count = limits.search(entry, kit_pin["max_capacitance"], kit_pin["max_transition"], simulate)
        return {"related_pin": entry["related_pin"], "edge": entry["edge"], "input_slew": slew, "load": load,
                "slew": found, "simulated": count}

    def apply_limits(self, tasks, found):
        for (output, _), row in zip(tasks, found):
            entry = self.result["limits"][output]
            entry["searched"].append(row)
            entry["max_capacitance"] = min(entry["max_capacitance"], row["load"])
        for output, entry in self.result["limits"].items():
            tables = [table for table in self.result["timing"] if table["output"] == output]
            over = [row for row in limits.judge(tables, entry["max_capacitance"], entry["max_transition"])
                    if row["over"]]
            if over:
                raise CharacteriseError(f"{self.card.name}: {output} at max_capacitance {entry['max_capacitance']:g} "
                                        f"still passes max_transition in {over[0]['related_pin']} {over[0]['edge']}")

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

    def quiet_level(self, pin, state):
        """The level a latch holds while `pin` toggles with the other inputs at `state`; None for an open one.

        The enable toggles with the stored level equal to the data, and the data toggles while closed.
        """
        if not self.card.latch:
            return None
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        if pin == enable:
            return state[data]
        if logic.Expression(enable)(dict(state, **{pin: 0})):
            return None
        return 0

    def capacitance_jobs(self):
        slew, load = self.nominal()
        jobs = []
        for pin in self.card.inputs:
            side = [name for name in self.card.inputs if name != pin]
            for state in logic.vectors(side):
                stored = self.quiet_level(pin, state)
                loads = {output: load for output in self.card.outputs}
                edges = (True, False)
                finals = [self.final_levels(dict(state, **{pin: int(rising)}), stored) for rising in edges]
                task = self.settled_task(
                    f"capacitance {pin} {state_key(state, side) or 'none'}",
                    lambda scale, pin=pin, state=state, stored=stored, loads=loads: self.bench.capacitance(
                        pin, state, slew, loads, edges, stored, scale),
                    ["q_in"], finals)
                jobs.append((pin, state, task))
        return jobs

    def final_levels(self, after, stored):
        """The level each output ends at once the inputs stand at `after`, a closed latch keeping `stored`."""
        return {output: rails.expected_level(self.card, output, after, stored) for output in self.card.outputs}

    def settled_task(self, name, deck_of, keys, finals):
        """A pin deck for the pool, run until every output has settled (settled_run)."""
        keys = keys + end_keys(self.card.outputs)
        return spice.Task(f"{short(self.card.name)} {name}",
                          lambda: self.settled_run(name, lambda scale, _: deck_of(scale), keys, finals))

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
        if self.card.latch:
            enable, data = self.card.latch["enable"], self.card.latch["data_in"]
            # the enable never moves a latch whose data equals its level; the data never moves a closed one
            if pin == enable:
                return side, logic.vectors(side)
            return side, [state for state in logic.vectors(side) if not logic.Expression(enable)(
                dict(state, **{pin: 0}))]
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
                stored = self.quiet_level(pin, state)
                loads = {output: load for output in self.card.outputs}
                finals = [self.final_levels(dict(state, **{pin: int(rising)}), stored)
                          for _ in slews for rising in (True, False)]
                task = self.settled_task(
                    f"energy {pin} {state_key(state, side) or 'none'}",
                    lambda scale, pin=pin, state=state, slews=slews, stored=stored, loads=loads: self.bench.energy(
                        pin, state, slews, loads, stored, scale),
                    ["window"] + [f"q_{name}" for name in self.rails], finals)
                jobs.append((pin, state, slews, task))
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
                    stored = self.quiet_level(pin, state)
                    leak = (self.leak(before, stored) + self.leak(after, stored)) / 2
                    supplied = sum(-volts * point[f"q_{name}"] for name, volts in self.rails.items())
                    target.append(supplied - leak * point["window"])
            condition = dict(state)
            if self.quiet_level(pin, state) is not None:
                # a closed latch's energy depends on what it holds, so its output joins the condition
                condition.update({output: self.quiet_level(pin, state) for output in self.card.outputs})
            when = "&".join(logic.literal(name, bit) for name, bit in condition.items()) or None
            found.setdefault(pin, []).append({"state": state, "when": when, "index_1": slews,
                                              "rise": rise, "fall": fall})
        self.result["input_energy"] = found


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
            if not rails.settled(volts, level, measured[f"lo_{output}"], measured[f"hi_{output}"], band):
                away.append((index, output, volts, level))
    return away


# A latch's search runs many short transients in one ngspice session, about this long in all.
CONSTRAINT_SECONDS = 20.0


def phase(pool, items, label, say, step=None):
    """Values of Jobs run in the pool and of Tasks run in threads of their own that use it, in order;
    the pool's profile counts the Jobs under `step`."""
    if not items:
        return []
    started = time.monotonic()
    done = [0]
    lock = threading.Lock()

    def counted(item, value):
        with lock:
            done[0] += 1
            say(f"  [{done[0]}/{len(items)}] {label} {item.name} ({time.monotonic() - started:.1f} s)")
        return value

    def call(item):
        if isinstance(item, spice.Task):
            return lambda: counted(item, item.execute())
        future = pool.submit(spice.run, item, cost=pools.URGENT, phase=step or label, name=item.name)
        return lambda: counted(item, future.result())

    return pools.parallel([call(item) for item in items])


def characterise_file(pool, cells, corner_name, flavour, build, cells_dir, root, header, say, book=None,
                      timing_only=False):
    """One file's cells at one corner and flavour, with every ngspice run in `pool`; caches what was
    measured in build/measure and returns the results.

    The delay tables take their grids from `book` (a GridBook). With `timing_only`, only the steps that
    the tables need run (bindings, truth tables, leakage) and nothing is cached or returned but the
    tables themselves."""
    started = time.monotonic()
    corner = plan.corner(corner_name)
    runs = [CellRun(load_card(cells_dir, cell), corner, flavour, header, root, build, pool) for cell in cells]
    where = f"{corner_name} {flavour}"

    def run_phase(items, label):
        return phase(pool, items, f"{where} {label}", say, label)

    say(f"{where}: rail bindings, truth tables and leakage of {len(runs)} cells")
    values = run_phase([run.binding_job() for run in runs], "bindings")
    for run, measured in zip(runs, values):
        run.apply_binding(measured)
    values = run_phase([run.truth_job() for run in runs], "truth")
    for run, measured in zip(runs, values):
        run.apply_truth(measured)
    latches = [run for run in runs if run.card.latch]
    values = run_phase([run.sequence_job() for run in latches], "sequences")
    for run, measured in zip(latches, values):
        run.apply_sequences(measured)

    if book is not None:
        choose_grids(runs, book, where)

    # the latch's searches need only its bindings, so they run beside everything that follows
    searches = [(run, task) for run in latches for task in run.constraint_tasks()] if not timing_only else []
    if searches:
        say(f"{where}: latch setup, hold and pulse width, one ngspice session a search")
    searched = [pool.submit(run.constraint_point, task, cost=CONSTRAINT_SECONDS, phase="constraints",
                            name=f"{short(run.card.name)} {task[1]} {task[2]}") for run, task in searches]

    values = run_phase([run.leakage_job() for run in runs] + [run.hold_leakage_job() for run in latches], "leakage")
    for run, measured in zip(runs, values):
        run.apply_leakage(measured)
    for run, measured in zip(latches, values[len(runs):]):
        run.apply_hold_leakage(measured)

    if timing_only:
        return timing_phase(runs, where, say, book)

    say(f"{where}: power-down, and the level shifters' working rails")
    shifters = [run for run in runs if run.scans()]
    references = [run.scan_reference_jobs() for run in shifters]
    jobs = [run.power_down_job() for run in runs] + [job for found in references for *_, job in found]
    values = run_phase(jobs, "power-down")
    for run, measured in zip(runs, values):
        run.apply_power_down(measured)
    values = iter(values[len(runs):])
    scans = []
    for run, found in zip(shifters, references):
        delays = {input_rising: (output_rising, next(values)[0]["delay"]) for input_rising, output_rising, _ in found}
        scans.append(run.scan_job(delays))
    for run, measured in zip(shifters, run_phase(scans, "rail scans")):
        run.apply_scans(measured)

    say(f"{where}: input capacitance and input pin energy")
    capacitance = [run.capacitance_jobs() for run in runs]
    energy = [run.energy_jobs() for run in runs]
    flat = [entry[-1] for jobs in capacitance for entry in jobs] + [entry[-1] for jobs in energy for entry in jobs]
    values = iter(run_phase(flat, "pins"))
    for run, jobs in zip(runs, capacitance):
        run.apply_capacitance(jobs, [next(values) for _ in jobs])
    for run, jobs in zip(runs, energy):
        run.apply_energy(jobs, [next(values) for _ in jobs])

    for run, entries in zip(runs, timing_phase(runs, where, say, book)):
        run.result["timing"] = entries

    say(f"{where}: output limits, max_capacitance against max_transition at the largest input slew")
    work = [(run, task) for run in runs for task in run.limit_tasks()]
    found = pools.parallel([lambda item=item: item[0].limit_search(item[1][1]) for item in work])
    for run in runs:
        mine = [(task, row) for (owner, task), row in zip(work, found) if owner is run]
        run.apply_limits([task for task, _ in mine], [row for _, row in mine])
        for output, entry in run.result["limits"].items():
            if entry["max_capacitance"] != entry["kit_max_capacitance"]:
                say(f"  {where} {short(run.card.name)} {output}: max_capacitance {entry['kit_max_capacitance']:g} "
                    f"-> {entry['max_capacitance']:g} for max_transition {entry['max_transition']:g}")

    found = pools.gather(searched)
    for run in latches:
        mine = [(task, value) for (owner, task), value in zip(searches, found) if owner is run]
        run.apply_constraints([task for task, _ in mine], [value for _, value in mine])

    out = Path(build) / "measure" / corner_name / flavour
    out.mkdir(parents=True, exist_ok=True)
    for run in runs:
        failed = [entry for entry in run.result["timing"] if entry["status"] != "pass"]
        run.result["status"] = "pass" if not failed else "; ".join(
            f"{entry['related_pin']}->{entry['output']} {entry['edge']}: {entry['status']}, "
            f"worst miss {100 * entry['worst_miss']['relative']:+.1f} % in {entry['worst_miss']['table']}"
            for entry in failed)
        (out / f"{run.card.name}.json").write_text(json.dumps(run.result, indent=1))
        say(f"{run.card.name} at {where}: {run.result['status']}")
    say(f"{where}: {len(runs)} cells in {time.monotonic() - started:.0f} s")
    return [run.result for run in runs]


def choose_grids(runs, book, where):
    """Decide every table's grid before any is simulated; a committed build stops here, naming the file
    and every table that has no committed grid or whose digest differs."""
    chosen = set()
    for run in runs:
        chosen |= set(run.choose_grids(book))
    unknown = sorted(book.only - chosen) if book.only is not None else []
    if unknown:
        raise CharacteriseError(f"{where}: no table {', '.join(unknown)} among the cells asked")
    stale = book.stale()
    if stale and book.mode == "committed":
        raise CharacteriseError(
            f"{book.path}: {len(stale)} tables have no grid to build on: "
            + "; ".join(f"{key} ({reason})" for key, reason in sorted(stale.items()))
            + ". Run scaline refine and commit the grids, or build with --refine-missing")


def timing_phase(runs, where, say, book):
    """Every delay table of every cell, each in a thread of its own; the entries of each cell."""
    say(f"{where}: delay, slew and internal energy on the committed grids, or refined from the kit grid")
    tasks = [(run, arc, output_rising, inputs) for run in runs for key, arc, output_rising, inputs in run.tables()
             if book is None or book.wanted(key)]
    entries = pools.parallel([lambda task=task: task[0].timing(task[1], task[2], task[3],
                                                                lambda text: say(f"  {where} {text}"), book)
                              for task in tasks])
    return [[entry for (owner, *_), entry in zip(tasks, entries) if owner is run] for run in runs]


def build_files(files, build, workers, cells_dir, root=None, stream=sys.stderr, scheduler=None,
                grids=grid_files.FOLDER, mode="committed", only=None, timing_only=False, books=None, committed=True):
    """Characterise every (corner, flavour, cells) of `files` in one pool, and cache what was measured
    in build/. The first failure stops the build and is raised. Returns the results of each file and
    the pool's profile.

    Each file's delay tables take their grids from its file in `grids` as `mode` says (GridBook);
    `only` maps a file's (corner, flavour) to the table keys to build, and `books` receives each file's
    GridBook, which reads the committed grids unless `committed` is false (a whole refinement, which
    takes none of them). With mode "missing", the grids that the build refined are written into
    build/grids."""
    root = Path(root) if root else kit.kit_root()
    command = "scaline refine" if mode == "refine" else "a build with --refine-missing"
    found_books = {(corner_name, flavour): grid_files.GridBook(grids, corner_name, flavour, mode,
                                                               (only or {}).get((corner_name, flavour)), command,
                                                               committed)
                   for corner_name, flavour, _ in files}
    if books is not None:
        books.update(found_books)
    the_plan = plan.load()
    for corner_name, flavour, cells in files:
        plan.deliverable(corner_name, flavour, cells, the_plan)
    kit.check_cells(the_plan["cells"], root)
    # each kit Liberty takes about 10 s to parse, so the uncached ones are parsed side by side
    names = list(dict.fromkeys(plan.corner(corner_name, the_plan)["kit"] for corner_name, _, _ in files))
    arguments = (names, [the_plan["cells"]] * len(names), [root] * len(names), [Path(build)] * len(names))
    if len(names) > 1 and workers > 1:
        with ProcessPoolExecutor(max_workers=min(len(names), workers)) as parsers:
            headers = dict(zip(names, parsers.map(kit.header, *arguments)))
    else:
        headers = dict(zip(names, map(kit.header, *arguments)))
    lock = threading.Lock()

    def say(text):
        if stream:
            with lock:
                stream.write(text + "\n")
                stream.flush()

    pool = pools.Pool(workers, scheduler)
    failed = []

    def flow(corner_name, flavour, cells):
        try:
            return characterise_file(pool, cells, corner_name, flavour, build, cells_dir, root,
                                     headers[plan.corner(corner_name, the_plan)["kit"]], say,
                                     found_books[(corner_name, flavour)], timing_only)
        except BaseException as error:
            # the first failure empties the queue, so the other files stop at their next job
            with lock:
                first = not failed
                failed.append(error)
            if first:
                pool.close(cancel=True)
            raise

    try:
        results = pools.parallel([lambda entry=entry: flow(*entry) for entry in files])
    except BaseException as error:
        raise (failed[0] if failed else error) from None
    finally:
        if not failed:
            pool.close()
    if mode == "missing":
        for book in found_books.values():
            if not book.refined:
                continue
            path = grid_files.write(Path(build) / "grids" / book.path.name, book.merged(), book.corner, book.flavour)
            say(f"{book.path}: refined in this build, with --refine-missing: "
                + "; ".join(f"{key} ({reason})" for key, reason in sorted(book.refined.items()))
                + f". The file with these grids is {path}")
    return results, pool.profile()


def characterise(cells, corner_name, flavour, build, workers, cells_dir, root=None, stream=sys.stderr,
                 scheduler=None, grids=grid_files.FOLDER, mode="committed"):
    """Characterise the cells at one corner and flavour, and cache what was measured in build/."""
    results, _ = build_files([(corner_name, flavour, cells)], build, workers, cells_dir, root, stream, scheduler,
                             grids, mode)
    return results[0]


def check_constraints(build, corner_name, flavour, cells_dir, root=None, stream=sys.stdout):
    """Our own check of every latch's written constraints; prints a report and returns the rows that failed."""
    from . import constraints
    from .liberty import library_name

    build = Path(build)
    root = Path(root) if root else kit.kit_root()
    corner = plan.corner(corner_name)
    header_path = build / f"kit_header.{corner['kit']}.json"
    if not header_path.is_file():
        raise CharacteriseError(f"no cached kit header {header_path}; characterise first")
    header = json.loads(header_path.read_text())
    library = build / "lib" / flavour / f"{library_name(corner_name, flavour)}.lib"
    rows = []
    for path in sorted((build / "measure" / corner_name / flavour).glob("*.json")):
        result = json.loads(path.read_text())
        if not result.get("constraints"):
            continue
        run = CellRun(load_card(cells_dir, result["cell"]).bind(result["pg"]["bindings"]), corner, flavour, header,
                      root, build)
        measured = {(group["timing_type"], table): entry for group in result["constraints"]
                    for table, entry in group["tables"].items()}
        for row in constraints.check_written(run, library, measured):
            rows.append(dict(row, cell=result["cell"]))
    if not rows:
        raise CharacteriseError(f"no latch with constraints under {build / 'measure' / corner_name / flavour}")
    lines = [f"constraint check at {corner_name} {flavour}, against {library}"]
    for row in rows:
        data = "" if row["data_slew"] is None else f", {row['data_slew']:g} ns on {row['pin']}"
        lines.append(f"  {short(row['cell'])} {row['timing_type']} {row['table']} at {row['related_slew']:g} ns on "
                     f"the enable{data}: written {row['value']:.5f} ns, step {row['step'] * 1000:.2f} ps: "
                     f"{row['verdict']}")
    text = "\n".join(lines) + "\n"
    out = build / "report" / f"constraint_check.{corner_name}.{flavour}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if stream:
        print(text, end="", file=stream)
    return [row for row in rows if not row["verdict"].startswith("pass")]


def table_files(tables, files):
    """The one file of `files` that holds every table key given, with those keys and their cells."""
    if len(files) != 1:
        raise CharacteriseError("--table needs exactly one file: give --corner and --flavour")
    (corner_name, flavour, cells), = files
    named = list(dict.fromkeys(key.split("/")[0] for key in tables))
    unknown = [cell for cell in named if cell not in cells]
    if unknown:
        raise CharacteriseError(f"{', '.join(unknown)} not in the file of {corner_name} {flavour}")
    return [(corner_name, flavour, named)], {(corner_name, flavour): set(tables)}


def refine(files, build, workers, cells_dir, grids=grid_files.FOLDER, check=False, tables=None, partial=False,
           root=None, stream=sys.stderr, scheduler=None):
    """Refine every table of `files` from the kit grid, as a build without committed grids does, and
    write each file's grids, or with `check` compare them with the committed ones.

    A partial refinement (some cells, or the `tables` given) runs only the steps that the tables need
    and keeps the other entries of the file. Returns the report, the keys of tables that did not pass,
    the keys whose committed grid differs, the results of a whole build and the pool's profile."""
    only = None
    if tables:
        files, only = table_files(tables, files)
        partial = True
    planned = {(corner_name, flavour): set(cells) for corner_name, flavour, cells in plan.deliverables()}
    if any(set(cells) != planned.get((corner_name, flavour)) for corner_name, flavour, cells in files):
        # a sample or a list of cells leaves the other cells' entries as they are
        partial = True
    books = {}
    results, profile = build_files(files, build, workers, cells_dir, root, stream, scheduler, grids, "refine", only,
                                   partial, books, committed=check or partial)
    lines, failed, differ = [], [], []
    for (corner_name, flavour), book in books.items():
        for key, entry in sorted(book.derived.items()):
            if entry["status"] != "pass":
                failed.append(key)
                lines.append(f"did not pass: {key}: {entry['status']}")
            if check:
                found = grid_files.differences(book.entries.get(key), entry)
                if found:
                    differ.append(key)
                lines.append(f"grid differs: {key}: " + "; ".join(found) if found else f"grid matches: {key}")
        if check and not partial:
            for key in sorted(set(book.entries) - set(book.derived)):
                differ.append(key)
                lines.append(f"grid differs: {key}: committed in {book.path}, but the plan has no such table now")
        if not check:
            entries = book.merged() if partial else dict(book.derived)
            lines.append(f"wrote {grid_files.write(book.path, entries, corner_name, flavour)} "
                         f"({len(book.derived)} tables refined)")
    head = (f"refine{' --check' if check else ''}: {sum(len(book.derived) for book in books.values())} tables of "
            f"{len(books)} files against {Path(grids)}")
    return "\n".join([head] + lines) + "\n", failed, differ, (None if partial else results), profile
