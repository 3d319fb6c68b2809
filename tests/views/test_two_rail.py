"""Two-rail corners: every voltage the library states against the voltage its decks applied (R3)."""

import json
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from scaline import plan
from scaline.cards import load as load_card
from scaline.procedures.cell import CellRun
from scaline.views import liberty
from scaline.views.liberty import LibertyError, voltage_ranges

from measured import bound_card

ROOT = plan.ROOT
MEASURED = Path(__file__).resolve().parents[1] / "cases" / "build"
ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"

# corner, cells, and whether the input rail lies below VPWR there
CORNERS = [
    ("tt_025C_1v80_in1v40", [ISOWELL, TAP], True),
    ("tt_025C_1v40_in1v80", [TAP], False),
]


def text(value):
    return str(getattr(value, "value", value))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    shutil.copytree(MEASURED / "measure", build / "measure")
    shutil.copy(MEASURED / "kit_header.tt_025C_1v80.json", build)
    return build, liberty.write(build, ROOT / "cells")


def deck_rails(run):
    """The rail voltages of the .param line that every deck of the run starts from."""
    line = run.bench.rail_lines().splitlines()[0]
    assert line.startswith(".param ")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.eE+]+)", line)}


def library_voltages(path):
    library = parse_liberty(path.read_text())
    mapped = {text(name): float(volts) for name, volts in library.get_attributes("voltage_map")}
    conditions = library.get_groups("operating_conditions")[0]
    return library, mapped, float(library.get("nom_voltage")), text(conditions.args[0]), float(conditions.get("voltage"))


@pytest.mark.parametrize("corner_name, cells, input_below", CORNERS)
def test_every_voltage_is_the_one_the_deck_applied(written, corner_name, cells, input_below, root, tmp_path):
    build, paths = written
    corner = plan.corner(corner_name)
    header = json.loads((build / "kit_header.tt_025C_1v80.json").read_text())
    for cell in cells:
        path = build / "lib" / "plain" / "cells" / corner_name / f"{cell}.lib"
        assert path in paths
        library, mapped, nominal, conditions, volts = library_voltages(path)
        card = bound_card(cell, corner_name)
        run = CellRun(card, corner, "plain", header, root, tmp_path)
        applied = deck_rails(run)

        # VDD is no pin's rail: it is the output rail again, under the name that OpenSTA's prima reads
        assert mapped.pop("VDD") == pytest.approx(applied["VPWR"], abs=1e-9)
        assert set(mapped) == set(card.pg_pins) == set(applied)
        for rail, value in mapped.items():
            assert value == pytest.approx(applied[rail], abs=1e-9), (cell, rail)
        assert nominal == pytest.approx(applied["VPWR"], abs=1e-9)
        assert volts == pytest.approx(applied["VPWR"], abs=1e-9)
        assert conditions == corner_name
        assert text(library.get("default_operating_conditions")) == corner_name
        input_rail = card.input_rail()
        assert (applied[input_rail] < applied["VPWR"]) == input_below
        assert applied["VPB"] == applied["VPWR"]


@pytest.mark.parametrize("corner_name, cells, input_below", CORNERS)
def test_corner_library_maps_the_rails_of_its_cells(written, corner_name, cells, input_below):
    build, _ = written
    corner = plan.corner(corner_name)
    _, mapped, nominal, _, volts = library_voltages(build / "lib" / "plain" /
                                                   f"scaline_lpflow__{corner_name}__plain.lib")
    assert nominal == volts == corner["vpwr"]
    for cell in cells:
        card = load_card(ROOT / "cells", cell)
        assert mapped[card.input_rail()] == corner["input_rail"]
        assert mapped["VPWR"] == mapped["VPB"] == corner["vpwr"]


# voltage ranges

KIT_CELL = {"input_voltage_range": [1.2, 2.1], "output_voltage_range": [1.3, 2.0]}


def rails(input_rail, vpwr):
    return {"LOWLVPWR": input_rail, "VGND": 0.0, "VNB": 0.0, "VPB": vpwr, "VPWR": vpwr}


@pytest.mark.parametrize("input_rail, vpwr", [(1.2, 1.3), (2.1, 2.0), (1.4, 1.8)])
def test_rails_inside_the_ranges_are_written(input_rail, vpwr):
    card = bound_card(ISOWELL)
    written = {attribute.name: attribute.value for attribute in voltage_ranges(card, KIT_CELL,
                                                                               rails(input_rail, vpwr))}
    assert written == {"input_voltage_range": [1.2, 2.1], "output_voltage_range": [1.3, 2.0]}


