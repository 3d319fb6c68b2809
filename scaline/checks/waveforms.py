"""Second opinions on the written output current waveforms: the charge under each against its load's, and
ngspice driven by each against the written delay."""

from pathlib import Path

import numpy as np

from .. import decks, kit, spice, units
from ..views.verilog import VerilogError, read_timing
from . import power

CHARGE_SHARE = 0.02              # of C times the swing
DELAY_SHARE, DELAY_FLOOR = 0.05, 0.002   # of the written delay, or ns
STEP = 1e-12                     # s, largest step of the driven run
SETTLE = 0.2e-9                  # s after the last sample


class WaveformError(Exception):
    pass


def charge(times, currents):
    """The charge under a vector by trapezoids, in the units of time times current."""
    times, currents = np.asarray(times, dtype=float), np.asarray(currents, dtype=float)
    if len(times) < 2 or len(times) != len(currents) or np.any(np.diff(times) <= 0):
        raise WaveformError(f"a vector of {len(times)} times and {len(currents)} currents is not a waveform")
    return float(np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2)


def middle(values):
    return values[len(values) // 2]


def entries(path, parsed=None):
    """One entry for each arc and edge of every cell of a written library: the vector at the middle slew and
    load of its current table, with the load, the output's swing and the written delay there."""
    path = Path(path)
    parsed = kit.parse_liberty_file(path, WaveformError) if parsed is None else parsed
    try:
        timing = read_timing(path, parsed)
    except VerilogError as error:
        raise WaveformError(str(error)) from error
    library = power.read_library(path, parsed)
    seconds, farads = library["seconds"], library["farads"]
    if parsed.get("current_unit") is None:
        raise WaveformError(f"{path}: no current_unit")
    try:
        amperes = units.scale(kit._text(parsed.get("current_unit")), "A")
    except units.UnitError as error:
        raise WaveformError(f"{path}: {error}") from error
    found = []
    for cell, entry in timing["cells"].items():
        for arc in entry["arcs"]:
            for edge in ("rise", "fall"):
                where = f"{path.name}: {cell.removeprefix('sky130_fd_sc_hd__')} {arc['related_pin']}->{arc['output']} {edge}"
                vectors = arc["currents"].get(f"output_current_{edge}")
                if not vectors:
                    raise WaveformError(f"{where}: no output_current_{edge}")
                slews = sorted({slew for slew, _ in vectors})
                loads = sorted({load for _, load in vectors})
                point = (middle(slews), middle(loads))
                vector = vectors.get(point)
                if vector is None:
                    raise WaveformError(f"{where}: no vector at the middle slew and load {point}")
                volts = power.volts_of(library, library["cells"][cell], arc["output"])
                delay = arc["tables"][f"cell_{edge}"]
                found.append({
                    "where": where, "edge": edge, "slew": point[0], "load": point[1] * farads, "volts": volts,
                    "reference": vector["reference_time"] * seconds,
                    "time": [value * seconds for value in vector["time"]],
                    "current": [value * amperes for value in vector["current"]],
                    "delay": _entry(delay, point, where) * seconds,
                    "threshold": timing["thresholds"][f"output_threshold_pct_{edge}"]})
    if not found:
        raise WaveformError(f"{path}: no arc")
    return found


def _entry(table, point, where):
    slews, loads = table["index_1"], table["index_2"]
    if point[0] not in slews or point[1] not in loads:
        raise WaveformError(f"{where}: the delay table has no entry at {point}")
    return table["values"][slews.index(point[0])][loads.index(point[1])]


# the charge

def judge_charge(row):
    """The charge under the vector against the load times the swing, signed by the edge."""
    expected = (1 if row["edge"] == "rise" else -1) * row["load"] * row["volts"]
    found = charge(row["time"], row["current"])
    share = (found - expected) / abs(expected)
    return dict(row, charge=found, expected=expected, charge_share=share,
                charge_pass=abs(share) <= CHARGE_SHARE)


# the driven run

def driven_deck(rows, title):
    """Every row's current into its load from the rail the edge leaves, one transient a point."""
    points = []
    for index, row in enumerate(rows):
        start = 0.0 if row["edge"] == "rise" else row["volts"]
        # no current before the vector's first sample, which a PWL source would hold from time 0
        pairs = [(0.0, 0.0), (row["time"][0] * (1 - 1e-6), 0.0)] + list(zip(row["time"], row["current"]))
        values = " ".join(f"{time:.9g} {current:.9g}" for time, current in pairs)
        stop = row["time"][-1] + SETTLE
        points.append({"index": index, "values": values, "farads": f"{row['load']:.9g}",
                       "start": f"{start:.9g}", "stop": f"{stop:.9g}", "step": f"{STEP:.3g}",
                       "level": f"{row['threshold'] * row['volts']:.9g}", "edge": row["edge"]})
    return decks.fill("driven", {"title": title, "point": points})


def judge_driven(row, crossing):
    """The driven crossing less the reference time against the written delay, within 5 % or 2 ps."""
    delay = crossing - row["reference"]
    limit = max(DELAY_SHARE * row["delay"], DELAY_FLOOR * 1e-9)
    return dict(row, driven=delay, driven_error=delay - row["delay"], driven_limit=limit,
                driven_pass=abs(delay - row["delay"]) <= limit)


def check_library(path, folder, workers=1, stream=None):
    """Both checks on one library; returns its rows."""
    rows = [judge_charge(row) for row in entries(path)]
    job = spice.Job(f"driven {Path(path).stem}", folder, driven_deck(rows, Path(path).name), len(rows), ["t_cross"])
    measured = spice.run_all([job], workers, "waveforms", stream)[0]
    return [judge_driven(row, point["t_cross"]) for row, point in zip(rows, measured)]


def check_all(build, workers=1, stream=None):
    """Both checks on every built library; returns (report text, misses)."""
    build = Path(build)
    lines = ["Output current waveforms of every built library at the middle slew and load of each arc and edge:",
             f"the charge under the vector against the load times the swing (within {CHARGE_SHARE:.0%}), and "
             f"ngspice driving the vector into the load against the written delay (within {DELAY_SHARE:.0%} or "
             f"{DELAY_FLOOR * 1000:g} ps)", ""]
    misses = []
    for path, corner, flavour in power.libraries(build):
        rows = check_library(path, build / "run" / "waveforms" / corner / flavour, workers, stream)
        charge_worst = max(rows, key=lambda row: abs(row["charge_share"]))
        driven_worst = max(rows, key=lambda row: abs(row["driven_error"]) / row["driven_limit"])
        lines.append(f"{path}: {len(rows)} vectors; worst charge {charge_worst['charge_share']:+.2%} "
                     f"({charge_worst['where'].split(': ', 1)[1]}); worst driven delay "
                     f"{driven_worst['driven_error'] * 1e12:+.2f} ps of {driven_worst['delay'] * 1e12:.2f} ps "
                     f"({driven_worst['where'].split(': ', 1)[1]})")
        for row in rows:
            if not row["charge_pass"]:
                misses.append(f"{row['where']}: charge {row['charge']:.4g} C against {row['expected']:.4g} C")
            if not row["driven_pass"]:
                misses.append(f"{row['where']}: driven delay {row['driven'] * 1e12:.2f} ps against the written "
                              f"{row['delay'] * 1e12:.2f} ps")
    lines += ["", "Misses: " + ("none" if not misses else str(len(misses)))] + [f"  {miss}" for miss in misses]
    return "\n".join(lines) + "\n", misses
