import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from scaline.views import liberty

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
CORNER = "tt_025C_1v80"

HEADER = {
    "source": "made up for the writer tests",
    "library": "sky130_fd_sc_hd__tt_025C_1v80",
    "attributes": {"delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V",
                   "leakage_power_unit": "1nW", "current_unit": "1mA", "pulling_resistance_unit": "1kohm",
                   "slew_derate_from_library": 1.0, "nom_voltage": 1.8, "nom_temperature": 25.0,
                   "default_operating_conditions": CORNER},
    "capacitive_load_unit": [1.0, "pf"],
    "voltage_map": {"VPWR": 1.8, "VGND": 0.0},
    "operating_conditions": {"name": CORNER, "voltage": 1.8, "process": 1.0, "temperature": 25.0,
                             "tree_type": "balanced_tree"},
    "templates": [{"kind": "lu_table_template", "name": "del_1_7_7", "variable_1": "input_net_transition",
                   "variable_2": "total_output_net_capacitance", "index_1": [1.0, 2.0], "index_2": [1.0, 2.0]}],
    "driver_waveform": {"template": "driver_waveform_template", "name": "ramp", "index_1": [0.01, 1.5],
                        "index_2": [0.0, 1.0], "values": [[0.0, 0.01], [0.0, 1.5]]},
    "cells": {CELL: {"area": 7.5072, "cell_footprint": "sky130_fd_sc_hd__inputiso0p",
                     "pins": {"A": {"direction": "input", "max_transition": 1.5},
                              "SLEEP": {"direction": "input", "max_transition": 1.5},
                              "X": {"direction": "output", "max_transition": 1.5, "max_capacitance": 0.17}}}},
}

# Per-state sums are 3, 5, 4 and 8 pW, so the cell leaks 5 pW on average, 0.005 nW.
LEAKAGE = [
    ({"A": 0, "SLEEP": 0}, "!A&!SLEEP", {"VPWR": 1.0e-12, "VPB": 2.0e-12}),
    ({"A": 0, "SLEEP": 1}, "!A&SLEEP", {"VPWR": 4.0e-12, "VPB": 1.0e-12}),
    ({"A": 1, "SLEEP": 0}, "A&!SLEEP", {"VPWR": 2.5e-12, "VPB": 1.5e-12}),
    ({"A": 1, "SLEEP": 1}, "A&SLEEP", {"VPWR": 6.0e-12, "VPB": 2.0e-12}),
]
CELL_LEAKAGE_NW = 0.005


def current(slew, load):
    """A made-up vector in SI units, unlike at every point."""
    return {"reference_time": 2.0e-11 + slew * 1e-10, "time": [3.0e-11, 5.0e-11, 1.2e-10],
            "current": [1.0e-4 * (1 + load), 3.0e-4, 1.0e-6]}


def arc(pin, edge, sense, when, offset):
    return {"related_pin": pin, "output": "X", "edge": edge, "timing_sense": sense,
            "timing_type": "combinational", "when": when,
            "index_1": [0.01, 0.5], "index_2": [0.0005, 0.05],
            "delay": [[0.05 + offset, 0.30 + offset], [0.09 + offset, 0.36 + offset]],
            "slew": [[0.02, 0.40], [0.10, 0.45]],
            "energy": [[1.0e-15, 1.1e-15], [1.3e-15, 1.6e-15]],
            "current": [[current(slew, load) for load in (0.0005, 0.05)] for slew in (0.01, 0.5)],
            "status": "pass"}


