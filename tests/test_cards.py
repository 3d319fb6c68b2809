from pathlib import Path

import pytest

from scaline import cards
from scaline.cards import Card, CardError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "unit"


# committed cards

@pytest.mark.parametrize("cell, function, clamp", [
    ("sky130_fd_sc_hd__lpflow_inputiso0p_1", "A & !SLEEP", 0),
    ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A | SLEEP", 1),
])
def test_isolation_cards_load(cell, function, clamp):
    card = cards.load(CELLS, cell)
    assert card.name == cell
    assert card.cell_class == "isolation"
    assert card.inputs == ["A", "SLEEP"]
    assert card.outputs == ["X"]
    assert card.functions == {"X": function}
    assert card.enable == {"pin": "SLEEP", "active": "high", "clamp": clamp}
    assert set(card.pg_pins) == {"VPWR", "VGND", "VPB", "VNB"}
    assert card.kit("X", "related_power_pin") == "VPWR"
    assert card.kit("A", "related_ground_pin") == "VGND"


def test_missing_card():
    with pytest.raises(CardError, match="lpflow_nocell_1"):
        cards.load(CELLS, "sky130_fd_sc_hd__lpflow_nocell_1")


def test_card_for_another_cell(tmp_path):
    text = (CELLS / "lpflow_inputiso0p_1.toml").read_text()
    (tmp_path / "lpflow_inputiso1p_1.toml").write_text(text)
    with pytest.raises(CardError, match="not sky130_fd_sc_hd__lpflow_inputiso1p_1"):
        cards.load(tmp_path, "sky130_fd_sc_hd__lpflow_inputiso1p_1")


# broken cards

@pytest.mark.parametrize("name, message", [
    ("card_value_without_source.toml", "class needs a value and the kit view"),
    ("card_rail_not_pg_pin.toml", "pin X related_power_pin KAPWR is no pg_pin"),
    ("card_enable_not_input.toml", "enable pin X is no input"),
    ("card_garbled.toml", "cannot be read"),
])
def test_broken_card_raises(name, message):
    path = CASES / name
    with pytest.raises(CardError) as caught:
        Card(path)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("cell, rail, kind, netlist_view, pg_pins", [
    ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4", "LOWLVPWR", "LH", "CDL",
     {"LOWLVPWR", "VGND", "VNB", "VPB", "VPWR"}),
    ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1", "VPWRIN", "HL_LH", "SPICE",
     {"VGND", "VPB", "VPWR", "VPWRIN"}),
])
def test_level_shifter_cards_load(cell, rail, kind, netlist_view, pg_pins):
    card = cards.load(CELLS, cell)
    assert card.cell_class == "level_shifter"
    assert card.level_shifter == {"type": kind}
    assert card.netlist == netlist_view
    assert card.inputs == ["A"] and card.outputs == ["X"]
    assert card.input_rail() == rail
    assert card.kit("A", "related_power_pin") == rail and card.kit("X", "related_power_pin") == "VPWR"
    assert set(card.pg_pins) == pg_pins
    assert card.pins["X"]["output_signal_level"] == "VPWR"
    assert rail in card.pins["X"]["power_down_function"]


@pytest.mark.parametrize("card, old, new, message", [
    ("lpflow_inputiso0p_1", 'source = "Liberty, cell group: is_isolation_cell"', 'source = "data sheet"',
     "no kit view"),
    ("lpflow_inputiso0p_1", 'value = "A & !SLEEP"', 'value = "A & !SLEEPB"', "SLEEPB"),
    ("lpflow_lsbuf_lh_isowell_4", 'type = { value = "LH"', 'type = { value = "LL"', "LH, HL or HL_LH"),
    ("lpflow_lsbuf_lh_isowell_4", 'input_signal_level = { value = "LOWLVPWR"', 'input_signal_level = { value = "VDDL"',
     "input_signal_level VDDL is no pg_pin"),
    ("lpflow_lsbuf_lh_isowell_4", 'class = { value = "level_shifter"', 'class = { value = "isolation"', "disagree"),
    ("lpflow_lsbuf_lh_isowell_4",
     'power_down_function = { value = "(!LOWLVPWR+!VPWR+VGND)", source = "Liberty, pin X: power_down_function" }\n',
     "", "output X has no power_down_function"),
    ("lpflow_lsbuf_lh_isowell_4", 'related_bias_pin = { value = "VNB"', 'related_bias_pin = { value = "VDNW"',
     "related_bias_pin VDNW"),
])
def test_edited_real_card_fails(tmp_path, card, old, new, message):
    text = (CELLS / f"{card}.toml").read_text()
    assert old in text
    path = tmp_path / f"{card}.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(CardError, match=message):
        Card(path)
