import json
from pathlib import Path

import pytest

from scaline import characterise, kit, plan, spice

from measured import bound_card

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.fixture
def run(tmp_path):
    header = json.loads((CASES / "kit_header.tt_025C_1v80.json").read_text())
    card = bound_card(CELL)
    corner = plan.corner("tt_025C_1v80")
    cell = characterise.CellRun(card, corner, "plain", header, kit.kit_root(), tmp_path)
    # X follows A whatever SLEEP is, so both side states move the output
    cell.table = {(0, 0): {"X": 0}, (0, 1): {"X": 0}, (1, 0): {"X": 1}, (1, 1): {"X": 1}}
    cell.leakage = {"00": 0.0, "01": 0.0, "10": 0.0, "11": 0.0}
    return cell


def fake_runs(delays):
    """A stand-in for spice.run that answers by the side state named in the job."""
    def run(job):
        state = "0" if " 0 " in job.name else "1"
        values = []
        for index in range(job.points):
            delay, slew = delays[state]
            values.append({"delay": delay * 1e-9, "t_first": 0.0, "t_second": slew * 1e-9, "window": 1e-9,
                           "q_VPWR": 0.0, "q_VGND": 0.0, "q_VPB": 0.0, "q_VNB": 0.0})
        return values
    return run


ARC = {"related_pin": "A", "output": "X", "timing_sense": "positive_unate", "timing_type": "combinational",
       "side_states": [{"SLEEP": 0}, {"SLEEP": 1}], "when": None}


@pytest.mark.parametrize("delays", [{"0": (0.20, 0.05), "1": (0.30, 0.04)},
                                    {"0": (0.30, 0.04), "1": (0.20, 0.05)}])
def test_slowest_side_state_wins_in_either_order(run, monkeypatch, delays):
    monkeypatch.setattr(characterise.spice, "run", fake_runs(delays))
    values = run.simulate_points(ARC, True, [True], [(0.01, 0.0005), (0.1, 0.01)], "test")
    for entry in values:
        assert entry["delay"] == pytest.approx(0.30)
        assert entry["slew"] == pytest.approx(0.05)


def test_arc_without_a_moving_state_fails(run, monkeypatch):
    monkeypatch.setattr(characterise.spice, "run", fake_runs({"0": (0.2, 0.05), "1": (0.3, 0.04)}))
    run.table = {key: {"X": 0} for key in run.table}
    with pytest.raises(characterise.CharacteriseError):
        run.simulate_points(ARC, True, [True], [(0.01, 0.0005)], "test")


@pytest.mark.parametrize("charges", [(1.0e-15, 2.0e-15), (2.0e-15, 1.0e-15)])
def test_largest_capacitance_over_side_states(run, charges):
    run.arcs = [ARC]
    jobs = [("A", {"SLEEP": 0}, None), ("A", {"SLEEP": 1}, None)]
    values = [[{"q_in": charge * 1.8}, {"q_in": -charge * 1.8 / 2}] for charge in charges]
    run.apply_capacitance(jobs, values)
    entry = run.result["capacitance"]["pins"]["A"]
    assert entry["rise"] == pytest.approx(2.0e-15)
    assert entry["fall"] == pytest.approx(1.0e-15)


@pytest.mark.parametrize("volts, level", [(0.18, 0), (1.62, 1), (0.0, 0), (1.8, 1)])
def test_output_levels_at_their_limits(run, volts, level):
    assert run.level("X", volts, {"A": 0, "SLEEP": 0}) == level


@pytest.mark.parametrize("volts", [0.1801, 1.6199, 0.9])
def test_output_just_past_a_level_stops(run, volts):
    with pytest.raises(characterise.CharacteriseError, match="A=0 SLEEP=0"):
        run.level("X", volts, {"A": 0, "SLEEP": 0})


# a window too short for a slow corner

def test_unsettled_output_runs_again_with_a_longer_window(run, monkeypatch):
    calls = []

    def fake(job):
        stop = float(job.deck.split("\ntran ")[1].split()[1])
        calls.append(stop)
        if len(calls) == 1:
            raise spice.SpiceError(f"{job.deck_path}: point 0: t_second was not measured")
        return [{"delay": 1.0}]

    monkeypatch.setattr(characterise.spice, "run", fake)
    arc = {"related_pin": "A", "output": "X"}
    assert run.delay_run("delay test", arc, True, True, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"]) \
        == [{"delay": 1.0}]
    assert len(calls) == 2 and calls[1] > calls[0]


@pytest.mark.parametrize("message, tries", [("t_second was not measured", 3), ("ngspice exited with 1", 1)])
def test_window_is_lengthened_at_most_twice_and_only_for_a_missing_crossing(run, monkeypatch, message, tries):
    calls = []

    def fake(job):
        calls.append(job.name)
        raise spice.SpiceError(f"{job.deck_path}: {message}")

    monkeypatch.setattr(characterise.spice, "run", fake)
    arc = {"related_pin": "A", "output": "X"}
    with pytest.raises(spice.SpiceError, match=message):
        run.delay_run("delay test", arc, True, True, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"])
    assert len(calls) == tries
