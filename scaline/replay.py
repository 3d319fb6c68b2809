"""Table refinement replayed from a build's recorded delay decks, with no new simulation."""

import itertools
import json
import math
import re
from pathlib import Path

from . import grid, plan, spice, units
from .procedures.cell import CellRun, end_keys, short, state_key, unsettled

CANDIDATES = grid.CELL_POINTS
NAMES = ("delay", "slew")


class ReplayError(Exception):
    pass


class Unrecorded(Exception):
    """A point that the recorded build never simulated in that pass."""


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReplayError(f"{path} cannot be read: {error}") from error


def third(share):
    return f"{round(share * 3)}/3"


def candidate_name(share):
    return f"({third(share[0])}, {third(share[1])})"


# decks of one table

def input_edges(entry):
    """The input edges that move the output of a table, as delay.edges gives them."""
    output_rising = entry["edge"] == "rise"
    if entry["timing_type"] in ("rising_edge", "falling_edge"):
        return [entry["timing_type"] == "rising_edge"]
    if entry["timing_sense"] == "positive_unate":
        return [output_rising]
    if entry["timing_sense"] == "negative_unate":
        return [not output_rising]
    return [True, False]


def truth_table(result):
    """{input bits: {output: level}} from the truth rows (or a latch's open rows) of a measure file."""
    truth = result.get("truth")
    if not truth or "inputs" not in truth or "outputs" not in truth:
        raise ReplayError(f"{result.get('cell')}: the measure file has no truth table")
    rows = truth.get("open_rows") if result.get("latch") else truth.get("rows")
    if rows is None:
        raise ReplayError(f"{result['cell']}: the measure file has no truth rows")
    width = len(truth["inputs"])
    return {tuple(row[:width]): dict(zip(truth["outputs"], row[width:])) for row in rows}


def deck_names(result, entry):
    """Run folder stem and input edge of every deck that simulate_points runs for a table.

    This follows delay.combinations and the stored-level skip of simulate_points.
    """
    pin, output = entry["related_pin"], entry["output"]
    output_rising = entry["edge"] == "rise"
    inputs = result["truth"]["inputs"]
    table = truth_table(result)
    chosen = []
    for state in entry["side_states"]:
        for input_rising in input_edges(entry):
            before = dict(state, **{pin: int(not input_rising)})
            after = dict(state, **{pin: int(input_rising)})
            if entry["timing_type"] != "combinational":
                if after[result["latch"]["data_in"]] != int(output_rising):
                    continue
            else:
                rows = [table.get(tuple(vector[name] for name in inputs)) for vector in (before, after)]
                if None in rows:
                    raise ReplayError(f"{result['cell']}: the truth table has no row for {before} or {after}")
                if rows[0][output] == rows[1][output]:
                    continue
            stem = (f"delay_{pin}-{output}_{entry['edge']}_{state_key(state, list(state)) or 'none'}_"
                    f"{'r' if input_rising else 'f'}")
            chosen.append((stem, input_rising))
    if not chosen:
        raise ReplayError(f"{result['cell']}: no deck moves {output} for {pin} {entry['edge']}")
    return chosen


def deck_loads(deck_text, output):
    return [float(value) for value in re.findall(rf"^alter c_{output.lower()} = (\S+)$", deck_text, re.MULTILINE)]


def read_one(path, points, keys, output, load_scale):
    """Values of one deck folder, whose loads must be those of the points asked, in the same order."""
    try:
        log = (path / "deck.log").read_text()
        deck = (path / "deck.sp").read_text()
    except OSError as error:
        raise ReplayError(f"{path}: {error}") from error
    failure = spice.FAILURES.search(log)
    if failure:
        raise ReplayError(f"{path}: ngspice reports '{failure.group(0)}', which stops a build")
    # deck.sp gives each load to six digits, which 1e-5 of it covers
    loads = deck_loads(deck, output)
    if len(loads) != len(points):
        raise ReplayError(f"{path}: the deck has {len(loads)} loads for {len(points)} points asked")
    for index, (load, (_, asked)) in enumerate(zip(loads, points)):
        if abs(load - asked * load_scale) > 1e-5 * abs(asked * load_scale):
            raise ReplayError(f"{path}: point {index} has load {load:g} F where {asked * load_scale:g} F "
                              f"was asked")
    return spice.parse(log, path / "deck.sp", len(points), keys)


