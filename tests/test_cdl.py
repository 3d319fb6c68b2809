import re
from pathlib import Path

import pytest

from scaline import kit, netlist, spice
from scaline.cards import load as load_card
from scaline.procedures import truth
from scaline.procedures.cell import CellRun, CharacteriseError
from scaline.netlist import NetlistError, cdl_to_spice, subcircuit

from measured import bindings

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


def converted(text):
    return [line.split() for line in cdl_to_spice(text, "test").splitlines()]


def test_devices_become_kit_subcircuits():
    ports, text = subcircuit(CASES / "two_devices.cdl", "inv_cdl")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    lines = converted(text)
    assert lines[0][:2] == [".SUBCKT", "inv_cdl"]
    assert lines[-1] == [".ENDS", "inv_cdl"]
    assert lines[1] == ["XMI1", "Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt",
                        "m=2", "w=1.0", "l=0.15", "mult=1", "sa=0.265", "sb=0.265", "sd=0.28"]
    assert lines[2][:6] == ["XMI2", "Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8"]
    assert len(lines) == 4


@pytest.mark.parametrize("old, new, message", [
    ("topography=normal area=0.063", "topography=normal flavour=1", "parameter flavour"),
    ("mult=1 sa=0.265\n", "mult=1 sa=\n", "cannot be read: sa="),
    ("MI2 Y A VGND VNB nfet_01v8", "RI2 Y A VGND VNB nfet_01v8", "RI2 is no MOS device"),
    ("MI2 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15", "MI2 Y A VGND VNB nfet_01v8 m=1 w=0.65", "no w or l"),
    ("MI1 Y A VPWR VPB pfet_01v8_hvt", "MI1 Y A VPWR pfet_01v8_hvt", "four nets and a model"),
])
def test_garbled_device_lines_fail(old, new, message):
    text = (CASES / "two_devices.cdl").read_text()
    assert old in text
    with pytest.raises(NetlistError, match=message):
        cdl_to_spice(text.replace(old, new), "test")


def test_isowell_netlist_is_the_kit_cdl(tmp_path):
    root = kit.kit_root()
    card = load_card(ROOT / "cells", ISOWELL)
    ports, path = netlist.prepare(card, root, "tt", tmp_path)
    assert ports == ["A", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "X"]
    text = path.read_text()
    assert str(kit.views(root)["CDL"]) in text.splitlines()[0]
    devices = netlist.devices(text)
    assert len(devices) == 10
    # one VGND: no device of the converted cell sits on the kit SPICE's split piece
    assert "a_424_82#" not in text
    output_stage = [line.split() for line in text.splitlines() if line.startswith(("XMI24 ", "XMI25 "))]
    assert [fields[1] for fields in output_stage] == ["X", "X"]
    assert all("m=4" in fields for fields in output_stage)


@pytest.mark.spice
def test_kit_spice_of_isowell_stops_the_truth_table(ngspice, root, corner, header, tmp_path):
    # The same card on the kit's SPICE view: its lower VGND piece floats, so X stays near 0.45 V for A=0.
    text = (ROOT / "cells" / "lpflow_lsbuf_lh_isowell_4.toml").read_text()
    assert 'netlist = "CDL"' in text
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "lpflow_lsbuf_lh_isowell_4.toml").write_text(text.replace('netlist = "CDL"', 'netlist = "SPICE"'))
    run = CellRun(load_card(cells, ISOWELL).bind(bindings(ISOWELL)), corner, "plain", header, root, tmp_path / "build")
    assert "a_424_82#" in run.bench.netlist.read_text()

    values = spice.run(truth.truth_job(run))
    with pytest.raises(CharacteriseError) as caught:
        truth.apply_truth(run, values)
    message = str(caught.value)
    assert "A=0" in message and "A=1" not in message
    volts = float(re.search(r"X settles at ([\d.]+) V", message).group(1))
    assert 0.3 < volts < 0.6


# the extracted flavour

def test_extracted_netlist_missing_names_the_command(tmp_path):
    card = load_card(ROOT / "cells", ISOWELL)
    with pytest.raises(NetlistError, match="run scaline extract first"):
        netlist.prepare(card, kit.kit_root(), "tt", tmp_path / "run", "extracted", tmp_path / "build")


def test_extracted_netlist_is_taken_from_the_build(tmp_path):
    card = load_card(ROOT / "cells", ISOWELL)
    ports, text = subcircuit(kit.views(kit.kit_root())["CDL"], ISOWELL)
    extracted = tmp_path / "build" / "extracted" / f"{ISOWELL}.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(cdl_to_spice(text, "test"))
    found, path = netlist.prepare(card, kit.kit_root(), "tt", tmp_path / "run", "extracted", tmp_path / "build")
    assert found == ports
    assert str(extracted) in path.read_text().splitlines()[0]
    with pytest.raises(NetlistError, match="no flavour"):
        netlist.prepare(card, kit.kit_root(), "tt", tmp_path / "run", "layout", tmp_path / "build")


def test_net_names_with_and_without_the_hash():
    assert netlist.net("X1 a_476_47# b c d model", "a_476_47#", "kit") == "a_476_47#"
    assert netlist.net("X1 a_476_47 b c d model", "a_476_47#", "extracted") == "a_476_47"
    with pytest.raises(NetlistError, match="no net a_629_21#"):
        netlist.net("X1 a_476_47 b c d model", "a_629_21#", "extracted")


def test_extract_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("shutil.which", lambda name: None)
    with pytest.raises(NetlistError, match="signoff is not on PATH"):
        netlist.extract(tmp_path / "config.toml", tmp_path / "build", [ISOWELL], tmp_path)


def test_extract_that_writes_no_netlist_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    with pytest.raises(NetlistError, match="wrote no"):
        netlist.extract(tmp_path / "config.toml", tmp_path / "build", [ISOWELL], tmp_path)
