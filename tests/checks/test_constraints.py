from pathlib import Path

import pytest

from scaline.checks import constraints
from scaline.procedures.constraints import ConstraintError

LIBRARY = Path(__file__).resolve().parents[2] / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


@pytest.mark.parametrize("at_written, just_past, expected", [
    (True, False, "pass"),
    (False, False, "fails at the written value"),
    (True, True, "still passes one step past the written value"),
    (False, True, "fails at the written value"),
])
def test_verdict_needs_a_pass_at_the_value_and_a_failure_past_it(at_written, just_past, expected):
    assert constraints.verdict(at_written, just_past) == expected


def test_check_points_take_the_middle_and_one_entry_off_the_diagonal():
    table = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.02, 0.6, 1.4],
             "values": [[1, 2, 3], [4, 5, 6], [7, 8, 9]]}
    limits = [["latch"] * 3] * 3
    assert constraints.check_points(table, limits) == [(0.5, 0.6, 5, "latch"), (0.01, 1.4, 3, "latch")]


@pytest.mark.parametrize("limits, expected", [
    (["latch", "latch", "latch"], (0.5, None, 8, "latch")),
    (["latch", "full swing", "full swing"], (0.01, None, 7, "latch")),
    (["full swing", "full swing", "latch"], (1.5, None, 9, "latch")),
    (["full swing"] * 3, (0.5, None, 8, "full swing")),
])
def test_pulse_width_check_point_is_one_the_latch_sets(limits, expected):
    table = {"index_1": [0.01, 0.5, 1.5], "values": [7, 8, 9]}
    assert constraints.check_points(table, limits) == [expected]


def test_written_constraints_read_back_from_the_library(tmp_path):
    tables = constraints.written_constraints(LIBRARY, LATCH)
    found = {(entry["timing_type"], entry["table"]) for entry in tables}
    assert found == {("setup_falling", "rise_constraint"), ("setup_falling", "fall_constraint"),
                     ("hold_falling", "rise_constraint"), ("hold_falling", "fall_constraint"),
                     ("min_pulse_width", "rise_constraint")}
    for entry in tables:
        assert len(entry["index_1"]) == 3
        assert len(entry["values"]) == 3


@pytest.mark.parametrize("cell, message", [("sky130_fd_sc_hd__lpflow_nocell_1", "has no cell"),
                                           ("sky130_fd_sc_hd__lpflow_inputiso0p_1", "no setup, hold or pulse")])
def test_written_constraints_of_a_wrong_cell_fail(cell, message):
    with pytest.raises(ConstraintError, match=message):
        constraints.written_constraints(LIBRARY, cell)


def test_written_constraints_of_a_missing_library_fail(tmp_path):
    with pytest.raises(ConstraintError, match="is missing"):
        constraints.written_constraints(tmp_path / "none.lib", LATCH)
