"""The isolation latch: its card, the library that is written for it, and our check of its constraints."""

import json
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from scaline import plan
from scaline.cards import Card, CardError
from scaline.cards import load as load_card
from scaline.checks import constraints
from scaline.procedures import truth
from scaline.procedures.cell import CellRun, CharacteriseError
from scaline.views import liberty

from measured import bound_card

ROOT = plan.ROOT
MEASURED = Path(__file__).resolve().parents[1] / "cases" / "build"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CARD = ROOT / "cells" / "lpflow_inputisolatch_1.toml"


def text(value):
    return str(getattr(value, "value", value))


# card

def test_latch_card_loads():
    card = load_card(ROOT / "cells", LATCH)
    assert card.latch["enable"] == "SLEEP_B" and card.latch["data_in"] == "D"
    assert set(card.latch["storage"].values()) == {"IQ", "IQ_N"}
    assert card.functions == {"Q": "IQ"}
    assert card.pins["SLEEP_B"]["clock"] is True


@pytest.mark.parametrize("old, new, message", [
    ('"a_629_21#" = "IQ"', '"a_629_21#" = "Q"', "latch storage must map nodes"),
    ('data_in = { value = "D"', 'data_in = { value = "Q"', "latch data_in Q is no input"),
    ('enable = { value = "SLEEP_B", source = "Liberty, latch group', 'enable = { value = "SLEEP", source = "Liberty, latch group',
     "latch enable names SLEEP"),
    ('Q = { value = "IQ"', 'Q = { value = "IQX"', "names IQX"),
])
def test_edited_latch_card_fails(tmp_path, old, new, message):
    source = CARD.read_text()
    assert old in source
    path = tmp_path / CARD.name
    path.write_text(source.replace(old, new))
    with pytest.raises(CardError, match=message):
        Card(path)


# written library

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    shutil.copytree(MEASURED / "measure", build / "measure")
    shutil.copy(MEASURED / "kit_header.tt_025C_1v80.json", build)
    liberty.write(build, ROOT / "cells")
    path = build / "lib" / "plain" / "cells" / "tt_025C_1v80" / f"{LATCH}.lib"
    return build, path, next(cell for cell in parse_liberty(path.read_text()).get_groups("cell"))


def test_latch_group_and_arcs_are_written(written):
    _, _, cell = written
    latch = cell.get_groups("latch")[0]
    assert [text(arg) for arg in latch.args] == ["IQ", "IQ_N"]
    assert text(latch.get("enable")) == "SLEEP_B" and text(latch.get("data_in")) == "D"
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert text(pins["Q"].get("function")) == "IQ"
    assert text(pins["SLEEP_B"].get("clock")) == "true"
    arcs = {text(timing.get("related_pin")): timing for timing in pins["Q"].get_groups("timing")}
    assert text(arcs["D"].get("timing_type")) == "combinational"
    assert text(arcs["D"].get("when")) == "SLEEP_B"
    assert text(arcs["SLEEP_B"].get("timing_type")) == "rising_edge"
    assert text(arcs["SLEEP_B"].get("timing_sense")) == "non_unate"
    kinds = sorted(text(timing.get("timing_type")) for pin in ("D", "SLEEP_B") for timing in pins[pin].get_groups("timing"))
    assert kinds == ["hold_falling", "min_pulse_width", "setup_falling"]


def test_leakage_of_every_state_of_d_sleep_b_and_q(written):
    _, _, cell = written
    states = {(text(group.get("when")), text(group.get("related_pg_pin"))) for group in cell.get_groups("leakage_power")}
    conditions = {when for when, _ in states}
    assert conditions == {"!D&SLEEP_B&!Q", "D&SLEEP_B&Q", "!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "D&!SLEEP_B&!Q",
                          "D&!SLEEP_B&Q"}
    assert {rail for _, rail in states} == {"VPWR", "VPB"}


def test_written_constraints_match_the_measurements(written):
    build, path, _ = written
    result = json.loads((build / "measure" / "tt_025C_1v80" / "plain" / f"{LATCH}.json").read_text())
    measured = {(group["timing_type"], table): entry["values"]
                for group in result["constraints"] for table, entry in group["tables"].items()}
    for entry in constraints.written_constraints(path, LATCH):
        flat = [entry["values"]] if not isinstance(entry["values"][0], list) else entry["values"]
        wanted = measured[(entry["timing_type"], entry["table"])]
        wanted = [wanted] if not isinstance(wanted[0], list) else wanted
        for row, expected in zip(flat, wanted):
            assert row == pytest.approx(expected, rel=1e-9)


# our check against a value written too large (second review, case V2)

@pytest.mark.spice
def test_check_catches_a_setup_written_too_large(ngspice, written, header, root, tmp_path):
    build, path, _ = written
    result = json.loads((build / "measure" / "tt_025C_1v80" / "plain" / f"{LATCH}.json").read_text())
    measured = {(group["timing_type"], table): entry
                for group in result["constraints"] for table, entry in group["tables"].items()}
    setup = next(group for group in result["constraints"] if group["timing_type"] == "setup_falling")
    middle = setup["tables"]["fall_constraint"]["values"][1][1]

    # the same library with the middle fall setup written 30 % too large, everything else as measured
    source = path.read_text()
    written_value = f"{middle:.10g}"
    assert source.count(written_value) == 1
    planted = tmp_path / "planted.lib"
    planted.write_text(source.replace(written_value, f"{1.3 * middle:.10g}"))

    run = CellRun(bound_card(LATCH), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    rows = constraints.check_written(run, planted, measured)
    planted_row = [row for row in rows if (row["timing_type"], row["table"]) == ("setup_falling", "fall_constraint")
                   and row["value"] == pytest.approx(1.3 * middle)]
    assert [row["verdict"] for row in planted_row] == ["still passes one step past the written value"]
    others = [row["verdict"] for row in rows if row not in planted_row]
    assert len(others) == 8
    assert all(verdict.startswith("pass") for verdict in others)


# a glitch in a step that should keep Q's level

def standing_case(excursion, stored):
    """Two steps that keep Q at `stored`, the second with an excursion (V) toward the other rail."""
    steps = [({"D": stored, "SLEEP_B": 0}, {"Q": stored}), ({"D": 1 - stored, "SLEEP_B": 0}, {"Q": stored})]
    level = 1.8 * stored
    towards = -excursion if stored else excursion
    measured = {"lo_Q": 0.0, "hi_Q": 1.8, "Q_min_1": min(level, level + towards),
                "Q_max_1": max(level, level + towards)}
    return steps, measured


@pytest.fixture
def latch_run(header, root, tmp_path):
    return CellRun(bound_card(LATCH), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)


@pytest.mark.parametrize("stored", [0, 1])
def test_glitch_just_inside_ten_percent_passes(latch_run, stored):
    truth.check_standing(latch_run, "Q", *standing_case(0.179, stored))


@pytest.mark.parametrize("stored", [0, 1])
def test_glitch_just_past_ten_percent_stops(latch_run, stored):
    with pytest.raises(CharacteriseError, match="should stand"):
        truth.check_standing(latch_run, "Q", *standing_case(0.181, stored))
