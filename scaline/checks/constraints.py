"""Our own check of a latch's written setup, hold and pulse width: a fresh session places D at each
chosen entry and one resolution step past it."""

import json
import sys
from pathlib import Path

from .. import kit, plan
from ..cards import load as load_card
from ..procedures.cell import CellRun, CharacteriseError, short
from ..procedures.constraints import CAPTURED, FAR, PULSE_FAR, ConstraintError, Trials, reference_delay
from ..spice import Session
from ..views.liberty import library_name


def check_points(table, limits):
    """Entries that our check simulates, as (related slew, data slew or None, value, limit).

    A grid gets its middle entry and one off the diagonal, so that a transposed table shows. A pulse
    width gets its middle entry where the latch sets it, else the first entry that the latch sets.
    """
    index_1 = table["index_1"]
    middle = len(index_1) // 2
    if "index_2" in table:
        picks = [(middle, len(table["index_2"]) // 2), (0, len(table["index_2"]) - 1)]
        return [(index_1[i], table["index_2"][j], table["values"][i][j], limits[i][j]) for i, j in picks]
    order = [middle] + [i for i in range(len(index_1)) if i != middle]
    chosen = next((i for i in order if limits[i] == "latch"), middle)
    return [(index_1[chosen], None, table["values"][chosen], limits[chosen])]


def verdict(at_written, just_past):
    """The written value must pass and a value one resolution step past it must fail."""
    if not at_written:
        return "fails at the written value"
    if just_past:
        return "still passes one step past the written value"
    return "pass"


def written_constraints(library_path, cell):
    """Constraint tables of one cell, read back from a written Liberty file, in library time units."""
    from liberty.parser import parse_liberty

    def text(value):
        return str(getattr(value, "value", value))

    def numbers(value):
        return [float(item) for item in text(value).replace("\\", "").split(",") if item.strip()]

    path = Path(library_path)
    if not path.is_file():
        raise ConstraintError(f"{path} is missing")
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not found:
        raise ConstraintError(f"{path} has no cell {cell}")
    tables = []
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = text(timing.get("timing_type"))
            if kind not in ("setup_falling", "hold_falling", "min_pulse_width"):
                continue
            for group in timing.groups:
                entry = {"pin": text(pin.args[0]), "timing_type": kind, "table": group.group_name,
                         "index_1": numbers(group.get_attributes("index_1")[0][0])}
                rows = [numbers(row) for row in group.get_attributes("values")[0]]
                if group.get_attributes("index_2"):
                    entry["index_2"] = numbers(group.get_attributes("index_2")[0][0])
                    entry["values"] = rows
                else:
                    entry["values"] = rows[0]
                tables.append(entry)
    if not tables:
        raise ConstraintError(f"{path}: cell {cell} has no setup, hold or pulse width table")
    return tables


def check_written(run, library_path, measured):
    """At chosen entries of each written table, a fresh session places D at the value and one step past it.

    measured maps (timing_type, table) to the measured entry, with the bisection's step (resolution, in
    library units) and what set each value (limits). Returns report rows.
    """
    trials = Trials(run, 10.0)
    scale = run.time_scale
    rows = []
    for table in written_constraints(library_path, run.card.name):
        kind, name = table["timing_type"], table["table"]
        entry = measured[(kind, name)]
        step = entry["resolution"]
        rising = name == "rise_constraint"
        trials.degrade_pct = run.kit_cell["pins"][table["pin"]]["constraints"][kind].get(
            "violation_delay_degrade_pct", 10.0)
        for number, (related, data, value, limit) in enumerate(check_points(table, entry["limits"])):
            folder = run.run_dir / "constraint_check" / f"{kind}_{name}_{number}"
            label = f"check {kind} {name} {number}"
            at, past = value * scale, (value - step) * scale
            if kind == "setup_falling":
                with Session(label, folder, trials.deck(label)) as session:
                    values, edge = trials.setup_trial(session, related, data, rising, FAR)
                    reference = reference_delay(values, edge)
                    outcome = [trials.setup_trial(session, related, data, rising, x, reference) == CAPTURED
                               for x in (at, past)]
                result = verdict(*outcome)
            elif kind == "hold_falling":
                with Session(label, folder, trials.deck(label)) as session:
                    outcome = [trials.hold_trial(session, related, data, rising, x) for x in (at, past)]
                result = verdict(*outcome)
            else:
                # the written width is the wider of the two data levels: both capture there, one fails past it
                outcome = [True, True]
                widths = (at, past) if limit == "latch" else (at,)
                for level in (0, 1):
                    with Session(label, folder.with_name(f"{folder.name}_D{level}"), trials.deck(label)) as session:
                        values, edge = trials.pulse_trial(session, related, level, PULSE_FAR)
                        reference = reference_delay(values, edge)
                        results = [trials.pulse_trial(session, related, level, x, reference) == CAPTURED
                                   for x in widths]
                    outcome = [outcome[0] and results[0], outcome[1] and results[-1]]
                if limit == "latch":
                    result = verdict(*outcome)
                else:
                    result = ("pass at the written value, which the full swing sets at every slew" if outcome[0]
                              else "fails at the written value")
            rows.append({"pin": table["pin"], "timing_type": kind, "table": name, "related_slew": related,
                         "data_slew": data, "value": value, "step": step, "limit": limit, "verdict": result})
    return rows


def check_constraints(build, corner_name, flavour, cells_dir, root=None, stream=sys.stdout):
    """Our own check of every latch's written constraints; prints a report and returns the rows that failed."""
    build = Path(build)
    root = Path(root) if root else kit.kit_root()
    corner = plan.corner(corner_name)
    header_path = build / f"kit_header.{corner['kit']}.json"
    if not header_path.is_file():
        raise CharacteriseError(f"no cached kit header {header_path}; characterise first")
    header = json.loads(header_path.read_text())
    library = build / "lib" / flavour / f"{library_name(corner_name, flavour)}.lib"
    rows = []
    for path in sorted((build / "measure" / corner_name / flavour).glob("*.json")):
        result = json.loads(path.read_text())
        if not result.get("constraints"):
            continue
        run = CellRun(load_card(cells_dir, result["cell"]).bind(result["pg"]["bindings"]), corner, flavour, header,
                      root, build)
        measured = {(group["timing_type"], table): entry for group in result["constraints"]
                    for table, entry in group["tables"].items()}
        for row in check_written(run, library, measured):
            rows.append(dict(row, cell=result["cell"]))
    if not rows:
        raise CharacteriseError(f"no latch with constraints under {build / 'measure' / corner_name / flavour}")
    lines = [f"constraint check at {corner_name} {flavour}, against {library}"]
    for row in rows:
        data = "" if row["data_slew"] is None else f", {row['data_slew']:g} ns on {row['pin']}"
        lines.append(f"  {short(row['cell'])} {row['timing_type']} {row['table']} at {row['related_slew']:g} ns on "
                     f"the enable{data}: written {row['value']:.5f} ns, step {row['step'] * 1000:.2f} ps: "
                     f"{row['verdict']}")
    text = "\n".join(lines) + "\n"
    out = build / "report" / f"constraint_check.{corner_name}.{flavour}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if stream:
        print(text, end="", file=stream)
    return [row for row in rows if not row["verdict"].startswith("pass")]
