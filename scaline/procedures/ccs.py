"""The driver's output current at one point of a delay table, sampled for Liberty's CCS tables."""

import numpy as np

from .cell import CharacteriseError

HEAD = 4           # samples from the start to 10 % of the output swing
BODY = 12          # samples from 10 % to 90 % of the output swing, both ends included
TAIL = 8           # samples from 90 % to the settled end, closer together near 90 %
START_SHARE = 0.005  # of the swing: the vector starts once the output has moved this far
END_SHARE = 0.005    # of the swing: the vector ends once the output stands this close to its final level


def crossing(time, volts, level, rising, after):
    """The first time after `after` at which the voltage passes `level` in the direction of the edge."""
    sign = 1.0 if rising else -1.0
    shifted = sign * (np.asarray(volts) - level)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if shifted[index - 1] < 0 <= shifted[index]:
            span = shifted[index] - shifted[index - 1]
            return time[index - 1] + (time[index] - time[index - 1]) * (-shifted[index - 1] / span)
    return None


def sample(wave, reference, offset, low, high, rising, where):
    """One CCS vector from a point's recorded load current: {"reference_time", "time", "current"}, in seconds
    and amperes, with times counted from `offset` (the start of the measured part of the window).

    The vector starts where the output has moved START_SHARE of its swing and ends where it stands within
    END_SHARE of its final level, or at the window's end. OpenSTA 3.1.0's prima drives a net with the
    vector's current at the voltage that the vector's own charge has reached, starting from its first sample,
    so the first sample must be where the output has left its level and carries current: a vector that
    starts at the input's crossing gives it no current to start from."""
    time = np.asarray(wave["time"])
    current = np.asarray(wave["current"])
    volts = np.asarray(wave["volts"])
    swing = high - low
    if swing <= 0:
        raise CharacteriseError(f"{where}: the output swings from {low:g} V to {high:g} V")

    def level(share):
        return low + share * swing if rising else high - share * swing

    start = crossing(time, volts, level(START_SHARE), rising, offset)
    first = crossing(time, volts, level(0.1), rising, offset)
    last = crossing(time, volts, level(0.9), rising, offset)
    if start is None or first is None or last is None:
        raise CharacteriseError(f"{where}: the recorded output does not pass 10 % and 90 % of its swing")
    final = high if rising else low
    settled = np.nonzero((time > last) & (np.abs(volts - final) <= END_SHARE * swing))[0]
    end = time[settled[0]] if len(settled) else time[-1]

    head = np.linspace(start, first, HEAD + 1)[:-1]
    body = np.linspace(first, last, BODY)
    tail = last + (end - last) * (np.exp2(np.arange(1, TAIL + 1)) - 1) / (2 ** TAIL - 1)
    times = np.concatenate([head, body, tail])
    if np.any(np.diff(times) <= 0):
        raise CharacteriseError(f"{where}: the output's crossings leave no room between samples")
    return {"reference_time": float(reference - offset), "time": [float(value - offset) for value in times],
            "current": [float(value) for value in np.interp(times, time, current)]}

