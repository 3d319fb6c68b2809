"""The installed process kit: its views of each cell and the header of its Liberty."""

import json
import mmap
import os
import re
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(Exception):
    pass


def kit_root(name=None):
    name = name or os.environ.get("PDK", "sky130A")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed: {root} does not exist")
    return root


def library_dir(root):
    return Path(root) / "libs.ref" / LIBRARY


def views(root):
    base = library_dir(root)
    return {
        "SPICE": base / "spice" / f"{LIBRARY}.spice",
        "CDL": base / "cdl" / f"{LIBRARY}.cdl",
        "Verilog model": base / "verilog" / f"{LIBRARY}.v",
    }


def liberty_files(root):
    files = sorted((library_dir(root) / "lib").glob(f"{LIBRARY}__*.lib"))
    if not files:
        raise KitError(f"no Liberty file in {library_dir(root) / 'lib'}")
    return files


def liberty_path(root, corner):
    path = library_dir(root) / "lib" / f"{LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    return path


def _patterns(view, cell):
    name = re.escape(cell.encode())
    if view == "SPICE":
        return [rb"(?im)^\.subckt\s+" + name + rb"\s"]
    if view == "CDL":
        return [rb"(?im)^\.subckt\s+" + name + rb"\s"]
    if view == "Verilog model":
        return [rb"(?m)^\s*module\s+" + name + rb"\s*\("]
    return [rb'cell\s*\(\s*"?' + name + rb'"?\s*\)']


def verilog_ports(root, cell):
    """The port order of the kit's Verilog model of a cell, power pins included (its USE_POWER_PINS form)."""
    path = views(root)["Verilog model"]
    if not path.is_file():
        raise KitError(f"Verilog model: file {path} is missing")
    with open(path, "rb") as handle, mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ) as data:
        found = re.search(rb"(?m)^\s*module\s+" + re.escape(cell.encode()) + rb"\s*\(([^;]*?)\)\s*;", data)
        text = None if found is None else found.group(1).decode()
    if text is None:
        raise KitError(f"Verilog model {path.name}: no module {cell}")
    ports = [port.strip() for port in text.split(",")]
    if not all(re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", port) for port in ports):
        raise KitError(f"Verilog model {path.name}: the port list of {cell} cannot be read: {text!r}")
    return ports


def _missing_in(path, cells, view):
    if not path.is_file():
        return [f"{view}: file {path} is missing"]
    with open(path, "rb") as handle, mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ) as data:
        return [f"{view} {path.name}: no cell {cell}"
                for cell in cells
                if not any(re.search(pattern, data) for pattern in _patterns(view, cell))]


def check_cells(cells, root):
    """Every cell in every view and every shipped Liberty corner, or a KitError listing what is not there."""
    root = Path(root)
    if not root.is_dir():
        raise KitError(f"kit {root.name} is not installed: {root} does not exist")
    missing = []
    for view, path in views(root).items():
        missing += _missing_in(path, cells, view)
    try:
        for path in liberty_files(root):
            missing += _missing_in(path, cells, "Liberty")
    except KitError as error:
        missing.append(str(error))
    if missing:
        raise KitError("kit check failed:\n  " + "\n  ".join(missing))


# Header

