import math
from pathlib import Path

import pytest

from scaline import cards, check, plan
from scaline.check import CheckError

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def row(library, simulated, bound=1e-16, what="figure"):
    return {"what": what, "library": library, "simulated": simulated, "bound": bound}


# judgement

def test_value_just_inside_and_just_past_the_bound():
    inside, past = row(2.0e-15 + 0.99e-16, 2.0e-15), row(2.0e-15 - 1.01e-16, 2.0e-15)
    check.judge([inside, past])
    assert inside["pass"] and not past["pass"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_miss_in_either_order(order):
    rows = [row(1.5e-16, 0.0, what="small"), row(-3.0e-16, 0.0, what="large")]
    worst = check.judge([rows[index] for index in order])
    assert worst["what"] == "large" and worst["share"] == pytest.approx(3.0)


def test_worst_is_by_share_of_each_bound():
    rows = [row(5e-13, 0.0, bound=1e-12, what="leakage"), row(2e-16, 0.0, bound=1e-16, what="energy")]
    assert check.judge(rows)["what"] == "energy"
    assert check.judge(rows[::-1])["what"] == "energy"


@pytest.mark.parametrize("bad", [
    row(None, 1e-15), row(1e-15, math.nan), row("1e-15", 1e-15), row(1e-15, 1e-15, bound=0.0),
    row(1e-15, 1e-15, bound=None),
])
def test_missing_or_garbled_value_fails(bad):
    with pytest.raises(CheckError):
        check.judge([bad])


def test_nothing_checked_fails():
    with pytest.raises(CheckError, match="nothing"):
        check.judge([])


# the rule from the noise floor to a bound

def test_bound_rule():
    assert check.bound_from({"a": (1.0e-16, "x"), "b": (1.44e-16, "y")}) == pytest.approx(4.4e-16)
    assert check.bound_from({"b": (1.44e-16, "y"), "a": (1.0e-16, "x")}) == pytest.approx(4.4e-16)
    assert check.bound_from({"a": (5.47e-13, "x")}) == pytest.approx(1.7e-12)
    with pytest.raises(CheckError):
        check.bound_from({"a": (0.0, "x")})


def test_every_class_has_positive_bounds():
    for kind, entry in check.BOUNDS.items():
        assert entry["leakage"] > 0 and entry["energy"] > 0, kind


def test_unfixed_bound_stops_the_check(tmp_path):
    bounds = {kind: dict(entry) for kind, entry in check.BOUNDS.items()}
    bounds["isolation latch"]["energy"] = None
    with pytest.raises(CheckError, match="no energy bound is fixed for the isolation latch class"):
        check.check_all(tmp_path, ROOT / "cells", None, 1, bounds=bounds)


# reading

def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        check.read_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SAMPLE.read_text()[:5000])
    with pytest.raises(CheckError, match="cannot be read"):
        check.read_library(garbled)
    with pytest.raises(CheckError, match="no library"):
        check.libraries(tmp_path)


def test_sample_library_is_read():
    library = check.read_library(SAMPLE)
    assert library["voltage_map"]["VPWR"] == pytest.approx(1.8)
    cell = library["cells"][ISO0]
    assert {entry["rail"] for entry in cell["leakage"]} == {"VPWR", "VPB"}
    assert len(cell["leakage"]) == 8
    energy = [(entry["related_pin"], entry["edge"], entry["when"]) for entry in cell["energy"]]
    assert energy == [("A", "rise", "!SLEEP"), ("A", "fall", "!SLEEP"), ("SLEEP", "rise", "A"), ("SLEEP", "fall", "A")]


def test_state_of_a_when():
    assert check.state_of("!D&SLEEP_B&Q", ["D", "SLEEP_B", "Q"]) == {"D": 0, "SLEEP_B": 1, "Q": 1}
    with pytest.raises(CheckError, match="no pin"):
        check.state_of("A&!NOPIN", ["A", "SLEEP"])


# cases

def test_energy_cases_of_an_enable_arc():
    card = cards.load(plan.ROOT / "cells", ISO0)
    entry = {"related_pin": "SLEEP", "output": "X", "edge": "rise", "when": "A", "sense": "negative_unate",
             "slew": 1e-10, "load": 1e-15}
    from scaline import logic
    cases = check.energy_cases(card, entry, logic.Expression("A & !SLEEP"))
    assert [(case["state"], case["rising"]) for case in cases] == [({"A": 1}, False)]


def test_energy_cases_of_the_latch_enable():
    card = cards.load(plan.ROOT / "cells", LATCH)
    for edge, data, stored in (("rise", 1, 0), ("fall", 0, 1)):
        entry = {"related_pin": "SLEEP_B", "output": "Q", "edge": edge, "when": None, "sense": "non_unate",
                 "slew": 1e-10, "load": 1e-15}
        cases = check.energy_cases(card, entry, None)
        assert [(case["state"], case["rising"], case["stored"]) for case in cases] == [({"D": data}, True, stored)]


# simulated, on the committed sample

@pytest.mark.spice
def test_sample_passes_and_a_planted_miss_fails(ngspice, root, tmp_path):
    cells = ROOT / "cells"
    library, jobs, readers = check.library_jobs(SAMPLE, tmp_path / "build", "plain", root, cells, tmp_path / "run")
    from scaline import spice
    rows = check.rows_from(library, readers, spice.run_all(jobs, 2, "check", None), check.BOUNDS)
    assert check.judge(rows)["share"] <= 1.0
    assert all(row["pass"] for row in rows)

    # the same values with one leakage of the latch written twice as large
    target = next(row for row in rows if row["cell"] == LATCH and row["kind"] == "leakage")
    planted = dict(target, library=2 * target["library"])
    worst = check.judge([dict(item) for item in rows if item is not target] + [planted])
    assert worst["what"] == target["what"] and not worst["pass"]
