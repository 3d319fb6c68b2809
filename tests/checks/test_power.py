import math
import re
import sys
from pathlib import Path

import pytest

from scaline import cards, logic, plan, spice
from scaline.checks import power
from scaline.checks.power import CheckError

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def row(library, simulated, bound=1e-16, what="figure"):
    return {"what": what, "library": library, "simulated": simulated, "bound": bound}


# judgement

def test_value_just_inside_and_just_past_the_bound():
    inside, past = row(2.0e-15 + 0.99e-16, 2.0e-15), row(2.0e-15 - 1.01e-16, 2.0e-15)
    power.judge([inside, past])
    assert inside["pass"] and not past["pass"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_miss_in_either_order(order):
    rows = [row(1.5e-16, 0.0, what="small"), row(-3.0e-16, 0.0, what="large")]
    worst = power.judge([rows[index] for index in order])
    assert worst["what"] == "large" and worst["share"] == pytest.approx(3.0)


def test_worst_is_by_share_of_each_bound():
    rows = [row(5e-13, 0.0, bound=1e-12, what="leakage"), row(2e-16, 0.0, bound=1e-16, what="energy")]
    assert power.judge(rows)["what"] == "energy"
    assert power.judge(rows[::-1])["what"] == "energy"


@pytest.mark.parametrize("bad", [
    row(None, 1e-15), row(1e-15, math.nan), row("1e-15", 1e-15), row(1e-15, 1e-15, bound=0.0),
    row(1e-15, 1e-15, bound=None),
])
def test_missing_or_garbled_value_fails(bad):
    with pytest.raises(CheckError):
        power.judge([bad])


def test_nothing_checked_fails():
    with pytest.raises(CheckError, match="nothing"):
        power.judge([])


# the rule from the noise floor to a bound

def test_bound_rule():
    assert power.bound_from({"a": (1.0e-16, "x"), "b": (1.44e-16, "y")}) == pytest.approx(4.4e-16)
    assert power.bound_from({"b": (1.44e-16, "y"), "a": (1.0e-16, "x")}) == pytest.approx(4.4e-16)
    assert power.bound_from({"a": (5.47e-13, "x")}) == pytest.approx(1.7e-12)
    with pytest.raises(CheckError):
        power.bound_from({"a": (0.0, "x")})


def test_every_class_has_positive_bounds():
    for kind, entry in power.BOUNDS.items():
        assert entry["leakage"] > 0 and entry["energy"] > 0, kind


def test_unfixed_bound_stops_the_check(tmp_path):
    bounds = {kind: dict(entry) for kind, entry in power.BOUNDS.items()}
    bounds["isolation latch"]["energy"] = None
    with pytest.raises(CheckError, match="no energy bound is fixed for the isolation latch class"):
        power.check_all(tmp_path, ROOT / "cells", None, 1, bounds=bounds)


# reading

def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        power.read_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SAMPLE.read_text()[:5000])
    with pytest.raises(CheckError, match="cannot be read"):
        power.read_library(garbled)
    with pytest.raises(CheckError, match="no library"):
        power.libraries(tmp_path)


def test_sample_library_is_read():
    library = power.read_library(SAMPLE)
    assert library["voltage_map"]["VPWR"] == pytest.approx(1.8)
    cell = library["cells"][ISO0]
    assert {entry["rail"] for entry in cell["leakage"]} == {"VPWR", "VPB"}
    assert len(cell["leakage"]) == 8
    energy = [(entry["related_pin"], entry["edge"], entry["when"]) for entry in cell["energy"]]
    assert energy == [("A", "rise", "!SLEEP"), ("A", "fall", "!SLEEP"), ("SLEEP", "rise", "A"), ("SLEEP", "fall", "A")]


