"""Verilog models with specify blocks, one set per rail family from its typical library."""

import json
import re
import statistics
from pathlib import Path

from .. import kit, logic, plan

GENERATOR = "scaline write (scaline/views/verilog.py)"
TIMESCALE = "`timescale 1ns / 1ps"
FANOUT = 4
PRECISION = 0.001          # ns, the precision of TIMESCALE


class VerilogError(Exception):
    pass


# model sets

def model_sets(the_plan=None):
    """(corner, flavour) of every model set: each rail family's typical corner, in every flavour it delivers."""
    return [(corner["name"], flavour) for corner in plan.typical_corners(the_plan).values()
            for flavour in corner.get("flavours", [])]


def library_path(build, corner, flavour):
    return Path(build) / "lib" / flavour / f"scaline_lpflow__{corner}__{flavour}.lib"


def set_folder(build, corner, flavour):
    return Path(build) / "verilog" / flavour / corner


def set_name(corner, flavour):
    return f"{corner} {flavour}"


def built_sets(build):
    """(corner, flavour) of every set of models under build/verilog, each with the library it came from."""
    build = Path(build)
    known = model_sets()
    found = []
    for folder in sorted(path for path in build.glob("verilog/*/*") if path.is_dir()):
        corner, flavour = folder.name, folder.parent.name
        if (corner, flavour) not in known:
            raise VerilogError(f"{folder} is no model set of the plan; sets are "
                               + ", ".join(f"{flavour}/{corner}" for corner, flavour in known))
        if not library_path(build, corner, flavour).is_file():
            raise VerilogError(f"{folder} has no library {library_path(build, corner, flavour)}")
        found.append((corner, flavour))
    if not found:
        raise VerilogError(f"no model set under {build / 'verilog'}; run scaline write")
    return found


# the written library

def _table(group, where):
    if not group.get_attributes("index_1"):
        raise VerilogError(f"{where}: {group.group_name} has no index_1")
    index_1 = kit._floats(group.get_attributes("index_1")[0])
    values = kit._matrix(group, "values")
    if group.get_attributes("index_2"):
        index_2 = kit._floats(group.get_attributes("index_2")[0])
        if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
            raise VerilogError(f"{where}: {group.group_name} has {len(values)} rows for {len(index_1)} by "
                               f"{len(index_2)} indices")
    else:
        index_2 = None
        values = [value for line in values for value in line]
        if len(values) != len(index_1):
            raise VerilogError(f"{where}: {group.group_name} has {len(values)} values for {len(index_1)} indices")
    return {"index_1": index_1, "index_2": index_2, "values": values}


def _vectors(group, where):
    """Every vector of an output_current group: {(slew, load): {"reference_time", "time", "current"}}."""
    found = {}
    for vector in group.get_groups("vector"):
        try:
            reference = float(vector.get("reference_time"))
            slew, load = (kit._floats(vector.get_attributes(key)[0]) for key in ("index_1", "index_2"))
            time = kit._floats(vector.get_attributes("index_3")[0])
            current = kit._floats(vector.get_attributes("values")[0])
        except (TypeError, ValueError, IndexError) as error:
            raise VerilogError(f"{where}: a vector of {group.group_name} cannot be read ({error!r})") from None
        if len(slew) != 1 or len(load) != 1 or len(time) != len(current) or len(time) < 2:
            raise VerilogError(f"{where}: a vector of {group.group_name} is not one slew, one load and a time "
                               "for each current")
        if (slew[0], load[0]) in found:
            raise VerilogError(f"{where}: {group.group_name} has two vectors at {slew[0]:g}, {load[0]:g}")
        found[(slew[0], load[0])] = {"reference_time": reference, "time": time, "current": current}
    if not found:
        raise VerilogError(f"{where}: {group.group_name} has no vector")
    return found


