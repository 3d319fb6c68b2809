"""Delay, slew and internal energy tables on their grids, and the output limits."""

from .. import decks, grid, grid_files, limits, netlist, spice, units
from .. import pool as pools
from . import ccs, leakage
from .cell import CharacteriseError, end_keys, short, state_key


def edges(run, arc):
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


def combinations(run, arc, inputs):
    """Side states, input edges and stored levels that move the output, as (state, rising, before, after,
    stored); stored is None where the output holds no state before the edge."""
    pin, output = arc["related_pin"], arc["output"]
    chosen = []
    if arc["timing_type"] != "combinational":
        # a latch that opens takes its data level, so it must hold the other one before
        data = run.card.latch["data_in"]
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
            key_before = tuple(before[name] for name in run.card.inputs)
            key_after = tuple(after[name] for name in run.card.inputs)
            if run.table[key_before][output] != run.table[key_after][output]:
                chosen.append((state, input_rising, before, after, None))
    return chosen


def edge_runs(run, arc, output_rising, inputs):
    """(state, input rising, before, after, stored) of every run that makes one output edge of an arc."""
    return [(state, input_rising, before, after, stored)
            for state, input_rising, before, after, stored in combinations(run, arc, inputs)
            if stored is None or after[run.card.latch["data_in"]] == int(output_rising)]


# runs

def simulate_points(run, arc, output_rising, inputs, points, tag, phase="delay", windows=None, record=None,
                    waves=False):
    """Worst over side states and input edges of delay, slew and internal energy at each point, and with
    `waves` the output current of the side state and input edge of the largest delay (ccs.sample).

    windows: {deck number: {point: scale}} of points whose deck starts with a longer settling part,
    the decks numbered as edge_runs() lists their side states and input edges; record: a dict that
    receives the same for every point of this call.
    """
    if not points:
        return []
    output = arc["output"]
    rail = run.card.rail_of(output)
    derate = float(run.header["attributes"]["slew_derate_from_library"])
    cap = units.capacitance_scale(run.header)
    keys = (["delay", "t_reference", "t_first", "t_second", "begin_level", "window"]
            + [f"q_{name}" for name in run.rails])
    combined = [None] * len(points)
    chosen = edge_runs(run, arc, output_rising, inputs)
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
                          stored=stored, indexes=indexes, scale=scale: delay_run(run, 
                              label, arc, input_rising, output_rising, state, [points[i] for i in indexes],
                              stored, keys, phase, scale, waves)))
    runs = pools.parallel([call for *_, call in calls]) if len(calls) > 1 else [call() for *_, call in calls]
    found = {}
    for (number, indexes, _), (values, scale) in zip(calls, runs):
        for index, measured in zip(indexes, values):
            found[(number, index)] = measured
            if record is not None:
                record.setdefault(number, {})[points[index]] = scale
    for number, (state, input_rising, before, after, stored) in enumerate(chosen):
        leak = (leakage.leak(run, before, stored) + leakage.leak(run, after)) / 2
        for index, (slew, load) in enumerate(points):
            measured = found[(number, index)]
            supplied = sum(-volts * measured[f"q_{rail_name}"] for rail_name, volts in run.rails.items())
            internal = supplied - leak * measured["window"]
            if output_rising:
                # the energy that the load received within the window, which may end short of its last charge
                internal -= load * cap * (measured[f"end_{output}"] - measured["begin_level"]) * run.rails[rail]
            entry = {"delay": measured["delay"] / run.time_scale,
                     "slew": abs(measured["t_second"] - measured["t_first"]) / derate / run.time_scale,
                     "energy": internal}
            current = None
            if waves:
                where = f"{run.card.name} {arc['related_pin']}->{output} at {slew:g}, {load:g}"
                current = ccs.sample(measured.pop("wave"), measured["t_reference"],
                                     decks.PRELUDE if stored is not None else 0.0, measured[f"lo_{output}"],
                                     measured[f"hi_{output}"], output_rising, where)
            combined[index] = worse(combined[index], dict(entry, current=current))
    if any(entry is None for entry in combined):
        raise CharacteriseError(f"{run.card.name}: arc {arc['related_pin']}->{output} has no state that "
                                f"moves {output} {'up' if output_rising else 'down'}")
    return combined


def worse(held, entry):
    """Each figure at its largest over two side states or input edges, and the output current of the one
    with the larger delay (the first of equal ones)."""
    if held is None:
        return entry
    merged = {key: max(held[key], entry[key]) for key in entry if key != "current"}
    return dict(merged, current=entry["current"] if entry["delay"] > held["delay"] else held["current"])


