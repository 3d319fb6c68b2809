"""Parallel devices merged into one with m=."""

from pathlib import Path

import pytest

from scaline import kit, netlist
from scaline.cards import load as load_card
from scaline.netlist import NetlistError, merge_parallel

ROOT = Path(__file__).resolve().parent.parent
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
NFET = "sky130_fd_pr__nfet_01v8"


def body(*devices):
    return "\n".join([".subckt two A X VGND VNB", *devices, "Cw0 X VGND 1e-16", ".ends two"]) + "\n"


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_devices_that_differ_only_in_as_stay_apart():
    text, before, after = merge_parallel(body(
        f"X0 X A VGND VNB {NFET} ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15",
        f"X1 X A VGND VNB {NFET} ad=0.08775 pd=0.92 as=0.169 ps=0.92 w=0.65 l=0.15"), "test")
    assert (before, after) == (2, 2)
    assert [fields[0] for fields in device_lines(text)] == ["X0", "X1"]
    assert all(not field.startswith("m=") for fields in device_lines(text) for field in fields)


def test_a_drain_and_source_swap_merges_with_its_sided_parameters_swapped():
    text, before, after = merge_parallel(body(
        f"X0 X A VGND VNB {NFET} ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.65 l=0.15",
        f"X1 VGND A X VNB {NFET} ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.65 l=0.15"), "test")
    assert (before, after) == (2, 1)
    assert device_lines(text) == [["X0", "X", "A", "VGND", "VNB", NFET, "ad=0.1", "pd=1.0", "as=0.2", "ps=2.0",
                                   "w=0.65", "l=0.15", "m=2"]]


def test_a_swap_whose_areas_do_not_follow_stays_apart():
    _, _, after = merge_parallel(body(
        f"X0 X A VGND VNB {NFET} ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.65 l=0.15",
        f"X1 VGND A X VNB {NFET} ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.65 l=0.15"), "test")
    assert after == 2


@pytest.mark.parametrize("second", [
    f"X1 X A VGND VPB {NFET} w=0.65 l=0.15",
    f"X1 X X VGND VNB {NFET} w=0.65 l=0.15",
    "X1 X A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15",
    f"X1 X A VGND VNB {NFET} w=0.65 l=0.15 nf=2",
])
def test_devices_on_other_nets_models_or_parameters_stay_apart(second):
    _, _, after = merge_parallel(body(f"X0 X A VGND VNB {NFET} w=0.65 l=0.15", second), "test")
    assert after == 2


def test_a_device_that_carries_m_adds_its_count():
    text, before, after = merge_parallel(body(
        f"X0 X A VGND VNB {NFET} m=4 w=0.65 l=0.15",
        f"X1 X A VGND VNB {NFET} w=0.65 l=0.15",
        f"X2 VGND A X VNB {NFET} M=3 w=0.65 l=0.15"), "test")
    assert (before, after) == (3, 1)
    assert device_lines(text)[0][-1] == "m=8"


def test_other_lines_keep_their_place():
    text, _, _ = merge_parallel(body(f"X0 X A VGND VNB {NFET} w=0.65 l=0.15",
                                     f"X1 X A VGND VNB {NFET} w=0.65 l=0.15"), "test")
    assert text.splitlines()[0] == ".subckt two A X VGND VNB"
    assert text.splitlines()[-2:] == ["Cw0 X VGND 1e-16", ".ends two"]


@pytest.mark.parametrize("line, message", [
    (f"X0 X A VGND {NFET} w=0.65 l=0.15", "four nets and a model"),
    (f"X0 X A VGND VNB {NFET} w=0.65 VGND l=0.15", "four nets and a model"),
    (f"X0 X A VGND VNB {NFET} w= l=0.15", "cannot be read: w="),
    (f"X0 X A VGND VNB {NFET} w=0.65 w=0.42 l=0.15", "cannot be read: w=0.42"),
    (f"X0 X A VGND VNB {NFET} m=1.5 w=0.65 l=0.15", "m=1.5, which is no count"),
    (f"X0 X A VGND VNB {NFET} m=two w=0.65 l=0.15", "m=two, which is no count"),
])
def test_a_garbled_device_line_fails_with_where_it_came_from(line, message):
    with pytest.raises(NetlistError, match=f"cell.spice: X0 .*{message}"):
        merge_parallel(body(line), "cell.spice")


