import math
import re
import shutil
import subprocess

import pytest

from scaline import plan
from scaline.sta import design, spef
from scaline.sta.design import DesignError

CELLS = plan.ROOT / "cells"
LIBRARY = plan.ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"


@pytest.fixture(scope="module")
def netlist():
    return design.read_netlist(design.NETLIST, CELLS)


@pytest.fixture(scope="module")
def wires():
    return design.read_wires()


@pytest.fixture(scope="module")
def metal(root):
    return design.metal(root)


# the netlist

def test_the_design_uses_each_cell_as_planned(netlist):
    cells = [cell.removeprefix("sky130_fd_sc_hd__lpflow_") for cell, _ in netlist["instances"].values()]
    assert sorted(cells) == sorted(["lsbuf_lh_isowell_4", "lsbuf_lh_isowell_4", "inputiso1p_1", "inputiso0p_1",
                                    "inputisolatch_1", "isobufsrc_8", "lsbuf_lh_hl_isowell_tap_1"])
    assert netlist["ports"] == {"data_in": "input", "enable_in": "input", "sleep": "input", "sleep_b": "input",
                                "data_out": "output"}
    assert netlist["nets"]["hold"] == {"driver": "u_clamp_hold/X", "loads": ["u_clamp_data/SLEEP", "u_drive/SLEEP"]}
    assert netlist["nets"]["data_out"] == {"driver": "u_shift_out/X", "loads": ["data_out"]}
    # ports, then the wires as declared, on every run
    assert list(netlist["nets"]) == ["data_in", "enable_in", "sleep", "sleep_b", "data_out", "data_shifted",
                                     "enable_shifted", "hold", "data_isolated", "data_held", "data_driven"]


def test_the_level_shifters_cross_one_way_each(netlist):
    # isowell_4 takes every switched input up, tap_1 takes the latch's data back down
    shifters = {name: netlist["instances"][name][0] for name in netlist["instances"] if name.startswith("u_shift")}
    inputs = {name: netlist["instances"][name][1]["A"] for name in shifters}
    assert {inputs[name] for name, cell in shifters.items() if cell.endswith("isowell_4")} == {"data_in", "enable_in"}
    assert [inputs[name] for name, cell in shifters.items() if cell.endswith("tap_1")] == ["data_driven"]


def write_netlist(tmp_path, body, ports="input wire a, output wire x"):
    path = tmp_path / "top.v"
    path.write_text(f"module top ({ports});\n{body}\nendmodule\n")
    return path


ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.mark.parametrize("body, message", [
    (f"    {ISO0} u1 (.A(a), .SLEEP(a), .X(x));\n    assign x = a;", "unread statement"),
    (f"    {ISO0} u1 (.A(a), .SLEEP(a), .X(x), .Y(a));", "has no signal pin Y"),
    (f"    {ISO0} u1 (.A(a), .X(x));", "leaves SLEEP open"),
    (f"    {ISO0} u1 (.A(a), .SLEEP(a), .X(x));\n    {ISO0} u2 (.A(a), .SLEEP(a), .X(x));", "driven by"),
    (f"    {ISO0} u1 (.A(a), .SLEEP(n), .X(x));", "neither a wire nor a port"),
])
def test_a_netlist_that_cannot_be_read_fails(tmp_path, body, message):
    with pytest.raises(DesignError, match=message):
        design.read_netlist(write_netlist(tmp_path, body), CELLS)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot be read"):
        design.read_netlist(tmp_path / "none.v", CELLS)


# the wire table

def test_the_wire_table_fits_the_netlist_and_holds_a_long_net_and_a_branch(netlist, wires):
    design.check_wires(netlist, wires)
    assert max(design.total_length(segments) for segments in wires.values()) > 500
    assert any(len(netlist["nets"][name]["loads"]) == 2 and len(segments) == 3 for name, segments in wires.items())


def broken(wires, name, segments):
    return dict(wires, **{name: segments})


@pytest.mark.parametrize("segments, message", [
    ([("u_clamp_hold/X", "hold_branch", 40.0), ("hold_branch", "u_clamp_data/SLEEP", 30.0)], "ends at"),
    ([("u_clamp_hold/X", "hold_branch", 40.0), ("elsewhere", "u_drive/SLEEP", 30.0),
      ("hold_branch", "u_clamp_data/SLEEP", 30.0)], "does not start from the driver"),
    ([("u_clamp_hold/X", "u_clamp_data/SLEEP", 40.0), ("u_clamp_data/SLEEP", "u_drive/SLEEP", 30.0)],
     "runs on past a load pin|ends at"),
    ([("u_clamp_hold/X", "hold_branch", 40.0), ("hold_branch", "u_clamp_data/SLEEP", 30.0),
      ("hold_branch", "u_drive/SLEEP", 200.0), ("hold_branch", "u_drive/SLEEP", 5.0)], "reached twice"),
])
def test_a_net_that_is_not_one_tree_to_its_loads_fails(netlist, wires, segments, message):
    with pytest.raises(DesignError, match=message):
        design.check_wires(netlist, broken(wires, "hold", segments))


