"""A second simulation of tap_1's written max_capacitance at tt_025C_1v40_in1v80, with our energy check's deck."""

from pathlib import Path

import pytest

from scaline import decks, kit, logic, netlist, plan, spice
from scaline.checks import power
from scaline.cards import load as load_card

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "spice"
SAMPLE = ROOT / "lib" / "scaline_lpflow__tt_025C_1v40_in1v80__plain.lib"
CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
KIT_MAX_CAPACITANCE = 0.128184    # pF, the kit's tt_025C_1v80 value for X

pytestmark = pytest.mark.spice


def rise_slew(card, library, cell, root, corner, netlist_path, ports, load_farads, folder):
    """X's 20 % to 80 % rise time for an A rise at the largest slew of the driver waveform."""
    entry = {"related_pin": "A", "output": "X", "edge": "rise", "when": None, "sense": "positive_unate",
             "slew": library["waveform"]["slews"][-1] * library["seconds"], "load": load_farads}
    case = power.energy_cases(card, entry, logic.Expression(card.functions["X"]))[0]
    settings = power.energy_settings()
    sources, start, stop = power.stimulus(card, library, cell, case)
    fields = decks.library_header(f"{card.name} slew check", root, corner, library, cell, netlist_path, ports,
                                  settings)
    step = (stop - start) * settings["step_share"]
    rail = power.volts_of(library, cell, "X")
    fields |= {"source": [{"line": line} for line in sources], "step": f"{step:.6g}", "stop": f"{stop:.6g}",
               "start": f"{start:.6g}", "low": f"{0.2 * rail:.6g}", "high": f"{0.8 * rail:.6g}"}
    deck = decks.Deck("slew_check.sp", (CASES / "slew_check.sp").read_text()).substitute(fields)
    measured = spice.run(spice.Job("tap_1 slew check", folder, deck, 1, ["t_low", "t_high"]))[0]
    return (measured["t_high"] - measured["t_low"]) / library["seconds"]


def test_the_written_max_capacitance_holds_the_rise_at_max_transition(ngspice, root, tmp_path):
    parsed = kit.parse_liberty_file(SAMPLE, power.CheckError)
    library = power.read_library(SAMPLE, parsed)
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_derate_from_library"):
        assert float(parsed.get(key)) == {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
                                          "slew_derate_from_library": 1}[key]
    pin = next(pin for cell in parsed.get_groups("cell") if str(cell.args[0]).strip('"') == CELL
               for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "X")
    written, transition = float(pin.get("max_capacitance")), float(pin.get("max_transition"))
    assert written < KIT_MAX_CAPACITANCE

    card = load_card(ROOT / "cells", CELL)
    corner = plan.corner("tt_025C_1v40_in1v80")
    ports, netlist_path = netlist.prepare(card, root, corner["process"], tmp_path / "netlist", "plain", tmp_path)
    cell = library["cells"][CELL]
    at_written = rise_slew(card, library, cell, root, corner, netlist_path, ports, written * library["farads"],
                           tmp_path / "written")
    at_kit = rise_slew(card, library, cell, root, corner, netlist_path, ports,
                       KIT_MAX_CAPACITANCE * library["farads"], tmp_path / "kit")
    # within max_transition, less the 0.1 % that two different decks may differ by, and within the 1 %
    # that the search's last bracket spans
    assert 0.99 * transition <= at_written <= 1.001 * transition
    assert at_kit > 1.5 * transition
