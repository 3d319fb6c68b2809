"""Committed grids: the file, its checks, the digest and what a build does with an entry."""

import json
from pathlib import Path

import pytest

from scaline import characterise, decks, grid, grid_files, kit, netlist, plan, spice
from scaline.procedures import delay
from scaline.procedures.cell import CellRun, CharacteriseError
from scaline.grid_files import GridBook, GridFileError

from measured import bound_card

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "build" / "kit_header.tt_025C_1v80.json"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
KEY = f"{CELL}/A-X/rise"
KIT_X = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
KIT_Y = [0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383]
ARC = {"related_pin": "A", "output": "X", "timing_sense": "positive_unate", "timing_type": "combinational",
       "side_states": [{"SLEEP": 0}], "when": "!SLEEP"}


def entry(**changes):
    found = {"tables": ["cell_rise", "rise_transition", "rise_power"], "index_1": KIT_X[:6] + [1.0753715, 1.5],
             "index_2": list(KIT_Y), "status": "pass", "passes": 1, "tested": 400, "worst_miss": None,
             "windows": [], "digest": "a" * 64, "run": "scaline refine at commit 0123456789ab"}
    return dict(found, **changes)


def written(tmp_path, entries):
    return grid_files.write(tmp_path / "tt_025C_1v80__plain.toml", entries, "tt_025C_1v80", "plain")


# the file

def test_a_grid_file_reads_back_every_float_exactly(tmp_path):
    odd = 0.1 + 0.2
    path = written(tmp_path, {KEY: entry(index_1=[0.01, odd, 1.5], windows=[
        {"deck": 0, "scale": 2, "points": [(odd, 0.0005)]}])})
    found = grid_files.read(path)[KEY]
    assert found["index_1"][1] == odd
    assert found["windows"] == [{"deck": 0, "scale": 2, "points": [(odd, 0.0005)]}]
    assert path.read_text().startswith("# Refined grids of tt_025C_1v80 plain, derived by scaline refine at "
                                       "commit 0123456789ab.")


def test_the_first_line_names_every_run_where_entries_differ(tmp_path):
    path = written(tmp_path, {KEY: entry(), f"{CELL}/A-X/fall": entry(run="scaline refine at commit 1")})
    assert "commit 0123456789ab (1 tables), scaline refine at commit 1 (1 tables)" in path.read_text().splitlines()[0]


def test_a_missing_file_holds_no_entry(tmp_path):
    assert grid_files.read(tmp_path / "none.toml") == {}


@pytest.mark.parametrize("old, new, message", [
    ('status = "pass"', 'status = "pass', "unreadable grid file"),
    ("passes = 1", "passes = 1.5", "passes is no int"),
    ('digest = "aaaa', 'digest = "zzzz', "is no sha256"),
    ("index_2 = [0.0005, ", "index_2 = [0.0005, 0.0005, ", "index_2 is not strictly ascending"),
    ("index_2 = [0.0005, ", "index_2 = [0.0005, 1.0, ", "index_2 is not strictly ascending"),
    ("index_2 = [0.0005, ", 'index_2 = ["0.0005", ', "holds a value that is no number"),
    ("tested = 400", "tested = 400\ncolour = 1", "unknown keys colour"),
    ("tested = 400\n", "", "no tested"),
])
def test_a_garbled_grid_file_stops_with_its_path(tmp_path, old, new, message):
    path = written(tmp_path, {KEY: entry()})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(GridFileError, match=f"{path}.*{message}"):
        grid_files.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("error = 1.0", 'error = "large"', "worst_miss holds"),
    ('table = "delay"', "table = 3", "worst_miss holds"),
    ("scale = 2", "scale = 3", "a scale of 2 or 4"),
    ("deck = 0", "deck = true", "a deck number"),
    ("points = [[0.01, 0.0005]]", "points = [[0.02, 0.0005]]", "no grid point"),
])
def test_a_garbled_worst_miss_or_window_stops_with_the_path(tmp_path, old, new, message):
    path = written(tmp_path, {KEY: entry(
        status="interpolation still misses after 4 passes",
        worst_miss={"error": 1.0, "slew": 0.1, "load": 0.01, "table": "delay", "relative": 0.1},
        windows=[{"deck": 0, "scale": 2, "points": [(0.01, 0.0005)]}])})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(GridFileError, match=f"{path}: table {KEY}: .*{message}"):
        grid_files.read(path)


