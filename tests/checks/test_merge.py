"""The merge check: its judgement of merged against unmerged figures, and one cell in ngspice."""

import json
import shutil
from pathlib import Path

import pytest

from scaline import spice
from scaline.checks import merge
from scaline.checks.merge import MergeCheckError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "build"
DECK = Path("merge_check/cell/unmerged/delay/deck.sp")


def row(kind, merged, unmerged=1.0e-10, reltol=1.001e-10, what="figure", figure=None, cell="cell"):
    return {"cell": f"tt_025C_1v80 plain {cell}", "kind": kind, "figure": figure or kind, "what": what,
            "merged": merged, "unmerged": unmerged, "unmerged_reltol": reltol}


def quiet_rows():
    """One row of every kind whose merged value equals the unmerged one; each has a noise of 1e-13."""
    return [row(kind, 1.0e-10) for kind in merge.KINDS]


# noise limit

def test_a_merged_value_just_past_the_noise_misses():
    rows = quiet_rows() + [row("delay", 1.0011e-10, reltol=1.0e-10, what="late")]
    noise, misses = merge.judge(rows)
    assert noise[("tt_025C_1v80 plain cell", "delay")][0] == pytest.approx(1e-13)
    assert [entry["what"] for entry in misses] == ["late"]


def test_a_merged_value_just_inside_the_noise_passes():
    rows = quiet_rows() + [row("delay", 1.0009e-10, reltol=1.0e-10, what="late")]
    _, misses = merge.judge(rows)
    assert misses == []


def test_a_merged_value_below_the_unmerged_one_misses_as_one_above_does():
    rows = quiet_rows() + [row("slew", 0.9989e-10, reltol=1.0e-10, what="early")]
    _, misses = merge.judge(rows)
    assert [entry["what"] for entry in misses] == ["early"]


def test_leakage_is_reported_and_not_judged():
    rows = quiet_rows() + [row("leakage", 1.5e-10, what="moved")]
    noise, misses = merge.judge(rows)
    assert misses == []
    assert rows[-1]["difference"] == pytest.approx(5e-11)
    assert noise[("tt_025C_1v80 plain cell", "leakage")][0] == pytest.approx(1e-13)


def test_leakage_that_no_reltol_moves_is_no_error():
    rows = [row(kind, 1.0e-10) for kind in merge.JUDGED] + [row("leakage", 1.0e-10, reltol=1.0e-10)]
    assert merge.judge(rows)[1] == []


# worst of several

@pytest.mark.parametrize("order", [1, -1])
def test_the_noise_is_the_largest_reltol_difference_in_either_order(order):
    rows = quiet_rows() + [row("charge", 1e-10, reltol=1.002e-10, what="wide"),
                           row("charge", 1e-10, reltol=0.9995e-10, what="narrow")][::order]
    noise, _ = merge.judge(rows)
    value, worst = noise[("tt_025C_1v80 plain cell", "charge")]
    assert value == pytest.approx(2e-13)
    assert worst["what"] == "wide"


def test_each_rail_and_cell_is_judged_against_its_own_noise():
    # a large noise on VPWR or on another cell does not cover a difference on VPB
    rows = quiet_rows() + [row("charge", 1e-10, reltol=1.01e-10, figure="q_VPWR"),
                           row("charge", 1e-10, reltol=1.01e-10, figure="q_VPB", cell="other"),
                           row("charge", 1.0002e-10, reltol=1.0001e-10, figure="q_VPB", what="small rail")]
    _, misses = merge.judge(rows)
    assert [entry["what"] for entry in misses] == ["small rail"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_merged_difference_is_picked_in_either_order(order):
    # a smaller difference can be the larger share, because each figure has a noise of its own
    rows = quiet_rows() + [row("delay", 1.0002e-10, reltol=1.001e-10, what="small", figure="delay"),
                           row("delay", 0.9999e-10, reltol=1.0001e-10, what="large", figure="other")][::order]
    merge.judge(rows)
    worst = merge.worst(rows, "delay")
    assert worst["what"] == "large"
    assert worst["difference"] == pytest.approx(1e-14)


# missing and garbled results

@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "1e-10", True])
def test_a_figure_that_is_no_number_fails(value):
    rows = quiet_rows() + [row("delay", value, what="broken")]
    with pytest.raises(MergeCheckError, match="broken: merged is"):
        merge.judge(rows)


