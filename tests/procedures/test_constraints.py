import re

import pytest

from scaline import plan
from scaline.procedures import constraints
from scaline.procedures.cell import CellRun
from scaline.procedures.constraints import CAPTURED, LATE, MISSED, ConstraintError, bisect, classify_capture, held

from measured import bound_card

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


# trials as blocks of the template

class Recorder:
    def __init__(self):
        self.sent = []

    def ask(self, lines, keys, optional=()):
        self.sent.append(list(lines))
        return {"q_end": 0.0, "q_cross": None, "q_far": 0.0}


@pytest.fixture
def trials(header, root, tmp_path):
    run = CellRun(bound_card(LATCH), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    return constraints.Trials(run, 10.0)


def test_the_loaded_deck_holds_no_trial(trials):
    deck = trials.deck("hold_falling rise_constraint 0.01 0.01")
    assert deck.startswith("* scaline latch constraint trials") and deck.endswith("\n.end\n")
    assert "meas" not in deck and "alter" not in deck and "*{" not in deck


def test_a_hold_trial_reads_the_farthest_swing_of_q_after_its_own_alters(trials):
    session = Recorder()
    trials.hold_trial(session, 0.01, 0.5, True, 1e-10)
    lines = session.sent[0]
    assert lines[0].startswith("alter @v_d_n[pwl] = [ 0 0 ") and lines[1].startswith("alter @v_sleep_b_n[pwl] = [ 0 1 ")
    assert re.fullmatch(r"tran (\S+) (\S+) 0 \1", lines[2])
    assert re.fullmatch(r"meas tran q_far max v\(q\) from=2e-11 to=\S+", lines[3])
    assert lines[4:] == ['echo "scaline point=0 q_far=$&q_far"', "destroy all"]


def test_a_capture_trial_reads_q_at_the_end_and_its_last_crossing(trials):
    session = Recorder()
    values, _ = trials.setup_trial(session, 0.01, 0.5, False, 2e-9)
    lines = session.sent[0]
    assert lines[0].startswith("alter @v_d_n[pwl] = [ 0 1 ")
    stop = float(re.fullmatch(r"meas tran q_end find v\(q\) at=(\S+)", lines[3])[1])
    step, run_to = re.fullmatch(r"tran (\S+) (\S+) 0 \1", lines[2]).groups()
    assert float(run_to) == pytest.approx(stop + 20e-12, rel=1e-5)
    assert float(step) == pytest.approx(float(run_to) / 1000, rel=1e-5)
    assert lines[4:] == ["meas tran q_cross when v(q)=$&mid_fall_Q cross=last", 'echo "scaline point=0 q_end=$&q_end"',
                         'echo "scaline optional q_cross=$&q_cross"', "destroy all"]