def test_a_whole_refinement_does_not_read_the_committed_file(tmp_path):
    (tmp_path / "tt_025C_1v80__plain.toml").write_text("[[table]\n")
    with pytest.raises(GridFileError, match="unreadable grid file"):
        GridBook(tmp_path, "tt_025C_1v80", "plain", "refine")
    assert GridBook(tmp_path, "tt_025C_1v80", "plain", "refine", committed=False).entries == {}


def test_a_table_listed_twice_stops(tmp_path):
    path = written(tmp_path, {KEY: entry()})
    text = path.read_text()
    path.write_text(text + text.split("\n\n", 1)[1])
    with pytest.raises(GridFileError, match="listed twice"):
        grid_files.read(path)


@pytest.mark.parametrize("status, worst, message", [
    ("pass", {"error": 1.0, "slew": 0.1, "load": 0.01, "table": "delay", "relative": 0.1}, "passing table has a"),
    ("interpolation still misses after 4 passes", None, "did not pass has no worst miss"),
])
def test_status_and_worst_miss_go_together(tmp_path, status, worst, message):
    with pytest.raises(GridFileError, match=message):
        written(tmp_path, {KEY: entry(status=status, worst_miss=worst)})


@pytest.mark.parametrize("lines, message", [
    (KIT_X[1:], "runs from 0.0230506 to 1.5, not over the kit's 0.01 to 1.5"),
    (KIT_X[:-1], "runs from 0.01 to 0.650743"),
    (KIT_X[:3] + KIT_X[4:], "lacks the kit lines 0.122474"),
    (KIT_X[:3] + [0.1] + KIT_X[4:], "lacks the kit lines 0.122474"),
])
def test_an_entry_without_the_kit_lines_or_ends_stops_with_its_path(lines, message):
    with pytest.raises(GridFileError, match=f"grids.toml: table {KEY}: index_1 {message}"):
        grid_files.check_shape(dict(entry(index_1=lines), key=KEY), KIT_X, KIT_Y, "grids.toml")


def test_a_refined_entry_with_every_kit_line_is_taken():
    grid_files.check_shape(dict(entry(), key=KEY), KIT_X, KIT_Y, "grids.toml")


# the book

def test_the_book_takes_a_matching_entry_and_refines_a_missing_or_stale_one(tmp_path):
    written(tmp_path, {KEY: entry()})
    book = GridBook(tmp_path, "tt_025C_1v80", "plain", "missing")
    assert book.decide(KEY, "a" * 64, KIT_X, KIT_Y)["index_1"][6] == 1.0753715
    assert book.decide(KEY, "b" * 64, KIT_X, KIT_Y) is None
    assert book.decide(f"{CELL}/A-X/fall", "a" * 64, KIT_X, KIT_Y) is None
    assert book.stale() == {KEY: "digest differs", f"{CELL}/A-X/fall": "no committed grid"}


def test_a_refining_book_refines_every_table(tmp_path):
    written(tmp_path, {KEY: entry()})
    book = GridBook(tmp_path, "tt_025C_1v80", "plain", "refine")
    assert book.decide(KEY, "a" * 64, KIT_X, KIT_Y) is None
    assert book.stale() == {}


