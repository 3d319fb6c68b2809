"""What sets the cost of a delay point: the window, the time step or the transistors of the cell, and what
merging parallel devices saves."""

import argparse
import re
import shutil
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from point_cost import say, warm_header  # noqa: E402

from scaline import kit, netlist, plan, pool, spice  # noqa: E402
from scaline.cards import load as load_card  # noqa: E402
from scaline.procedures import delay, rails, truth  # noqa: E402
from scaline.procedures.cell import CellRun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
CELLS = ["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_8"]
POINTS = 21


class Deck:
    """The slowest arc's rise table of one cell on its kit grid, as characterise writes it."""

    def __init__(self, cell, corner, header, build):
        self.run = CellRun(load_card(ROOT / "cells", cell), corner, "plain", header, kit.kit_root(), build)
        rails.apply_binding(self.run, spice.run(rails.binding_job(self.run)))
        truth.apply_truth(self.run, spice.run(truth.truth_job(self.run)))
        self.arc = next(arc for arc in self.run.arcs if arc["related_pin"] == "SLEEP")
        rising, inputs = delay.edges(self.run, self.arc)[0]
        (self.state, self.input_rising, *_), = delay.combinations(self.run, self.arc, inputs)[:1]
        xs, ys = delay.kit_grid(self.run, self.arc, rising)
        grid = [(x, y) for x in xs for y in ys]
        self.points = grid[::(len(grid) - 1) // (POINTS - 1)][:POINTS]
        self.rising = rising
        self.keys = ["delay", "t_first", "t_second", "window"]
        self.netlist = Path(self.run.bench.netlist)

    def text(self, points, netlist=None, tmax_scale=1.0):
        deck = self.run.bench.delay(self.arc, self.input_rising, self.rising, self.state, points)
        if netlist is not None:
            deck = deck.replace(str(self.netlist), str(netlist))
        if tmax_scale != 1.0:
            deck = re.sub(r"^tran (\S+) (\S+) 0 (\S+)$",
                          lambda found: f"tran {found.group(1)} {found.group(2)} 0 "
                                        f"{float(found.group(3)) * tmax_scale:.6g}", deck, flags=re.M)
        return deck

    def time(self, tag, points, netlist=None, tmax_scale=1.0, repeat=2):
        """Fastest wall time, the steps a point and the values of a deck of `points`."""
        job = self.run.job(f"cost {tag}", self.text(points, netlist, tmax_scale), len(points), self.keys)
        fastest = None
        for _ in range(repeat):
            started = time.perf_counter()
            values = spice.run(job)
            elapsed = time.perf_counter() - started
            fastest = elapsed if fastest is None else min(fastest, elapsed)
        log = (job.run_dir / "deck.log").read_text()
        rows = [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", log)]
        return fastest, sum(rows) / len(rows), values

    def per_point(self, tag, netlist=None, tmax_scale=1.0):
        one, _, _ = self.time(f"{tag} one", self.points[:1], netlist, tmax_scale)
        every, steps, values = self.time(f"{tag} all", self.points, netlist, tmax_scale)
        return (every - one) / (len(self.points) - 1), steps, values


def device_counts(build):
    """(cell, flavour, devices as the kit lists them, devices after merging) of every cell of the plan."""
    found = []
    extracted = ROOT / "build" / "extracted"
    for cell in plan.load()["cells"]:
        card = load_card(ROOT / "cells", cell)
        for flavour in ("plain", "extracted"):
            if flavour == "extracted" and not (extracted / f"{cell}.spice").is_file():
                found.append((cell, flavour, None, None))
                continue
            counts = []
            for merge in (False, True):
                _, path = netlist.prepare(card, kit.kit_root(), "tt", build / "counts" / f"{flavour}_{merge}",
                                          flavour, ROOT / "build", merge)
                counts.append(pool.devices(path.read_text()))
            found.append((cell, flavour, *counts))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="cost of a delay point against window, time step and transistors")
    parser.add_argument("--build", default=None, help="scratch build folder (default: a temporary one)")
    arguments = parser.parse_args(argv)
    scratch = arguments.build is None
    build = Path(arguments.build or tempfile.mkdtemp(prefix="scaline-devices-")).resolve()
    build.mkdir(parents=True, exist_ok=True)
    corner = plan.corner(CORNER)
    header, _ = warm_header(corner, build)

    rows = []
    for cell in CELLS:
        say(f"{cell}: truth table, then {POINTS} points of its SLEEP to X rise table")
        deck = Deck(cell, corner, header, build / "cost")
        whole = Path(deck.run.bench.dc_netlist)
        merged = deck.netlist.read_text()
        windows = [float(line.split()[2]) for line in deck.text(deck.points).splitlines() if line.startswith("tran ")]
        cost, steps, values = deck.per_point("whole", whole)
        rows.append((cell, "kit's devices", pool.devices(whole.read_text()), cost, steps, max(windows), None))
        say(f"{cell}: largest time step doubled")
        cost, steps, _ = deck.per_point("tmax", whole, 2.0)
        rows.append((cell, "largest step doubled", pool.devices(whole.read_text()), cost, steps, max(windows), None))
        say(f"{cell}: parallel devices merged, as characterised")
        cost, steps, found = deck.per_point("merged")
        change = max(abs(new["delay"] - old["delay"]) / abs(old["delay"]) for old, new in zip(values, found))
        rows.append((cell, "merged, as built", pool.devices(merged), cost, steps, max(windows), change))

    print(f"delay points at {CORNER}, {POINTS} points of the kit grid of each cell's SLEEP to X rise table")
    print(f"{'cell':<24} {'deck':<22} {'devices':>7} {'ms a point':>10} {'steps':>6} {'window ns':>9} "
          f"{'delay moved':>11}")
    for cell, label, devices, cost, steps, window, change in rows:
        moved = "" if change is None else f"{100 * change:.4f} %"
        print(f"{cell.removeprefix('sky130_fd_sc_hd__'):<24} {label:<22} {devices:>7} {1000 * cost:>10.0f} "
              f"{steps:>6.0f} {window * 1e9:>9.2f} {moved:>11}")

    print("\ndevices before and after merging, kit's netlists (plain) and build/extracted (extracted)")
    print(f"{'cell':<34} {'flavour':<10} {'devices':>7} {'merged':>7}")
    for cell, flavour, before, after in device_counts(build):
        if before is None:
            print(f"{cell.removeprefix('sky130_fd_sc_hd__'):<34} {flavour:<10} no build/extracted netlist, not counted")
            continue
        print(f"{cell.removeprefix('sky130_fd_sc_hd__'):<34} {flavour:<10} {before:>7} {after:>7}")
    if scratch:
        shutil.rmtree(build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
