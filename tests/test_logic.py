import itertools

import pytest

from scaline import logic
from scaline.logic import Expression, LogicError


def truth(expression, names):
    return [expression(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def reference(function, names):
    return [bool(function(*bits)) for bits in itertools.product((0, 1), repeat=len(names))]


# operators

@pytest.mark.parametrize("text, function", [
    ("!A", lambda a, b: not a),
    ("A'", lambda a, b: not a),
    ("A & B", lambda a, b: a and b),
    ("A * B", lambda a, b: a and b),
    ("A B", lambda a, b: a and b),
    ("A' B", lambda a, b: (not a) and b),
    ("A | B", lambda a, b: a or b),
    ("A + B", lambda a, b: a or b),
    ("A ^ B", lambda a, b: a != b),
    ("!(A | B)", lambda a, b: not (a or b)),
    ("(A & B)'", lambda a, b: not (a and b)),
    ("A & 1", lambda a, b: a),
    ("A | 0", lambda a, b: a),
])
def test_two_input_forms(text, function):
    assert truth(Expression(text), ["A", "B"]) == reference(function, ["A", "B"])


@pytest.mark.parametrize("text, function", [
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A + B * C", lambda a, b, c: a or (b and c)),
    ("(A | B) & C", lambda a, b, c: (a or b) and c),
    ("A B + C", lambda a, b, c: (a and b) or c),
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
])
def test_three_input_precedence(text, function):
    assert truth(Expression(text), ["A", "B", "C"]) == reference(function, ["A", "B", "C"])


# The Liberty reference manual orders the operators inversion, XOR, AND, OR, and OpenSTA
# parses that way too, so ^ must bind tighter than & and the implicit AND.
@pytest.mark.parametrize("text, function", [
    ("A ^ B & C", lambda a, b, c: (a != b) and c),
    ("A B ^ C", lambda a, b, c: a and (b != c)),
])
def test_xor_binds_tighter_than_and(text, function):
    assert truth(Expression(text), ["A", "B", "C"]) == reference(function, ["A", "B", "C"])


def test_variables_in_order_of_appearance():
    assert Expression("SLEEP | !A & SLEEP").variables() == ["SLEEP", "A"]


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A | | B", "A $ B", ")", "A ^^ B", "&A"])
def test_garbled_function_raises(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_unknown_variable_raises():
    with pytest.raises(LogicError, match="SLEEP"):
        Expression("A & !SLEEP")({"A": 1})


# truth tables

def rows_of(function, inputs):
    return [(vector, {"X": int(function(vector))}) for vector in logic.vectors(inputs)]


def test_rows_in_either_order_give_same_table_and_arcs():
    inputs = ["A", "SLEEP"]
    rows = rows_of(Expression("A & !SLEEP"), inputs)
    forward = logic.table_from_rows(inputs, rows)
    backward = logic.table_from_rows(inputs, list(reversed(rows)))
    assert forward == backward
    assert logic.arcs(inputs, "X", forward) == logic.arcs(inputs, "X", backward)


def test_incomplete_table_raises():
    rows = rows_of(Expression("A & !SLEEP"), ["A", "SLEEP"])[:-1]
    with pytest.raises(LogicError, match="3 of 4"):
        logic.table_from_rows(["A", "SLEEP"], rows)


def test_contradictory_table_raises():
    rows = rows_of(Expression("A & !SLEEP"), ["A", "SLEEP"])
    rows.append(({"A": 1, "SLEEP": 0}, {"X": 0}))
    with pytest.raises(LogicError, match="different outputs"):
        logic.table_from_rows(["A", "SLEEP"], rows)


def test_repeated_row_with_same_output_is_kept():
    rows = rows_of(Expression("A | SLEEP"), ["A", "SLEEP"])
    table = logic.table_from_rows(["A", "SLEEP"], rows + rows[:1])
    assert len(table) == 4


# A level of 2 would take the place of the missing (1, 1) row and still count four vectors.
def test_bit_outside_zero_one_raises():
    rows = rows_of(Expression("A | B"), ["A", "B"])[:3] + [({"A": 2, "B": 0}, {"X": 1})]
    with pytest.raises(LogicError):
        logic.table_from_rows(["A", "B"], rows)


# arcs

def arcs_by_pin(function, inputs):
    table = logic.table_from_rows(inputs, rows_of(Expression(function), inputs))
    return {arc["related_pin"]: arc for arc in logic.arcs(inputs, "X", table)}


def test_arcs_of_inputiso0p():
    # A passes while SLEEP is low, and SLEEP pulls X low while A is high
    arcs = arcs_by_pin("A & !SLEEP", ["A", "SLEEP"])
    assert (arcs["A"]["timing_sense"], arcs["A"]["when"]) == ("positive_unate", "!SLEEP")
    assert arcs["A"]["side_states"] == [{"SLEEP": 0}]
    assert (arcs["SLEEP"]["timing_sense"], arcs["SLEEP"]["when"]) == ("negative_unate", "A")
    assert arcs["SLEEP"]["side_states"] == [{"A": 1}]
    assert {arc["timing_type"] for arc in arcs.values()} == {"combinational"}


def test_arcs_of_inputiso1p():
    # A passes while SLEEP is low, and SLEEP drives X high while A is low
    arcs = arcs_by_pin("A | SLEEP", ["A", "SLEEP"])
    assert (arcs["A"]["timing_sense"], arcs["A"]["when"]) == ("positive_unate", "!SLEEP")
    assert (arcs["SLEEP"]["timing_sense"], arcs["SLEEP"]["when"]) == ("positive_unate", "!A")


def test_xor_arcs_are_non_unate_without_when():
    arcs = arcs_by_pin("A ^ B", ["A", "B"])
    for pin, side in (("A", "B"), ("B", "A")):
        assert arcs[pin]["timing_sense"] == "non_unate"
        assert arcs[pin]["when"] is None
        assert arcs[pin]["side_states"] == [{side: 0}, {side: 1}]


def test_input_without_effect_has_no_arc():
    assert set(arcs_by_pin("A & B | A & !B", ["A", "B"])) == {"A"}


# conditions

def test_condition_of_three_input_states():
    names = ["A", "B", "C"]
    states = [dict(zip(names, bits)) for bits in ((1, 1, 0), (1, 1, 1), (0, 0, 1))]
    when = logic.condition(states, names)
    assert when == "(!A&!B&C) | (A&B)"

    expression = Expression(when)
    chosen = {tuple(state.values()) for state in states}
    for vector in logic.vectors(names):
        assert expression(vector) == (tuple(vector.values()) in chosen)


def test_condition_of_every_state_is_none():
    assert logic.condition(logic.vectors(["A", "B"]), ["A", "B"]) is None


def test_condition_of_no_state_raises():
    with pytest.raises(LogicError):
        logic.condition([], ["A", "B"])


def test_function_of_measured_table():
    inputs = ["A", "SLEEP"]
    table = logic.table_from_rows(inputs, rows_of(Expression("A & !SLEEP"), inputs))
    assert logic.function_of(table, inputs, "X") == "A&!SLEEP"
    assert logic.compare(table, inputs, "X", Expression("A | SLEEP")) == [
        {"A": 0, "SLEEP": 1}, {"A": 1, "SLEEP": 1}]


# the latch's transient sequences

def latch_runs(hold=True):
    """Runs of an ideal D latch (enable SLEEP_B high): store each level from both starting states, then open."""
    runs = []
    for stored in (0, 1):
        for start in (0, 1):
            steps, q = [], start
            for d, enable in ((start, 1), (stored, 1), (stored, 0), (1 - stored, 0), (1 - stored, 1)):
                if enable or not hold:
                    q = d
                steps.append(({"D": d, "SLEEP_B": enable}, {"Q": q}))
            runs.append(steps)
    return runs


LATCH_ARCS = [
    {"related_pin": "D", "output": "Q", "timing_sense": "positive_unate", "timing_type": "combinational",
     "side_states": [{"SLEEP_B": 1}], "when": "SLEEP_B"},
    {"related_pin": "SLEEP_B", "output": "Q", "timing_sense": "non_unate", "timing_type": "rising_edge",
     "side_states": [{"D": 0}, {"D": 1}], "when": None},
]


@pytest.mark.parametrize("order", [1, -1])
def test_latch_sequences_give_the_same_arcs_in_either_order(order):
    runs = latch_runs()[::order]
    assert logic.sequence_arcs(["D", "SLEEP_B"], "Q", runs) == LATCH_ARCS
    assert logic.latch_misses(["D", "SLEEP_B"], "Q", runs, lambda vector: vector["SLEEP_B"] == 1, "D") == []


def test_a_latch_that_does_not_hold_is_a_buffer_with_a_condition():
    runs = latch_runs(hold=False)
    arcs = logic.sequence_arcs(["D", "SLEEP_B"], "Q", runs)
    assert [(arc["related_pin"], arc["timing_type"], arc["when"]) for arc in arcs] == [("D", "combinational", None)]
    misses = logic.latch_misses(["D", "SLEEP_B"], "Q", runs, lambda vector: vector["SLEEP_B"] == 1, "D")
    assert misses and all(vector["SLEEP_B"] == 0 for vector, _, _ in misses)


def test_the_same_step_with_two_outcomes_stops():
    runs = latch_runs()
    # the last run opens the latch with D=0 and Q=1, and now Q stays high there
    runs[-1][-1] = ({"D": 0, "SLEEP_B": 1}, {"Q": 1})
    with pytest.raises(LogicError, match="SLEEP_B rising from Q=1"):
        logic.sequence_arcs(["D", "SLEEP_B"], "Q", runs)


def test_a_garbled_step_stops():
    runs = latch_runs()
    runs[0][1] = ({"D": 2, "SLEEP_B": 1}, {"Q": 1})
    with pytest.raises(LogicError, match="no assignment of 0 or 1"):
        logic.sequence_arcs(["D", "SLEEP_B"], "Q", runs)