@pytest.mark.parametrize("changes, found", [
    ({}, []),
    ({"index_1": KIT_X}, ["index_1 has 1.0753715, which the refinement does not give"]),
    ({"index_2": KIT_Y[:3] + [0.006] + KIT_Y[3:]}, ["index_2 lacks 0.006, which the refinement gives"]),
    ({"status": "refinement needs 26 by 7 points, more than 25 per axis",
      "worst_miss": {"error": 1.0, "slew": 0.1, "load": 0.01, "table": "slew", "relative": 0.1}},
     ["status 'pass' where the refinement gives 'refinement needs 26 by 7 points, more than 25 per axis'"]),
    ({"digest": "b" * 64}, ["the digest differs, so the committed grid was derived from other inputs"]),
    ({"tested": 401}, ["tested 400 where the refinement gives 401"]),
])
def test_check_names_what_differs(changes, found):
    assert grid_files.differences(entry(), entry(**changes)) == found


def test_check_takes_window_points_as_read_or_as_derived_and_names_a_changed_window():
    committed = entry(windows=[{"deck": 0, "scale": 2, "points": [(0.01, 0.0005), (1.5, 0.169383)]}])
    derived = entry(windows=[{"deck": 0, "scale": 2, "points": [[1.5, 0.169383], [0.01, 0.0005]]}])
    assert grid_files.differences(committed, derived) == []
    longer = entry(windows=[{"deck": 0, "scale": 4, "points": [(0.01, 0.0005), (1.5, 0.169383)]}])
    assert grid_files.differences(committed, longer) == [
        "longer windows deck 0 x2 on 2 points where the refinement gives deck 0 x4 on 2 points"]


def test_check_of_a_table_with_no_committed_grid_fails():
    assert grid_files.differences(None, entry()) == ["no committed grid"]


# the digest and the build

@pytest.fixture
def run(tmp_path):
    header = json.loads(HEADER.read_text())
    cell = CellRun(bound_card(CELL), plan.corner("tt_025C_1v80"), "plain", header, kit.kit_root(),
                                tmp_path / "one")
    cell.table = {(0, 0): {"X": 0}, (0, 1): {"X": 0}, (1, 0): {"X": 1}, (1, 1): {"X": 0}}
    cell.leakage = {"00": 0.0, "01": 0.0, "10": 0.0, "11": 0.0}
    cell.arcs = [ARC]
    return cell


def test_the_digest_does_not_depend_on_the_build_folder(run, tmp_path):
    other = CellRun(run.card, run.corner, "plain", run.header, run.root, tmp_path / "two")
    other.table, other.leakage, other.arcs = run.table, run.leakage, run.arcs
    assert run.bench.netlist != other.bench.netlist
    assert delay.grid_digest(run, ARC, True, [True]) == delay.grid_digest(other, ARC, True, [True])


def edit_netlist(run):
    path = run.bench.netlist
    path.write_text(path.read_text().replace("w=420000u", "w=430000u", 1))


def edit_template(monkeypatch):
    original = decks.template

    def template(name):
        found = original(name)
        found.template = found.template.replace("reltol=1e-4", "reltol=1e-5")
        return found

    monkeypatch.setattr(decks, "template", template)


@pytest.mark.parametrize("change", [
    lambda run, monkeypatch: edit_netlist(run),
    lambda run, monkeypatch: edit_template(monkeypatch),
    lambda run, monkeypatch: run.rails.update(VPWR=1.79),
    lambda run, monkeypatch: run.header["attributes"].update(slew_upper_threshold_pct_rise=70.0),
    lambda run, monkeypatch: run.header["driver_waveform"]["values"][0].__setitem__(1, 0.0),
    lambda run, monkeypatch: run.corner.__setitem__("temp", 26),
    lambda run, monkeypatch: monkeypatch.setattr(grid, "TOLERANCE_SHARE", 0.5),
    lambda run, monkeypatch: monkeypatch.setattr(grid, "MAX_PASSES", 5),
    lambda run, monkeypatch: monkeypatch.setattr(CellRun, "SETTLE_BAND", 0.03),
    lambda run, monkeypatch: monkeypatch.setattr(netlist, "model_digest",
                                                 lambda root, process: [("models", "0" * 64)]),
    lambda run, monkeypatch: monkeypatch.setattr(spice, "version", lambda: "ngspice-46"),
    lambda run, monkeypatch: run.kit_cell["pins"]["X"]["timing_grids"]["A"]["cell_rise"]["index_1"].__setitem__(
        3, 0.12),
])
def test_the_digest_follows_everything_the_refinement_reads(run, monkeypatch, change):
    before = delay.grid_digest(run, ARC, True, [True])
    change(run, monkeypatch)
    assert delay.grid_digest(run, ARC, True, [True]) != before


