"""The deliberate faults of tests/faults must apply to a copy of the project and change what the copy writes."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from scaline import logic, plan

ROOT = plan.ROOT
MEASURED = ROOT / "tests" / "cases" / "build"
FAULTS = ROOT / "tests" / "faults"
CORNER = "tt_025C_1v80"
LIBRARY = Path("build") / "lib" / "plain" / f"scaline_lpflow__{CORNER}__plain.lib"
CELLS = ["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1"]
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
LH = "tt_025C_1v80_in1v40"
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def text(value):
    return str(getattr(value, "value", value))


def copy_project(target):
    """The project without its venv, build and git, and with the committed measurements as its build."""
    def skip(folder, names):
        if Path(folder).resolve() == ROOT:
            return [name for name in names if name in (".venv", "build", ".git")]
        return [name for name in names if name in ("__pycache__", ".pytest_cache")]

    shutil.copytree(ROOT, target, ignore=skip)

    header = MEASURED / f"kit_header.{CORNER}.json"
    assert (MEASURED / "measure" / CORNER / "plain").is_dir() and header.is_file(), \
        f"{MEASURED} has no committed measurements or kit header for {CORNER}"
    shutil.copytree(MEASURED / "measure", target / "build" / "measure")
    shutil.copy(header, target / "build")
    return target


def apply(patch, copy):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"


def scaline_in(copy, *arguments):
    """Run the copy's own scaline on its own build folder."""
    # The venv holds an editable install of the original tree, so the copy goes first on the path.
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "scaline", "--build", str(copy / "build"), *arguments], cwd=copy,
                          env=environment, capture_output=True, text=True)


def write(copy):
    """Run the copy's own scaline write and read back its library."""
    result = scaline_in(copy, "write")
    assert result.returncode == 0, f"scaline write failed in {copy}:\n{result.stderr}"
    path = copy / LIBRARY
    assert path.is_file(), f"scaline write left no {LIBRARY}"
    return summary(parse_liberty(path.read_text()))


def summary(library):
    cells = {}
    for cell in library.get_groups("cell"):
        entry = {"function": {}, "sense": {}, "capacitance": {}, "max_capacitance": {}}
        for pin in cell.get_groups("pin"):
            name = text(pin.args[0])
            if pin.get("function") is not None:
                entry["function"][name] = text(pin.get("function"))
            if pin.get("max_capacitance") is not None:
                entry["max_capacitance"][name] = float(pin.get("max_capacitance"))
            for key in CAPACITANCES:
                if pin.get(key) is not None:
                    entry["capacitance"][(name, key)] = float(pin.get(key))
            for timing in pin.get_groups("timing"):
                entry["sense"][(name, text(timing.get("related_pin")))] = text(timing.get("timing_sense"))
        cells[text(cell.args[0])] = entry
    return cells


def truth(function):
    expression = logic.Expression(function)
    return [expression(vector) for vector in logic.vectors(["A", "SLEEP"])]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return write(copy_project(tmp_path_factory.mktemp("clean") / "project"))


def test_clean_write_has_every_measured_cell(clean):
    assert sorted(clean) == sorted(CELLS + [ISOBUF, LATCH, ISOWELL, TAP])
    for cell in CELLS:
        assert len(clean[cell]["capacitance"]) == 2 * len(CAPACITANCES)


def test_inverted_enable_changes_function_and_sleep_sense(clean, tmp_path):
    copy = copy_project(tmp_path / "project")
    apply(FAULTS / "inverted_enable.patch", copy)
    faulty = write(copy)

    flipped = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    for cell in CELLS + [ISOBUF]:
        before, after = clean[cell], faulty[cell]
        assert truth(after["function"]["X"]) != truth(before["function"]["X"]), cell
        assert after["sense"][("X", "SLEEP")] == flipped[before["sense"][("X", "SLEEP")]], cell
        assert after["sense"][("X", "A")] == before["sense"][("X", "A")], cell
        assert after["capacitance"] == before["capacitance"], cell


def test_capacitance_fault_scales_every_pin_by_1000(clean, tmp_path):
    copy = copy_project(tmp_path / "project")
    apply(FAULTS / "capacitance_ff_as_pf.patch", copy)
    faulty = write(copy)

    for cell in CELLS:
        before, after = clean[cell], faulty[cell]
        assert after["capacitance"].keys() == before["capacitance"].keys(), cell
        for key, value in before["capacitance"].items():
            assert after["capacitance"][key] == pytest.approx(1000 * value, rel=1e-6), (cell, key)
        # limits come from the kit header, not through the conversion
        assert after["max_capacitance"] == before["max_capacitance"], cell
        assert after["function"] == before["function"], cell


# faults that need the simulator: the copy characterises one cell again and must still write its library

