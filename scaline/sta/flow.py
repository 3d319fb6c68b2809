"""The crossing design in OpenSTA: the binding by value, report_dcalc under every calculator in a fresh
session, the axes, the fall-back of the waveform calculators, and the gaps against the ngspice stage
references."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit, plan
from ..checks import power
from ..views.verilog import VerilogError, read_timing, value_at
from . import design as crossing
from . import spef, stages
from .report import crossing_report
from .reports import ReportError, read_session

SCRIPT = Path(__file__).with_name("crossing.tcl")
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff")
# the calculators that need the driver's output current waveforms, and fall back to dmp_ceff_elmore without them
WAVEFORM_CALCULATORS = ("prima", "ccs_ceff")
TIMEOUT = 300              # s for one OpenSTA session

ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
# isowell_4 carries every LH crossing and tap_1 the HL one; every other cell is read at equal rails
FAMILIES = {ISOWELL: "LH", TAP: "HL"}

GATE_ARCS = {"combinational", "Latch D to Q", "Latch En to Q"}
CHECK_ARCS = {"setup", "hold", "width"}
BINDING_TOLERANCE = 1e-6   # ns, the last digit that report_dcalc prints
SHARE, FLOOR = 0.05, 0.002  # a reduction breaks down beyond 5 % or 2 ps of ngspice

_SET_LOAD = re.compile(r"^\s*set_load\s+(\S+)\s+\[get_ports\s+\{?(\w+)\}?\]\s*$")
_COMPLAINT = re.compile(r"^(Warning|Error)\b")


class CrossingError(Exception):
    pass


# the files of each side

def bound_files(build, design, side):
    """{cell: (corner, path)} of the one per-cell file that each cell name is read from on one side."""
    found = {}
    for cell in sorted({cell for cell, _ in design["instances"].values()}):
        corner = side["corners"][FAMILIES.get(cell, "equal-rail")]
        path = Path(build) / "lib" / side["flavour"] / "cells" / corner / f"{cell}.lib"
        if not path.is_file():
            raise CrossingError(f"{path} is missing; build {side['flavour']} at {corner} first")
        found[cell] = (corner, path)
    return found


def port_loads(sdc=crossing.SDC):
    """{port: pF} of every set_load on a port in the SDC."""
    loads = {}
    for line in Path(sdc).read_text().splitlines():
        if line.strip().startswith("set_load"):
            found = _SET_LOAD.match(line)
            if not found:
                raise CrossingError(f"{sdc}: unread set_load line {line.strip()!r}")
            loads[found[2]] = float(found[1])
    return loads


# OpenSTA

def run_sta(files, folder, name, spef_path=None, calculators=(), binding=None):
    """One OpenSTA session of the crossing design; returns its output, refusing a warning or an error."""
    sta = shutil.which("sta")
    if not sta:
        raise CrossingError("OpenSTA's sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NETLIST=str(crossing.NETLIST), TOP=crossing.TOP, SDC=str(crossing.SDC),
               LIBERTY_MIN=" ".join(str(path) for path in files["min"]),
               LIBERTY_MAX=" ".join(str(path) for path in files["max"]),
               SPEF=str(spef_path or ""), CALCULATORS=" ".join(calculators), BINDING=str(binding or ""))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env, capture_output=True,
                              text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"OpenSTA session {name} timed out after {TIMEOUT} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    complaints = [line for line in text.splitlines() if _COMPLAINT.match(line)]
    if done.returncode != 0 or complaints:
        first = complaints[0] if complaints else f"exit {done.returncode}"
        raise CrossingError(f"OpenSTA session {name}: {first}; see {log}")
    return text, log


# binding by value

def binding_entries(design, timings):
    """One unate delay arc of every instance on each side, both output edges at the middle entry that their
    tables share: [(side, instance, from, to, input edge, slew, output edge, load, our table's delay)]."""
    entries = []
    for side, cells in timings.items():
        for instance, (cell, _) in design["instances"].items():
            arcs = cells[cell]["cells"][cell]["arcs"]
            pairs = [(arc["related_pin"], arc["output"]) for arc in arcs]
            arc = next((arc for arc in arcs if pairs.count((arc["related_pin"], arc["output"])) == 1
                        and arc["timing_sense"] in ("positive_unate", "negative_unate")), None)
            if arc is None:
                raise CrossingError(f"{instance}: {cell} has no unate arc that its pins name once")
            # one load serves both edges of a net, so the entry is one that both tables hold
            rise, fall = arc["tables"]["cell_rise"], arc["tables"]["cell_fall"]
            slews = [value for value in rise["index_1"] if value in fall["index_1"]]
            loads = [value for value in rise["index_2"] if value in fall["index_2"]]
            if not slews or not loads:
                raise CrossingError(f"{instance}: the cell_rise and cell_fall tables of {cell} share no entry")
            slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
            for edge in ("rise", "fall"):
                table = arc["tables"][f"cell_{edge}"]
                edge_in = edge if arc["timing_sense"] == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
                where = f"{instance} {cell} {arc['related_pin']}->{arc['output']}"
                entries.append((side, instance, arc["related_pin"], arc["output"], edge_in, slew, edge, load,
                                value_at(table, slew, load, where)))
    return entries


def judge_binding(parsed, entries, files):
    """A row per instance, side and edge: our table's entry against report_dcalc's, and the indexes it read."""
    rows = []
    for side, instance, pin, output, edge_in, slew, edge, load, value in entries:
        arcs = parsed["dcalc"].get((instance, pin, output, side))
        if not arcs:
            raise CrossingError(f"binding: report_dcalc printed nothing for {instance} {pin}->{output} -{side}")
        found = [arc for arc in arcs if (arc["from_edge"], arc["to_edge"]) == (edge_in, edge) and "delay" in arc]
        if len(found) != 1:
            raise CrossingError(f"binding: {len(found)} {edge} arcs for {instance} {pin}->{output} -{side}")
        arc = found[0]
        index = arc["delay_index"]
        landed = abs(index.get("input_net_transition", -1) - slew) <= BINDING_TOLERANCE and \
            abs(index.get("total_output_net_capacitance", -1) - load) <= BINDING_TOLERANCE
        reported = arc["delay_table"]
        rows.append({"side": side, "instance": instance, "cell": arc["cell"], "arc": f"{pin}->{output}",
                     "edge": edge, "slew": slew, "load": load, "expected": value, "reported": reported,
                     "library": arc["library"], "file": files[side][instance],
                     "pass": landed and abs(reported - value) <= BINDING_TOLERANCE, "landed": landed})
    return rows


def check_binding(design, files, timings, per_instance, folder):
    """One OpenSTA session with the files of both sides and no parasitics: a row per instance, side and edge."""
    entries = binding_entries(design, timings)
    binding_path = Path(folder) / "binding.txt"
    binding_path.parent.mkdir(parents=True, exist_ok=True)
    binding_path.write_text("".join(" ".join(map(str, entry[:8])) + "\n" for entry in entries))
    text, log = run_sta(files, Path(folder) / "sta", "binding", binding=binding_path)
    try:
        bound = read_session(text, str(log))["none"]
    except (ReportError, KeyError) as error:
        raise CrossingError(f"binding: {error}") from error
    return judge_binding(bound, entries, per_instance)


# the table of every arc

def instance_arcs(parsed_calculator, design):
    """{(instance, from, to, kind): [(input edge, output edge, min, max)]} of every cell arc that report_edges
    printed from an input pin."""
    found = {}
    for instance, (_, connections) in design["instances"].items():
        for pin in connections:
            for edge in parsed_calculator["edges"].get(f"{instance}/{pin}", []):
                if edge["kind"] == "wire":
                    continue
                found[(instance, edge["from"], edge["to"], edge["kind"])] = edge["delays"]
    return found


def side_value(pair, side):
    return pair[0] if side == "min" else pair[1]


def arc_rows(parsed, design, calculator):
    """Every arc of the design under one calculator, on each side, one row an edge: the figures that
    report_dcalc printed and the delay that the timing used (report_edges)."""
    session = parsed[calculator]
    used = instance_arcs(session, design)
    rows = []
    for (instance, pin, output, side), arcs in sorted(session["dcalc"].items()):
        cell, connections = design["instances"][instance]
        for arc in arcs:
            row = {"calculator": calculator, "side": side, "instance": instance, "cell": cell, "from": pin,
                   "to": output, "type": arc["type"], "from_edge": arc["from_edge"], "to_edge": arc["to_edge"],
                   "library": arc["library"]}
            if arc["type"] in GATE_ARCS:
                delays = [delay for (key_instance, key_from, key_to, _), values in used.items()
                          if (key_instance, key_from, key_to) == (instance, pin, output)
                          for delay in values if delay[:2] == (arc["from_edge"], arc["to_edge"])]
                if len(delays) != 1:
                    raise CrossingError(f"{calculator}: report_edges gives {len(delays)} delays for {instance} "
                                        f"{pin} {arc['from_edge']} -> {output} {arc['to_edge']}")
                index = arc["delay_index"]
                net = connections[output]
                driver = f"{instance}/{output}"
                wires = {}
                for edge in session["edges"].get(driver, []):
                    for edge_in, edge_out, low, high in edge["delays"]:
                        if edge_out == arc["to_edge"]:
                            wires[edge["to"]] = low if side == "min" else high
                if sorted(wires) != sorted(design["nets"][net]["loads"]):
                    raise CrossingError(f"{calculator}: report_edges from {driver} reaches {sorted(wires)}, not "
                                        f"the loads of {net}")
                row.update({
                    "net": net, "slew_in": index["input_net_transition"],
                    "load": index["total_output_net_capacitance"], "ceff": arc.get("pi", {}).get("ceff"),
                    "gate": side_value(delays[0][2:], side), "dcalc_delay": arc["delay"],
                    "dcalc_slew": arc.get("slew"), "driver_slew": arc.get("driver_waveform_slew"), "wires": wires,
                    "load_slews": {pin_name: side_value(session["slews"][pin_name][arc["to_edge"]], side)
                                   for pin_name in wires}})
            elif arc["type"] in CHECK_ARCS:
                index = arc["check_index"]
                row.update({"check": arc["check"], "related_slew": index.get("related_pin_transition"),
                            "constrained_slew": index.get("constrained_pin_transition")})
            else:
                raise CrossingError(f"{calculator}: arc type {arc['type']} of {instance} is neither a gate arc "
                                    "nor a check")
            rows.append(row)
    return rows


def expected_arcs(design, timings):
    """Every (instance, from, to, side) that the design's cells time, from the bound files."""
    found = set()
    for side, cells in timings.items():
        for instance, (cell, _) in design["instances"].items():
            entry = cells[cell]["cells"][cell]
            for arc in entry["arcs"]:
                found.add((instance, arc["related_pin"], arc["output"], side))
            for check in entry["constraints"]:
                kind = check["timing_type"]
                if kind.startswith("setup") and side == "max" or kind.startswith("hold") and side == "min" \
                        or kind == "min_pulse_width":
                    found.add((instance, check["related_pin"], check["pin"], side))
    return found


# the axes

def axes_misses(rows, timings):
    """Every arc edge whose input slew or load lies outside its table's first and last index."""
    misses = []
    for row in rows:
        entry = timings[row["side"]][row["cell"]]["cells"][row["cell"]]
        if "gate" in row:
            arc = next(arc for arc in entry["arcs"] if (arc["related_pin"], arc["output"]) == (row["from"], row["to"]))
            table = arc["tables"][f"cell_{row['to_edge']}"]
            figures = [("input slew", row["slew_in"], table["index_1"]), ("load", row["load"], table["index_2"])]
        else:
            kind = {"setup": "setup", "hold": "hold", "width": "min_pulse_width"}[row["type"]]
            check = next((check for check in entry["constraints"] if check["timing_type"].startswith(kind)
                          and (check["related_pin"], check["pin"]) == (row["from"], row["to"])), None)
            if check is None:
                raise CrossingError(f"{row['cell']} has no {kind} table from {row['from']} to {row['to']}")
            table = next(iter(check["tables"].values()))
            figures = [("related pin slew", row["related_slew"], table["index_1"])]
            if table["index_2"] is not None:
                figures.append(("constrained pin slew", row["constrained_slew"], table["index_2"]))
        for label, value, index in figures:
            if value is None or not index[0] <= value <= index[-1]:
                misses.append(f"{row['calculator']} -{row['side']} {row['instance']} {row['from']} "
                              f"{row['from_edge']} -> {row['to']} {row['to_edge']}: {label} {value} ns or pF lies "
                              f"outside {index[0]:g} to {index[-1]:g}")
    return misses


# the waveform calculators and the order of calculators

def waveforms_present(paths):
    """The files that carry no driver waveform (output_current_rise or output_current_fall)."""
    lacking = []
    for path in paths:
        text = Path(path).read_text()
        if "output_current_rise" not in text or "output_current_fall" not in text:
            lacking.append(path)
    return lacking


def arrivals_equal(first, second):
    """(pins whose arrivals are equal to the last printed digit, pins where they differ)."""
    if set(first["arrival"]) != set(second["arrival"]):
        raise CrossingError("two sessions report arrivals at different pins")
    equal = [pin for pin in first["arrival"] if first["arrival"][pin] == second["arrival"][pin]]
    return equal, [pin for pin in first["arrival"] if pin not in equal]


def arc_key(row):
    return tuple(row[name] for name in ("side", "instance", "from", "to", "from_edge", "to_edge"))


def fallback_finding(parsed, rows, paths, calculator):
    """Where a waveform calculator fell back to dmp_ceff_elmore, and why: on an arc where its gate delay
    equals dmp_ceff_elmore's to the last printed digit, and on every arc where a file read has no
    waveforms. Its arrivals against dmp_ceff_elmore's are kept beside, with arnoldi's for scale."""
    lacking = waveforms_present(paths)
    elmore = {arc_key(row): row["gate"] for row in rows if row["calculator"] == "dmp_ceff_elmore" and "gate" in row}
    arcs = [row for row in rows if row["calculator"] == calculator and "gate" in row]
    if {arc_key(row) for row in arcs} != set(elmore):
        raise CrossingError(f"{calculator} and dmp_ceff_elmore time different arcs")
    equal = [arc_key(row) for row in arcs if row["gate"] == elmore[arc_key(row)]]
    fallen = sorted({arc_key(row) for row in arcs}) if lacking else sorted(equal)
    same, differ = arrivals_equal(parsed[calculator], parsed["dmp_ceff_elmore"])
    _, arnoldi_differ = arrivals_equal(parsed["arnoldi"], parsed["dmp_ceff_elmore"])
    return {"calculator": calculator, "lacking": lacking, "arcs": len(arcs), "fallen": fallen,
            "equal": len(equal), "same": len(same), "differ": len(differ), "arnoldi_differ": len(arnoldi_differ)}


def order_finding(fresh, after):
    """two_pole's wire delays in a fresh session and after dmp_ceff_elmore in one session, per wire edge."""
    rows = []
    for driver, edges in fresh["edges"].items():
        later = {edge["to"]: edge for edge in after["edges"].get(driver, [])}
        for edge in edges:
            if edge["kind"] != "wire":
                continue
            if edge["to"] not in later:
                raise CrossingError(f"the ordered session has no wire from {driver} to {edge['to']}")
            for (edge_in, edge_out, low, high), (_, _, later_low, later_high) in zip(edge["delays"],
                                                                                   later[edge["to"]]["delays"]):
                rows.append({"driver": driver, "load": edge["to"], "edge": edge_out, "fresh": (low, high),
                             "after": (later_low, later_high)})
    return rows


# the gaps

def stage_list(rows, fallen_back):
    """The stages that the references simulate: every gate arc edge of every calculator that ran as itself
    on it; `fallen_back` holds (calculator, arc key) of the others."""
    found = []
    for row in rows:
        if "gate" not in row or (row["calculator"], arc_key(row)) in fallen_back:
            continue
        found.append({"side": row["side"], "instance": row["instance"], "from": row["from"], "to": row["to"],
                      "from_edge": row["from_edge"], "to_edge": row["to_edge"], "slew": row["slew_in"],
                      "load": row["load"], "row": row})
    return found


def limit(reference):
    return max(SHARE * abs(reference), FLOOR)


def gap_rows(stages_done):
    """Gate delay per arc edge, and wire delay and slew per load pin, against ngspice, raw and less the table's
    own error (the table's value at the lumped load against ngspice into that load)."""
    gaps = []
    for stage in stages_done:
        row, reference = stage["row"], stage["reference"]
        table_delay = row["dcalc_delay"] - reference["lumped_gate"]
        table_slew = row["dcalc_slew"] - reference["lumped_slew"]
        base = {"calculator": row["calculator"], "side": row["side"], "net": row["net"], "instance": row["instance"],
                "arc": f"{row['from']} {row['from_edge']} -> {row['to']} {row['to_edge']}", "edge": row["to_edge"]}
        gaps.append(dict(base, figure="gate delay", pin=f"{row['instance']}/{row['to']}", sta=row["gate"],
                         ngspice=reference["gate"], table=table_delay, lumped=reference["lumped_gate"]))
        for pin, wire in row["wires"].items():
            gaps.append(dict(base, figure="wire delay", pin=pin, sta=wire, ngspice=reference["wires"][pin],
                             table=0.0, lumped=None))
            gaps.append(dict(base, figure="slew", pin=pin, sta=row["load_slews"][pin],
                             ngspice=reference["load_slews"][pin], table=table_slew, lumped=reference["lumped_slew"]))
    for gap in gaps:
        gap["raw"] = gap["sta"] - gap["ngspice"]
        gap["less"] = gap["raw"] - gap["table"]
        gap["limit"] = limit(gap["ngspice"])
        gap["breaks"] = abs(gap["less"]) > gap["limit"]
    return gaps


def merged_gaps(gaps):
    """Wire delays and load slews of a pin that several arcs drive: OpenSTA keeps the worst arc's value on each
    side (the latest on max, the earliest on min), so its figure is set against the worst reference."""
    merged = {}
    for gap in gaps:
        if gap["figure"] == "gate delay":
            merged[(gap["calculator"], gap["side"], gap["figure"], gap["pin"], gap["arc"])] = gap
            continue
        key = (gap["calculator"], gap["side"], gap["figure"], gap["pin"], gap["edge"])
        held = merged.get(key)
        later = held is None or (gap["ngspice"] > held["ngspice"] if gap["side"] == "max"
                                 else gap["ngspice"] < held["ngspice"])
        if later:
            merged[key] = dict(gap, arc=f"worst arc, {gap['edge']}")
    return list(merged.values())


# the run

def read_side_files(found):
    """Timing, second-simulation data and thresholds of each cell's file of one side."""
    timings, libraries, limits = {}, {}, {}
    for cell, (_, path) in found.items():
        parsed = kit.parse_liberty_file(path, CrossingError)
        try:
            timings[cell] = read_timing(path, parsed)
        except VerilogError as error:
            raise CrossingError(str(error)) from error
        libraries[cell] = power.read_library(path, parsed)
        limits[cell] = stages.thresholds(parsed, path)
    return timings, libraries, limits


def run(build, root, cells_dir, sample=None, workers=1, stream=None):
    """The whole crossing flow into build/crossing; returns (report text, failures)."""
    build = Path(build)
    folder = build / "crossing"
    the_plan = plan.load()
    sides = plan.crossing_sides(sample, the_plan)
    design = crossing.read_netlist(crossing.NETLIST, cells_dir)
    wires = crossing.read_wires()
    crossing.check_wires(design, wires)
    found = {side: bound_files(build, design, facts) for side, facts in sides.items()}
    metal = crossing.metal(root)
    spef_path = folder / "crossing.spef"
    totals = spef.write(design, wires, metal, spef_path)

    files = {side: [path for _, path in cells.values()] for side, cells in found.items()}
    per_instance = {side: {instance: found[side][cell][1] for instance, (cell, _) in design["instances"].items()}
                    for side in found}
    side_data = {}
    for side, cells in found.items():
        timings, libraries, limits = read_side_files(cells)
        side_data[side] = {"corner": {cell: corner for cell, (corner, _) in cells.items()},
                           "flavour": sides[side]["flavour"], "timings": timings, "libraries": libraries,
                           "limits": limits, "port_loads": port_loads()}
    timings = {side: data["timings"] for side, data in side_data.items()}

    binding = check_binding(design, files, timings, per_instance, folder)

    # every calculator in a fresh session, and two_pole after elmore in one
    parsed = {}
    for calculator in CALCULATORS:
        text, log = run_sta(files, folder / "sta", calculator, spef_path, [calculator])
        try:
            parsed[calculator] = read_session(text, str(log))[calculator]
        except (ReportError, KeyError) as error:
            raise CrossingError(f"{calculator}: {error}") from error
    text, log = run_sta(files, folder / "sta", "elmore_then_two_pole", spef_path,
                        ["dmp_ceff_elmore", "dmp_ceff_two_pole"])
    try:
        ordered = read_session(text, str(log))
    except ReportError as error:
        raise CrossingError(f"elmore_then_two_pole: {error}") from error
    order = order_finding(parsed["dmp_ceff_two_pole"], ordered["dmp_ceff_two_pole"])

    rows = []
    wanted = expected_arcs(design, timings)
    for calculator in CALCULATORS:
        rows += arc_rows(parsed, design, calculator)
        printed = {key for key, arcs in parsed[calculator]["dcalc"].items() if arcs}
        if printed != wanted:
            missing = sorted(wanted - printed)
            extra = sorted(printed - wanted)
            raise CrossingError(f"{calculator}: report_dcalc misses {missing} and prints {extra} beyond the cells' arcs")
    axes = axes_misses(rows, timings)
    if axes:
        raise CrossingError("an arc lies outside its table's axes, so the calculators would not all run on it: "
                            + "; ".join(axes))

    paths = sorted({path for paths in files.values() for path in paths})
    fallbacks = {calculator: fallback_finding(parsed, rows, paths, calculator) for calculator in WAVEFORM_CALCULATORS}
    fallen_back = {(calculator, key) for calculator, finding in fallbacks.items() for key in finding["fallen"]}
    chosen = stage_list(rows, fallen_back)
    stages.simulate(chosen, design, wires, metal, side_data, build, root, cells_dir, workers, stream)
    gaps = merged_gaps(gap_rows(chosen))

    # the table's own error at the lumped load is our table at an unseen point, held to 5 % or 2 ps
    failures = [f"table error: {gap['calculator']} -{gap['side']} {gap['instance']} {gap['arc']} {gap['figure']}: "
                f"the table gives {gap['table'] * 1000:+.2f} ps against ngspice into the lumped load, beyond "
                f"{limit(gap['lumped']) * 1000:.2f} ps" for gap in gaps
                if gap["lumped"] is not None and abs(gap["table"]) > limit(gap["lumped"])]
    failures += [f"binding: {row['instance']} -{row['side']} {row['arc']} {row['edge']}: report_dcalc gives "
                f"{row['reported']:.6f} ns where {row['file'].name} holds {row['expected']:.6f} ns"
                + ("" if row["landed"] else " (the lookup did not land on the entry)")
                for row in binding if not row["pass"]]
    context = {"calculators": CALCULATORS, "sides": sides, "files": found, "metal": metal, "totals": totals, "wires": wires, "design": design,
               "binding": binding, "rows": rows, "order": order, "fallbacks": fallbacks,
               "fallen_back": fallen_back, "gaps": gaps,
               "stages": chosen, "sample": sample}
    return crossing_report(context), failures
