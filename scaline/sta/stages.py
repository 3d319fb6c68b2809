"""ngspice references of the crossing design's stages: each driver into its net and into a lumped load."""

from pathlib import Path

from .. import decks, logic, netlist, plan, spice
from ..cards import load as load_card
from ..checks import power
from .design import network

SETTINGS = {"gmin": 1e-12, "reltol": 1e-4}
STEP = 1e-12               # largest time step (s)
LEVELS = ("low", "mid", "high")


class StageError(Exception):
    pass


def node_name(terminal, driver, output):
    """ngspice's node of a point of a net: the driver's output pin, a load pin, a port or an inner node."""
    if terminal == driver:
        return output.lower()
    if "/" in terminal:
        return "load_" + terminal.replace("/", "_").lower()
    if ":" in terminal:
        return "n_" + terminal.replace(":", "_").lower()
    return "port_" + terminal.lower()


def thresholds(parsed, where):
    """Delay and slew thresholds (shares of the swing) and the slew derate of a parsed library."""
    found = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        if parsed.get(key) is None:
            raise StageError(f"{where}: no {key}")
        found[key] = float(parsed.get(key)) / 100
    if parsed.get("slew_derate_from_library") is None:
        raise StageError(f"{where}: no slew_derate_from_library")
    found["derate"] = float(parsed.get("slew_derate_from_library"))
    return found


def cases_for(card, timing_entry, stage):
    """The side states and input edge of one OpenSTA arc edge, as the power check builds them."""
    arc = next((arc for arc in timing_entry["arcs"]
                if arc["related_pin"] == stage["from"] and arc["output"] == stage["to"]), None)
    if arc is None:
        raise StageError(f"{stage['instance']}: {card.name} has no arc {stage['from']} to {stage['to']}")
    function = None if card.latch else logic.Expression(timing_entry["pins"][stage["to"]]["function"])
    entry = {"related_pin": stage["from"], "output": stage["to"], "edge": stage["to_edge"], "when": arc["when"],
             "sense": arc["timing_sense"], "slew": stage["slew"] * 1e-9, "load": stage["load"] * 1e-12}
    cases = [case for case in power.energy_cases(card, entry, function)
             if case["rising"] == (stage["from_edge"] == "rise")]
    if not cases:
        raise StageError(f"{stage['instance']}: no side state gives {stage['from']} {stage['from_edge']} to "
                         f"{stage['to']} {stage['to_edge']}")
    return cases


def stage_deck(card, library, cell, limits, root, corner, netlist_path, ports, net, points):
    """One driver instance at one corner: every point a case at one input slew, into the net's RC network
    and, on a second copy of the driver, into its lumped load."""
    output = net["output"]
    fields = decks.library_header(f"{card.name} stage reference", root, corner, library, cell, netlist_path, ports,
                                  SETTINGS)
    fields["instance"] = net["instance"]
    fields["corner"] = corner["name"]
    lumped_node = f"{output.lower()}_lumped"
    fields["lumped_ports"] = " ".join(lumped_node if port == output else port.lower() for port in ports)
    fields["lumped_node"] = lumped_node
    fields["input"] = [{"node": pin.lower()} for pin in card.inputs]

    driver = net["driver"]

    def name(point):
        return node_name(point, driver, output)

    fields["resistor"] = [{"number": number, "first": name(first), "second": name(second), "ohms": f"{ohms:.6g}"}
                          for number, (first, second, ohms) in enumerate(net["resistors"], start=1)]
    fields["capacitor"] = [{"number": number, "node": name(point), "farads": f"{farads:.6g}"}
                           for number, (point, farads) in enumerate(net["capacitors"], start=1)]
    fields["receiver"] = [{"number": number, "node": name(load)} for number, load in enumerate(net["loads"], start=1)]

    nodes = [("driver", output.lower()), ("lumped", lumped_node)]
    nodes += [(load, name(load)) for load in net["loads"]]
    volts_out = power.volts_of(library, cell, output)
    entries = []
    for index, (stage, case) in enumerate(points):
        found, start, stop = power.waveforms(card, library, cell, dict(case, load=max(
            stage["load"] * 1e-12, net["farads"])))
        edge_in = "rise" if case["rising"] else "fall"
        edge_out = stage["to_edge"]
        level_in = limits[f"input_threshold_pct_{edge_in}"] * power.volts_of(library, cell, stage["from"])
        shares = {"low": limits[f"slew_lower_threshold_pct_{edge_out}"],
                  "mid": limits[f"output_threshold_pct_{edge_out}"],
                  "high": limits[f"slew_upper_threshold_pct_{edge_out}"]}
        crossings, names = [], []
        for number, (_, node) in enumerate(nodes):
            for level in LEVELS:
                key = f"t_{number}_{level}"
                crossings.append({"name": key, "node": node, "level": f"{shares[level] * volts_out:.6g}"})
                names.append(f"{key}=$&{key}")
        entries.append({
            "index": index, "pin": stage["from"].lower(), "level_in": f"{level_in:.6g}", "edge_in": edge_in,
            "edge_out": edge_out, "step": f"{STEP:.6g}", "stop": f"{stop:.6g}", "start": f"{start:.6g}",
            "lumped": f"{stage['load'] * 1e-12:.6g}",
            "wave": [{"node": pin.lower(), "values": power.pwl_values(levels, stop + 1e-9)}
                     for pin, levels in found.items()],
            "pin_load": [{"number": number, "farads": f"{farads:.6g}"}
                         for number, farads in enumerate(net["pin_farads"][edge_out], start=1)],
            "crossing": crossings, "names": " ".join(names)})
    fields["point"] = entries
    keys = ["t_input"] + [f"t_{number}_{level}" for number in range(len(nodes)) for level in LEVELS]
    return decks.fill("stage", fields), nodes, keys


