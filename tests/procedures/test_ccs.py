import numpy as np
import pytest

from scaline.checks import waveforms
from scaline.procedures import ccs
from scaline.procedures.cell import CharacteriseError

C, VDD, TAU = 10e-15, 1.8, 40e-12   # an RC charge as the recorded output
T0 = 100e-12                        # the output starts to move here


def wave(rising=True, dip=0.0):
    time = np.linspace(0.0, 600e-12, 3001)
    moved = np.where(time > T0, 1 - np.exp(-(time - T0) / TAU), 0.0)
    volts = VDD * moved if rising else VDD * (1 - moved)
    current = np.where(time > T0, C * VDD / TAU * np.exp(-(time - T0) / TAU), 0.0) * (1 if rising else -1)
    if dip:
        # the input's coupling pulls the output the other way before it moves
        early = (time > T0 - 30e-12) & (time <= T0)
        volts = volts - (1 if rising else -1) * dip * early
    return {"time": list(time), "current": list(current), "volts": list(volts)}


@pytest.mark.parametrize("rising", [True, False])
def test_the_vector_holds_the_charge_and_ten_samples_of_the_swing(rising):
    vector = ccs.sample(wave(rising), 80e-12, 20e-12, 0.0, VDD, rising, "rc")
    time = np.array(vector["time"]) + 20e-12
    assert vector["reference_time"] == pytest.approx(60e-12)
    assert np.all(np.diff(time) > 0)
    # the output has moved 0.5 % at the first sample: t = T0 - TAU ln(0.995)
    assert time[0] == pytest.approx(T0 - TAU * np.log(1 - ccs.START_SHARE), rel=1e-3)
    ten, ninety = T0 - TAU * np.log(0.9), T0 - TAU * np.log(0.1)
    assert np.sum((time >= ten * (1 - 1e-9)) & (time <= ninety * (1 + 1e-9))) >= 10
    # hand calculation: C V, less the 0.5 % before the start and the 0.5 % left at the end
    expected = (1 if rising else -1) * C * VDD * (1 - ccs.START_SHARE - ccs.END_SHARE)
    assert waveforms.charge(vector["time"], vector["current"]) == pytest.approx(expected, rel=0.01)


def test_a_dip_before_the_edge_is_left_out():
    vector = ccs.sample(wave(dip=0.05), 80e-12, 0.0, 0.0, VDD, True, "dip")
    assert vector["time"][0] > T0
    assert min(vector["current"]) >= 0


def test_an_output_that_never_reaches_ninety_percent_fails():
    recorded = wave()
    recorded["volts"] = [min(volts, 0.8 * VDD) for volts in recorded["volts"]]
    with pytest.raises(CharacteriseError, match="does not pass 10 % and 90 %"):
        ccs.sample(recorded, 80e-12, 0.0, 0.0, VDD, True, "short")


def test_a_swing_that_is_not_one_fails():
    with pytest.raises(CharacteriseError, match="swings from"):
        ccs.sample(wave(), 80e-12, 0.0, VDD, VDD, True, "flat")
