import re
import shutil

import pytest

from scaline import kit
from scaline.checks import behaviour, models, power
from scaline.views import verilog
from scaline.views.verilog import VerilogError
from test_faults import FAULTS, apply, copy_project, scaline_in

ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
CASES = verilog.plan.ROOT / "tests" / "cases" / "verilog"
TYPICAL = ("tt_025C_1v80", "plain")
HL = ("tt_025C_1v40_in1v80", "plain")


def test_clean_models_pass_the_icarus_check(written):
    result = scaline_in(written, "icarus")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Sets: 3, misses: none" in result.stdout
    assert result.stdout.count("Misses: none") == 3
    for kind in ("Power check", "x check"):
        assert len(re.findall(rf"^{kind} .*: [1-9]\d* levels, 0 pessimistic, 0 missed$", result.stdout, re.M)) == 3
    assert result.stdout.count("with FUNCTIONAL): no warning, every model proven equal to its Liberty function") == 3


@pytest.mark.parametrize("patch", ["specify_rise_fall_swapped", "specify_load_column"])
def test_a_planted_model_error_fails_on_the_delays(tmp_path, patch):
    copy = copy_project(tmp_path / "project")
    apply(FAULTS / f"{patch}.patch", copy)
    assert scaline_in(copy, "write").returncode == 0
    result = scaline_in(copy, "icarus")
    assert result.returncode == 1, result.stdout + result.stderr
    misses = re.findall(r"miss: (\S+) (\S+) (rise|fall)", result.stdout)
    assert len(misses) >= 8, result.stdout + result.stderr
    assert {cell for cell, _, _ in misses} >= {"lpflow_inputiso0p_1", "lpflow_inputisolatch_1"}


# each planted behaviour error, the check that must see it, and the cells it must be seen on
BEHAVIOUR_FAULTS = {
    "model_power_down_dropped": (r"power check, step \d+ .*: \S+=[01], x expected",
                                 {"lpflow_inputiso0p_1", "lpflow_inputiso1p_1", "lpflow_isobufsrc_8",
                                  "lpflow_inputisolatch_1", "lpflow_lsbuf_lh_isowell_4",
                                  "lpflow_lsbuf_lh_hl_isowell_tap_1"}),
    "model_floating_input": (r"x check, step \d+ .*=z.*: \S+=z, x expected",
                             {"lpflow_lsbuf_lh_isowell_4", "lpflow_lsbuf_lh_hl_isowell_tap_1",
                              "lpflow_inputisolatch_1"}),
    "model_latch_unknown_enable": (r"x check, step \d+ .*SLEEP_B=[xz]: Q=[01], x expected",
                                   {"lpflow_inputisolatch_1"}),
    "model_notifier_functional": (r"Yosys read: Q is driven by a constant", {"lpflow_inputisolatch_1"}),
}


