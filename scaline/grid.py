"""Table grids: bilinear interpolation and refinement by tested points between the indexes."""

# Refinement tests each interval at its one-third and two-thirds points, along both indexes and
# inside every cell, and splits a missing interval at its midpoint. The centres of the final grid
# are dyadic fractions of the kit's intervals and the tested points are thirds, so the points that
# signoff samples (cell centres) are never simulated here.

import bisect
import itertools

TOLERANCE_SHARE = 0.6
TOLERANCE_PCT = 5.0
TOLERANCE_ABS_PS = 2.0
MAX_PASSES = 4
MAX_POINTS = 25
THIRDS = (1.0 / 3.0, 2.0 / 3.0)
CELL_POINTS = tuple(itertools.product(THIRDS, THIRDS))


class GridError(Exception):
    pass


def constants():
    """What decides a refinement besides the simulated values, for the digest of a committed grid."""
    return {"share": TOLERANCE_SHARE, "percent": TOLERANCE_PCT, "picoseconds": TOLERANCE_ABS_PS,
            "passes": MAX_PASSES, "points": MAX_POINTS, "thirds": list(THIRDS),
            "cell_points": [list(point) for point in CELL_POINTS]}


def locate(axis, value):
    """Index of the interval of a sorted axis that holds value; the last interval takes its end."""
    if len(axis) < 2:
        raise GridError("an axis needs two points")
    if not axis[0] <= value <= axis[-1]:
        raise GridError(f"{value} lies outside {axis[0]} to {axis[-1]}")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def bilinear(xs, ys, values, x, y):
    """Bilinear interpolation of values[i][j] at xs[i], ys[j]."""
    i, j = locate(xs, x), locate(ys, y)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j]
            + (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1])


def tolerance(value, time_scale_ps):
    """The share of the arc bound (5 % or 2 ps, whichever is larger) that interpolation may use."""
    return TOLERANCE_SHARE * max(abs(value) * TOLERANCE_PCT / 100.0, TOLERANCE_ABS_PS / time_scale_ps)


def between(low, high, share):
    return low + share * (high - low)


def test_points(xs, ys, done=frozenset(), cell_points=CELL_POINTS):
    """Points between the grid lines: (x, y, split_x, split_y, key) where split_* names the interval to split.

    cell_points holds the (x, y) shares of the points tested inside each cell.
    """
    points = []
    for i, (x0, x1) in enumerate(zip(xs, xs[1:])):
        for y in ys:
            key = ("x", x0, x1, y)
            if key not in done:
                points += [(between(x0, x1, share), y, i, None, key) for share in THIRDS]
    for j, (y0, y1) in enumerate(zip(ys, ys[1:])):
        for x in xs:
            key = ("y", y0, y1, x)
            if key not in done:
                points += [(x, between(y0, y1, share), None, j, key) for share in THIRDS]
    for (i, (x0, x1)), (j, (y0, y1)) in itertools.product(enumerate(zip(xs, xs[1:])),
                                                         enumerate(zip(ys, ys[1:]))):
        key = ("c", x0, x1, y0, y1)
        if key not in done:
            points += [(between(x0, x1, sx), between(y0, y1, sy), i, j, key) for sx, sy in cell_points]
    return points


def misses(xs, ys, tables, points, simulated, time_scale_ps):
    """Tested points where interpolation of any table misses by more than its tolerance.

    tables: {name: values[i][j]}; simulated: list of {name: value} for each point.
    Returns the misses as (error, x, y, name, split_x, split_y), worst first.
    """
    found = []
    for (x, y, split_x, split_y, _), measured in zip(points, simulated):
        for name, values in tables.items():
            error = bilinear(xs, ys, values, x, y) - measured[name]
            if abs(error) > tolerance(measured[name], time_scale_ps):
                found.append((abs(error), x, y, name, split_x, split_y, error / max(abs(measured[name]), 1e-30)))
    found.sort(key=lambda miss: -miss[0])
    return found


