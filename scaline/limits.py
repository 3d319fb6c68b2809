"""Output limits: the largest load whose slew stays within max_transition at the largest input slew."""

import math

from . import grid

ROUNDS = 3
POINTS = 7
DIGITS = 6             # written max_capacitance is rounded down to this many decimals of the library's unit


class LimitError(Exception):
    pass


def _axis(values, name, where):
    try:
        axis = [float(value) for value in values]
    except (TypeError, ValueError):
        raise LimitError(f"{where}: {name} holds a value that is not a number: {values!r}") from None
    if len(axis) < 2 or any(not math.isfinite(value) for value in axis):
        raise LimitError(f"{where}: {name} needs two finite values or more: {values!r}")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise LimitError(f"{where}: {name} is not strictly ascending: {values!r}")
    return axis


def where_of(entry):
    return f"{entry.get('related_pin', '?')}->{entry.get('output', '?')} {entry.get('edge', '?')}_transition"


def table_of(entry):
    """(index_1, index_2, slew rows) of a timing entry, or an error naming what is garbled."""
    where = where_of(entry)
    try:
        xs = _axis(entry["index_1"], "index_1", where)
        ys = _axis(entry["index_2"], "index_2", where)
        rows = entry["slew"]
    except KeyError as error:
        raise LimitError(f"{where}: the table has no {error.args[0]}") from None
    if not isinstance(rows, list) or len(rows) != len(xs):
        raise LimitError(f"{where}: {len(rows) if isinstance(rows, list) else 'no'} slew rows for "
                         f"{len(xs)} input slews")
    table = []
    for row in rows:
        if not isinstance(row, list) or len(row) != len(ys):
            raise LimitError(f"{where}: a slew row does not hold {len(ys)} loads: {row!r}")
        try:
            values = [float(value) for value in row]
        except (TypeError, ValueError):
            raise LimitError(f"{where}: a slew row holds a value that is not a number: {row!r}") from None
        if any(not math.isfinite(value) or value <= 0 for value in values):
            raise LimitError(f"{where}: a slew row holds a value that is no slew: {row!r}")
        table.append(values)
    return xs, ys, table


def slew_at(entry, load):
    """The table's output slew at its largest input slew and `load`; a load off the table is an error."""
    xs, ys, table = table_of(entry)
    if not ys[0] <= load <= ys[-1]:
        raise LimitError(f"{where_of(entry)}: load {load:g} lies outside the table's {ys[0]:g} to {ys[-1]:g}, "
                         f"and no slew is extrapolated")
    return grid.bilinear(xs, ys, table, xs[-1], load)


def judge(entries, max_capacitance, max_transition):
    """One row for each table: its slew at the largest input slew and max_capacitance, and whether that
    passes max_transition; the rows come worst first."""
    if not entries:
        raise LimitError("no table to judge")
    for name, value in (("max_capacitance", max_capacitance), ("max_transition", max_transition)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LimitError(f"{name} {value!r} is no limit")
    rows = []
    for entry in entries:
        slew = slew_at(entry, max_capacitance)
        rows.append({"related_pin": entry["related_pin"], "edge": entry["edge"],
                     "input_slew": table_of(entry)[0][-1], "slew": slew, "over": slew > max_transition})
    return sorted(rows, key=lambda row: -row["slew"])


def bracket(entry, max_capacitance, max_transition):
    """(inside, slew there, outside): the largest grid load up to max_capacitance whose grid slew at the
    largest input slew is inside (the grid loads below it inside too), and the next grid load up, or
    max_capacitance where that comes first."""
    _, ys, table = table_of(entry)
    inside = None
    for load, slew in zip(ys, table[-1]):
        if load > max_capacitance or slew > max_transition:
            break
        inside = (load, slew)
    if inside is None:
        raise LimitError(f"{where_of(entry)}: the slew at the smallest load, {table[-1][0]:g}, already passes "
                         f"max_transition {max_transition:g} at the largest input slew")
    higher = [load for load in ys if load > inside[0]]
    outside = min(higher[0], max_capacitance) if higher else max_capacitance
    if outside <= inside[0]:
        raise LimitError(f"{where_of(entry)}: the table stays inside up to max_capacitance {max_capacitance:g}, "
                         f"so there is nothing to search")
    return inside[0], inside[1], outside


def search(entry, max_capacitance, max_transition, simulate):
    """The largest load inside by simulation and by the table, with the slew simulated there (the grid's
    own slew where no searched load was inside) and the number of loads simulated.

    `simulate(loads)` returns the output slew at the largest input slew for each load, worst over the
    arc's side states, in the table's unit.
    """
    low, low_slew, high = bracket(entry, max_capacitance, max_transition)
    grid_load = low
    count = 0
    for _ in range(ROUNDS):
        loads = [low + (high - low) * step / (POINTS + 1) for step in range(1, POINTS + 1)]
        slews = simulate(loads)
        count += len(loads)
        if len(slews) != len(loads):
            raise LimitError(f"{where_of(entry)}: {len(slews)} slews simulated for {len(loads)} loads")
        for load, slew in zip(loads, slews):
            if not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
                raise LimitError(f"{where_of(entry)}: the simulated slew {slew!r} at load {load:g} is no slew")
            if slew <= max_transition and slew_at(entry, load) <= max_transition:
                low, low_slew = load, slew
            else:
                high = load
                break
    # rounded down, but never below the grid load that the table already holds inside
    written = round(math.floor(low * 10 ** DIGITS) / 10 ** DIGITS, DIGITS)
    return max(written, grid_load), low_slew, count
