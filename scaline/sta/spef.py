"""SPEF of the crossing design's nets, from the wire table and the kit's metal figures."""

from datetime import datetime, timezone
from pathlib import Path

from .design import DesignError, network, total_length

GENERATOR = "scaline crossing (scaline/sta/spef.py)"


def spef_node(terminal):
    """A pin instance/pin as SPEF names it (instance:pin); ports and inner nodes keep their names."""
    return terminal.replace("/", ":")


def write(design, wires, metal, path):
    """The SPEF of every net, capacitance in fF and resistance in ohms; returns {net: wire farads}."""
    instances = design["instances"]
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design["top"]}"',
             f'*DATE "{datetime.now(timezone.utc):%a %b %d %H:%M:%S %Y}"', '*VENDOR "scaline"',
             f'*PROGRAM "{GENERATOR}"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             f"// {metal['layer']} from {metal['source']}: {metal['ohms_per_um']:.6g} ohm and "
             f"{metal['farads_per_um'] * 1e15:.6g} fF per um of wire {metal['width']:g} um wide", "", "*PORTS"]
    lines += [f"{name} {'I' if direction == 'input' else 'O'}" for name, direction in design["ports"].items()]
    totals = {}
    for name, net in design["nets"].items():
        if name not in wires:
            raise DesignError(f"no wires for net {name}")
        terminals = {net["driver"], *net["loads"]}
        resistors, capacitors = network(name, wires[name], metal, terminals)
        total = sum(farads for _, farads in capacitors)
        totals[name] = total
        lines += ["", f"*D_NET {name} {total * 1e15:.6f}", "*CONN"]
        for terminal, direction in [(net["driver"], "driver")] + [(load, "load") for load in net["loads"]]:
            if "/" in terminal:
                instance, pin = terminal.split("/")
                kind = "O" if direction == "driver" else "I"
                lines.append(f"*I {spef_node(terminal)} {kind} *D {instances[instance][0]}")
            else:
                lines.append(f"*P {terminal} {'I' if direction == 'driver' else 'O'}")
        lines.append("*CAP")
        lines += [f"{number} {spef_node(node)} {farads * 1e15:.6f}"
                  for number, (node, farads) in enumerate(capacitors, start=1)]
        lines.append("*RES")
        lines += [f"{number} {spef_node(first)} {spef_node(second)} {ohms:.6f}"
                  for number, (first, second, ohms) in enumerate(resistors, start=1)]
        lines.append("*END")
        if abs(total - total_length(wires[name]) * metal["farads_per_um"]) > 1e-21:
            raise DesignError(f"{name}: the pieces hold {total:.6g} F, not the wire's length times its capacitance")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return totals
