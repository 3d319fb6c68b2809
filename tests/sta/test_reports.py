from pathlib import Path

import pytest

from scaline.sta.reports import ReportError, read_arrival, read_dcalc, read_edges, read_session, read_slews

CASE = Path(__file__).resolve().parents[1] / "cases" / "sta" / "dmp_ceff_elmore.txt"


@pytest.fixture(scope="module")
def session():
    return read_session(CASE.read_text(), str(CASE))["dmp_ceff_elmore"]


def test_a_gate_arc_with_its_pi_model(session):
    rise, fall = session["dcalc"][("u_shift_data", "A", "X", "max")]
    assert (rise["from_edge"], rise["to_edge"], fall["to_edge"]) == ("rise", "rise", "fall")
    assert rise["type"] == "combinational" and rise["sense"] == "positive_unate"
    assert rise["pi"]["ceff"] == pytest.approx(0.073410)
    assert rise["delay"] == pytest.approx(0.294235)
    assert rise["delay_index"] == {"input_net_transition": pytest.approx(0.053290),
                                   "total_output_net_capacitance": pytest.approx(0.073410)}
    assert rise["slew"] == pytest.approx(0.175848)
    assert rise["driver_waveform_slew"] == pytest.approx(0.204156)


def test_a_setup_check_and_a_width_check(session):
    setup = session["dcalc"][("u_latch", "SLEEP_B", "D", "max")]
    assert [(arc["type"], arc["from_edge"], arc["to_edge"]) for arc in setup] == [
        ("setup", "fall", "rise"), ("setup", "fall", "fall")]
    assert set(setup[0]["check_index"]) == {"related_pin_transition", "constrained_pin_transition"}
    width = session["dcalc"][("u_latch", "SLEEP_B", "SLEEP_B", "min")]
    assert len(width) == 1 and width[0]["type"] == "width"
    assert list(width[0]["check_index"]) == ["related_pin_transition"]
    assert "delay" not in width[0]


def test_edges_with_a_condition_and_two_wires(session):
    arc, = session["edges"]["u_clamp_data/A"]
    assert (arc["from"], arc["to"], arc["kind"], arc["condition"]) == ("A", "X", "combinational", "!SLEEP")
    assert [delay[:2] for delay in arc["delays"]] == [("rise", "rise"), ("fall", "fall")]
    wires = session["edges"]["u_clamp_hold/X"]
    assert [wire["to"] for wire in wires] == ["u_clamp_data/SLEEP", "u_drive/SLEEP"]
    assert all(wire["kind"] == "wire" for wire in wires)


def test_slews_and_arrivals_with_edges_that_never_arrive(session):
    assert set(session["slews"]["u_drive/X"]) == {"rise", "fall"}
    arrivals = session["arrival"]["u_latch/SLEEP_B"]
    assert arrivals[0][2]["fall"] == (None, None)
    assert arrivals[1][2]["fall"] == (pytest.approx(10.000341), pytest.approx(10.000339))


def test_an_unread_line_inside_a_report_fails():
    lines = CASE.read_text().splitlines()
    broken = lines[:5] + ["Input pin slew = 0.05"] + lines[5:]
    with pytest.raises(ReportError, match="unread line 'Input pin slew = 0.05'"):
        read_session("\n".join(broken), "garbled")


def test_a_line_outside_every_report_fails():
    with pytest.raises(ReportError, match="unread line 'Warning 1140"):
        read_session("scaline calculator arnoldi\nWarning 1140: library already exists.\n", "warned")


def test_a_report_without_its_end_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()[:20])
    with pytest.raises(ReportError, match="has no end"):
        read_session(text, "cut")


def test_a_report_given_twice_fails():
    text = CASE.read_text()
    block = text[text.index("scaline slews"):text.index("scaline arrival")]
    with pytest.raises(ReportError, match="reported twice"):
        read_session(text + block, "twice")


def test_no_report_at_all_fails():
    with pytest.raises(ReportError, match="no report"):
        read_session("\n", "empty")


def test_each_reader_refuses_garbled_lines():
    with pytest.raises(ReportError):
        read_dcalc(["A ^ -> X ^"], "an arc before its library")
    with pytest.raises(ReportError):
        read_edges(["  ^ -> ^ 0.1:0.1"], "a delay before its edge")
    with pytest.raises(ReportError):
        read_edges(["A -> X combinational"], "an edge without delays")
    with pytest.raises(ReportError):
        read_slews(["u1/A ^ 0.1:0.1"], "one edge only")
    with pytest.raises(ReportError):
        read_arrival(["(clk ^) r 0.1 f 0.2"], "no min and max")
