"""A second simulation of the parallel-device merge: every figure on the merged netlist against the unmerged one."""

import json
import math
import re
import sys
import threading
import time
from pathlib import Path

from .. import kit, netlist, plan, spice
from ..cards import load as load_card
from ..procedures import delay, leakage, rails, truth
from ..procedures.cell import CellRun, CharacteriseError, end_keys, short, state_key, unsettled

VARIANTS = ("merged", "unmerged", "unmerged_reltol")
KINDS = ("delay", "slew", "charge", "leakage")
JUDGED = ("delay", "slew", "charge")
UNITS = {"delay": "s", "slew": "s", "charge": "C", "leakage": "A"}

# The build's delay decks run at reltol=1e-4 with a largest step of at most 3 ps. There the merged and the
# unmerged netlist, whose time steps each follow their own devices, differ by as much as ngspice's own error
# at those settings, which a reltol change alone does not show. So every delay deck of the check runs where
# both netlists converge, at reltol 1e-6 and a largest step of 1 ps, and its noise run at 1e-7 and 0.5 ps:
# a mis-merge moves a figure there as it does in the build, and the solver's error no longer does.
DELAY_SETTINGS = {"merged": ("1e-6", 1e-12), "unmerged": ("1e-6", 1e-12), "unmerged_reltol": ("1e-7", 0.5e-12)}
BUILD_RELTOL = "reltol=1e-4 "
# The leakage decks leave reltol at ngspice's default of 1e-3, and only their noise run gains reltol=1e-5 on
# the .option line that sets gmin.
LEAKAGE_RELTOL = (".option gmin=1e-15 ", ".option gmin=1e-15 reltol=1e-5 ")
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


class MergeCheckError(Exception):
    pass


def tightened(deck, kind, where, variant):
    """The deck as the merge check runs it in one variant: a delay deck at that variant's reltol and largest
    step (DELAY_SETTINGS), a leakage deck with reltol=1e-5 in the noise run and as the build wrote it
    otherwise."""
    if kind == "delay":
        reltol, largest = DELAY_SETTINGS[variant]
        old, new = BUILD_RELTOL, f"reltol={reltol} "
    elif variant == "unmerged_reltol":
        (old, new), largest = LEAKAGE_RELTOL, None
    else:
        return deck
    lines = deck.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if old in line]
    if len(found) != 1 or not lines[found[0]].lower().startswith(".option"):
        raise MergeCheckError(f"{where}: expected '{old.strip()}' on exactly one .option line, "
                              f"found it on {len(found)} lines")
    lines[found[0]] = lines[found[0]].replace(old, new, 1)
    text = "".join(lines)
    if text.count("reltol=") != 1:
        raise MergeCheckError(f"{where}: the deck sets reltol {text.count('reltol=')} times after the change")
    if largest is None:
        return text
    runs = TRAN.findall(text)
    if not runs or any(step != tmax for step, _, tmax in runs):
        raise MergeCheckError(f"{where}: expected tran lines whose step and largest step are equal, "
                              f"found {len(runs)} tran lines")

    def smaller(found):
        step = f"{min(float(found.group(1)), largest):.6g}"
        return f"tran {step} {found.group(2)} 0 {step}"
    return TRAN.sub(smaller, text)


