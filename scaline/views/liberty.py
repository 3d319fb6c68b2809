"""Liberty from the cached measurements: liberty-parser groups, written in the kit's layout."""

import json
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .. import limits as output_limits, plan, units
from ..cards import load as load_card

GENERATOR = "scaline write (scaline/views/liberty.py)"


def quoted(text):
    return EscapedString(text)


def number(value):
    return float(f"{value:.10g}")


def row(values, digits=10):
    return quoted(", ".join(f"{value:.{digits}g}" for value in values))


def table(kind, template, index_1, index_2=None, values=None):
    group = Group(kind, args=[quoted(template)])
    group.attributes.append(Attribute("index_1", [row(index_1)]))
    if index_2 is not None:
        group.attributes.append(Attribute("index_2", [row(index_2)]))
        group.attributes.append(Attribute("values", [row(line) for line in values]))
    else:
        group.attributes.append(Attribute("values", [row(values)]))
    return group


def vectors(kind, template, entry, header):
    """output_current_rise or output_current_fall: one vector a written slew and load, in the library's units;
    six digits resolve 1 fs at 1 ns. A measurement cached before the currents were recorded gives None, and
    scaline waveforms fails on a library without them."""
    if entry.get("current") is None:
        return None
    seconds, amperes = units.time_scale(header), units.current_scale(header)
    group = Group(kind, args=[])
    for slew, line in zip(entry["index_1"], entry["current"]):
        for load, vector in zip(entry["index_2"], line):
            if vector is None:
                raise LibertyError(f"{entry['related_pin']}->{entry['output']} {entry['edge']}: no output current "
                                   f"was recorded at {slew:g}, {load:g}; characterise again")
            item = Group("vector", args=[quoted(template)])
            item.attributes += [Attribute("reference_time", number(vector["reference_time"] / seconds)),
                                Attribute("index_1", [row([slew])]), Attribute("index_2", [row([load])]),
                                Attribute("index_3", [row([time / seconds for time in vector["time"]], 6)]),
                                Attribute("values", [row([current / amperes for current in vector["current"]], 6)])]
            group.groups.append(item)
    return group


# text

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.10g}"
    return str(value)


def format_group(group, indent="    ", depth=0):
    pad = indent * depth
    inner = indent * (depth + 1)
    args = ", ".join(_value(arg) for arg in group.args)
    lines = [f"{pad}{group.group_name} ({args}) {{"]
    for define in group.defines:
        lines.append(f'{inner}define ({define.attribute_name}, {define.group_name}, {define.attribute_type});')
    for attribute in group.attributes:
        if isinstance(attribute.value, list):
            items = [_value(item) for item in attribute.value]
            if len(items) > 1 and attribute.name == "values":
                joined = (", \\\n" + inner + indent).join(items)
                lines.append(f"{inner}{attribute.name} ({joined});")
            else:
                lines.append(f"{inner}{attribute.name} ({', '.join(items)});")
        else:
            lines.append(f"{inner}{attribute.name} : {_value(attribute.value)};")
    for child in group.groups:
        lines += format_group(child, indent, depth + 1)
    lines.append(f"{pad}}}")
    return lines


# header

STRING_ATTRIBUTES = {"delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                     "pulling_resistance_unit", "default_operating_conditions", "driver_model",
                     "in_place_swap_mode"}
VOLTAGE_DEPENDENT = {"nom_voltage", "nom_temperature", "default_operating_conditions"}


