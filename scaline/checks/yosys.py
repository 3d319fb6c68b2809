"""Yosys mapping and OpenSTA linking of small designs against every built Liberty file."""

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from .. import kit, plan
from ..logic import Expression, LogicError, vectors

DESIGNS = plan.ROOT / "designs"
LINK = DESIGNS / "link.tcl"
TIMEOUT = 120  # s for one tool run

ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
CLAMPS = {"clamp to 0": "A & !SLEEP", "clamp to 1": "A | SLEEP"}
LATCH = "latch"

ISOLATION = {"top": "isolation", "script": DESIGNS / "isolation" / "map.tcl", "netlist": None,
             "proof": True, "needs": ["clamp to 0", "clamp to 1", LATCH]}
SHIFTERS_LH = {"top": "shifters_lh", "script": DESIGNS / "shifters" / "read.tcl",
               "netlist": DESIGNS / "shifters" / "shifters.v", "proof": False, "needs": [ISOWELL, TAP]}
SHIFTERS_HL = {"top": "shifters_hl", "script": DESIGNS / "shifters" / "read.tcl",
               "netlist": DESIGNS / "shifters" / "shifters.v", "proof": False, "needs": [TAP]}

PROVEN = "Equivalence successfully proven!"

# ABC prints this on every mapping, because our libraries hold no inverter. We accept it only
# because the isolation flow must also prove its netlist equivalent to the RTL.
ACCEPTED = {"ABC: Warnings: genlib library reader cannot detect the invertor gate."}

_COMPLAINT = re.compile(r"^(?:ABC:\s*)?(?:warning|error)s?\b|\b(?:warning|error)s?\s*:", re.IGNORECASE)
_LIBRARY_NAME = re.compile(r"^scaline_lpflow__(\w+?)__(\w+)$")

_STAT_FRAME = re.compile(r"^\s*(?:\+-+Local Count, excluding submodules\.|\|\s+\+-Local Area, excluding "
                         r"submodules\.|\|\s+\|)\s*$")
_STAT_ROW = re.compile(r"^\s*(\d+)\s+(?:-|\d+(?:\.\d+)?)\s+(\S+(?: \S+)*)\s*$")
_STAT_UNKNOWN = re.compile(r"^\s*Area for cell type \\?(\S+) is unknown!\s*$")
_STAT_AREA = re.compile(r"^\s*Chip area for module '\\?(\S+)': \d+(?:\.\d+)?\s*$")
_STAT_SEQUENTIAL = re.compile(r"^\s*of which used for sequential elements: \d+(?:\.\d+)? \(\d+(?:\.\d+)?%\)\s*$")
_INSTANCE = re.compile(r"^instance (\S+) (\S+)$")


class YosysError(Exception):
    pass


# library cells

def function_kinds(text):
    """The clamps that a Liberty output function implements, in whatever spelling."""
    function = Expression(text)
    names = sorted(function.variables())
    found = set()
    for label, reference in CLAMPS.items():
        expected = Expression(reference)
        if names == sorted(expected.variables()) and all(
                function(vector) == expected(vector) for vector in vectors(names)):
            found.add(label)
    return found


def cell_kinds(cell, where):
    inputs = {kit._text(pin.args[0]) for pin in cell.get_groups("pin")
              if kit._text(pin.get("direction")) == "input"}
    latches = cell.get_groups("latch")
    if latches:
        enable, data = (kit._text(latches[0].get(key)) for key in ("enable", "data_in"))
        return {LATCH} if enable in inputs and data in inputs else set()
    outputs = [pin for pin in cell.get_groups("pin") if kit._text(pin.get("direction")) == "output"]
    if len(outputs) != 1 or outputs[0].get("function") is None:
        return set()
    try:
        return function_kinds(kit._text(outputs[0].get("function")))
    except LogicError as error:
        raise YosysError(f"{where}: {error}") from error


