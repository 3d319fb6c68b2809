"""The level shifters' internal energy at the far corner of their tables, against a settled simulation.

doc/spec.rst (Leakage and internal energy) fixes one bound a class for every written entry, while
`scaline check` simulates the middle entry of each table. These rows take the rising X entry from A at
the largest input slew and the largest load, where the window's end and the largest time step matter
most. The reference is the energy check's own deck, with its window's settling part doubled until a
further doubling moves the figure by under a tenth of the bound, and with a largest step set by the
input's ramp (REFERENCE_STEPS steps across it) and not by the window.
"""

from pathlib import Path

import pytest

from scaline import kit, logic, netlist, plan, spice
from scaline.cards import load as load_card
from scaline.checks import power

ROOT = Path(__file__).resolve().parents[2]
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ENTRIES = [("tt_025C_1v80", TAP), ("tt_025C_1v80_in1v40", TAP), ("tt_025C_1v80_in1v40", ISOWELL),
           ("ff_n40C_1v95", ISOWELL)]
REFERENCE_STEPS = 2500
DOUBLINGS = 5
BOUND = power.BOUNDS["level shifter"]["energy"]


def far_entry(library, cell_name):
    entries = [entry for entry in library["cells"][cell_name]["energy"]
               if (entry["related_pin"], entry["output"], entry["edge"]) == ("A", "X", "rise")]
    assert len(entries) == 1
    return power.entry_at(entries[0], -1, -1)


def settled(card, library, cell, case, corner, folder):
    """(the reference energy, the window scale that settled it, every figure on the way)."""
    ports, netlist_path = netlist.prepare(card, kit.kit_root(), corner["process"], folder / "netlist", "plain",
                                          folder)
    edge = power.edge_points(library, case["slew"], True, 0.0)
    settings = power.energy_settings({"max_step": (edge[-1][0] - edge[0][0]) / REFERENCE_STEPS})
    keys = (["window", "out_begin", "out_end"]
            + [f"{prefix}_{rail}" for rail in cell["pg"] for prefix in ("q", "quiet")])
    figures = []
    for doubling in range(DOUBLINGS):
        settings["window_scale"] = 2 ** doubling
        deck = power.energy_deck(card, library, cell, kit.kit_root(), corner, netlist_path, ports, [case], settings)
        job = spice.Job(f"far energy x{2 ** doubling}", folder / f"x{2 ** doubling}", deck, 1, keys)
        figures.append(power.energy_of(spice.run(job)[0], library, cell, card, case))
        if len(figures) > 1 and abs(figures[-1] - figures[-2]) < BOUND / 10:
            return figures[-1], 2 ** doubling, figures
    pytest.fail(f"{card.name}: no window settled the reference in {DOUBLINGS} doublings: {figures}")


@pytest.mark.spice
@pytest.mark.parametrize("corner_name, cell_name", ENTRIES)
def test_far_entry_holds_the_bound_against_a_settled_reference(ngspice, tmp_path, corner_name, cell_name):
    library = power.read_library(ROOT / "lib" / f"scaline_lpflow__{corner_name}__plain.lib")
    entry = far_entry(library, cell_name)
    card = load_card(ROOT / "cells", cell_name)
    cases = power.energy_cases(card, entry, logic.Expression(card.functions["X"]))
    assert len(cases) == 1
    reference, scale, figures = settled(card, library, library["cells"][cell_name], cases[0],
                                        plan.corner(corner_name), tmp_path)
    written = entry["joules"]
    assert abs(written - reference) <= BOUND, (
        f"{cell_name} at {corner_name}, {entry['slew']:g} s and {entry['load']:g} F: written {written:.4e} J, "
        f"settled {reference:.4e} J at window x{scale} ({', '.join(f'{figure:.4e}' for figure in figures)})")
