import shutil
from collections import Counter
from pathlib import Path

import pytest

from scaline import plan
from scaline.checks import yosys
from scaline.checks.yosys import YosysError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "yosys"
SAMPLES = ROOT / "lib"
ISOLATION_LIBRARY = SAMPLES / "scaline_lpflow__tt_025C_1v80__plain.lib"
LH_LIBRARY = SAMPLES / "scaline_lpflow__tt_025C_1v80_in1v40__plain.lib"
HL_LIBRARY = SAMPLES / "scaline_lpflow__tt_025C_1v40_in1v80__plain.lib"

ISO0 = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO1 = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CELLS = {ISO0: {ISO0, "clamp to 0"}, ISO1: {ISO1, "clamp to 1"}, LATCH: {LATCH, "latch"}}
NEEDS = yosys.ISOLATION["needs"]


def case(name):
    return (yosys.netlist_cells(CASES / f"{name}.json", "isolation"),
            yosys.stat_cells((CASES / f"{name}.stat").read_text(), "isolation"))


# judgement

def test_mapped_netlist_passes():
    netlist, stat = case("mapped")
    assert netlist == Counter({ISO0: 1, ISO1: 1, LATCH: 1})
    assert yosys.judge(netlist, stat, CELLS, NEEDS) == []


def test_foreign_cell_fails():
    netlist, stat = case("foreign_cell")
    misses = yosys.judge(netlist, stat, CELLS, NEEDS)
    assert "1 instance of nokit_inputiso1p_1, which is not a cell of the library" in misses
    assert "stat -liberty finds no area for nokit_inputiso1p_1" in misses


def test_internal_cell_fails():
    netlist, stat = case("internal_and")
    misses = yosys.judge(netlist, stat, CELLS, NEEDS)
    assert "1 Yosys internal cell $_AND_" in misses
    assert "no clamp to 0 in the netlist" in misses


@pytest.mark.parametrize("dropped, need", [(ISO0, "clamp to 0"), (ISO1, "clamp to 1"), (LATCH, "latch")])
def test_missing_kind_fails(dropped, need):
    netlist, (counts, unknown) = case("mapped")
    netlist.pop(dropped)
    counts.pop(dropped)
    assert yosys.judge(netlist, (counts, unknown), CELLS, NEEDS) == [f"no {need} in the netlist"]


def test_cell_of_the_library_without_the_kind_fails():
    netlist, stat = case("mapped")
    cells = dict(CELLS, **{ISO1: {ISO1}})
    assert yosys.judge(netlist, stat, cells, NEEDS) == ["no clamp to 1 in the netlist"]


@pytest.mark.parametrize("extra", ["stat", "netlist"])
def test_stat_and_netlist_one_instance_apart_fail(extra):
    netlist, (counts, unknown) = case("mapped")
    (counts if extra == "stat" else netlist)[ISO0] += 1
    misses = yosys.judge(netlist, (counts, unknown), CELLS, NEEDS)
    assert len(misses) == 1 and misses[0].startswith("stat -liberty counts")


@pytest.mark.parametrize("text, kinds", [
    ("A & !SLEEP", {"clamp to 0"}), ("!SLEEP A", {"clamp to 0"}), ("A*SLEEP'", {"clamp to 0"}),
    ("SLEEP | A", {"clamp to 1"}), ("A+SLEEP", {"clamp to 1"}),
    ("!A & SLEEP", set()), ("A & !B", set()), ("A", set()), ("A | SLEEP | B", set()),
])
def test_clamps_in_any_spelling(text, kinds):
    assert yosys.function_kinds(text) == kinds


def test_kinds_of_the_sample_cells():
    cells = yosys.library_cells(ISOLATION_LIBRARY)
    assert "clamp to 0" in cells[ISO0] and "latch" in cells[LATCH]
    assert yosys.library_cells(HL_LIBRARY) == {yosys.TAP: {yosys.TAP}}


