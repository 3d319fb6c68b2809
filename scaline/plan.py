"""The plan's cells and corners, and the rail voltages that a corner applies to a cell."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

INPUT_RAILS = {"LOWLVPWR", "VPWRIN"}
GROUND_TYPES = {"primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell"}


class PlanError(Exception):
    pass


def load(path=None):
    path = Path(path or ROOT / "plan.toml")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"plan {path} cannot be read: {error}") from error


def corner(name, plan=None):
    plan = plan or load()
    for entry in plan["corner"]:
        if entry["name"] == name:
            return entry
    raise PlanError(f"no corner {name} in the plan; corners are "
                    + ", ".join(entry["name"] for entry in plan["corner"]))


def deliverables(plan=None):
    """(corner, flavour, cells) of every Liberty file that the plan delivers."""
    plan = plan or load()
    found = []
    for entry in plan["corner"]:
        for flavour in entry.get("flavours", []):
            if flavour not in plan["flavours"]:
                raise PlanError(f"corner {entry['name']} names flavour {flavour}, which the plan does not have")
            found.append((entry["name"], flavour, entry.get("cells", plan["cells"])))
    return found


def sample(name, plan=None):
    """(corner, flavour, cells) of every file of a named sample of the deliverables, such as CI's."""
    plan = plan or load()
    entries = [entry for entry in plan.get("sample", []) if entry.get("name") == name]
    if not entries:
        raise PlanError(f"no sample {name} in the plan; samples are "
                        + ", ".join(sorted({entry.get("name", "?") for entry in plan.get("sample", [])})))
    found = []
    for entry in entries:
        try:
            corner_name, flavour, cells = entry["corner"], entry["flavour"], entry["cells"]
        except KeyError as error:
            raise PlanError(f"sample {name}: an entry has no {error.args[0]}") from None
        deliverable(corner_name, flavour, cells, plan)
        found.append((corner_name, flavour, cells))
    return found


def deliverable(corner_name, flavour, cells, plan=None):
    """Refuse a corner, flavour or cell that the plan does not deliver."""
    for name, kind, planned in deliverables(plan):
        if (name, kind) == (corner_name, flavour):
            extra = [cell for cell in cells if cell not in planned]
            if extra:
                raise PlanError(f"{', '.join(extra)} not planned at {corner_name}")
            return
    raise PlanError(f"{flavour} at {corner_name} is not a deliverable of the plan")


def family(corner):
    """The rail family of a corner: equal-rail, LH (input rail under VPWR) or HL (input rail above it)."""
    vpwr, input_rail = float(corner["vpwr"]), float(corner["input_rail"])
    if input_rail == vpwr:
        return "equal-rail"
    return "LH" if input_rail < vpwr else "HL"


def typical_corners(plan=None):
    """{family: corner} of the typical corner of each rail family, whose libraries the Verilog models come from."""
    plan = plan or load()
    found = {}
    for entry in plan["corner"]:
        if entry["process"] != "tt":
            continue
        name = family(entry)
        if name in found:
            raise PlanError(f"the {name} family has two typical corners, {found[name]['name']} and {entry['name']}")
        found[name] = entry
    return found


def rails(card, corner):
    """Volts on every pg pin: grounds at 0, input rails at the corner's input rail, the rest at VPWR."""
    volts = {}
    for name, pin in card.pg_pins.items():
        if pin["pg_type"] in GROUND_TYPES:
            volts[name] = 0.0
        elif name in INPUT_RAILS or pin["voltage_name"] in INPUT_RAILS:
            volts[name] = float(corner["input_rail"])
        else:
            volts[name] = float(corner["vpwr"])
    return volts


def crossing_sides(sample=None, plan=None):
    """{side: {"corner", "flavour", "corners": {family: corner name}}} of the crossing design's min and max
    files: an equal-rail corner and its LH and HL twins at the same process and temperature, all delivered
    in the flavour. A sample names its own sides."""
    plan = plan or load()
    table = plan.get("crossing")
    if not isinstance(table, dict):
        raise PlanError("the plan has no crossing table")
    if sample is not None:
        table = table.get("sample", {}).get(sample)
        if not isinstance(table, dict):
            raise PlanError(f"the crossing table has no sample {sample}")
    sides = {}
    for side in ("min", "max"):
        try:
            name, flavour = table[side]["corner"], table[side]["flavour"]
        except (KeyError, TypeError):
            raise PlanError(f"the crossing table gives no corner and flavour for {side}") from None
        equal = corner(name, plan)
        if family(equal) != "equal-rail":
            raise PlanError(f"crossing {side}: {name} is not an equal-rail corner")
        corners = {}
        for entry in plan["corner"]:
            if (entry["process"], entry["temp"], entry["kit"]) == (equal["process"], equal["temp"], equal["kit"]) \
                    and flavour in entry.get("flavours", []):
                kind = family(entry)
                if kind in corners:
                    raise PlanError(f"crossing {side}: {corners[kind]} and {entry['name']} are both {kind} twins")
                corners[kind] = entry["name"]
        missing = sorted({"equal-rail", "LH", "HL"} - set(corners))
        if missing:
            raise PlanError(f"crossing {side}: {name} {flavour} has no {' or '.join(missing)} corner in the plan")
        sides[side] = {"corner": name, "flavour": flavour, "corners": corners}
    return sides
