from pathlib import Path

import pytest

from scaline import constraints, spice
from scaline.constraints import CAPTURED, LATE, MISSED, ConstraintError, Session, bisect, classify_capture, held

CASES = Path(__file__).resolve().parent / "cases" / "spice"
LIBRARY = Path(__file__).resolve().parent.parent / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"

# a rising capture on a 0 to 1.8 V output, with a 100 ps reference delay and 10 % push-out
RISE = dict(reference=100e-12, edge_time=1e-9, new_level=1, low=0.0, high=1.8, degrade_pct=10.0)


# trial classes

@pytest.mark.parametrize("delay, expected", [(109.9e-12, CAPTURED), (110.1e-12, LATE)])
def test_push_out_just_inside_and_just_past_its_limit(delay, expected):
    assert classify_capture(1.8, RISE["edge_time"] + delay, **RISE) == expected


@pytest.mark.parametrize("level, expected", [(1.621, CAPTURED), (1.619, MISSED), (0.0, MISSED)])
def test_level_just_inside_and_just_past_ninety_percent(level, expected):
    assert classify_capture(level, RISE["edge_time"] + 50e-12, **RISE) == expected


@pytest.mark.parametrize("level, expected", [(0.179, CAPTURED), (0.181, MISSED)])
def test_falling_capture_reads_the_low_side(level, expected):
    falling = dict(RISE, new_level=0)
    assert classify_capture(level, falling["edge_time"] + 50e-12, **falling) == expected


def test_an_output_that_arrived_without_a_crossing_is_an_error():
    with pytest.raises(ConstraintError, match="never crossed"):
        classify_capture(1.8, None, **RISE)


@pytest.mark.parametrize("extreme, old, expected", [
    (1.621, 1, True), (1.619, 1, False), (0.179, 0, True), (0.181, 0, False),
])
def test_held_level_just_inside_and_just_past_ten_percent(extreme, old, expected):
    assert held(extreme, old, 0.0, 1.8) == expected


# bisection

def boundary_trial(limit, calls):
    def trial(value):
        calls.append(value)
        return value >= limit
    return trial


@pytest.mark.parametrize("first, second", [(2e-9, -2e-9), (-2e-9, 2e-9)])
def test_bracket_in_either_order_finds_the_same_limit(first, second):
    calls = []
    found, resolution = bisect(boundary_trial(123.4e-12, calls), first, second, steps=12)
    assert calls[:2] == [first, second]
    assert len(calls) == 14
    assert found >= 123.4e-12 and found - 123.4e-12 <= resolution
    assert resolution == pytest.approx(4e-9 / 2 ** 12)


@pytest.mark.parametrize("limit", [-3e-9, 3e-9])
def test_bracket_whose_ends_agree_stops(limit):
    with pytest.raises(ConstraintError, match="both ends of the bracket"):
        bisect(boundary_trial(limit, []), 2e-9, -2e-9)


def test_failing_trial_stops_the_search():
    def trial(value):
        raise ConstraintError("Q ended at 1.800 V but never crossed its threshold")
    with pytest.raises(ConstraintError, match="never crossed"):
        bisect(trial, 1.0, 0.0)


# sessions

@pytest.mark.spice
def test_session_answers_trial_after_trial(ngspice, tmp_path):
    with Session("divider", tmp_path / "divider", (CASES / "session_divider.sp").read_text()) as session:
        for ohms, volts in ((1000, 0.5), (3000, 0.75)):
            values = session.ask([f"alter r2 = {ohms}", "op", 'echo "scaline point=0 out=$&v(out)"',
                                  'echo "scaline optional missing=$&nothing"'], ["out"], optional=["missing"])
            assert values["out"] == pytest.approx(volts)
            assert values["missing"] is None


@pytest.mark.spice
def test_session_trial_that_does_not_converge_is_an_error(ngspice, tmp_path):
    with Session("runaway", tmp_path / "runaway", (CASES / "session_runaway.sp").read_text()) as session:
        with pytest.raises(spice.SpiceError, match="ngspice reports"):
            session.ask(["tran 1p 100p", 'echo "scaline point=0 out=$&v(out)"'], ["out"])


@pytest.mark.spice
def test_session_value_that_is_missing_is_an_error(ngspice, tmp_path):
    with Session("divider", tmp_path / "divider", (CASES / "session_divider.sp").read_text()) as session:
        with pytest.raises(spice.SpiceError, match="was not measured"):
            session.ask(["op", 'echo "scaline point=0 out=$&nothing"'], ["out"])


# our own check of the written values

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


# the 50 % point of the driver waveform, off its grid in both axes and in its last interval

WAVEFORM_HEADER = {
    "attributes": {"time_unit": "1ns"},
    "driver_waveform": {"index_1": [0.1, 1.1], "index_2": [0.0, 0.3, 1.0],
                        "values": [[0.02, 0.05, 0.19], [0.1, 0.6, 2.2]]},
}


def test_half_time_between_slews_and_in_the_last_level_interval():
    # at slew 0.35 (a quarter of the way) the times are 0.04, 0.1875 and 0.6925 ns; 0.5 lies at
    # 2/7 of the last interval: 0.1875 + (0.6925 - 0.1875) * 2 / 7 = 0.33179 ns, less 0.04 ns from the start
    assert constraints.half_time(WAVEFORM_HEADER, 0.35) == pytest.approx(0.29178571e-9, rel=1e-6)


def test_half_time_of_a_waveform_that_stops_short_fails():
    header = {"attributes": {"time_unit": "1ns"},
              "driver_waveform": {"index_1": [0.1, 1.1], "index_2": [0.0, 0.4],
                                  "values": [[0.02, 0.05], [0.1, 0.6]]}}
    with pytest.raises(ConstraintError, match="never reaches half"):
        constraints.half_time(header, 0.35)
