import pytest

from scaline import plan
from scaline.sta import design, flow, stages
from scaline.sta.stages import StageError
from scaline.views.verilog import value_at

CELLS = plan.ROOT / "cells"
LIB = plan.ROOT / "lib"
SLEW, LOAD = 0.122474, 0.0532366    # a grid entry of isowell_4's tables at tt_025C_1v80_in1v40


# figures from crossing times

LIMITS = {"derate": 1.0}
NODES = [("driver", "x"), ("lumped", "x_lumped"), ("u2/A", "load_u2_a")]


def times(input_time, driver, lumped, load):
    found = {"t_input": input_time}
    for number, (low, mid, high) in enumerate((driver, lumped, load)):
        found.update({f"t_{number}_low": low, f"t_{number}_mid": mid, f"t_{number}_high": high})
    return found


def test_delays_and_slews_from_the_crossings():
    # hand values: a rising output, 20 % and 80 % crossings 60 ps apart at the driver
    found = stages.figures(times(1.0e-9, (1.10e-9, 1.13e-9, 1.16e-9), (1.09e-9, 1.12e-9, 1.15e-9),
                                 (1.14e-9, 1.18e-9, 1.22e-9)), NODES, LIMITS, "rise")
    assert found["gate"] == pytest.approx(0.130)
    assert found["lumped_gate"] == pytest.approx(0.120)
    assert found["slew"] == pytest.approx(0.060)
    assert found["wires"] == {"u2/A": pytest.approx(0.050)}
    assert found["load_slews"] == {"u2/A": pytest.approx(0.080)}


def test_a_falling_output_gives_the_same_slew():
    found = stages.figures(times(1.0e-9, (1.16e-9, 1.13e-9, 1.10e-9), (1.15e-9, 1.12e-9, 1.09e-9),
                                 (1.22e-9, 1.18e-9, 1.14e-9)), NODES, LIMITS, "fall")
    assert found["slew"] == pytest.approx(0.060)
    assert found["load_slews"]["u2/A"] == pytest.approx(0.080)


def test_an_output_that_moves_before_its_input_fails():
    with pytest.raises(StageError, match="moved before the input"):
        stages.figures(times(1.2e-9, (1.10e-9, 1.13e-9, 1.16e-9), (1.09e-9, 1.12e-9, 1.15e-9),
                             (1.14e-9, 1.18e-9, 1.22e-9)), NODES, LIMITS, "rise")


def test_node_names():
    assert stages.node_name("u1/X", "u1/X", "X") == "x"
    assert stages.node_name("u2/SLEEP", "u1/X", "X") == "load_u2_sleep"
    assert stages.node_name("hold:3", "u1/X", "X") == "n_hold_3"
    assert stages.node_name("data_out", "u1/X", "X") == "port_data_out"


# one stage simulated, against a hand calculation and the characterisation

@pytest.mark.spice
def test_the_long_net_against_its_elmore_delay_and_the_table(tmp_path, root, ngspice):
    netlist = design.read_netlist(design.NETLIST, CELLS)
    wires = design.read_wires()
    metal = design.metal(root)
    found = {cell: ("tt_025C_1v80", LIB / "scaline_lpflow__tt_025C_1v80__plain.lib")
             for cell, _ in netlist["instances"].values()}
    found[flow.ISOWELL] = ("tt_025C_1v80_in1v40", LIB / "scaline_lpflow__tt_025C_1v80_in1v40__plain.lib")
    timings, libraries, limits = flow.read_side_files(found)
    side = {"corner": {cell: corner for cell, (corner, _) in found.items()}, "flavour": "plain",
            "timings": timings, "libraries": libraries, "limits": limits, "port_loads": flow.port_loads()}
    chosen = [{"side": "max", "instance": "u_shift_data", "from": "A", "to": "X", "from_edge": edge,
               "to_edge": edge, "slew": SLEW, "load": LOAD} for edge in ("rise", "fall")]
    stages.simulate(chosen, netlist, wires, metal, {"max": side}, tmp_path, root, CELLS, 2)

    # Elmore delay of the 1000 um net: its resistance into half its own capacitance and the pin's
    receiver = timings["sky130_fd_sc_hd__lpflow_inputiso0p_1"]["cells"]["sky130_fd_sc_hd__lpflow_inputiso0p_1"]
    length = design.total_length(wires["data_shifted"])
    arc = timings[flow.ISOWELL]["cells"][flow.ISOWELL]["arcs"][0]
    for stage in chosen:
        edge = stage["to_edge"]
        pin = receiver["pins"]["A"][f"{edge}_capacitance"] * 1e-12
        elmore = length * metal["ohms_per_um"] * (length * metal["farads_per_um"] / 2 + pin) * 1e9
        wire = stage["reference"]["wires"]["u_clamp_data/A"]
        assert 0.85 < wire / elmore < 1.15, (edge, wire, elmore)

        # into the lumped load at a grid entry, the second simulation gives the written table's value
        delay = value_at(arc["tables"][f"cell_{edge}"], SLEW, LOAD)
        slew = value_at(arc["tables"][f"{edge}_transition"], SLEW, LOAD)
        assert stage["reference"]["lumped_gate"] == pytest.approx(delay, rel=0.03), edge
        assert stage["reference"]["lumped_slew"] == pytest.approx(slew, rel=0.05), edge
