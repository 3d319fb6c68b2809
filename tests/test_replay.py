import itertools
import json
import shutil

import pytest

from scaline import grid, replay
from scaline.replay import ReplayError

CELL = "sky130_fd_sc_hd__lpflow_made_up_1"
CORNER = "tt_made_up"
KIT = "kit_made_up"
PLAN = {"corner": [{"name": CORNER, "kit": KIT}]}
SLEWS = [1.0, 2.0]
LOADS = [1.0, 2.0]
HEADER = {
    "source": "/kit/made_up.lib",
    "attributes": {"time_unit": "1ns", "slew_derate_from_library": 1.0},
    "capacitive_load_unit": [1, "pf"],
    "cells": {CELL: {"pins": {"X": {"timing_grids": {"A": {"cell_rise": {"index_1": SLEWS, "index_2": LOADS}}}}}}},
}
ENTRY = {"related_pin": "A", "output": "X", "edge": "rise", "timing_sense": "positive_unate",
         "timing_type": "combinational", "side_states": [{"B": 0}, {"B": 1}]}
RESULT = {"cell": CELL, "corner": CORNER, "flavour": "plain", "kit_header": HEADER["source"],
          "rails": {"VPWR": 1.8, "VGND": 0.0},
          "truth": {"inputs": ["A", "B"], "outputs": ["X"], "rows": [[0, 0, 0], [0, 1, 0], [1, 0, 1], [1, 1, 1]]}}
STEMS = ["delay_A-X_rise_0_r", "delay_A-X_rise_1_r"]


def tent(share):
    """Zero up to 1/2 and from 1 on, one at 3/4, so of the thirds of [0, 1] only 2/3 sees it."""
    return max(0.0, 1.0 - abs(share - 0.75) / 0.25)


def bump(x, y):
    return tent(x - SLEWS[0]) * tent(y - LOADS[0])


# Deck B=0 has the delay and deck B=1 the slew, so each table takes its worst from another deck. Both
# are zero on every grid line until the third pass, which keeps the edge scores equal, so every cell
# miss splits both axes.
def deck_zero(x, y):
    return 0.2 * bump(x, y), 0.0


def deck_one(x, y):
    return 0.0, 0.002 * bump(x, y)


def line(index, delay, slew, end=1.8):
    return (f"scaline point={index} delay={delay * 1e-9!r} t_first=1e-10 t_second={1e-10 + slew * 1e-9!r} "
            f"window=1e-09 q_VPWR=0 q_VGND=0 end_X={end} lo_X=0 hi_X=1.8\n")


def write_deck(folder, points, shape, end=1.8):
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("* made-up delay deck\n"
                                    + "".join(f"alter c_x = {load * 1e-12:.6g}\n" for _, load in points))
    (folder / "deck.log").write_text("".join(line(index, *shape(*point), end=end)
                                             for index, point in enumerate(points)))


def values_of(shape, points):
    found = []
    for x, y in points:
        delay, slew = shape(x, y)
        found.append({"delay": delay * 1e-9 / 1e-9, "slew": abs(1e-10 + slew * 1e-9 - 1e-10) / 1e-9})
    return found


def make_build(folder, slews=SLEWS, delay=deck_zero):
    """A build of one table whose decks the current rule writes as characterise would."""
    run = folder / "run" / CORNER / "plain" / "lpflow_made_up_1"
    counter = [0]

    def simulate(points):
        counter[0] += 1
        for stem, shape in zip(STEMS, (delay, deck_one)):
            write_deck(run / f"{stem}_run{counter[0]}", points, shape)
        return [{name: max(a[name], b[name]) for name in ("delay", "slew")}
                for a, b in zip(values_of(delay, points), values_of(deck_one, points))]

    refined = grid.refine(slews, LOADS, {}, simulate, 1e-9 / 1e-12)
    entry = dict(ENTRY, index_1=refined["index_1"], index_2=refined["index_2"], passes=refined["passes"],
                 tested=refined["tested"], status=refined["status"], delay=refined["tables"]["delay"],
                 slew=refined["tables"]["slew"])
    write_measure(folder, dict(RESULT, timing=[entry]))
    grids = {"A": {"cell_rise": {"index_1": slews, "index_2": LOADS}}}
    header = dict(HEADER, cells={CELL: {"pins": {"X": {"timing_grids": grids}}}})
    (folder / f"kit_header.{KIT}.json").write_text(json.dumps(header))
    return folder


@pytest.fixture
def build(tmp_path):
    return make_build(tmp_path)


def write_measure(build, result):
    folder = build / "measure" / CORNER / "plain"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(result))


