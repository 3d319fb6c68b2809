"""Verilog models with specify blocks, written from the typical plain library, and their Icarus and ngspice checks."""

import json
import re
import shutil
import statistics
import subprocess
from pathlib import Path

from . import check, kit, logic, netlist, plan, spice
from .cards import load as load_card

GENERATOR = "scaline write (scaline/verilog.py)"
CORNER = "tt_025C_1v80"
FLAVOUR = "plain"
FANOUT = 4
TIMESCALE = "`timescale 1ns / 1ps"
PRECISION = 0.001          # ns, the precision of TIMESCALE
SETTLE = 20                # ns between testbench steps
PLAYBACK_SHARE = 0.05
PLAYBACK_FLOOR = 0.002     # ns
# Icarus parses timing checks but does not run them; this is the one line it may print
ICARUS_ALLOWED = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.$")


class VerilogError(Exception):
    pass


def library_path(build):
    return Path(build) / "lib" / FLAVOUR / f"scaline_lpflow__{CORNER}__{FLAVOUR}.lib"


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
        entry = {"pins": {}, "pg": {}, "arcs": [], "constraints": []}
        for pg in cell.get_groups("pg_pin"):
            entry["pg"][kit._text(pg.args[0])] = kit._text(pg.get("pg_type"))
        for pin in cell.get_groups("pin"):
            pin_name = kit._text(pin.args[0])
            where = f"{path}: {name} pin {pin_name}"
            facts = {"direction": kit._text(pin.get("direction"))}
            if pin.get("function") is not None:
                facts["function"] = kit._text(pin.get("function"))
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

def kit_header(build):
    path = Path(build) / f"kit_header.{plan.corner(CORNER)['kit']}.json"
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


def model(cell, entry, measured, ports, header, typical, library_name):
    """The text of one cell's model."""
    signals = [port for port in ports if port in entry["pins"]]
    powers = [port for port in ports if port in entry["pg"]]
    if sorted(signals + powers) != sorted(list(entry["pins"]) + list(entry["pg"])):
        raise VerilogError(f"{cell}: the kit's ports {ports} are not the library's pins and pg pins")
    if ports != signals + powers:
        raise VerilogError(f"{cell}: the kit's ports {ports} do not put every signal before the power pins")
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
    if "sequences" in measured:
        if len(outputs) != 1:
            raise VerilogError(f"{cell}: a latch with {len(outputs)} outputs is not built")
        output = outputs[0]
        latch = latch_of(measured, output)
        enable, active, data = latch
        lines += ["    reg stored;", "    reg notifier;", "",
                  f"    always @({data} or {enable})",
                  f"        if ({enable if active else '!' + enable})",
                  f"            stored <= {data};",
                  "    always @(notifier)",
                  "        stored <= 1'bx;",
                  f"    assign {output} = stored;", ""]
    else:
        for output in outputs:
            lines.append(f"    assign {output} = {function_of(measured, output)};")
        lines.append("")
    lines += ["    specify"] + [f"        {line}" for line in specify_lines(cell, entry, header, typical, latch)]
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_models(build, root, out=None):
    """A model of every cell of the typical plain library into build/verilog. Returns the paths written."""
    build = Path(build)
    path = library_path(build)
    timing = read_timing(path)
    header = kit_header(build)
    typical = typical_capacitance(timing)
    out = Path(out) if out else build / "verilog"
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, entry in timing["cells"].items():
        measure = build / "measure" / CORNER / FLAVOUR / f"{cell}.json"
        if not measure.is_file():
            raise VerilogError(f"{measure} is missing; the model's function comes from it")
        text = model(cell, entry, json.loads(measure.read_text()), kit.verilog_ports(root, cell), header,
                     typical, path.name)
        target = out / f"{cell}.v"
        target.write_text(text)
        written.append(target)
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
    """Compile and run one testbench; returns {case number: delay in ns}, or raises on any other output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise VerilogError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "testbench.v"
    bench.write_text(bench_text)
    compiled = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(folder / "sim.vvp"), str(model_path),
                               str(bench)], capture_output=True, text=True, timeout=120)
    said = [line.strip() for line in (compiled.stdout + compiled.stderr).splitlines() if line.strip()]
    unexpected = [line for line in said if not ICARUS_ALLOWED.match(line)]
    if compiled.returncode != 0 or unexpected:
        raise VerilogError(f"iverilog on {model_path}:\n" + "\n".join(said))
    ran = subprocess.run(["vvp", "-n", str(folder / "sim.vvp")], capture_output=True, text=True, timeout=120,
                         cwd=folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise VerilogError(f"vvp on {bench} failed:\n{ran.stdout}{ran.stderr}")
    delays, done = {}, False
    for line in ran.stdout.splitlines():
        if line == "scaline done":
            done = True
            continue
        found = re.fullmatch(r"scaline path=(\d+) delay=([0-9.]+)", line)
        if found:
            delays[int(found.group(1))] = float(found.group(2))
            continue
        if re.match(r"\S+:\d+: \$finish called", line):
            continue
        raise VerilogError(f"{bench}: {line}")
    if not done:
        raise VerilogError(f"{bench} did not finish")
    return delays


def yosys_reads(model_path, folder):
    """Yosys reads a model as a module, with its power pins and as a blackbox, with no warning."""
    if shutil.which("yosys") is None:
        raise VerilogError("yosys is not on PATH")
    from .yosys import complaints

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = "; ".join(f"design -reset; read_verilog {options}{model_path}"
                       for options in ("", "-DUSE_POWER_PINS ", "-lib "))
    ran = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120)
    (folder / "yosys.log").write_text(ran.stdout + ran.stderr)
    said = complaints(ran.stdout + ran.stderr)
    if ran.returncode != 0 or said:
        raise VerilogError(f"yosys on {model_path} (log {folder / 'yosys.log'}):\n" + "\n".join(said))


def icarus_rows(build, root, cells_dir, timing, models=None):
    """Every case's Icarus delay against the Liberty value at the documented entry, one row each."""
    build = Path(build)
    header = kit_header(build)
    typical = typical_capacitance(timing)
    models = Path(models) if models else build / "verilog"
    rows = []
    for cell, entry in timing["cells"].items():
        model_path = models / f"{cell}.v"
        if not model_path.is_file():
            raise VerilogError(f"{model_path} is missing; run scaline write")
        card = load_card(cells_dir, cell)
        ports = kit.verilog_ports(root, cell)
        steps = icarus_steps(cell, entry, card, header, typical)
        folder = build / "run" / "icarus" / cell.removeprefix("sky130_fd_sc_hd__")
        yosys_reads(model_path, folder)
        delays = run_icarus(model_path, testbench(cell, entry, ports, steps), folder)
        for number, step in enumerate(steps):
            if number not in delays:
                raise VerilogError(f"{cell}: the testbench gave no delay for path {number}")
            rows.append({**step, "icarus": delays[number]})
    return rows, typical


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
            values = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points + [(stop + 1e-9, points[-1][1])])
            body.append(f"alter @v_{name.lower()}_in[pwl] = [ {values} ]")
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


