"""Verilog models with specify blocks, one set per rail family from its typical library, and their checks."""

import json
import re
import statistics
from pathlib import Path

from . import behaviour, check, kit, logic, netlist, plan, spice
from .behaviour import SETTLE, TIMESCALE
from .cards import load as load_card

GENERATOR = "scaline write (scaline/verilog.py)"
FANOUT = 4
PRECISION = 0.001          # ns, the precision of TIMESCALE
PLAYBACK_SHARE = 0.05
PLAYBACK_FLOOR = 0.002     # ns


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
            if pin.get("capacitance") is not None:
                facts["capacitance"] = float(pin.get("capacitance"))
            entry["pins"][pin_name] = facts
            for timing in pin.get_groups("timing"):
                kind = kit._text(timing.get("timing_type") or "combinational")
                related = kit._text(timing.get("related_pin"))
                tables = {group.group_name: _table(group, f"{where} from {related}") for group in timing.groups}
                if facts["direction"] == "output":
                    when = timing.get("when")
                    entry["arcs"].append({"output": pin_name, "related_pin": related, "timing_type": kind,
                                          "timing_sense": kit._text(timing.get("timing_sense")),
                                          "when": None if when is None else kit._text(when), "tables": tables})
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


# paths and their expected delays

def arc_entries(cell, entry, header, typical):
    """Every path and output edge of a cell, with the documented entry and the Liberty delay there."""
    found = []
    for arc in entry["arcs"]:
        slew, load = delay_entry(header, cell, arc, typical)
        for edge in ("rise", "fall"):
            table = arc["tables"].get(f"cell_{edge}")
            if table is None:
                raise VerilogError(f"{cell} {arc['related_pin']}->{arc['output']}: no cell_{edge}")
            found.append({"cell": cell, "related_pin": arc["related_pin"], "output": arc["output"], "edge": edge,
                          "when": arc["when"], "sense": arc["timing_sense"], "timing_type": arc["timing_type"],
                          "slew": slew, "load": load,
                          "liberty": value_at(table, slew, load, f"{cell} {arc['related_pin']}->{arc['output']}")})
    return found


def cases_of(card, entry, path):
    """Side states and input edges that give a path's output edge (scaline/check.py picks them the same way)."""
    function = None if card.latch else logic.Expression(entry["pins"][path["output"]]["function"])
    return check.energy_cases(card, {**path, "slew": path["slew"] * 1e-9, "load": path["load"] * 1e-12}, function)


# Icarus

