import re

import pytest

from scaline import kit, logic
from scaline.views import verilog
from scaline.views.verilog import VerilogError

ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
TYPICAL = ("tt_025C_1v80", "plain")
LH = ("tt_025C_1v80_in1v40", "plain")
HL = ("tt_025C_1v40_in1v80", "plain")


# the documented entry

def test_nearest_load_in_either_order_and_on_a_tie():
    assert verilog.nearest([0.0005, 0.0035, 0.0092], 0.005) == 0.0035
    assert verilog.nearest([0.0092, 0.0035, 0.0005], 0.005) == 0.0035
    assert verilog.nearest([0.004, 0.006], 0.005) == 0.004
    assert verilog.nearest([0.006, 0.004], 0.005) == 0.004
    with pytest.raises(VerilogError):
        verilog.nearest([], 0.005)


def test_typical_capacitance_is_the_median_of_input_pins():
    timing = {"path": "x", "cells": {
        "a": {"pins": {"A": {"direction": "input", "capacitance": 0.003},
                       "X": {"direction": "output"}}},
        "b": {"pins": {"B": {"direction": "input", "capacitance": 0.001},
                       "C": {"direction": "input", "capacitance": 0.002}}}}}
    assert verilog.typical_capacitance(timing) == 0.002
    timing["cells"] = {"a": {"pins": {"X": {"direction": "output"}}}}
    with pytest.raises(VerilogError, match="no input pin"):
        verilog.typical_capacitance(timing)


def test_delay_entry_takes_the_smallest_slew_whatever_the_order():
    header = {"cells": {"c": {"pins": {"X": {"timing_grids": {"A": {"cell_rise": {
        "index_1": [0.5, 0.01, 1.5], "index_2": [0.0005, 0.0035, 0.0092]}}}}}}}}
    arc = {"output": "X", "related_pin": "A"}
    assert verilog.delay_entry(header, "c", arc, 0.00125) == (0.01, 0.0035)
    assert verilog.delay_entry(header, "c", arc, 0.0021) == (0.01, 0.0092)
    with pytest.raises(VerilogError, match="no delay grid"):
        verilog.delay_entry(header, "c", {"output": "X", "related_pin": "B"}, 0.00125)


def test_constraint_entry_takes_the_smallest_transitions_whatever_the_order():
    header = {"cells": {"c": {"pins": {"D": {"constraints": {"setup_falling": {"tables": {
        "rise_constraint": {"index_1": [1.5, 0.01, 0.5], "index_2": [0.5, 1.5, 0.02]},
        "fall_constraint": {"index_1": [0.03, 1.5]}}}}}}}}}
    constraint = {"pin": "D", "timing_type": "setup_falling"}
    assert verilog.constraint_entry(header, "c", constraint, "rise_constraint") == (0.01, 0.02)
    assert verilog.constraint_entry(header, "c", constraint, "fall_constraint") == (0.03, None)
    with pytest.raises(VerilogError, match="no hold_falling"):
        verilog.constraint_entry(header, "c", dict(constraint, timing_type="hold_falling"), "rise_constraint")


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(VerilogError, match="missing"):
        verilog.read_timing(tmp_path / "nokit.lib")
    (tmp_path / "garbled.lib").write_text('library ("x") { cell ("y") { pin ("A") { direction : input; }')
    with pytest.raises(VerilogError, match="cannot be read"):
        verilog.read_timing(tmp_path / "garbled.lib")


def test_value_at_reads_an_entry_and_refuses_a_point_off_the_grid():
    table = {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01],
             "values": [[1.0, 2.0], [3.0, 4.0], [5.0, 6.5]]}
    assert verilog.value_at(table, 1.0, 0.01) == 6.5
    assert verilog.value_at(table, 0.1, 0.001) == 3.0
    with pytest.raises(VerilogError, match="not an entry"):
        verilog.value_at(table, 0.5, 0.001)
    with pytest.raises(VerilogError, match="not an entry"):
        verilog.value_at(table, 0.1, 0.005)
    assert verilog.value_at({"index_1": [0.01, 0.5], "index_2": None, "values": [0.2, 0.9]}, 0.5) == 0.9