def test_an_entry_moves_anywhere_in_its_own_table():
    library = power.read_library(SAMPLE)
    entry = library["cells"][ISO0]["energy"][0]
    table = entry["table"]
    middle = power.entry_at(entry, len(table["slews"]) // 2, len(table["loads"]) // 2)
    assert (middle["slew"], middle["load"], middle["joules"]) == (entry["slew"], entry["load"], entry["joules"])
    far = power.entry_at(entry, -1, -1)
    assert far["slew"] == pytest.approx(1.5e-9) and far["load"] == table["loads"][-1]
    assert far["joules"] == table["joules"][-1][-1] != table["joules"][-1][-2] != table["joules"][-2][-1]
    assert far["related_pin"] == entry["related_pin"] and far["edge"] == entry["edge"]


def test_state_of_a_when():
    assert power.state_of("!D&SLEEP_B&Q", ["D", "SLEEP_B", "Q"]) == {"D": 0, "SLEEP_B": 1, "Q": 1}
    with pytest.raises(CheckError, match="no pin"):
        power.state_of("A&!NOPIN", ["A", "SLEEP"])


# cases

def test_energy_cases_of_an_enable_arc():
    card = cards.load(plan.ROOT / "cells", ISO0)
    entry = {"related_pin": "SLEEP", "output": "X", "edge": "rise", "when": "A", "sense": "negative_unate",
             "slew": 1e-10, "load": 1e-15}
    from scaline import logic
    cases = power.energy_cases(card, entry, logic.Expression("A & !SLEEP"))
    assert [(case["state"], case["rising"]) for case in cases] == [({"A": 1}, False)]


def test_energy_cases_of_the_latch_enable():
    card = cards.load(plan.ROOT / "cells", LATCH)
    for edge, data, stored in (("rise", 1, 0), ("fall", 0, 1)):
        entry = {"related_pin": "SLEEP_B", "output": "Q", "edge": edge, "when": None, "sense": "non_unate",
                 "slew": 1e-10, "load": 1e-15}
        cases = power.energy_cases(card, entry, None)
        assert [(case["state"], case["rising"], case["stored"]) for case in cases] == [({"D": data}, True, stored)]


# the energy arithmetic

def test_energy_of_a_rising_and_a_falling_output():
    library = {"voltage_map": {"VPWR": 1.8, "VGND": 0.0}}
    cell = {"pg": {"VPWR": "VPWR", "VGND": "VGND"}, "pins": {"X": {"power": "VPWR", "ground": "VGND"}}}
    # 20 fC out of VPWR over the window, 1 pW quiet power over 2 ns, 5 fF of load that X takes from
    # 1 mV to 1.8 V
    measured = {"window": 2e-9, "q_VPWR": -2e-14, "quiet_VPWR": -1e-12 * power.QUIET / 1.8, "q_VGND": 1e-14,
                "quiet_VGND": 0.0, "out_begin": 0.001, "out_end": 1.8}
    case = {"output": "X", "load": 5e-15, "output_rising": True}
    rising = power.energy_of(measured, library, cell, None, case)
    assert rising == pytest.approx(1.8 * 2e-14 - 1e-12 * 2e-9 - 5e-15 * 1.799 * 1.8)
    falling = power.energy_of(measured, library, cell, None, dict(case, output_rising=False))
    assert falling == pytest.approx(1.8 * 2e-14 - 1e-12 * 2e-9)


def test_a_window_that_ends_before_the_load_has_its_charge_subtracts_only_what_the_load_received():
    # the tap_1 entry at tt_025C_1v80: X 2.07 mV short of 1.8 V on 0.128184 pF when the window
    # ends; the charge that the load still needs is neither supplied nor subtracted
    library = {"voltage_map": {"VPWR": 1.8, "VGND": 0.0}}
    cell = {"pg": {"VPWR": "VPWR", "VGND": "VGND"}, "pins": {"X": {"power": "VPWR", "ground": "VGND"}}}
    load = 0.128184e-12
    settled = {"window": 2e-9, "q_VPWR": -3e-13, "quiet_VPWR": 0.0, "q_VGND": 0.0, "quiet_VGND": 0.0,
               "out_begin": 0.0, "out_end": 1.8}
    short = dict(settled, q_VPWR=settled["q_VPWR"] + load * 2.07e-3, out_end=1.8 - 2.07e-3)
    case = {"output": "X", "load": load, "output_rising": True}
    assert power.energy_of(short, library, cell, None, case) == pytest.approx(
        power.energy_of(settled, library, cell, None, case), abs=1e-20)
    # subtracting the whole C VPWR squared would have made it 0.128184 pF * 2.07 mV * 1.8 V low
    assert -settled["q_VPWR"] * 1.8 - load * 1.8 * 1.8 - power.energy_of(settled, library, cell, None, case) == 0


# a library whose energy tables are missing or garbled

def planted(tmp_path, old, new, count=1):
    text = SAMPLE.read_text()
    assert text.count(old) >= count
    path = tmp_path / SAMPLE.name
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_energy_tables_fail(tmp_path):
    text = SAMPLE.read_text()
    start = text.index("internal_power () {\n                related_pin : \"D\";")
    end = text.index("timing () {", start)
    path = tmp_path / SAMPLE.name
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CheckError, match="the arc from D has no rise_power and fall_power"):
        power.read_library(path)


