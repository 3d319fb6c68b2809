import json
import math

import pytest

from scaline import cards, plan, rails, report, spice
from scaline.cards import CardError
from scaline.rails import RailsError

CELLS = plan.ROOT / "cells"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# binding picker

@pytest.mark.parametrize("shifts", [
    {"LOWLVPWR": 0.064, "VPWR": -0.001, "VPB": 0.0},
    {"VPB": 0.0, "VPWR": -0.001, "LOWLVPWR": 0.064},
])
def test_pick_takes_the_largest_shift_in_either_order(shifts):
    assert rails.pick(shifts, "A") == "LOWLVPWR"


@pytest.mark.parametrize("shifts", [{"VGND": 0.01, "VNB": -0.12}, {"VNB": -0.12, "VGND": 0.01}])
def test_pick_compares_sizes_not_signs(shifts):
    assert rails.pick(shifts, "A") == "VNB"


def test_pick_margin_just_past_and_just_under():
    assert rails.pick({"LOWLVPWR": 0.0201, "VPWR": 0.01}, "A") == "LOWLVPWR"
    with pytest.raises(RailsError, match="undecided"):
        rails.pick({"LOWLVPWR": 0.0199, "VPWR": 0.01}, "input A")


def test_pick_undecided_names_the_pin():
    with pytest.raises(RailsError, match="isowell_4 at tt_025C_1v80: input A"):
        rails.pick({"LOWLVPWR": 0.03, "VPWR": 0.02}, "isowell_4 at tt_025C_1v80: input A")


def test_pick_floor_just_past_and_just_under():
    assert rails.pick({"VPWR": rails.FLOOR * 1.05}, "A") == "VPWR"
    with pytest.raises(RailsError, match="undecided"):
        rails.pick({"VPWR": rails.FLOOR * 0.95}, "A")


@pytest.mark.parametrize("shifts", [{}, {"VPWR": "0.05"}, {"VPWR": math.nan, "VPB": 0.0}, {"VPWR": None}])
def test_pick_missing_or_garbled_fails(shifts):
    with pytest.raises(RailsError):
        rails.pick(shifts, "A")


def test_raised_rails():
    volts = {"VPWR": 1.8, "LOWLVPWR": 1.4, "VGND": 0.0}
    assert rails.raised(volts, "LOWLVPWR")["LOWLVPWR"] == pytest.approx(1.54)
    assert rails.raised(volts, "VGND") == {"VPWR": 1.8, "LOWLVPWR": 1.4, "VGND": pytest.approx(0.18)}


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
    assert rails.settled(0.179, 0, 0.0, 1.8)
    assert not rails.settled(0.181, 0, 0.0, 1.8)
    assert rails.settled(1.621, 1, 0.0, 1.8)
    assert not rails.settled(1.619, 1, 0.0, 1.8)
    with pytest.raises(RailsError):
        rails.settled(math.nan, 0, 0.0, 1.8)
    with pytest.raises(RailsError):
        rails.settled(0.5, 0, 1.8, 0.0)


def case(volts, expected):
    return {"volts": volts, "expected": expected, "settled": rails.settled(volts, expected, 0.0, 1.8)}


def test_power_down_when_the_output_holds_the_wrong_level():
    # the isowell_4 case: input rail off, A held low, X keeps the high level it had
    assert rails.powered_down([case(0.0, 0), case(1.8, 0)])
    assert rails.powered_down([case(1.8, 0), case(0.0, 0)])


def test_power_down_when_the_output_floats():
    assert rails.powered_down([case(0.9, 0)])
    assert rails.powered_down([case(0.9, 1), case(1.8, 1)])


def test_no_power_down_when_every_case_settles():
    assert not rails.powered_down([case(0.0, 0), case(1.79, 1)])
    with pytest.raises(RailsError):
        rails.powered_down([])


def test_expected_level_of_a_closed_latch_is_the_earlier_one():
    card = cards.load(CELLS, LATCH)
    assert rails.expected_level(card, "Q", {"D": 0, "SLEEP_B": 0}, 1) == 1
    assert rails.expected_level(card, "Q", {"D": 0, "SLEEP_B": 1}, 1) == 0


def test_power_down_function_text():
    text = rails.power_down_function(["LOWLVPWR", "VPWR"], "VGND")
    assert text == "(!LOWLVPWR+!VPWR+VGND)"
    assert rails.terms(text) == rails.terms("(!VPWR+!LOWLVPWR+VGND)")
    assert rails.terms(text) != rails.terms("(!VPWR+VGND)")
    with pytest.raises(RailsError):
        rails.terms("!VPWR+VGND")


# working rails

def steps(*passes, top=1.8):
    return [{"volts": round(top - index * 0.05, 2), "pass": ok} for index, ok in enumerate(passes)]


def test_lowest_working_rail():
    assert rails.lowest_working(steps(True, True, False, True)) == (1.75, 1.7)
    assert rails.lowest_working(steps(True, False)) == (1.8, 1.75)


@pytest.mark.parametrize("found", [[], steps(False, True), steps(True, True),
                                   [{"volts": 1.7, "pass": True}, {"volts": 1.8, "pass": False}]])
def test_lowest_working_rail_fails_on_a_bad_scan(found):
    with pytest.raises(RailsError):
        rails.lowest_working(found)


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