@pytest.mark.parametrize("patch", sorted(BEHAVIOUR_FAULTS))
def test_a_planted_behaviour_error_fails_its_check(tmp_path, patch):
    pattern, cells = BEHAVIOUR_FAULTS[patch]
    copy = copy_project(tmp_path / "project")
    apply(FAULTS / f"{patch}.patch", copy)
    assert scaline_in(copy, "write").returncode == 0
    result = scaline_in(copy, "icarus")
    assert result.returncode == 1, result.stdout + result.stderr
    found = re.findall(r"^  miss: (\S+) (.*)$", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    assert {cell for cell, text in found if re.match(pattern, text)} == cells, result.stdout
    # the delays are untouched, so nothing else misses
    assert all(re.match(pattern, text) or text.startswith("Yosys read: ") for _, text in found), result.stdout


def icarus_row(liberty, icarus):
    return {"cell": ISO0, "related_pin": "A", "output": "X", "edge": "rise", "when": None, "slew": 0.01,
            "load": 0.0035, "liberty": liberty, "icarus": icarus}


def test_icarus_rounding_just_inside_and_just_past():
    inside, past = icarus_row(0.0874996, 0.087), icarus_row(0.0875006, 0.087)
    assert models.judge_icarus([inside, past]) == [past]


@pytest.mark.parametrize("bad", [icarus_row(None, 0.087), icarus_row(0.087, float("nan")), icarus_row(0.087, "87")])
def test_icarus_row_with_a_garbled_delay_fails(bad):
    with pytest.raises(VerilogError):
        models.judge_icarus([bad])


def test_worst_in_either_order():
    small, large = dict(icarus_row(0.1, 0.1), icarus_error=0.0002), dict(icarus_row(0.1, 0.1), icarus_error=-0.0004)
    assert models.worst([small, large], "icarus_error") is large
    assert models.worst([large, small], "icarus_error") is large
    with pytest.raises(VerilogError):
        models.worst([], "icarus_error")


def test_report_names_the_worst_of_each_comparison_in_either_order():
    rows = [dict(playback_row(0.1003, 0.1001), liberty=0.0999),
            dict(playback_row(0.1, 0.1019), liberty=0.0999, related_pin="SLEEP")]
    for order in (rows, rows[::-1]):
        copies = [dict(row) for row in order]
        models.judge_icarus(copies)
        models.judge_playback(copies)
        text, misses = models.report(copies, 0.00125, played=True)
        assert "Icarus against the Liberty value: worst lpflow_inputiso0p_1 A->X rise" in text
        assert "Icarus against ngspice: worst lpflow_inputiso0p_1 SLEEP->X rise, -1.900 ps" in text
        assert misses == []


def test_a_testbench_that_prints_anything_else_fails(tmp_path):
    shutil.copy(CASES / "buffer.v", tmp_path / "buffer.v")
    bench = (CASES / "buffer_bench.v").read_text()
    assert models.run_icarus(tmp_path / "buffer.v", bench, tmp_path / "clean") == {0: pytest.approx(0.05)}
    garbled = bench.replace('$display("scaline done");',
                            '$display("scaline path=0 delay=fast");\n        $display("scaline done");')
    with pytest.raises(VerilogError, match="delay=fast"):
        models.run_icarus(tmp_path / "buffer.v", garbled, tmp_path / "garbled")
    unfinished = bench.replace('$display("scaline done");', "")
    with pytest.raises(VerilogError, match="did not finish"):
        models.run_icarus(tmp_path / "buffer.v", unfinished, tmp_path / "unfinished")


def test_a_model_that_does_not_compile_fails(tmp_path):
    (tmp_path / "broken.v").write_text((CASES / "buffer.v").read_text().replace("endmodule", ""))
    with pytest.raises(VerilogError, match="iverilog"):
        models.run_icarus(tmp_path / "broken.v", (CASES / "buffer_bench.v").read_text(), tmp_path / "run")


# played back in ngspice

def playback_row(icarus, ngspice):
    return dict(icarus_row(icarus, icarus), ngspice=ngspice)


def test_playback_limit_just_inside_and_just_past():
    # 5 % of 100 ps is 5 ps; below 40 ps the 2 ps floor rules
    rows = [playback_row(0.1049, 0.1), playback_row(0.1051, 0.1), playback_row(0.0219, 0.020),
            playback_row(0.0221, 0.020), playback_row(0.0181, 0.020), playback_row(0.0949, 0.1)]
    assert models.judge_playback(rows) == [rows[1], rows[3], rows[5]]


@pytest.mark.parametrize("bad", [playback_row(0.1, None), playback_row(0.1, 0.0), playback_row(0.1, float("nan"))])
def test_playback_with_a_garbled_or_empty_delay_fails(bad):
    with pytest.raises(VerilogError):
        models.judge_playback([bad])


def played(written, key, cell):
    path = verilog.library_path(written / "build", *key)
    timing = verilog.read_timing(path)
    rows, _ = models.icarus_rows(written / "build", kit.kit_root(), written / "cells", timing, *key)
    rows = [row for row in rows if row["cell"] == cell]
    models.judge_icarus(rows)
    models.playback(rows, written / "build", kit.kit_root(), written / "cells", 4, {key: timing},
                     {key: power.read_library(path)})
    return rows


@pytest.mark.spice
def test_playback_of_the_latch_agrees_with_icarus(written):
    rows = played(written, TYPICAL, LATCH)
    assert models.judge_playback(rows) == []
    # a swapped edge would be off by the rise and fall difference, over 20 % here
    for row in rows:
        other = next(item for item in rows if item["related_pin"] == row["related_pin"] and item is not row)
        assert abs(other["ngspice"] - row["ngspice"]) > 0.2 * row["ngspice"]


@pytest.mark.spice
def test_a_two_rail_set_plays_back_at_its_own_rails(written):
    rows = played(written, HL, TAP)
    assert models.judge_playback(rows) == []
    deck = (models.run_folder(written / "build", *HL, "playback", TAP) / "playback" / "deck.sp").read_text()
    assert re.search(r"^v_vpwr vpwr 0 1\.4$", deck, re.M) and re.search(r"^v_vpwrin vpwrin 0 1\.8$", deck, re.M)
    assert re.search(r"^\.temp 25$", deck, re.M)


def test_yosys_reads_the_models_and_refuses_a_polarity_operator(written, tmp_path):
    timing = verilog.read_timing(verilog.library_path(written / "build", *TYPICAL))
    own = written / "build" / "lib" / "plain" / "cells" / TYPICAL[0]
    for cell, entry in timing["cells"].items():
        facts = behaviour.facts_of(cell, entry, kit.verilog_ports(kit.kit_root(), cell))
        assert behaviour.yosys_reads(verilog.set_folder(written / "build", *TYPICAL) / f"{cell}.v", own / f"{cell}.lib", facts,
                                             tmp_path / cell) == []
    text = (verilog.set_folder(written / "build", *TYPICAL) / f"{ISO0}.v").read_text()
    (tmp_path / "polarity.v").write_text(text.replace("(A => X)", "(A +=> X)"))
    facts = behaviour.facts_of(ISO0, timing["cells"][ISO0], kit.verilog_ports(kit.kit_root(), ISO0))
    with pytest.raises(behaviour.BehaviourError, match="exited with 1"):
        behaviour.yosys_reads(tmp_path / "polarity.v", own / f"{ISO0}.lib", facts, tmp_path / "polarity")
