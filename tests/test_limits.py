import math

import pytest

from scaline import limits

# a 3 by 3 slew table whose corners all differ; the last row is the largest input slew
XS = [0.01, 0.5, 1.5]
YS = [0.001, 0.05, 0.2]
SLEW = [[0.02, 0.30, 1.00],
        [0.05, 0.40, 1.20],
        [0.10, 0.50, 1.40]]


def entry(slew=SLEW, pin="A", edge="rise", xs=XS, ys=YS):
    return {"related_pin": pin, "output": "X", "edge": edge, "index_1": list(xs), "index_2": list(ys),
            "slew": [list(row) for row in slew]}


def test_slew_is_read_off_the_grid_in_the_last_load_interval():
    # at 0.1 pF, a third of the way from 0.05 to 0.2 on the largest input slew's row
    assert limits.slew_at(entry(), 0.1) == pytest.approx(0.50 + (1.40 - 0.50) / 3)


def test_slew_off_the_grid_in_the_first_load_interval():
    assert limits.slew_at(entry(), 0.0255) == pytest.approx(0.10 + 0.4 * 0.5)


@pytest.mark.parametrize("load", [0.0009, 0.2001])
def test_a_load_off_the_table_is_not_extrapolated(load):
    with pytest.raises(limits.LimitError, match="outside"):
        limits.slew_at(entry(), load)


# the slew at 0.1 pF is 0.8 ns on the largest input slew's row
@pytest.mark.parametrize("transition, over", [(0.7999, True), (0.8001, False)])
def test_a_table_just_past_the_limit_and_one_just_inside(transition, over):
    rows = limits.judge([entry()], 0.1, transition)
    assert rows[0]["slew"] == pytest.approx(0.8)
    assert rows[0]["over"] is over


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_table_comes_first_in_either_order(order):
    slower = entry([row[:] for row in SLEW[:2]] + [[0.10, 0.60, 1.50]], pin="SLEEP", edge="fall")
    tables = [entry(), slower] if order == 0 else [slower, entry()]
    rows = limits.judge(tables, 0.1, 0.85)
    assert [(row["related_pin"], row["over"]) for row in rows] == [("SLEEP", True), ("A", False)]


@pytest.mark.parametrize("garble, message", [
    (lambda table: table.pop("slew"), "no slew"),
    (lambda table: table["slew"][2].__setitem__(1, "fast"), "not a number"),
    (lambda table: table["slew"][2].__setitem__(1, float("nan")), "no slew"),
    (lambda table: table["slew"][2].__setitem__(1, -0.5), "no slew"),
    (lambda table: table["slew"].pop(), "slew rows"),
    (lambda table: table["slew"][0].pop(), "does not hold"),
    (lambda table: table.__setitem__("index_2", [0.001, 0.2, 0.05]), "ascending"),
    (lambda table: table.__setitem__("index_1", ["a", 0.5, 1.5]), "not a number"),
])
def test_a_garbled_table_fails(garble, message):
    table = entry()
    garble(table)
    with pytest.raises(limits.LimitError, match=message):
        limits.judge([table], 0.1, 1.0)


@pytest.mark.parametrize("cap, transition", [(0.0, 1.0), (0.1, float("nan")), (0.1, None)])
def test_a_limit_that_is_no_number_fails(cap, transition):
    with pytest.raises(limits.LimitError, match="no limit"):
        limits.judge([entry()], cap, transition)


def test_no_table_fails():
    with pytest.raises(limits.LimitError, match="no table"):
        limits.judge([], 0.1, 1.0)


def test_bracket_runs_from_the_last_grid_load_inside_to_the_next():
    assert limits.bracket(entry(), 0.2, 0.8) == (0.05, 0.50, 0.2)


def test_bracket_ends_at_the_kit_limit_where_it_comes_before_the_next_grid_load():
    assert limits.bracket(entry(), 0.1, 0.75) == (0.05, 0.50, 0.1)


