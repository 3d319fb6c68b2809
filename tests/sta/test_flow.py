import pytest

from scaline import plan
from scaline.sta import design, flow, spef
from scaline.sta.flow import CrossingError
from scaline.sta.reports import read_session
from scaline.views.verilog import read_timing

CELLS = plan.ROOT / "cells"
TT = plan.ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
FF = plan.ROOT / "lib" / "scaline_lpflow__ff_n40C_1v95__plain.lib"


@pytest.fixture(scope="module")
def netlist():
    return design.read_netlist(design.NETLIST, CELLS)


@pytest.fixture(scope="module")
def timings(netlist):
    # the committed samples hold all six cells at equal rails, one file for each side
    found = {path: read_timing(path) for path in (TT, FF)}
    return {"min": {cell: found[FF] for cell, _ in netlist["instances"].values()},
            "max": {cell: found[TT] for cell, _ in netlist["instances"].values()}}


def files_of(netlist, side_files):
    return {side: {instance: paths[-1] for instance in netlist["instances"]} for side, paths in side_files.items()}


# the binding by value

def test_each_instance_is_bound_to_the_file_of_its_side(tmp_path, netlist, timings):
    files = {"min": [FF], "max": [TT]}
    rows = flow.check_binding(netlist, files, timings, files_of(netlist, files), tmp_path)
    assert len(rows) == 2 * 2 * len(netlist["instances"])
    assert all(row["pass"] and row["landed"] for row in rows)


def test_a_second_file_of_the_same_cells_read_later_is_caught(tmp_path, netlist, timings):
    # OpenSTA names the first file and times with the last one read for the side; the second file is the ff
    # sample under a library name of its own, as another file of the same cells would be
    later = tmp_path / "later.lib"
    later.write_text(FF.read_text().replace('library ("scaline_lpflow__ff_n40C_1v95__plain")',
                                            'library ("scaline_lpflow__ff_n40C_1v95__later")', 1))
    files = {"min": [FF], "max": [TT, later]}
    rows = flow.check_binding(netlist, files, timings, files_of(netlist, {"min": [FF], "max": [TT]}), tmp_path)
    assert [row["pass"] for row in rows if row["side"] == "min"] == [True] * (2 * len(netlist["instances"]))
    wrong = [row for row in rows if row["side"] == "max"]
    assert wrong and not any(row["pass"] for row in wrong)
    assert all(row["landed"] for row in wrong)
    assert {row["library"] for row in wrong} == {"scaline_lpflow__ff_n40C_1v95__plain"}


def test_a_missing_library_fails_the_session(tmp_path):
    with pytest.raises(CrossingError, match="OpenSTA session missing"):
        flow.run_sta({"min": [tmp_path / "none.lib"], "max": [TT]}, tmp_path, "missing")


def test_a_missing_per_cell_file_names_its_path(tmp_path, netlist):
    side = plan.crossing_sides("ci")["max"]
    with pytest.raises(CrossingError, match=r"cells/tt_025C_1v80/sky130_fd_sc_hd__lpflow_\w+\.lib is missing"):
        flow.bound_files(tmp_path, netlist, side)


def test_each_cell_is_read_from_the_corner_of_its_crossing(tmp_path, netlist):
    side = plan.crossing_sides("ci")["min"]
    for cell in {cell for cell, _ in netlist["instances"].values()}:
        corner = side["corners"][flow.FAMILIES.get(cell, "equal-rail")]
        path = tmp_path / "lib" / "plain" / "cells" / corner / f"{cell}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    found = flow.bound_files(tmp_path, netlist, side)
    assert found[flow.ISOWELL][0] == "ff_n40C_1v95_in1v56"
    assert found[flow.TAP][0] == "ff_n40C_1v56_in1v95"
    assert {corner for cell, (corner, _) in found.items() if cell not in flow.FAMILIES} == {"ff_n40C_1v95"}


# the order of calculators in one session

def test_two_pole_after_elmore_in_one_session_loses_the_wire_delays(tmp_path, root, netlist):
    metal = design.metal(root)
    path = tmp_path / "crossing.spef"
    spef.write(netlist, design.read_wires(), metal, path)
    files = {"min": [FF], "max": [TT]}
    fresh, log = flow.run_sta(files, tmp_path, "fresh", path, ["dmp_ceff_two_pole"])
    ordered, log_ordered = flow.run_sta(files, tmp_path, "ordered", path, ["dmp_ceff_elmore", "dmp_ceff_two_pole"])
    fresh = read_session(fresh, str(log))["dmp_ceff_two_pole"]
    ordered = read_session(ordered, str(log_ordered))
    rows = flow.order_finding(fresh, ordered["dmp_ceff_two_pole"])
    long = [row for row in rows if (row["driver"], row["load"]) == ("u_shift_data/X", "u_clamp_data/A")]
    assert len(long) == 2
    for row in long:
        assert row["fresh"][1] > 0.030 and row["after"] == (0.0, 0.0)
    # elmore itself, first in that session, gives the wire its delay
    elmore = {edge["to"]: edge for edge in ordered["dmp_ceff_elmore"]["edges"]["u_shift_data/X"]}
    assert elmore["u_clamp_data/A"]["delays"][0][3] > 0.030


# the axes