def test_a_net_without_wires_fails(netlist, wires):
    with pytest.raises(DesignError, match="no wires for hold"):
        design.check_wires(netlist, {name: value for name, value in wires.items() if name != "hold"})


@pytest.mark.parametrize("text, message", [
    ("[[net]]\nname = 'a'\nsegments = [{from = 'a', to = 'b', length = 0}]\n", "of 0.0 um"),
    ("[[net]]\nname = 'a'\nsegments = [{from = 'a', length = 3}]\n", "lacks or garbles"),
    ("[[net\n", "cannot be read"),
    ("", "lists no net"),
])
def test_a_garbled_wire_table_fails(tmp_path, text, message):
    path = tmp_path / "wires.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        design.read_wires(path)


# metal and the RC network

def test_met1_figures_from_the_technology_lef(metal):
    # hand calculation from the LEF's LAYER met1: 0.125 ohm a square over 0.14 um, and
    # 25.7784e-6 pF/um2 over 0.14 um plus two edges of 40.567e-6 pF/um
    assert metal["ohms_per_um"] == pytest.approx(0.125 / 0.14)
    assert metal["farads_per_um"] == pytest.approx((25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12)


def test_a_lef_without_the_layer_or_with_a_garbled_figure_fails(tmp_path, root):
    lef = design.technology_lef(root).read_text()
    kit = tmp_path / "kit"
    path = design.technology_lef(kit)
    path.parent.mkdir(parents=True)
    path.write_text(lef.replace("LAYER met1", "LAYER metal1").replace("END met1", "END metal1"))
    with pytest.raises(DesignError, match="no LAYER met1"):
        design.metal(kit)
    path.write_text(re.sub(r"(LAYER met1.*?RESISTANCE RPERSQ) 0.125", r"\1 0.12.5", lef, flags=re.DOTALL))
    with pytest.raises(DesignError, match="RESISTANCE RPERSQ"):
        design.metal(kit)
    with pytest.raises(DesignError, match="cannot be read"):
        design.metal(tmp_path / "nokit")


def test_the_network_holds_the_wire_and_keeps_pieces_short(netlist, wires, metal):
    net = netlist["nets"]["hold"]
    resistors, capacitors = design.network("hold", wires["hold"], metal, {net["driver"], *net["loads"]})
    assert sum(ohms for _, _, ohms in resistors) == pytest.approx(270 * metal["ohms_per_um"])
    assert sum(farads for _, farads in capacitors) == pytest.approx(270 * metal["farads_per_um"])
    assert max(ohms for _, _, ohms in resistors) <= design.PIECE * metal["ohms_per_um"] * (1 + 1e-12)
    nodes = {node for first, second, _ in resistors for node in (first, second)}
    assert {"u_clamp_hold/X", "u_clamp_data/SLEEP", "u_drive/SLEEP"} <= nodes
    assert all(re.fullmatch(r"hold:\d+", node) for node in nodes - set(net["loads"]) - {net["driver"]})
    assert len(resistors) == math.ceil(40 / design.PIECE) + math.ceil(30 / design.PIECE) + math.ceil(200 / design.PIECE)


# the SPEF read back

def test_opensta_reads_each_net_of_the_spef_at_the_table_capacitance(tmp_path, netlist, wires, metal):
    sta = shutil.which("sta")
    assert sta, "OpenSTA's sta is not on PATH"
    path = tmp_path / "crossing.spef"
    totals = spef.write(netlist, wires, metal, path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {LIBRARY}\nread_verilog {design.NETLIST}\nlink_design crossing\n"
                      f"read_spef {path}\nreport_parasitic_annotation -report_unannotated\n"
                      + "".join(f"report_net -digits 6 {name}\n" for name in netlist["nets"]))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr
    assert "Found 0 unannotated drivers." in done.stdout
    read = dict(re.findall(r"^Net (\w+)\n(?: [^\n]*\n)*? Wire capacitance: ([0-9.]+)", done.stdout, re.MULTILINE))
    assert set(read) == set(netlist["nets"])
    for name, segments in wires.items():
        table = design.total_length(segments) * metal["farads_per_um"]
        assert totals[name] == pytest.approx(table, rel=1e-12)
        assert float(read[name]) * 1e-12 == pytest.approx(table, abs=1e-18), name