def library_group(name, header, corner, rails):
    library = Group("library", args=[quoted(name)])
    attributes = library.attributes
    attributes.append(Attribute("technology", [quoted("cmos")]))
    for key, value in header["attributes"].items():
        if key in VOLTAGE_DEPENDENT:
            continue
        attributes.append(Attribute(key, quoted(value) if key in STRING_ATTRIBUTES else number(float(value))))
    scale, unit = header["capacitive_load_unit"]
    attributes.append(Attribute("capacitive_load_unit", [number(scale), quoted(unit)]))
    attributes.append(Attribute("nom_voltage", number(corner["vpwr"])))
    attributes.append(Attribute("nom_temperature", number(corner["temp"])))
    attributes.append(Attribute("default_operating_conditions", quoted(corner["name"])))
    for rail, volts in sorted(rails.items()):
        attributes.append(Attribute("voltage_map", [quoted(rail), number(volts)]))
    # OpenSTA's prima takes the supply of the output current's waveforms from VDD
    attributes.append(Attribute("voltage_map", [quoted("VDD"), number(corner["vpwr"])]))

    conditions = Group("operating_conditions", args=[quoted(corner["name"])])
    conditions.attributes += [Attribute("voltage", number(corner["vpwr"])),
                              Attribute("process", number(float(header["operating_conditions"].get("process", 1.0)))),
                              Attribute("temperature", number(corner["temp"])),
                              Attribute("tree_type", quoted(str(header["operating_conditions"].get("tree_type",
                                                                                                   "balanced_tree"))))]
    library.groups.append(conditions)

    for template in header["templates"]:
        group = Group(template["kind"], args=[quoted(template["name"])])
        for key, value in template.items():
            if key.startswith("variable"):
                group.attributes.append(Attribute(key, quoted(value)))
        for key, value in template.items():
            if key.startswith("index"):
                group.attributes.append(Attribute(key, [row(value)]))
        library.groups.append(group)

    waveform = header["driver_waveform"]
    group = Group("normalized_driver_waveform", args=[quoted(waveform["template"])])
    group.attributes += [Attribute("index_1", [row(waveform["index_1"])]),
                         Attribute("index_2", [row(waveform["index_2"])]),
                         Attribute("driver_waveform_name", quoted(waveform["name"])),
                         Attribute("values", [row(line) for line in waveform["values"]])]
    library.groups.append(group)
    return library


# template kind and index variables by table group
TEMPLATE_VARIABLES = {
    "rise_power": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "fall_power": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "rise_constraint": ("lu_table_template", ("related_pin_transition", "constrained_pin_transition")),
    "fall_constraint": ("lu_table_template", ("related_pin_transition", "constrained_pin_transition")),
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
}


CURRENT_TEMPLATE = "ccs_template"


def current_template():
    """The one template of every output current vector; each vector gives its own indexes."""
    template = Group("output_current_template", args=[quoted(CURRENT_TEMPLATE)])
    template.attributes += [Attribute("variable_1", quoted("input_net_transition")),
                            Attribute("variable_2", quoted("total_output_net_capacitance")),
                            Attribute("variable_3", quoted("time"))]
    return template


def add_templates(library, cells):
    """Templates for every table shape the cells use, named by kind and size."""
    have = {group.args[0].value for group in library.groups if group.group_name.endswith("template")}
    for cell in cells:
        for pin in cell.get_groups("pin"):
            for group in pin.groups:
                for tab in group.groups:
                    if tab.group_name.startswith("output_current_"):
                        if CURRENT_TEMPLATE not in have:
                            first_cell = next((index for index, group in enumerate(library.groups)
                                               if group.group_name == "cell"), len(library.groups))
                            library.groups.insert(first_cell, current_template())
                            have.add(CURRENT_TEMPLATE)
                        continue
                    name = tab.args[0].value
                    if name in have:
                        continue
                    sizes = [len(str(tab.get_attributes(key)[0][0]).split(","))
                             for key in ("index_1", "index_2") if tab.get_attributes(key)]
                    kind, variables = TEMPLATE_VARIABLES.get(tab.group_name, TEMPLATE_VARIABLES["delay"])
                    template = Group(kind, args=[quoted(name)])
                    for number_index, variable in enumerate(variables[:len(sizes)], start=1):
                        template.attributes.append(Attribute(f"variable_{number_index}", quoted(variable)))
                    for number_index, size in enumerate(sizes, start=1):
                        template.attributes.append(Attribute(f"index_{number_index}",
                                                             [quoted(", ".join(str(k) for k in range(1, size + 1)))]))
                    first_cell = next((index for index, group in enumerate(library.groups)
                                       if group.group_name == "cell"), len(library.groups))
                    library.groups.insert(first_cell, template)
                    have.add(name)


# cells

def output_function(card, output):
    return card.functions[output]


def arc_sense(card, arc):
    return arc["timing_sense"]


