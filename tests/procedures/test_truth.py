"""Truth tables that do not hold stop the run with the vector and the level."""

import pytest

from scaline import logic
from scaline.procedures import truth
from scaline.procedures.cell import CellRun, CharacteriseError

from measured import bound_card

ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.fixture
def iso0p(root, corner, header, tmp_path):
    run = CellRun(bound_card(ISO0), corner, "plain", header, root, tmp_path)
    run.vectors = logic.vectors(run.card.inputs)
    return run


def outputs(*volts, high=1.8):
    return [{"X": value, "lo_X": 0.0, "hi_X": high} for value in volts]


def test_good_levels_pass(iso0p):
    # vectors in counting order: A=0 SLEEP=0, A=0 SLEEP=1, A=1 SLEEP=0, A=1 SLEEP=1
    truth.apply_truth(iso0p, outputs(0.0, 0.0, 1.8, 0.0))
    assert [arc["related_pin"] for arc in iso0p.arcs] == ["A", "SLEEP"]


def test_levels_follow_the_rail_that_the_deck_applied(iso0p):
    # 1.40 V is a one on a 1.40 V rail, and 1.44 V is no level on a 1.80 V rail
    truth.apply_truth(iso0p, outputs(0.0, 0.0, 1.4, 0.0, high=1.4))
    with pytest.raises(CharacteriseError, match="1.440 V"):
        truth.apply_truth(iso0p, outputs(0.0, 0.0, 1.44, 0.0))


def test_mid_rail_output_stops_with_vector(iso0p):
    with pytest.raises(CharacteriseError) as error:
        truth.apply_truth(iso0p, outputs(0.0, 0.0, 0.45, 0.0))
    message = str(error.value)
    assert "A=1 SLEEP=0" in message
    assert "0.450 V" in message


def test_transistors_against_card_function_name_vector(iso0p):
    with pytest.raises(CharacteriseError) as error:
        truth.apply_truth(iso0p, outputs(0.0, 0.0, 1.8, 1.8))
    message = str(error.value)
    assert "X = A & !SLEEP" in message
    assert "A=1 SLEEP=1" in message
    assert "A=0" not in message and "SLEEP=0" not in message
