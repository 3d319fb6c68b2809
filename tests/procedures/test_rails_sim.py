"""Rail bindings and power-down of lpflow_lsbuf_lh_isowell_4 at the LH corner, simulated."""

import statistics
from pathlib import Path

import pytest

from scaline import cards, kit, netlist, pg, plan, spice
from scaline.procedures import rails, truth
from scaline.procedures.cell import CellRun

pytestmark = pytest.mark.spice

CASES = Path(__file__).resolve().parents[1] / "cases" / "spice"
LH_CORNER = "tt_025C_1v80_in1v40"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"

# one step of the binding run's sweep; the hand deck steps four times finer
TOLERANCE = pg.SWEEP_STEP


@pytest.fixture(scope="module")
def run(ngspice, header, root, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    cell = CellRun(cards.load(plan.ROOT / "cells", ISOWELL), plan.corner(LH_CORNER), "plain", header, root, build)
    rails.apply_binding(cell, spice.run(rails.binding_job(cell)))
    truth.apply_truth(cell, spice.run(truth.truth_job(cell)))
    rails.apply_power_down(cell, spice.run(rails.power_down_job(cell)))
    return cell


def test_bindings_are_measured(run):
    bindings = run.result["pg"]["bindings"]
    assert (bindings["A"]["related_power_pin"], bindings["A"]["related_ground_pin"]) == ("LOWLVPWR", "VGND")
    assert (bindings["X"]["related_power_pin"], bindings["X"]["related_ground_pin"]) == ("VPWR", "VGND")
    # the input rail moves A's point, the output rail does not
    shifts = bindings["A"]["shifts"]
    assert shifts["LOWLVPWR"] > 0.03 and abs(shifts["VPWR"]) < 0.01


def test_switching_point_against_a_hand_deck(run, root, tmp_path):
    folder = tmp_path / "hand"
    folder.mkdir()
    (folder / "models.spice").write_text(netlist.model_lines(root, "tt") + "\n")
    _, path = netlist.prepare(cards.load(plan.ROOT / "cells", ISOWELL), root, "tt", folder)
    (folder / "cell.spice").write_text(f'.include "{path}"\n')
    deck = (CASES / "shifter_isowell_4_switching.sp").read_text()
    crossings = [point["cross"] for point in spice.run(spice.Job("hand switching", folder, deck, 4, ["cross"]))]
    at_nominal = statistics.mean(crossings[:2])
    at_raised = statistics.mean(crossings[2:])

    entry = run.result["pg"]["bindings"]["A"]
    assert run.rails["LOWLVPWR"] == pytest.approx(1.4)
    assert run.result["pg"]["raised_by"]["LOWLVPWR"] == pytest.approx(0.14)
    assert entry["switching_point"] == pytest.approx(at_nominal, abs=TOLERANCE)
    assert entry["switching_point"] + entry["shifts"]["LOWLVPWR"] == pytest.approx(at_raised, abs=TOLERANCE)
    # a run that raised VPWR in place of LOWLVPWR would be this far off
    assert abs(entry["shifts"]["VPWR"] - (at_raised - at_nominal)) > 10 * TOLERANCE


def cases_of(run, rail, mode):
    return run.result["pg"]["power_down"]["X"]["rails"][rail]["cases"] if mode is None else [
        case for case in run.result["pg"]["power_down"]["X"]["rails"][rail]["cases"] if case["mode"] == mode]


def test_input_rail_off_keeps_the_earlier_level(run):
    # A held at 0 V with LOWLVPWR at 0 V: X keeps whatever level it had
    found = {case["earlier_level"]: case for case in cases_of(run, "LOWLVPWR", "held")}
    assert set(found) == {0, 1}
    assert found[1]["expected"] == 0 and not found[1]["settled"] and found[1]["volts"] > 1.7
    assert found[0]["settled"] and found[0]["volts"] < 0.05
    assert run.result["pg"]["power_down"]["X"]["rails"]["LOWLVPWR"]["powered_down"]


def test_open_input_is_taken_at_its_earlier_level(run):
    # left open, A floats at the level it had, and X keeps the matching level
    found = {case["earlier_level"]: case for case in cases_of(run, "LOWLVPWR", "open")}
    assert [found[level]["expected"] for level in (0, 1)] == [0, 1]
    assert found[1]["settled"] and found[1]["volts"] > 1.7
    assert found[0]["settled"] and found[0]["volts"] < 0.05


def test_power_down_function_names_both_rails(run):
    assert run.result["pg"]["power_down"]["X"]["function"] == "(!LOWLVPWR+!VPWR+VGND)"
    high = [case for case in cases_of(run, "VPWR", None) if case["expected"] == 1]
    assert high and not any(case["settled"] for case in high)


def test_latch_ramp_against_a_dc_sweep(ngspice, header, root, tmp_path):
    # the latch's binding ramps its data slowly; a DC sweep of the open latch must give the same point
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    cell = CellRun(cards.load(plan.ROOT / "cells", latch), plan.corner("tt_025C_1v80"), "plain", header, root,
                   tmp_path / "build")
    rails.apply_binding(cell, spice.run(rails.binding_job(cell)))
    folder = tmp_path / "hand"
    folder.mkdir()
    (folder / "models.spice").write_text(netlist.model_lines(root, "tt") + "\n")
    (folder / "cell.spice").write_text(f'.include "{kit.views(root)["SPICE"]}"\n')
    deck = (CASES / "latch_switching.sp").read_text()
    crossings = [point["cross"] for point in spice.run(spice.Job("hand latch", folder, deck, 2, ["cross"]))]
    assert cell.result["pg"]["bindings"]["D"]["switching_point"] == pytest.approx(statistics.mean(crossings),
                                                                                  abs=TOLERANCE)