def characterise(copy, corner, cell):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    # the patched deck or netlist changes the digest of every table of the cell, so they are refined
    result = subprocess.run([sys.executable, "-m", "scaline", "--build", str(copy / "build"), "characterise",
                             "--corner", corner, "--cells", cell, "--refine-missing"], cwd=copy, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"scaline characterise failed in {copy}:\n{result.stderr[-3000:]}"
    path = copy / "build" / "lib" / "plain" / f"scaline_lpflow__{corner}__plain.lib"
    assert path.is_file(), f"scaline characterise left no {path}"
    return path


def delay_tables(path, cell):
    """cell_rise and cell_fall of a one-arc cell as {table: {(slew, load): ns}}."""
    library = parse_liberty(path.read_text())
    found = next(group for group in library.get_groups("cell") if text(group.args[0]) == cell)
    timing = next(group for pin in found.get_groups("pin") for group in pin.get_groups("timing"))
    tables = {}
    for name in ("cell_rise", "cell_fall"):
        table = timing.get_groups(name)[0]
        slews, loads = ([float(item) for item in text(table.get_attributes(key)[0][0]).split(",")]
                        for key in ("index_1", "index_2"))
        rows = [[float(item) for item in text(row).split(",")] for row in table.get_attributes("values")[0]]
        tables[name] = {(slew, load): rows[i][j] for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    return tables


def relative_changes(before, after):
    """Changes at the points both tables hold; refinement may add points to either."""
    shared = before.keys() & after.keys()
    assert len(shared) >= 49
    return [after[point] / before[point] - 1 for point in shared]


@pytest.fixture(scope="module")
def clean_libraries(tmp_path_factory):
    copy = copy_project(tmp_path_factory.mktemp("clean_two_rail") / "project")
    write(copy)
    return copy / "build" / "lib" / "plain"


@pytest.mark.spice
def test_output_rail_fault_builds_and_moves_the_lh_delays(clean_libraries, tmp_path):
    copy = copy_project(tmp_path / "project")
    apply(FAULTS / "level_shifter_output_rail.patch", copy)
    faulty = delay_tables(characterise(copy, LH, "lpflow_lsbuf_lh_isowell_4"), ISOWELL)
    before = delay_tables(clean_libraries / f"scaline_lpflow__{LH}__plain.lib", ISOWELL)
    for name in ("cell_rise", "cell_fall"):
        changes = sorted(relative_changes(before[name], faulty[name]))
        print(f"\n{name}: changes {changes[0]:+.1%} to {changes[-1]:+.1%}, median {changes[len(changes) // 2]:+.1%}")
        # X swings only to the input rail, so most entries move by more than signoff's 5 %
        assert changes[len(changes) // 2] > 0.10
        assert changes[-1] > 0.30


@pytest.mark.spice
def test_long_output_pfet_builds_and_slows_only_the_rise(clean_libraries, tmp_path):
    copy = copy_project(tmp_path / "project")
    apply(FAULTS / "output_pfet_length.patch", copy)
    corner = "tt_025C_1v80"
    faulty = delay_tables(characterise(copy, corner, "lpflow_lsbuf_lh_hl_isowell_tap_1"), TAP)
    before = delay_tables(clean_libraries / f"scaline_lpflow__{corner}__plain.lib", TAP)
    rise = relative_changes(before["cell_rise"], faulty["cell_rise"])
    fall = relative_changes(before["cell_fall"], faulty["cell_fall"])
    print(f"\nrise changes {min(rise):+.1%} to {max(rise):+.1%}, fall {min(fall):+.1%} to {max(fall):+.1%}")
    assert min(rise) > 0.05 and max(rise) > 0.30
    # the longer gate loads the stage before it too, so the fall moves a little, far less than the rise
    assert max(abs(change) for change in fall) < max(rise) / 3


# the merge fault: the copy prepares isobufsrc_8's extracted netlist and must still write it

def test_swapped_areas_prepare_one_finger_swapped_and_leave_the_unmerged_netlist(tmp_path):
    copy = copy_project(tmp_path / "project")
    extracted = copy / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "fixtures" / "extracted" / f"{ISOBUF}.spice", extracted)
    apply(FAULTS / "merge_swapped_areas.patch", copy)
    script = ("import sys\n"
              "from scaline import kit, netlist\n"
              "from scaline.cards import load\n"
              f"card = load('cells', '{ISOBUF}')\n"
              "for merge in (True, False):\n"
              "    _, path = netlist.prepare(card, kit.kit_root(), 'tt', f'out/{merge}', 'extracted', 'build', merge)\n"
              "    print(path)\n")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-3000:]
    merged, whole = (Path(copy / line) for line in result.stdout.split())
    finger = [line for line in merged.read_text().splitlines() if line.startswith("X12 ")]
    assert finger == ["X12 VPWR a_123_297 a_321_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.135 ps=1.27 "
                      "w=1 l=0.15"]
    assert "X12 VPWR a_123_297 a_321_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.28 ps=2.56" \
        in whole.read_text()


# the grid fault: the copy's grid file still reads, keeps the kit's lines and differs on one value

def test_a_dropped_grid_line_reads_and_differs_from_the_committed_grid_on_that_line(tmp_path):
    from scaline import grid_files

    copy = copy_project(tmp_path / "project")
    apply(FAULTS / "grid_line_dropped.patch", copy)
    key = f"{ISOBUF}/SLEEP-X/fall"
    committed = grid_files.read(ROOT / "grids" / f"{CORNER}__plain.toml")[key]
    patched = grid_files.read(copy / "grids" / f"{CORNER}__plain.toml")[key]
    header = json.loads((MEASURED / f"kit_header.{CORNER}.json").read_text())
    kit = header["cells"][ISOBUF]["pins"]["X"]["timing_grids"]["SLEEP"]["cell_fall"]
    grid_files.check_shape(patched, kit["index_1"], kit["index_2"], "patched")
    assert grid_files.differences(patched, committed) == ["index_1 lacks 0.466527, which the refinement gives"]

