"""Second simulations of a written library's leakage and internal energy, judged against fixed bounds."""

# The decks here take every value from the written Liberty and the cell's netlist, in templates of their
# own, never from the characterisation's Bench or its templates, so that a fault in those shows as a miss.

from pathlib import Path

import numpy as np

from .. import decks, kit, logic, netlist, plan, spice
from ..cards import load as load_card

# absolute bounds of the difference between the library and the second simulation, per class
# (doc/spec.rst gives the rule and the noise floor they come from)
BOUNDS = {
    "level shifter": {"leakage": 2.0e-12, "energy": 3.0e-16},
    "isolation gate": {"leakage": 1.7e-12, "energy": 4.4e-16},
    "isolation latch": {"leakage": 4.2e-13, "energy": 2.1e-16},
}

LEAD = 50e-12
QUIET = 0.5e-9         # before the edge, to read the leakage of the starting state
SETTLE = 2.0e-9        # after the ramp, plus SETTLE_PER_FARAD times the load
SETTLE_PER_FARAD = 4.0e4
PRELUDE = 1.0e-9       # a latch is opened, closed and its data moved before its measured edge
MAX_STEP = 3e-12       # the largest time step, however long the window: gear loses charge over longer ones


class CheckError(Exception):
    pass


def cell_class(card):
    if card.cell_class == "level_shifter":
        return "level shifter"
    return "isolation latch" if card.latch else "isolation gate"


# the written library

def _text(value):
    return kit._text(value)


def _numbers(value):
    return kit._floats(value)


def read_library(path, library=None):
    """Everything the second simulations need from a written Liberty file, in SI units.

    `library` is the file already parsed by liberty-parser, where the caller has it.
    """
    path = Path(path)
    library = kit.parse_liberty_file(path, CheckError) if library is None else library
    scale, unit = library.get_attribute("capacitive_load_unit")
    farads = float(scale) * {"ff": 1e-15, "pf": 1e-12}[_text(unit).lower()]
    seconds = {"1ns": 1e-9, "1ps": 1e-12}[_text(library.get("time_unit")).lower()]
    watts = {"1nw": 1e-9, "1pw": 1e-12, "1uw": 1e-6, "1mw": 1e-3}[_text(library.get("leakage_power_unit")).lower()]
    if _text(library.get("voltage_unit")).lower() != "1v":
        raise CheckError(f"{path}: voltage unit {_text(library.get('voltage_unit'))} is not 1V")
    waveform = library.get_groups("normalized_driver_waveform")
    if not waveform:
        raise CheckError(f"{path}: no normalized_driver_waveform")
    templates = {_text(group.args[0]): [_text(group.get(key)) for key in ("variable_1", "variable_2")]
                 for group in library.get_groups("power_lut_template")}
    found = {
        "path": str(path), "farads": farads, "seconds": seconds, "watts": watts,
        "joules": farads,  # internal power is in capacitance unit times volts squared
        "temp": float(library.get_groups("operating_conditions")[0].get("temperature")),
        "voltage_map": {_text(name): float(volts) for name, volts in library.get_attributes("voltage_map")},
        "waveform": {"slews": _numbers(waveform[0].get_attributes("index_1")[0]),
                     "levels": _numbers(waveform[0].get_attributes("index_2")[0]),
                     "times": kit._matrix(waveform[0], "values")},
        "cells": {},
    }
    for cell in library.get_groups("cell"):
        entry = {"pg": {}, "pins": {}, "leakage": [], "energy": []}
        for pg in cell.get_groups("pg_pin"):
            entry["pg"][_text(pg.args[0])] = _text(pg.get("voltage_name"))
        for group in cell.get_groups("leakage_power"):
            entry["leakage"].append({"when": _text(group.get("when")), "rail": _text(group.get("related_pg_pin")),
                                     "watts": float(group.get("value")) * watts})
        for pin in cell.get_groups("pin"):
            name = _text(pin.args[0])
            entry["pins"][name] = {"direction": _text(pin.get("direction")),
                                   "power": _text(pin.get("related_power_pin")),
                                   "ground": _text(pin.get("related_ground_pin"))}
            senses = {_text(timing.get("related_pin")): _text(timing.get("timing_sense"))
                      for timing in pin.get_groups("timing") if timing.get("timing_sense") is not None}
            where = f"{path}: {_text(cell.args[0])} pin {name}"
            tables = {}
            for power in pin.get_groups("internal_power"):
                if power.get("related_pin") is None:
                    if entry["pins"][name]["direction"] == "output":
                        raise CheckError(f"{where}: an internal_power group has no related_pin")
                    continue
                related = _text(power.get("related_pin"))
                when = power.get("when")
                for table in power.groups:
                    slews, loads, values = table_of(table, templates, f"{where} {related} {table.group_name}")
                    row, column = len(slews) // 2, len(loads) // 2
                    tables.setdefault(related, set()).add(table.group_name)
                    entry["energy"].append({
                        "output": name, "related_pin": related, "when": None if when is None else _text(when),
                        "edge": "rise" if table.group_name == "rise_power" else "fall",
                        "sense": senses.get(related), "slew": slews[row] * seconds, "load": loads[column] * farads,
                        "joules": values[row][column] * farads,
                        "table": {"slews": [slew * seconds for slew in slews],
                                  "loads": [load * farads for load in loads],
                                  "joules": [[value * farads for value in line] for line in values]}})
            for related in senses:
                if tables.get(related) != {"rise_power", "fall_power"}:
                    raise CheckError(f"{where}: the arc from {related} has no rise_power and fall_power")
        found["cells"][_text(cell.args[0])] = entry
    if not found["cells"]:
        raise CheckError(f"{path}: no cell")
    return found