def test_the_digest_follows_the_side_states(run):
    before = delay.grid_digest(run, ARC, True, [True])
    run.table[(1, 1)] = {"X": 1}
    assert delay.grid_digest(run, ARC, True, [True]) == before
    assert delay.grid_digest(run, dict(ARC, side_states=[{"SLEEP": 0}, {"SLEEP": 1}]), True, [True]) != before


def fake_points(calls):
    def simulate(run, arc, output_rising, inputs, points, tag, phase="delay", windows=None, record=None,
                 waves=False):
        calls.append((list(points), tag, windows))
        return [{"delay": x + y, "slew": x * y, "energy": x - y, "current": None} for x, y in points]
    return simulate


def test_a_committed_grid_is_simulated_on_its_points_alone_with_its_status(run, monkeypatch, tmp_path):
    worst = {"error": 0.01, "slew": 0.3, "load": 0.1, "table": "slew", "relative": 0.07}
    committed = entry(status="interpolation still misses after 4 passes", worst_miss=worst, passes=4,
                      windows=[{"deck": 0, "scale": 2, "points": [(1.5, 0.169383)]}])
    written(tmp_path, {KEY: committed})
    book = GridBook(tmp_path, "tt_025C_1v80", "plain")
    calls = []
    monkeypatch.setattr(delay, "simulate_points", fake_points(calls))
    monkeypatch.setattr(delay, "grid_digest", lambda *arguments: "a" * 64)
    delay.choose_grids(run, book)
    found = delay.timing(run, ARC, True, [True], lambda text: None, book)
    points = [(x, y) for x in committed["index_1"] for y in committed["index_2"]]
    assert calls == [(points, "grid", {0: {(1.5, 0.169383): 2}})]
    assert found["status"] == committed["status"] and found["worst_miss"] == worst
    assert (found["passes"], found["tested"]) == (4, 400)
    assert found["index_1"] == committed["index_1"]
    assert found["delay"][6][0] == pytest.approx(1.0753715 + 0.0005)
    assert book.derived == {}


def test_a_build_stops_on_a_missing_or_stale_entry_naming_the_file_and_keys(run, tmp_path):
    written(tmp_path, {KEY: entry()})
    book = GridBook(tmp_path, "tt_025C_1v80", "plain")
    run.arcs = [ARC, dict(ARC, related_pin="SLEEP", when="A", side_states=[{"A": 1}], timing_sense="negative_unate")]
    with pytest.raises(CharacteriseError) as error:
        characterise.choose_grids([run], book, "tt_025C_1v80 plain")
    text = str(error.value)
    assert str(book.path) in text
    for key, reason in [(KEY, "digest differs"), (f"{CELL}/A-X/fall", "no committed grid"),
                        (f"{CELL}/SLEEP-X/rise", "no committed grid"), (f"{CELL}/SLEEP-X/fall", "no committed grid")]:
        assert f"{key} ({reason})" in text
    assert "--refine-missing" in text


def test_refine_missing_refines_the_missing_tables_and_keeps_their_grids(run, monkeypatch, tmp_path):
    book = GridBook(tmp_path, "tt_025C_1v80", "plain", "missing")
    calls = []
    monkeypatch.setattr(delay, "simulate_points", fake_points(calls))
    characterise.choose_grids([run], book, "tt_025C_1v80 plain")
    found = delay.timing(run, ARC, True, [True], lambda text: None, book)
    assert calls[0][1] == "run1" and len(calls[0][0]) == 49 + 312
    assert found["status"] == "pass"
    assert book.refined == {KEY: "no committed grid", f"{CELL}/A-X/fall": "no committed grid"}
    kept = book.derived[KEY]
    assert kept["index_1"] == found["index_1"] and kept["digest"] == delay.grid_digest(run, ARC, True, [True])