def test_a_kind_without_figures_fails():
    rows = [entry for entry in quiet_rows() if entry["kind"] != "leakage"]
    with pytest.raises(MergeCheckError, match="no leakage figure"):
        merge.judge(rows)


def test_nothing_simulated_fails():
    with pytest.raises(MergeCheckError, match="nothing was simulated"):
        merge.judge([])


def test_a_noise_of_zero_fails():
    rows = [row(kind, 1.0e-10, reltol=1.0e-10) for kind in merge.KINDS]
    with pytest.raises(MergeCheckError, match="plain cell: the reltol change moved no delay"):
        merge.judge(rows)


def test_a_delay_point_without_a_charge_fails_with_its_deck():
    measured = {"delay": 1e-10, "t_first": 1e-10, "t_second": 1.5e-10, "q_VPWR": -1e-14}
    with pytest.raises(MergeCheckError, match=f"{DECK}: q_VGND is None"):
        merge.delay_figures(measured, {"VPWR": 1.8, "VGND": 0.0}, DECK)


def test_a_garbled_delay_point_fails_with_its_deck():
    text = "scaline point=0 delay=1e-10 t_first=1e-10 t_second=failed q_VPWR=-1e-14\n"
    with pytest.raises(spice.SpiceError, match=f"{DECK}: point 0: t_second was not measured"):
        spice.parse(text, DECK, 1, ["delay", "t_first", "t_second", "q_VPWR"])


def test_a_run_without_its_result_fails():
    found = {"merged": {("delay", "delay"): 1e-10}, "unmerged": {("delay", "delay"): 1e-10}}
    with pytest.raises(MergeCheckError, match="no result from the unmerged_reltol run"):
        merge.rows_of("cell", "delay A-X rise", found)


def test_a_run_that_lacks_a_figure_of_the_merged_one_fails():
    found = {"merged": {("delay", "delay"): 1e-10, ("slew", "slew"): 2e-11},
             "unmerged": {("delay", "delay"): 1e-10, ("slew", "slew"): 2e-11},
             "unmerged_reltol": {("delay", "delay"): 1e-10}}
    with pytest.raises(MergeCheckError, match="the unmerged_reltol run has no slew"):
        merge.rows_of("cell", "delay A-X rise", found)


def test_leakage_without_a_state_fails():
    with pytest.raises(MergeCheckError, match="no leakage state"):
        merge.leakage_figures([], {"VPWR": 1.8}, DECK)


# the settings of each run in the deck text

DELAY_DECK = ("* title\n.option seed=1\n.option klu method=gear reltol=1e-4 abstol=1e-13\n.control\n"
              "tran 3e-12 2.5e-09 0 3e-12\ntran 7.5e-13 3e-10 0 7.5e-13\n.endc\n")
LEAKAGE_DECK = "* title\n.option seed=1\n.option gmin=1e-15 abstol=1e-16 vntol=1e-9\n.control\n.endc\n"


@pytest.mark.parametrize("variant, reltol, steps", [
    ("merged", "1e-6", ("1e-12", "7.5e-13")), ("unmerged", "1e-6", ("1e-12", "7.5e-13")),
    ("unmerged_reltol", "1e-7", ("5e-13", "5e-13")),
])
def test_a_delay_deck_runs_at_its_variants_reltol_and_largest_step(variant, reltol, steps):
    text = merge.tightened(DELAY_DECK, "delay", DECK, variant)
    assert f".option klu method=gear reltol={reltol} abstol=1e-13\n" in text
    assert "1e-4" not in text
    # a step already below the variant's largest step stays
    assert f"tran {steps[0]} 2.5e-09 0 {steps[0]}\ntran {steps[1]} 3e-10 0 {steps[1]}\n" in text