def entry_at(entry, row, column):
    """An energy entry of read_library() moved from its table's middle to another entry of the same table."""
    table = entry["table"]
    return dict(entry, slew=table["slews"][row], load=table["loads"][column], joules=table["joules"][row][column])


def table_of(table, templates, where):
    """(slews, loads, values) of a power table, refused where its shape or variable order is off."""
    variables = templates.get(_text(table.args[0]) if table.args else None)
    if variables != ["input_transition_time", "total_output_net_capacitance"]:
        raise CheckError(f"{where}: template {table.args} has variables {variables}, "
                         "not input_transition_time and total_output_net_capacitance")
    if not table.get_attributes("index_1") or not table.get_attributes("index_2"):
        raise CheckError(f"{where}: the table has no index_1 and index_2")
    slews = _numbers(table.get_attributes("index_1")[0])
    loads = _numbers(table.get_attributes("index_2")[0])
    values = kit._matrix(table, "values")
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise CheckError(f"{where}: {len(values)} rows of values for {len(slews)} slews and {len(loads)} loads")
    return slews, loads, values


# decks

def volts_of(library, cell, pin):
    return library["voltage_map"][cell["pg"][cell["pins"][pin]["power"]]]


def state_of(when, names):
    """The single state that a leakage `when` names, as {pin: bit}."""
    state = {}
    for literal in (when or "").split("&"):
        literal = literal.strip()
        if not literal:
            continue
        name = literal.lstrip("!")
        if name not in names:
            raise CheckError(f"leakage when {when!r} names {name}, which is no pin")
        state[name] = 0 if literal.startswith("!") else 1
    return state


def leakage_deck(card, library, cell, root, corner, netlist_path, ports, states, settings):
    """One operating point a state, each rail's current on its own line.

    A closed latch's state names its output, and nodesets on its storage nodes hold that level.
    """
    fields = decks.library_header(f"{card.name} leakage check", root, corner, library, cell, netlist_path, ports,
                                  settings)
    fields["input"] = [{"node": pin.lower()} for pin in card.inputs]
    fields["hold"] = []
    if card.latch:
        text = Path(netlist_path).read_text()
        rail = f"{volts_of(library, cell, card.outputs[0]):g}"
        fields["hold"] = [{"rail": rail, "nodeset": [
            {"net": netlist.net(text, name, card.name),
             "level": "hold_level" if variable == card.latch["state"] else "(1-hold_level)"}
            for name, variable in card.latch["storage"].items()]}]
    points = []
    for index, state in enumerate(states):
        stored = [{"level": int(state.get(card.outputs[0], state[card.latch["data_in"]]))}] if card.latch else []
        points.append({"index": index, "stored": stored,
                       "input_level": [{"node": pin.lower(), "volts": f"{state[pin] * volts_of(library, cell, pin):g}"}
                                       for pin in card.inputs],
                       "currents": " ".join(f"{pin}=$&i(v_{pin.lower()})" for pin in cell["pg"]),
                       "outputs": " ".join(f"out_{pin}=$&v({pin.lower()})" for pin in card.outputs)})
    fields["point"] = points
    return decks.fill("check_leakage", fields)


