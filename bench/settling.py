"""Where a delay window ends against the settling of its output, and what that does to the charge."""

import argparse
import sys
import tempfile
from pathlib import Path

from scaline import kit, plan, spice, units
from scaline.cards import load as load_card
from scaline.procedures import rails
from scaline.procedures.cell import CellRun, short

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True, help="short name, as in cells/")
    parser.add_argument("--pin", required=True, help="the arc's related pin; the output is the cell's first")
    parser.add_argument("--side", default="", help="side state as PIN=BIT,PIN=BIT (default: none)")
    parser.add_argument("--rising", action="store_true", help="the output rises (default: it falls)")
    parser.add_argument("--inverting", action="store_true", help="the input moves against the output")
    parser.add_argument("--build", default=None, help="scratch build folder (default: a temporary one)")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build or tempfile.mkdtemp(prefix="settling."))
    corner = plan.corner(arguments.corner)
    the_plan = plan.load()
    root = kit.kit_root()
    header = kit.header(corner["kit"], the_plan["cells"], root, build)
    card = load_card(ROOT / "cells", f"sky130_fd_sc_hd__{arguments.cell}")
    run = CellRun(card, corner, "plain", header, root, build)
    # the rail bindings are measured first, as in a characterisation
    rails.apply_binding(run, spice.run(rails.binding_job(run)))
    output = card.outputs[0]
    arc = {"related_pin": arguments.pin, "output": output}
    grids = run.kit_cell["pins"][output]["timing_grids"][arguments.pin]["cell_rise"]
    point = (grids["index_1"][-1], grids["index_2"][-1])
    state = {}
    for item in filter(None, arguments.side.split(",")):
        name, bit = item.split("=")
        state[name] = int(bit)
    output_rising = arguments.rising
    input_rising = output_rising != arguments.inverting
    rail = run.rails[card.rail_of(output)]
    swing = rail - run.rails[card.ground_of(output)]
    load_farads = point[1] * units.capacitance_scale(header)
    print(f"{short(card.name)} {arguments.pin}->{output} {'rise' if output_rising else 'fall'} at "
          f"{arguments.corner}, slew {point[0]:g} and load {point[1]:g} (library units)")
    keys = ["delay", "t_first", "t_second", "window", f"end_{output}"] + [f"q_{name}" for name in run.rails]
    for scale in (1, 2, 4, 8):
        deck = run.bench.delay(arc, input_rising, output_rising, state, [point], None, scale)
        job = run.job(f"settling x{scale}", deck, 1, keys)
        try:
            measured = spice.run(job)[0]
        except spice.SpiceError as error:
            print(f"  settling part x{scale}: {error}")
            continue
        supplied = sum(-volts * measured[f"q_{name}"] for name, volts in run.rails.items())
        internal = supplied - (load_farads * swing * rail if output_rising else 0.0)
        level = measured[f"end_{output}"]
        target = rail if output_rising else run.rails[card.ground_of(output)]
        print(f"  settling part x{scale}: window {measured['window'] * 1e9:.3f} ns, {output} at {level:.4f} V, "
              f"{100 * abs(target - level) / swing:.2f} % of its swing short, supplied {supplied:.4e} J, "
              f"internal {internal:.4e} J, slew {(measured['t_second'] - measured['t_first']) * 1e9:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