def measure(build):
    return json.loads((build / "measure" / CORNER / "plain" / f"{CELL}.json").read_text())


def table(build):
    result = measure(build)
    header = json.loads((build / f"kit_header.{KIT}.json").read_text())
    return replay.Table(build, result, result["timing"][0], header)


def run_folder(build, name):
    return build / "run" / CORNER / "plain" / "lpflow_made_up_1" / name


# the made-up build

def test_current_rule_reproduces_the_measure_file(build):
    found = table(build).replay_recorded()
    assert found["result"]["passes"] == 2
    assert found["result"]["status"] == "pass"
    assert len(found["trace"]) == 3


def test_one_point_at_two_thirds_keeps_every_decision(build):
    replayed = replay.replay_build(build, PLAN)
    assert replayed["files"] == 1
    [row] = replayed["tables"]
    assert row["candidates"][(2 / 3, 2 / 3)]["differs"] is None


@pytest.mark.parametrize("share", [(1 / 3, 1 / 3), (1 / 3, 2 / 3), (2 / 3, 1 / 3)])
def test_other_points_lose_the_bump_at_the_first_pass(build, share):
    [row] = replay.replay_build(build, PLAN)["tables"]
    found = row["candidates"][share]
    assert found["differs"] == 0
    assert not found["stopped"]
    [(tolerance_share, error_ps, name, x, y, decides)] = found["lost"]
    assert (name, decides) == ("delay", True)
    assert (x, y) == pytest.approx((SLEWS[0] + 2 / 3, LOADS[0] + 2 / 3))
    # the corners are zero, so interpolation misses the whole bump of 0.2 * (2/3) ** 2 ns
    simulated = 0.2 * 4 / 9
    assert error_ps == pytest.approx(-1000.0 * simulated)
    assert tolerance_share == pytest.approx(simulated / (0.6 * max(0.05 * simulated, 0.002)))


# A second cell to the right holds a wide bump that every candidate sees. Where the smaller set
# splits that cell alone, its next pass asks edge points of the unsplit left cell that were never run.
def test_smaller_set_on_another_grid_stops(tmp_path):
    def delay(x, y):
        wide = max(0.0, 1.0 - abs(x - 2.5) / 0.5) * max(0.0, 1.0 - abs(y - 1.5) / 0.5)
        return deck_zero(x, y)[0] + 0.2 * wide, 0.0

    build = make_build(tmp_path, [1.0, 2.0, 3.0], delay)
    [row] = replay.replay_build(build, PLAN)["tables"]
    assert row["candidates"][(2 / 3, 2 / 3)]["differs"] is None
    found = row["candidates"][(1 / 3, 1 / 3)]
    assert (found["differs"], found["stopped"]) == (0, True)
    # the three other points of the right cell are lost as well, but its split stays as it was
    assert len(found["lost"]) == 4
    [deciding] = [miss for miss in found["lost"] if miss[5]]
    assert deciding[3:5] == pytest.approx((5 / 3, 5 / 3))


def test_report_lines(build):
    text = replay.report(replay.replay_build(build, PLAN))
    assert "1 measure files, 1 tables." in text
    assert "one point at (1/3, 1/3): 1 tables replayed, 0 with the same decisions, 1 differ" in text
    assert "one point at (2/3, 2/3): 1 tables replayed, 1 with the same decisions, 0 differ" in text
    assert f"{CORNER} plain lpflow_made_up_1 A->X rise: pass 0, 1 misses lost, 1 deciding, worst delay" in text
    assert text.endswith("same decisions on every table: (2/3, 2/3)")


# the recorded decks

def test_worst_over_two_decks_in_both_orders():
    first = [{"delay": 2e-10, "t_first": 0.0, "t_second": 1e-10}]
    second = [{"delay": 1e-10, "t_first": 1e-10, "t_second": 4e-10}]
    for decks in ([first, second], [second, first]):
        [worst] = replay.worst_over(decks, 1e-9, 1.0)
        assert worst == pytest.approx({"delay": 0.2, "slew": 0.3})


def test_slew_derate_divides_the_slew():
    [worst] = replay.worst_over([[{"delay": 1e-10, "t_first": 0.0, "t_second": 3e-10}]], 1e-9, 0.5)
    assert worst["slew"] == pytest.approx(0.6)


def test_decks_of_unequal_length_raise():
    point = {"delay": 0.0, "t_first": 0.0, "t_second": 0.0}
    with pytest.raises(ReplayError, match="give 1 and 2 points"):
        replay.worst_over([[point], [point, point]], 1e-9, 1.0)


