import json
import tomllib
from pathlib import Path

import pytest

from scaline import kit
from scaline.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "unit"
KIT = Path("/opt/pdk/sky130A")
CELLS = tomllib.loads((ROOT / "plan.toml").read_text())["cells"]
NO_CELL = "sky130_fd_sc_hd__lpflow_nocell_1"


# cells in the kit

def test_plan_cells_are_in_every_view():
    assert len(CELLS) == 6
    kit.check_cells(CELLS, KIT)


def test_made_up_cell_is_named():
    with pytest.raises(KitError) as caught:
        kit.check_cells(CELLS + [NO_CELL], KIT)
    message = str(caught.value)
    for view in ("SPICE", "CDL", "Verilog model", "Liberty"):
        assert f"{view} " in message
    assert all(NO_CELL in line for line in message.splitlines()[1:])


def test_missing_kit_is_named():
    with pytest.raises(KitError, match="kit nokit is not installed"):
        kit.check_cells(CELLS, "/opt/pdk/nokit")


def test_kit_root_of_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert kit.kit_root("sky130A") == KIT
    with pytest.raises(KitError, match="nokit"):
        kit.kit_root("nokit")


def test_empty_kit_lists_every_missing_view(tmp_path):
    root = tmp_path / "nokit"
    root.mkdir()
    with pytest.raises(KitError) as caught:
        kit.check_cells(CELLS, root)
    message = str(caught.value)
    for name in ("sky130_fd_sc_hd.spice", "sky130_fd_sc_hd.cdl", "sky130_fd_sc_hd.v", "no Liberty file"):
        assert name in message


def test_missing_corner_liberty():
    with pytest.raises(KitError, match="tt_025C_9v99"):
        kit.liberty_path(KIT, "tt_025C_9v99")


# header

def test_header_of_missing_file(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(KitError) as caught:
        kit.parse_header(path, CELLS[2:3])
    assert str(path) in str(caught.value)


def test_header_of_garbled_file():
    path = CASES / "garbled.lib"
    with pytest.raises(KitError) as caught:
        kit.parse_header(path, ["sky130_fd_sc_hd__lpflow_inputiso0p_1"])
    assert str(path) in str(caught.value)


def test_header_without_delay_model():
    path = CASES / "no_delay_model.lib"
    with pytest.raises(KitError) as caught:
        kit.parse_header(path, ["sky130_fd_sc_hd__lpflow_inputiso0p_1"])
    assert str(path) in str(caught.value)
    assert "delay_model" in str(caught.value)


def test_header_comes_from_cache(tmp_path):
    cached = {"format": kit.HEADER_FORMAT, "source": "cache", "cells": {"sky130_fd_sc_hd__lpflow_inputiso0p_1": {}}}
    (tmp_path / "kit_header.tt_025C_1v80.json").write_text(json.dumps(cached))
    header = kit.header("tt_025C_1v80", ["sky130_fd_sc_hd__lpflow_inputiso0p_1"], tmp_path / "nokit", tmp_path)
    assert header == cached


def test_cache_of_an_older_format_goes_back_to_the_kit(tmp_path):
    cached = {"format": kit.HEADER_FORMAT - 1, "source": "cache",
              "cells": {"sky130_fd_sc_hd__lpflow_inputiso0p_1": {}}}
    (tmp_path / "kit_header.tt_025C_1v80.json").write_text(json.dumps(cached))
    with pytest.raises(KitError, match="kit Liberty missing"):
        kit.header("tt_025C_1v80", ["sky130_fd_sc_hd__lpflow_inputiso0p_1"], tmp_path / "nokit", tmp_path)


def test_cache_without_the_cell_goes_back_to_the_kit(tmp_path):
    cached = {"format": kit.HEADER_FORMAT, "source": "cache", "cells": {"sky130_fd_sc_hd__lpflow_inputiso0p_1": {}}}
    (tmp_path / "kit_header.tt_025C_1v80.json").write_text(json.dumps(cached))
    with pytest.raises(KitError, match="kit Liberty missing"):
        kit.header("tt_025C_1v80", [NO_CELL], tmp_path / "nokit", tmp_path)


def test_level_shifter_voltage_ranges_are_read(header):
    for cell in ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"):
        assert header["cells"][cell]["input_voltage_range"] == [1.2, 2.1]
        assert header["cells"][cell]["output_voltage_range"] == [1.2, 2.1]


def test_voltage_range_that_is_no_pair_fails(root, tmp_path):
    cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
    text = kit.liberty_path(root, "tt_025C_1v80").read_text()
    start = text.index(f'cell ("{cell}")')
    old = "input_voltage_range(1.2000000000, 2.1000000000);"
    at = text.index(old, start)
    path = tmp_path / "garbled_range.lib"
    path.write_text(text[:at] + "input_voltage_range(1.2000000000);" + text[at + len(old):])
    with pytest.raises(KitError, match=f"cell {cell} input_voltage_range is not a pair"):
        kit.parse_header(path, [cell])