def delay_run(run, name, arc, input_rising, output_rising, state, points, stored, keys, phase="delay",
              first_scale=1, waves=False):
    """One delay deck, run until its output has crossed its thresholds and settled (settled_run); where
    pool slots would sit idle, its points are shared among several decks. Returns the values and
    the window scale that they were measured at."""
    output = arc["output"]
    used = []
    values = run.settled_run(
        name, lambda scale, chosen: run.bench.delay(arc, input_rising, output_rising, state,
                                                     [points[index] for index in chosen], stored, scale, waves),
        keys + end_keys([output]), [{output: int(output_rising)} for _ in points], crossing=True,
        parts=run.pool.slices(len(points), run.point_seconds), phase=phase, first_scale=first_scale,
        used=used, waves=waves)
    return values, used[0]


# grids

def kit_grid(run, arc, output_rising):
    grids = run.kit_cell["pins"][arc["output"]].get("timing_grids", {}).get(arc["related_pin"])
    table = "cell_rise" if output_rising else "cell_fall"
    if not grids or table not in grids:
        raise CharacteriseError(f"{run.card.name}: the kit has no {table} grid for "
                                f"{arc['related_pin']}->{arc['output']}")
    return grids[table]["index_1"], grids[table]["index_2"]


def table_key(run, arc, output_rising):
    return grid_files.table_key(run.card.name, arc["related_pin"], arc["output"],
                                "rise" if output_rising else "fall")