def scores(xs, ys, tables, points, simulated, time_scale_ps):
    """The worst interpolation error of each tested edge, as a share of its tolerance."""
    found = {}
    for (x, y, _, _, key), measured in zip(points, simulated):
        for name, values in tables.items():
            error = abs(bilinear(xs, ys, values, x, y) - measured[name]) / tolerance(measured[name], time_scale_ps)
            found[key] = max(found.get(key, 0.0), error)
    return found


def split(xs, ys, found, edge_scores=None):
    """The axes with the midpoint of every interval that a miss names.

    A miss inside a cell splits the axis whose edges of that cell miss by more, so that an axis
    along which the table is straight does not grow. Without edge scores, or on a tie, both split.
    """
    new_x = set(xs)
    new_y = set(ys)
    for _, _, _, _, split_x, split_y, _ in found:
        if split_x is not None and split_y is not None and edge_scores is not None:
            x0, x1, y0, y1 = xs[split_x], xs[split_x + 1], ys[split_y], ys[split_y + 1]
            along_x = max(edge_scores.get(("x", x0, x1, y0), 0.0), edge_scores.get(("x", x0, x1, y1), 0.0))
            along_y = max(edge_scores.get(("y", y0, y1, x0), 0.0), edge_scores.get(("y", y0, y1, x1), 0.0))
            if along_x > along_y:
                split_y = None
            elif along_y > along_x:
                split_x = None
        if split_x is not None:
            new_x.add((xs[split_x] + xs[split_x + 1]) / 2)
        if split_y is not None:
            new_y.add((ys[split_y] + ys[split_y + 1]) / 2)
    return sorted(new_x), sorted(new_y)


def worst(found):
    """The largest miss, or None."""
    return max(found, key=lambda miss: miss[0]) if found else None


def refine(xs, ys, grid_values, simulate, time_scale_ps, names=("delay", "slew"),
           max_passes=MAX_PASSES, max_points=MAX_POINTS, cell_points=CELL_POINTS, trace=None):
    """Simulate between the grid lines and split intervals until interpolation holds everywhere tested.

    grid_values: {(x, y): {name: value}} for every grid point; simulate(points) returns the same
    dicts for a list of (x, y). Returns the final grid and what it took. A list given as trace
    receives one dict a pass: its grid as the pass starts, then its tested points, their values,
    the misses found and the edge scores that split them.
    """
    xs, ys = sorted(xs), sorted(ys)
    values = dict(grid_values)
    done = set()
    edge_scores = {}
    passes = 0
    tested = 0
    while True:
        step = {"index_1": xs, "index_2": ys}
        if trace is not None:
            trace.append(step)

        # new grid points and tested points go to ngspice together
        missing = [(x, y) for x in xs for y in ys if (x, y) not in values]
        points = test_points(xs, ys, done, cell_points)
        asked = missing + [(x, y) for x, y, _, _, _ in points]
        answers = simulate(asked) if asked else []
        if len(answers) != len(asked):
            raise GridError(f"simulate gave {len(answers)} results for {len(asked)} points")
        values.update(zip(missing, answers[:len(missing)]))
        measured = answers[len(missing):]
        tested += len(points)
        tables = {name: [[values[(x, y)][name] for y in ys] for x in xs] for name in names}
        found = misses(xs, ys, tables, points, measured, time_scale_ps)
        edge_scores.update(scores(xs, ys, tables, points, measured, time_scale_ps))
        done |= {point[4] for point in points}
        step.update(points=points, measured=measured, found=found, edge_scores=dict(edge_scores))
        result = {"index_1": xs, "index_2": ys, "tables": tables, "passes": passes, "tested": tested,
                  "misses": len(found), "worst": worst(found)}
        if not found:
            result["status"] = "pass"
            return result
        if passes == max_passes:
            result["status"] = f"interpolation still misses after {max_passes} passes"
            return result
        new_x, new_y = split(xs, ys, found, edge_scores)
        if len(new_x) > max_points or len(new_y) > max_points:
            result["status"] = (f"refinement needs {len(new_x)} by {len(new_y)} points, "
                                f"more than {max_points} per axis")
            return result
        xs, ys = new_x, new_y
        passes += 1