def test_a_leakage_deck_gains_a_reltol_in_the_noise_run_alone():
    text = merge.tightened(LEAKAGE_DECK, "leakage", DECK, "unmerged_reltol")
    assert ".option gmin=1e-15 reltol=1e-5 abstol=1e-16 vntol=1e-9\n" in text
    for variant in ("merged", "unmerged"):
        assert merge.tightened(LEAKAGE_DECK, "leakage", DECK, variant) == LEAKAGE_DECK


@pytest.mark.parametrize("deck, kind", [
    (DELAY_DECK.replace("reltol=1e-4 ", "reltol=1e-3 "), "delay"),
    (DELAY_DECK + ".option reltol=1e-4 abstol=1e-12\n", "delay"),
    (DELAY_DECK.replace(".option klu", "* klu"), "delay"),
    (LEAKAGE_DECK.replace("gmin=1e-15", "gmin=1e-14"), "leakage"),
])
def test_a_deck_whose_reltol_cannot_be_found_once_fails(deck, kind):
    with pytest.raises(MergeCheckError, match=str(DECK)):
        merge.tightened(deck, kind, DECK, "unmerged_reltol")


@pytest.mark.parametrize("deck", [
    DELAY_DECK.replace("tran 3e-12 2.5e-09 0 3e-12\ntran 7.5e-13 3e-10 0 7.5e-13\n", ""),
    DELAY_DECK.replace("tran 3e-12 2.5e-09 0 3e-12", "tran 3e-12 2.5e-09 0 4e-12"),
])
def test_a_delay_deck_without_a_tran_line_to_tighten_fails(deck):
    with pytest.raises(MergeCheckError, match="tran lines"):
        merge.tightened(deck, "delay", DECK, "merged")


def test_a_leakage_deck_that_already_sets_reltol_fails():
    with pytest.raises(MergeCheckError, match="sets reltol 2 times"):
        merge.tightened(LEAKAGE_DECK + ".option reltol=1e-3\n", "leakage", DECK, "unmerged_reltol")


# one cell in ngspice

@pytest.mark.spice
def test_tap_1_merges_without_a_miss(ngspice, root, tmp_path):
    shutil.copy(CASES / "kit_header.tt_025C_1v80.json", tmp_path)
    cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
    text, misses = merge.run(tmp_path, ROOT / "cells", root, [("tt_025C_1v80", "plain", [cell])], 2,
                                  stream=None)
    assert misses == []
    assert "tt_025C_1v80 plain lpflow_lsbuf_lh_hl_isowell_tap_1: 16 devices, 10 merged" in text
    folder = tmp_path / "merge_check" / "tt_025C_1v80" / "plain" / "lpflow_lsbuf_lh_hl_isowell_tap_1"
    for variant in merge.VARIANTS:
        assert (folder / variant / "leakage" / "deck.log").is_file()
    # the merged decks read a netlist with fewer devices, and each run's decks have its own settings
    assert "16 devices written as 10" in next((folder / "merged" / "netlist").glob("*.spice")).read_text()
    for variant, reltol in (("merged", "1e-6"), ("unmerged", "1e-6"), ("unmerged_reltol", "1e-7")):
        decks = list((folder / variant).glob("delay*/deck.sp"))
        assert decks and all(f"reltol={reltol} " in path.read_text() for path in decks)
    assert all("reltol=1e-5" in path.read_text() for path in (folder / "unmerged_reltol").glob("leakage/deck.sp"))
    assert not any("reltol=" in path.read_text() for path in (folder / "unmerged").glob("leakage/deck.sp"))
    figures = json.loads((tmp_path / "merge_check" / "figures.json").read_text())
    # the two netlists ran apart: some judged figure differs, if only in the last printed digit
    assert any(row["kind"] in merge.JUDGED and row["merged"] != row["unmerged"] for row in figures)