@pytest.mark.parametrize("input_rail, vpwr, message", [
    (1.19, 1.8, "input_voltage_range 1.2 to 2.1 V leaves out LOWLVPWR at 1.19 V"),
    (2.11, 1.8, "input_voltage_range 1.2 to 2.1 V leaves out LOWLVPWR at 2.11 V"),
    (1.4, 1.29, "output_voltage_range 1.3 to 2 V leaves out VPWR at 1.29 V"),
    (1.4, 2.01, "output_voltage_range 1.3 to 2 V leaves out VPWR at 2.01 V"),
])
def test_rail_just_outside_a_range_stops_the_writer(input_rail, vpwr, message):
    card = bound_card(ISOWELL)
    with pytest.raises(LibertyError, match=message):
        voltage_ranges(card, KIT_CELL, rails(input_rail, vpwr))


def test_missing_range_stops_the_writer():
    card = bound_card(ISOWELL)
    with pytest.raises(LibertyError, match="no output_voltage_range"):
        voltage_ranges(card, {"input_voltage_range": [1.2, 2.1]}, rails(1.4, 1.8))


# level shifter attributes

def test_level_shifter_attributes_are_written(written):
    build, _ = written
    library = parse_liberty((build / "lib" / "plain" / "scaline_lpflow__tt_025C_1v80_in1v40__plain.lib").read_text())
    found = {text(cell.args[0]): cell for cell in library.get_groups("cell")}
    for cell, kind, rail in ((ISOWELL, "LH", "LOWLVPWR"), (TAP, "HL_LH", "VPWRIN")):
        group = found[cell]
        assert text(group.get("is_level_shifter")) == "true"
        assert text(group.get("level_shifter_type")) == kind
        pins = {text(pin.args[0]): pin for pin in group.get_groups("pin")}
        assert text(pins["A"].get("input_signal_level")) == rail
        assert text(pins["A"].get("related_power_pin")) == rail
        assert text(pins["X"].get("output_signal_level")) == "VPWR"
        down = text(pins["X"].get("power_down_function"))
        assert f"!{rail}" in down and "!VPWR" in down
        related = {(text(entry.get("when")), text(entry.get("related_pg_pin")))
                   for entry in group.get_groups("leakage_power")}
        for state in ("A", "!A"):
            assert (state, "VPWR") in related and (state, rail) in related


# the slow and fast two-rail corners, written from the typical measurements

SLOW_FAST = [
    ("ss_n40C_1v76_in1v35", "tt_025C_1v80_in1v40", "extracted", [ISOWELL, TAP]),
    ("ff_n40C_1v95_in1v56", "tt_025C_1v80_in1v40", "plain", [ISOWELL, TAP]),
    ("ss_n40C_1v35_in1v76", "tt_025C_1v40_in1v80", "extracted", [TAP]),
    ("ff_n40C_1v56_in1v95", "tt_025C_1v40_in1v80", "plain", [TAP]),
]


@pytest.fixture(scope="module")
def header_cache(tmp_path_factory):
    # one parse of each kit corner for all four cases
    return tmp_path_factory.mktemp("headers")


@pytest.mark.parametrize("corner_name, typical, flavour, cells", SLOW_FAST)
def test_slow_and_fast_headers_take_every_voltage_from_the_table(corner_name, typical, flavour, cells, root,
                                                                 header_cache, tmp_path):
    from scaline import kit

    corner = plan.corner(corner_name)
    header = kit.header(corner["kit"], plan.load()["cells"], root, header_cache)
    shutil.copy(header_cache / f"kit_header.{corner['kit']}.json", tmp_path)
    assert header["operating_conditions"]["name"] == corner["kit"]
    measure = tmp_path / "measure" / corner_name / flavour
    measure.mkdir(parents=True)
    for cell in cells:
        result = json.loads((MEASURED / "measure" / typical / "plain" / f"{cell}.json").read_text())
        rails = plan.rails(load_card(ROOT / "cells", cell), corner)
        result.update(corner=corner_name, flavour=flavour, rails=rails, temp=corner["temp"])
        (measure / f"{cell}.json").write_text(json.dumps(result))
    paths = liberty.write(tmp_path, ROOT / "cells", flavour)
    library_path = tmp_path / "lib" / flavour / f"scaline_lpflow__{corner_name}__{flavour}.lib"
    assert library_path in paths

    library, mapped, nominal, conditions, volts = library_voltages(library_path)
    assert nominal == volts == corner["vpwr"]
    assert conditions == corner_name
    assert float(library.get("nom_temperature")) == corner["temp"]
    assert float(library.get_groups("operating_conditions")[0].get("temperature")) == corner["temp"]
    input_rails = {"LOWLVPWR", "VPWRIN"} & set(mapped)
    assert input_rails and all(mapped[rail] == corner["input_rail"] for rail in input_rails)
    assert mapped["VPWR"] == mapped["VPB"] == corner["vpwr"]
    assert all(mapped[rail] == 0.0 for rail in ("VGND", "VNB") if rail in mapped)
    # the header constants are the equal-rail kit corner's, never a voltage of it
    assert corner["vpwr"] != corner["input_rail"]