def slices(path):
    """The folders of a pass run as one deck, or dealt over decks path_part1, path_part2 and so on."""
    if path.exists():
        if path.with_name(f"{path.name}_part1").exists():
            raise ReplayError(f"{path} exists beside its slices, so the folders mix two builds")
        return [path]
    found = []
    while path.with_name(f"{path.name}_part{len(found) + 1}").exists():
        found.append(path.with_name(f"{path.name}_part{len(found) + 1}"))
    return found or [path]


def read_pass(path, points, keys, output, load_scale):
    """Values of a pass at one window scale; a pass dealt over n decks gave deck k the points k-1,
    k-1+n and so on, as the build pool deals them."""
    folders = slices(path)
    values = [None] * len(points)
    for number, folder in enumerate(folders):
        chosen = list(range(len(points)))[number::len(folders)]
        for index, entry in zip(chosen, read_one(folder, [points[index] for index in chosen], keys, output,
                                                 load_scale)):
            values[index] = entry
    return values


def read_deck(folder, points, keys, output, output_rising, load_scale):
    """Values of a deck as the build used them: the first of its window scales whose output settled."""
    scales = CellRun.WINDOW_SCALES
    finals = [{output: int(output_rising)} for _ in points]
    for scale in scales:
        path = folder if scale == 1 else folder.with_name(f"{folder.name}_window_x{scale}")
        try:
            values = read_pass(path, points, keys, output, load_scale)
        except spice.SpiceError as error:
            if "was not measured" not in str(error) or scale == scales[-1]:
                raise ReplayError(str(error)) from error
            continue
        if not unsettled(values, finals, CellRun.SETTLE_BAND):
            later = [folder.with_name(f"{folder.name}_window_x{other}") for other in scales if other > scale]
            stale = [str(other) for other in later if slices(other)[0].exists()]
            if stale:
                raise ReplayError(f"{path} settled, yet {', '.join(stale)} exists, so the folders mix two builds")
            return values
    raise ReplayError(f"{folder}: no window settled, so the build could not have used this deck")


def worst_over(decks, time_scale, derate):
    """Worst delay and slew of each point over the decks of a table, as simulate_points combines them."""
    combined = None
    for values in decks:
        entries = [{"delay": measured["delay"] / time_scale,
                    "slew": abs(measured["t_second"] - measured["t_first"]) / derate / time_scale}
                   for measured in values]
        if combined is None:
            combined = entries
        else:
            if len(entries) != len(combined):
                raise ReplayError(f"decks of one pass give {len(combined)} and {len(entries)} points")
            combined = [{name: max(old[name], new[name]) for name in NAMES} for old, new in zip(combined, entries)]
    if combined is None:
        raise ReplayError("no deck to combine")
    return combined


# one table