def result():
    return {
        "cell": CELL, "corner": CORNER, "flavour": "plain", "status": "pass",
        "rails": {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0},
        "leakage": [{"state": state, "when": when, "power": power} for state, when, power in LEAKAGE],
        "capacitance": {"pins": {"A": {"rise": 1.7e-15, "fall": 1.6e-15},
                                 "SLEEP": {"rise": 1.5e-15, "fall": 1.8e-15}}},
        "input_energy": {"A": [{"when": "SLEEP", "index_1": [0.01, 0.1, 1.5],
                                "rise": [1e-16, 2e-16, 3e-16], "fall": [1e-16, 1e-16, 2e-16]}]},
        # measured pg data that differs from the kit's, so that the writer shows which one it took
        "pg": {"bindings": {pin: {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
                            for pin in ("A", "SLEEP", "X")},
               "power_down": {"X": {"function": "(!VPWR+!VPB+VGND)", "rails": {}}}},
        # the kit's 0.17 pF lies past these tables, and the written 0.04 pF keeps 0.379 ns of slew at the
        # largest input slew inside 0.42 ns
        "limits": {"X": {"kit_max_capacitance": 0.17, "max_capacitance": 0.04, "max_transition": 0.42,
                         "at_kit": [], "searched": []}},
        "timing": [arc("A", "rise", "positive_unate", "!SLEEP", 0.0),
                   arc("A", "fall", "positive_unate", "!SLEEP", 0.01),
                   arc("SLEEP", "rise", "negative_unate", "A", 0.02),
                   arc("SLEEP", "fall", "negative_unate", "A", 0.03)],
    }


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    (build / f"kit_header.{CORNER}.json").write_text(json.dumps(HEADER))
    measure = build / "measure" / CORNER / "plain"
    measure.mkdir(parents=True)
    (measure / f"{CELL}.json").write_text(json.dumps(result()))
    return liberty.write(build, ROOT / "cells")


@pytest.fixture(scope="module")
def text(written):
    return written[0].read_text()


@pytest.fixture(scope="module")
def cell(text):
    library = parse_liberty(text)
    return library.get_group("cell", CELL)


def test_library_and_single_cell_file_written(written):
    names = [path.name for path in written]
    assert names == ["scaline_lpflow__tt_025C_1v80__plain.lib", f"{CELL}.lib"]


def test_each_cell_file_names_a_library_of_its_own(written):
    # OpenSTA warns when it reads a second library of the same name
    names = [str(parse_liberty(path.read_text()).args[0]).strip('"') for path in written]
    assert names == ["scaline_lpflow__tt_025C_1v80__plain",
                     f"scaline_lpflow__tt_025C_1v80__plain__{CELL.removeprefix('sky130_fd_sc_hd__')}"]


def test_isolation_cell_and_its_pins(cell):
    assert str(cell["is_isolation_cell"]).strip('"') == "true"
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"A", "SLEEP", "X"}
    assert str(pins["SLEEP"]["isolation_cell_enable_pin"]).strip('"') == "true"
    assert pins["SLEEP"]["isolation_cell_data_pin"] is None
    assert str(pins["A"]["isolation_cell_data_pin"]).strip('"') == "true"
    assert pins["A"]["isolation_cell_enable_pin"] is None
    assert pins["X"]["isolation_cell_enable_pin"] is None


def test_every_pin_has_power_and_ground(cell):
    for pin in cell.get_groups("pin"):
        assert str(pin["related_power_pin"]).strip('"') == "VPWR"
        assert str(pin["related_ground_pin"]).strip('"') == "VGND"


def test_pg_pins(cell):
    types = {str(group.args[0]).strip('"'): str(group["pg_type"]).strip('"') for group in cell.get_groups("pg_pin")}
    assert types == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def test_one_leakage_per_state_and_rail(cell):
    found = {}
    for group in cell.get_groups("leakage_power"):
        key = (str(group["when"]).strip('"'), str(group["related_pg_pin"]).strip('"'))
        assert key not in found
        found[key] = float(group["value"])
    expected = {(when, rail): watts / 1e-9 for _, when, power in LEAKAGE for rail, watts in power.items()}
    assert found.keys() == expected.keys()
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=1e-9)


def test_cell_leakage_is_mean_of_state_sums(cell):
    assert float(cell["cell_leakage_power"]) == pytest.approx(CELL_LEAKAGE_NW, rel=1e-9)


@pytest.mark.parametrize("pin, rise, fall, larger", [
    ("A", 0.0017, 0.0016, 0.0017),
    ("SLEEP", 0.0015, 0.0018, 0.0018),
])
def test_input_capacitance_in_pf(cell, pin, rise, fall, larger):
    group = cell.get_group("pin", pin)
    assert float(group["rise_capacitance"]) == pytest.approx(rise, rel=1e-9)
    assert float(group["fall_capacitance"]) == pytest.approx(fall, rel=1e-9)
    assert float(group["capacitance"]) == pytest.approx(larger, rel=1e-9)


def test_arcs_keep_sense_and_when(cell):
    timings = {str(group["related_pin"]).strip('"'): group for group in cell.get_group("pin", "X").get_groups("timing")}
    assert str(timings["A"]["timing_sense"]).strip('"') == "positive_unate"
    assert str(timings["A"]["when"]).strip('"') == "!SLEEP"
    assert str(timings["SLEEP"]["timing_sense"]).strip('"') == "negative_unate"
    assert str(timings["SLEEP"]["when"]).strip('"') == "A"


def test_templates_before_first_cell(text):
    first_cell = text.index("\n    cell (")
    templates = [match.start() for match in re.finditer(r"\n    (lu_table|power_lut)_template \(", text)]
    assert len(templates) >= 4
    assert max(templates) < first_cell


