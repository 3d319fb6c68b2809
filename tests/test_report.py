import json

import pytest

from scaline import report

CASE = "tests/cases/report/report.json"


def load():
    with open(CASE) as handle:
        return json.load(handle)


def test_errors_against_the_slowest_state():
    errors = dict(report.arc_errors(load()))
    assert errors["c/tt/delay/A-X@!S/rise"] == pytest.approx(100 * 1 / 99)
    assert errors["c/tt/delay/S-X@A/fall"] == pytest.approx(100 * (50 - 50.5) / 50.5)
    assert "c/tt/capacitance/A" not in errors


@pytest.mark.parametrize("order", [1, -1])
def test_worst_off_grid_in_either_order(order):
    errors = report.arc_errors(load())[::order]
    name, error = report.worst(errors, between=True)
    assert name == "c/tt/delay/A-X@!S/rise/between"
    assert error == pytest.approx(-100 * 4 / 204)
    name, _ = report.worst(errors, between=False)
    assert name == "c/tt/delay/A-X@!S/rise"


def test_run_without_arcs_fails():
    data = load()
    del data["checks"]["arcs"]
    with pytest.raises(report.ReportError):
        report.arc_errors(data)


def test_item_without_ngspice_figure_fails():
    data = load()
    data["checks"]["arcs"]["items"][0]["ngspice_ps"] = []
    with pytest.raises(report.ReportError):
        report.arc_errors(data)


def test_missing_report_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.summary(tmp_path / "report.json", tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_cell_in_either_order(order):
    errors = [("a/tt/delay/A-X/rise/between", 1.5), ("a/tt/slew/A-X/fall/between", -2.5),
              ("b/tt/delay/A-X/rise/between", 0.5), ("b/tt/delay/A-X/rise", 4.0)][::order]
    assert report.worst_per_cell(errors) == {"a": ("a/tt/slew/A-X/fall/between", -2.5),
                                             "b": ("b/tt/delay/A-X/rise/between", 0.5)}


MEASURED = "tests/cases/build/measure"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"


def test_shifter_delays_read_the_same_point_at_every_corner():
    delays = report.shifter_delays(MEASURED)
    assert sorted(delays) == [TAP, ISOWELL]
    assert sorted(delays[ISOWELL]["corners"]) == ["tt_025C_1v80", "tt_025C_1v80_in1v40"]
    assert sorted(delays[TAP]["corners"]) == ["tt_025C_1v40_in1v80", "tt_025C_1v80", "tt_025C_1v80_in1v40"]
    for cell, entry in delays.items():
        for corner, row in entry["corners"].items():
            with open(f"{MEASURED}/{corner}/plain/{cell}.json") as handle:
                result = json.load(handle)
            rise = next(table for table in result["timing"] if table["edge"] == "rise")
            i, j = rise["index_1"].index(entry["slew"]), rise["index_2"].index(entry["load"])
            assert row["rise"] == rise["delay"][i][j]
    # a lower input rail slows the shifter down
    for cell in (ISOWELL, TAP):
        corners = delays[cell]["corners"]
        assert corners["tt_025C_1v80_in1v40"]["rails"] == {"input": 1.4, "VPWR": 1.8}
        assert corners["tt_025C_1v80_in1v40"]["rise"] > corners["tt_025C_1v80"]["rise"]


def test_shifter_corners_without_a_shared_point_fail(tmp_path):
    for corner, slews in (("one", [0.01, 0.02]), ("two", [0.03, 0.04])):
        folder = tmp_path / corner / "plain"
        folder.mkdir(parents=True)
        table = {"index_1": slews, "index_2": [0.001], "delay": [[0.1], [0.2]]}
        result = {"cell": "c", "corner": corner, "status": "pass", "rails": {"VPWRIN": 1.8, "VPWR": 1.8},
                  "timing": [dict(table, edge="rise"), dict(table, edge="fall")]}
        (folder / "c.json").write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match="share no grid point"):
        report.shifter_delays(tmp_path)


