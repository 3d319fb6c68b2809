import pytest

from scaline import cards, plan
from scaline.pg import RailsError
from scaline.procedures import rails
from scaline.procedures.cell import CellRun

CELLS = plan.ROOT / "cells"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


# the runs' own judgements, on made-up results

@pytest.fixture
def isowell(header, root, tmp_path):
    run = CellRun(cards.load(CELLS, ISOWELL), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    run.sweeps = rails.binding_sweeps(run)
    run.settings = rails.binding_settings(run)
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
    rails.apply_binding(isowell, sweep_values(isowell, shifts))
    bindings = isowell.result["pg"]["bindings"]
    assert bindings["A"]["related_power_pin"] == power
    assert bindings["A"]["related_ground_pin"] == "VGND"
    assert (bindings["X"]["related_power_pin"], bindings["X"]["related_ground_pin"]) == ("VPWR", "VGND")
    assert isowell.card.rail_of("A") == power


def test_undecided_binding_stops_the_run_and_names_the_pin(isowell):
    with pytest.raises(RailsError, match="input A: undecided"):
        rails.apply_binding(isowell, sweep_values(isowell, {"LOWLVPWR": 0.03, "VPWR": 0.02, "VGND": 0.12}))


def test_binding_sweeps_of_the_latch(header, root, tmp_path):
    run = CellRun(cards.load(CELLS, LATCH), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path)
    sweeps = [(pin, state, rising, stored) for pin, _, state, rising, stored in rails.binding_sweeps(run)]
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
    assert rails.scan_step(scanned, scan_point())[0]
    assert rails.scan_step(scanned, scan_point(low=0.179, high=1.621, late_rise=0.901, late_fall=0.899))[0]
    for point, reason in [(scan_point(low=0.181), "X at 0.181 V for A=0"),
                          (scan_point(high=1.619), "X at 1.619 V for A=1"),
                          (scan_point(late_rise=0.899), "not risen"),
                          (scan_point(late_fall=0.901), "not fallen")]:
        passed, why = rails.scan_step(scanned, point)
        assert not passed and any(reason in text for text in why), why


def test_scans_of_both_shifters(header, root, tmp_path):
    from scaline.characterise import CellRun
    from measured import bound_card

    tap = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
    for cell, names in ((ISOWELL, ["input rail", "range ends"]), (tap, ["input rail", "output rail", "range ends"])):
        run = CellRun(bound_card(cell), plan.corner("tt_025C_1v80"), "plain", header, root, tmp_path / cell)
        run.arcs = [{"related_pin": "A", "output": "X", "side_states": [{}]}]
        found = dict(rails.scans(run))
        assert list(found) == names
        assert len(found["input rail"]) == 36
        assert found["input rail"][0] == {run.card.rail_of("A"): 1.8}
        assert found["input rail"][-1] == {run.card.rail_of("A"): 0.05}
        assert found["range ends"][2] == {"VPWR": 1.2, "VPB": 1.2}
        if "output rail" in found:
            assert found["output rail"][1] == {"VPWR": 1.75, "VPB": 1.75}
    lh = CellRun(bound_card(ISOWELL, "tt_025C_1v80_in1v40"), plan.corner("tt_025C_1v80_in1v40"), "plain", header,
                 root, tmp_path / "lh")
    assert rails.scans(lh) == []