def test_no_load_inside_fails():
    with pytest.raises(limits.LimitError, match="smallest load"):
        limits.bracket(entry(), 0.2, 0.09)


def linear(crossing_slope=8.0, offset=0.1):
    """A stand-in simulation whose slew at the largest input slew is offset + slope * load."""
    calls = []

    def simulate(loads):
        calls.append(list(loads))
        return [offset + crossing_slope * load for load in loads]
    return simulate, calls


def test_search_finds_the_largest_load_inside_by_simulation():
    # the table's last row reaches 0.8 ns at 0.1 pF; the simulation reaches it at 0.0875 pF
    simulate, calls = linear()
    load, slew, count = limits.search(entry(), 0.2, 0.8, simulate)
    assert count == limits.ROUNDS * limits.POINTS == sum(len(loads) for loads in calls)
    width = (0.2 - 0.05) / (limits.POINTS + 1) ** limits.ROUNDS
    assert 0.0875 - width - 1e-6 <= load <= 0.0875
    assert slew <= 0.8 and slew == pytest.approx(0.1 + 8 * load, abs=8e-6)
    assert load == round(load, limits.DIGITS)


def test_search_also_keeps_the_written_table_inside():
    # a simulation faster than the table: the table's own crossing at 0.1 pF bounds the load
    simulate, _ = linear(crossing_slope=1.0)
    load, _, _ = limits.search(entry(), 0.2, 0.8, simulate)
    assert 0.1 - (0.2 - 0.05) / (limits.POINTS + 1) ** limits.ROUNDS - 1e-6 <= load <= 0.1
    assert limits.slew_at(entry(), load) <= 0.8


def test_search_where_no_searched_load_is_inside_keeps_the_grid_load():
    simulate, _ = linear(crossing_slope=100.0)
    assert limits.search(entry(), 0.2, 0.8, simulate) == (0.05, 0.50, limits.ROUNDS * limits.POINTS)


@pytest.mark.parametrize("answer, message", [(lambda loads: [0.5] * (len(loads) - 1), "slews simulated"),
                                             (lambda loads: [math.nan] * len(loads), "no slew"),
                                             (lambda loads: ["0.5"] * len(loads), "no slew")])
def test_a_garbled_simulation_fails(answer, message):
    with pytest.raises(limits.LimitError, match=message):
        limits.search(entry(), 0.2, 0.8, answer)


@pytest.mark.parametrize("transition, over", [(0.4999, True), (0.5, False)])
def test_a_slew_equal_to_the_limit_is_inside(transition, over):
    # on the grid load 0.05 pF the largest input slew's row holds 0.50 ns
    assert limits.judge([entry()], 0.05, transition)[0]["over"] is over


def recording(crossing):
    """A stand-in simulation with its slew reaching 0.8 ns at `crossing`; records every load inside."""
    inside = []

    def simulate(loads):
        slews = [0.8 * load / crossing for load in loads]
        inside.extend(load for load, slew in zip(loads, slews) if slew <= 0.8)
        return slews
    return simulate, inside


@pytest.mark.parametrize("crossing", [0.0875, 0.09123456, 0.0666666])
def test_the_written_load_is_the_largest_inside_rounded_down(crossing):
    simulate, inside = recording(crossing)
    load, _, _ = limits.search(entry(), 0.2, 0.8, simulate)
    largest = max(inside)
    assert load <= largest and largest - load < 10 ** -limits.DIGITS
    assert load == math.floor(largest * 10 ** limits.DIGITS) / 10 ** limits.DIGITS


def test_a_grid_load_past_the_rounding_is_written_as_it_is():
    # the grid load inside has seven decimals, and no searched load is inside
    ys = [0.0012345678, 0.05, 0.2]
    table = entry([[0.02, 0.30, 1.00], [0.05, 0.40, 1.20], [0.10, 0.50, 1.40]], ys=ys)
    load, slew, _ = limits.search(table, 0.2, 0.2, lambda loads: [1.0] * len(loads))
    assert (load, slew) == (0.0012345678, 0.10)