def test_shifter_with_one_table_fails(tmp_path):
    folder = tmp_path / "one" / "plain"
    folder.mkdir(parents=True)
    table = {"index_1": [0.01], "index_2": [0.001], "delay": [[0.1]], "edge": "rise"}
    result = {"cell": "c", "corner": "one", "status": "pass", "rails": {"LOWLVPWR": 1.4, "VPWR": 1.8},
              "timing": [table]}
    (folder / "c.json").write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match="one rise and one fall table"):
        report.shifter_delays(tmp_path)


def test_kit_medians_by_hand():
    # a: 10, 10, 50 % -> 10 %; b: 50, 10 % (one of them negative) -> 30 %; all five -> 10 %.
    # The constraint row of c, negative on both sides, is left out as signoff leaves it out.
    medians = report.kit_medians("tests/cases/report/reference.csv")
    assert medians == pytest.approx({"a": 10.0, "b": 30.0, "all": 10.0})


@pytest.mark.parametrize("old, new, message", [
    (",150,100", ",fast,100", "line 4 cannot be read"),
    (",220,200", ",220,0", "line 6: kit value is zero"),
])
def test_garbled_reference_table_fails(tmp_path, old, new, message):
    text = open("tests/cases/report/reference.csv").read()
    assert old in text
    path = tmp_path / "reference.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(report.ReportError, match=message):
        report.kit_medians(path)


def test_missing_or_empty_reference_table_fails(tmp_path):
    with pytest.raises(report.ReportError, match="is missing"):
        report.kit_medians(tmp_path / "reference.csv")
    (tmp_path / "reference.csv").write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(report.ReportError, match="holds no table entry"):
        report.kit_medians(tmp_path / "reference.csv")


def run_with_median(tmp_path, figure):
    data = load()
    data["figures"] = {"kit_median_error_tt_plain_pct": figure}
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "reference.tt.csv").write_text(open("tests/cases/report/reference.csv").read())
    (tmp_path / "report.json").write_text(json.dumps(data))
    return report.summary(tmp_path / "report.json", MEASURED)


def test_summary_splits_the_kit_median_by_cell(tmp_path):
    text = run_with_median(tmp_path, 10.0)
    assert "kit median per cell at tt (all: 10.00 %):" in text
    assert "  b: 30.00 %" in text


def test_summary_stops_when_the_table_does_not_give_signoffs_median(tmp_path):
    with pytest.raises(report.ReportError, match="its reference table gives 10.000 %"):
        run_with_median(tmp_path, 10.5)


def limits_result(corner, kit_cap, cap, slew):
    row = {"related_pin": "A", "edge": "rise", "input_slew": 1.5, "slew": slew, "over": slew > 1.5}
    searched = [] if cap == kit_cap else [{"related_pin": "A", "edge": "rise", "input_slew": 1.5, "load": cap,
                                           "slew": 1.499, "simulated": 21}]
    return {"cell": "sky130_fd_sc_hd__c", "corner": corner, "flavour": "plain",
            "limits": {"X": {"kit_max_capacitance": kit_cap, "max_capacitance": cap, "max_transition": 1.5,
                             "at_kit": [row], "searched": searched}}}


def test_limits_summary_lists_every_changed_load_with_both_figures(tmp_path):
    for corner, cap, slew in (("one", 0.128, 1.4), ("two", 0.0625, 3.05)):
        folder = tmp_path / corner / "plain"
        folder.mkdir(parents=True)
        (folder / "c.json").write_text(json.dumps(limits_result(corner, 0.128, cap, slew)))
    text = report.limits_summary(tmp_path)
    assert "Changed max_capacitance: 1\n" in text
    assert "c X at two plain: max_capacitance 0.128 -> 0.0625 pF (slew at the kit's value 3.0500 ns" in text
    assert "c X at one plain: kit max_capacitance 0.128 pF, slew 1.4000 ns in A rise" in text


def test_limits_summary_of_a_measurement_without_limits_fails(tmp_path):
    folder = tmp_path / "one" / "plain"
    folder.mkdir(parents=True)
    result = limits_result("one", 0.128, 0.128, 1.4)
    del result["limits"]
    (folder / "c.json").write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match="no output limits"):
        report.limits_summary(tmp_path)