def grid_digest(run, arc, output_rising, inputs):
    """A digest of everything that the refinement of one table reads, computed without simulating:
    the merged netlist, the decks of the kit grid with the model and netlist paths taken out, the
    rails, temperature and model files, ngspice's version, the header, the side states, the kit
    grid and the constants of refinement and settling."""
    xs, ys = kit_grid(run, arc, output_rising)
    points = [(x, y) for x in xs for y in ys]
    runs = edge_runs(run, arc, output_rising, inputs)
    models = run.bench.models()
    path = str(run.bench.netlist.resolve())
    rendered = [run.bench.delay(arc, input_rising, output_rising, state, points, stored, waves=True)
             .replace(models, "MODELS").replace(path, "NETLIST")
             for state, input_rising, _, _, stored in runs]
    text = run.bench.netlist.read_text()
    parts = {
        "netlist": [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")],
        "template": decks.template("delay").template,
        "decks": rendered,
        "rails": run.rails, "temp": run.corner["temp"], "process": run.corner["process"],
        "models": netlist.model_digest(run.root, run.corner["process"]), "simulator": spice.version(),
        "attributes": run.header["attributes"], "driver_waveform": run.header["driver_waveform"],
        "units": [run.time_scale, units.capacitance_scale(run.header)],
        "side_states": arc["side_states"],
        "runs": [[state, input_rising, stored] for state, input_rising, _, _, stored in runs],
        "kit_grid": [list(xs), list(ys)],
        "refinement": grid.constants(),
        "settling": {"scales": list(run.WINDOW_SCALES), "band": run.SETTLE_BAND},
    }
    return grid_files.digest(parts)


def tables(run):
    """(key, arc, output rising, input edges) of every delay table of the cell."""
    return [(table_key(run, arc, output_rising), arc, output_rising, inputs)
            for arc in run.arcs for output_rising, inputs in edges(run, arc)]


def choose_grids(run, book):
    """For each table, the committed entry to simulate or None to refine it (GridBook.decide)."""
    run.grid_choice = {}
    for key, arc, output_rising, inputs in tables(run):
        if not book.wanted(key):
            continue
        xs, ys = kit_grid(run, arc, output_rising)
        found = grid_digest(run, arc, output_rising, inputs)
        run.grid_choice[key] = (found, book.decide(key, found, xs, ys))
    return run.grid_choice


def timing(run, arc, output_rising, inputs, progress, book=None):
    """One table: the committed grid's points alone, or the refinement from the kit grid where no
    committed grid is taken; a refined grid goes into the book."""
    key = table_key(run, arc, output_rising)
    found, committed = run.grid_choice[key] if book is not None else (None, None)
    if committed is not None:
        xs, ys = committed["index_1"], committed["index_2"]
        points = [(x, y) for x in xs for y in ys]
        windows = {}
        for window in committed["windows"]:
            windows.setdefault(window["deck"], {}).update({tuple(point): window["scale"]
                                                            for point in window["points"]})
        values = dict(zip(points, simulate_points(run, arc, output_rising, inputs, points, "grid",
                                                       windows=windows, waves=True)))
        refined = {"index_1": xs, "index_2": ys, "passes": committed["passes"], "tested": committed["tested"],
                   "status": committed["status"], "worst_miss": committed.get("worst_miss"),
                   "tables": {name: [[values[(x, y)][name] for y in ys] for x in xs]
                              for name in ("delay", "slew")}}
        how = "committed grid"
    else:
        refined, values = refine_table(run, arc, output_rising, inputs, key, found, book)
        how = f"after {refined['passes']} passes"
    energy = [[values[(x, y)]["energy"] for y in refined["index_2"]] for x in refined["index_1"]]
    current = [[values[(x, y)]["current"] for y in refined["index_2"]] for x in refined["index_1"]]
    entry = {
        "related_pin": arc["related_pin"], "output": arc["output"],
        "edge": "rise" if output_rising else "fall", "timing_sense": arc["timing_sense"],
        "timing_type": arc["timing_type"], "when": arc["when"], "side_states": arc["side_states"],
        "index_1": refined["index_1"], "index_2": refined["index_2"],
        "delay": refined["tables"]["delay"], "slew": refined["tables"]["slew"], "energy": energy,
        "current": current,
        "passes": refined["passes"], "tested": refined["tested"], "status": refined["status"],
        "worst_miss": refined["worst_miss"],
    }
    progress(f"{short(run.card.name)} {arc['related_pin']}->{arc['output']} {entry['edge']}: "
             f"{len(entry['index_1'])} by {len(entry['index_2'])} {how}, {entry['status']}")
    return entry


def refine_table(run, arc, output_rising, inputs, key, found, book):
    """Refinement from the kit grid (grid.refine): the result with its worst miss, the values of the
    grid points, and the window scale that each grid point settled at, kept in the book."""
    xs, ys = kit_grid(run, arc, output_rising)
    counter = [0]
    values = {}
    scales = {}

    def simulate(points):
        counter[0] += 1
        record = {}
        simulated = simulate_points(run, arc, output_rising, inputs, points, f"run{counter[0]}", record=record,
                                    waves=True)
        for number, by_point in record.items():
            for point, scale in by_point.items():
                scales.setdefault((number, point), scale)
        return simulated

    # the kit grid is simulated by refine, together with its first tested points
    time_ps = run.time_scale / 1e-12
    refined = grid.refine(xs, ys, {},
                          lambda points: [{k: v[k] for k in ("delay", "slew")} for v in
                                          store_grid_points(values, points, simulate(points))],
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


def store_grid_points(values, points, simulated):
    """Grid points go into the table store; tested points only answer the test."""
    for point, entry in zip(points, simulated):
        values.setdefault(point, entry)
    return simulated


# output limits

def limit_tasks(run):
    """(output, timing entry) of every table whose slew at the largest input slew passes the kit's
    max_transition at the kit's max_capacitance; each output's judgement goes into result["limits"]."""
    tasks = []
    run.result["limits"] = {}
    for output in run.card.outputs:
        kit_pin = run.kit_cell["pins"].get(output, {})
        cap, transition = kit_pin.get("max_capacitance"), kit_pin.get("max_transition")
        if cap is None or transition is None:
            raise CharacteriseError(f"{run.card.name}: the kit gives {output} no max_capacitance and "
                                    f"max_transition to judge")
        entries = [entry for entry in run.result["timing"] if entry["output"] == output]
        rows = limits.judge(entries, cap, transition)
        run.result["limits"][output] = {"kit_max_capacitance": cap, "max_transition": transition,
                                         "max_capacitance": cap, "at_kit": rows, "searched": []}
        for entry in entries:
            if any(row["over"] and (row["related_pin"], row["edge"]) == (entry["related_pin"], entry["edge"])
                   for row in rows):
                tasks.append((output, entry))
    return tasks


def limit_search(run, entry):
    """The largest load of one table inside max_transition at its largest input slew, by simulation."""
    output = entry["output"]
    kit_pin = run.kit_cell["pins"][output]
    arc = next(arc for arc in run.arcs if (arc["related_pin"], arc["output"]) == (entry["related_pin"], output))
    output_rising = entry["edge"] == "rise"
    inputs = dict(edges(run, arc))[output_rising]
    slew = entry["index_1"][-1]
    rounds = [0]

    def simulate(loads):
        rounds[0] += 1
        values = simulate_points(run, arc, output_rising, inputs, [(slew, load) for load in loads],
                                      f"limit{rounds[0]}", "limits")
        return [value["slew"] for value in values]

    load, found, count = limits.search(entry, kit_pin["max_capacitance"], kit_pin["max_transition"], simulate)
    return {"related_pin": entry["related_pin"], "edge": entry["edge"], "input_slew": slew, "load": load,
            "slew": found, "simulated": count}


def apply_limits(run, tasks, found):
    for (output, _), row in zip(tasks, found):
        entry = run.result["limits"][output]
        entry["searched"].append(row)
        entry["max_capacitance"] = min(entry["max_capacitance"], row["load"])
    for output, entry in run.result["limits"].items():
        tables = [table for table in run.result["timing"] if table["output"] == output]
        over = [row for row in limits.judge(tables, entry["max_capacitance"], entry["max_transition"])
                if row["over"]]
        if over:
            raise CharacteriseError(f"{run.card.name}: {output} at max_capacitance {entry['max_capacitance']:g} "
                                    f"still passes max_transition in {over[0]['related_pin']} {over[0]['edge']}")


# the kit grid's middle entry, where the pin steps and the rail scans run

def nominal(run):
    arc = run.arcs[0]
    xs, ys = kit_grid(run, arc, True)
    return xs[len(xs) // 2], ys[len(ys) // 2]