def test_a_garbled_extracted_netlist_fails_with_its_path(tmp_path):
    card = load_card(ROOT / "cells", ISOBUF)
    source = tmp_path / "build" / "extracted" / f"{ISOBUF}.spice"
    source.parent.mkdir(parents=True)
    source.write_text(f".subckt {ISOBUF} A SLEEP VGND VNB VPB VPWR X\n"
                      f"X0 X A VGND VNB {NFET} ad=0.1 as w=0.65 l=0.15\n.ends\n")
    with pytest.raises(NetlistError, match=str(source)):
        netlist.prepare(card, kit.kit_root(), "tt", tmp_path / "run", "extracted", tmp_path / "build")


def test_the_kit_netlist_of_isobufsrc_8_merges_from_36_devices_to_6(tmp_path):
    card = load_card(ROOT / "cells", ISOBUF)
    _, path = netlist.prepare(card, kit.kit_root(), "tt", tmp_path / "merged")
    _, whole = netlist.prepare(card, kit.kit_root(), "tt", tmp_path / "whole", merge=False)
    text = path.read_text()
    assert "36 devices written as 6" in text.splitlines()[1]
    assert len(netlist.devices(text)) == 6
    counts = sorted(int(field[2:]) for fields in device_lines(text) for field in fields if field.startswith("m="))
    assert counts == [2, 2, 8, 8, 8, 8]
    assert len(netlist.devices(whole.read_text())) == 36
    assert "merged" not in whole.read_text()


def test_leakage_decks_read_the_unmerged_netlist_and_transients_the_merged_one(tmp_path):
    import json

    from scaline import characterise, plan

    from measured import bound_card

    header = json.loads((ROOT / "tests" / "cases" / "build" / "kit_header.tt_025C_1v80.json").read_text())
    run = characterise.CellRun(bound_card(ISOBUF), plan.corner("tt_025C_1v80"), "plain", header, kit.kit_root(),
                               tmp_path)
    merged, devices = run.bench.netlist.resolve(), run.bench.dc_netlist.resolve()
    assert "36 devices written as 6" in merged.read_text()
    assert len(netlist.devices(devices.read_text())) == 36
    vectors = [{"A": 0, "SLEEP": 0}]
    assert f'.include "{devices}"' in run.bench.leakage(vectors)
    arc = {"related_pin": "A", "output": "X"}
    deck = run.bench.delay(arc, True, True, {"SLEEP": 0}, [(0.01, 0.0005)])
    assert f'.include "{merged}"' in deck and str(devices) not in deck


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss (design review G6): the DC sweep that binds tap_1's A at the LH "
                                       "corner lands on VPWR with the merged netlist and on VPWRIN with the kit's "
                                       "devices, so the build's DC decks read the unmerged netlist")
def test_the_binding_of_tap_1_at_the_lh_corner_does_not_depend_on_the_merge(ngspice, root, tmp_path):
    import json

    from scaline import plan, spice
    from scaline.cards import load
    from scaline.procedures import rails
    from scaline.procedures.cell import CellRun

    header = json.loads((ROOT / "tests" / "cases" / "build" / "kit_header.tt_025C_1v80.json").read_text())
    found = {}
    for merge in (False, True):
        card = load(ROOT / "cells", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1")
        run = CellRun(card, plan.corner("tt_025C_1v80_in1v40"), "plain", header, root, tmp_path / str(merge))
        run.bench.dc_netlist = run.bench.netlist if merge else run.bench.dc_netlist
        rails.apply_binding(run, spice.run(rails.binding_job(run)))
        found[merge] = run.result["pg"]["bindings"]["A"]["related_power_pin"]
    assert found[False] == "VPWRIN"
    assert found[True] == found[False]
