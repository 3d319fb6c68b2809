"""Pin decks whose window closes before the output settles, run in ngspice."""

import json
from pathlib import Path

import pytest

from scaline import decks, plan
from scaline.procedures import capacitance
from scaline.procedures.cell import CellRun, CharacteriseError

from measured import bound_card

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ARC = {"related_pin": "A", "output": "X", "timing_sense": "positive_unate", "timing_type": "combinational",
       "when": "!SLEEP", "side_states": [{"SLEEP": 0}]}

pytestmark = pytest.mark.spice


@pytest.fixture
def cell(ngspice, root, tmp_path):
    header = json.loads((ROOT / "tests" / "cases" / "build" / "kit_header.tt_025C_1v80.json").read_text())
    run = CellRun(bound_card(CELL), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    run.arcs = [ARC]
    return run


def task(cell):
    return next(item for pin, state, item in capacitance.capacitance_jobs(cell) if pin == "A" and state == {"SLEEP": 0})


def windows(cell):
    return sorted(path.name for path in cell.run_dir.iterdir() if path.name.startswith("capacitance_A_0"))


def test_a_window_one_doubling_too_short_runs_again_and_agrees_with_a_long_one(cell, monkeypatch):
    full = task(cell).execute()
    assert windows(cell) == ["capacitance_A_0"]
    monkeypatch.setattr(decks, "SETTLE", 160e-12)
    monkeypatch.setattr(decks, "SETTLE_PER_FARAD", 0.0)
    short = task(cell).execute()
    assert windows(cell) == ["capacitance_A_0", "capacitance_A_0_window_x2"]
    # the first window ended with the rising X more than 2 % of 1.8 V short of VPWR
    first = (cell.run_dir / "capacitance_A_0" / "deck.log").read_text()
    rising = next(line for line in first.splitlines() if line.startswith("scaline point=0 "))
    assert float(rising.split("end_X=")[1].split()[0]) < 1.8 - 0.036
    for long_point, short_point in zip(full, short):
        assert short_point["q_in"] == pytest.approx(long_point["q_in"], rel=0.01)


def test_a_window_too_short_after_two_doublings_stops_with_its_deck(cell, monkeypatch):
    monkeypatch.setattr(decks, "SETTLE", 20e-12)
    monkeypatch.setattr(decks, "SETTLE_PER_FARAD", 0.0)
    with pytest.raises(CharacteriseError, match="capacitance_A_0_window_x4/deck.sp"):
        task(cell).execute()
