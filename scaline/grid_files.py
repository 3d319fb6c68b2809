"""Refined grids committed as data: one TOML file per file of the plan, one entry per table."""

import hashlib
import json
import math
import re
import subprocess
import threading
import tomllib
from pathlib import Path

from . import plan

FOLDER = plan.ROOT / "grids"
GENERATOR = "scaline refine (scaline/grid_files.py)"
DIGEST = re.compile(r"^[0-9a-f]{64}$")
# the longer windows of CellRun.WINDOW_SCALES
SCALES = (2, 4)


class GridFileError(Exception):
    pass


def file_name(corner, flavour):
    return f"{corner}__{flavour}.toml"


def table_key(cell, related_pin, output, edge):
    return f"{cell}/{related_pin}-{output}/{edge}"


def liberty_tables(edge):
    return [f"cell_{edge}", f"{edge}_transition", f"{edge}_power"]


def digest(parts):
    """sha256 of a JSON-able description of everything a refinement read."""
    text = json.dumps(parts, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def run_name(root=plan.ROOT):
    """The commit that a refinement ran at, with -dirty when the tree had changes."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=root,
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return "a tree outside git"
    if found.returncode != 0 or not found.stdout.strip():
        return "a tree outside git"
    return f"commit {found.stdout.strip()}"


# reading

def _number_list(value, name, where):
    if not isinstance(value, (list, tuple)) or len(value) < 2:
        raise GridFileError(f"{where}: {name} must be a list of at least two numbers")
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in value):
        raise GridFileError(f"{where}: {name} holds a value that is no number")
    return [float(item) for item in value]


def _entry(raw, path):
    where = f"{path}: table {raw.get('key', '?')}"
    required = {"key": str, "tables": list, "index_1": list, "index_2": list, "status": str, "passes": int,
                "tested": int, "digest": str, "run": str}
    for name, kind in required.items():
        if name not in raw:
            raise GridFileError(f"{where}: no {name}")
        if not isinstance(raw[name], kind) or isinstance(raw[name], bool):
            raise GridFileError(f"{where}: {name} is no {kind.__name__}")
    unknown = set(raw) - set(required) - {"worst_miss", "windows"}
    if unknown:
        raise GridFileError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    if not DIGEST.match(raw["digest"]):
        raise GridFileError(f"{where}: digest {raw['digest']!r} is no sha256")
    entry = dict(raw)
    entry["index_1"] = _number_list(raw["index_1"], "index_1", where)
    entry["index_2"] = _number_list(raw["index_2"], "index_2", where)
    for name in ("index_1", "index_2"):
        values = entry[name]
        if any(low >= high for low, high in zip(values, values[1:])):
            raise GridFileError(f"{where}: {name} is not strictly ascending")
    worst = raw.get("worst_miss")
    if worst is not None:
        if not isinstance(worst, dict) or set(worst) != {"error", "slew", "load", "table", "relative"}:
            raise GridFileError(f"{where}: worst_miss needs error, slew, load, table and relative")
        numbers = [worst[name] for name in ("error", "slew", "load", "relative")]
        if not isinstance(worst["table"], str) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                for value in numbers):
            raise GridFileError(f"{where}: worst_miss holds a value that is no number, or a table that is no name")
    windows = []
    for window in raw.get("windows", []):
        if not isinstance(window, dict) or set(window) != {"deck", "scale", "points"} \
                or any(isinstance(window[name], bool) or not isinstance(window[name], int)
                       for name in ("deck", "scale")) or window["deck"] < 0 or window["scale"] not in SCALES:
            raise GridFileError(f"{where}: a window needs a deck number, a scale of "
                                f"{' or '.join(str(scale) for scale in SCALES)}, and its points")
        points = [tuple(_number_list(point, "a window point", where)) for point in window["points"]]
        if any(len(point) != 2 or point[0] not in entry["index_1"] or point[1] not in entry["index_2"]
               for point in points):
            raise GridFileError(f"{where}: a window point is no grid point")
        windows.append({"deck": window["deck"], "scale": window["scale"], "points": points})
    entry["windows"] = windows
    entry["worst_miss"] = worst
    if entry["status"] == "pass" and worst is not None:
        raise GridFileError(f"{where}: a passing table has a worst miss")
    if entry["status"] != "pass" and worst is None:
        raise GridFileError(f"{where}: a table that did not pass has no worst miss")
    return entry


def read(path):
    """{key: entry} of a grid file; a missing file holds no entry, an unreadable one is an error."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GridFileError(f"{path}: unreadable grid file: {error}") from error
    if set(raw) - {"table"}:
        raise GridFileError(f"{path}: unknown keys {', '.join(sorted(set(raw) - {'table'}))}")
    entries = {}
    for item in raw.get("table", []):
        if not isinstance(item, dict):
            raise GridFileError(f"{path}: a table entry is no table")
        entry = _entry(item, path)
        if entry["key"] in entries:
            raise GridFileError(f"{path}: table {entry['key']} is listed twice")
        entries[entry["key"]] = entry
    return entries


def check_shape(entry, kit_xs, kit_ys, path):
    """A committed grid must hold every kit line, start and end on the kit's ends, and ascend."""
    for name, lines, kit_lines in (("index_1", entry["index_1"], kit_xs), ("index_2", entry["index_2"], kit_ys)):
        where = f"{path}: table {entry['key']}"
        if any(low >= high for low, high in zip(lines, lines[1:])):
            raise GridFileError(f"{where}: {name} is not strictly ascending")
        if lines[0] != kit_lines[0] or lines[-1] != kit_lines[-1]:
            raise GridFileError(f"{where}: {name} runs from {lines[0]:g} to {lines[-1]:g}, not over the kit's "
                                f"{kit_lines[0]:g} to {kit_lines[-1]:g}")
        lacking = [line for line in kit_lines if line not in lines]
        if lacking:
            raise GridFileError(f"{where}: {name} lacks the kit lines {', '.join(f'{line:g}' for line in lacking)}")


# writing

def _number(value):
    # repr is the shortest text that reads back as the same float, so a build simulates exactly the
    # points that the refinement did
    return repr(float(value))


def _numbers(values):
    return "[" + ", ".join(_number(value) for value in values) + "]"


def _string(text):
    return json.dumps(text)


def render(entries, corner, flavour):
    runs = {}
    for entry in entries.values():
        runs[entry["run"]] = runs.get(entry["run"], 0) + 1
    if len(runs) == 1:
        derived = next(iter(runs))
    else:
        derived = ", ".join(f"{run} ({count} tables)" for run, count in sorted(runs.items()))
    lines = [f"# Refined grids of {corner} {flavour}, derived by {derived}.",
             f"# Written by {GENERATOR}: each table's index_1 (ns) and index_2 (pF), its status, and a digest of",
             "# what its refinement read. Not edited by hand.", ""]
    for key in sorted(entries):
        entry = entries[key]
        lines += ["[[table]]", f"key = {_string(key)}",
                  "tables = [" + ", ".join(_string(name) for name in entry["tables"]) + "]",
                  f"index_1 = {_numbers(entry['index_1'])}", f"index_2 = {_numbers(entry['index_2'])}",
                  f"status = {_string(entry['status'])}", f"passes = {int(entry['passes'])}",
                  f"tested = {int(entry['tested'])}"]
        worst = entry.get("worst_miss")
        if worst is not None:
            lines.append("worst_miss = {" + ", ".join(
                f"{name} = {_string(worst[name]) if name == 'table' else _number(worst[name])}"
                for name in ("error", "slew", "load", "table", "relative")) + "}")
        windows = entry.get("windows") or []
        if windows:
            lines.append("windows = [" + ", ".join(
                "{deck = %d, scale = %d, points = [%s]}" % (window["deck"], window["scale"], ", ".join(
                    _numbers(point) for point in window["points"])) for window in windows) + "]")
        lines += [f"digest = {_string(entry['digest'])}", f"run = {_string(entry['run'])}", ""]
    return "\n".join(lines)


def write(path, entries, corner, flavour):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = render(entries, corner, flavour)
    path.write_text(text)
    if read(path) != {key: _entry(dict(entry, key=key), path) for key, entry in entries.items()}:
        raise GridFileError(f"{path}: the written grid file does not read back as written")
    return path


def differences(committed, derived):
    """What a committed entry holds that the refinement does not give now, as text; empty if equal."""
    if committed is None:
        return ["no committed grid"]
    found = []
    if committed["digest"] != derived["digest"]:
        found.append("the digest differs, so the committed grid was derived from other inputs")
    for name in ("index_1", "index_2"):
        extra = [line for line in committed[name] if line not in derived[name]]
        lacking = [line for line in derived[name] if line not in committed[name]]
        if extra:
            found.append(f"{name} has {', '.join(f'{line:.10g}' for line in extra)}, "
                         "which the refinement does not give")
        if lacking:
            found.append(f"{name} lacks {', '.join(f'{line:.10g}' for line in lacking)}, which the refinement gives")
    if committed["status"] != derived["status"]:
        found.append(f"status {committed['status']!r} where the refinement gives {derived['status']!r}")
    for name in ("passes", "tested", "worst_miss"):
        if not found and committed.get(name) != derived.get(name):
            found.append(f"{name} {committed.get(name)!r} where the refinement gives {derived.get(name)!r}")
    if not found and windows(committed) != windows(derived):
        found.append(f"longer windows {summary(windows(committed))} where the refinement gives "
                     f"{summary(windows(derived))}")
    return found


def windows(entry):
    """{(deck, scale): grid points} of the points of an entry that start at a longer window."""
    return {(window["deck"], window["scale"]): tuple(sorted(tuple(point) for point in window["points"]))
            for window in entry.get("windows") or []}


def summary(found):
    parts = [f"deck {deck} x{scale} on {len(points)} points" for (deck, scale), points in sorted(found.items())]
    return ", ".join(parts) or "none"


class GridBook:
    """The committed grids of one file of the plan, and the entries that this build derives.

    mode is "committed" (a missing or stale entry stops the build), "missing" (such entries are
    refined in the build) or "refine" (every table is refined).
    """

    def __init__(self, folder, corner, flavour, mode="committed", only=None, command="scaline refine", committed=True):
        if mode not in ("committed", "missing", "refine"):
            raise GridFileError(f"no grid mode {mode}")
        self.corner = corner
        self.flavour = flavour
        self.path = Path(folder) / file_name(corner, flavour)
        self.mode = mode
        self.only = None if only is None else set(only)
        self.entries = read(self.path) if committed else {}
        self.derived = {}
        self.refined = {}
        self.lock = threading.Lock()
        self.run = f"{command} at {run_name()}"

    def wanted(self, key):
        return self.only is None or key in self.only

    def decide(self, key, found_digest, kit_xs, kit_ys):
        """The committed entry to simulate, or None where the table is to be refined; the reason goes
        into self.refined. A misshapen entry is an error even where it would be refined."""
        entry = self.entries.get(key)
        if self.mode == "refine":
            return None
        if entry is not None:
            check_shape(entry, kit_xs, kit_ys, self.path)
        if entry is None:
            reason = "no committed grid"
        elif entry["digest"] != found_digest:
            reason = "digest differs"
        else:
            return entry
        with self.lock:
            self.refined[key] = reason
        return None

    def stale(self):
        """Keys that a committed build cannot take, with the reason."""
        return dict(self.refined)

    def keep(self, key, entry):
        with self.lock:
            self.derived[key] = dict(entry, key=key)

    def merged(self):
        """The committed entries that were used or left alone, with every derived one in their place."""
        return dict(self.entries, **self.derived)