def edge_points(library, slew, rising, start):
    """The library's normalized driver waveform at one slew, as (time, share of swing) from `start`."""
    waveform = library["waveform"]
    slews = np.array(waveform["slews"]) * library["seconds"]
    times = np.array(waveform["times"]) * library["seconds"]
    if not slews[0] <= slew <= slews[-1]:
        raise CheckError(f"slew {slew:g} s lies outside the driver waveform")
    column = [float(np.interp(slew, slews, times[:, index])) for index in range(times.shape[1])]
    return [(start + time - column[0], level if rising else 1 - level)
            for time, level in zip(column, waveform["levels"])]


def pwl_values(points, stop):
    """Time and value pairs of a PWL source, held at the last level until `stop`."""
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points + [(stop, points[-1][1])])


def pwl(points, stop):
    return f"pwl({pwl_values(points, stop)})"


def waveforms(card, library, cell, case, scale=1):
    """Every input's (time, volts) points for one case: ({pin: points}, the edge's start, the end of the window).

    `scale` multiplies the settling part of the window, after the edge."""
    pin = case["related_pin"]
    start = PRELUDE + QUIET if case["stored"] is not None else QUIET + LEAD
    edge = edge_points(library, case["slew"], case["rising"], start)
    stop = edge[-1][0] + scale * (SETTLE + SETTLE_PER_FARAD * case["load"])
    found = {}
    for name in card.inputs:
        volts = volts_of(library, cell, name)
        if name == pin:
            points = [(0.0, edge[0][1])] + edge
            if case["stored"] is not None:
                # open at the operating point, close, and open again on the measured edge
                opened = 1.0 if case["rising"] else 0.0
                points = [(0.0, opened), (0.2e-9, opened), (0.21e-9, 1 - opened), (start, 1 - opened)] + edge
        elif case["stored"] is not None and name == card.latch["data_in"]:
            # open with the stored level, then move to the side state's level once closed
            points = [(0.0, case["stored"]), (0.6e-9, case["stored"]), (0.61e-9, case["state"][name])]
        else:
            points = [(0.0, case["state"][name])]
        found[name] = [(time, level * volts) for time, level in points]
    return found, start, stop


def stimulus(card, library, cell, case):
    """Input sources and the load of one case: (lines, the edge's start, the end of the window)."""
    found, start, stop = waveforms(card, library, cell, case)
    lines = [f"v_{name.lower()}_in {name.lower()} 0 {pwl(points, stop + 1e-9)}" for name, points in found.items()]
    lines.append(f"c_load {case['output'].lower()} 0 {case['load']:.6g}")
    return lines, start, stop


