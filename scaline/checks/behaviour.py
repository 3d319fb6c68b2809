"""Icarus and Yosys runs of the Verilog models: the testbench runner, the power and x checks, and the FUNCTIONAL proof."""

import itertools
import json
import re
import shutil
import subprocess
from pathlib import Path

from ..logic import Expression, LogicError
from ..plan import GROUND_TYPES
from ..views.verilog import TIMESCALE
from .yosys import complaints as yosys_complaints

SETTLE = 20                # ns between testbench steps
TIMEOUT = 120              # s for one tool run
LEVELS = ("0", "1", "x", "z")
# Icarus parses timing checks but does not run them; this is the one line it may print
ICARUS_ALLOWED = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.$")
PROVEN = "Equivalence successfully proven!"
# Yosys counts its warnings again at the end; each one is judged on its own line
_TALLY = re.compile(r"^Warnings: \d+ unique messages?, \d+ total$")


class BehaviourError(Exception):
    pass


def tool(name):
    if shutil.which(name) is None:
        raise BehaviourError(f"{name} is not on PATH")


def complaints(text):
    """Every warning or error line of a Yosys log, less its closing tally."""
    return [line for line in yosys_complaints(text) if not _TALLY.match(line)]


# Icarus

def run_bench(model_path, bench_text, folder, defines=()):
    """Compile and run one testbench; returns the words after `scaline` of every line it printed.

    Any other line, a compiler message other than the timing-check warning, or a bench that does not
    reach `scaline done` fails.
    """
    tool("iverilog")
    tool("vvp")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "testbench.v"
    bench.write_text(bench_text)
    command = ["iverilog", "-g2005", "-gspecify", *[f"-D{name}" for name in defines], "-o", str(folder / "sim.vvp"),
               str(model_path), str(bench)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BehaviourError(f"iverilog on {model_path} timed out after {TIMEOUT} s") from error
    said = [line.strip() for line in (compiled.stdout + compiled.stderr).splitlines() if line.strip()]
    unexpected = [line for line in said if not ICARUS_ALLOWED.match(line)]
    if compiled.returncode != 0 or unexpected:
        raise BehaviourError(f"iverilog on {model_path}:\n" + "\n".join(said))
    try:
        ran = subprocess.run(["vvp", "-n", str(folder / "sim.vvp")], capture_output=True, text=True,
                             timeout=TIMEOUT, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise BehaviourError(f"vvp on {bench} timed out after {TIMEOUT} s") from error
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise BehaviourError(f"vvp on {bench} failed:\n{ran.stdout}{ran.stderr}")
    found, done = [], False
    for line in ran.stdout.splitlines():
        if line == "scaline done":
            done = True
        elif line.startswith("scaline ") and not done:
            found.append(line.removeprefix("scaline "))
        elif not re.match(r"\S+:\d+: \$finish called", line):
            raise BehaviourError(f"{bench}: {line}")
    if not done:
        raise BehaviourError(f"{bench} did not finish")
    return found


# what the cell should do

def good_level(pg_type):
    return "0" if pg_type in GROUND_TYPES else "1"


def off_level(pg_type):
    return "1" if pg_type in GROUND_TYPES else "0"


def settled(expression, levels):
    """0 or 1 where every 0/1 completion of the inputs at x or z gives that level, else x."""
    names = expression.variables()
    missing = [name for name in names if levels.get(name) not in LEVELS]
    if missing:
        raise BehaviourError(f"{expression.text!r}: no level for {', '.join(missing)}")
    unknown = [name for name in names if levels[name] not in "01"]
    known = {name: int(levels[name]) for name in names if name not in unknown}
    results = {expression({**known, **dict(zip(unknown, bits))})
               for bits in itertools.product((0, 1), repeat=len(unknown))}
    return str(int(results.pop())) if len(results) == 1 else "x"


def powered(power_down, rails):
    """False while the power-down function holds, or while a rail that it names is at x or z."""
    return settled(power_down, rails) == "0"


class Reference:
    """The cell as its Liberty describes it, stepped one input and rail state at a time.

    A latch keeps its level while closed, takes D while open, and where its enable or D is unknown
    takes every level that a 0/1 completion could give (x where they differ). It loses its level
    while powered down.
    """

    def __init__(self, facts):
        self.facts = facts
        self.stored = "x"

    def step(self, inputs, rails):
        facts = self.facts
        found = {}
        for output in facts["outputs"]:
            power_down = Expression(facts["power_down"][output])
            if not powered(power_down, rails):
                found[output] = "x"
                if facts["latch"]:
                    self.stored = "x"
                continue
            if not facts["latch"]:
                found[output] = settled(Expression(facts["functions"][output]), inputs)
                continue
            enable, data = Expression(facts["latch"]["enable"]), facts["latch"]["data_in"]
            levels = set()
            for completion in completions({**inputs, "stored": self.stored}, enable.variables() + [data, "stored"]):
                levels.add(completion[data] if enable(completion) else completion["stored"])
            self.stored = str(levels.pop()) if len(levels) == 1 else "x"
            found[output] = self.stored
        return found


def completions(levels, names):
    """Every 0/1 assignment of `names` that agrees with the levels that are known."""
    names = list(dict.fromkeys(names))
    choices = [(int(levels[name]),) if levels[name] in "01" else (0, 1) for name in names]
    return [dict(zip(names, bits)) for bits in itertools.product(*choices)]


def facts_of(cell, entry, ports):
    """What the checks need of one cell of the written library."""
    inputs = [port for port in ports if entry["pins"].get(port, {}).get("direction") == "input"]
    outputs = [port for port in ports if entry["pins"].get(port, {}).get("direction") == "output"]
    if not outputs:
        raise BehaviourError(f"{cell}: no output")
    for output in outputs:
        for key in ("function", "power_down_function"):
            if key not in entry["pins"][output]:
                raise BehaviourError(f"{cell}: output {output} has no {key}")
    latch = entry.get("latch")
    facts = {"cell": cell, "inputs": inputs, "outputs": outputs,
             "pg": {port: entry["pg"][port] for port in ports if port in entry["pg"]},
             "functions": {output: entry["pins"][output]["function"] for output in outputs},
             "power_down": {output: entry["pins"][output]["power_down_function"] for output in outputs},
             "latch": latch}
    try:
        for output in outputs:
            names = Expression(facts["power_down"][output]).variables()
            if not set(names) <= set(facts["pg"]):
                raise BehaviourError(f"{cell}: power_down_function of {output} names a pin that is no pg pin")
            if not latch:
                Expression(facts["functions"][output])
        if latch:
            Expression(latch["enable"])
    except LogicError as error:
        raise BehaviourError(f"{cell}: {error}") from error
    return facts


# sequences

def x_steps(facts):
    """Every input at 0, 1, x and z with every rail good; a latch from either stored level, in either order."""
    rails = {pin: good_level(kind) for pin, kind in facts["pg"].items()}
    steps = []
    if not facts["latch"]:
        for levels in itertools.product(LEVELS, repeat=len(facts["inputs"])):
            steps.append({"inputs": dict(zip(facts["inputs"], levels)), "rails": rails, "check": True})
        return steps
    enable, active, data = latch_pins(facts)
    for stored, data_level, enable_level, enable_first in itertools.product("01", LEVELS, LEVELS, (False, True)):
        steps += [{"inputs": {data: stored, enable: active}, "rails": rails, "check": True},
                  {"inputs": {data: stored, enable: flip(active)}, "rails": rails, "check": True}]
        order = [{enable: enable_level}, {data: data_level}] if enable_first else \
            [{data: data_level}, {enable: enable_level}]
        state = {data: stored, enable: flip(active)}
        for change in order:
            state = dict(state, **change)
            steps.append({"inputs": dict(state), "rails": rails, "check": True})
    return steps


def power_steps(facts):
    """Each pg pin in turn off, at x and at z, with the others good, and back again."""
    good = {pin: good_level(kind) for pin, kind in facts["pg"].items()}
    steps = []
    if not facts["latch"]:
        vectors = [dict(zip(facts["inputs"], bits)) for bits in itertools.product("01", repeat=len(facts["inputs"]))]
        steps += [{"inputs": vector, "rails": good, "check": True} for vector in vectors]
        for pin, kind in facts["pg"].items():
            for level in (off_level(kind), "x", "z"):
                rails = dict(good, **{pin: level})
                steps += [{"inputs": vector, "rails": rails, "check": True} for vector in vectors]
                steps.append({"inputs": vectors[-1], "rails": good, "check": True})
        return steps
    enable, active, data = latch_pins(facts)
    closed = flip(active)
    for pin, kind in facts["pg"].items():
        for level in (off_level(kind), "x", "z"):
            rails = dict(good, **{pin: level})
            steps += [{"inputs": {data: "1", enable: active}, "rails": good, "check": True},
                      {"inputs": {data: "1", enable: closed}, "rails": good, "check": True},
                      {"inputs": {data: "1", enable: closed}, "rails": rails, "check": True},
                      {"inputs": {data: "0", enable: active}, "rails": rails, "check": True},
                      {"inputs": {data: "0", enable: closed}, "rails": rails, "check": True},
                      {"inputs": {data: "0", enable: closed}, "rails": good, "check": True},
                      {"inputs": {data: "1", enable: active}, "rails": good, "check": True}]
    return steps


def flip(level):
    return {"0": "1", "1": "0"}[level]


def latch_pins(facts):
    """(enable pin, its open level, data pin) of a latch whose enable is a pin or its inverse."""
    text = facts["latch"]["enable"].replace(" ", "")
    name = text.lstrip("!")
    if name not in facts["inputs"] or text not in (name, f"!{name}"):
        raise BehaviourError(f"{facts['cell']}: latch enable {facts['latch']['enable']!r} is not an input or its "
                             "inverse")
    if facts["latch"]["data_in"] not in facts["inputs"]:
        raise BehaviourError(f"{facts['cell']}: latch data_in {facts['latch']['data_in']!r} is not an input")
    return name, "0" if text.startswith("!") else "1", facts["latch"]["data_in"]


def expect(facts, steps):
    """The reference's output levels at every step, in place."""
    reference = Reference(facts)
    for step in steps:
        step["expected"] = reference.step(step["inputs"], step["rails"])
    return steps


# testbench

def bench(facts, steps, power_pins):
    """A testbench that applies every step and prints each checked step's output levels."""
    cell, inputs, outputs = facts["cell"], facts["inputs"], facts["outputs"]
    rails = list(facts["pg"]) if power_pins else []
    lines = [f"// Generated by scaline icarus (scaline/checks/behaviour.py); the behaviour testbench of {cell}.",
             TIMESCALE, "", "module scaline_tb;"]
    lines += [f"    reg {pin};" for pin in inputs + rails] + [f"    wire {pin};" for pin in outputs] + [""]
    lines.append(f"    {cell} dut (" + ", ".join(f".{pin}({pin})" for pin in outputs + inputs + rails) + ");")
    lines += ["", "    initial begin"]
    now = {}
    for number, step in enumerate(steps):
        levels = dict(step["inputs"], **(step["rails"] if power_pins else {}))
        changes = [f"{pin} = 1'b{level};" for pin, level in levels.items() if now.get(pin) != level]
        now.update(levels)
        lines += [f"        {change}" for change in changes] + [f"        #{SETTLE};"]
        if step["check"]:
            shown = " ".join(f"{pin}=%b" for pin in outputs)
            lines.append(f'        $display("scaline step={number} {shown}", {", ".join(outputs)});')
    lines += ['        $display("scaline done");', "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def read_levels(said, steps, outputs, where):
    """{step: {output: level}} from the bench's lines; every checked step must be there, and nothing else."""
    found = {}
    for line in said:
        words = line.split()
        step = re.fullmatch(r"step=(\d+)", words[0]) if words else None
        if not step:
            raise BehaviourError(f"{where}: unexpected line {line!r}")
        levels = {}
        for word in words[1:]:
            name, _, level = word.partition("=")
            if name not in outputs or level.lower() not in LEVELS:
                raise BehaviourError(f"{where}: cannot read {word!r} in {line!r}")
            levels[name] = level.lower()
        if set(levels) != set(outputs):
            raise BehaviourError(f"{where}: {line!r} does not give every output")
        found[int(step[1])] = levels
    wanted = {number for number, step in enumerate(steps) if step["check"]}
    if set(found) != wanted:
        raise BehaviourError(f"{where}: the bench printed steps {sorted(found)[:8]}..., not the "
                             f"{len(wanted)} checked steps")
    return found


# judgement

def judge(steps, found, outputs):
    """Each checked step's verdict: pass, pessimistic or miss.

    A level at z always misses, and so does a known level where the reference gives x or another level.
    An x where the reference knows the level is pessimistic, which is allowed only where an input or a
    rail of the step is at x or z; with every input and rail known the level must be exact.
    """
    rows = []
    for number, step in enumerate(steps):
        if not step["check"]:
            continue
        if number not in found:
            raise BehaviourError(f"step {number} has no output levels")
        unknown = any(level not in "01" for level in list(step["inputs"].values()) + list(step["rails"].values()))
        for output in outputs:
            wanted, got = step["expected"][output], found[number].get(output)
            if got not in LEVELS or wanted not in ("0", "1", "x"):
                raise BehaviourError(f"step {number}: level {got!r} against {wanted!r} cannot be judged")
            if got == wanted:
                verdict = "pass"
            elif got == "x" and unknown:
                verdict = "pessimistic"
            else:
                verdict = "miss"
            rows.append({"step": number, "output": output, "inputs": step["inputs"], "rails": step["rails"],
                         "expected": wanted, "got": got, "verdict": verdict})
    if not rows:
        raise BehaviourError("no step was checked")
    return rows


def run_check(model_path, facts, kind, folder):
    """The x check (every rail good, no power pins) or the power check (USE_POWER_PINS); the judged rows."""
    steps = expect(facts, x_steps(facts) if kind == "x" else power_steps(facts))
    power_pins = kind == "power"
    said = run_bench(model_path, bench(facts, steps, power_pins), folder,
                     ("USE_POWER_PINS",) if power_pins else ())
    return judge(steps, read_levels(said, steps, facts["outputs"], f"{facts['cell']} {kind} check"),
                 facts["outputs"])


def describe(row, facts):
    levels = " ".join(f"{pin}={level}" for pin, level in row["inputs"].items())
    rails = [f"{pin}={level}" for pin, level in row["rails"].items() if level != good_level(facts["pg"][pin])]
    return (f"step {row['step']} {levels}" + (f" with {' '.join(rails)}" if rails else "") +
            f": {row['output']}={row['got']}, {row['expected']} expected")


# Yosys

def proof_script(model_path, library_path, cell, folder):
    folder = Path(folder).resolve()
    model = Path(model_path).resolve()
    return "\n".join([
        "# the model as a module, with its power pins and as a blackbox",
        f"read_verilog {model}",
        "design -reset",
        f"read_verilog -DUSE_POWER_PINS {model}",
        "design -reset",
        f"read_verilog -lib {model}",
        "design -reset",
        "# the model read with FUNCTIONAL against the cell's Liberty function",
        f"read_liberty {Path(library_path).resolve()}",
        f"hierarchy -top {cell}",
        f"rename {cell} gold",
        f"read_verilog -DFUNCTIONAL {model}",
        "proc",
        "opt",
        f"rename {cell} gate",
        f"write_json -selected {folder / 'gate.json'}",
        "equiv_make gold gate equiv",
        "hierarchy -top equiv",
        "# equiv_simple has no SAT model for a latch, so async2sync turns both latches into clocked logic",
        "async2sync",
        "equiv_simple",
        "equiv_induct",
        "equiv_status",
        ""])


def constant_outputs(path, outputs):
    """Outputs of the gate module in a Yosys JSON file that are driven by a constant."""
    try:
        ports = json.loads(Path(path).read_text())["modules"]["gate"]["ports"]
        return [name for name in outputs if any(isinstance(bit, str) for bit in ports[name]["bits"])]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BehaviourError(f"{path} holds no readable gate module: {error!r}") from error


def yosys_reads(model_path, library_path, facts, folder):
    """Misses of the Yosys reads of a model, in one Yosys run.

    The model is read as a module, with USE_POWER_PINS and with -lib, and then with FUNCTIONAL against
    the cell's Liberty function. Any warning is a miss, as are a constant output and an unproven
    function. A latch model must make Yosys report exactly one inferred latch (its stored level), and
    a gate none.
    """
    tool("yosys")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell = facts["cell"]
    script = folder / "reads.ys"
    script.write_text(proof_script(model_path, library_path, cell, folder))
    (folder / "gate.json").unlink(missing_ok=True)
    try:
        ran = subprocess.run(["yosys", "-s", str(script)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BehaviourError(f"yosys on {script} timed out after {TIMEOUT} s") from error
    text = ran.stdout + ran.stderr
    (folder / "reads.log").write_text(text)
    if ran.returncode != 0:
        raise BehaviourError(f"yosys on {script} exited with {ran.returncode}; see {folder / 'reads.log'}")
    latch = re.compile(r"^Warning: Latch inferred for signal `\\" + re.escape(cell) + r"\.\\stored' ")
    inferred = [line for line in complaints(text) if latch.match(line)]
    misses = [f"Yosys: {line}" for line in complaints(text) if not latch.match(line)]
    wanted = 1 if facts["latch"] else 0
    if len(inferred) != wanted:
        misses.append(f"Yosys infers {len(inferred)} latches, not {wanted}")
    misses += [f"{output} is driven by a constant" for output in constant_outputs(folder / "gate.json",
                                                                                  facts["outputs"])]
    if PROVEN not in text:
        status = re.search(r"Found \d+ unproven \$equiv cells", text)
        misses.append("not proven equal to the Liberty function"
                      + (f" ({status[0]})" if status else " (no equiv_status line)"))
    return misses
