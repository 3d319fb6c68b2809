import json
import math

import pytest

from scaline import cards, pg, plan, report, spice
from scaline.cards import CardError
from scaline.pg import RailsError

CELLS = plan.ROOT / "cells"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# binding picker

@pytest.mark.parametrize("shifts", [
    {"LOWLVPWR": 0.064, "VPWR": -0.001, "VPB": 0.0},
    {"VPB": 0.0, "VPWR": -0.001, "LOWLVPWR": 0.064},
])
def test_pick_takes_the_largest_shift_in_either_order(shifts):
    assert pg.pick(shifts, "A") == "LOWLVPWR"


@pytest.mark.parametrize("shifts", [{"VGND": 0.01, "VNB": -0.12}, {"VNB": -0.12, "VGND": 0.01}])
def test_pick_compares_sizes_not_signs(shifts):
    assert pg.pick(shifts, "A") == "VNB"


def test_pick_margin_just_past_and_just_under():
    assert pg.pick({"LOWLVPWR": 0.0201, "VPWR": 0.01}, "A") == "LOWLVPWR"
    with pytest.raises(RailsError, match="undecided"):
        pg.pick({"LOWLVPWR": 0.0199, "VPWR": 0.01}, "input A")


def test_pick_undecided_names_the_pin():
    with pytest.raises(RailsError, match="isowell_4 at tt_025C_1v80: input A"):
        pg.pick({"LOWLVPWR": 0.03, "VPWR": 0.02}, "isowell_4 at tt_025C_1v80: input A")


def test_pick_floor_just_past_and_just_under():
    assert pg.pick({"VPWR": pg.FLOOR * 1.05}, "A") == "VPWR"
    with pytest.raises(RailsError, match="undecided"):
        pg.pick({"VPWR": pg.FLOOR * 0.95}, "A")


@pytest.mark.parametrize("shifts", [{}, {"VPWR": "0.05"}, {"VPWR": math.nan, "VPB": 0.0}, {"VPWR": None}])
def test_pick_missing_or_garbled_fails(shifts):
    with pytest.raises(RailsError):
        pg.pick(shifts, "A")


def test_raised_rails():
    volts = {"VPWR": 1.8, "LOWLVPWR": 1.4, "VGND": 0.0}
    assert pg.raised(volts, "LOWLVPWR")["LOWLVPWR"] == pytest.approx(1.54)
    assert pg.raised(volts, "VGND") == {"VPWR": 1.8, "LOWLVPWR": 1.4, "VGND": pytest.approx(0.18)}


def test_garbled_binding_output_fails(tmp_path):
    text = "scaline point=0 cross= first=0 last=1.8\nscaline point=1 cross=0.7 first=0 last=1.8\n"
    with pytest.raises(spice.SpiceError, match="cross was not measured"):
        spice.parse(text, tmp_path / "deck.sp", 2, ["cross", "first", "last"])
    with pytest.raises(spice.SpiceError, match="no result for points"):
        spice.parse(text.splitlines()[1], tmp_path / "deck.sp", 2, ["cross", "first", "last"])


# measured bindings on the card

def test_card_has_no_binding_before_one_is_measured():
    card = cards.load(CELLS, ISOWELL)
    with pytest.raises(CardError, match="not measured"):
        card.rail_of("A")
    assert card.kit("A", "related_power_pin") == "LOWLVPWR"


def test_card_takes_the_measured_binding():
    card = cards.load(CELLS, ISOWELL)
    bindings = {"A": {"related_power_pin": "VPWR", "related_ground_pin": "VGND"},
                "X": {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}}
    card.bind(bindings)
    assert card.rail_of("A") == "VPWR" and card.kit("A", "related_power_pin") == "LOWLVPWR"


@pytest.mark.parametrize("bindings", [
    {"A": {"related_power_pin": "LOWLVPWR", "related_ground_pin": "VGND"}},
    {"A": {"related_power_pin": "NOPIN", "related_ground_pin": "VGND"},
     "X": {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}},
    {"A": "LOWLVPWR", "X": {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}},
])
def test_card_refuses_a_missing_or_garbled_binding(bindings):
    with pytest.raises(CardError):
        cards.load(CELLS, ISOWELL).bind(bindings)


# power-down rule

