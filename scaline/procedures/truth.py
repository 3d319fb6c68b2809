"""The truth table at DC, and a latch's transient sequences."""

from .. import logic
from .cell import CharacteriseError

SEQUENCE_STEP = 2e-9
STANDING_SHARE = 0.1


def truth_job(run):
    run.vectors = logic.vectors(run.card.inputs)
    if run.card.latch:
        # a closed latch holds either level at DC, so only the open rows are swept (R7)
        enable = logic.Expression(run.card.latch["enable"])
        run.vectors = [vector for vector in run.vectors if enable(vector)]
    keys = [f"{prefix}{pin}" for pin in run.card.outputs for prefix in ("", "lo_", "hi_")]
    return run.job("truth", run.bench.truth(run.vectors), len(run.vectors), keys)


def level(run, pin, volts, vector, low=None, high=None):
    low = run.rails[run.card.ground_of(pin)] if low is None else low
    high = run.rails[run.card.rail_of(pin)] if high is None else high
    share = (volts - low) / (high - low)
    if share >= 0.9:
        return 1
    if share <= 0.1:
        return 0
    raise CharacteriseError(f"{run.card.name}: {pin} settles at {volts:.3f} V for "
                            + " ".join(f"{name}={bit}" for name, bit in vector.items())
                            + f", which is no logic level (deck {run.run_dir / 'truth' / 'deck.sp'})")


def apply_truth(run, values):
    rows = []
    for vector, measured in zip(run.vectors, values):
        rows.append((vector, {pin: level(run, pin, measured[pin], vector, measured[f"lo_{pin}"],
                                              measured[f"hi_{pin}"]) for pin in run.card.outputs}))
    if run.card.latch:
        apply_open_rows(run, rows)
        return
    run.table = logic.table_from_rows(run.card.inputs, rows)
    for output in run.card.outputs:
        intended = run.card.functions.get(output)
        if intended is None:
            raise CharacteriseError(f"{run.card.name}: card gives no function for {output}")
        differ = logic.compare(run.table, run.card.inputs, output, logic.Expression(intended))
        if differ:
            raise CharacteriseError(f"{run.card.name}: the transistors differ from {output} = {intended} at "
                                    + "; ".join(" ".join(f"{k}={v}" for k, v in vector.items())
                                                for vector in differ))
    run.arcs = []
    for output in run.card.outputs:
        run.arcs += logic.arcs(run.card.inputs, output, run.table)
    run.result["truth"] = {"inputs": run.card.inputs, "outputs": run.card.outputs,
                            "rows": [[*key, *[outputs[pin] for pin in run.card.outputs]]
                                     for key, outputs in sorted(run.table.items())]}
    run.result["function"] = {output: run.card.functions[output] for output in run.card.outputs}
    run.result["measured_function"] = {output: logic.function_of(run.table, run.card.inputs, output)
                                        for output in run.card.outputs}


# latch

def apply_open_rows(run, rows):
    data = run.card.latch["data_in"]
    run.table = {}
    for vector, outputs in rows:
        for pin, level in outputs.items():
            if level != vector[data]:
                raise CharacteriseError(f"{run.card.name}: open latch gives {pin}={level} for "
                                        + " ".join(f"{k}={v}" for k, v in vector.items()))
        run.table[tuple(vector[name] for name in run.card.inputs)] = dict(outputs)


def latch_runs(run):
    """Store each level from both starting states, change the data while closed, then open (R7)."""
    enable, data = run.card.latch["enable"], run.card.latch["data_in"]
    if set(run.card.inputs) != {enable, data}:
        raise CharacteriseError(f"{run.card.name}: only a latch with one enable and one data input is built")
    runs = []
    for stored in (0, 1):
        for start in (0, 1):
            runs.append([{data: start, enable: 1}, {data: stored, enable: 1}, {data: stored, enable: 0},
                         {data: 1 - stored, enable: 0}, {data: 1 - stored, enable: 1}])
    return [[{name: step[name] for name in run.card.inputs} for step in steps] for steps in runs]


def sequence_job(run):
    run.runs = latch_runs(run)
    steps = len(run.runs[0])
    keys = [f"{pin}{kind}_{number}" for number in range(steps) for pin in run.card.outputs
            for kind in ("", "_min", "_max")]
    keys += [f"{prefix}{pin}" for pin in run.card.outputs for prefix in ("lo_", "hi_")]
    return run.job("sequence", run.bench.sequence(run.runs, SEQUENCE_STEP), len(run.runs), keys)


def apply_sequences(run, values):
    latch = run.card.latch
    runs = []
    for steps, measured in zip(run.runs, values):
        sequence = []
        for number, vector in enumerate(steps):
            sequence.append((vector, {pin: level(run, pin, measured[f"{pin}_{number}"], vector, measured[f"lo_{pin}"],
                                                 measured[f"hi_{pin}"]) for pin in run.card.outputs}))
        runs.append(sequence)
    for steps, measured in zip(runs, values):
        for output in run.card.outputs:
            check_standing(run, output, steps, measured)
    enable = logic.Expression(latch["enable"])
    for output in run.card.outputs:
        misses = logic.latch_misses(run.card.inputs, output, runs, enable, latch["data_in"])
        if misses:
            raise CharacteriseError(f"{run.card.name}: {output} is no latch of {latch['data_in']} enabled by "
                                    f"{latch['enable']}: " + "; ".join(
                                        " ".join(f"{k}={v}" for k, v in vector.items())
                                        + f" took {output} from {before} to {after}"
                                        for vector, before, after in misses))
    for vector, outputs in (step for sequence in runs for step in sequence if enable(step[0])):
        if run.table[tuple(vector[name] for name in run.card.inputs)] != outputs:
            raise CharacteriseError(f"{run.card.name}: the transient and the DC sweep differ at {vector}")
    run.arcs = []
    for output in run.card.outputs:
        run.arcs += logic.sequence_arcs(run.card.inputs, output, runs)
    run.result["truth"] = {"inputs": run.card.inputs, "outputs": run.card.outputs,
                            "open_rows": [[*key, *[outputs[pin] for pin in run.card.outputs]]
                                          for key, outputs in sorted(run.table.items())]}
    run.result["sequences"] = [[{"inputs": vector, "outputs": outputs} for vector, outputs in sequence]
                               for sequence in runs]
    run.result["function"] = {output: run.card.functions[output] for output in run.card.outputs}
    run.result["latch"] = dict(latch)


def check_standing(run, output, steps, measured):
    """In a step that keeps the output's level, the output may not glitch by more than 10 % of its swing."""
    low, high = measured[f"lo_{output}"], measured[f"hi_{output}"]
    for number in range(1, len(steps)):
        before, after = steps[number - 1][1][output], steps[number][1][output]
        if before != after:
            continue
        level = high if after else low
        excursion = max(abs(measured[f"{output}_min_{number}"] - level),
                        abs(measured[f"{output}_max_{number}"] - level))
        if excursion >= STANDING_SHARE * (high - low):
            vector = steps[number][0]
            raise CharacteriseError(f"{run.card.name}: {output} should stand at {after} in the step to "
                                    + " ".join(f"{k}={v}" for k, v in vector.items())
                                    + f", and moves by {excursion:.3f} V on the way")