# the function

def test_expression_in_verilog():
    assert logic.Expression("A&!SLEEP").verilog() == "A & ~SLEEP"
    assert logic.Expression("(A & !B) | C").verilog() == "(A & ~B) | C"
    assert logic.Expression("!(A+B)").verilog() == "~(A | B)"
    assert logic.Expression("A ^ 1").verilog() == "A ^ 1'b1"


def latch_runs(enable="G", data="D"):
    runs = []
    for stored in (0, 1):
        steps = [({data: stored, enable: 1}, {"Q": stored}), ({data: stored, enable: 0}, {"Q": stored}),
                 ({data: 1 - stored, enable: 0}, {"Q": stored}), ({data: 1 - stored, enable: 1}, {"Q": 1 - stored})]
        runs.append(steps)
    return runs


def test_latch_from_sequences_in_either_input_order():
    assert logic.latch_of(["D", "G"], "Q", latch_runs()) == ("G", 1, "D")
    assert logic.latch_of(["G", "D"], "Q", latch_runs()) == ("G", 1, "D")


def test_latch_that_follows_data_while_closed_fails():
    runs = latch_runs()
    runs[0][2] = ({"D": 1, "G": 0}, {"Q": 1})
    with pytest.raises(logic.LogicError, match="fit 0 latches"):
        logic.latch_of(["D", "G"], "Q", runs)


def test_latch_runs_that_never_hold_fail():
    runs = [[({"D": 0, "G": 1}, {"Q": 0}), ({"D": 1, "G": 1}, {"Q": 1})]]
    with pytest.raises(logic.LogicError):
        logic.latch_of(["D", "G"], "Q", runs)


# the kit's port order

def test_kit_port_order_and_a_missing_module():
    root = kit.kit_root()
    assert kit.verilog_ports(root, ISOBUF) == ["X", "SLEEP", "A", "VPWR", "VGND", "VPB", "VNB"]
    assert kit.verilog_ports(root, TAP) == ["X", "A", "VPWRIN", "VPWR", "VGND", "VPB"]
    with pytest.raises(kit.KitError, match="no module"):
        kit.verilog_ports(root, "sky130_fd_sc_hd__lpflow_nokit_1")


# the written models

def models(written, key=TYPICAL):
    return verilog.set_folder(written / "build", *key)


def test_models_follow_the_kit_ports_and_say_their_generator(written):
    text = (models(written) / f"{ISOBUF}.v").read_text()
    assert text.startswith(f"// Generated by {verilog.GENERATOR} from scaline_lpflow__tt_025C_1v80__plain.lib ")
    assert re.search(r"module \S+ \(\n    X,\n    SLEEP,\n    A\n`ifdef USE_POWER_PINS\n    ,\n    VPWR,\n"
                     r"    VGND,\n    VPB,\n    VNB\n`endif\n\);", text)
    assert "    buf (buf_SLEEP, SLEEP);\n    buf (buf_A, A);" in text
    assert "    wire power_down_X = ^{VPWR, VGND} === 1'bx || (~VPWR | VGND) !== 1'b0;\n`else\n" \
           "    wire power_down_X = 1'b0;" in text
    assert "    assign X = power_down_X ? 1'bx : buf_A & ~buf_SLEEP;" in text
    assert re.search(r"if \(~SLEEP\) \(A => X\) = \(\d\.\d{3}, \d\.\d{3}\);", text)
    assert re.search(r"if \(A\) \(SLEEP => X\) = \(\d\.\d{3}, \d\.\d{3}\);", text)