def test_settled_limits():
    assert pg.settled(0.179, 0, 0.0, 1.8)
    assert not pg.settled(0.181, 0, 0.0, 1.8)
    assert pg.settled(1.621, 1, 0.0, 1.8)
    assert not pg.settled(1.619, 1, 0.0, 1.8)
    with pytest.raises(RailsError):
        pg.settled(math.nan, 0, 0.0, 1.8)
    with pytest.raises(RailsError):
        pg.settled(0.5, 0, 1.8, 0.0)


def case(volts, expected):
    return {"volts": volts, "expected": expected, "settled": pg.settled(volts, expected, 0.0, 1.8)}


def test_power_down_when_the_output_holds_the_wrong_level():
    # the isowell_4 case: input rail off, A held low, X keeps the high level it had
    assert pg.powered_down([case(0.0, 0), case(1.8, 0)])
    assert pg.powered_down([case(1.8, 0), case(0.0, 0)])


def test_power_down_when_the_output_floats():
    assert pg.powered_down([case(0.9, 0)])
    assert pg.powered_down([case(0.9, 1), case(1.8, 1)])


def test_no_power_down_when_every_case_settles():
    assert not pg.powered_down([case(0.0, 0), case(1.79, 1)])
    with pytest.raises(RailsError):
        pg.powered_down([])


def test_expected_level_of_a_closed_latch_is_the_earlier_one():
    card = cards.load(CELLS, LATCH)
    assert pg.expected_level(card, "Q", {"D": 0, "SLEEP_B": 0}, 1) == 1
    assert pg.expected_level(card, "Q", {"D": 0, "SLEEP_B": 1}, 1) == 0


def test_power_down_function_text():
    text = pg.power_down_function(["LOWLVPWR", "VPWR"], "VGND")
    assert text == "(!LOWLVPWR+!VPWR+VGND)"
    assert pg.terms(text) == pg.terms("(!VPWR+!LOWLVPWR+VGND)")
    assert pg.terms(text) != pg.terms("(!VPWR+VGND)")
    with pytest.raises(RailsError):
        pg.terms("!VPWR+VGND")


# working rails

def steps(*passes, top=1.8):
    return [{"volts": round(top - index * 0.05, 2), "pass": ok} for index, ok in enumerate(passes)]


def test_lowest_working_rail():
    assert pg.lowest_working(steps(True, True, False, True)) == (1.75, 1.7)
    assert pg.lowest_working(steps(True, False)) == (1.8, 1.75)


@pytest.mark.parametrize("found", [[], steps(False, True), steps(True, True),
                                   [{"volts": 1.7, "pass": True}, {"volts": 1.8, "pass": False}]])
def test_lowest_working_rail_fails_on_a_bad_scan(found):
    with pytest.raises(RailsError):
        pg.lowest_working(found)


# comparison with the kit

def measured(function="(!LOWLVPWR+!VPWR+VGND)", power="LOWLVPWR"):
    return {"cell": ISOWELL, "corner": "tt_025C_1v80", "flavour": "plain", "pg": {
        "bindings": {"A": {"related_power_pin": power, "related_ground_pin": "VGND"},
                     "X": {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}},
        "power_down": {"X": {"function": function, "rails": {}}}}}


def test_rails_rows_agree_and_differ():
    card = cards.load(CELLS, ISOWELL)
    rows = report.rails_rows(measured(), card)
    assert all(row[-1] for row in rows)
    rows = report.rails_rows(measured("(!VPWR+VGND)", "VPWR"), card)
    assert [row[:2] for row in rows if not row[-1]] == [("A", "related_power_pin"), ("X", "power_down_function")]


def test_rails_rows_need_measured_data():
    card = cards.load(CELLS, ISOWELL)
    result = measured()
    del result["pg"]["power_down"]
    with pytest.raises(report.ReportError):
        report.rails_rows(result, card)
    result = measured()
    del result["pg"]["bindings"]["A"]
    with pytest.raises(report.ReportError):
        report.rails_rows(result, card)


def test_rails_summary_needs_measurements(tmp_path):
    with pytest.raises(report.ReportError, match="characterise first"):
        report.rails_summary(tmp_path, CELLS)
    path = tmp_path / "tt_025C_1v80" / "plain" / f"{ISOWELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": ISOWELL, "corner": "tt_025C_1v80", "flavour": "plain"}))
    with pytest.raises(report.ReportError, match="no measured rail bindings"):
        report.rails_summary(tmp_path, CELLS)