def energy_deck(card, library, cell, root, corner, netlist_path, ports, cases, settings):
    """Every energy case of a cell in one ngspice process, one transient each, so the models load once.

    Each case alters the input waveforms and the load, and its point prints every rail's charge over
    its window, which ends where the output is read, two steps before the run's end, the output's
    level where its input edge starts, and the quiet power before that edge.
    """
    outputs = list(dict.fromkeys(case["output"] for case in cases))
    if len(outputs) > 1:
        raise CheckError(f"{card.name}: the energy cases load {', '.join(outputs)}, but the energy deck has one load")
    fields = decks.library_header(f"{card.name} energy check", root, corner, library, cell, netlist_path, ports,
                                  settings)
    fields["input"] = [{"node": pin.lower()} for pin in card.inputs]
    fields["output"] = outputs[0].lower()
    entries = []
    for index, case in enumerate(cases):
        found, start, stop = waveforms(card, library, cell, case, settings["window_scale"])
        step = min((stop - start) * settings["step_share"], settings["max_step"])
        end = stop - 2 * step
        entries.append({
            "index": index, "load": f"{case['load']:.6g}", "step": f"{step:.6g}", "stop": f"{stop:.6g}",
            "start": f"{start:.6g}", "quiet": f"{start - QUIET:.6g}", "end": f"{end:.6g}",
            "window": f"{end - start:.6g}",
            "wave": [{"node": name.lower(), "values": pwl_values(points, stop + 1e-9)}
                     for name, points in found.items()],
            "charge": [{"rail": rail, "node": rail.lower()} for rail in cell["pg"]],
            "charges": " ".join(f"q_{rail}=$&q_{rail} quiet_{rail}=$&quiet_{rail}" for rail in cell["pg"])})
    fields["point"] = entries
    return decks.fill("check_energy", fields)


# cases

def energy_cases(card, entry, function):
    """Side states and input edges that move the output as the table's edge says, as dicts."""
    pin, output = entry["related_pin"], entry["output"]
    output_rising = entry["edge"] == "rise"
    side = [name for name in card.inputs if name != pin]
    allowed = logic.Expression(entry["when"]) if entry["when"] else None
    cases = []
    for state in logic.vectors(side):
        if allowed is not None and not allowed(state):
            continue
        for rising in (True, False):
            if entry["sense"] == "positive_unate" and rising != output_rising:
                continue
            if entry["sense"] == "negative_unate" and rising == output_rising:
                continue
            before, after = dict(state, **{pin: int(not rising)}), dict(state, **{pin: int(rising)})
            stored = None
            if card.latch:
                enable = logic.Expression(card.latch["enable"])
                data = card.latch["data_in"]
                if pin == data:
                    if not enable(state):
                        continue
                    level_before, level_after = before[data], after[data]
                else:
                    if enable(before) or not enable(after):
                        continue
                    stored = 1 - after[data]
                    level_before, level_after = stored, after[data]
            else:
                level_before, level_after = int(function(before)), int(function(after))
            if (level_before, level_after) == (int(not output_rising), int(output_rising)):
                cases.append({"related_pin": pin, "output": output, "state": state, "rising": rising,
                              "output_rising": output_rising, "stored": stored, "slew": entry["slew"],
                              "load": entry["load"]})
    if not cases:
        raise CheckError(f"{card.name}: no side state moves {output} {entry['edge']} from {pin}")
    return cases


def energy_of(measured, library, cell, card, case):
    """Internal energy: supply energy over the window, less the quiet power over it and, for a rising output,
    the energy that the load received within the window (its capacitance times the rail times the
    output's change)."""
    supplied = 0.0
    quiet = 0.0
    for rail in cell["pg"]:
        volts = library["voltage_map"][cell["pg"][rail]]
        supplied += -volts * measured[f"q_{rail}"]
        quiet += -volts * measured[f"quiet_{rail}"] / QUIET
    energy = supplied - quiet * measured["window"]
    output = case["output"]
    if case["output_rising"]:
        energy -= case["load"] * (measured["out_end"] - measured["out_begin"]) * volts_of(library, cell, output)
    return energy


# judgement

def judge(rows):
    """Each row's verdict against its class bound, and the worst miss (largest share of its bound)."""
    if not rows:
        raise CheckError("nothing was checked")
    worst = None
    for row in rows:
        for key in ("library", "simulated", "bound"):
            value = row.get(key)
            if not isinstance(value, (int, float)) or value != value:
                raise CheckError(f"{row.get('what', 'a row')}: {key} is {value!r}, not a number")
        if row["bound"] <= 0:
            raise CheckError(f"{row.get('what', 'a row')}: bound {row['bound']} is not positive")
        row["difference"] = row["library"] - row["simulated"]
        row["share"] = abs(row["difference"]) / row["bound"]
        row["pass"] = row["share"] <= 1.0
        if worst is None or row["share"] > worst["share"]:
            worst = row
    return worst


# runs

def leakage_settings(changes=None):
    return dict({"gmin": 1e-15, "reltol": 1e-3, "step_share": 1 / 400}, **(changes or {}))