def test_latch_model_has_its_edge_path_and_checks(written):
    text = (models(written) / f"{LATCH}.v").read_text()
    assert "else if (buf_SLEEP_B === 1'b1)\n            stored <= buf_D;" in text
    assert "else if (buf_SLEEP_B !== 1'b0 && buf_D !== stored)\n            stored <= 1'bx;" in text
    # the notifier and the timing checks stand under the FUNCTIONAL guard
    assert text.index("`ifndef FUNCTIONAL") < text.index("reg notifier;") < text.index("specify")
    assert re.search(r"if \(SLEEP_B\) \(D => Q\) = ", text)
    assert re.search(r"\(posedge SLEEP_B => \(Q \+: D\)\) = ", text)
    assert len(re.findall(r"\$setuphold\(negedge SLEEP_B, (pos|neg)edge D, -?\d\.\d{3}, -?\d\.\d{3}, notifier\);",
                          text)) == 2
    assert re.search(r"\$width\(posedge SLEEP_B, \d\.\d{3}, 0, notifier\);", text)


def test_a_level_shifter_without_a_well_pin_keeps_its_ports(written):
    text = (models(written) / f"{TAP}.v").read_text()
    assert "    VPWRIN,\n    VPWR,\n    VGND,\n    VPB\n`endif" in text
    assert "    supply1 VPWRIN;" in text and "supply0 VNB" not in text
    assert "^{VPWRIN, VPWR, VGND} === 1'bx" in text


# model sets

def test_each_family_has_a_set_of_its_own_in_every_flavour():
    assert sorted(verilog.model_sets()) == sorted([
        ("tt_025C_1v80", "plain"), ("tt_025C_1v80", "extracted"), ("tt_025C_1v80_in1v40", "plain"),
        ("tt_025C_1v80_in1v40", "extracted"), ("tt_025C_1v40_in1v80", "plain"), ("tt_025C_1v40_in1v80", "extracted")])


def test_a_two_rail_set_holds_its_own_cells_with_its_own_delays(written):
    assert sorted(path.name for path in models(written, HL).glob("*.v")) == [f"{TAP}.v"]
    assert sorted(path.name for path in models(written, LH).glob("*.v")) == [f"{TAP}.v", f"sky130_fd_sc_hd__"
                                                                             "lpflow_lsbuf_lh_isowell_4.v"]
    delays = {}
    for key in (TYPICAL, LH, HL):
        text = (models(written, key) / f"{TAP}.v").read_text()
        assert text.startswith(f"// Generated by {verilog.GENERATOR} from scaline_lpflow__{key[0]}__plain.lib ")
        delays[key] = re.search(r"\(A => X\) = \((\S+), (\S+)\);", text).groups()
    assert len(set(delays.values())) == 3


def test_a_set_folder_that_the_plan_does_not_have_or_without_its_library_fails(written, tmp_path):
    build = tmp_path / "build"
    (build / "verilog" / "plain" / "ss_n40C_1v76").mkdir(parents=True)
    with pytest.raises(VerilogError, match="no model set of the plan"):
        verilog.built_sets(build)
    (build / "verilog" / "plain" / "ss_n40C_1v76").rmdir()
    with pytest.raises(VerilogError, match="no model set"):
        verilog.built_sets(build)
    (build / "verilog" / "extracted" / "tt_025C_1v80").mkdir(parents=True)
    with pytest.raises(VerilogError, match="has no library"):
        verilog.built_sets(build)
    assert verilog.built_sets(written / "build") == [HL, TYPICAL, LH]


def test_committed_models_name_the_library_of_their_set():
    committed = sorted((verilog.plan.ROOT / "verilog").glob("*/*/*.v"))
    assert {(path.parent.name, path.parent.parent.name) for path in committed} == set(verilog.model_sets())
    for path in committed:
        corner, flavour = path.parent.name, path.parent.parent.name
        first = path.read_text().splitlines()[0]
        assert first.startswith(f"// Generated by {verilog.GENERATOR} from scaline_lpflow__{corner}__{flavour}.lib "), \
            path


def test_every_configuration_names_the_set_of_its_family():
    import tomllib
    for path in sorted((verilog.plan.ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        if "library" not in config:
            continue
        flavour = "extracted" if config["library"].get("parasitics") == "c" else "plain"
        families = {verilog.plan.family(verilog.plan.corner(corner["name"])) for corner in config["corner"]}
        assert len(families) == 1, path
        typical = verilog.plan.typical_corners()[families.pop()]["name"]
        assert config["library"]["verilog"] == f"build/verilog/{flavour}/{typical}/{{cell}}.v", path
