import re

import pytest

from scaline import plan
from scaline.checks import waveforms
from scaline.checks.waveforms import WaveformError

SAMPLE = plan.ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def square(current, start=50e-12, width=20e-12, load=10e-15, volts=1.8, edge="rise", delay=None):
    """A current pulse of constant height: its charge is current times width, and it crosses the half swing
    once C V / 2 has flowed."""
    times = [start, start + 1e-15, start + width, start + width + 1e-15]
    currents = [0.0, current, current, 0.0]
    half = load * volts / 2 / abs(current)
    return {"where": "square", "edge": edge, "load": load, "volts": volts, "reference": 0.0,
            "time": times, "current": currents, "threshold": 0.5,
            "delay": start + half if delay is None else delay}


def test_charge_by_hand():
    # 0.9 mA for 20 ps is 18 fC, and 10 fF at 1.8 V holds 18 fC
    row = waveforms.judge_charge(square(0.9e-3))
    assert row["charge"] == pytest.approx(18e-15, rel=1e-4)
    assert row["expected"] == pytest.approx(18e-15)
    assert row["charge_pass"]


@pytest.mark.parametrize("change", [
    {"current": 0.9e-3 * 1.021}, {"current": 0.9e-3 * 0.979},    # just past 2 % on either side
    {"load": 20e-15},                                               # the load doubled
    {"edge": "fall"},                                               # a rise vector written as the fall's
])
def test_a_charge_past_its_limit_fails(change):
    values = {"current": 0.9e-3, "load": 10e-15, "edge": "rise"}
    values.update(change)
    assert not waveforms.judge_charge(square(values["current"], load=values["load"], edge=values["edge"]))[
        "charge_pass"]


def test_a_charge_just_inside_its_limit_passes():
    assert waveforms.judge_charge(square(0.9e-3 * 1.019))["charge_pass"]
    assert waveforms.judge_charge(square(-0.9e-3 * 0.981, edge="fall"))["charge_pass"]


def test_a_vector_that_is_not_a_waveform_fails():
    with pytest.raises(WaveformError):
        waveforms.charge([1e-12, 1e-12], [0.0, 1.0])
    with pytest.raises(WaveformError):
        waveforms.charge([1e-12], [1.0])


@pytest.mark.spice
def test_ngspice_driven_by_a_square_crosses_the_half_swing_by_hand(tmp_path, ngspice):
    # 0.9 mA into 10 fF reaches 0.9 V 10 ps after the pulse starts, and -0.9 mA from 1.8 V likewise
    rows = [square(0.9e-3), square(-0.9e-3, edge="fall"), square(0.9e-3, load=15e-15, delay=60e-12)]
    job = waveforms.spice.Job("squares", tmp_path, waveforms.driven_deck(rows, "squares"), len(rows), ["t_cross"])
    found = [waveforms.judge_driven(row, point["t_cross"]) for row, point in zip(rows, waveforms.spice.run(job))]
    assert found[0]["driven"] == pytest.approx(60e-12, abs=0.2e-12) and found[0]["driven_pass"]
    assert found[1]["driven"] == pytest.approx(60e-12, abs=0.2e-12) and found[1]["driven_pass"]
    # half as much load again takes half as long again, 15 ps against the 10 ps written
    assert found[2]["driven"] == pytest.approx(65e-12, abs=0.2e-12) and not found[2]["driven_pass"]


# the committed sample

def test_the_sample_at_one_arc_holds_its_charge(tmp_path):
    rows = [row for row in waveforms.entries(SAMPLE) if "inputiso0p_1 A->X" in row["where"]]
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    for row in rows:
        judged = waveforms.judge_charge(row)
        assert judged["charge_pass"], judged["charge_share"]


def swap_rise_and_fall(text):
    start = text.index(f'cell ("{CELL}")')
    return text[:start] + re.sub(r"output_current_(rise|fall)",
                                 lambda match: "output_current_" + ("fall" if match[1] == "rise" else "rise"),
                                 text[start:], count=0)


def test_swapped_rise_and_fall_waveforms_fail_the_charge(tmp_path):
    path = tmp_path / SAMPLE.name
    path.write_text(swap_rise_and_fall(SAMPLE.read_text()))
    rows = [waveforms.judge_charge(row) for row in waveforms.entries(path) if CELL.removeprefix("sky130_fd_sc_hd__")
            in row["where"]]
    assert rows and not any(row["charge_pass"] for row in rows)


def test_a_library_without_waveforms_fails(tmp_path):
    path = tmp_path / SAMPLE.name
    text = SAMPLE.read_text()
    path.write_text(re.sub(r"output_current_rise", "output_current_rise_none", text))
    with pytest.raises(WaveformError):
        waveforms.entries(path)
