"""Leakage, internal energy and arcs of the isolation gates checked against a second simulation or a hand figure."""

from pathlib import Path

import pytest

from scaline import kit, netlist, plan, spice
from scaline.procedures import delay, leakage, truth
from scaline.procedures.cell import CellRun

from measured import bound_card

pytestmark = pytest.mark.spice

CASES = Path(__file__).resolve().parents[1] / "cases" / "spice"
CORNER = "tt_025C_1v80"
ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO1 = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

# kit grid point (ns) and two loads inside the grid (pF)
SLEW = 0.122474
LOAD_SMALL = 0.010
LOAD_LARGE = 0.050
PICOFARAD = 1e-12


def cell_run(cell, corner, header, root, build):
    return CellRun(bound_card(cell), corner, "plain", header, root, build)


@pytest.fixture(scope="module")
def runs(ngspice, corner, header, root, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    found = {}
    for cell in (ISO0, ISO1):
        run = cell_run(cell, corner, header, root, build)
        truth.apply_truth(run, spice.run(truth.truth_job(run)))
        found[cell] = run
    return found


@pytest.fixture(scope="module")
def iso0p_leakage(runs):
    """The characteriser's leakage deck of inputiso0p_1, applied to its run, and the raw currents (A)."""
    run = runs[ISO0]
    values = spice.run(leakage.leakage_job(run))
    leakage.apply_leakage(run, values)
    return values


def hand_deck(name, root, folder):
    """A deck from tests/cases/spice with the tt models and the kit's SPICE view written beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(netlist.model_lines(root, "tt") + "\n")
    (folder / "cell.spice").write_text(f'.include "{kit.views(root)["SPICE"]}"\n')
    return (CASES / name).read_text()


# truth table and arcs

HAND_TABLES = {
    ISO0: {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0},
    ISO1: {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1},
}

# related pin: sense, side states that move X, when
HAND_ARCS = {
    ISO0: {
        "A": ("positive_unate", [{"SLEEP": 0}], "!SLEEP"),
        "SLEEP": ("negative_unate", [{"A": 1}], "A"),
    },
    ISO1: {
        "A": ("positive_unate", [{"SLEEP": 0}], "!SLEEP"),
        "SLEEP": ("positive_unate", [{"A": 0}], "!A"),
    },
}


@pytest.mark.parametrize("cell", [ISO0, ISO1])
def test_truth_table_matches_hand_table(runs, cell):
    run = runs[cell]
    assert run.card.inputs == ["A", "SLEEP"]
    assert {key: outputs["X"] for key, outputs in run.table.items()} == HAND_TABLES[cell]


@pytest.mark.parametrize("cell", [ISO0, ISO1])
def test_arcs_senses_and_when_match_hand_table(runs, cell):
    found = {arc["related_pin"]: (arc["timing_sense"], arc["side_states"], arc["when"]) for arc in runs[cell].arcs}
    assert found == HAND_ARCS[cell]
    assert all(arc["output"] == "X" and arc["timing_type"] == "combinational" for arc in runs[cell].arcs)


# leakage per rail against plain DC sources

def hand_leakage(root, folder, rail):
    deck = hand_deck(f"iso0p_leakage_{rail.lower()}.sp", root, folder)
    key = f"i_{rail.lower()}"
    values = spice.run(spice.Job(f"hand leakage {rail}", folder, deck, 1, [key]))
    return values[0][key]


def test_leakage_per_rail_matches_second_simulation(runs, iso0p_leakage, root, corner, tmp_path):
    run = runs[ISO0]
    state = next(entry for entry in run.result["leakage"] if entry["state"] == {"A": 1, "SLEEP": 0})
    assert set(state["power"]) == {"VPWR", "VPB"}

    second = {}
    for rail in ("VPWR", "VPB"):
        second[rail] = -corner["vpwr"] * hand_leakage(root, tmp_path / rail, rail)
    print(f"\nleakage A=1 SLEEP=0 (W): characteriser {state['power']}, second simulation {second}")

    for rail in ("VPWR", "VPB"):
        assert second[rail] > 0
        assert state["power"][rail] == pytest.approx(second[rail], rel=0.02), rail

    # A swap of the two rails must show, so they have to be far apart at this state.
    assert second["VPB"] > 5 * second["VPWR"]


def test_cell_leakage_is_the_sum_of_rails(runs, iso0p_leakage):
    run = runs[ISO0]
    for entry in run.result["leakage"]:
        key = "".join(str(entry["state"][pin]) for pin in run.card.inputs)
        assert run.leakage[key] == pytest.approx(entry["power"]["VPWR"] + entry["power"]["VPB"], rel=1e-12)


def test_leakage_currents_balance_in_every_state(runs, iso0p_leakage):
    run = runs[ISO0]
    names = [f"i_{rail}" for rail in run.rails] + [f"i_{pin}" for pin in run.card.inputs]
    unbalanced = []
    for vector, measured in zip(run.vectors, iso0p_leakage):
        largest = max(abs(measured[f"i_{rail}"]) for rail in run.rails)
        residual = sum(measured[name] for name in names)
        if abs(residual) > 0.02 * largest:
            unbalanced.append((vector, residual, largest))
    assert not unbalanced


# internal energy on two loads

@pytest.fixture(scope="module")
def energy_points(runs, iso0p_leakage, header, corner):
    """Raw supply energy and the characteriser's internal energy of A->X at both loads and both edges."""
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    run = runs[ISO0]
    arc = next(arc for arc in run.arcs if arc["related_pin"] == "A")
    points = [(SLEW, LOAD_SMALL), (SLEW, LOAD_LARGE)]
    raw = []
    original = spice.run

    def recorded(job, *args, **kwargs):
        values = original(job, *args, **kwargs)
        raw.append(values)
        return values

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run", recorded)
        rise = delay.simulate_points(run, arc, True, [True], points, "rise")
        fall = delay.simulate_points(run, arc, False, [False], points, "fall")
    assert len(raw) == 2, "A->X should take one deck per edge with SLEEP=0 as its only side state"

    def supplied(measured):
        return sum(-volts * measured[f"q_{rail}"] for rail, volts in run.rails.items())

    return {
        "rise": {"supplied": [supplied(point) for point in raw[0]], "internal": [entry["energy"] for entry in rise]},
        "fall": {"supplied": [supplied(point) for point in raw[1]], "internal": [entry["energy"] for entry in fall]},
        "c_v2": (LOAD_LARGE - LOAD_SMALL) * PICOFARAD * corner["vpwr"] ** 2,
    }


def test_rise_supply_energy_grows_by_c_v_squared(energy_points):
    difference = energy_points["rise"]["supplied"][1] - energy_points["rise"]["supplied"][0]
    print(f"\nrise supply energy difference {difference:.4e} J, (C2 - C1) V^2 {energy_points['c_v2']:.4e} J")
    assert difference == pytest.approx(energy_points["c_v2"], rel=0.02)


def test_fall_supply_energy_does_not_grow_with_load(energy_points):
    difference = energy_points["fall"]["supplied"][1] - energy_points["fall"]["supplied"][0]
    print(f"\nfall supply energy difference {difference:.4e} J against (C2 - C1) V^2 {energy_points['c_v2']:.4e} J")
    assert abs(difference) < 0.05 * energy_points["c_v2"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_is_nearly_load_independent(energy_points, edge):
    small, large = energy_points[edge]["internal"]
    print(f"\n{edge} internal energy {small:.4e} J at {LOAD_SMALL} pF, {large:.4e} J at {LOAD_LARGE} pF")
    assert small > 0 and large > 0
    assert abs(large - small) < 0.02 * energy_points["c_v2"]
    assert large == pytest.approx(small, rel=0.15)
