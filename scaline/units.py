"""Liberty units and the conversions between them and SI."""

import re

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class UnitError(Exception):
    pass


def scale(text, base):
    """The SI value of a unit string such as 1ns, 1nW or 1kohm, for the given base unit."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnumkFPNUK]?)(" + base + r")\s*", str(text),
                         flags=re.IGNORECASE)
    if not match:
        raise UnitError(f"cannot read unit {text!r} as {base}")
    prefix = match.group(2)
    # Liberty writes pf and PF alike, but an upper-case M would be mega, which no library uses
    if prefix == "M":
        raise UnitError(f"unit {text!r} has the prefix M, which Liberty does not use")
    if prefix != "m":
        prefix = prefix.lower()
    return float(match.group(1)) * PREFIX[prefix]


def capacitance_scale(header):
    value, unit = header["capacitive_load_unit"]
    return float(value) * scale("1" + unit, "f")


def time_scale(header):
    return scale(header["attributes"]["time_unit"], "s")


def voltage_scale(header):
    return scale(header["attributes"]["voltage_unit"], "V")


def power_scale(header):
    return scale(header["attributes"]["leakage_power_unit"], "W")


def current_scale(header):
    if "current_unit" not in header["attributes"]:
        raise UnitError("the library header gives no current_unit")
    return scale(header["attributes"]["current_unit"], "A")


def capacitance(farads, header):
    """Farads in the library's capacitive_load_unit. Every capacitance written goes through here."""
    return farads / capacitance_scale(header)


def energy(joules, header):
    """Joules in Liberty's internal_power unit, capacitive_load_unit times voltage_unit squared."""
    return joules / (capacitance_scale(header) * voltage_scale(header) ** 2)