def energy_settings(changes=None):
    return dict({"gmin": 1e-12, "reltol": 1e-4, "step_share": 1 / 400, "max_step": MAX_STEP, "window_scale": 1},
                **(changes or {}))


def library_jobs(path, build, flavour, root, cells_dir, folder, leakage=None, energy=None):
    """Jobs of the second simulations of one library, and how to turn their results into rows."""
    library = read_library(path)
    name = Path(path).stem
    corner = plan.corner(name.split("__")[1])
    leakage = leakage or leakage_settings()
    energy = energy or energy_settings()
    jobs, readers = [], []
    for cell_name, cell in library["cells"].items():
        card = load_card(cells_dir, cell_name)
        short = cell_name.removeprefix("sky130_fd_sc_hd__")
        ports, netlist_path = netlist.prepare(card, root, corner["process"], Path(folder) / short / "netlist",
                                              flavour, build)
        # leakage as the build reads it, on the devices as the kit lists them
        _, devices_path = netlist.prepare(card, root, corner["process"], Path(folder) / short / "netlist_unmerged",
                                          flavour, build, merge=False)
        kind = cell_class(card)
        whens = list(dict.fromkeys(entry["when"] for entry in cell["leakage"]))
        if not whens:
            raise CheckError(f"{path}: {cell_name} has no leakage_power group")
        states = [state_of(when, card.inputs + card.outputs) for when in whens]
        for state, when in zip(states, whens):
            missing = [pin for pin in card.inputs if pin not in state]
            if missing:
                raise CheckError(f"{path}: {cell_name} leakage when {when!r} leaves out {', '.join(missing)}")
        deck = leakage_deck(card, library, cell, root, corner, devices_path, ports, states, leakage)
        keys = list(cell["pg"]) + [f"out_{pin}" for pin in card.outputs]
        jobs.append(spice.Job(f"{short} leakage check", Path(folder) / short / "leakage", deck, len(states), keys))
        readers.append(("leakage", card, cell, kind, whens, states))

        # every case of every table in one deck, numbered in the cell's order
        cases, groups = [], []
        for entry in cell["energy"]:
            function = None if card.latch else logic.Expression(card.functions[entry["output"]])
            found = energy_cases(card, entry, function)
            groups.append((entry, list(range(len(cases), len(cases) + len(found)))))
            cases += found
        if not cases:
            continue
        deck = energy_deck(card, library, cell, root, corner, netlist_path, ports, cases, energy)
        keys = ["window", "out_begin", "out_end"] + [f"{prefix}_{rail}" for rail in cell["pg"]
                                                     for prefix in ("q", "quiet")]
        job = spice.Job(f"{short} energy check", Path(folder) / short / "energy", deck, len(cases), keys)
        jobs.append(job)
        readers.append(("energy", card, cell, kind, job.deck_path, cases, groups))
    return library, jobs, readers


def rows_from(library, readers, values, bounds):
    rows = []
    values = iter(values)
    for reader in readers:
        if reader[0] == "leakage":
            _, card, cell, kind, whens, states = reader
            measured = next(values)
            for when, state, point in zip(whens, states, measured):
                stored = state.get(card.outputs[0]) if card.latch else None
                if stored is not None:
                    rail = volts_of(library, cell, card.outputs[0])
                    if abs(point[f"out_{card.outputs[0]}"] - stored * rail) > 0.1 * rail:
                        raise CheckError(f"{card.name}: the leakage check lost the stored level at {when}")
                for entry in cell["leakage"]:
                    if entry["when"] != when:
                        continue
                    volts = library["voltage_map"][cell["pg"][entry["rail"]]]
                    rows.append({"what": f"{card.name} leakage {when} {entry['rail']}", "cell": card.name,
                                 "class": kind, "kind": "leakage", "library": entry["watts"],
                                 "simulated": -volts * point[entry["rail"]], "bound": bounds[kind]["leakage"]})
            continue
        _, card, cell, kind, deck, cases, groups = reader
        measured = next(values)
        if len(measured) != len(cases):
            raise CheckError(f"{deck}: {len(measured)} results for {len(cases)} energy cases")
        for entry, indices in groups:
            found = []
            for index in indices:
                case, point = cases[index], measured[index]
                rail = volts_of(library, cell, case["output"])
                if abs(point["out_end"] - case["output_rising"] * rail) > 0.1 * rail:
                    raise CheckError(f"{card.name}: {case['output']} ends at {point['out_end']:.3f} V after the "
                                     f"{entry['edge']} edge from {case['related_pin']} in {case['state']} "
                                     f"(point {index} of {deck})")
                energy = energy_of(point, library, cell, card, case)
                if energy != energy:
                    raise CheckError(f"{card.name}: the energy of {entry['related_pin']}->{entry['output']} "
                                     f"is not a number (point {index} of {deck})")
                found.append(energy)
            rows.append({"what": f"{card.name} energy {entry['related_pin']}->{entry['output']} {entry['edge']}"
                                 + (f" when {entry['when']}" if entry["when"] else ""),
                         "cell": card.name, "class": kind, "kind": "energy", "library": entry["joules"],
                         "simulated": max(found), "bound": bounds[kind]["energy"]})
    return rows