@pytest.mark.parametrize("path", [CASES / "nokit.lib", ROOT / "tests" / "cases" / "unit" / "garbled.lib"])
def test_missing_or_garbled_library_fails(path):
    with pytest.raises(YosysError):
        yosys.library_cells(path)


# tool output

def test_stat_lists_unknown_areas():
    counts, unknown = yosys.stat_cells((CASES / "foreign_cell.stat").read_text(), "isolation")
    assert counts == Counter({"nokit_inputiso1p_1": 1, ISO0: 1, LATCH: 1})
    assert unknown == ["nokit_inputiso1p_1"]


def test_garbled_stat_fails():
    with pytest.raises(YosysError, match="unparsed line"):
        yosys.stat_cells((CASES / "garbled.stat").read_text(), "isolation")


@pytest.mark.parametrize("total", [2, 4])
def test_stat_total_one_off_fails(total):
    text = (CASES / "mapped.stat").read_text()
    assert "  3   27.526 cells" in text
    with pytest.raises(YosysError, match=f"add up to 3, not {total}"):
        yosys.stat_cells(text.replace("  3   27.526 cells", f"  {total}   27.526 cells"), "isolation")


@pytest.mark.parametrize("top, text", [
    ("shifters_lh", None), ("isolation", ""),
    ("isolation", (CASES / "mapped.stat").read_text().split("   Chip area")[0]),
])
def test_missing_stat_section_fails(top, text):
    text = (CASES / "mapped.stat").read_text() if text is None else text
    with pytest.raises(YosysError, match="stat: "):
        yosys.stat_cells(text, top)


def test_missing_or_garbled_netlist_fails(tmp_path):
    (tmp_path / "garbled.json").write_text('{"modules": {"isolation": {"cells": ')
    for path, top in [(tmp_path / "none.json", "isolation"), (tmp_path / "garbled.json", "isolation"),
                      (CASES / "mapped.json", "shifters_lh")]:
        with pytest.raises(YosysError):
            yosys.netlist_cells(path, top)


@pytest.mark.parametrize("line", [
    "Warning: Latch inferred for signal `\\isolation.\\held_out' from process `\\isolation.$proc$isolation.v:18$4'",
    "Warnings: 1 unique messages, 1 total",
    "ERROR: ABC script did not complete successfully",
    "Lexer warning: The SystemVerilog keyword `always_latch' (at isolation.v:15) is not recognized",
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
    "ABC: Error: Mapping has failed.",
    "Warning 198: shifters.v line 9, module sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 not found.",
    "Error: 164 garbled.lib line 8, syntax error",
])
def test_warning_or_error_line_is_a_complaint(line):
    assert yosys.complaints(f"first\n{line}\nlast\n") == [line]


def test_ordinary_lines_are_no_complaint():
    text = ("Build succeeded: 0 errors, 0 warnings\n"
            "ABC: Warnings: genlib library reader cannot detect the invertor gate.\n"
            "ABC: + read_lib -w /tmp/pytest-of-root/test_warning_line0/x.lib\n"
            "Removed 0 unused cells and 0 unused wires.\n")
    assert yosys.complaints(text) == []


# which design

@pytest.mark.parametrize("input_rail, design", [
    (1.80, yosys.ISOLATION), (1.79, yosys.SHIFTERS_LH), (1.81, yosys.SHIFTERS_HL)])
def test_design_by_rails(input_rail, design):
    assert yosys.design_for({"vpwr": 1.80, "input_rail": input_rail}) is design


def test_design_of_plan_corners():
    assert yosys.design_for(plan.corner("tt_025C_1v80_in1v40")) is yosys.SHIFTERS_LH
    assert yosys.design_for(plan.corner("tt_025C_1v40_in1v80")) is yosys.SHIFTERS_HL
    assert yosys.design_for(plan.corner("ff_n40C_1v95")) is yosys.ISOLATION


# real flows