class LibertyError(Exception):
    pass


def voltage_ranges(card, kit_cell, rails):
    """A level shifter's input and output voltage ranges from the kit, checked to hold the corner's rails."""
    ranges = []
    checks = (("input_voltage_range", card.input_rail()),
              ("output_voltage_range", card.rail_of(card.outputs[0])))
    for key, rail in checks:
        bounds = kit_cell.get(key)
        if bounds is None:
            raise LibertyError(f"{card.name}: the kit gives no {key}")
        low, high = bounds
        if not low <= rails[rail] <= high:
            raise LibertyError(f"{card.name}: {key} {low:g} to {high:g} V leaves out {rail} at {rails[rail]:g} V")
        ranges.append(Attribute(key, [number(low), number(high)]))
    return ranges


def written_limits(result, card, output, entries):
    """max_capacitance as measured by the output limits step, and the kit's max_transition; both are judged
    again on the tables that are written, and a load past the limit stops the writer."""
    measured = result.get("limits", {}).get(output)
    if measured is None:
        raise LibertyError(f"{card.name} at {result['corner']}: no measured output limits for {output}; "
                           f"characterise again")
    try:
        over = [row for row in output_limits.judge(entries, measured["max_capacitance"], measured["max_transition"])
                if row["over"]]
    except output_limits.LimitError as error:
        raise LibertyError(f"{card.name} at {result['corner']}: {output}: {error}") from None
    if over:
        raise LibertyError(f"{card.name} at {result['corner']}: {output} at max_capacitance "
                           f"{measured['max_capacitance']:g} passes max_transition {measured['max_transition']:g} "
                           f"in {over[0]['related_pin']} {over[0]['edge']} ({over[0]['slew']:g})")
    return {"max_capacitance": measured["max_capacitance"], "max_transition": measured["max_transition"]}