def test_table_of_the_wrong_shape_fails(tmp_path):
    path = planted(tmp_path, 'power_lut_template ("energy_8x7") {\n        variable_1 : "input_transition_time";\n'
                             '        variable_2 : "total_output_net_capacitance";',
                   'power_lut_template ("energy_8x7") {\n        variable_1 : "total_output_net_capacitance";\n'
                   '        variable_2 : "input_transition_time";')
    with pytest.raises(CheckError, match="not input_transition_time and total_output_net_capacitance"):
        power.read_library(path)


# the energy deck of a cell

def sample_jobs(root, tmp_path):
    return power.library_jobs(SAMPLE, tmp_path, "plain", root, ROOT / "cells", tmp_path / "run")


def cases_of(library, cell_name):
    card = cards.load(ROOT / "cells", cell_name)
    cases = []
    for entry in library["cells"][cell_name]["energy"]:
        function = None if card.latch else logic.Expression(card.functions[entry["output"]])
        cases += power.energy_cases(card, entry, function)
    return card, cases


def test_a_window_scale_multiplies_the_settling_part_alone():
    library = power.read_library(SAMPLE)
    card, cases = cases_of(library, ISO0)
    cell = library["cells"][ISO0]
    found, start, stop = power.waveforms(card, library, cell, cases[0])
    doubled, start_doubled, stop_doubled = power.waveforms(card, library, cell, cases[0], 2)
    edge_end = found[cases[0]["related_pin"]][-1][0]
    assert doubled == found and start_doubled == start
    assert stop - edge_end == pytest.approx(power.SETTLE + power.SETTLE_PER_FARAD * cases[0]["load"])
    assert stop_doubled - edge_end == pytest.approx(2 * (stop - edge_end))


@pytest.mark.parametrize("cell_name", [ISO0, LATCH])
def test_one_energy_deck_holds_every_case_once_in_order(root, tmp_path, cell_name):
    library, jobs, _ = sample_jobs(root, tmp_path)
    short = cell_name.removeprefix("sky130_fd_sc_hd__")
    energy = [job for job in jobs if job.name.startswith(short) and "leakage" not in job.name]
    assert [job.name for job in energy] == [f"{short} energy check"]
    job = energy[0]
    card, cases = cases_of(library, cell_name)
    cell = library["cells"][cell_name]
    assert job.points == len(cases) == len(cell["energy"])

    # one source an input and one load, each altered by every case
    netlist_part, control = job.deck.split(".control\n")
    for pin in card.inputs:
        assert netlist_part.count(f"v_{pin.lower()}_in {pin.lower()} 0 pwl(") == 1
    assert netlist_part.count(f"c_load {card.outputs[0].lower()} 0 ") == 1
    blocks = control.split("destroy all\n")
    assert blocks[-1] == "quit\n.endc\n.end\n"
    assert len(blocks) - 1 == len(cases)

    starts = set()
    for index, (block, case) in enumerate(zip(blocks, cases)):
        found, start, stop = power.waveforms(card, library, cell, case)
        alters = [line for line in block.splitlines() if line.startswith("alter")]
        assert alters == [f"alter @v_{pin.lower()}_in[pwl] = [ {power.pwl_values(points, stop + 1e-9)} ]"
                          for pin, points in found.items()] + [f"alter c_load = {case['load']:.6g}"]
        step = min((stop - start) * power.energy_settings()["step_share"], power.MAX_STEP)
        assert f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n" in block
        # the charge ends where the output is read, and the output is read where the edge starts too
        assert f"integ i(v_vpwr) from={start:.6g} to={stop - 2 * step:.6g}" in block
        assert f"find v({card.outputs[0].lower()}) at={stop - 2 * step:.6g}" in block
        assert f"find v({card.outputs[0].lower()}) at={start:.6g}" in block
        assert re.findall(r"scaline point=(\d+)", block) == [str(index)]
        starts.add(f"{start:.6g}")
    if card.latch:
        # the prelude of a closed latch's edge gives those cases a window of their own
        assert len(starts) > 1


