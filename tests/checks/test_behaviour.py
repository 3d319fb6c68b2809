import pytest

from scaline.checks import behaviour
from scaline.checks.behaviour import BehaviourError
from scaline.logic import Expression

GATE = {"cell": "gate", "inputs": ["A", "SLEEP"], "outputs": ["X"],
        "pg": {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"},
        "functions": {"X": "A & !SLEEP"}, "power_down": {"X": "(!VPWR+VGND)"}, "latch": None}
LATCH = {"cell": "latch", "inputs": ["D", "SLEEP_B"], "outputs": ["Q"],
         "pg": {"VPWR": "primary_power", "VGND": "primary_ground"},
         "functions": {"Q": "IQ"}, "power_down": {"Q": "(!VPWR+VGND)"},
         "latch": {"enable": "SLEEP_B", "data_in": "D"}}
GOOD = {"VPWR": "1", "VGND": "0", "VPB": "1", "VNB": "0"}


# what the cell should do

@pytest.mark.parametrize("levels, level", [
    ({"A": "1", "SLEEP": "0"}, "1"), ({"A": "x", "SLEEP": "1"}, "0"), ({"A": "z", "SLEEP": "1"}, "0"),
    ({"A": "x", "SLEEP": "0"}, "x"), ({"A": "1", "SLEEP": "z"}, "x"), ({"A": "0", "SLEEP": "z"}, "0")])
def test_settled_level_over_every_completion(levels, level):
    assert behaviour.settled(Expression("A & !SLEEP"), levels) == level


def test_settled_level_of_a_missing_or_garbled_input_fails():
    with pytest.raises(BehaviourError, match="no level for SLEEP"):
        behaviour.settled(Expression("A & !SLEEP"), {"A": "1"})
    with pytest.raises(BehaviourError, match="no level for A"):
        behaviour.settled(Expression("A & !SLEEP"), {"A": "2", "SLEEP": "0"})


@pytest.mark.parametrize("rails, on", [
    (GOOD, True), (dict(GOOD, VPWR="0"), False), (dict(GOOD, VGND="1"), False), (dict(GOOD, VPWR="x"), False),
    (dict(GOOD, VGND="z"), False), (dict(GOOD, VPB="0"), True), (dict(GOOD, VNB="x"), True)])
def test_powered_while_the_power_down_function_is_false_and_its_rails_known(rails, on):
    assert behaviour.powered(Expression("(!VPWR+VGND)"), rails) is on


def latch_levels(steps):
    reference = behaviour.Reference(LATCH)
    return [reference.step(inputs, rails)["Q"] for inputs, rails in steps]


def test_latch_reference_follows_holds_and_goes_to_x_on_an_unknown_enable():
    good = {"VPWR": "1", "VGND": "0"}
    steps = [({"D": "1", "SLEEP_B": "1"}, good), ({"D": "1", "SLEEP_B": "0"}, good), ({"D": "0", "SLEEP_B": "0"}, good),
             ({"D": "1", "SLEEP_B": "x"}, good), ({"D": "0", "SLEEP_B": "x"}, good), ({"D": "z", "SLEEP_B": "1"}, good),
             ({"D": "0", "SLEEP_B": "1"}, good)]
    assert latch_levels(steps) == ["1", "1", "1", "1", "x", "x", "0"]


def test_latch_reference_loses_its_level_while_powered_down():
    good, down = {"VPWR": "1", "VGND": "0"}, {"VPWR": "0", "VGND": "0"}
    steps = [({"D": "1", "SLEEP_B": "1"}, good), ({"D": "1", "SLEEP_B": "0"}, good), ({"D": "1", "SLEEP_B": "0"}, down),
             ({"D": "1", "SLEEP_B": "0"}, good), ({"D": "1", "SLEEP_B": "1"}, good)]
    assert latch_levels(steps) == ["1", "1", "x", "x", "1"]


def test_latch_with_an_active_low_enable():
    facts = dict(LATCH, latch={"enable": "!G", "data_in": "D"}, inputs=["D", "G"])
    assert behaviour.latch_pins(facts) == ("G", "0", "D")
    reference = behaviour.Reference(facts)
    good = {"VPWR": "1", "VGND": "0"}
    assert [reference.step(inputs, good)["Q"] for inputs in ({"D": "1", "G": "0"}, {"D": "0", "G": "1"})] == ["1", "1"]
    with pytest.raises(BehaviourError, match="not an input"):
        behaviour.latch_pins(dict(facts, latch={"enable": "A & G", "data_in": "D"}))


def test_facts_refuse_a_missing_power_down_function_or_one_that_names_a_signal():
    entry = {"pins": {"A": {"direction": "input"}, "X": {"direction": "output", "function": "A"}},
             "pg": {"VPWR": "primary_power", "VGND": "primary_ground"}, "latch": None}
    with pytest.raises(BehaviourError, match="no power_down_function"):
        behaviour.facts_of("gate", entry, ["X", "A", "VPWR", "VGND"])
    entry["pins"]["X"]["power_down_function"] = "(!VPWR+A)"
    with pytest.raises(BehaviourError, match="no pg pin"):
        behaviour.facts_of("gate", entry, ["X", "A", "VPWR", "VGND"])
    entry["pins"]["X"]["power_down_function"] = "(!VPWR+VGND"
    with pytest.raises(BehaviourError, match="parentheses"):
        behaviour.facts_of("gate", entry, ["X", "A", "VPWR", "VGND"])


def test_power_steps_turn_every_rail_off_and_unknown_in_turn():
    steps = behaviour.expect(GATE, behaviour.power_steps(GATE))
    changed = {(pin, level) for step in steps for pin, level in step["rails"].items() if level != GOOD[pin]}
    assert changed == {(pin, level) for pin in GOOD for level in ("x", "z", "1" if pin in ("VGND", "VNB") else "0")}
    for step in steps:
        down = step["rails"]["VPWR"] != "1" or step["rails"]["VGND"] != "0"
        wanted = "x" if down else behaviour.settled(Expression("A & !SLEEP"), step["inputs"])
        assert step["expected"]["X"] == wanted, step


# judgement

def step(inputs, expected, rails=GOOD):
    return {"inputs": inputs, "rails": rails, "check": True, "expected": {"X": expected}}


def verdicts(steps, levels):
    return [row["verdict"] for row in behaviour.judge(steps, {number: {"X": level} for number, level in
                                                             enumerate(levels)}, ["X"])]


def test_judge_just_inside_and_just_past():
    known, unknown = {"A": "1", "SLEEP": "0"}, {"A": "x", "SLEEP": "0"}
    steps = [step(known, "1"), step(known, "1"), step(unknown, "1"), step(unknown, "x"), step(unknown, "x"),
             step(known, "x", dict(GOOD, VPWR="0")), step(known, "x", dict(GOOD, VPWR="x"))]
    # x where the level is known is pessimistic only with an input or rail unknown, and z never passes
    assert verdicts(steps, ["1", "x", "x", "x", "z", "1", "x"]) == \
        ["pass", "miss", "pessimistic", "pass", "miss", "miss", "pass"]
    # unequal levels in both orders
    assert verdicts([step(known, "1"), step(known, "0")], ["0", "1"]) == ["miss", "miss"]
    assert verdicts([step(known, "0"), step(known, "1")], ["0", "1"]) == ["pass", "pass"]


def test_judge_refuses_a_missing_or_garbled_level():
    with pytest.raises(BehaviourError, match="no output levels"):
        behaviour.judge([step({"A": "1", "SLEEP": "0"}, "1")], {}, ["X"])
    with pytest.raises(BehaviourError, match="cannot be judged"):
        behaviour.judge([step({"A": "1", "SLEEP": "0"}, "1")], {0: {"X": "H"}}, ["X"])
    with pytest.raises(BehaviourError, match="no step"):
        behaviour.judge([], {}, ["X"])


def test_bench_lines_must_give_every_checked_step_and_nothing_else():
    steps = [step({"A": "1", "SLEEP": "0"}, "1"), dict(step({"A": "0", "SLEEP": "0"}, "0"), check=False),
             step({"A": "1", "SLEEP": "1"}, "0")]
    assert behaviour.read_levels(["step=0 X=1", "step=2 X=X"], steps, ["X"], "bench") == {0: {"X": "1"},
                                                                                           2: {"X": "x"}}
    for said in (["step=0 X=1"], ["step=0 X=1", "step=2 Y=0"], ["step=0 X=1", "step=2 X=5"],
                 ["step=0 X=1", "step=2"], ["step=0 X=1", "steps=2 X=0"]):
        with pytest.raises(BehaviourError):
            behaviour.read_levels(said, steps, ["X"], "bench")


# Icarus and Yosys on a small model of our own

BUFFER = """`timescale 1ns / 1ps
module gate (X, A, SLEEP);
    output X;
    input A;
    input SLEEP;
    assign X = A & ~SLEEP;
endmodule
"""


def test_a_model_without_power_pins_fails_the_power_check_on_its_levels(tmp_path):
    model = tmp_path / "gate.v"
    model.write_text(BUFFER.replace("module gate (X, A, SLEEP);",
                                    "module gate (X, A, SLEEP\n`ifdef USE_POWER_PINS\n, VPWR, VGND, VPB, VNB\n`endif\n);")
                     .replace("    input SLEEP;", "    input SLEEP;\n`ifdef USE_POWER_PINS\n"
                              "    input VPWR, VGND, VPB, VNB;\n`endif"))
    rows = behaviour.run_check(model, GATE, "power", tmp_path / "power")
    missed = [row for row in rows if row["verdict"] == "miss"]
    assert missed and all(row["expected"] == "x" and row["got"] in "01" for row in missed)
    assert {pin for row in missed for pin, level in row["rails"].items() if level != GOOD[pin]} == {"VPWR", "VGND"}
    rows = behaviour.run_check(model, GATE, "x", tmp_path / "x")
    assert all(row["verdict"] == "pass" for row in rows)


def test_a_proof_against_a_wrong_function_fails_on_the_value(tmp_path):
    library = tmp_path / "gate.lib"
    library.write_text('library (test) {\n  cell (gate) {\n    pin (A) { direction : input; }\n'
                       '    pin (SLEEP) { direction : input; }\n'
                       '    pin (X) { direction : output; function : "A | SLEEP"; }\n  }\n}\n')
    model = tmp_path / "gate.v"
    model.write_text(BUFFER)
    misses = behaviour.yosys_reads(model, library, GATE, tmp_path / "reads")
    assert misses == ["not proven equal to the Liberty function (Found 1 unproven $equiv cells)"]
    library.write_text(library.read_text().replace("A | SLEEP", "A & !SLEEP"))
    assert behaviour.yosys_reads(model, library, GATE, tmp_path / "reads") == []
    model.write_text(BUFFER.replace("assign X = A & ~SLEEP;", "assign X = 1'bx;"))
    assert "X is driven by a constant" in behaviour.yosys_reads(model, library, GATE, tmp_path / "reads")