def test_a_table_asked_for_that_the_cell_does_not_have_stops(run, tmp_path):
    book = GridBook(tmp_path, "tt_025C_1v80", "plain", "refine", only={f"{CELL}/B-X/rise"})
    with pytest.raises(CharacteriseError, match=f"no table {CELL}/B-X/rise"):
        characterise.choose_grids([run], book, "tt_025C_1v80 plain")


def test_refine_fails_on_a_table_that_did_not_pass_and_on_a_check_that_differs(monkeypatch, tmp_path):
    written(tmp_path, {KEY: entry()})
    failing = f"{CELL}/A-X/fall"

    def fake_build(files, build, workers, cells_dir, root, stream, scheduler, grids, mode, only, partial, books,
                   committed=True):
        book = GridBook(grids, "tt_025C_1v80", "plain", mode, only[("tt_025C_1v80", "plain")])
        book.keep(KEY, entry(tested=401))
        book.keep(failing, entry(status="interpolation still misses after 4 passes", worst_miss={
            "error": 1.0, "slew": 0.1, "load": 0.01, "table": "delay", "relative": 0.1}))
        books[("tt_025C_1v80", "plain")] = book
        return None, None

    monkeypatch.setattr(characterise, "build_files", fake_build)
    files = [("tt_025C_1v80", "plain", [CELL])]
    text, failed, differ, _, _ = characterise.refine(files, tmp_path, 1, ROOT / "cells", tmp_path, True,
                                                     [KEY, failing])
    assert failed == [failing]
    assert differ == [failing, KEY]
    assert f"grid differs: {KEY}: tested 400 where the refinement gives 401" in text
    assert f"grid differs: {failing}: no committed grid" in text
    assert grid_files.read(tmp_path / "tt_025C_1v80__plain.toml")[KEY]["tested"] == 400


def refine_writing(monkeypatch, tmp_path, files):
    """Run refine with a build that derives one table of inputiso0p_1 at tt_025C_1v80 plain."""
    written(tmp_path, {KEY: entry(), f"{CELL}/A-X/fall": entry(), "other/A-X/rise": entry()})
    seen = {}

    def fake_build(files, build, workers, cells_dir, root, stream, scheduler, grids, mode, only, partial, books,
                   committed=True):
        seen.update(partial=partial, committed=committed)
        book = GridBook(grids, "tt_025C_1v80", "plain", mode, None, committed=committed)
        book.keep(KEY, entry(tested=401))
        books[("tt_025C_1v80", "plain")] = book
        return None, None

    monkeypatch.setattr(characterise, "build_files", fake_build)
    characterise.refine(files, tmp_path, 1, ROOT / "cells", tmp_path)
    return grid_files.read(tmp_path / "tt_025C_1v80__plain.toml"), seen


def test_refining_a_whole_file_writes_what_it_derived_alone(monkeypatch, tmp_path):
    planned = next(cells for corner, flavour, cells in plan.deliverables() if (corner, flavour) == (
        "tt_025C_1v80", "plain"))
    found, seen = refine_writing(monkeypatch, tmp_path, [("tt_025C_1v80", "plain", planned)])
    assert seen == {"partial": False, "committed": False}
    assert list(found) == [KEY] and found[KEY]["tested"] == 401


def test_refining_part_of_a_file_keeps_its_other_entries(monkeypatch, tmp_path):
    found, seen = refine_writing(monkeypatch, tmp_path, [("tt_025C_1v80", "plain", [CELL])])
    assert seen == {"partial": True, "committed": True}
    assert sorted(found) == sorted([KEY, f"{CELL}/A-X/fall", "other/A-X/rise"])
    assert found[KEY]["tested"] == 401 and found[f"{CELL}/A-X/fall"]["tested"] == 400