FAKE_NGSPICE = """#!{python}
import re, sys
for line in open(sys.argv[-1]):
    found = re.match(r'echo "(scaline point=(\\d+) .*)"', line)
    if found and found.group(2) != "{dropped}":
        print(re.sub(r"\\$&\\w+", "1e-15", found.group(1)))
"""


def test_a_case_without_a_result_fails_naming_the_deck(root, tmp_path):
    library, jobs, readers = sample_jobs(root, tmp_path)
    job = next(job for job in jobs if job.name == "lpflow_inputiso0p_1 energy check")
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, dropped=2))
    fake.chmod(0o755)
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job, ngspice=str(fake))
    assert str(job.deck_path) in str(error.value)
    assert "no result for points [2]" in str(error.value)

    # the reader refuses a short list as well
    reader = next(reader for reader in readers if reader[0] == "energy" and reader[1].name == ISO0)
    point = {key: 0.0 for key in job.keys}
    with pytest.raises(CheckError, match=re.escape(f"{job.deck_path}: 3 results for 4 energy cases")):
        power.rows_from(library, [reader], [[point] * 3], power.BOUNDS)


def test_each_case_is_read_from_its_own_point(root, tmp_path):
    library, jobs, readers = sample_jobs(root, tmp_path)
    card, cases = cases_of(library, LATCH)
    cell = library["cells"][LATCH]
    reader = next(reader for reader in readers if reader[0] == "energy" and reader[1].name == LATCH)
    rail = power.volts_of(library, cell, "Q")
    points = []
    for index, case in enumerate(cases):
        point = {f"{prefix}_{pg}": 0.0 for pg in cell["pg"] for prefix in ("q", "quiet")}
        point.update({"window": 2e-9, "out_begin": (not case["output_rising"]) * rail,
                      "out_end": case["output_rising"] * rail, "q_VPWR": -(index + 1) * 1e-14})
        points.append(point)
    rows = power.rows_from(library, [reader], [points], power.BOUNDS)
    assert len(rows) == len(cases) == len(cell["energy"])
    for index, (row, entry, case) in enumerate(zip(rows, cell["energy"], cases)):
        assert (case["related_pin"], case["output_rising"]) == (entry["related_pin"], entry["edge"] == "rise")
        assert row["what"].startswith(f"{LATCH} energy {entry['related_pin']}->Q {entry['edge']}")
        assert row["simulated"] == pytest.approx(power.energy_of(points[index], library, cell, card, case))


# simulated, on the committed sample

@pytest.mark.spice
def test_sample_passes_and_a_planted_miss_fails(ngspice, root, tmp_path):
    cells = ROOT / "cells"
    # the sample with the latch's first leakage value written twice as large
    library = power.read_library(SAMPLE)
    first = library["cells"][LATCH]["leakage"][0]
    assert first["watts"] > 2 * power.BOUNDS["isolation latch"]["leakage"]
    text = SAMPLE.read_text()
    start = text.index(f'cell ("{LATCH}")')
    value_at = text.index("value : ", text.index("leakage_power ()", start)) + len("value : ")
    end = text.index(";", value_at)
    written = float(text[value_at:end])
    build = tmp_path / "build"
    target = build / "lib" / "plain" / SAMPLE.name
    target.parent.mkdir(parents=True)
    target.write_text(text[:value_at] + f"{2 * written:.10g}" + text[end:])

    report, misses = power.check_all(build, cells, root, 2)
    assert [row["what"] for row in misses] == [f"{LATCH} leakage {first['when']} {first['rail']}"]
    assert misses[0]["library"] == pytest.approx(2 * first["watts"])
    assert "Misses: 1" in report
