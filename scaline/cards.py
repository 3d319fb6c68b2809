"""Cell cards: pins, rails, class, enable and intended function, each value with the kit view it came from."""

import tomllib
from pathlib import Path

from .logic import Expression


class CardError(Exception):
    pass


PG_TYPES = {"primary_power", "primary_ground", "backup_power", "backup_ground", "internal_power",
            "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell"}


def _value(entry, where, path):
    if not isinstance(entry, dict) or "value" not in entry or "source" not in entry:
        raise CardError(f"{path}: {where} needs a value and the kit view it was read from (source)")
    if not str(entry["source"]).startswith(("Liberty", "Verilog model", "SPICE", "CDL")):
        raise CardError(f"{path}: {where} cites {entry['source']!r}, which is no kit view")
    return entry["value"]


class Card:
    def __init__(self, path):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CardError(f"card {path} cannot be read: {error}") from error
        self.path = path
        self.name = data.get("name") or self._missing("name")
        self.netlist = data.get("netlist", "SPICE")
        self.cell_class = _value(data.get("class"), "class", path)
        self.bound = None
        self.pins = {}
        for pin in data.get("pin", []):
            entry = {key: _value(value, f"pin {pin.get('name')} {key}", path)
                     for key, value in pin.items() if key != "name"}
            for key in ("direction", "related_power_pin", "related_ground_pin"):
                if key not in entry:
                    raise CardError(f"{path}: pin {pin.get('name')} has no {key}")
            self.pins[pin["name"]] = entry
        self.pg_pins = {}
        for pin in data.get("pg_pin", []):
            entry = {key: _value(value, f"pg_pin {pin.get('name')} {key}", path)
                     for key, value in pin.items() if key != "name"}
            if entry.get("pg_type") not in PG_TYPES:
                raise CardError(f"{path}: pg_pin {pin.get('name')} has pg_type {entry.get('pg_type')!r}")
            self.pg_pins[pin["name"]] = entry
        if not self.pins or not self.pg_pins:
            raise CardError(f"{path}: a card needs pins and pg_pins")
        for name, pin in self.pins.items():
            for key in ("related_power_pin", "related_ground_pin"):
                if pin[key] not in self.pg_pins:
                    raise CardError(f"{path}: pin {name} {key} {pin[key]} is no pg_pin")
        latch = data.get("latch")
        self.latch = None
        if latch:
            self.latch = {key: _value(value, f"latch {key}", path) for key, value in latch.items()}
            for key in ("state", "state_inverted", "enable", "data_in"):
                if key not in self.latch:
                    raise CardError(f"{path}: latch has no {key}")
            storage = self.latch.get("storage", {})
            if not isinstance(storage, dict) or not storage or any(
                    variable not in (self.latch["state"], self.latch["state_inverted"]) for variable in storage.values()):
                raise CardError(f"{path}: latch storage must map nodes to {self.latch['state']} or "
                                f"{self.latch['state_inverted']}")
            if self.latch["data_in"] not in self.inputs:
                raise CardError(f"{path}: latch data_in {self.latch['data_in']} is no input")
            unknown = set(Expression(self.latch["enable"]).variables()) - set(self.inputs)
            if unknown:
                raise CardError(f"{path}: latch enable names {', '.join(sorted(unknown))}")
        states = [self.latch["state"], self.latch["state_inverted"]] if self.latch else []
        self.functions = {output: _value(entry, f"function {output}", path)
                          for output, entry in data.get("function", {}).items()}
        for output, text in self.functions.items():
            if self.pins.get(output, {}).get("direction") != "output":
                raise CardError(f"{path}: function given for {output}, which is no output")
            unknown = set(Expression(text).variables()) - set(self.inputs) - set(states)
            if unknown:
                raise CardError(f"{path}: function of {output} names {', '.join(sorted(unknown))}")
        for name, pin in self.pins.items():
            for key in ("input_signal_level", "output_signal_level"):
                if key in pin and pin[key] not in self.pg_pins:
                    raise CardError(f"{path}: pin {name} {key} {pin[key]} is no pg_pin")
            if pin["direction"] == "output" and "power_down_function" not in pin:
                raise CardError(f"{path}: output {name} has no power_down_function")
        for name, pin in self.pg_pins.items():
            if "related_bias_pin" in pin and pin["related_bias_pin"] not in self.pg_pins:
                raise CardError(f"{path}: pg_pin {name} related_bias_pin {pin['related_bias_pin']} is no pg_pin")
        shifter = data.get("level_shifter")
        self.level_shifter = None
        if shifter:
            self.level_shifter = {key: _value(value, f"level_shifter {key}", path) for key, value in shifter.items()}
            if self.level_shifter.get("type") not in ("LH", "HL", "HL_LH"):
                raise CardError(f"{path}: level_shifter type must be LH, HL or HL_LH")
        if (self.cell_class == "level_shifter") != bool(self.level_shifter):
            raise CardError(f"{path}: class {self.cell_class} and the [level_shifter] table disagree")
        if self.level_shifter and not any("input_signal_level" in self.pins[pin] for pin in self.inputs):
            raise CardError(f"{path}: a level shifter needs input_signal_level on its data input")
        enable = data.get("enable")
        self.enable = None
        if enable:
            self.enable = {key: _value(value, f"enable {key}", path) for key, value in enable.items()}
            if self.enable["pin"] not in self.inputs:
                raise CardError(f"{path}: enable pin {self.enable['pin']} is no input")
            if self.enable["active"] not in ("high", "low"):
                raise CardError(f"{path}: enable active level must be high or low")

    def _missing(self, key):
        raise CardError(f"{self.path}: no {key}")

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]

    def bind(self, bindings):
        """Take the measured related_power_pin and related_ground_pin of every signal pin."""
        bound = {}
        for pin in self.pins:
            entry = bindings.get(pin)
            if not isinstance(entry, dict):
                raise CardError(f"{self.name}: no measured binding for pin {pin}")
            for key in ("related_power_pin", "related_ground_pin"):
                if entry.get(key) not in self.pg_pins:
                    raise CardError(f"{self.name}: measured {key} of {pin} is {entry.get(key)!r}, no pg_pin")
            bound[pin] = (entry["related_power_pin"], entry["related_ground_pin"])
        self.bound = bound
        return self

    def _binding(self, pin):
        if self.bound is None:
            raise CardError(f"{self.name}: the rail bindings are not measured yet")
        return self.bound[pin]

    def rail_of(self, pin):
        return self._binding(pin)[0]

    def ground_of(self, pin):
        return self._binding(pin)[1]

    def kit(self, pin, key):
        """The kit's value of a pin attribute, kept to compare with what is measured."""
        return self.pins[pin][key]

    def input_rail(self):
        """The rail of a level shifter's data input, or None for a cell on one rail."""
        for pin in self.inputs:
            if "input_signal_level" in self.pins[pin]:
                return self.pins[pin]["input_signal_level"]
        return None


def load(cells_dir, cell):
    short = cell.removeprefix("sky130_fd_sc_hd__")
    path = Path(cells_dir) / f"{short}.toml"
    if not path.is_file():
        raise CardError(f"no card for {cell}: {path} is missing")
    card = Card(path)
    if card.name != cell:
        raise CardError(f"{path} describes {card.name}, not {cell}")
    return card
