import re
from pathlib import Path

from scaline import kit

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
CELLS = ["sky130_fd_sc_hd__lpflow_inputiso0p_1", "sky130_fd_sc_hd__lpflow_inputisolatch_1",
         "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"]
NUMBER = re.compile(r"-?\d+\.\d+(?:[eE][-+]?\d+)?|-?\d+[eE][-+]?\d+")


def cell_block(text, cell):
    start = text.index(f'cell ("{cell}")')
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    raise AssertionError(f"unterminated cell {cell}")


def without_groups(block, name):
    """The block with every group whose name starts with `name` left out, braces and all."""
    while (start := block.find(name)) >= 0:
        depth = 0
        for position in range(block.index("{", start), len(block)):
            depth += {"{": 1, "}": -1}.get(block[position], 0)
            if depth == 0:
                block = block[:start] + block[position + 1:]
                break
        else:
            raise AssertionError(f"unterminated group {name}")
    return block


def table_numbers(block):
    """Numbers of values(...) and of simple attributes, leaving out the index grids and the limits.

    The output current vectors are left out too: the kit ships none to copy, and with thousands of six-digit
    currents one of them may equal a kit delay by chance (0.0374318 mA against 0.0374318 ns in the sample
    at commit ed13e79)."""
    block = without_groups(block, "output_current_")
    numbers = set()
    for match in re.finditer(r"values\s*\((.*?)\);", block, flags=re.S):
        numbers |= {float(item) for item in NUMBER.findall(match.group(1))}
    for match in re.finditer(r"\b(capacitance|rise_capacitance|fall_capacitance|value|cell_leakage_power)\s*:"
                             r"\s*([-\d.eE+]+)", block):
        numbers.add(float(match.group(2)))
    numbers.discard(0.0)
    return numbers


def full_swing_widths(cell):
    """Pulse widths that the driver ramp sets (a pulse one ramp wide), which equal the kit's by construction."""
    import json

    path = ROOT / "tests" / "cases" / "build" / "measure" / "tt_025C_1v80" / "plain" / f"{cell}.json"
    found = set()
    for group in json.loads(path.read_text()).get("constraints", []):
        for entry in group["tables"].values():
            found |= {round(value, 10) for value, limit in zip(entry["values"], entry["limits"]) if limit == "full swing"}
    return found


def test_no_kit_table_value_in_the_sample():
    kit_text = kit.liberty_path(kit.kit_root(), "tt_025C_1v80").read_text()
    ours = SAMPLE.read_text()
    for cell in CELLS:
        theirs = table_numbers(cell_block(kit_text, cell))
        written = table_numbers(cell_block(ours, cell))
        assert len(theirs) > 200 and len(written) > 200, cell
        shared = (theirs & written) - full_swing_widths(cell)
        assert not shared, f"{cell}: kit values in our tables: {sorted(shared)[:10]}"


def test_output_current_vectors_are_left_out_and_the_rest_kept():
    block = ('cell ("x") { timing () { cell_rise ("t") { values ("0.5, 0.25"); }\n'
             'output_current_rise () { vector ("c") { reference_time : 0.1; values ("0.0374318, 1.5"); } } } }')
    assert table_numbers(block) == {0.5, 0.25}


def test_the_check_finds_a_planted_kit_value():
    kit_text = kit.liberty_path(kit.kit_root(), "tt_025C_1v80").read_text()
    theirs = table_numbers(cell_block(kit_text, CELLS[0]))
    planted = cell_block(SAMPLE.read_text(), CELLS[0]).replace("values (", f"values (\"{sorted(theirs)[5]!r}, ", 1)
    assert theirs & table_numbers(planted)
