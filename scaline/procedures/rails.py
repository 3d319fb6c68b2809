"""Rail bindings by DC sweeps, power-down by taking each rail to 0 V, and a level shifter's working rails."""

from .. import logic, pg
from . import delay
from .cell import CharacteriseError


def binding_sweeps(run):
    """(pin, output, side state, rising, stored) for every sweep that moves an output, from the card's function.

    A latch's data is swept with the latch open, and its enable opening onto the other level (R7).
    """
    sweeps = []
    for output in run.card.outputs:
        if run.card.latch:
            enable, data = logic.Expression(run.card.latch["enable"]), run.card.latch["data_in"]
            for pin in run.card.inputs:
                side = [name for name in run.card.inputs if name != pin]
                for state in logic.vectors(side):
                    opens = [bit for bit in (0, 1) if enable(dict(state, **{pin: bit}))]
                    if pin == data and enable(state):
                        sweeps += [(pin, output, state, True, None), (pin, output, state, False, None)]
                    elif pin != data and len(opens) == 1:
                        sweeps.append((pin, output, state, bool(opens[0]), 1 - state[data]))
            continue
        function = logic.Expression(run.card.functions[output])
        for pin in run.card.inputs:
            side = [name for name in run.card.inputs if name != pin]
            for state in logic.vectors(side):
                if function(dict(state, **{pin: 0})) != function(dict(state, **{pin: 1})):
                    sweeps += [(pin, output, state, True, None), (pin, output, state, False, None)]
    missing = [pin for pin in run.card.inputs if not any(sweep[0] == pin for sweep in sweeps)]
    if missing:
        raise CharacteriseError(f"{run.card.name}: no input state lets {', '.join(missing)} move an output")
    still = [output for output in run.card.outputs if not any(sweep[1] == output for sweep in sweeps)]
    if still:
        raise CharacteriseError(f"{run.card.name}: no input moves {', '.join(still)}")
    return sweeps


def binding_settings(run):
    """The nominal rails, then each pg pin raised in turn."""
    return [("nominal", dict(run.rails))] + [(name, pg.raised(run.rails, name)) for name in run.card.pg_pins]


def binding_job(run):
    run.sweeps = binding_sweeps(run)
    run.settings = binding_settings(run)
    top = pg.SWEEP_TOP_SHARE * max(run.rails.values())
    deck = run.bench.binding([volts for _, volts in run.settings], run.sweeps, top, max(run.rails.values()))
    return run.job("binding", deck, len(run.settings) * len(run.sweeps), ["cross", "first", "last"])


def apply_binding(run, values):
    per_setting = [values[index * len(run.sweeps):(index + 1) * len(run.sweeps)]
                   for index in range(len(run.settings))]
    levels = []
    for measured in per_setting:
        found = {}
        for (pin, output, *_), point in zip(run.sweeps, measured):
            found.setdefault(("point", pin), []).append(point["cross"])
            found.setdefault(("high", output), []).append(max(point["first"], point["last"]))
            found.setdefault(("low", output), []).append(min(point["first"], point["last"]))
        levels.append({key: sum(items) / len(items) for key, items in found.items()})
    nominal = levels[0]
    shifts = {key: {name: levels[index][key] - value for index, (name, _) in enumerate(run.settings) if index}
              for key, value in nominal.items()}
    power = pg.candidates(run.card, pg.POWER_TYPES)
    ground = pg.candidates(run.card, pg.GROUND_TYPES)
    where = f"{run.card.name} at {run.corner['name']}"
    bindings = {}
    for pin in run.card.inputs:
        moved = shifts[("point", pin)]
        bindings[pin] = {
            "related_power_pin": pg.pick({name: moved[name] for name in power}, f"{where}: input {pin}"),
            "related_ground_pin": pg.pick({name: moved[name] for name in ground}, f"{where}: input {pin}"),
            "switching_point": nominal[("point", pin)], "shifts": moved}
    for output in run.card.outputs:
        high, low = shifts[("high", output)], shifts[("low", output)]
        bindings[output] = {
            "related_power_pin": pg.pick({name: high[name] for name in power},
                                            f"{where}: output {output} high level"),
            "related_ground_pin": pg.pick({name: low[name] for name in ground},
                                             f"{where}: output {output} low level"),
            "high": nominal[("high", output)], "low": nominal[("low", output)],
            "high_shifts": high, "low_shifts": low}
    run.card.bind(bindings)
    run.result["pg"] = {"raised_by": {name: volts[name] - run.rails[name] for name, volts in run.settings[1:]},
                         "bindings": bindings}