def test_lh_top_on_the_lh_sample(tmp_path):
    counts, misses = yosys.run_library(LH_LIBRARY, yosys.SHIFTERS_LH, tmp_path)
    assert misses == []
    assert counts == Counter({yosys.ISOWELL: 1, yosys.TAP: 1})


def test_hl_top_on_the_hl_sample(tmp_path):
    counts, misses = yosys.run_library(HL_LIBRARY, yosys.SHIFTERS_HL, tmp_path)
    assert misses == []
    assert counts == Counter({yosys.TAP: 1})


def test_lh_top_on_the_hl_sample_fails(tmp_path):
    with pytest.raises(YosysError, match="lsbuf_lh_isowell_4"):
        yosys.run_library(HL_LIBRARY, yosys.SHIFTERS_LH, tmp_path)


def test_isolation_on_the_sample(tmp_path):
    counts, misses = yosys.run_library(ISOLATION_LIBRARY, yosys.ISOLATION, tmp_path)
    assert misses == []
    assert counts == Counter({ISO0: 1, ISO1: 1, LATCH: 1})


@pytest.mark.parametrize("term", [None, "dumb"])
def test_the_mapping_ends_where_the_terminal_is_dumb_or_unset(tmp_path, monkeypatch, term):
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    counts, misses = yosys.run_library(ISOLATION_LIBRARY, yosys.ISOLATION, tmp_path)
    assert misses == [] and sum(counts.values()) == 3


def test_isolation_without_a_clamp_to_one_fails(tmp_path):
    # the four-cell sample of an earlier CI cut leaves ABC no cell for the OR
    with pytest.raises(YosysError, match="ABC"):
        yosys.run_library(CASES / "no_clamp_to_one.lib", yosys.ISOLATION, tmp_path)


def test_plain_map_fails_the_proof(tmp_path):
    # plain map lets buffers stand in for the inverters that the library lacks
    text = yosys.ISOLATION["script"].read_text()
    assert text.count('"+strash;map,-a,-p"') == 1
    script = tmp_path / "map.tcl"
    script.write_text(text.replace('"+strash;map,-a,-p"', '"+strash;map"')
                      .replace("[file dirname [info script]]", f"{{{yosys.ISOLATION['script'].parent}}}"))
    with pytest.raises(YosysError, match=r"unproven \$equiv"):
        yosys.run_library(ISOLATION_LIBRARY, dict(yosys.ISOLATION, script=script), tmp_path / "run")


def test_opensta_warning_fails_the_library(tmp_path):
    design = dict(yosys.SHIFTERS_HL, netlist=CASES / "black_box.v")
    counts, misses = yosys.run_library(HL_LIBRARY, design, tmp_path)
    assert any(miss.startswith("OpenSTA: Warning") and "nokit_lsbuf" in miss for miss in misses)
    assert any(miss.startswith("OpenSTA links") for miss in misses)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(YosysError, match="not on PATH"):
        yosys.run_library(HL_LIBRARY, yosys.SHIFTERS_HL, tmp_path)


def test_run_all(tmp_path):
    (tmp_path / "lib" / "plain").mkdir(parents=True)
    for path in (LH_LIBRARY, HL_LIBRARY):
        shutil.copy(path, tmp_path / "lib" / "plain" / path.name)
    text, misses = yosys.run_all(tmp_path)
    assert misses == []
    assert "shifters_lh, pass" in text and "shifters_hl, pass" in text
    assert (tmp_path / "yosys" / "tt_025C_1v40_in1v80__plain" / "shifters_hl.json").is_file()


def test_run_all_flavour_folder_mismatch_fails(tmp_path):
    (tmp_path / "lib" / "extracted").mkdir(parents=True)
    shutil.copy(HL_LIBRARY, tmp_path / "lib" / "extracted" / HL_LIBRARY.name)
    text, misses = yosys.run_all(tmp_path)
    assert len(misses) == 1 and "names flavour plain but lies under" in misses[0]


def test_run_all_without_libraries_fails(tmp_path):
    with pytest.raises(YosysError, match="no library"):
        yosys.run_all(tmp_path)