def parse_liberty_file(path, error=KitError):
    """A Liberty file parsed by liberty-parser; a missing or unreadable file raises `error`."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as failure:
        raise error(f"{path} cannot be read: {failure}") from failure


def _text(value):
    return str(getattr(value, "value", value))


def _floats(value):
    if isinstance(value, list):
        value = ",".join(_text(item) for item in value)
    return [float(item) for item in _text(value).replace("\\", "").split(",") if item.strip()]


def _matrix(group, key):
    return [_floats(row) for row in group.get_attributes(key)[0]]


HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
    "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "default_operating_conditions", "driver_model", "in_place_swap_mode",
    "default_fanout_load", "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
    "default_cell_leakage_power", "default_leakage_power_density",
]


def _plain(value):
    if isinstance(value, float):
        return value
    return _text(value)


def _required(group, key, path):
    value = group.get(key)
    if value is None:
        raise KitError(f"kit Liberty {path}: {key} missing from group {group.group_name} {group.args}")
    return value


# raised whenever parse_header keeps more, so that an older cache is read again from the kit
HEADER_FORMAT = 3


def parse_header(path, cells):
    """The parts of a kit Liberty that we take over, as plain data. No table value is kept."""
    from liberty.parser import LibertyParser

    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    wanted = set(cells)
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: _text(name) in wanted)
    try:
        library = parser.parse_liberty(path.read_text())
    except Exception as error:
        raise KitError(f"kit Liberty {path} cannot be read: {error}") from error
    if library.group_name != "library":
        raise KitError(f"kit Liberty {path}: top group is {library.group_name}, not library")

    header = {"generator": "scaline (scaline/kit.py parse_header) from the kit Liberty named in source",
              "format": HEADER_FORMAT, "source": str(path), "library": _text(library.args[0]), "attributes": {}}
    for key in HEADER_ATTRIBUTES:
        header["attributes"][key] = _plain(_required(library, key, path))
    scale, unit = library.get_attribute("capacitive_load_unit")
    header["capacitive_load_unit"] = [float(scale), _text(unit)]
    header["voltage_map"] = {_text(name): float(volts) for name, volts in library.get_attributes("voltage_map")}

    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"kit Liberty {path}: no operating_conditions group")
    header["operating_conditions"] = {
        "name": _text(conditions[0].args[0]),
        **{attribute.name: _plain(attribute.value) for attribute in conditions[0].attributes},
    }

    header["templates"] = []
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            entry = {"kind": kind, "name": _text(group.args[0])}
            for attribute in group.attributes:
                entry[attribute.name] = _floats(attribute.value) if attribute.name.startswith("index") \
                    else _text(attribute.value)
            header["templates"].append(entry)

    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise KitError(f"kit Liberty {path}: no normalized_driver_waveform")
    waveform = waveforms[0]
    header["driver_waveform"] = {
        "template": _text(waveform.args[0]),
        "name": _text(waveform.get("driver_waveform_name", "")),
        "index_1": _floats(waveform.get_attributes("index_1")[0]),
        "index_2": _floats(waveform.get_attributes("index_2")[0]),
        "values": _matrix(waveform, "values"),
    }

    header["cells"] = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0])
        entry = {
            "area": float(_required(cell, "area", path)),
            "cell_footprint": _text(_required(cell, "cell_footprint", path)),
            "pins": {},
        }
        for key in ("input_voltage_range", "output_voltage_range"):
            found = cell.get_attributes(key)
            if found:
                entry[key] = _floats(found[0])
                if len(entry[key]) != 2:
                    raise KitError(f"kit Liberty {path}: cell {name} {key} is not a pair: {found[0]}")
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            pin_entry = {"direction": _text(pin.get("direction"))}
            for key in ("max_transition", "max_capacitance"):
                if pin.get(key) is not None:
                    pin_entry[key] = float(pin.get(key))
            grids = {}
            for timing in pin.get_groups("timing"):
                related = _text(timing.get("related_pin"))
                kind = _text(timing.get("timing_type") or "combinational")
                if kind.startswith(("setup", "hold", "min_pulse_width", "recovery", "removal")):
                    entry_constraint = {"related_pin": related, "tables": {}}
                    if timing.get("violation_delay_degrade_pct") is not None:
                        entry_constraint["violation_delay_degrade_pct"] = float(
                            timing.get("violation_delay_degrade_pct"))
                    for table in timing.groups:
                        grid = {"index_1": _floats(table.get_attributes("index_1")[0])}
                        if table.get_attributes("index_2"):
                            grid["index_2"] = _floats(table.get_attributes("index_2")[0])
                        entry_constraint["tables"][table.group_name] = grid
                    pin_entry.setdefault("constraints", {})[kind] = entry_constraint
                    continue
                for table in timing.groups:
                    if table.get_attributes("index_1"):
                        grid = {"template": _text(table.args[0]),
                                "index_1": _floats(table.get_attributes("index_1")[0])}
                        if table.get_attributes("index_2"):
                            grid["index_2"] = _floats(table.get_attributes("index_2")[0])
                        grids.setdefault(related, {})[table.group_name] = grid
            if grids:
                pin_entry["timing_grids"] = grids
            for power in pin.get_groups("internal_power"):
                for table in power.groups:
                    if table.get_attributes("index_1") and not table.get_attributes("index_2"):
                        pin_entry["power_grid"] = {"template": _text(table.args[0]),
                                                   "index_1": _floats(table.get_attributes("index_1")[0])}
            entry["pins"][pin_name] = pin_entry
        header["cells"][name] = entry
    missing = wanted - set(header["cells"])
    if missing:
        raise KitError(f"kit Liberty {path}: no cell {', '.join(sorted(missing))}")
    return header


def header(corner, cells, root, cache_dir):
    """The parsed header, read from the kit once and then from the cache in build/."""
    cache = Path(cache_dir) / f"kit_header.{corner}.json"
    if cache.is_file():
        cached = json.loads(cache.read_text())
        if cached.get("format") == HEADER_FORMAT and set(cells) <= set(cached["cells"]):
            return cached
    parsed = parse_header(liberty_path(root, corner), cells)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(parsed, indent=1))
    return parsed