# noise floor

LEAKAGE_VARIANTS = [("gmin 1e-14", {"gmin": 1e-14}, None), ("reltol halved", {"reltol": 5e-4}, None),
                    ("other netlist", {}, "other")]
ENERGY_VARIANTS = [("gmin 1e-15", {"gmin": 1e-15}), ("gmin 1e-14", {"gmin": 1e-14}),
                   ("reltol halved", {"reltol": 5e-5}),
                   ("step halved", {"step_share": 1 / 800, "max_step": MAX_STEP / 2})]
BOUND_FACTOR = 3.0


def simulated(path, build, flavour, root, cells_dir, folder, workers, leakage=None, energy=None):
    library, jobs, readers = library_jobs(path, build, flavour, root, cells_dir, folder, leakage, energy)
    unbounded = {kind: {"leakage": 1.0, "energy": 1.0} for kind in BOUNDS}
    values = spice.run_all(jobs, workers, "check", None)
    return {row["what"]: row for row in rows_from(library, readers, values, unbounded)}


def noise_floor(path, build, flavour, root, cells_dir, folder, workers):
    """The spread of every leakage and energy figure of one library over settings that should not move it.

    Returns {class: {"leakage"|"energy": {setting: (spread, figure)}}}.
    """
    folder = Path(folder)
    base = simulated(path, build, flavour, root, cells_dir, folder / "baseline", workers)
    other = "extracted" if flavour == "plain" else "plain"
    runs = {}
    for label, changes, netlist_flavour in LEAKAGE_VARIANTS:
        runs[("leakage", label)] = simulated(path, build, other if netlist_flavour else flavour, root, cells_dir,
                                             folder / label.replace(" ", "_"), workers,
                                             leakage=leakage_settings(changes))
    for label, changes in ENERGY_VARIANTS:
        runs[("energy", label)] = simulated(path, build, flavour, root, cells_dir, folder / label.replace(" ", "_"),
                                            workers, energy=energy_settings(changes))
    floor = {}
    for what, row in base.items():
        kind = row["kind"]
        for (figure, label), found in runs.items():
            if figure != kind:
                continue
            if label == "gmin 1e-15":
                continue
            reference = runs[("energy", "gmin 1e-15")][what]["simulated"] if kind == "energy" and \
                label == "gmin 1e-14" else row["simulated"]
            spread = abs(found[what]["simulated"] - reference)
            name = "gmin 1e-15 against 1e-14" if label == "gmin 1e-14" and kind == "energy" else label
            entry = floor.setdefault(row["class"], {}).setdefault(kind, {})
            if name not in entry or spread > entry[name][0]:
                entry[name] = (spread, what)
    return floor


def bound_from(spreads):
    """The rule: three times the largest spread of the class, rounded up to two significant figures."""
    largest = max(spread for spread, _ in spreads.values())
    if largest <= 0:
        raise CheckError("a noise floor of zero gives no bound")
    value = BOUND_FACTOR * largest
    exponent = int(np.floor(np.log10(value))) - 1
    return float(np.ceil(round(value / 10 ** exponent, 9)) * 10 ** exponent)