def cell_group(result, card, header):
    kit_cell = header["cells"][card.name]
    pg = result.get("pg")
    if not pg or "bindings" not in pg or "power_down" not in pg:
        raise LibertyError(f"{card.name} at {result['corner']}: no measured rail bindings or power-down runs; "
                           "characterise again")
    card.bind(pg["bindings"])
    cell = Group("cell", args=[quoted(card.name)])
    attributes = cell.attributes
    attributes.append(Attribute("area", number(kit_cell["area"])))
    attributes.append(Attribute("cell_footprint", quoted(kit_cell["cell_footprint"])))
    if card.level_shifter:
        attributes += voltage_ranges(card, kit_cell, result["rails"])
    waveform = header["driver_waveform"]["name"]
    if waveform:
        attributes.append(Attribute("driver_waveform_rise", quoted(waveform)))
        attributes.append(Attribute("driver_waveform_fall", quoted(waveform)))
    if card.cell_class == "isolation":
        attributes.append(Attribute("is_isolation_cell", quoted("true")))
    if card.latch:
        latch = Group("latch", args=[quoted(card.latch["state"]), quoted(card.latch["state_inverted"])])
        latch.attributes += [Attribute("enable", quoted(card.latch["enable"])),
                             Attribute("data_in", quoted(card.latch["data_in"]))]
        cell.groups.append(latch)
    if card.level_shifter:
        attributes.append(Attribute("is_level_shifter", quoted("true")))
        attributes.append(Attribute("level_shifter_type", quoted(card.level_shifter["type"])))
    power = units.power_scale(header)
    totals = [sum(state["power"].values()) for state in result["leakage"]]
    attributes.append(Attribute("cell_leakage_power", number(sum(totals) / len(totals) / power)))

    for name, entry in card.pg_pins.items():
        group = Group("pg_pin", args=[quoted(name)])
        group.attributes += [Attribute("pg_type", quoted(entry["pg_type"])),
                             Attribute("voltage_name", quoted(entry["voltage_name"]))]
        if entry["pg_type"] in ("nwell", "pwell"):
            group.attributes.append(Attribute("physical_connection", quoted("device_layer")))
        if "related_bias_pin" in entry:
            group.attributes.append(Attribute("related_bias_pin", quoted(entry["related_bias_pin"])))
        cell.groups.append(group)

    for state in result["leakage"]:
        for rail, watts in state["power"].items():
            group = Group("leakage_power", args=[])
            group.attributes += [Attribute("value", number(watts / power)),
                                 Attribute("when", quoted(state["when"])),
                                 Attribute("related_pg_pin", quoted(rail))]
            cell.groups.append(group)

    capacitance = result["capacitance"]["pins"]
    enable = card.enable["pin"] if card.enable else None
    for pin in card.inputs:
        group = Group("pin", args=[quoted(pin)])
        entry = capacitance[pin]
        group.attributes += [
            Attribute("direction", quoted("input")),
            Attribute("capacitance", number(units.capacitance(max(entry["rise"], entry["fall"]), header))),
            Attribute("rise_capacitance", number(units.capacitance(entry["rise"], header))),
            Attribute("fall_capacitance", number(units.capacitance(entry["fall"], header))),
            Attribute("related_power_pin", quoted(card.rail_of(pin))),
            Attribute("related_ground_pin", quoted(card.ground_of(pin))),
        ]
        if kit_cell["pins"].get(pin, {}).get("max_transition") is not None:
            group.attributes.append(Attribute("max_transition", number(kit_cell["pins"][pin]["max_transition"])))
        if card.pins[pin].get("clock"):
            group.attributes.append(Attribute("clock", quoted("true")))
        if "input_signal_level" in card.pins[pin]:
            group.attributes.append(Attribute("input_signal_level", quoted(card.pins[pin]["input_signal_level"])))
        if card.pins[pin].get("level_shifter_data_pin"):
            group.attributes.append(Attribute("level_shifter_data_pin", quoted("true")))
        if card.cell_class == "isolation":
            if pin == enable:
                group.attributes.append(Attribute("isolation_cell_enable_pin", quoted("true")))
            elif card.pins[pin].get("isolation") == "data":
                group.attributes.append(Attribute("isolation_cell_data_pin", quoted("true")))
        for hidden in result.get("input_energy", {}).get(pin, []):
            power_group = Group("internal_power", args=[])
            if hidden["when"]:
                power_group.attributes.append(Attribute("when", quoted(hidden["when"])))
            size = len(hidden["index_1"])
            power_group.groups += [
                table("rise_power", f"energy_{size}", hidden["index_1"],
                      values=[units.energy(value, header) for value in hidden["rise"]]),
                table("fall_power", f"energy_{size}", hidden["index_1"],
                      values=[units.energy(value, header) for value in hidden["fall"]]),
            ]
            group.groups.append(power_group)
        for constraint in result.get("constraints", []):
            if constraint["pin"] != pin:
                continue
            timing = Group("timing", args=[])
            timing.attributes += [Attribute("related_pin", quoted(constraint["related_pin"])),
                                  Attribute("timing_type", quoted(constraint["timing_type"]))]
            for kind, entry in sorted(constraint["tables"].items()):
                if "index_2" in entry:
                    shape = f"constraint_{len(entry['index_1'])}x{len(entry['index_2'])}"
                    timing.groups.append(table(kind, shape, entry["index_1"], entry["index_2"], entry["values"]))
                else:
                    timing.groups.append(table(kind, f"constraint_{len(entry['index_1'])}", entry["index_1"],
                                               values=entry["values"]))
            group.groups.append(timing)
        cell.groups.append(group)

    for output in card.outputs:
        group = Group("pin", args=[quoted(output)])
        group.attributes += [Attribute("direction", quoted("output")),
                             Attribute("function", quoted(output_function(card, output))),
                             Attribute("power_down_function", quoted(pg["power_down"][output]["function"])),
                             Attribute("related_power_pin", quoted(card.rail_of(output))),
                             Attribute("related_ground_pin", quoted(card.ground_of(output)))]
        if "output_signal_level" in card.pins[output]:
            group.attributes.append(Attribute("output_signal_level",
                                              quoted(card.pins[output]["output_signal_level"])))
        entries = [entry for entry in result["timing"] if entry["output"] == output]
        for key, value in written_limits(result, card, output, entries).items():
            group.attributes.append(Attribute(key, number(value)))
        for related in dict.fromkeys(entry["related_pin"] for entry in entries):
            edges = {entry["edge"]: entry for entry in entries if entry["related_pin"] == related}
            arc = edges["rise"]
            timing = Group("timing", args=[])
            timing.attributes += [Attribute("related_pin", quoted(related)),
                                  Attribute("timing_sense", quoted(arc_sense(card, arc))),
                                  Attribute("timing_type", quoted(arc["timing_type"]))]
            if arc["when"]:
                timing.attributes += [Attribute("when", quoted(arc["when"])),
                                      Attribute("sdf_cond", quoted(arc["when"]))]
            energy = Group("internal_power", args=[])
            energy.attributes.append(Attribute("related_pin", quoted(related)))
            if arc["when"]:
                energy.attributes.append(Attribute("when", quoted(arc["when"])))
            for edge in ("rise", "fall"):
                entry = edges[edge]
                shape = f"{len(entry['index_1'])}x{len(entry['index_2'])}"
                timing.groups += [
                    table(f"cell_{edge}", f"delay_{shape}", entry["index_1"], entry["index_2"], entry["delay"]),
                    table(f"{edge}_transition", f"delay_{shape}", entry["index_1"], entry["index_2"], entry["slew"]),
                ]
                currents = vectors(f"output_current_{edge}", CURRENT_TEMPLATE, entry, header)
                if currents is not None:
                    timing.groups.append(currents)
                energy.groups.append(table(f"{edge}_power", f"energy_{shape}", entry["index_1"], entry["index_2"],
                                           [[units.energy(value, header) for value in line]
                                            for line in entry["energy"]]))
            group.groups.append(energy)
            group.groups.append(timing)
        cell.groups.append(group)
    return cell


