import json
from pathlib import Path

import pytest

from scaline import kit, plan, spice
from scaline import pool as pools
from scaline.procedures import capacitance, delay, energy, truth
from scaline.procedures.cell import CellRun, CharacteriseError, unsettled

from measured import bound_card

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "build"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


@pytest.fixture
def run(tmp_path):
    header = json.loads((CASES / "kit_header.tt_025C_1v80.json").read_text())
    card = bound_card(CELL)
    corner = plan.corner("tt_025C_1v80")
    cell = CellRun(card, corner, "plain", header, kit.kit_root(), tmp_path)
    # X follows A whatever SLEEP is, so both side states move the output
    cell.table = {(0, 0): {"X": 0}, (0, 1): {"X": 0}, (1, 0): {"X": 1}, (1, 1): {"X": 1}}
    cell.leakage = {"00": 0.0, "01": 0.0, "10": 0.0, "11": 0.0}
    return cell


def fake_runs(delays):
    """A stand-in for spice.run that answers by the side state named in the job."""
    def run(job):
        state = "0" if " 0 " in job.name else "1"
        values = []
        for index in range(job.points):
            delay, slew = delays[state]
            values.append({"delay": delay * 1e-9, "t_first": 0.0, "t_second": slew * 1e-9, "window": 1e-9,
                           "begin_level": 0.0 if " rise " in job.name else 1.8,
                           "q_VPWR": 0.0, "q_VGND": 0.0, "q_VPB": 0.0, "q_VNB": 0.0,
                           "end_X": 1.8 if " rise " in job.name else 0.0, "lo_X": 0.0, "hi_X": 1.8})
        return values
    return run


ARC = {"related_pin": "A", "output": "X", "timing_sense": "positive_unate", "timing_type": "combinational",
       "side_states": [{"SLEEP": 0}, {"SLEEP": 1}], "when": None}


@pytest.mark.parametrize("delays", [{"0": (0.20, 0.05), "1": (0.30, 0.04)},
                                    {"0": (0.30, 0.04), "1": (0.20, 0.05)}])
def test_slowest_side_state_wins_in_either_order(run, monkeypatch, delays):
    monkeypatch.setattr(spice, "run", fake_runs(delays))
    values = delay.simulate_points(run, ARC, True, [True], [(0.01, 0.0005), (0.1, 0.01)], "test")
    for entry in values:
        assert entry["delay"] == pytest.approx(0.30)
        assert entry["slew"] == pytest.approx(0.05)


@pytest.mark.parametrize("first, second", [(0.20, 0.30), (0.30, 0.20)])
def test_the_output_current_is_the_slower_side_states_in_either_order(first, second):
    held = {"delay": first, "slew": 0.05, "energy": 1.0, "current": f"current at {first}"}
    entry = {"delay": second, "slew": 0.04, "energy": 2.0, "current": f"current at {second}"}
    found = delay.worse(delay.worse(None, held), entry)
    assert found == {"delay": 0.30, "slew": 0.05, "energy": 2.0, "current": "current at 0.3"}


def test_a_rise_subtracts_the_charge_that_the_load_received_within_the_window(run, monkeypatch):
    # 0.1 pF that X takes from 0.1 mV to 2.07 mV short of 1.8 V when the window ends, and 10 fC drawn
    # inside the cell; the load's missing charge is neither drawn nor subtracted
    begin, end, load = 1e-4, 1.8 - 2.07e-3, 0.1e-12

    def fake(job):
        return [{"delay": 1e-10, "t_reference": 0.0, "t_first": 0.0, "t_second": 1e-10, "begin_level": begin,
                 "window": 1e-9, "q_VPWR": -(load * (end - begin) + 1e-14), "q_VGND": 0.0, "q_VPB": 0.0,
                 "q_VNB": 0.0, "end_X": end, "lo_X": 0.0, "hi_X": 1.8} for _ in range(job.points)]

    monkeypatch.setattr(spice, "run", fake)
    arc = dict(ARC, side_states=[{"SLEEP": 0}])
    entry, = delay.simulate_points(run, arc, True, [True], [(0.01, 0.1)], "test")
    assert entry["energy"] == pytest.approx(1.8e-14, abs=1e-20)
    # the whole C VPWR squared would have taken the load's missing charge off as well
    old_rule = entry["energy"] - load * 1.8 * (1.8 - end + begin)
    assert old_rule == pytest.approx(1.8e-14 - 3.906e-16, abs=1e-19)