def test_missing_deck_log_raises(build):
    (run_folder(build, "delay_A-X_rise_1_r_run2") / "deck.log").unlink()
    with pytest.raises(ReplayError, match="deck.log"):
        table(build).replay_recorded()


def test_garbled_result_line_raises(build):
    log = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.log"
    log.write_text(log.read_text().replace("scaline point=3 ", "scaline point=three ", 1))
    with pytest.raises(ReplayError, match="unreadable result line"):
        table(build).replay_recorded()


def test_point_missing_from_the_log_raises(build):
    log = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.log"
    log.write_text("".join(log.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(ReplayError, match="no result for points"):
        table(build).replay_recorded()


def test_point_past_the_count_raises(build):
    log = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.log"
    log.write_text(log.read_text() + line(16, 0.1, 0.1))
    with pytest.raises(ReplayError, match="point 16 lies outside"):
        table(build).replay_recorded()


def test_deck_with_another_load_count_raises(build):
    deck = run_folder(build, "delay_A-X_rise_1_r_run1") / "deck.sp"
    deck.write_text(deck.read_text() + "alter c_x = 1e-14\n")
    with pytest.raises(ReplayError, match="17 loads for 16 points"):
        table(build).replay_recorded()


# The loads are written to six digits, so a relative difference of 1e-5 is the limit.
@pytest.mark.parametrize("scale, fails", [(1.0 + 0.9e-5, False), (1.0 + 1.1e-5, True)])
def test_load_just_inside_and_past_the_limit(build, scale, fails):
    deck = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.sp"
    lines = deck.read_text().splitlines()
    load = float(lines[1].split("=")[1])
    lines[1] = f"alter c_x = {load * scale!r}"
    deck.write_text("\n".join(lines) + "\n")
    if fails:
        with pytest.raises(ReplayError, match="point 0 has load"):
            table(build).replay_recorded()
    else:
        table(build).replay_recorded()


def test_failed_ngspice_run_raises(build):
    log = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.log"
    log.write_text(log.read_text() + "Error: timestep too small\n")
    with pytest.raises(ReplayError, match="timestep too small"):
        table(build).replay_recorded()


def asked_first_pass():
    return [(x, y) for x in SLEWS for y in LOADS] + [point[:2] for point in grid.test_points(SLEWS, LOADS)]


def test_settled_first_window_is_used(build):
    # 2 % of the 1.8 V swing is 36 mV
    log = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.log"
    log.write_text(log.read_text().replace("end_X=1.8", "end_X=1.765"))
    table(build).replay_recorded()


def test_unsettled_window_without_a_rerun_raises(build):
    log = run_folder(build, "delay_A-X_rise_0_r_run1") / "deck.log"
    log.write_text(log.read_text().replace("end_X=1.8", "end_X=1.763"))
    with pytest.raises(ReplayError, match="window_x2"):
        table(build).replay_recorded()


def test_rerun_with_a_doubled_window_gives_the_values(build):
    first = run_folder(build, "delay_A-X_rise_0_r_run1")
    log = first / "deck.log"
    log.write_text(log.read_text().replace("end_X=1.8", "end_X=1.0"))
    # the doubled window holds a larger delay, which the measure file does not have
    write_deck(first.with_name(first.name + "_window_x2"), asked_first_pass(),
               lambda x, y: (deck_zero(x, y)[0] + 0.01, deck_zero(x, y)[1]))
    with pytest.raises(ReplayError, match="delay"):
        table(build).replay_recorded()
    shutil.rmtree(first.with_name(first.name + "_window_x2"))
    write_deck(first.with_name(first.name + "_window_x2"), asked_first_pass(), deck_zero)
    table(build).replay_recorded()


def test_unmeasured_point_moves_on_to_the_doubled_window(build):
    first = run_folder(build, "delay_A-X_rise_0_r_run1")
    log = first / "deck.log"
    log.write_text(log.read_text().replace("scaline point=0 delay=", "scaline point=0 delay=failed", 1))
    with pytest.raises(ReplayError, match="window_x2"):
        table(build).replay_recorded()
    write_deck(first.with_name(first.name + "_window_x2"), asked_first_pass(), deck_zero)
    table(build).replay_recorded()


def test_doubled_window_beside_a_settled_one_raises(build):
    first = run_folder(build, "delay_A-X_rise_0_r_run1")
    write_deck(first.with_name(first.name + "_window_x2"), asked_first_pass(), deck_zero)
    with pytest.raises(ReplayError, match="mix two builds"):
        table(build).replay_recorded()


def test_run_folder_past_the_recorded_passes_raises(build):
    passes = measure(build)["timing"][0]["passes"]
    write_deck(run_folder(build, f"delay_A-X_rise_1_r_run{passes + 2}"), [(1.5, 1.5)], deck_one)
    with pytest.raises(ReplayError, match="beyond the recorded passes"):
        table(build).replay_recorded()


# the measure file

@pytest.mark.parametrize("key, value", [("tested", 31), ("passes", 1), ("status", "pass "),
                                        ("index_2", LOADS)])
def test_measure_file_that_the_replay_does_not_give_raises(build, key, value):
    result = measure(build)
    result["timing"][0][key] = value
    write_measure(build, result)
    with pytest.raises(ReplayError, match=key):
        replay.replay_build(build, PLAN)


def test_table_value_that_differs_raises(build):
    result = measure(build)
    result["timing"][0]["slew"][0][0] += 1e-12
    write_measure(build, result)
    with pytest.raises(ReplayError, match="slew"):
        replay.replay_build(build, PLAN)


def test_garbled_measure_file_raises(build):
    (build / "measure" / CORNER / "plain" / f"{CELL}.json").write_text('{"cell": ')
    with pytest.raises(ReplayError, match="cannot be read"):
        replay.replay_build(build, PLAN)


def test_missing_kit_header_raises(build):
    (build / f"kit_header.{KIT}.json").unlink()
    with pytest.raises(ReplayError, match="cannot be read"):
        replay.replay_build(build, PLAN)


def test_header_of_another_kit_raises(build):
    (build / f"kit_header.{KIT}.json").write_text(json.dumps(dict(HEADER, source="/kit/other.lib")))
    with pytest.raises(ReplayError, match="other.lib"):
        replay.replay_build(build, PLAN)


def test_build_without_measure_files_raises(tmp_path):
    with pytest.raises(ReplayError, match="no measure files"):
        replay.replay_build(tmp_path, PLAN)


# decks of a table

def test_side_state_that_does_not_move_the_output_has_no_deck():
    result = dict(RESULT, truth={"inputs": ["A", "B"], "outputs": ["X"],
                                 "rows": [[0, 0, 0], [0, 1, 0], [1, 0, 1], [1, 1, 0]]})
    assert replay.deck_names(result, ENTRY) == [("delay_A-X_rise_0_r", True)]


def test_latch_skips_the_deck_whose_data_holds_the_output():
    result = {"cell": "latch", "latch": {"data_in": "D"},
              "truth": {"inputs": ["D", "GATE"], "outputs": ["Q"], "open_rows": [[0, 1, 0], [1, 1, 1]]}}
    entry = {"related_pin": "GATE", "output": "Q", "edge": "rise", "timing_sense": "non_unate",
             "timing_type": "rising_edge", "side_states": [{"D": 0}, {"D": 1}]}
    assert replay.deck_names(result, entry) == [("delay_GATE-Q_rise_1_r", True)]
    assert replay.deck_names(result, dict(entry, edge="fall")) == [("delay_GATE-Q_fall_0_r", True)]


def test_non_unate_arc_takes_both_input_edges():
    entry = dict(ENTRY, timing_sense="non_unate", side_states=[{}])
    result = dict(RESULT, truth={"inputs": ["A"], "outputs": ["X"], "rows": [[0, 0], [1, 1]]})
    assert replay.deck_names(result, entry) == [("delay_A-X_rise_none_r", True), ("delay_A-X_rise_none_f", False)]


def test_truth_table_without_a_row_raises():
    result = dict(RESULT, truth={"inputs": ["A", "B"], "outputs": ["X"], "rows": [[0, 0, 0], [1, 0, 1]]})
    with pytest.raises(ReplayError, match="no row"):
        replay.deck_names(result, ENTRY)


# the one-point rule

def test_default_keeps_four_points_in_their_order():
    xs, ys = [0.0, 3.0], [0.0, 6.0]
    inside = [coordinate for point in grid.test_points(xs, ys) if point[4][0] == "c" for coordinate in point[:2]]
    assert inside == pytest.approx([1.0, 2.0, 1.0, 4.0, 2.0, 2.0, 2.0, 4.0])


@pytest.mark.parametrize("share, expected", [((1 / 3, 1 / 3), (1.0, 2.0)), ((1 / 3, 2 / 3), (1.0, 4.0)),
                                             ((2 / 3, 1 / 3), (2.0, 2.0)), ((2 / 3, 2 / 3), (2.0, 4.0))])
def test_one_point_inside_each_cell(share, expected):
    points = grid.test_points([0.0, 3.0, 9.0], [0.0, 6.0], cell_points=(share,))
    inside = [point for point in points if point[4][0] == "c"]
    assert [point[2:4] for point in inside] == [(0, 0), (1, 0)]
    assert [coordinate for point in inside for coordinate in point[:2]] == pytest.approx(
        [*expected, 3.0 + 2.0 * expected[0], expected[1]])
    # the edges are tested as before
    assert [point for point in points if point[4][0] != "c"] == \
        [point for point in grid.test_points([0.0, 3.0, 9.0], [0.0, 6.0]) if point[4][0] != "c"]


def test_seven_by_seven_counts():
    axis = [float(index) for index in range(7)]
    assert len(grid.test_points(axis, axis)) == 312
    assert len(grid.test_points(axis, axis, cell_points=((1 / 3, 1 / 3),))) == 204


def test_trace_leaves_refine_unchanged():
    def simulate(points):
        return values_of(deck_zero, points)

    plain = grid.refine(SLEWS, LOADS, {}, simulate, 1000.0)
    trace = []
    traced = grid.refine(SLEWS, LOADS, {}, simulate, 1000.0, cell_points=grid.CELL_POINTS, trace=trace)
    assert plain == traced
    assert [(step["index_1"], step["index_2"]) for step in trace][0] == (SLEWS, LOADS)
    assert len(trace) == plain["passes"] + 1


def test_point_never_simulated_with_the_same_grids_raises(build):
    subject = table(build)
    full = subject.replay_recorded()
    point = next(iter(subject.recorded[1]))
    del subject.recorded[1][point]
    small = subject.replay(((2 / 3, 2 / 3),))
    assert small["result"] is None
    with pytest.raises(ReplayError, match="stopped at pass 1 with the same grids"):
        replay.first_difference(full, small)


def test_tested_points_on_the_same_grids(build):
    full = table(build).replay_recorded()
    one = replay.tested_on(full["trace"], ((1 / 3, 1 / 3),))
    four = replay.tested_on(full["trace"], grid.CELL_POINTS)
    assert four == full["result"]["tested"]
    cells = sum(1 for step in full["trace"] for point in step["points"] if point[4][0] == "c") // 4
    assert four - one == 3 * cells


def test_candidates_are_the_four_thirds():
    assert set(replay.CANDIDATES) == set(itertools.product(grid.THIRDS, grid.THIRDS))


def deal(folder, parts):
    """Split one recorded deck folder into slices as the build pool deals a pass over `parts` decks."""
    deck = (folder / "deck.sp").read_text().splitlines(keepends=True)
    head = [text for text in deck if not text.startswith("alter c_x")]
    loads = [text for text in deck if text.startswith("alter c_x")]
    results = (folder / "deck.log").read_text().splitlines(keepends=True)
    for number in range(parts):
        chosen = list(range(len(loads)))[number::parts]
        part = folder.with_name(f"{folder.name}_part{number + 1}")
        part.mkdir()
        (part / "deck.sp").write_text("".join(head + [loads[index] for index in chosen]))
        (part / "deck.log").write_text("".join(
            results[index].replace(f"point={index} ", f"point={place} ", 1) for place, index in enumerate(chosen)))
    shutil.rmtree(folder)


@pytest.mark.parametrize("parts", [2, 3])
def test_a_pass_dealt_over_slices_replays_as_the_whole_deck(build, parts):
    deal(run_folder(build, f"{STEMS[0]}_run1"), parts)
    deal(run_folder(build, f"{STEMS[1]}_run2"), parts)
    assert table(build).replay_recorded()["result"]["status"] == measure(build)["timing"][0]["status"]


def test_slices_beside_their_whole_deck_raise(build):
    folder = run_folder(build, f"{STEMS[0]}_run1")
    shutil.copytree(folder, folder.with_name(f"{folder.name}_copy"))
    deal(folder, 2)
    shutil.copytree(folder.with_name(f"{folder.name}_copy"), folder)
    with pytest.raises(ReplayError, match="beside its slices"):
        table(build).replay_recorded()


def test_slices_dealt_in_another_order_raise(build):
    folder = run_folder(build, f"{STEMS[0]}_run1")
    deal(folder, 2)
    first, second = folder.with_name(f"{folder.name}_part1"), folder.with_name(f"{folder.name}_part2")
    first.rename(folder.with_name("swap"))
    second.rename(first)
    folder.with_name("swap").rename(second)
    with pytest.raises(ReplayError):
        table(build).replay_recorded()
