"""The crossing design: its gate-level netlist, its wire table and the RC network of each net."""

import math
import re
import tomllib
from pathlib import Path

from .. import plan
from ..cards import load as load_card

FOLDER = plan.ROOT / "designs" / "crossing"
NETLIST = FOLDER / "crossing.v"
SDC = FOLDER / "crossing.sdc"
WIRES = FOLDER / "wires.toml"
TOP = "crossing"

# every wire is cut into pieces of at most this length (um), each a pi section
PIECE = 20.0

_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", re.DOTALL)
_PORT = re.compile(r"^\s*(input|output)\s+wire\s+(\w+)\s*$")
_WIRE = re.compile(r"^\s*wire\s+([\w\s,]+);\s*$")
_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
_CONNECTION = re.compile(r"^\.(\w+)\((\w+)\)$")


class DesignError(Exception):
    pass


def _code(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def read_netlist(path=NETLIST, cells_dir=None):
    """Ports, instances and nets of a flat netlist of our cells, one statement a line.

    Returns {"top", "ports": {name: direction}, "instances": {name: (cell, {pin: net})},
    "nets": {net: {"driver": terminal, "loads": [terminal]}}}; a terminal is "instance/pin" or a port name.
    """
    path = Path(path)
    try:
        text = _code(path.read_text())
    except OSError as error:
        raise DesignError(f"{path} cannot be read: {error}") from error
    modules = _MODULE.findall(text)
    if len(modules) != 1:
        raise DesignError(f"{path}: {len(modules)} modules, not one")
    top, header, body = modules[0]
    ports = {}
    for item in header.split(","):
        found = _PORT.match(item)
        if not found:
            raise DesignError(f"{path}: port {item.strip()!r} is not 'input wire NAME' or 'output wire NAME'")
        ports[found[2]] = found[1]

    wires, instances = [], {}
    for line in body.split(";"):
        if not line.strip():
            continue
        statement = line.strip() + ";"
        declared, instance = _WIRE.match(statement), _INSTANCE.match(" ".join(statement.split()))
        if declared:
            wires += [name.strip() for name in declared[1].split(",") if name.strip() not in wires]
        elif instance:
            connections = {}
            for item in instance[3].split(","):
                found = _CONNECTION.match(item.strip())
                if not found:
                    raise DesignError(f"{path}: {instance[2]} connects {item.strip()!r}")
                connections[found[1]] = found[2]
            instances[instance[2]] = (instance[1], connections)
        else:
            raise DesignError(f"{path}: unread statement {statement!r}")

    cards = {cell: load_card(cells_dir, cell) if cells_dir else load_card(plan.ROOT / "cells", cell)
             for cell in {cell for cell, _ in instances.values()}}
    nets = {name: {"driver": None, "loads": []} for name in [*ports, *(wire for wire in wires if wire not in ports)]}
    for name, direction in ports.items():
        if direction == "input":
            nets[name]["driver"] = name
        else:
            nets[name]["loads"].append(name)
    for name, (cell, connections) in instances.items():
        card = cards[cell]
        for pin, net in connections.items():
            if net not in nets:
                raise DesignError(f"{path}: {name}/{pin} is on {net}, which is neither a wire nor a port")
            if pin in card.outputs:
                if nets[net]["driver"]:
                    raise DesignError(f"{path}: {net} is driven by {nets[net]['driver']} and {name}/{pin}")
                nets[net]["driver"] = f"{name}/{pin}"
            elif pin in card.inputs:
                nets[net]["loads"].append(f"{name}/{pin}")
            else:
                raise DesignError(f"{path}: {cell} has no signal pin {pin}")
        missing = sorted((set(card.inputs) | set(card.outputs)) - set(connections))
        if missing:
            raise DesignError(f"{path}: {name} leaves {', '.join(missing)} open")
    for name, net in nets.items():
        if not net["driver"] or not net["loads"]:
            raise DesignError(f"{path}: net {name} has " + ("no driver" if not net["driver"] else "no load"))
    return {"top": top, "ports": ports, "instances": instances, "nets": nets}


def read_wires(path=WIRES):
    """{net: [(from, to, length um)]} from the wire table."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path} cannot be read: {error}") from error
    wires = {}
    for entry in table.get("net", []):
        try:
            name = entry["name"]
            segments = [(item["from"], item["to"], float(item["length"])) for item in entry["segments"]]
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{path}: a net entry lacks or garbles {error}") from None
        if name in wires:
            raise DesignError(f"{path}: net {name} is listed twice")
        for start, end, length in segments:
            if not length > 0 or not math.isfinite(length):
                raise DesignError(f"{path}: {name} has a segment {start} to {end} of {length} um")
        wires[name] = segments
    if not wires:
        raise DesignError(f"{path} lists no net")
    return wires


def check_wires(design, wires, where=WIRES):
    """Every net of the netlist is one tree from its driver whose leaves are exactly its loads."""
    missing = sorted(set(design["nets"]) - set(wires))
    extra = sorted(set(wires) - set(design["nets"]))
    if missing or extra:
        raise DesignError(f"{where}: " + "; ".join(
            ([f"no wires for {', '.join(missing)}"] if missing else [])
            + ([f"{', '.join(extra)} not in the netlist"] if extra else [])))
    for name, segments in wires.items():
        net = design["nets"][name]
        reached = {net["driver"]}
        for start, end, _ in segments:
            if start not in reached:
                raise DesignError(f"{where}: {name}: segment {start} to {end} does not start from the driver's tree")
            if end in reached:
                raise DesignError(f"{where}: {name}: {end} is reached twice")
            reached.add(end)
        terminals = set(net["loads"]) | {net["driver"]}
        inner = {start for start, _, _ in segments}
        leaves = reached - inner
        if leaves != set(net["loads"]):
            raise DesignError(f"{where}: {name} ends at {', '.join(sorted(leaves))}, but its loads are "
                              f"{', '.join(sorted(net['loads']))}")
        for point in reached - terminals:
            if "/" in point or point in design["ports"]:
                raise DesignError(f"{where}: {name} passes through {point}, a terminal of another net")
        if any(load in inner for load in net["loads"]):
            raise DesignError(f"{where}: {name} runs on past a load pin")


def network(name, segments, metal, terminals, piece=PIECE):
    """The RC network of one net: (resistors, capacitors), each resistor (node, node, ohms) and each
    capacitor (node, farads). Terminals (pins and ports) keep their names, and every other node, the
    branch points included, is NAME:1, NAME:2 and so on."""
    inner = {}

    def node(point):
        if point in terminals:
            return point
        if point not in inner:
            inner[point] = f"{name}:{len(inner) + 1}"
        return inner[point]

    resistors, capacitors = [], {}
    for start, end, length in segments:
        pieces = max(1, math.ceil(length / piece - 1e-9))
        nodes = [node(start)] + [node((start, end, number)) for number in range(1, pieces)] + [node(end)]
        step = length / pieces
        for first, second in zip(nodes, nodes[1:]):
            resistors.append((first, second, step * metal["ohms_per_um"]))
            for point in (first, second):
                capacitors[point] = capacitors.get(point, 0.0) + step * metal["farads_per_um"] / 2
    return resistors, list(capacitors.items())


def total_length(segments):
    return sum(length for _, _, length in segments)


# the metal figures

LEF = "sky130_fd_sc_hd__{corner}.tlef"


def technology_lef(root, corner="nom"):
    return Path(root) / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / LEF.format(corner=corner)


def metal(root, layer="met1", corner="nom"):
    """One routing layer's figures from the kit's technology LEF, per um of a minimum-width wire.

    Returns {"layer", "source", "width", "ohms_per_square", "farads_per_square_um", "farads_per_edge_um",
    "ohms_per_um", "farads_per_um"}.
    """
    path = technology_lef(root, corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path} cannot be read: {error}") from error
    units = re.search(r"^UNITS\b(.*?)^END UNITS", text, re.MULTILINE | re.DOTALL)
    block = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not units or not block:
        raise DesignError(f"{path} has no " + ("UNITS section" if not units else f"LAYER {layer}"))
    for unit in ("CAPACITANCE PICOFARADS 1", "RESISTANCE OHMS 1"):
        if not re.search(rf"^\s*{unit}\s*;", units[1], re.MULTILINE):
            raise DesignError(f"{path}: UNITS does not give {unit}")

    def figure(pattern):
        found = re.findall(rf"^\s*{pattern}\s+([0-9.eE+-]+)\s*;", block[1], re.MULTILINE)
        if len(found) != 1:
            raise DesignError(f"{path}: LAYER {layer} gives {len(found)} values of {pattern}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise DesignError(f"{path}: LAYER {layer} {pattern} is {found[0]!r}") from None
        if not value > 0:
            raise DesignError(f"{path}: LAYER {layer} {pattern} is {value}")
        return value

    width = figure("WIDTH")
    per_square = figure("RESISTANCE RPERSQ")
    area = figure("CAPACITANCE CPERSQDIST") * 1e-12
    edge = figure("EDGECAPACITANCE") * 1e-12
    return {"layer": layer, "source": path, "width": width, "ohms_per_square": per_square,
            "farads_per_square_um": area, "farads_per_edge_um": edge,
            "ohms_per_um": per_square / width, "farads_per_um": area * width + 2 * edge}