def test_arc_without_a_moving_state_fails(run, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_runs({"0": (0.2, 0.05), "1": (0.3, 0.04)}))
    run.table = {key: {"X": 0} for key in run.table}
    with pytest.raises(CharacteriseError):
        delay.simulate_points(run, ARC, True, [True], [(0.01, 0.0005)], "test")


@pytest.mark.parametrize("charges", [(1.0e-15, 2.0e-15), (2.0e-15, 1.0e-15)])
def test_largest_capacitance_over_side_states(run, charges):
    run.arcs = [ARC]
    jobs = [("A", {"SLEEP": 0}, None), ("A", {"SLEEP": 1}, None)]
    values = [[{"q_in": charge * 1.8}, {"q_in": -charge * 1.8 / 2}] for charge in charges]
    capacitance.apply_capacitance(run, jobs, values)
    entry = run.result["capacitance"]["pins"]["A"]
    assert entry["rise"] == pytest.approx(2.0e-15)
    assert entry["fall"] == pytest.approx(1.0e-15)


@pytest.mark.parametrize("volts, level", [(0.18, 0), (1.62, 1), (0.0, 0), (1.8, 1)])
def test_output_levels_at_their_limits(run, volts, level):
    assert truth.level(run, "X", volts, {"A": 0, "SLEEP": 0}) == level


@pytest.mark.parametrize("volts", [0.1801, 1.6199, 0.9])
def test_output_just_past_a_level_stops(run, volts):
    with pytest.raises(CharacteriseError, match="A=0 SLEEP=0"):
        truth.level(run, "X", volts, {"A": 0, "SLEEP": 0})


# a window too short for a slow corner