class Table:
    """One timing table of a measure file and the decks of each of its passes."""

    def __init__(self, build, result, entry, header):
        self.result = result
        self.entry = entry
        self.header = header
        self.folder = Path(build) / "run" / result["corner"] / result["flavour"] / short(result["cell"])
        self.decks = deck_names(result, entry)
        self.time_scale = units.time_scale(header)
        self.time_ps = self.time_scale / 1e-12
        self.derate = float(header["attributes"]["slew_derate_from_library"])
        self.load_scale = units.capacitance_scale(header)
        self.keys = (["delay", "t_first", "t_second", "window"] + [f"q_{name}" for name in result["rails"]]
                     + end_keys([entry["output"]]))
        self.recorded = []

    @property
    def label(self):
        entry = self.entry
        return (f"{self.result['corner']} {self.result['flavour']} {short(self.result['cell'])} "
                f"{entry['related_pin']}->{entry['output']} {entry['edge']}")

    def kit_grid(self):
        cell = self.header["cells"].get(self.result["cell"])
        try:
            grids = cell["pins"][self.entry["output"]]["timing_grids"][self.entry["related_pin"]]
            table = grids["cell_rise" if self.entry["edge"] == "rise" else "cell_fall"]
            return table["index_1"], table["index_2"]
        except (KeyError, TypeError):
            raise ReplayError(f"{self.label}: the kit header has no grid for this table") from None

    def simulate_pass(self, points):
        """Values of the next pass from its run folders, kept for later replays."""
        tag = f"run{len(self.recorded) + 1}"
        decks = [read_deck(self.folder / f"{stem}_{tag}", points, self.keys, self.entry["output"],
                           self.entry["edge"] == "rise", self.load_scale) for stem, _ in self.decks]
        answers = worst_over(decks, self.time_scale, self.derate)
        self.recorded.append(dict(zip(points, answers)))
        return answers

    def recorded_answers(self):
        """A simulate that answers each pass only from the values recorded in that pass."""
        passes = itertools.count()

        def simulate(points):
            index = next(passes)
            known = self.recorded[index] if index < len(self.recorded) else {}
            absent = [point for point in points if point not in known]
            if absent:
                raise Unrecorded(f"pass {index}: {len(absent)} of {len(points)} points were never simulated")
            return [known[point] for point in points]
        return simulate

    def replay_recorded(self):
        """The current rule on the recorded decks, which must give the measure file's table exactly."""
        xs, ys = self.kit_grid()
        trace = []
        self.recorded = []
        refined = grid.refine(xs, ys, {}, self.simulate_pass, self.time_ps, trace=trace)
        entry = self.entry
        wrong = [key for key in ("index_1", "index_2", "passes", "tested", "status")
                 if refined[key] != entry.get(key)]
        wrong += [name for name in NAMES if refined["tables"][name] != entry.get(name)]
        if wrong:
            raise ReplayError(f"{self.label}: the replay differs from the measure file in {', '.join(wrong)}")
        extra = [f"{stem}_run{len(trace) + 1}" for stem, _ in self.decks
                 if slices(self.folder / f"{stem}_run{len(trace) + 1}")[0].exists()]
        if extra:
            raise ReplayError(f"{self.label}: {', '.join(extra)} exists beyond the recorded passes")
        return {"result": refined, "trace": trace}

    def replay(self, cell_points):
        """The rule with other cell points on the recorded passes. Its result is None where it asks for a
        point that was never simulated."""
        xs, ys = self.kit_grid()
        trace = []
        try:
            refined = grid.refine(xs, ys, {}, self.recorded_answers(), self.time_ps, cell_points=cell_points,
                                  trace=trace)
        except Unrecorded:
            return {"result": None, "trace": trace}
        return {"result": refined, "trace": trace}


# decisions

def decisions(run):
    """What followed each pass: the next grid, or the final status. A replay that stopped has no decision
    for the pass it stopped in."""
    trace = run["trace"]
    found = []
    for index in range(len(trace)):
        if "found" not in trace[index]:
            break
        if index + 1 < len(trace):
            found.append((trace[index + 1]["index_1"], trace[index + 1]["index_2"]))
        else:
            found.append(run["result"]["status"])
    return found


def first_difference(full, small):
    """The first pass whose decision differs between two replays of a table, or None."""
    full_steps, small_steps = decisions(full), decisions(small)
    for index, decision in enumerate(full_steps):
        if index >= len(small_steps):
            raise ReplayError(f"the smaller set stopped at pass {index} with the same grids")
        ours = full["trace"][index]
        theirs = small["trace"][index]
        if (ours["index_1"], ours["index_2"]) != (theirs["index_1"], theirs["index_2"]):
            raise ReplayError(f"pass {index} starts on two grids, so an earlier difference was missed")
        if small_steps[index] != decision:
            return index
    if len(small_steps) != len(full_steps):
        raise ReplayError("the smaller set went on after the full set stopped with the same decisions")
    return None


def lost_misses(full, small, index, time_ps):
    """Misses of the full set in a pass that the smaller set did not test, worst share of tolerance first,
    as (share, error in ps, name, x, y, decides). The error is the interpolated value less the simulated one.

    A miss decides where its own split adds a grid line that the smaller set's next grid lacks, or where
    the smaller set ended at that pass.
    """
    ours, theirs = full["trace"][index], small["trace"][index]
    after = decisions(small)[index]
    seen = {(miss[1], miss[2], miss[3]) for miss in theirs["found"]}
    measured = {(point[0], point[1]): values for point, values in zip(ours["points"], ours["measured"])}
    lost = []
    for miss in ours["found"]:
        error, x, y, name = miss[:4]
        if (x, y, name) in seen:
            continue
        decides = isinstance(after, str)
        if not decides:
            new_x, new_y = grid.split(ours["index_1"], ours["index_2"], [miss], ours["edge_scores"])
            decides = not (set(new_x) <= set(after[0]) and set(new_y) <= set(after[1]))
        share = error / grid.tolerance(measured[(x, y)][name], time_ps)
        lost.append((share, math.copysign(error, miss[6]) * time_ps, name, x, y, decides))
    lost.sort(key=lambda miss: -miss[0])
    return lost