def read_timing(path, library=None):
    """Pins, arcs and constraints of every cell of a written library, in its own units (ns, pF).

    `library` is the file already parsed by liberty-parser, where the caller has it.
    """
    path = Path(path)
    library = kit.parse_liberty_file(path, VerilogError) if library is None else library
    if kit._text(library.get("time_unit")).lower() != "1ns":
        raise VerilogError(f"{path}: time unit {kit._text(library.get('time_unit'))} is not 1ns")
    scale, unit = library.get_attribute("capacitive_load_unit")
    if float(scale) != 1.0 or kit._text(unit).lower() != "pf":
        raise VerilogError(f"{path}: capacitive_load_unit is not 1 pf")
    found = {"path": str(path), "thresholds": {}, "cells": {}}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall"):
        if library.get(key) is None:
            raise VerilogError(f"{path}: no {key}")
        found["thresholds"][key] = float(library.get(key)) / 100
    for cell in library.get_groups("cell"):
        name = kit._text(cell.args[0])
        entry = {"pins": {}, "pg": {}, "arcs": [], "constraints": [], "latch": None}
        for pg in cell.get_groups("pg_pin"):
            entry["pg"][kit._text(pg.args[0])] = kit._text(pg.get("pg_type"))
        for latch in cell.get_groups("latch"):
            if entry["latch"] or latch.get("enable") is None or latch.get("data_in") is None:
                raise VerilogError(f"{path}: {name} has a latch group other than one with enable and data_in")
            entry["latch"] = {"enable": kit._text(latch.get("enable")), "data_in": kit._text(latch.get("data_in"))}
        for pin in cell.get_groups("pin"):
            pin_name = kit._text(pin.args[0])
            where = f"{path}: {name} pin {pin_name}"
            facts = {"direction": kit._text(pin.get("direction"))}
            if pin.get("function") is not None:
                facts["function"] = kit._text(pin.get("function"))
            if pin.get("power_down_function") is not None:
                facts["power_down_function"] = kit._text(pin.get("power_down_function"))
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if pin.get(key) is not None:
                    facts[key] = float(pin.get(key))
            entry["pins"][pin_name] = facts
            for timing in pin.get_groups("timing"):
                kind = kit._text(timing.get("timing_type") or "combinational")
                related = kit._text(timing.get("related_pin"))
                tables = {group.group_name: _table(group, f"{where} from {related}") for group in timing.groups
                          if not group.group_name.startswith("output_current_")}
                currents = {group.group_name: _vectors(group, f"{where} from {related}") for group in timing.groups
                            if group.group_name.startswith("output_current_")}
                if facts["direction"] == "output":
                    when = timing.get("when")
                    entry["arcs"].append({"output": pin_name, "related_pin": related, "timing_type": kind,
                                          "timing_sense": kit._text(timing.get("timing_sense")),
                                          "when": None if when is None else kit._text(when), "tables": tables,
                                          "currents": currents})
                else:
                    entry["constraints"].append({"pin": pin_name, "related_pin": related, "timing_type": kind,
                                                 "tables": tables})
        found["cells"][name] = entry
    if not found["cells"]:
        raise VerilogError(f"{path}: no cell")
    return found


# the documented entry

def typical_capacitance(timing):
    """The median capacitance of every input pin of the library, in pF."""
    values = [facts["capacitance"] for cell in timing["cells"].values() for facts in cell["pins"].values()
              if facts["direction"] == "input" and "capacitance" in facts]
    if not values:
        raise VerilogError(f"{timing['path']}: no input pin has a capacitance")
    return statistics.median(values)


def nearest(values, target):
    """The value nearest the target; of two at the same distance, the smaller."""
    if not values:
        raise VerilogError("an empty index has no nearest entry")
    return min(values, key=lambda value: (abs(value - target), value))


def kit_grid(header, cell, arc):
    """The kit's index_1 and index_2 of the cell_rise table of an arc."""
    pins = header["cells"].get(cell, {}).get("pins", {})
    grids = pins.get(arc["output"], {}).get("timing_grids", {}).get(arc["related_pin"], {})
    grid = grids.get("cell_rise") or grids.get("cell_fall")
    if not grid or "index_2" not in grid:
        raise VerilogError(f"the kit has no delay grid for {cell} {arc['related_pin']}->{arc['output']}")
    return grid["index_1"], grid["index_2"]


def delay_entry(header, cell, arc, typical):
    """The kit's smallest slew of the arc, and its load entry nearest FANOUT typical input capacitances."""
    slews, loads = kit_grid(header, cell, arc)
    return min(slews), nearest(loads, FANOUT * typical)


def constraint_entry(header, cell, constraint, table):
    """The kit's smallest related and constrained pin transitions of a constraint table."""
    kinds = header["cells"].get(cell, {}).get("pins", {}).get(constraint["pin"], {}).get("constraints", {})
    grid = kinds.get(constraint["timing_type"], {}).get("tables", {}).get(table)
    if not grid:
        raise VerilogError(f"the kit has no {constraint['timing_type']} {table} grid for {cell} {constraint['pin']}")
    return min(grid["index_1"]), (min(grid["index_2"]) if "index_2" in grid else None)


def _position(index, value, where):
    for number, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * max(abs(value), 1e-12):
            return number
    raise VerilogError(f"{where}: {value:g} is not an entry of the index {index}")


def value_at(table, first, second=None, where="table"):
    """A table's value at an entry that its indices hold exactly; nothing is interpolated."""
    row = _position(table["index_1"], first, where)
    if table["index_2"] is None:
        return table["values"][row]
    return table["values"][row][_position(table["index_2"], second, where)]