# power-down

def power_down_cases(run):
    """Each primary power rail at 0 V, inputs on it held low and then left open, from both earlier levels."""
    cases = []
    primary = [name for name, pin in run.card.pg_pins.items() if pin["pg_type"] == "primary_power"]
    for output in run.card.outputs:
        earlier = {}
        for key, outputs in sorted(run.table.items()):
            earlier.setdefault(outputs[output], dict(zip(run.card.inputs, key)))
        if set(earlier) != {0, 1}:
            raise CharacteriseError(f"{run.card.name}: {output} does not take both levels")
        for rail in primary:
            off = [pin for pin in run.card.inputs if run.card.rail_of(pin) == rail]
            on = [pin for pin in run.card.inputs if pin not in off]
            for mode in ("held", "open") if off else ("on",):
                for state in logic.vectors(on):
                    final = {pin: state.get(pin, 0) for pin in run.card.inputs}
                    for level in (0, 1):
                        # an input left open floats at the level it had, so the function sees that
                        seen = dict(final, **{pin: earlier[level][pin] for pin in off}) if mode == "open" \
                            else final
                        cases.append({"output": output, "rail": rail, "mode": mode, "off": off,
                                      "earlier": earlier[level], "earlier_level": level, "final": final,
                                      "expected": pg.expected_level(run.card, output, seen, level)})
    return cases


def power_down_job(run):
    run.pd_cases = power_down_cases(run)
    return run.job("power down", run.bench.power_down(run.pd_cases), len(run.pd_cases), run.card.outputs)


def apply_power_down(run, values):
    found = {}
    for case, measured in zip(run.pd_cases, values):
        output = case["output"]
        volts = measured[output]
        low = run.rails[run.card.ground_of(output)]
        high = run.rails[run.card.rail_of(output)]
        entry = found.setdefault(output, {}).setdefault(case["rail"], {"cases": []})
        entry["cases"].append({key: case[key] for key in ("mode", "earlier", "earlier_level", "final", "expected")}
                              | {"volts": volts, "settled": pg.settled(volts, case["expected"], low, high)})
    order = list(dict.fromkeys([run.card.rail_of(pin) for pin in run.card.inputs]
                               + [run.card.rail_of(output) for output in run.card.outputs]
                               + list(run.card.pg_pins)))
    power_down = {}
    for output, by_rail in found.items():
        for entry in by_rail.values():
            entry["powered_down"] = pg.powered_down(entry["cases"])
        down = [rail for rail in order if by_rail.get(rail, {}).get("powered_down")]
        power_down[output] = {"function": pg.power_down_function(down, run.card.ground_of(output)),
                              "rails": by_rail}
    run.result["pg"]["power_down"] = power_down


# working rails of a level shifter

def scans(run):
    """The scans and range ends of a level shifter at an equal-rail corner, as (name, settings)."""
    if not run.card.level_shifter or run.corner["input_rail"] != run.corner["vpwr"]:
        return []
    arc = shifter_arc(run)
    rail_in, output = run.card.rail_of(arc["related_pin"]), arc["output"]
    rail_out = run.card.rail_of(output)
    follow = [rail_out] + [run.card.pg_pins[rail_out][key] for key in ("related_bias_pin",)
                           if key in run.card.pg_pins[rail_out]]
    top = run.rails[rail_out]
    count = int(round(top / pg.SCAN_STEP))
    down = [round(top - step * pg.SCAN_STEP, 6) for step in range(count)]
    scans = [("input rail", [{rail_in: volts} for volts in down])]
    if run.card.level_shifter["type"] in ("HL", "HL_LH"):
        scans.append(("output rail", [{name: volts for name in follow} for volts in down]))
    low_in, high_in = run.kit_cell["input_voltage_range"]
    low_out, high_out = run.kit_cell["output_voltage_range"]
    scans.append(("range ends", [{rail_in: low_in}, {rail_in: high_in},
                                 {name: low_out for name in follow}, {name: high_out for name in follow}]))
    return scans