def test_unsettled_output_runs_again_with_a_longer_window(run, monkeypatch):
    calls = []

    def fake(job):
        stop = float(job.deck.split("\ntran ")[1].split()[1])
        calls.append(stop)
        if len(calls) == 1:
            raise spice.SpiceError(f"{job.deck_path}: point 0: t_second was not measured")
        return [{"delay": 1.0, "end_X": 1.8, "lo_X": 0.0, "hi_X": 1.8}]

    monkeypatch.setattr(spice, "run", fake)
    arc = {"related_pin": "A", "output": "X"}
    assert delay.delay_run(run, "delay test", arc, True, True, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"]) \
        == ([{"delay": 1.0, "end_X": 1.8, "lo_X": 0.0, "hi_X": 1.8}], 2)
    assert len(calls) == 2 and calls[1] > calls[0]


def delay_ends(misses, calls, rising=True):
    """A stand-in for spice.run whose X crosses its thresholds and ends its windows `misses[n]` volts from
    its level on the n-th run (the last entry for every later run)."""
    def fake(job):
        calls.append(job.deck_path)
        miss = misses[min(len(calls), len(misses)) - 1]
        return [{"delay": 1.0, "end_X": 1.8 - miss if rising else miss, "lo_X": 0.0, "hi_X": 1.8}]
    return fake


@pytest.mark.parametrize("rising", [True, False])
def test_a_delay_deck_crossed_but_one_step_short_of_settling_runs_again(run, monkeypatch, rising):
    calls = []
    monkeypatch.setattr(spice, "run", delay_ends([0.0361, 0.0359], calls, rising))
    arc = {"related_pin": "A", "output": "X"}
    delay.delay_run(run, "delay test", arc, rising, rising, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"])
    assert len(calls) == 2


def test_a_delay_deck_that_never_settles_stops_with_its_deck(run, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", delay_ends([0.0361], calls))
    arc = {"related_pin": "A", "output": "X"}
    with pytest.raises(CharacteriseError, match="doubled twice") as error:
        delay.delay_run(run, "delay test", arc, True, True, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"])
    assert len(calls) == 3 and str(calls[-1]) in str(error.value)


@pytest.mark.parametrize("message, tries", [("t_second was not measured", 3), ("ngspice exited with 1", 1)])
def test_window_is_lengthened_at_most_twice_and_only_for_a_missing_crossing(run, monkeypatch, message, tries):
    calls = []

    def fake(job):
        calls.append(job.name)
        raise spice.SpiceError(f"{job.deck_path}: {message}")

    monkeypatch.setattr(spice, "run", fake)
    arc = {"related_pin": "A", "output": "X"}
    with pytest.raises(spice.SpiceError, match=message):
        delay.delay_run(run, "delay test", arc, True, True, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"])
    assert len(calls) == tries


# pin decks cut short at a slow corner: X must end each window within 2 % of its swing (36 mV at 1.8 V)

def pin_runs(misses, calls):
    """A stand-in for spice.run whose X ends its windows `misses[n]` volts from its level on the n-th run
    (the last entry for every later run); records each run's deck path and window ends."""
    def fake(job):
        calls.append((job.deck_path, [float(line.split()[2]) for line in job.deck.splitlines()
                                      if line.startswith("tran ")]))
        miss = misses[min(len(calls), len(misses)) - 1]
        values = []
        for index in range(job.points):
            # capacitance decks of A with SLEEP=0: X rises on point 0 and falls on point 1
            level = 1 if index == 0 else 0
            values.append({"q_in": 1.8e-15, "end_X": 1.8 - miss if level else miss, "lo_X": 0.0, "hi_X": 1.8})
        return values
    return fake


def capacitance_task(run, side):
    run.arcs = [ARC]
    return next(task for pin, state, task in capacitance.capacitance_jobs(run) if pin == "A" and state == {"SLEEP": side})


def test_a_pin_deck_one_step_short_runs_again_with_a_longer_window(run, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", pin_runs([0.0361, 0.0359], calls))
    values = capacitance_task(run, 0).execute()
    assert len(values) == 2 and len(calls) == 2
    assert all(later > first for first, later in zip(calls[0][1], calls[1][1]))


def test_a_pin_deck_inside_its_band_runs_once(run, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", pin_runs([0.0359], calls))
    capacitance_task(run, 0).execute()
    assert len(calls) == 1


def test_a_pin_deck_that_never_settles_stops_with_its_deck_after_two_doublings(run, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", pin_runs([0.0361], calls))
    with pytest.raises(CharacteriseError, match="doubled twice") as error:
        capacitance_task(run, 0).execute()
    assert len(calls) == 3 and str(calls[-1][0]) in str(error.value)


def test_an_energy_deck_is_judged_against_the_level_its_quiet_output_holds(run, monkeypatch):
    # A=0 holds X at 0 while SLEEP toggles, so an X near 1.8 V at a window's end is not settled
    run.arcs = [ARC]
    task = next(task for pin, state, _, task in energy.energy_jobs(run) if pin == "SLEEP" and state == {"A": 0})
    runs = []

    def fake(job):
        runs.append(job.name)
        return [dict({key: 0.0 for key in job.keys}, window=1e-9, end_X=1.75, hi_X=1.8) for _ in range(job.points)]

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(CharacteriseError, match="from its level 0"):
        task.execute()
    assert len(runs) == 3


@pytest.mark.parametrize("value", ["nan", "garbled", "inf", ""])
def test_a_garbled_end_level_fails(value):
    text = f"scaline point=0 q_in=1.8e-15 end_X={value}\nscaline point=1 q_in=1.8e-15 end_X=0.0\n"
    with pytest.raises(spice.SpiceError, match="end_X"):
        spice.parse(text, "deck.sp", 2, ["q_in", "end_X"])


# output limits: the kit gives X of inputiso0p_1 max_capacitance 0.169383 pF and max_transition 1.505472 ns

def slew_entry(pin, edge, last_row):
    return {"related_pin": pin, "output": "X", "edge": edge, "index_1": [0.01, 1.5],
            "index_2": [0.0005, 0.0641533, 0.169383], "slew": [[0.02, 0.3, 0.7], list(last_row)]}


def test_only_tables_past_the_kit_limit_are_searched(run):
    run.result["timing"] = [slew_entry("A", "rise", [0.05, 0.6, 1.7]), slew_entry("A", "fall", [0.05, 0.4, 1.5])]
    tasks = delay.limit_tasks(run)
    assert [(output, entry["edge"]) for output, entry in tasks] == [("X", "rise")]
    entry = run.result["limits"]["X"]
    assert entry["kit_max_capacitance"] == 0.169383 and entry["max_transition"] == 1.505472
    assert [row["over"] for row in entry["at_kit"]] == [True, False]


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_searched_load_is_written_in_either_order(run, order):
    run.result["timing"] = [slew_entry("A", "rise", [0.05, 0.6, 1.7]), slew_entry("SLEEP", "rise", [0.05, 0.5, 1.9])]
    tasks = delay.limit_tasks(run)
    rows = [{"related_pin": "A", "edge": "rise", "load": 0.15}, {"related_pin": "SLEEP", "edge": "rise", "load": 0.13}]
    if order:
        tasks, rows = tasks[::-1], rows[::-1]
    delay.apply_limits(run, tasks, rows)
    assert run.result["limits"]["X"]["max_capacitance"] == 0.13


def test_a_written_limit_that_the_tables_still_pass_stops_the_cell(run):
    run.result["timing"] = [slew_entry("A", "rise", [0.05, 0.6, 1.7])]
    tasks = delay.limit_tasks(run)
    with pytest.raises(CharacteriseError, match="still passes max_transition"):
        delay.apply_limits(run, tasks, [{"related_pin": "A", "edge": "rise", "load": 0.168}])


def test_an_output_is_judged_on_the_rail_levels_that_its_deck_applied(run, monkeypatch):
    # a deck whose output rail stands at 1.4 V settles at 1.4 V, whatever the corner says
    calls = []

    def fake(job):
        calls.append(job.name)
        return [{"delay": 1.0, "end_X": 1.399, "lo_X": 0.0, "hi_X": 1.4}]

    monkeypatch.setattr(spice, "run", fake)
    arc = {"related_pin": "A", "output": "X"}
    delay.delay_run(run, "delay test", arc, True, True, {"SLEEP": 0}, [(0.122474, 0.01)], None, ["delay"])
    assert len(calls) == 1


def test_every_pin_task_runs_the_deck_of_its_own_pin_and_state(run, monkeypatch):
    run.arcs = [ARC]
    titles = []

    def fake(job):
        titles.append(job.deck.splitlines()[0])
        return [{key: 0.0 for key in job.keys} | {"window": 1e-9} for _ in range(job.points)]

    # every window counts as settled here, so each task runs its deck once
    monkeypatch.setattr(spice, "run", fake)
    monkeypatch.setattr("scaline.procedures.cell.unsettled", lambda values, finals, band: [])
    tasks = [("capacitance by charge over swing", pin, state, task)
             for pin, state, task in capacitance.capacitance_jobs(run)]
    tasks += [("internal energy with the outputs held", pin, state, task)
              for pin, state, _, task in energy.energy_jobs(run)]
    expected = []
    for kind, pin, state, task in tasks:
        expected.append(f"{kind} (transient): {CELL} {pin} "
                        + " ".join(f"{name}={bit}" for name, bit in state.items()) + " at")
        task.execute()
    assert len(expected) == 6 and len(titles) == 6
    assert all(text in title for text, title in zip(expected, titles))


# a pass dealt over several decks

def test_a_sliced_pass_whose_one_slice_has_not_settled_runs_every_slice_again(run, monkeypatch):
    # four points of 5 s each make four slices in an idle pool of four slots
    calls = []

    def fake(job):
        calls.append(job.name)
        late = job.name.endswith("run part2")
        return [{"delay": 1.0 + 0.5 * ("window" in job.name), "end_X": 1.7 if late else 1.8, "lo_X": 0.0,
                 "hi_X": 1.8} for _ in range(job.points)]

    monkeypatch.setattr(spice, "run", fake)
    run.pool = pools.Pool(4)
    run.point_seconds = 5.0
    arc = {"related_pin": "A", "output": "X"}
    points = [(0.122474, load) for load in (0.001, 0.002, 0.004, 0.008)]
    try:
        values, scale = delay.delay_run(run, "delay run", arc, True, True, {"SLEEP": 0}, points, None, ["delay"])
    finally:
        run.pool.close()
    assert scale == 2
    assert sorted(calls) == sorted([f"lpflow_inputiso0p_1 delay run part{number}" for number in range(1, 5)]
                                   + [f"lpflow_inputiso0p_1 delay run window x2 part{number}"
                                      for number in range(1, 5)])
    assert [value["delay"] for value in values] == [1.5] * 4


def test_a_sliced_pass_puts_every_point_back_in_its_place(run, monkeypatch):
    names = []

    def fake(job):
        names.append(job.name)
        loads = [float(line.split()[-1]) for line in job.deck.splitlines() if line.startswith("alter c_x")]
        return [{"delay": load, "end_X": 1.8, "lo_X": 0.0, "hi_X": 1.8} for load in loads]

    monkeypatch.setattr(spice, "run", fake)
    run.pool = pools.Pool(3)
    run.point_seconds = 5.0
    arc = {"related_pin": "A", "output": "X"}
    loads = [0.001, 0.002, 0.004, 0.008, 0.016]
    try:
        values, _ = delay.delay_run(run, "delay run", arc, True, True, {"SLEEP": 0},
                                  [(0.122474, load) for load in loads], None, ["delay"])
    finally:
        run.pool.close()
    assert [value["delay"] for value in values] == pytest.approx([load * 1e-12 for load in loads])
    assert sorted(names) == [f"lpflow_inputiso0p_1 delay run part{number}" for number in range(1, 4)]


def test_points_with_a_recorded_window_start_there_and_every_point_records_its_window(run, monkeypatch):
    starts = []

    def fake(job):
        starts.append((job.name, job.points))
        stop = float(job.deck.split("\ntran ")[1].split()[1])
        return [{"delay": stop, "t_first": 0.0, "t_second": 1e-10, "begin_level": 0.0, "window": 1e-9,
                 "q_VPWR": 0.0, "q_VGND": 0.0,
                 "q_VPB": 0.0, "q_VNB": 0.0, "end_X": 1.8, "lo_X": 0.0, "hi_X": 1.8} for _ in range(job.points)]

    monkeypatch.setattr(spice, "run", fake)
    arc = dict(ARC, side_states=[{"SLEEP": 0}])
    points = [(0.01, 0.0005), (0.1, 0.01), (1.5, 0.1)]
    record = {}
    values = delay.simulate_points(run, arc, True, [True], points, "grid", windows={0: {(0.1, 0.01): 2}}, record=record)
    assert sorted(starts) == [("lpflow_inputiso0p_1 delay A-X rise 0 r grid", 2),
                              ("lpflow_inputiso0p_1 delay A-X rise 0 r grid from x2 window x2", 1)]
    assert record == {0: {(0.01, 0.0005): 1, (0.1, 0.01): 2, (1.5, 0.1): 1}}
    whole = delay.simulate_points(run, arc, True, [True], points[1:2], "whole")
    assert values[1]["delay"] > whole[0]["delay"]