# models

def kit_header(build, corner):
    path = Path(build) / f"kit_header.{plan.corner(corner)['kit']}.json"
    if not path.is_file():
        raise VerilogError(f"no cached kit header {path}; characterise first")
    return json.loads(path.read_text())


def supply(pg_type):
    return "supply0" if pg_type in plan.GROUND_TYPES else "supply1"


def function_of(measured, output):
    """The output's function from the measured truth table, in Verilog."""
    truth = measured.get("truth", {})
    if "rows" not in truth:
        raise VerilogError(f"{measured['cell']}: no measured truth table")
    inputs = truth["inputs"]
    outputs = truth["outputs"]
    rows = [(dict(zip(inputs, row[:len(inputs)])), dict(zip(outputs, row[len(inputs):]))) for row in truth["rows"]]
    table = logic.table_from_rows(inputs, rows)
    return logic.Expression(logic.function_of(table, inputs, output)).verilog()


def latch_of(measured, output):
    """(enable, active level, data) from the measured transient sequences."""
    runs = [[(step["inputs"], step["outputs"]) for step in run] for run in measured.get("sequences", [])]
    if not runs:
        raise VerilogError(f"{measured['cell']}: no measured sequences")
    return logic.latch_of(measured["truth"]["inputs"], output, runs)


def _ns(value):
    return f"{value:.3f}"


def condition(when):
    return logic.Expression(when).verilog()


def specify_lines(cell, entry, header, typical, latch):
    lines = []
    for arc in entry["arcs"]:
        slew, load = delay_entry(header, cell, arc, typical)
        where = f"{cell} {arc['related_pin']}->{arc['output']}"
        rise = value_at(arc["tables"]["cell_rise"], slew, load, where)
        fall = value_at(arc["tables"]["cell_fall"], slew, load, where)
        delays = f"({_ns(rise)}, {_ns(fall)})"
        source, target = arc["related_pin"], arc["output"]
        if arc["timing_type"] == "combinational":
            # no polarity operator: it is informational, and Yosys reads +=> as += outside -specify mode
            path = f"({source} => {target})"
            prefix = f"if ({condition(arc['when'])}) " if arc["when"] else ""
            lines.append(f"{prefix}{path} = {delays};")
        elif arc["timing_type"] in ("rising_edge", "falling_edge") and latch:
            edge = "posedge" if arc["timing_type"] == "rising_edge" else "negedge"
            lines.append(f"({edge} {source} => ({target} +: {latch[2]})) = {delays};")
        else:
            raise VerilogError(f"{where}: no specify path is written for timing_type {arc['timing_type']}")
    checks = {}
    for constraint in entry["constraints"]:
        for table_name, table in constraint["tables"].items():
            first, second = constraint_entry(header, cell, constraint, table_name)
            value = value_at(table, first, second, f"{cell} {constraint['timing_type']} {table_name}")
            checks[(constraint["timing_type"], table_name)] = (constraint, value)
    # setup and hold come as pairs per data edge; $setuphold takes a negative limit, $hold does not
    for kind in ("rising", "falling"):
        for table_name, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
            setup = checks.pop((f"setup_{kind}", table_name), None)
            hold = checks.pop((f"hold_{kind}", table_name), None)
            if setup is None and hold is None:
                continue
            if setup is None or hold is None:
                raise VerilogError(f"{cell}: setup_{kind} and hold_{kind} {table_name} do not come in a pair")
            constraint = setup[0]
            reference = "posedge" if kind == "rising" else "negedge"
            lines.append(f"$setuphold({reference} {constraint['related_pin']}, {data_edge} {constraint['pin']}, "
                         f"{_ns(setup[1])}, {_ns(hold[1])}, notifier);")
    for (kind, table_name), (constraint, value) in sorted(checks.items()):
        if kind != "min_pulse_width":
            raise VerilogError(f"{cell}: no timing check is written for {kind}")
        edge = "posedge" if table_name == "rise_constraint" else "negedge"
        lines.append(f"$width({edge} {constraint['related_pin']}, {_ns(value)}, 0, notifier);")
    return lines


def power_down_of(measured, output):
    """The measured power_down_function of an output, in Verilog, and the rails that it names."""
    found = measured.get("pg", {}).get("power_down", {}).get(output, {}).get("function")
    if not found:
        raise VerilogError(f"{measured['cell']}: no measured power_down_function for {output}")
    expression = logic.Expression(found)
    return expression.verilog(), expression.variables()


