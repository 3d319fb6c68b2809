"""Leakage per rail and LH delay of the two level shifters checked against hand decks."""

from pathlib import Path

import pytest

from scaline import kit, netlist, plan, spice
from scaline.procedures import delay, leakage, truth
from scaline.procedures.cell import CellRun

from measured import bound_card

pytestmark = pytest.mark.spice

CASES = Path(__file__).resolve().parents[1] / "cases" / "spice"
LH_CORNER = "tt_025C_1v80_in1v40"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"

# kit grid point of isowell_4 A->X (ns, pF)
SLEW = 0.122474
LOAD = 0.00515929
NANOSECOND = 1e-9

# The two decks share one waveform and differ only in the input rail, so the gap between the
# corners (about 9 %) has to stay well clear of this tolerance.
DELAY_TOLERANCE = 0.05

# input state, input rail and deck prefix of each leakage check
LEAKAGE_CASES = {
    ISOWELL: ({"A": 0}, "LOWLVPWR", "shifter_isowell_4_leakage"),
    TAP: ({"A": 1}, "VPWRIN", "shifter_tap_1_leakage"),
}


@pytest.fixture(scope="module")
def lh_corner():
    return plan.corner(LH_CORNER)


@pytest.fixture(scope="module")
def runs(ngspice, lh_corner, header, root, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    found = {}
    for cell in (ISOWELL, TAP):
        run = CellRun(bound_card(cell, LH_CORNER), lh_corner, "plain", header, root, build)
        truth.apply_truth(run, spice.run(truth.truth_job(run)))
        leakage.apply_leakage(run, spice.run(leakage.leakage_job(run)))
        found[cell] = run
    return found


def hand_deck(name, card, root, folder):
    """A deck from tests/cases/spice with the tt models and the cell's netlist written beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(netlist.model_lines(root, "tt") + "\n")
    if card.netlist == "CDL":
        # isowell_4 takes the converted CDL as the characteriser does, because the kit SPICE splits VGND
        _, path = netlist.prepare(card, root, "tt", folder)
    else:
        path = kit.views(root)["SPICE"]
    (folder / "cell.spice").write_text(f'.include "{path}"\n')
    return (CASES / name).read_text()


# leakage per rail

def hand_leakage(card, root, folder, prefix, rail):
    deck = hand_deck(f"{prefix}_{rail.lower()}.sp", card, root, folder)
    key = f"i_{rail.lower()}"
    values = spice.run(spice.Job(f"hand leakage {rail}", folder, deck, 1, [key]))
    return values[0][key]


@pytest.mark.parametrize("cell", [ISOWELL, TAP])
def test_leakage_rail_split_matches_hand_deck(runs, lh_corner, root, tmp_path, cell):
    run = runs[cell]
    state, input_rail, prefix = LEAKAGE_CASES[cell]
    entry = next(entry for entry in run.result["leakage"] if entry["state"] == state)

    # Rail voltages are taken from the plan's corner rather than from the run, to catch a swap in plan.rails.
    volts = {"VPWR": lh_corner["vpwr"], input_rail: lh_corner["input_rail"]}
    hand = {rail: -level * hand_leakage(run.card, root, tmp_path / rail, prefix, rail)
            for rail, level in volts.items()}
    found = {rail: entry["power"][rail] for rail in volts}
    print(f"\n{cell} leakage at {entry['when']} (W): characteriser {found}, hand deck {hand}")

    for rail in volts:
        assert hand[rail] > 0, rail
        assert found[rail] == pytest.approx(hand[rail], rel=0.02), rail

    # A swap of the two rails must show, so they have to be far apart in this state.
    assert hand["VPWR"] > 5 * hand[input_rail]


# LH delay on a straight ramp

def hand_delay(card, root, folder, input_rail):
    """Delay (ns) of the hand deck with LOWLVPWR and the A swing set to input_rail."""
    deck = hand_deck("shifter_isowell_4_delay.sp", card, root, folder)
    line = ".param vin=1.40 vpwr=1.80"
    assert line in deck
    deck = deck.replace(line, f".param vin={input_rail:.2f} vpwr=1.80")
    values = spice.run(spice.Job(f"hand delay {input_rail:.2f} V", folder, deck, 1, ["delay"]))
    return values[0]["delay"] / NANOSECOND


def test_lh_delay_matches_hand_ramp(runs, header, lh_corner, corner, root, tmp_path):
    run = runs[ISOWELL]
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["attributes"]["time_unit"] == "1ns"
    assert lh_corner["vpwr"] == corner["vpwr"] == 1.80
    arc = next(arc for arc in run.arcs if arc["related_pin"] == "A")
    slews, loads = delay.kit_grid(run, arc, True)
    assert SLEW in slews and LOAD in loads

    found = delay.simulate_points(run, arc, True, [True], [(SLEW, LOAD)], "hand")[0]["delay"]
    lh = hand_delay(run.card, root, tmp_path / "lh", lh_corner["input_rail"])
    equal = hand_delay(run.card, root, tmp_path / "equal", corner["input_rail"])
    print(f"\nisowell_4 A->X rise at {SLEW} ns, {LOAD} pF: characteriser {found:.5f} ns, "
          f"hand deck {lh:.5f} ns at {lh_corner['input_rail']:.2f} V, "
          f"{equal:.5f} ns at {corner['input_rail']:.2f} V")

    assert found == pytest.approx(lh, rel=DELAY_TOLERANCE)

    # A deck that ignored the input rail would land on the equal-rail figure.
    assert abs(equal - lh) > DELAY_TOLERANCE * lh