def shifter_arc(run):
    for arc in run.arcs:
        if run.card.pins[arc["related_pin"]].get("level_shifter_data_pin"):
            return arc
    raise CharacteriseError(f"{run.card.name}: no arc from the level shifter's data pin")


def scan_reference_jobs(run):
    arc = shifter_arc(run)
    slew, load = delay.nominal(run)
    state = arc["side_states"][0]
    jobs = []
    for output_rising, inputs in delay.edges(run, arc):
        for input_rising in inputs:
            deck = run.bench.delay(arc, input_rising, output_rising, state, [(slew, load)])
            keys = ["delay", "t_first", "t_second", "window"] + [f"q_{name}" for name in run.rails]
            jobs.append((input_rising, output_rising,
                         run.job(f"scan reference {'rise' if input_rising else 'fall'}", deck, 1, keys)))
    return jobs


def scan_job(run, references):
    """references: {input rising: (output rising, equal-rail delay in s)}."""
    arc = shifter_arc(run)
    slew, load = delay.nominal(run)
    run.scan_plan = scans(run)
    run.scan_references = references
    bounds = {("rise" if rising else "fall"): pg.DELAY_LIMIT * delay for rising, (_, delay) in references.items()}
    settings = [dict(run.rails, **change) for _, steps in run.scan_plan for change in steps]
    keys = [f"{output}_{number}" for number in range(2 ** len(run.card.inputs)) for output in run.card.outputs]
    keys += [f"late_{edge}" for edge in ("rise", "fall")]
    keys += [f"{prefix}{output}" for output in run.card.outputs for prefix in ("lo_", "hi_")]
    deck = run.bench.rail_scan(arc, arc["side_states"][0], settings, slew, load, bounds)
    return run.job("rail scan", deck, len(settings), keys)


def scan_step(run, measured):
    """Whether one rail setting keeps the function and both delays within their bound, and why not."""
    why = []
    for number, vector in enumerate(logic.vectors(run.card.inputs)):
        for output in run.card.outputs:
            low, high = measured[f"lo_{output}"], measured[f"hi_{output}"]
            level = run.table[tuple(vector[name] for name in run.card.inputs)][output]
            if not pg.settled(measured[f"{output}_{number}"], level, low, high):
                why.append(f"{output} at {measured[f'{output}_{number}']:.3f} V for "
                           + " ".join(f"{k}={v}" for k, v in vector.items()))
    output = shifter_arc(run)["output"]
    low, high = measured[f"lo_{output}"], measured[f"hi_{output}"]
    attributes = run.header["attributes"]
    for input_rising, (output_rising, _) in run.scan_references.items():
        edge = "rise" if input_rising else "fall"
        share = (measured[f"late_{edge}"] - low) / (high - low)
        if output_rising and share < float(attributes["output_threshold_pct_rise"]) / 100:
            why.append(f"{output} has not risen past its threshold {pg.DELAY_LIMIT:g} times the equal-rail "
                       f"delay after the input's {edge}")
        if not output_rising and share > float(attributes["output_threshold_pct_fall"]) / 100:
            why.append(f"{output} has not fallen past its threshold {pg.DELAY_LIMIT:g} times the equal-rail "
                       f"delay after the input's {edge}")
    return not why, why


def apply_scans(run, values):
    index = 0
    found = {}
    for name, steps in run.scan_plan:
        rows = []
        for change in steps:
            passed, why = scan_step(run, values[index])
            rows.append({"rails": change, "volts": next(iter(change.values())), "pass": passed, "why": why})
            index += 1
        found[name] = {"steps": rows}
        if name != "range ends":
            lowest, failed = pg.lowest_working(rows)
            found[name].update({"lowest": lowest, "first_failing": failed})
    slew, load = delay.nominal(run)
    found["reference"] = {"slew": slew, "load": load, "delays": {
        ("rise" if rising else "fall"): delay for rising, (_, delay) in run.scan_references.items()}}
    run.result["pg"]["working_rails"] = found