def number(measured, key, where):
    value = measured.get(key) if isinstance(measured, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MergeCheckError(f"{where}: {key} is {value!r}, no measured value")
    return float(value)


def delay_figures(measured, rails, where):
    """{(kind, name): value} of one delay point."""
    figures = {("delay", "delay"): number(measured, "delay", where),
               ("slew", "slew"): abs(number(measured, "t_second", where) - number(measured, "t_first", where))}
    for rail in rails:
        figures[("charge", f"q_{rail}")] = number(measured, f"q_{rail}", where)
    return figures


def leakage_figures(entries, rails, where):
    """{(kind, name): value} of every state in a run's leakage list."""
    if not entries:
        raise MergeCheckError(f"{where}: no leakage state was measured")
    figures = {}
    for entry in entries:
        for rail in rails:
            figures[("leakage", f"i_{rail} {entry['when']}")] = number(entry["current"], rail, where)
    return figures


def rows_of(label, deck, found):
    """One row a figure: found is {variant: {(kind, name): value}} of one deck."""
    missing = [variant for variant in VARIANTS if variant not in found]
    if missing:
        raise MergeCheckError(f"{label} {deck}: no result from the {', '.join(missing)} run")
    keys = list(found["merged"])
    if not keys:
        raise MergeCheckError(f"{label} {deck}: no figure")
    rows = []
    for kind, name in keys:
        values = {}
        for variant in VARIANTS:
            if (kind, name) not in found[variant]:
                raise MergeCheckError(f"{label} {deck}: the {variant} run has no {name}")
            values[variant] = found[variant][(kind, name)]
        rows.append({"cell": label, "kind": kind, "figure": name.split()[0], "what": f"{deck} {name}", **values})
    return rows


# judgement

def judge(rows):
    """The noise of each figure of each cell, and every row that misses it.

    A figure is the delay, the slew, or the charge or leakage current of one rail. Its noise is the
    largest difference that the reltol change made to it over the cell's decks, and a merged value
    misses when it differs from the unmerged one at the build's reltol by more. Leakage is measured
    and reported but not judged, because the build reads leakage from the unmerged netlist. Each row
    gains its "difference" and "noise". Returns ({(cell, figure): (noise, row)}, misses).
    """
    if not rows:
        raise MergeCheckError("nothing was simulated")
    for row in rows:
        if row.get("kind") not in KINDS:
            raise MergeCheckError(f"{row.get('what', 'a row')}: no kind {row.get('kind')!r}")
        for variant in VARIANTS:
            value = row.get(variant)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MergeCheckError(f"{row['cell']} {row.get('what', 'a row')}: {variant} is {value!r}, "
                                      "not a number")
    missing = [kind for kind in KINDS if not any(row["kind"] == kind for row in rows)]
    if missing:
        raise MergeCheckError(f"no {', '.join(missing)} figure was simulated")
    noise = {}
    for row in rows:
        key = (row["cell"], row["figure"])
        spread = abs(row["unmerged_reltol"] - row["unmerged"])
        if key not in noise or spread > noise[key][0]:
            noise[key] = (spread, row)
    for (cell, figure), (spread, row) in noise.items():
        if row["kind"] in JUDGED and spread <= 0:
            raise MergeCheckError(f"{cell}: the reltol change moved no {figure}, so there is no noise to judge "
                                  "against")
    misses = []
    for row in rows:
        row["difference"] = abs(row["merged"] - row["unmerged"])
        row["noise"] = noise[(row["cell"], row["figure"])][0]
        if row["kind"] in JUDGED and row["difference"] > row["noise"]:
            misses.append(row)
    return noise, misses


def share(row):
    """A row's merged difference as a share of its figure's noise."""
    if row["noise"] > 0:
        return row["difference"] / row["noise"]
    return 0.0 if row["difference"] == 0 else math.inf


def worst(rows, kind):
    """The row of one kind whose merged difference is the largest share of its noise, or None."""
    found = None
    for row in rows:
        if row["kind"] == kind and (found is None or share(row) > share(found)):
            found = row
    return found


# simulation

class CellCheck:
    """One cell at one corner and flavour, run on the merged netlist, the unmerged one, and the unmerged one
    at the tighter reltol, each in a folder of its own."""

    def __init__(self, card, corner, flavour, header, root, build):
        self.label = f"{corner['name']} {flavour} {short(card.name)}"
        folder = Path(build) / "merge_check" / corner["name"] / flavour / short(card.name)
        self.runs = {variant: CellRun(card, corner, flavour, header, root, build, merge=variant == "merged",
                                      run_dir=folder / variant) for variant in VARIANTS}
        self.card = card
        self.decks = 0
        self.lock = threading.Lock()
        texts = {variant: run.bench.netlist.read_text() for variant, run in self.runs.items()}
        self.devices = (len(netlist.devices(texts["unmerged"])), len(netlist.devices(texts["merged"])))
        if len(netlist.devices(texts["unmerged_reltol"])) != self.devices[0]:
            raise MergeCheckError(f"{self.label}: the two unmerged netlists differ in their device count")

    @property
    def merged(self):
        return self.runs["merged"]

    def share_prelims(self):
        """The unmerged runs take the merged run's table, arcs and vectors, so that all three run the same decks."""
        for variant in VARIANTS[1:]:
            run = self.runs[variant]
            run.table, run.arcs, run.vectors = self.merged.table, self.merged.arcs, self.merged.vectors

    def execute(self, jobs):
        """Values of one Job a variant, run one after another, each deck at its variant's settings (tightened)."""
        values = {}
        for variant, (job, kind) in jobs.items():
            job.deck = tightened(job.deck, kind, job.deck_path, variant)
            with self.lock:
                self.decks += 1
            values[variant] = spice.run(job)
        return values

    def tasks(self):
        """One Task a delay deck and one for the leakage, each returning its rows."""
        tasks = [spice.Task(f"{short(self.card.name)} leakage", self.leakage_rows)]
        if not self.merged.arcs:
            raise MergeCheckError(f"{self.label}: no timing arc to simulate")
        slew, load = delay.nominal(self.merged)
        for arc in self.merged.arcs:
            for output_rising, inputs in delay.edges(self.merged, arc):
                for state, input_rising, _, _, stored in delay.edge_runs(self.merged, arc, output_rising, inputs):
                    name = (f"delay {arc['related_pin']}-{arc['output']} {'rise' if output_rising else 'fall'} "
                            f"{state_key(state, list(state)) or 'none'} {'r' if input_rising else 'f'}")
                    tasks.append(spice.Task(
                        f"{short(self.card.name)} {name}",
                        lambda name=name, arc=arc, output_rising=output_rising, state=state,
                        input_rising=input_rising, stored=stored: self.delay_rows(
                            name, arc, input_rising, output_rising, state, (slew, load), stored)))
        if len(tasks) == 1:
            raise MergeCheckError(f"{self.label}: no arc moves an output, so no delay deck was made")
        return tasks

    def delay_rows(self, name, arc, input_rising, output_rising, state, point, stored):
        """Rows of one delay deck. A window whose output has not crossed or settled in any run is run again,
        in all three, at the next window scale that the build uses."""
        output = arc["output"]
        keys = ["delay", "t_first", "t_second", "window"] + [f"q_{rail}" for rail in self.merged.rails] \
            + end_keys([output])
        finals = [{output: int(output_rising)}]
        for scale in CellRun.WINDOW_SCALES:
            label = name if scale == 1 else f"{name} window x{scale}"
            jobs = {variant: (run.job(label, run.bench.delay(arc, input_rising, output_rising, state, [point],
                                                             stored, scale), 1, keys), "delay")
                    for variant, run in self.runs.items()}
            try:
                values = self.execute(jobs)
            except spice.SpiceError as error:
                if "was not measured" not in str(error) or scale == CellRun.WINDOW_SCALES[-1]:
                    raise
                continue
            away = [(variant, unsettled(found, finals, CellRun.SETTLE_BAND)) for variant, found in values.items()]
            away = [(variant, found) for variant, found in away if found]
            if not away:
                found = {variant: delay_figures(measured[0], self.merged.rails, jobs[variant][0].deck_path)
                         for variant, measured in values.items()}
                return rows_of(self.label, name, found)
        variant, ((_, pin, volts, level), *_) = away[0]
        raise MergeCheckError(f"{jobs[variant][0].deck_path}: {pin} stands at {volts:.4f} V at the end of a window "
                              f"doubled twice, away from its level {level}")

    def leakage_rows(self):
        found = {}
        latch = bool(self.card.latch)
        # the merged run's leakage reads the merged netlist, which the build leaves to the transients
        merged = self.runs["merged"].bench
        merged.dc_netlist = merged.netlist
        for variant, run in self.runs.items():
            jobs = [(leakage.leakage_job(run), leakage.apply_leakage)]
            if latch:
                jobs.append((leakage.hold_leakage_job(run), leakage.apply_hold_leakage))
            for job, apply in jobs:
                values = self.execute({variant: (job, "leakage")})[variant]
                try:
                    apply(run, values)
                except CharacteriseError as error:
                    raise MergeCheckError(f"{job.deck_path}: {error}") from None
            found[variant] = leakage_figures(run.result["leakage"], run.rails, run.run_dir / "leakage")
        return rows_of(self.label, "leakage", found)


def prelims(checks, workers, stream):
    """Rail bindings, truth table and the latch's sequences, once, in the merged run, whose DC decks read
    the unmerged netlist as the build's do; returns the number of decks run."""
    runs = [check.merged for check in checks]
    for run, values in zip(runs, spice.run_all([rails.binding_job(run) for run in runs], workers, "bindings", stream)):
        rails.apply_binding(run, values)
    for run, values in zip(runs, spice.run_all([truth.truth_job(run) for run in runs], workers, "truth", stream)):
        truth.apply_truth(run, values)
    latches = [run for run in runs if run.card.latch]
    for run, values in zip(latches, spice.run_all([truth.sequence_job(run) for run in latches], workers, "sequences",
                                                  stream)):
        truth.apply_sequences(run, values)
    for check in checks:
        check.share_prelims()
    return 2 * len(runs) + len(latches)


# the check

def run(build, cells_dir, root, files, workers, stream=sys.stderr):
    """Every (corner, flavour, cells) of `files`, merged against unmerged; returns (report text, misses)."""
    started = time.monotonic()
    build = Path(build)
    if not files:
        raise MergeCheckError("no corner, flavour and cells were asked for")
    the_plan = plan.load()
    checks = []
    for corner_name, flavour, cells in files:
        if not cells:
            raise MergeCheckError(f"no cell asked for at {corner_name} {flavour}")
        plan.deliverable(corner_name, flavour, cells, the_plan)
        corner = plan.corner(corner_name, the_plan)
        header = kit.header(corner["kit"], the_plan["cells"], root, build)
        for cell in cells:
            checks.append(CellCheck(load_card(cells_dir, cell), corner, flavour, header, root, build))

    decks = prelims(checks, workers, stream)
    tasks = [(check, task) for check in checks for task in check.tasks()]
    found = spice.run_all([task for _, task in tasks], workers, "merge check", stream)
    rows = [row for rows in found for row in rows]
    by_cell = {check.label: [row for (owner, _), rows in zip(tasks, found) if owner is check for row in rows]
               for check in checks}
    noise, misses = judge(rows)

    folder = build / "merge_check"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").write_text(json.dumps(rows, indent=1))
    seconds = time.monotonic() - started
    decks += sum(check.decks for check in checks)
    return report(checks, by_cell, noise, misses, decks, seconds), misses


def report(checks, by_cell, noise, misses, decks, seconds):
    lines = ["Merge check: every cell on its merged netlist against its unmerged one, each delay deck at the "
             "middle of the kit grid and every leakage state.",
             "The delay decks run at reltol 1e-6 and a largest step of 1 ps, where both netlists converge. The "
             "noise of a figure (the delay, the slew, or the charge or leakage current of one rail) is the "
             "largest difference that a tighter run made to it over the cell's decks on the unmerged netlist "
             "(reltol 1e-7 and 0.5 ps in the delay decks, reltol 1e-5 against ngspice's default of 1e-3 in the "
             "leakage decks). Leakage is not judged: the build reads it from the unmerged netlist.",
             "", "Cells (of each kind, the figure whose merged difference is the largest share of its noise):"]
    for check in checks:
        rows = by_cell[check.label]
        parts = []
        for kind in KINDS:
            row = worst(rows, kind)
            if row is None:
                parts.append(f"{kind} none")
                continue
            name = kind if row["figure"] == kind else f"{kind} {row['figure']}"
            parts.append(f"{name} {row['difference']:.3g} against {row['noise']:.3g} {UNITS[kind]}"
                         + ("" if kind in JUDGED else " (not judged)"))
        before, after = check.devices
        lines.append(f"  {check.label}: {before} devices, {after} merged, {len(rows)} figures; " + ", ".join(parts))
    lines += ["", "Noise of each figure, over the cells:"]
    for kind in KINDS:
        found = [(spread, row) for (_, figure), (spread, row) in noise.items() if row["kind"] == kind]
        low, high = min(found, key=lambda item: item[0]), max(found, key=lambda item: item[0])
        lines.append(f"  {kind}: {low[0]:.3g} ({low[1]['cell']} {low[1]['figure']}) to {high[0]:.3g} "
                     f"({high[1]['cell']} {high[1]['figure']}) {UNITS[kind]}")
    lines += ["", f"{decks} ngspice runs in {seconds:.0f} s.", f"Misses: {len(misses) or 'none'}"]
    for row in misses:
        lines.append(f"miss: {row['cell']} {row['what']}: merged {row['merged']:.6g}, unmerged {row['unmerged']:.6g} "
                     f"{UNITS[row['kind']]}, difference {row['difference']:.3g} over the noise of its figure "
                     f"{row['noise']:.3g}")
    return "\n".join(lines) + "\n"