def test_every_table_names_a_declared_template(text):
    declared = set(re.findall(r"_template \(\"?([\w]+)\"?\)", text))
    used = set(re.findall(r"\b(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)"
                          r" \(\"?([\w]+)\"?\)", text))
    assert used
    assert used <= declared


def test_power_down_function_is_the_measured_one(cell):
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert str(pins["X"]["power_down_function"]).strip('"') == "(!VPWR+!VPB+VGND)"


def test_writer_refuses_a_cell_without_measured_rails(tmp_path):
    build = tmp_path / "build"
    measure = build / "measure" / CORNER / "plain"
    measure.mkdir(parents=True)
    (build / f"kit_header.{CORNER}.json").write_text(json.dumps(HEADER))
    unmeasured = result()
    del unmeasured["pg"]
    (measure / f"{CELL}.json").write_text(json.dumps(unmeasured))
    with pytest.raises(liberty.LibertyError, match="no measured rail bindings"):
        liberty.write(build, ROOT / "cells")


def test_output_limits_are_the_measured_ones(cell):
    pin = cell.get_group("pin", "X")
    assert float(pin["max_capacitance"]) == pytest.approx(0.04, rel=1e-9)
    assert float(pin["max_transition"]) == pytest.approx(0.42, rel=1e-9)


def write_changed(tmp_path, change):
    build = tmp_path / "build"
    measure = build / "measure" / CORNER / "plain"
    measure.mkdir(parents=True)
    (build / f"kit_header.{CORNER}.json").write_text(json.dumps(HEADER))
    changed = result()
    change(changed)
    (measure / f"{CELL}.json").write_text(json.dumps(changed))
    return liberty.write(build, ROOT / "cells")


@pytest.mark.parametrize("cap, written", [(0.0457, True), (0.0458, False)])
def test_writer_judges_the_written_limit_on_the_written_tables(tmp_path, cap, written):
    # the largest input slew's row reaches 0.42 ns at 0.045757 pF
    def change(measured):
        measured["limits"]["X"]["max_capacitance"] = cap
    if written:
        write_changed(tmp_path, change)
    else:
        with pytest.raises(liberty.LibertyError, match="passes max_transition"):
            write_changed(tmp_path, change)


def test_writer_refuses_a_cell_without_measured_output_limits(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no measured output limits"):
        write_changed(tmp_path, lambda measured: measured.pop("limits"))


def test_writer_refuses_a_garbled_table_under_its_limit(tmp_path):
    def change(measured):
        measured["timing"][0]["slew"][1][1] = "slow"
    with pytest.raises(liberty.LibertyError, match="not a number"):
        write_changed(tmp_path, change)


# driver waveforms

def test_output_currents_in_the_librarys_units(cell, text):
    pin = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "X")
    timing = next(group for group in pin.get_groups("timing") if str(group.get("related_pin")).strip('"') == "A")
    vectors = timing.get_groups("output_current_rise")[0].get_groups("vector")
    assert len(vectors) == 4 and len(timing.get_groups("output_current_fall")[0].get_groups("vector")) == 4
    last = vectors[-1]
    assert str(last.args[0]).strip('"') == liberty.CURRENT_TEMPLATE
    # at 0.5 ns and 0.05 pF: 20 ps and a tenth of 0.5 ns is 0.07 ns, and 1e-4 A times 1.05 is 0.105 mA
    assert float(last.get("reference_time")) == pytest.approx(0.07)
    assert str(last.get_attributes("index_1")[0][0]).strip('"') == "0.5"
    assert str(last.get_attributes("index_2")[0][0]).strip('"') == "0.05"
    assert str(last.get_attributes("index_3")[0][0]).strip('"') == "0.03, 0.05, 0.12"
    assert str(last.get_attributes("values")[0][0]).strip('"') == "0.105, 0.3, 0.001"
    assert text.count('output_current_template ("ccs_template")') == 1
    assert 'voltage_map ("VDD", 1.8);' in text


def test_a_measurement_without_currents_writes_no_vectors():
    entry = dict(arc("A", "rise", "positive_unate", "!SLEEP", 0.0), current=None)
    assert liberty.vectors("output_current_rise", liberty.CURRENT_TEMPLATE, entry, HEADER) is None
    entry["current"] = [[current(0.01, 0.0005), None], [current(0.5, 0.0005), current(0.5, 0.05)]]
    with pytest.raises(liberty.LibertyError, match="no output current was recorded at 0.01, 0.05"):
        liberty.vectors("output_current_rise", liberty.CURRENT_TEMPLATE, entry, HEADER)
