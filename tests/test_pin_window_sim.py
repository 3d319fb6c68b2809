"""Pin decks whose window closes before the output settles: a real ngspice run of inputiso0p_1's A
capacitance deck (SLEEP=0, so X follows A) at the nominal slew and load, with the settling part of the
window cut down. At tt the output is 0.154 V from its level 160 ps after the input edge and 4.5 mV
from it 320 ps after (runs of this deck with the working tree before commit, one at each length)."""

import json
from pathlib import Path

import pytest

from scaline import characterise, decks, plan

from measured import bound_card

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ARC = {"related_pin": "A", "output": "X", "timing_sense": "positive_unate", "timing_type": "combinational",
       "when": "!SLEEP", "side_states": [{"SLEEP": 0}]}

pytestmark = pytest.mark.spice


@pytest.fixture
def cell(ngspice, root, tmp_path):
    header = json.loads((ROOT / "tests" / "cases" / "build" / "kit_header.tt_025C_1v80.json").read_text())
    run = characterise.CellRun(bound_card(CELL), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    run.arcs = [ARC]
    return run


def task(cell):
    return next(item for pin, state, item in cell.capacitance_jobs() if pin == "A" and state == {"SLEEP": 0})


def windows(cell):
    return sorted(path.name for path in cell.run_dir.iterdir() if path.name.startswith("capacitance_A_0"))


def test_a_window_one_doubling_too_short_runs_again_and_agrees_with_a_long_one(cell, monkeypatch):
    full = task(cell).execute()
    assert windows(cell) == ["capacitance_A_0"]
    monkeypatch.setattr(decks, "SETTLE", 160e-12)
    monkeypatch.setattr(decks, "SETTLE_PER_FARAD", 0.0)
    short = task(cell).execute()
    assert windows(cell) == ["capacitance_A_0", "capacitance_A_0_window_x2"]
    for long_point, short_point in zip(full, short):
        assert short_point["q_in"] == pytest.approx(long_point["q_in"], rel=0.01)


def test_a_window_too_short_after_two_doublings_stops_with_its_deck(cell, monkeypatch):
    monkeypatch.setattr(decks, "SETTLE", 20e-12)
    monkeypatch.setattr(decks, "SETTLE_PER_FARAD", 0.0)
    with pytest.raises(characterise.CharacteriseError, match="capacitance_A_0_window_x4/deck.sp"):
        task(cell).execute()
