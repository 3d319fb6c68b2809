"""How a run stops: ngspice failures, models the include set does not define, and pipe-mode sessions."""

from pathlib import Path

import pytest

from scaline import kit, netlist, spice
from scaline.procedures.cell import CellRun

from measured import bound_card

CASES = Path(__file__).resolve().parent / "cases" / "spice"
CORNER = "tt_025C_1v80"
ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO1 = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def case_job(name, folder, keys):
    return spice.Job(name, folder / name, (CASES / f"{name}.sp").read_text(), 1, keys)


# ngspice failures

@pytest.mark.spice
@pytest.mark.parametrize("name, key, message", [
    ("undefined_model", "v_d", "exited with"),
    ("never_crosses", "t_cross", "point 0: t_cross was not measured"),
    ("no_operating_point", "v_out", "ngspice reports"),
    ("timestep_too_small", "v_out", "ngspice reports"),
])
def test_failed_deck_names_itself(ngspice, tmp_path, name, key, message):
    job = case_job(name, tmp_path, [key])
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job)
    assert str(job.deck_path) in str(error.value)
    assert message in str(error.value)


@pytest.mark.spice
def test_cell_output_that_never_moves_names_deck_and_point(ngspice, root, corner, header, tmp_path):
    # A->X of inputiso0p_1 with SLEEP held at 1 clamps X low, so the delay measurement never sees X rise.
    run = CellRun(bound_card(ISO0), corner, "plain", header, root, tmp_path)
    arc = {"related_pin": "A", "output": "X"}
    deck = run.bench.delay(arc, True, True, {"SLEEP": 1}, [(0.122474, 0.01)])
    job = run.job("delay clamped", deck, 1, ["delay", "t_first", "t_second", "window", "q_VPWR"])
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job)
    assert str(job.deck_path) in str(error.value)
    assert "point 0: delay was not measured" in str(error.value)


def test_missing_ngspice_binary(tmp_path):
    job = case_job("never_crosses", tmp_path, ["t_cross"])
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job, ngspice="/nonexistent/ngspice")
    assert str(job.deck_path) in str(error.value)
    assert "cannot be started" in str(error.value)


# R10: models of the include set

MADE_UP = """.subckt made_up_gate A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_nokit w=420000u l=150000u
.ends
"""


def test_made_up_model_is_refused(root):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.check_models(MADE_UP, root, "tt", "made_up_gate")
    message = str(error.value)
    assert "sky130_fd_pr__nfet_01v8_nokit" in message
    assert "sky130_fd_pr__pfet_01v8_hvt" not in message


def test_latch_models_resolve_with_tt_include_set(root):
    _, text = netlist.subcircuit(kit.views(root)["SPICE"], LATCH)
    models = {model for _, model in netlist.devices(text)}
    assert "sky130_fd_pr__special_nfet_01v8" in models
    netlist.check_models(text, root, "tt", LATCH)


@pytest.mark.spice
def test_latch_simulates_with_tt_include_set(ngspice, root, tmp_path):
    folder = tmp_path / "latch"
    folder.mkdir()
    (folder / "models.spice").write_text(netlist.model_lines(root, "tt") + "\n")
    (folder / "cell.spice").write_text(f'.include "{kit.views(root)["SPICE"]}"\n')
    high, low = spice.run(spice.Job("latch op", folder, (CASES / "latch_op.sp").read_text(), 2, ["q"]))
    assert high["q"] == pytest.approx(1.8, abs=0.01)
    assert low["q"] == pytest.approx(0.0, abs=0.01)


# pipe-mode sessions

@pytest.mark.spice
def test_session_answers_trial_after_trial(ngspice, tmp_path):
    with spice.Session("divider", tmp_path / "divider", (CASES / "session_divider.sp").read_text()) as session:
        for ohms, volts in ((1000, 0.5), (3000, 0.75)):
            values = session.ask([f"alter r2 = {ohms}", "op", 'echo "scaline point=0 out=$&v(out)"',
                                  'echo "scaline optional missing=$&nothing"'], ["out"], optional=["missing"])
            assert values["out"] == pytest.approx(volts)
            assert values["missing"] is None


@pytest.mark.spice
def test_session_trial_that_does_not_converge_is_an_error(ngspice, tmp_path):
    with spice.Session("runaway", tmp_path / "runaway", (CASES / "session_runaway.sp").read_text()) as session:
        with pytest.raises(spice.SpiceError, match="ngspice reports"):
            session.ask(["tran 1p 100p", 'echo "scaline point=0 out=$&v(out)"'], ["out"])


@pytest.mark.spice
def test_session_value_that_is_missing_is_an_error(ngspice, tmp_path):
    with spice.Session("divider", tmp_path / "divider", (CASES / "session_divider.sp").read_text()) as session:
        with pytest.raises(spice.SpiceError, match="was not measured"):
            session.ask(["op", 'echo "scaline point=0 out=$&nothing"'], ["out"])


# recorded waveforms

def test_a_recorded_waveform_is_read_and_removed(tmp_path):
    path = tmp_path / spice.wave_file(0)
    path.write_text(" 0.0 0.0 0.0 0.0\n 1e-12 2e-5 1e-12 0.1\n 2e-12 1e-5 2e-12 0.2\n")
    assert spice.read_wave(path) == {"time": [0.0, 1e-12, 2e-12], "current": [0.0, 2e-5, 1e-5],
                                     "volts": [0.0, 0.1, 0.2]}
    assert not path.exists()


@pytest.mark.parametrize("text, message", [
    (" 0.0 0.0 0.0\n 1e-12 2e-5 1e-12\n", "not the time, current"),
    (" 0.0 0.0 0.0 0.0\n 0.0 2e-5 0.0 0.1\n", "time does not rise"),
    (" 0.0 0.0 0.0 0.0\n 1e-12 x 1e-12 0.1\n", "no readable waveform"),
    (" 0.0 0.0 0.0 0.0\n", "not the time, current"),
])
def test_a_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave_0"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wave(path)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no readable waveform"):
        spice.read_wave(tmp_path / "wave_7")