def figures(measured, nodes, limits, edge):
    """Delays and slews in ns from one point's crossing times: the gate delay and slew at the driver's pin
    in the net and into the lumped load, and the wire delay and slew at each load pin."""
    derate = limits["derate"]

    def at(number, level):
        return measured[f"t_{number}_{level}"]

    def slew(number):
        return abs(at(number, "high") - at(number, "low")) / derate * 1e9

    found = {"gate": (at(0, "mid") - measured["t_input"]) * 1e9, "slew": slew(0),
             "lumped_gate": (at(1, "mid") - measured["t_input"]) * 1e9, "lumped_slew": slew(1),
             "wires": {}, "load_slews": {}}
    for number, (load, _) in enumerate(nodes[2:], start=2):
        found["wires"][load] = (at(number, "mid") - at(0, "mid")) * 1e9
        found["load_slews"][load] = slew(number)
    if found["gate"] <= 0 or found["lumped_gate"] <= 0:
        raise StageError(f"a gate delay of {found['gate']:g} ns in the net and {found['lumped_gate']:g} ns lumped "
                         f"on the {edge} edge: the output moved before the input")
    return found


def simulate(stages, design, wires, metal, sides, build, root, cells_dir, workers, stream=None):
    """Simulate every stage; each stage is a dict of side, instance, from, to, from_edge, to_edge, slew (ns)
    and load (pF, the lumped load), and gains "reference": the figures of its slowest case.

    `sides` holds, per side, "corner" (of each cell), "flavour", "libraries" (power.read_library of each
    cell's file), "timings" (read_timing of each cell's file) and "limits" (thresholds of each cell's file).
    """
    build = Path(build)
    jobs, plans = [], []
    groups, same = {}, {}
    # calculators that print one input slew and load share one simulation
    for stage in stages:
        key = tuple(stage[name] for name in ("side", "instance", "from", "to", "from_edge", "to_edge", "slew", "load"))
        same.setdefault(key, []).append(stage)
    for first, *_ in same.values():
        groups.setdefault((first["side"], first["instance"]), []).append(first)
    for (side, instance), chosen in groups.items():
        cell_name, connections = design["instances"][instance]
        card = load_card(cells_dir, cell_name)
        facts = sides[side]
        corner = plan.corner(facts["corner"][cell_name])
        library = facts["libraries"][cell_name]
        cell = library["cells"][cell_name]
        timing = facts["timings"][cell_name]["cells"][cell_name]
        output = chosen[0]["to"]
        net_name = connections[output]
        net = design["nets"][net_name]
        terminals = {net["driver"], *net["loads"]}
        resistors, capacitors = network(net_name, wires[net_name], metal, terminals)
        pin_farads = {}
        for edge in ("rise", "fall"):
            values = []
            for load in net["loads"]:
                if "/" in load:
                    receiver, pin = load.split("/")
                    receiver_cell = design["instances"][receiver][0]
                    pins = facts["timings"][receiver_cell]["cells"][receiver_cell]["pins"][pin]
                    values.append(pins.get(f"{edge}_capacitance", pins.get("capacitance")) * 1e-12)
                else:
                    values.append(facts["port_loads"][load] * 1e-12)
            pin_farads[edge] = values
        facts_net = {"instance": instance, "driver": f"{instance}/{output}", "output": output, "loads": net["loads"],
                     "resistors": resistors, "capacitors": capacitors, "pin_farads": pin_farads,
                     "farads": sum(farads for _, farads in capacitors) + max(sum(pin_farads["rise"]),
                                                                             sum(pin_farads["fall"]))}
        if any(stage["to"] != output for stage in chosen):
            raise StageError(f"{instance} drives more than one output")
        points = []
        for stage in chosen:
            cases = cases_for(card, timing, stage)
            points += [(stage, case) for case in cases]
        folder = build / "crossing" / "run" / side / instance
        ports, netlist_path = netlist.prepare(card, root, corner["process"], folder / "netlist", facts["flavour"],
                                              build)
        deck, nodes, keys = stage_deck(card, library, cell, facts["limits"][cell_name], root, corner, netlist_path,
                                       ports, facts_net, points)
        jobs.append(spice.Job(f"{instance} stage reference {side}", folder / "stage", deck, len(points), keys))
        plans.append((points, nodes, facts["limits"][cell_name]))

    for (points, nodes, limits), measured in zip(plans, spice.run_all(jobs, workers, "stage references", stream)):
        for (stage, case), values in zip(points, measured):
            found = figures(values, nodes, limits, stage["to_edge"])
            found["state"] = case["state"]
            # an arc of several side states is timed at its slowest, as its table is
            if "reference" not in stage or found["lumped_gate"] > stage["reference"]["lumped_gate"]:
                stage["reference"] = found
    for first, *others in same.values():
        for stage in others:
            stage["reference"] = first["reference"]
    return stages