def testbench(cell, entry, ports, steps):
    """A testbench that runs every case and prints each output edge's delay in ns."""
    signals = [port for port in ports if port in entry["pins"]]
    inputs = [pin for pin in signals if entry["pins"][pin]["direction"] == "input"]
    outputs = [pin for pin in signals if entry["pins"][pin]["direction"] == "output"]
    lines = [f"// Generated by {GENERATOR}; the Icarus testbench of {cell}.", TIMESCALE, "", "module scaline_tb;"]
    lines += [f"    reg {pin};" for pin in inputs] + [f"    wire {pin};" for pin in outputs]
    lines += ["    realtime start;"] + [f"    realtime changed_{pin};" for pin in outputs] + [""]
    lines.append(f"    {cell} dut (" + ", ".join(f".{pin}({pin})" for pin in signals) + ");")
    lines.append("")
    for pin in outputs:
        lines.append(f"    always @({pin}) changed_{pin} = $realtime;")
    lines += ["", "    initial begin"]
    lines += [f"        {pin} = 1'b0;" for pin in inputs] + [f"        #{SETTLE};"]
    for number, step in enumerate(steps):
        case, output = step["case"], step["output"]
        before, after = int(not case["output_rising"]), int(case["output_rising"])
        pin = case["related_pin"]
        lines.append(f"        // path {number}: {pin} to {output}, {step['edge']}")
        if case["stored"] is not None:
            # open the latch with the stored level, close it, then set the data of the measured edge
            lines += [f"        {step['data']} = 1'b{case['stored']};",
                      f"        {pin} = 1'b{int(case['rising'])};", f"        #{SETTLE};",
                      f"        {pin} = 1'b{int(not case['rising'])};", f"        #{SETTLE};"]
        for name, level in case["state"].items():
            lines.append(f"        {name} = 1'b{level};")
        lines += [f"        {pin} = 1'b{int(not case['rising'])};", f"        #{SETTLE};",
                  f"        if ({output} !== 1'b{before})",
                  f'            $display("scaline path={number} start={output}=%b", {output});',
                  "        start = $realtime;",
                  f"        {pin} = 1'b{int(case['rising'])};", f"        #{SETTLE};",
                  f"        if ({output} !== 1'b{after} || changed_{output} <= start)",
                  f'            $display("scaline path={number} end={output}=%b", {output});',
                  "        else",
                  f'            $display("scaline path={number} delay=%.4f", changed_{output} - start);']
    lines += ['        $display("scaline done");', "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def icarus_steps(cell, entry, card, header, typical):
    """Every case of every path, each with its path and the Liberty delay it should show."""
    steps = []
    for path in arc_entries(cell, entry, header, typical):
        for case in cases_of(card, entry, path):
            steps.append({**path, "case": case, "data": card.latch["data_in"] if card.latch else None})
    return steps


def run_icarus(model_path, bench_text, folder):
    """Compile and run one delay testbench; returns {case number: delay in ns}, or raises on any other output."""
    try:
        said = behaviour.run_bench(model_path, bench_text, folder)
    except behaviour.BehaviourError as error:
        raise VerilogError(str(error)) from error
    delays = {}
    for line in said:
        found = re.fullmatch(r"path=(\d+) delay=([0-9.]+)", line)
        if not found:
            raise VerilogError(f"{Path(folder) / 'testbench.v'}: scaline {line}")
        delays[int(found.group(1))] = float(found.group(2))
    return delays


def icarus_rows(build, root, cells_dir, timing, corner, flavour):
    """Every case's Icarus delay against the Liberty value at the documented entry, one row each."""
    build = Path(build)
    header = kit_header(build, corner)
    typical = typical_capacitance(timing)
    models = set_folder(build, corner, flavour)
    rows = []
    for cell, entry in timing["cells"].items():
        model_path = models / f"{cell}.v"
        if not model_path.is_file():
            raise VerilogError(f"{model_path} is missing; run scaline write")
        card = load_card(cells_dir, cell)
        ports = kit.verilog_ports(root, cell)
        steps = icarus_steps(cell, entry, card, header, typical)
        delays = run_icarus(model_path, testbench(cell, entry, ports, steps),
                            run_folder(build, corner, flavour, "icarus", cell))
        for number, step in enumerate(steps):
            if number not in delays:
                raise VerilogError(f"{cell}: the testbench gave no delay for path {number}")
            rows.append({**step, "set": (corner, flavour), "icarus": delays[number]})
    return rows, typical


def run_folder(build, corner, flavour, kind, cell):
    return Path(build) / "run" / kind / flavour / corner / cell.removeprefix("sky130_fd_sc_hd__")


def behaviour_rows(build, root, timing, corner, flavour):
    """The power and x checks and the Yosys reads of every model of a set: (rows, misses)."""
    build = Path(build)
    models = set_folder(build, corner, flavour)
    rows, misses = [], []
    try:
        for cell, entry in timing["cells"].items():
            facts = behaviour.facts_of(cell, entry, kit.verilog_ports(root, cell))
            model_path = models / f"{cell}.v"
            short = cell.removeprefix("sky130_fd_sc_hd__")
            for kind in ("power", "x"):
                found = behaviour.run_check(model_path, facts, kind, run_folder(build, corner, flavour, kind, cell))
                rows += [dict(row, cell=cell, kind=kind) for row in found]
                misses += [f"{short} {kind} check, {behaviour.describe(row, facts)}" for row in found
                           if row["verdict"] == "miss"]
            # the cell's own file, which the writer makes from the same cell group as the library
            own = build / "lib" / flavour / "cells" / corner / f"{cell}.lib"
            misses += [f"{short} Yosys read: {miss}" for miss in behaviour.yosys_reads(
                model_path, own, facts, run_folder(build, corner, flavour, "yosys", cell))]
    except behaviour.BehaviourError as error:
        raise VerilogError(str(error)) from error
    return rows, misses


def numbers(rows, keys):
    """Refuse an empty list, and a row whose delays are missing or not numbers."""
    if not rows:
        raise VerilogError("no path was simulated")
    for row in rows:
        for key in keys:
            if not isinstance(row.get(key), (int, float)) or row[key] != row[key]:
                raise VerilogError(f"{row.get('cell')}: {key} delay is {row.get(key)!r}")


def judge_icarus(rows):
    """Each row passes when Icarus and the Liberty value differ by no more than the timescale's rounding."""
    numbers(rows, ("icarus", "liberty"))
    for row in rows:
        row["icarus_error"] = row["icarus"] - row["liberty"]
        row["icarus_pass"] = abs(row["icarus_error"]) <= PRECISION / 2 + 1e-9
    return [row for row in rows if not row["icarus_pass"]]


def worst(rows, key):
    """The row with the largest magnitude of a figure; of equal ones, the first."""
    if not rows:
        raise VerilogError("no row to pick a worst from")
    return max(rows, key=lambda row: abs(row[key]))


def describe(row):
    when = f" when {row['when']}" if row["when"] else ""
    return (f"{row['cell'].removeprefix('sky130_fd_sc_hd__')} {row['related_pin']}->{row['output']} "
            f"{row['edge']}{when}")


# played back in ngspice

PLAYBACK_SETTINGS = {"gmin": 1e-12, "reltol": 1e-4}
PLAYBACK_STEP = 1e-12


def playback_deck(card, library, cell, thresholds, root, corner, netlist_path, ports, cases):
    """Every case of a cell in one ngspice process, one transient each, so the models load once.

    Each case alters the input waveforms and the load, runs and prints its delay in seconds.
    """
    lines = check.header_lines(f"{card.name} delay playback", root, corner, library, cell, netlist_path, ports,
                               PLAYBACK_SETTINGS)
    lines += [f"v_{name.lower()}_in {name.lower()} 0 pwl(0 0 1 0)" for name in card.inputs]
    outputs = list(dict.fromkeys(case["output"] for case in cases))
    lines += [f"c_load_{output.lower()} {output.lower()} 0 1f" for output in outputs]
    body = []
    for number, case in enumerate(cases):
        pin, output = case["related_pin"], case["output"]
        found, start, stop = check.waveforms(card, library, cell, case)
        for name, points in found.items():
            body.append(f"alter @v_{name.lower()}_in[pwl] = [ {check.pwl_values(points, stop + 1e-9)} ]")
        body.append(f"alter c_load_{output.lower()} = {case['load']:.6g}")
        edge_in = "rise" if case["rising"] else "fall"
        edge_out = "rise" if case["output_rising"] else "fall"
        level_in = thresholds[f"input_threshold_pct_{edge_in}"] * check.volts_of(library, cell, pin)
        level_out = thresholds[f"output_threshold_pct_{edge_out}"] * check.volts_of(library, cell, output)
        body += [f"tran {PLAYBACK_STEP:.6g} {stop:.6g} 0 {PLAYBACK_STEP:.6g}",
                 f"meas tran delay trig v({pin.lower()}) val={level_in:.6g} td={start:.6g} {edge_in}=1 "
                 f"targ v({output.lower()}) val={level_out:.6g} td={start:.6g} {edge_out}=1",
                 f'echo "scaline point={number} delay=$&delay"', "destroy all"]
    return "\n".join(lines + [".control"] + body + ["quit", ".endc", ".end"]) + "\n"


def playback(rows, build, root, cells_dir, workers, timings, libraries, stream=None):
    """Simulate every row's case at its documented entry, one deck a cell and set, and add the ngspice delay in ns.

    A set plays back on its own flavour's netlist at its own corner and rails; `timings` and `libraries` hold
    each set's read library.
    """
    build = Path(build)
    jobs, groups = [], []
    for key in dict.fromkeys(row["set"] for row in rows):
        corner_name, flavour = key
        corner = plan.corner(corner_name)
        for cell in dict.fromkeys(row["cell"] for row in rows if row["set"] == key):
            folder = run_folder(build, corner_name, flavour, "playback", cell)
            card = load_card(cells_dir, cell)
            ports, netlist_path = netlist.prepare(card, root, corner["process"], folder / "netlist", flavour, build)
            chosen = [row for row in rows if row["set"] == key and row["cell"] == cell]
            deck = playback_deck(card, libraries[key], libraries[key]["cells"][cell], timings[key]["thresholds"], root,
                                 corner, netlist_path, ports, [row["case"] for row in chosen])
            jobs.append(spice.Job(f"{cell.removeprefix('sky130_fd_sc_hd__')} playback {set_name(*key)}",
                                  folder / "playback", deck, len(chosen), ["delay"]))
            groups.append(chosen)
    for chosen, measured in zip(groups, spice.run_all(jobs, workers, "playback", stream)):
        for row, point in zip(chosen, measured):
            row["ngspice"] = point["delay"] * 1e9
    return rows


def judge_playback(rows):
    """Each row passes when Icarus and ngspice agree within 5 % of ngspice or 2 ps, whichever is larger."""
    numbers(rows, ("icarus", "ngspice"))
    for row in rows:
        if row["ngspice"] <= 0:
            raise VerilogError(f"{describe(row)}: ngspice gives a delay of {row['ngspice']:g} ns")
        row["playback_error"] = row["icarus"] - row["ngspice"]
        row["playback_limit"] = max(PLAYBACK_SHARE * row["ngspice"], PLAYBACK_FLOOR)
        row["playback_share"] = abs(row["playback_error"]) / row["playback_limit"]
        row["playback_pass"] = abs(row["playback_error"]) <= row["playback_limit"]
    return [row for row in rows if not row["playback_pass"]]


# report

def report(rows, typical, played=False, behaviour_found=(), title=None):
    """One set's section: every path and edge, the worst of each comparison, the behaviour checks and the misses."""
    lines = [title or "Verilog models at the documented entry:",
             f"  the kit's smallest slew and the load entry nearest {FANOUT} typical input capacitances "
             f"({FANOUT} x {typical * 1000:.3f} fF, the median input capacitance of the library)", ""]
    head = f"{'path':58} {'slew ns':>8} {'load pF':>9} {'Liberty':>9} {'Icarus':>8}"
    if played:
        head += f" {'ngspice':>9} {'Icarus-ngspice':>15}"
    lines += [head + "   (delays in ps)"]
    for row in rows:
        text = (f"{describe(row):58} {row['slew']:8.4g} {row['load']:9.4g} {row['liberty'] * 1000:9.3f} "
                f"{row['icarus'] * 1000:8.0f}")
        if played:
            text += f" {row['ngspice'] * 1000:9.3f} {row['playback_error'] * 1000:+8.3f} ({row['playback_share']:.0%})"
        lines.append(text)
    lines.append("")
    top = worst(rows, "icarus_error")
    lines.append(f"Icarus against the Liberty value: worst {describe(top)}, {top['icarus_error'] * 1000:+.3f} ps "
                 f"(the timescale's rounding allows {PRECISION / 2 * 1000:g} ps)")
    misses = [row for row in rows if not row["icarus_pass"]]
    if played:
        top = worst(rows, "playback_share")
        lines.append(f"Icarus against ngspice: worst {describe(top)}, {top['playback_error'] * 1000:+.3f} ps of "
                     f"{top['playback_limit'] * 1000:.3f} ps allowed (5 % or 2 ps)")
        misses += [row for row in rows if not row["playback_pass"] and row not in misses]
    found = []
    for row in misses:
        text = f"{describe(row)}, Icarus {row['icarus'] * 1000:.0f} ps, Liberty {row['liberty'] * 1000:.3f} ps"
        if played:
            text += f", ngspice {row['ngspice'] * 1000:.3f} ps"
        found.append(text)
    if behaviour_found:
        checked, behaviour_misses = behaviour_found
        for kind, label in (("power", "Power check (USE_POWER_PINS, each pg pin off, at x and at z)"),
                            ("x", "x check (every input at 0, 1, x and z, every rail good)")):
            chosen = [row for row in checked if row["kind"] == kind]
            pessimistic = sum(row["verdict"] == "pessimistic" for row in chosen)
            missed = sum(row["verdict"] == "miss" for row in chosen)
            lines.append(f"{label}: {len(chosen)} levels, {pessimistic} pessimistic, {missed} missed")
        reads = [miss for miss in behaviour_misses if " Yosys read: " in miss]
        lines.append("Yosys reads (as a module, with USE_POWER_PINS, with -lib, and with FUNCTIONAL): " +
                     ("no warning, every model proven equal to its Liberty function, no output constant"
                      if not reads else f"{len(reads)} misses"))
        found += list(behaviour_misses)
    lines.append("Misses: " + ("none" if not found else str(len(found))))
    lines += [f"  miss: {text}" for text in found]
    return "\n".join(lines) + "\n", found


def check_set(build, root, cells_dir, corner, flavour):
    """The Icarus delays and the behaviour checks of one set: (rows, typical, behaviour rows and misses, reads)."""
    path = library_path(build, corner, flavour)
    parsed = kit.parse_liberty_file(path, VerilogError)
    timing = read_timing(path, parsed)
    models = set_folder(build, corner, flavour)
    extra = sorted({model.stem for model in models.glob("*.v")} - set(timing["cells"]))
    if extra:
        raise VerilogError(f"{models} holds models of {', '.join(extra)}, which {path.name} does not have")
    rows, typical = icarus_rows(build, root, cells_dir, timing, corner, flavour)
    judge_icarus(rows)
    return rows, typical, behaviour_rows(build, root, timing, corner, flavour), (timing, parsed)


def check_models(build, root, cells_dir, workers=1, played=True, stream=None):
    """The model checks of every set that the build wrote, and with `played` the ngspice playback.

    Returns (report text, misses), each miss a line that names its set.
    """
    build = Path(build)
    sets = built_sets(build)
    results = {key: check_set(build, root, cells_dir, *key) for key in sets}
    if played:
        rows = [row for key in sets for row in results[key][0]]
        timings = {key: results[key][3][0] for key in sets}
        libraries = {key: check.read_library(library_path(build, *key), results[key][3][1]) for key in sets}
        playback(rows, build, root, cells_dir, workers, timings, libraries, stream)
        judge_playback(rows)
    lines = []
    misses = []
    for key in sets:
        rows, typical, found, _ = results[key]
        title = (f"Verilog models in {set_folder(build, *key)}, from {library_path(build, *key).name} at the "
                 "documented entry:")
        text, missed = report(rows, typical, played, found, title)
        lines.append(text)
        misses += [f"{set_name(*key)}: {miss}" for miss in missed]
    lines.append(f"Sets: {len(sets)}, misses: " + ("none" if not misses else str(len(misses))))
    return "\n".join(lines) + "\n", misses