# the runs' own judgements, on made-up results

@pytest.fixture
def isowell(header, root, tmp_path):
    from scaline.characterise import CellRun

    run = CellRun(cards.load(CELLS, ISOWELL), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    run.sweeps = run.binding_sweeps()
    run.settings = run.binding_settings()
    return run


def sweep_values(run, shifts):
    """Binding results where A's point moves by shifts[rail] and X's levels follow VPWR and VGND."""
    values = []
    for name, volts in run.settings:
        for pin, output, state, rising, stored in run.sweeps:
            point = 0.8 + shifts.get(name, 0.0)
            high, low = volts["VPWR"], volts["VGND"]
            values.append({"cross": point, "first": low if rising else high, "last": high if rising else low})
    return values


def test_binding_sweeps_of_a_shifter(isowell):
    assert [(pin, rising) for pin, _, _, rising, _ in isowell.sweeps] == [("A", True), ("A", False)]
    assert [name for name, _ in isowell.settings] == ["nominal", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("shifts, power", [
    ({"LOWLVPWR": 0.064, "VPWR": -0.001, "VGND": 0.12, "VNB": -0.02}, "LOWLVPWR"),
    ({"LOWLVPWR": 0.001, "VPWR": 0.064, "VGND": 0.12, "VNB": -0.02}, "VPWR"),
])
def test_binding_follows_the_measurement_not_the_kit(isowell, shifts, power):
    isowell.apply_binding(sweep_values(isowell, shifts))
    bindings = isowell.result["pg"]["bindings"]
    assert bindings["A"]["related_power_pin"] == power
    assert bindings["A"]["related_ground_pin"] == "VGND"
    assert (bindings["X"]["related_power_pin"], bindings["X"]["related_ground_pin"]) == ("VPWR", "VGND")
    assert isowell.card.rail_of("A") == power


def test_undecided_binding_stops_the_run_and_names_the_pin(isowell):
    with pytest.raises(RailsError, match="input A: undecided"):
        isowell.apply_binding(sweep_values(isowell, {"LOWLVPWR": 0.03, "VPWR": 0.02, "VGND": 0.12}))


def test_binding_sweeps_of_the_latch(header, root, tmp_path):
    from scaline.characterise import CellRun

    run = CellRun(cards.load(CELLS, LATCH), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    sweeps = [(pin, state, rising, stored) for pin, _, state, rising, stored in run.binding_sweeps()]
    assert sweeps == [("D", {"SLEEP_B": 1}, True, None), ("D", {"SLEEP_B": 1}, False, None),
                      ("SLEEP_B", {"D": 0}, True, 1), ("SLEEP_B", {"D": 1}, True, 0)]


@pytest.fixture
def scanned(header, root, tmp_path):
    from scaline.characterise import CellRun
    from measured import bound_card

    run = CellRun(bound_card(ISOWELL), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    run.table = {(0,): {"X": 0}, (1,): {"X": 1}}
    run.arcs = [{"related_pin": "A", "output": "X", "timing_sense": "positive_unate",
                 "timing_type": "combinational", "side_states": [{}], "when": None}]
    run.scan_references = {True: (True, 0.2e-9), False: (False, 0.2e-9)}
    return run


def scan_point(low=0.0, high=1.8, late_rise=1.8, late_fall=0.0):
    return {"X_0": low, "X_1": high, "late_rise": late_rise, "late_fall": late_fall, "lo_X": 0.0, "hi_X": 1.8}


def test_scan_step_limits(scanned):
    assert scanned.scan_step(scan_point())[0]
    assert scanned.scan_step(scan_point(low=0.179, high=1.621, late_rise=0.901, late_fall=0.899))[0]
    for point, reason in [(scan_point(low=0.181), "X at 0.181 V for A=0"),
                          (scan_point(high=1.619), "X at 1.619 V for A=1"),
                          (scan_point(late_rise=0.899), "not risen"),
                          (scan_point(late_fall=0.901), "not fallen")]:
        passed, why = scanned.scan_step(point)
        assert not passed and any(reason in text for text in why), why


def test_scans_of_both_shifters(header, root, tmp_path):
    from scaline.characterise import CellRun
    from measured import bound_card

    tap = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
    for cell, names in ((ISOWELL, ["input rail", "range ends"]), (tap, ["input rail", "output rail", "range ends"])):
        run = CellRun(bound_card(cell), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path / cell)
        run.arcs = [{"related_pin": "A", "output": "X", "side_states": [{}]}]
        found = dict(run.scans())
        assert list(found) == names
        assert len(found["input rail"]) == 36
        assert found["input rail"][0] == {run.card.rail_of("A"): 1.8}
        assert found["input rail"][-1] == {run.card.rail_of("A"): 0.05}
        assert found["range ends"][2] == {"VPWR": 1.2, "VPB": 1.2}
        if "output rail" in found:
            assert found["output rail"][1] == {"VPWR": 1.75, "VPB": 1.75}
    lh = CellRun(bound_card(ISOWELL, "tt_025C_1v80_in1v40"), plan.corner("tt_025C_1v80_in1v40"), "plain", header,
                 root, tmp_path / "lh")
    assert lh.scans() == []