def playback(rows, build, root, cells_dir, workers, timing, library, stream=None):
    """Simulate every row's case at its documented entry, one deck a cell, and add the ngspice delay in ns."""
    build = Path(build)
    corner = plan.corner(CORNER)
    folder = build / "run" / "playback"
    jobs, groups = [], []
    for cell in dict.fromkeys(row["cell"] for row in rows):
        short = cell.removeprefix("sky130_fd_sc_hd__")
        card = load_card(cells_dir, cell)
        ports, netlist_path = netlist.prepare(card, root, corner["process"], folder / short / "netlist", FLAVOUR,
                                              build)
        chosen = [row for row in rows if row["cell"] == cell]
        deck = playback_deck(card, library, library["cells"][cell], timing["thresholds"], root, corner,
                             netlist_path, ports, [row["case"] for row in chosen])
        jobs.append(spice.Job(f"{short} playback", folder / short / "playback", deck, len(chosen), ["delay"]))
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

def report(rows, typical, played=False):
    """The table of every path and edge, the worst of each comparison and the misses."""
    lines = ["Yosys reads every model as a module, with USE_POWER_PINS and with -lib, with no warning.",
             f"Verilog models of {library_path(Path()).name} at the documented entry: the kit's smallest "
             f"slew and the load entry nearest {FANOUT} typical input capacitances "
             f"({FANOUT} x {typical * 1000:.3f} fF, the median input capacitance of the library).", ""]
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
    lines.append("Misses: " + ("none" if not misses else str(len(misses))))
    for row in misses:
        text = f"  miss: {describe(row)}, Icarus {row['icarus'] * 1000:.0f} ps, Liberty {row['liberty'] * 1000:.3f} ps"
        if played:
            text += f", ngspice {row['ngspice'] * 1000:.3f} ps"
        lines.append(text)
    return "\n".join(lines) + "\n", misses


def check_models(build, root, cells_dir, workers=1, played=True, stream=None):
    """The Icarus check, and with `played` the ngspice playback: (report text, rows that missed)."""
    path = library_path(build)
    parsed = kit.parse_liberty_file(path, VerilogError)
    timing = read_timing(path, parsed)
    rows, typical = icarus_rows(build, root, cells_dir, timing)
    judge_icarus(rows)
    if played:
        playback(rows, build, root, cells_dir, workers, timing, check.read_library(path, parsed), stream)
        judge_playback(rows)
    return report(rows, typical, played)