def model(cell, entry, measured, ports, header, typical, library_name):
    """The text of one cell's model."""
    signals = [port for port in ports if port in entry["pins"]]
    powers = [port for port in ports if port in entry["pg"]]
    if sorted(signals + powers) != sorted(list(entry["pins"]) + list(entry["pg"])):
        raise VerilogError(f"{cell}: the kit's ports {ports} are not the library's pins and pg pins")
    if ports != signals + powers:
        raise VerilogError(f"{cell}: the kit's ports {ports} do not put every signal before the power pins")
    inputs = [pin for pin in signals if entry["pins"][pin]["direction"] == "input"]
    outputs = [pin for pin in signals if entry["pins"][pin]["direction"] == "output"]
    latch = None
    lines = [f"// Generated by {GENERATOR} from {library_name} and the measured truth table; not edited by hand.",
             TIMESCALE, "", "`celldefine", f"module {cell} ("]
    lines += [f"    {port}," for port in signals[:-1]] + [f"    {signals[-1]}"]
    lines += ["`ifdef USE_POWER_PINS", "    ,"] + [f"    {port}," for port in powers[:-1]]
    lines += [f"    {powers[-1]}", "`endif", ");", ""]
    for port in signals:
        lines.append(f"    {entry['pins'][port]['direction']} {port};")
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    input {port};" for port in powers]
    lines.append("`else")
    lines += [f"    {supply(entry['pg'][port])} {port};" for port in powers]
    lines += ["`endif", ""]

    lines.append("    // an input at z reads as x")
    lines += [f"    wire buf_{pin};" for pin in inputs] + [f"    buf (buf_{pin}, {pin});" for pin in inputs] + [""]

    lines += ["    // x while powered down, or while a rail of the power-down function is at x or z",
              "`ifdef USE_POWER_PINS"]
    for output in outputs:
        function, rails = power_down_of(measured, output)
        unknown = "{" + ", ".join(rails) + "}"
        lines.append(f"    wire power_down_{output} = ^{unknown} === 1'bx || ({function}) !== 1'b0;")
    lines.append("`else")
    lines += [f"    wire power_down_{output} = 1'b0;" for output in outputs]
    lines += ["`endif", ""]

    buffered = {pin: f"buf_{pin}" for pin in inputs}
    if "sequences" in measured:
        if len(outputs) != 1:
            raise VerilogError(f"{cell}: a latch with {len(outputs)} outputs is not built")
        output = outputs[0]
        latch = latch_of(measured, output)
        enable, active, data = latch
        lines += ["    reg stored;", "",
                  f"    always @({buffered[data]} or {buffered[enable]} or power_down_{output})",
                  f"        if (power_down_{output})",
                  "            stored <= 1'bx;",
                  f"        else if ({buffered[enable]} === 1'b{active})",
                  f"            stored <= {buffered[data]};",
                  "        // with the enable unknown, the level is kept only where D agrees with it",
                  f"        else if ({buffered[enable]} !== 1'b{1 - active} && {buffered[data]} !== stored)",
                  "            stored <= 1'bx;",
                  f"    assign {output} = stored;", ""]
    else:
        for output in outputs:
            function = renamed(function_of(measured, output), buffered)
            lines.append(f"    assign {output} = power_down_{output} ? 1'bx : {function};")
        lines.append("")

    lines.append("`ifndef FUNCTIONAL")
    if latch:
        lines += ["    reg notifier;", "", "    always @(notifier)", "        stored <= 1'bx;", ""]
    lines += ["    specify"] + [f"        {line}" for line in specify_lines(cell, entry, header, typical, latch)]
    lines += ["    endspecify", "`endif", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def renamed(text, names):
    """A Verilog expression with each whole identifier of `names` replaced."""
    return re.sub(r"\b[A-Za-z_][A-Za-z0-9_]*\b", lambda found: names.get(found[0], found[0]), text)


def write_models(build, root, corner, flavour):
    """A model of every cell of one family's typical library into its set folder. Returns the paths written."""
    build = Path(build)
    path = library_path(build, corner, flavour)
    timing = read_timing(path)
    header = kit_header(build, corner)
    typical = typical_capacitance(timing)
    out = set_folder(build, corner, flavour)
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("*.v"):
        stale.unlink()
    written = []
    for cell, entry in timing["cells"].items():
        measure = build / "measure" / corner / flavour / f"{cell}.json"
        if not measure.is_file():
            raise VerilogError(f"{measure} is missing; the model's function comes from it")
        text = model(cell, entry, json.loads(measure.read_text()), kit.verilog_ports(root, cell), header,
                     typical, path.name)
        target = out / f"{cell}.v"
        target.write_text(text)
        written.append(target)
    return written


def write_sets(build, root, flavour):
    """Every model set of a flavour whose typical library is built. Returns the paths written."""
    written = []
    for corner, kind in model_sets():
        if kind == flavour and library_path(build, corner, flavour).is_file():
            written += write_models(build, root, corner, flavour)
    return written