def tested_on(trace, cell_points):
    """Tested points of a rule on the grids of a trace, with the same edges done before each pass."""
    done = set()
    count = 0
    for step in trace:
        points = grid.test_points(step["index_1"], step["index_2"], done, cell_points)
        count += len(points)
        done |= {point[4] for point in step["points"]}
    return count


# a build

def measure_files(build):
    files = sorted(Path(build).glob("measure/*/*/*.json"))
    if not files:
        raise ReplayError(f"{build}: no measure files under measure/CORNER/FLAVOUR")
    return files


def replay_build(build, the_plan=None, candidates=CANDIDATES):
    """Every table of a build replayed with the current rule, then with each one-point candidate."""
    build = Path(build)
    the_plan = the_plan or plan.load()
    files = measure_files(build)
    headers = {}
    tables = []
    for path in files:
        result = read_json(path)
        corner, flavour = path.parent.parent.name, path.parent.name
        if (result.get("corner"), result.get("flavour"), result.get("cell")) != (corner, flavour, path.stem):
            raise ReplayError(f"{path}: the file names {result.get('corner')} {result.get('flavour')} "
                              f"{result.get('cell')}")
        kit_name = plan.corner(corner, the_plan)["kit"]
        if kit_name not in headers:
            headers[kit_name] = read_json(build / f"kit_header.{kit_name}.json")
        header = headers[kit_name]
        if header.get("source") != result.get("kit_header"):
            raise ReplayError(f"{path}: measured with the header of {result.get('kit_header')}, "
                              f"but kit_header.{kit_name}.json holds {header.get('source')}")
        if not result.get("timing"):
            raise ReplayError(f"{path}: no timing tables")

        for entry in result["timing"]:
            table = Table(build, result, entry, header)
            full = table.replay_recorded()
            row = {"label": table.label, "full": full, "candidates": {},
                   "grid_points": len(full["result"]["index_1"]) * len(full["result"]["index_2"])}
            for share in candidates:
                small = table.replay((share,))
                index = first_difference(full, small)
                lost = [] if index is None else lost_misses(full, small, index, table.time_ps)
                if index is not None and not any(miss[5] for miss in lost):
                    raise ReplayError(f"{table.label}: decisions differ at pass {index}, yet no lost miss "
                                      f"changes them")
                row["candidates"][share] = {"differs": index, "stopped": small["result"] is None, "lost": lost}
            tables.append(row)
    return {"build": str(build), "files": len(files), "tables": tables}


def report(replayed, candidates=CANDIDATES):
    tables = replayed["tables"]
    full_tested = sum(row["full"]["result"]["tested"] for row in tables)
    one_tested = sum(tested_on(row["full"]["trace"], candidates[:1]) for row in tables)
    grid_points = sum(row["grid_points"] for row in tables)
    seven = [float(index) for index in range(7)]
    lines = [f"refinement replay of {replayed['build']}",
             f"{replayed['files']} measure files, {len(tables)} tables. The current rule gives every recorded grid, "
             f"pass count, tested count, status and delay and slew table.",
             "",
             "tested points         whole build   share of all points   7 by 7 table",
             f"four inside a cell    {full_tested:11d}   {100 * full_tested / (full_tested + grid_points):17.1f} %"
             f"   {len(grid.test_points(seven, seven)):12d}",
             f"one inside a cell     {one_tested:11d}   {100 * one_tested / (one_tested + grid_points):17.1f} %"
             f"   {len(grid.test_points(seven, seven, cell_points=candidates[:1])):12d}",
             f"grid points           {grid_points:11d}"]

    same_everywhere = []
    for share in candidates:
        rows = [row for row in tables if row["candidates"][share]["differs"] is not None]
        if not rows:
            same_everywhere.append(candidate_name(share))
        lines += ["", f"one point at {candidate_name(share)}: {len(tables)} tables replayed, "
                      f"{len(tables) - len(rows)} with the same decisions, {len(rows)} differ"]
        for row in rows:
            found = row["candidates"][share]
            deciding = [miss for miss in found["lost"] if miss[5]]
            share_of, error_ps, name, x, y, _ = deciding[0]
            lines.append(f"  {row['label']}: pass {found['differs']}"
                         + (", replay stopped" if found["stopped"] else "")
                         + f", {len(found['lost'])} misses lost, {len(deciding)} deciding, worst {name} at "
                           f"slew {x:.6g} load {y:.6g}, {share_of:.2f} of tolerance, {error_ps:+.2f} ps")

    lines += ["", "same decisions on every table: " + (", ".join(same_everywhere) or "no candidate")]
    return "\n".join(lines)