NETLISTS = {"plain": "the kit's netlists", "extracted": "the kit's layouts extracted by Magic (capacitance only)"}


def render(library, flavour):
    return f"/* Generated by {GENERATOR} from ngspice measurements of {NETLISTS[flavour]}; not edited by hand. */\n" \
        + "\n".join(format_group(library)) + "\n"


def library_name(corner, flavour):
    return f"scaline_lpflow__{corner}__{flavour}"


def write(build, cells_dir, flavour="plain", corners=None, stream=None):
    """Every Liberty file of a flavour from build/measure, without simulating. Returns the paths written."""
    from .. import kit

    build = Path(build)
    measure = build / "measure"
    written = []
    corner_dirs = sorted(path for path in measure.glob("*") if (path / flavour).is_dir())
    the_plan = plan.load()
    for corner_dir in corner_dirs:
        if corners and corner_dir.name not in corners:
            continue
        corner = plan.corner(corner_dir.name, the_plan)
        header_path = build / f"kit_header.{corner['kit']}.json"
        if not header_path.is_file():
            raise kit.KitError(f"no cached kit header {header_path}; characterise first")
        header = json.loads(header_path.read_text())
        results = [json.loads(path.read_text()) for path in sorted((corner_dir / flavour).glob("*.json"))]
        passed = [result for result in results if result["status"] == "pass"]
        for result in results:
            if result["status"] != "pass" and stream:
                print(f"{result['cell']} left out at {corner['name']}: {result['status']}", file=stream)
        if not passed:
            continue
        cards = {result["cell"]: load_card(cells_dir, result["cell"]) for result in passed}
        rails = {}
        for result in passed:
            rails.update(result["rails"])
        cells = [cell_group(result, cards[result["cell"]], header) for result in passed]
        out = build / "lib" / flavour
        library = library_group(library_name(corner["name"], flavour), header, corner, rails)
        library.groups += cells
        add_templates(library, cells)
        path = out / f"{library_name(corner['name'], flavour)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render(library, flavour))
        written.append(path)
        for cell, result in zip(cells, passed):
            # a name of its own, because OpenSTA warns when a second library of one name is read
            own_name = f"{library_name(corner['name'], flavour)}__{result['cell'].removeprefix('sky130_fd_sc_hd__')}"
            single = library_group(own_name, header, corner, result["rails"])
            single.groups.append(cell)
            add_templates(single, [cell])
            path = out / "cells" / corner["name"] / f"{result['cell']}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(render(single, flavour))
            written.append(path)
    return written