def library_cells(path):
    """Every cell of a Liberty file, labelled with its own name and the design kinds it implements."""
    path = Path(path)
    library = kit.parse_liberty_file(path, YosysError)
    cells = {}
    for cell in library.get_groups("cell"):
        name = kit._text(cell.args[0])
        cells[name] = {name} | cell_kinds(cell, f"{path}: {name}")
    if not cells:
        raise YosysError(f"{path}: no cell")
    return cells


# tool output

def complaints(text):
    """Every warning or error line of a Yosys or OpenSTA log, less the accepted ones."""
    return [line.strip() for line in text.splitlines()
            if _COMPLAINT.search(line.strip()) and line.strip() not in ACCEPTED]


def netlist_cells(path, top):
    """Instances by cell name in the top module of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise YosysError(f"{path} is missing")
    try:
        cells = json.loads(path.read_text())["modules"][top]["cells"]
        return Counter(cell["type"] for cell in cells.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise YosysError(f"{path} holds no readable module {top}: {error!r}") from error


def stat_cells(text, top):
    """(instances by cell name, cells of unknown area) from the section of `stat -liberty` for the top module."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"=== {top} ==="]
    if len(starts) != 1:
        raise YosysError(f"stat: {len(starts)} sections for module {top}, not one")
    counts, unknown, total, area = Counter(), [], None, None
    for line in lines[starts[0] + 1:]:
        if line.strip().startswith("==="):
            break
        if not line.strip() or _STAT_FRAME.match(line):
            continue
        row, missing, chip = _STAT_ROW.match(line), _STAT_UNKNOWN.match(line), _STAT_AREA.match(line)

        # wires and ports come first, then the cell total and one row per cell
        if row and total is None:
            total = int(row[1]) if row[2] == "cells" else None
        elif row and area is None and " " not in row[2]:
            counts[row[2]] += int(row[1])
        elif missing and area is None:
            unknown.append(missing[1])
        elif chip and chip[1] == top and total is not None and area is None:
            area = float(line.rsplit(":", 1)[1])
        elif not (_STAT_SEQUENTIAL.match(line) and area is not None):
            raise YosysError(f"stat: unparsed line {line.strip()!r} in the section for {top}")

    if total is None or area is None:
        raise YosysError(f"stat: the section for {top} has no " + ("cell total" if total is None else "chip area"))
    if sum(counts.values()) != total:
        raise YosysError(f"stat: the cells of {top} add up to {sum(counts.values())}, not {total}")
    return counts, unknown


def linked_cells(text):
    """Instances by cell name from the listing that designs/link.tcl prints after link_design."""
    return Counter(match[2] for match in map(_INSTANCE.match, text.splitlines()) if match)


# judgement

def judge(netlist, stat, cells, needs):
    """Misses of one mapping: cells that are internal or foreign, kinds not present, stat counts that differ."""
    misses = []
    for name, count in sorted(netlist.items()):
        if name.startswith("$"):
            misses.append(f"{count} Yosys internal cell {name}")
        elif name not in cells:
            misses.append(f"{count} instance of {name}, which is not a cell of the library")
    present = set().union(*(cells[name] for name in netlist if name in cells))
    misses += [f"no {need} in the netlist" for need in needs if need not in present]
    counts, unknown = stat
    if counts != netlist:
        misses.append(f"stat -liberty counts {dict(sorted(counts.items()))} but the netlist holds "
                      f"{dict(sorted(netlist.items()))}")
    misses += [f"stat -liberty finds no area for {name}" for name in unknown]
    return misses


# runs

def tool(name):
    path = shutil.which(name)
    if not path:
        raise YosysError(f"{name} is not on PATH")
    return path