def row_at(slew, load):
    return {"calculator": "dmp_ceff_elmore", "side": "max", "instance": "u1", "cell": "cell", "from": "A",
            "to": "X", "from_edge": "rise", "to_edge": "rise", "gate": 0.1, "slew_in": slew, "load": load}


AXES = {"max": {"cell": {"cells": {"cell": {"arcs": [{
    "related_pin": "A", "output": "X",
    "tables": {"cell_rise": {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.01, 0.2], "values": None}}}],
    "constraints": []}}}}}


@pytest.mark.parametrize("slew, load, misses", [
    (0.01, 0.0005, 0), (1.5, 0.2, 0),
    (0.0099, 0.01, 1), (1.5001, 0.01, 1), (0.1, 0.00049, 1), (0.1, 0.2001, 1), (0.0099, 0.2001, 2),
])
def test_an_arc_just_past_an_end_of_its_axes_is_found(slew, load, misses):
    assert len(flow.axes_misses([row_at(slew, load)], AXES)) == misses


# the worst reference of a pin that several arcs drive

def gap(side, ngspice, sta=0.1):
    return {"calculator": "arnoldi", "side": side, "figure": "slew", "pin": "u2/A", "edge": "rise", "arc": "x",
            "ngspice": ngspice, "sta": sta}


@pytest.mark.parametrize("side, kept", [("max", 0.3), ("min", 0.2)])
def test_the_worst_reference_is_kept_in_either_order(side, kept):
    for order in ([gap(side, 0.2), gap(side, 0.3)], [gap(side, 0.3), gap(side, 0.2)]):
        merged = flow.merged_gaps(order)
        assert [row["ngspice"] for row in merged] == [kept]


def test_gate_delays_are_never_merged():
    rows = [dict(gap("max", 0.2), figure="gate delay", arc="A"), dict(gap("max", 0.3), figure="gate delay", arc="B")]
    assert len(flow.merged_gaps(rows)) == 2


def test_the_limit_is_five_percent_or_two_ps():
    assert flow.limit(0.100) == pytest.approx(0.005)
    assert flow.limit(0.030) == pytest.approx(0.002)
    assert flow.limit(-0.100) == pytest.approx(0.005)


# the fall-back of the waveform calculators

def session_with(arrivals):
    return {"arrival": {pin: [("clk", "rise", {"rise": (value, value), "fall": (value, value)})]
                        for pin, value in arrivals.items()}}


def gate_row(calculator, gate, instance="u1"):
    return {"calculator": calculator, "side": "max", "instance": instance, "from": "A", "to": "X",
            "from_edge": "rise", "to_edge": "rise", "gate": gate}


def test_an_arc_where_prima_gives_elmores_delay_has_fallen_back(tmp_path):
    waveforms = tmp_path / "ccs.lib"
    waveforms.write_text("output_current_rise output_current_fall")
    parsed = {"dmp_ceff_elmore": session_with({"a": 1.0}), "prima": session_with({"a": 1.0}),
              "arnoldi": session_with({"a": 1.1})}
    rows = [gate_row("dmp_ceff_elmore", 0.2), gate_row("dmp_ceff_elmore", 0.3, "u2"),
            gate_row("prima", 0.2), gate_row("prima", 0.31, "u2")]
    found = flow.fallback_finding(parsed, rows, [waveforms], "prima")
    assert found["fallen"] == [("max", "u1", "A", "X", "rise", "rise")]
    # a difference in the last printed digit is the calculator's own figure
    rows[2] = gate_row("prima", 0.200001)
    assert flow.fallback_finding(parsed, rows, [waveforms], "prima")["fallen"] == []


def test_a_file_without_waveforms_makes_every_arc_a_fall_back(tmp_path):
    waveforms = tmp_path / "ccs.lib"
    waveforms.write_text("output_current_rise output_current_fall")
    plain = tmp_path / "nldm.lib"
    plain.write_text("cell_rise")
    parsed = {"dmp_ceff_elmore": session_with({"a": 1.0}), "ccs_ceff": session_with({"a": 1.2}),
              "arnoldi": session_with({"a": 1.1})}
    rows = [gate_row("dmp_ceff_elmore", 0.2), gate_row("ccs_ceff", 0.25)]
    found = flow.fallback_finding(parsed, rows, [waveforms, plain], "ccs_ceff")
    assert found["lacking"] == [plain] and len(found["fallen"]) == 1


def test_a_calculator_that_times_other_arcs_than_elmore_fails():
    parsed = {"dmp_ceff_elmore": session_with({"a": 1.0}), "prima": session_with({"a": 1.0}),
              "arnoldi": session_with({"a": 1.1})}
    with pytest.raises(CrossingError, match="time different arcs"):
        flow.fallback_finding(parsed, [gate_row("dmp_ceff_elmore", 0.2), gate_row("prima", 0.2, "u9")], [],
                              "prima")


def test_arrivals_at_different_pins_cannot_be_compared():
    with pytest.raises(CrossingError, match="different pins"):
        flow.arrivals_equal(session_with({"a": 1.0}), session_with({"b": 1.0}))


# the SDC

def test_port_loads_from_the_sdc(tmp_path):
    assert flow.port_loads() == {"data_out": 0.005}
    path = tmp_path / "broken.sdc"
    path.write_text("set_load [expr 2 * 0.005] [get_ports data_out]\n")
    with pytest.raises(CrossingError, match="unread set_load"):
        flow.port_loads(path)