# the check of every built library

def libraries(build):
    """(path, corner, flavour) of every library under build/lib."""
    found = []
    for path in sorted(Path(build).glob("lib/*/scaline_lpflow__*__*.lib")):
        _, corner, flavour = path.stem.split("__")
        if flavour != path.parent.name:
            raise CheckError(f"{path} names flavour {flavour} but lies under {path.parent}")
        found.append((path, corner, flavour))
    if not found:
        raise CheckError(f"no library under {Path(build) / 'lib'}; characterise first")
    return found


def check_all(build, cells_dir, root, workers, bounds=None, stream=None):
    """Judge every built library; returns (report text, rows that missed)."""
    bounds = bounds or BOUNDS
    for kind, entry in bounds.items():
        for figure, value in entry.items():
            if not isinstance(value, (int, float)) or value <= 0:
                raise CheckError(f"no {figure} bound is fixed for the {kind} class")
    build = Path(build)
    lines = ["Leakage and internal energy of every built library against a second simulation.",
             "Bounds (absolute): " + "; ".join(f"{kind} {entry['leakage']:.2g} W, {entry['energy']:.2g} J"
                                               for kind, entry in bounds.items()), ""]
    misses = []
    for path, corner, flavour in libraries(build):
        library, jobs, readers = library_jobs(path, build, flavour, root, cells_dir,
                                              build / "run" / "check" / corner / flavour)
        rows = rows_from(library, readers, spice.run_all(jobs, workers, "check", stream), bounds)
        lines.append(f"{path}: {len(rows)} figures")
        for kind in BOUNDS:
            for figure in ("leakage", "energy"):
                chosen = [row for row in rows if row["class"] == kind and row["kind"] == figure]
                if not chosen:
                    continue
                worst = judge(chosen)
                lines.append(f"  {kind} {figure}: worst {worst['what'].removeprefix('sky130_fd_sc_hd__')}, "
                             f"library {worst['library']:.5g} against {worst['simulated']:.5g}, "
                             f"{worst['share']:.0%} of the bound")
                misses += [row for row in chosen if not row["pass"]]
        lines.append("")
    lines.append("Misses: " + ("none" if not misses else str(len(misses))))
    lines += [f"  {row['what']}: library {row['library']:.5g}, simulated {row['simulated']:.5g}, "
              f"bound {row['bound']:.2g}" for row in misses]
    return "\n".join(lines) + "\n", misses


def floor_report(build, corner, cells_dir, root, workers):
    """The noise floor of both flavours' libraries at one corner, and the bounds that the rule gives."""
    build = Path(build)
    combined = {}
    lines = [f"Noise floor of leakage and internal energy at {corner}: the largest change of a figure over "
             "settings that should not move it.", ""]
    for flavour in ("plain", "extracted"):
        path = build / "lib" / flavour / f"scaline_lpflow__{corner}__{flavour}.lib"
        if not path.is_file():
            raise CheckError(f"{path} is missing; both flavours are needed for the noise floor")
        floor = noise_floor(path, build, flavour, root, cells_dir, build / "run" / "noise_floor" / flavour, workers)
        lines.append(f"{path}")
        for kind in BOUNDS:
            for figure in ("leakage", "energy"):
                for label, (spread, what) in floor.get(kind, {}).get(figure, {}).items():
                    lines.append(f"  {kind} {figure}, {label}: {spread:.3g} ({what.removeprefix('sky130_fd_sc_hd__')})")
                    entry = combined.setdefault(kind, {}).setdefault(figure, {})
                    key = f"{label}, {flavour}"
                    entry[key] = (spread, what)
        lines.append("")
    lines.append(f"Bounds by the rule ({BOUND_FACTOR:g} times the largest spread of the class, rounded up to two "
                 "significant figures):")
    for kind in BOUNDS:
        lines.append(f"  {kind}: leakage {bound_from(combined[kind]['leakage']):.2g} W, "
                     f"energy {bound_from(combined[kind]['energy']):.2g} J")
    return "\n".join(lines) + "\n"
