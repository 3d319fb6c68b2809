"""Figures of a run: signoff's report.json and the cached measurements, gathered into build/report/."""

import csv
import json
import re
import statistics
from pathlib import Path


class ReportError(Exception):
    pass


def arc_errors(report):
    """(item, error in percent of ngspice) for every delay and slew item of signoff's arcs check."""
    checks = report.get("checks", {})
    if "arcs" not in checks:
        raise ReportError("signoff's report has no arcs check; run it whole, not with --only")
    found = []
    for item in checks["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        reference = item.get("ngspice_ps")
        values = reference if isinstance(reference, list) else [reference]
        if not values or any(value is None for value in values):
            raise ReportError(f"arcs item {item['name']} has no ngspice figure")
        # against the slowest side state, which the table must hold
        slowest = max(values)
        found.append((item["name"], 100.0 * (item["table_ps"] - slowest) / slowest))
    if not found:
        raise ReportError("signoff's arcs check lists no delay or slew item")
    return found


def worst(errors, between):
    chosen = [(name, error) for name, error in errors if name.endswith("/between") == between]
    if not chosen:
        raise ReportError("no " + ("off-grid" if between else "grid") + " item to report")
    return max(chosen, key=lambda entry: abs(entry[1]))


def worst_per_cell(errors, between=True):
    """{cell: (item, error)} of the largest off-grid (or grid) error of each cell."""
    found = {}
    for name, error in errors:
        if name.endswith("/between") != between:
            continue
        cell = name.split("/", 1)[0]
        if cell not in found or abs(error) > abs(found[cell][1]):
            found[cell] = (name, error)
    return found


INPUT_RAILS = ("LOWLVPWR", "VPWRIN")


def shifter_delays(measure_dir, flavour="plain"):
    """Delays of each level shifter at one point that every corner's tables hold.

    Returns {cell: {"slew": ns, "load": pF, "corners": {corner: {"rails": {...}, "rise": ns, "fall": ns}}}}.
    """
    tables = {}
    for path in sorted(Path(measure_dir).glob(f"*/{flavour}/*.json")):
        result = json.loads(path.read_text())
        rail = next((name for name in INPUT_RAILS if name in result["rails"]), None)
        if rail is None or result["status"] != "pass":
            continue
        entries = {entry["edge"]: entry for entry in result["timing"]}
        if set(entries) != {"rise", "fall"}:
            raise ReportError(f"{path}: a level shifter needs one rise and one fall table")
        tables.setdefault(result["cell"], {})[result["corner"]] = (result["rails"], rail, entries)
    found = {}
    for cell, corners in tables.items():
        slews = sorted(set.intersection(*(set(entry["index_1"]) for _, _, entries in corners.values()
                                          for entry in entries.values())))
        loads = sorted(set.intersection(*(set(entry["index_2"]) for _, _, entries in corners.values()
                                          for entry in entries.values())))
        if not slews or not loads:
            raise ReportError(f"{cell}: its corners share no grid point")
        slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
        found[cell] = {"slew": slew, "load": load, "corners": {}}
        for corner, (rails, rail, entries) in sorted(corners.items()):
            row = {"rails": {"input": rails[rail], "VPWR": rails["VPWR"]}}
            for edge, entry in entries.items():
                row[edge] = entry["delay"][entry["index_1"].index(slew)][entry["index_2"].index(load)]
            found[cell]["corners"][corner] = row
    return found


def kit_medians(csv_path):
    """Median of |ours - kit| / |kit| in percent, per cell and pooled, from signoff's reference table."""
    path = Path(csv_path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    errors = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            # the delay and slew median leaves the constraints out, as signoff's figure does
            if row.get("table") in ("rise_constraint", "fall_constraint"):
                continue
            try:
                ours, theirs = float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, TypeError, ValueError) as error:
                raise ReportError(f"{path} line {number} cannot be read: {error}") from error
            # a fast output at a slow input edge has a negative delay in both tables
            if theirs == 0:
                raise ReportError(f"{path} line {number}: kit value is zero")
            errors.setdefault(row["cell"], []).append(100.0 * abs(ours - theirs) / abs(theirs))
    if not errors:
        raise ReportError(f"{path} holds no table entry")
    found = {cell: statistics.median(values) for cell, values in errors.items()}
    found["all"] = statistics.median([value for values in errors.values() for value in values])
    return found


def summary(report_path, measure_dir):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise ReportError(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    errors = arc_errors(report)
    lines = [f"run: {report.get('name')} ({report.get('verdict')}), {report_path}", ""]
    for key, value in sorted(report.get("figures", {}).items()):
        lines.append(f"{key}: {value:.2f}")
    name, error = worst(errors, between=True)
    lines.append(f"worst off-grid error: {error:+.2f} % ({name})")
    name, error = worst(errors, between=False)
    lines.append(f"worst grid-point difference from signoff's deck: {error:+.2f} % ({name})")
    for key in sorted(report.get("figures", {})):
        corner = re.fullmatch(r"kit_median_error_(.+)_(plain|extracted)_pct", key)
        if not corner:
            continue
        medians = kit_medians(report_path.parent / "models" / f"reference.{corner.group(1)}.csv")
        pooled = medians.pop("all")
        # our reading of the table must give signoff's own figure, else the per-cell split means nothing
        if abs(pooled - report["figures"][key]) > 0.01:
            raise ReportError(f"{key} is {report['figures'][key]:.3f} %, and its reference table gives {pooled:.3f} %")
        lines.append(f"kit median per cell at {corner.group(1)} (all: {pooled:.2f} %):")
        for cell, value in sorted(medians.items()):
            lines.append(f"  {cell}: {value:.2f} %")
    lines += ["", "worst off-grid error per cell:"]
    for cell, (name, error) in sorted(worst_per_cell(errors).items()):
        lines.append(f"  {cell}: {error:+.2f} % ({name})")
    lines += ["", "table points after refinement:"]
    measure_files = sorted(Path(measure_dir).glob("*/*/*.json"))
    if not measure_files:
        raise ReportError(f"no measurements under {measure_dir}")
    for path in measure_files:
        result = json.loads(path.read_text())
        for entry in result["timing"]:
            lines.append(f"  {result['cell']} {result['corner']} {result['flavour']} "
                         f"{entry['related_pin']}->{entry['output']} "
                         f"{entry['edge']}: {len(entry['index_1'])} x {len(entry['index_2'])}, "
                         f"{entry['passes']} passes, {entry['tested']} points tested, {entry['status']}")
    delays = shifter_delays(measure_dir)
    if delays:
        lines += ["", "level shifter delays A->X at one grid point of every corner (ns):"]
    for cell, entry in sorted(delays.items()):
        lines.append(f"  {cell} at slew {entry['slew']:g} ns, load {entry['load']:g} pF:")
        for corner, row in entry["corners"].items():
            lines.append(f"    {corner} (input {row['rails']['input']:.2f} V, VPWR {row['rails']['VPWR']:.2f} V): "
                         f"rise {row['rise']:.5f}, fall {row['fall']:.5f}")
    return "\n".join(lines) + "\n"


# rail bindings and power-down against the kit

def rails_rows(result, card):
    """(pin, attribute, kit value, measured value, agree) for every signal pin of one cell at one corner."""
    from .pg import terms

    pg = result.get("pg")
    if not pg or "bindings" not in pg or "power_down" not in pg:
        raise ReportError(f"{result['cell']} at {result['corner']}: no measured rail bindings or power-down runs")
    rows = []
    for pin in card.pins:
        measured = pg["bindings"].get(pin)
        if measured is None:
            raise ReportError(f"{result['cell']} at {result['corner']}: pin {pin} has no measured binding")
        for key in ("related_power_pin", "related_ground_pin"):
            rows.append((pin, key, card.kit(pin, key), measured[key], card.kit(pin, key) == measured[key]))
    for output in card.outputs:
        kit_value = card.kit(output, "power_down_function")
        value = pg["power_down"][output]["function"]
        rows.append((output, "power_down_function", kit_value, value, terms(kit_value) == terms(value)))
    return rows


def held_levels(result):
    """Power-down cases where the output kept a level that the function does not give."""
    found = []
    for output, entry in result["pg"]["power_down"].items():
        for rail, cases in entry["rails"].items():
            for case in cases["cases"]:
                if not case["settled"]:
                    found.append((output, rail, case))
    return found


def rails_summary(measure_dir, cells_dir):
    """The text of build/report/rails.txt from every cached measurement."""
    from .cards import load

    measure_dir = Path(measure_dir)
    paths = sorted(measure_dir.glob("*/*/*.json"))
    if not paths:
        raise ReportError(f"no measurements under {measure_dir}; characterise first")
    lines = ["Rail bindings and power_down_function, the kit's value against the one measured.", ""]
    findings = []
    shifters = []
    for path in paths:
        result = json.loads(path.read_text())
        card = load(cells_dir, result["cell"])
        name = result["cell"].removeprefix("sky130_fd_sc_hd__")
        lines.append(f"{name} at {result['corner']} {result['flavour']}")
        for pin, key, kit_value, value, agree in rails_rows(result, card):
            lines.append(f"  {pin:8s} {key:20s} kit {kit_value:24s} measured {value:24s} "
                         f"{'agrees' if agree else 'differs'}")
            if not agree:
                findings.append(f"{name} at {result['corner']}: {pin} {key} is {value}, the kit gives {kit_value}")
        for output, rail, case in held_levels(result):
            final = " ".join(f"{pin}={bit}" for pin, bit in case["final"].items())
            how = {"held": "held at 0 V", "open": "left open", "on": "on their own rail"}[case["mode"]]
            lines.append(f"  with {rail} at 0 V ({how}, {final}), {output} was {case['earlier_level']} before and "
                         f"stands at {case['volts']:.3f} V, where the function gives {case['expected']}")
        if "working_rails" in result["pg"]:
            shifters.append((name, result))
        lines.append("")
    for name, result in shifters:
        scans = result["pg"]["working_rails"]
        reference = scans["reference"]
        lines.append(f"{name} at {result['corner']} {result['flavour']}: working rails, stepped by 0.05 V from "
                     f"VPWR; the delay bound is three times the equal-rail delay at slew {reference['slew']:g} ns "
                     f"and load {reference['load']:g} pF")
        for scan in ("input rail", "output rail"):
            if scan in scans:
                entry = scans[scan]
                failing = next(step for step in entry["steps"] if step["volts"] == entry["first_failing"])
                lines.append(f"  lowest working {scan}: {entry['lowest']:.2f} V ({entry['first_failing']:.2f} V "
                             f"fails: {'; '.join(failing['why'])})")
        for step in scans["range ends"]["steps"]:
            rail, volts = next(iter(step["rails"].items()))
            verdict = "works" if step["pass"] else "fails: " + "; ".join(step["why"])
            lines.append(f"  kit range end, {rail} at {volts:g} V: {verdict}")
            if not step["pass"]:
                findings.append(f"{name} at {result['corner']} {result['flavour']}: fails at the kit's range end "
                                f"{rail} {volts:g} V")
        lines.append("")
    lines.append("Findings: " + ("none" if not findings else str(len(findings))))
    lines += [f"  {finding}" for finding in findings]
    return "\n".join(lines) + "\n"


def limits_summary(measure_dir):
    """The text of build/report/limits.txt: each output's max_capacitance, the kit's against the written one."""
    measure_dir = Path(measure_dir)
    paths = sorted(measure_dir.glob("*/*/*.json"))
    if not paths:
        raise ReportError(f"no measurements under {measure_dir}; characterise first")
    lines = ["Output limits: the output slew at the largest input slew and the kit's max_capacitance, against the",
             "kit's max_transition, from the measured tables; where it passes, the largest load inside found by",
             "simulation at that input slew is written and the kit's max_transition kept.", ""]
    changes = []
    for path in paths:
        result = json.loads(path.read_text())
        if "limits" not in result:
            raise ReportError(f"{path} holds no output limits; characterise again")
        name = result["cell"].removeprefix("sky130_fd_sc_hd__")
        for output, entry in result["limits"].items():
            worst = entry["at_kit"][0]
            where = f"{name} {output} at {result['corner']} {result['flavour']}"
            lines.append(f"{where}: kit max_capacitance {entry['kit_max_capacitance']:g} pF, slew "
                         f"{worst['slew']:.4f} ns in {worst['related_pin']} {worst['edge']} at input slew "
                         f"{worst['input_slew']:g} ns, max_transition {entry['max_transition']:g} ns: "
                         + ("passes it" if worst["over"] else "inside"))
            for row in entry["searched"]:
                lines.append(f"  {row['related_pin']} {row['edge']}: largest load inside {row['load']:g} pF, "
                             f"slew {row['slew']:.4f} ns there, {row['simulated']} loads simulated")
            if entry["max_capacitance"] != entry["kit_max_capacitance"]:
                changes.append(f"{where}: max_capacitance {entry['kit_max_capacitance']:g} -> "
                               f"{entry['max_capacitance']:g} pF (slew at the kit's value {worst['slew']:.4f} ns, "
                               f"max_transition {entry['max_transition']:g} ns)")
    lines += ["", f"Changed max_capacitance: {len(changes) or 'none'}"] + [f"  {change}" for change in changes]
    return "\n".join(lines) + "\n"