def run(command, env, log, what):
    environment = dict(os.environ, **env)
    # ABC hangs until the time-out where TERM is unset or dumb, so it is given a plain terminal
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except OSError as error:
        raise YosysError(f"{what} cannot be started: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise YosysError(f"{what} timed out after {TIMEOUT} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        first = (complaints(text) or ["no error line"])[0]
        raise YosysError(f"{what} exited with {done.returncode} ({first}); see {log}")
    return text


def design_for(corner):
    """Isolation at an equal-rail corner, else the shifter top of the corner's direction."""
    return {"equal-rail": ISOLATION, "LH": SHIFTERS_LH, "HL": SHIFTERS_HL}[plan.family(corner)]


def run_library(path, design, folder):
    """Map or read one design against one library into `folder` and link it in OpenSTA; (counts, misses)."""
    yosys, sta = tool("yosys"), tool("sta")
    cells = library_cells(path)
    folder = Path(folder).resolve()
    top = design["top"]
    netlist_path, json_path, stat_path = (folder / f"{top}.v", folder / f"{top}.json", folder / "stat.txt")
    temp = folder / "tmp"
    temp.mkdir(parents=True, exist_ok=True)

    # an earlier run's results must never be judged
    for stale in (netlist_path, json_path, stat_path, folder / "yosys.log", folder / "sta.log"):
        stale.unlink(missing_ok=True)

    # ABC leaves its folders behind when it fails, so they go into the run folder
    env = {"LIBERTY": str(Path(path).resolve()), "OUT": str(folder), "TOP": top, "TMPDIR": str(temp)}
    text = run([yosys, "-c", str(design["script"])], env, folder / "yosys.log", "Yosys")
    misses = [f"Yosys: {line}" for line in complaints(text)]
    if design["proof"] and PROVEN not in text:
        misses.append("Yosys: the log holds no equivalence proof")
    netlist = netlist_cells(json_path, top)
    if not stat_path.is_file():
        raise YosysError(f"{stat_path} is missing")
    misses += judge(netlist, stat_cells(stat_path.read_text(), top), cells, design["needs"])

    linked_netlist = design["netlist"] or netlist_path
    text = run([sta, "-no_init", "-no_splash", "-exit", str(LINK)], dict(env, NETLIST=str(linked_netlist)),
               folder / "sta.log", "OpenSTA")
    misses += [f"OpenSTA: {line}" for line in complaints(text)]
    if linked_cells(text) != netlist:
        misses.append(f"OpenSTA links {dict(sorted(linked_cells(text).items()))} but the netlist holds "
                      f"{dict(sorted(netlist.items()))}")
    return netlist, misses


def libraries(build):
    found = sorted(Path(build).glob("lib/*/scaline_lpflow__*__*.lib"))
    if not found:
        raise YosysError(f"no library under {Path(build) / 'lib'}; characterise first")
    return found


def run_all(build):
    """Run the applicable design on every built library; returns (report text, misses)."""
    build = Path(build)
    tool("yosys")
    tool("sta")
    entries = plan.load()
    lines = ["Yosys mapping and OpenSTA link of every built library.",
             "ABC's warning that a library holds no inverter is accepted, because every isolation netlist "
             "must also be proven equivalent to its RTL.", ""]
    misses = []
    for path in libraries(build):
        counts, found, design = Counter(), [], None
        try:
            name = _LIBRARY_NAME.match(path.stem)
            if not name:
                raise YosysError(f"{path.name} is not named scaline_lpflow__CORNER__FLAVOUR.lib")
            if name[2] != path.parent.name:
                raise YosysError(f"{path.name} names flavour {name[2]} but lies under {path.parent}")
            design = design_for(plan.corner(name[1], entries))
            counts, found = run_library(path, design, build / "yosys" / path.stem.removeprefix("scaline_lpflow__"))
        except (YosysError, plan.PlanError) as error:
            found = [str(error)]
        verdict = "fail" if found else "pass"
        lines.append(f"{path}: {design['top'] if design else 'no design'}, {verdict}")
        lines += [f"  {cell}: {count}" for cell, count in sorted(counts.items())]
        lines += [f"  miss: {miss}" for miss in found]
        misses += [f"{path.name}: {miss}" for miss in found]
        lines.append("")
    lines.append("Misses: " + ("none" if not misses else str(len(misses))))
    return "\n".join(lines) + "\n", misses
