"""The deck templates in decks/, and the values and repeated blocks that fill them for one cell at one corner."""

import re
from collections import ChainMap
from pathlib import Path

import numpy as np

from . import logic, units
from .netlist import model_lines, net
from .pg import SWEEP_STEP
from .spice import wave_file

DECKS = Path(__file__).resolve().parent.parent / "decks"

LEAD = 20e-12          # input edge starts here, after the operating point
SETTLE = 1.0e-9        # tail after the input edge, plus SETTLE_PER_FARAD times the load
SETTLE_PER_FARAD = 3.0e4
STEPS = 400            # tmax is the window over this,
MAX_STEP = 3e-12       # and never more than this: gear loses charge over the edges at longer steps

# a latch is left holding its level by a prelude before the measured edge
PRELUDE = 1.0e-9
PRELUDE_CLOSE = 0.2e-9
PRELUDE_DATA = 0.6e-9
PRELUDE_EDGE = 10e-12

# a latch's binding ramps: slow enough that the input moves one sweep step per largest time step
RAMP_PRELUDE = 100e-9
RAMP_TIME = 10e-6

# a rail is taken down once the earlier output level stands, and the output is read well after
OFF_AT = 5e-9
OFF_RAMP = 1e-9
OFF_SETTLE = 200e-9


# operating points and DC sweeps, on the netlist whose devices are not merged
DC_DECKS = ("binding", "truth", "leakage", "hold_leakage")

# template markup
FIELD = re.compile(r"\$\{(\w+)\}")
BLOCK = re.compile(r"\*([{}]) (\w+)$")
INCLUDE = re.compile(r"\*< (\w+)\.sp\b")


class TemplateError(ValueError):
    pass


class Deck:
    """A deck template. ${name} takes a value, the lines between "*{ name" and "*} name" are written once for
    each entry of the list given as name, with the entry's values over the outer ones, and a line
    "*< other.sp" reads in that template without its title line. ngspice's own $name and $&name pass through.
    """

    def __init__(self, name, text):
        self.name = name
        self.template = text
        self._read = (None, [])

    def lines(self):
        """The template's lines with every template it reads put in; the files it reads are read once for
        each text of this template."""
        if self._read[0] != self.template:
            lines = []
            for line in self.template.splitlines(keepends=True):
                include = INCLUDE.match(line)
                lines += template(include[1]).lines()[1:] if include else [line]
            self._read = (self.template, lines)
        return list(self._read[1])

    def names(self):
        """Every value and block that the template names, those of the templates it reads included."""
        lines = self.lines()
        found = {marker[2] for marker in map(BLOCK.match, lines) if marker}
        return found | {name for line in lines for name in FIELD.findall(line)}

    def tree(self):
        stack = [("", [])]
        for line in self.lines():
            marker = BLOCK.match(line)
            if marker and marker[1] == "{":
                stack.append((marker[2], []))
            elif marker:
                name, items = stack.pop()
                if name != marker[2]:
                    raise TemplateError(f"{self.name}: block {marker[2]} ends inside {name or 'no block'}")
                stack[-1][1].append((name, items))
            else:
                stack[-1][1].append(line)
        if len(stack) > 1:
            raise TemplateError(f"{self.name}: block {stack[-1][0]} has no end")
        return stack[0][1]

    def block(self, name):
        """The lines of one block as a template of their own."""
        lines = self.lines()
        try:
            start = lines.index(f"*{{ {name}\n")
            stop = lines.index(f"*}} {name}\n", start)
        except ValueError:
            raise TemplateError(f"{self.name} has no block {name}") from None
        return Deck(f"{self.name} block {name}", "".join(lines[start + 1:stop]))

    def substitute(self, fields):
        return "".join(self.fill(self.tree(), ChainMap(fields)))

    def fill(self, items, scope):
        unknown = [key for key, value in scope.maps[0].items() if isinstance(value, list) and key not in blocks(items)]
        if unknown:
            raise TemplateError(f"{self.name} has no block {unknown[0]} to repeat")
        lines = []
        for item in items:
            if isinstance(item, str):
                lines.append(FIELD.sub(lambda match: self.value(scope, match[1]), item))
                continue
            name, body = item
            entries = scope.get(name)
            if not isinstance(entries, list):
                raise TemplateError(f"{self.name}: no entries for block {name}")
            for entry in entries:
                lines += self.fill(body, scope.new_child(entry))
        return lines

    def value(self, scope, name):
        value = scope.get(name)
        if value is None or isinstance(value, list):
            raise TemplateError(f"{self.name}: no value for ${{{name}}}")
        return str(value)


def blocks(items):
    names = set()
    for item in items:
        if isinstance(item, tuple):
            names |= {item[0]} | blocks(item[1])
    return names


def template(name):
    path = DECKS / f"{name}.sp"
    text = path.read_text()
    if not text.startswith("* "):
        raise ValueError(f"{path} has no title line")
    return Deck(f"{name}.sp", text)


def fill(name, fields):
    """A template filled from values and block entries alone, as the second simulations' decks are."""
    return template(name).substitute(fields)


def library_header(title, root, corner, library, cell, netlist_path, ports, settings):
    """The values of library_header.sp for a second simulation: every voltage and the temperature come from
    the written library, and the cell from its netlist."""
    return {"models": model_lines(root, corner["process"]), "temp": f"{library['temp']:g}",
            "supply": [{"node": pin.lower(), "volts": f"{library['voltage_map'][voltage_name]:g}"}
                       for pin, voltage_name in cell["pg"].items()],
            "netlist": str(Path(netlist_path).resolve()), "ports": " ".join(port.lower() for port in ports),
            "cell": title.split()[0], "gmin": f"{settings['gmin']:g}", "reltol": f"{settings['reltol']:g}"}


def node(name):
    return name.lower()


def source(name):
    return f"v_{name.lower()}"


def driver_times(header, slew):
    """Times (s) at which the library's driver waveform reaches each normalized voltage, for one slew."""
    waveform = header["driver_waveform"]
    slews = np.array(waveform["index_1"])
    times = np.array(waveform["values"])
    scale = units.time_scale(header)
    if not slews[0] <= slew <= slews[-1]:
        raise ValueError(f"slew {slew} lies outside the driver waveform's {slews[0]} to {slews[-1]}")
    columns = [float(np.interp(slew, slews, times[:, column])) for column in range(times.shape[1])]
    return [value * scale for value in columns], list(waveform["index_2"])


class Bench:
    """One cell at one corner: its rails, drivers and loads, and the decks built from them.

    Most methods give the values of a template and the entries of its blocks (one dict a line or group of
    lines), and render() fills them in.
    """

    def __init__(self, card, ports, netlist, corner, rails, header, root, dc_netlist=None):
        self.card = card
        self.ports = ports
        self.netlist = Path(netlist)
        # DC decks read the kit's devices as listed: m= moves the bulk current of an on pfet by a few fA
        # in ngspice, and a DC sweep through tap_1's cross-coupled pair can land on the other branch
        self.dc_netlist = Path(dc_netlist or netlist)
        self.corner = corner
        self.rails = rails
        self.header = header
        self.root = root
        self.thresholds = header["attributes"]

    # header

    def models(self):
        return model_lines(self.root, self.corner["process"])

    def rail_entry(self):
        return {"values": " ".join(f"{name}={volts:g}" for name, volts in self.rails.items()),
                "rail": [{"name": name, "node": node(name)} for name in self.rails]}

    def rail_lines(self):
        """The rails' .param line and sources, as every deck but the power-down one writes them."""
        return template("header").block("rails").substitute(self.rail_entry()).removesuffix("\n")

    def level_block(self):
        return [{"pin": pin, "ground": self.card.ground_of(pin), "power": self.card.rail_of(pin)}
                for pin in self.card.pins]

    def dut(self):
        return " ".join(node(port) for port in self.ports)

    def drivers(self, dc=False):
        wave = "dc 0" if dc else "pwl(0 0 1 0)"
        return [{"pin": pin, "node": node(pin), "wave": wave} for pin in self.card.inputs]

    def loads(self):
        return [{"node": node(pin)} for pin in self.card.outputs]

    def threshold_block(self):
        attributes = self.thresholds
        entries = []
        for pin in self.card.pins:
            kind = "input" if pin in self.card.inputs else "output"
            percents = {
                "mid_rise": attributes[f"{kind}_threshold_pct_rise"],
                "mid_fall": attributes[f"{kind}_threshold_pct_fall"],
                "low_rise": attributes["slew_lower_threshold_pct_rise"],
                "high_rise": attributes["slew_upper_threshold_pct_rise"],
                "low_fall": attributes["slew_lower_threshold_pct_fall"],
                "high_fall": attributes["slew_upper_threshold_pct_fall"],
            }
            entries.append({"pin": pin} | {key: f"{float(percent) / 100:g}" for key, percent in percents.items()})
        return entries

    def render(self, name, body, arc="", **given):
        """Fill a template with the deck's own values and blocks (the dict `body`, then `given`) over the
        header's. A header value that the template does not name, or that the deck brings, is never built."""
        deck = template(name)
        own = dict(body or {}, **given)
        parts = {
            "cell": lambda: self.card.name, "corner": lambda: self.corner["name"], "arc": lambda: arc,
            "models": self.models, "temp": lambda: f"{self.corner['temp']:g}", "rails": lambda: [self.rail_entry()],
            "netlist": lambda: str((self.dc_netlist if name in DC_DECKS else self.netlist).resolve()),
            "ports": self.dut, "level": self.level_block, "driver": lambda: self.drivers(dc=name in DC_DECKS),
            "load": self.loads, "threshold": self.threshold_block, "hold": self.nodesets,
        }
        wanted = deck.names()
        fields = {key: make() for key, make in parts.items() if key in wanted and key not in own}
        return deck.substitute(fields | own)

    # static decks

    @staticmethod
    def bits(vector):
        return [{"node": node(pin), "bit": int(bit)} for pin, bit in vector.items()]

    def truth(self, vectors):
        # levels are judged against the rails that this deck applied
        levels = " ".join(f"{pin}=$&v({node(pin)}) lo_{pin}=$&lo_{pin} hi_{pin}=$&hi_{pin}"
                          for pin in self.card.outputs)
        points = [{"index": index, "input": self.bits(vector)} for index, vector in enumerate(vectors)]
        return self.render("truth", {"levels": levels, "point": points})

    def leakage(self, vectors):
        points = [self.currents_at_operating_point(index) | {"input": self.bits(vector)}
                  for index, vector in enumerate(vectors)]
        return self.render("leakage", {"point": points})

    def currents_at_operating_point(self, index):
        return {"index": index,
                "rail_currents": " ".join(f"i_{name}=$&i({source(name)})" for name in self.rails),
                "input_currents": " ".join(f"i_{pin}=$&i({source(pin)}_in)" for pin in self.card.inputs),
                "output_levels": " ".join(f"{pin}=$&v({node(pin)})" for pin in self.card.outputs)}

    def nodesets(self, rail=None):
        """Nodesets that steer a closed latch to the level given by the hold_IQ parameter; none otherwise."""
        if not self.card.latch:
            return []
        text = self.netlist.read_text()
        nodesets = [{"net": net(text, name, self.netlist),
                     "level": "hold_IQ" if variable == self.card.latch["state"] else "(1-hold_IQ)"}
                    for name, variable in self.card.latch["storage"].items()]
        return [{"rail": rail or self.card.rail_of(self.card.outputs[0]), "nodeset": nodesets}]

    def hold_leakage(self, states):
        """One closed-latch state a point: (data level, stored level), each an operating point.

        A closed latch is bistable, so nodesets on its storage nodes steer the solver to the stored level.
        They only guide the first iterations, and the caller checks the level that the output settled at.
        The reset after alterparam brings the parameter in and undoes every alter, so the inputs follow it.
        """
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        points = []
        for index, (target, stored) in enumerate(states):
            levels = {}
            for pin in self.card.inputs:
                levels[pin] = target if pin == data else 0 if pin == enable else None
                if levels[pin] is None:
                    raise ValueError(f"{self.card.name}: only a latch with one enable and one data input is built")
            points.append(self.currents_at_operating_point(index) | {"stored": int(stored), "input": self.bits(levels)})
        return self.render("hold_leakage", {"point": points})

    # transients

    def edge(self, slew, rising, start=LEAD):
        times, levels = driver_times(self.header, slew)
        points = []
        for time, level in zip(times, levels):
            points.append((start + time - times[0], level if rising else 1 - level))
        return points

    @staticmethod
    def pwl(points, hold=1.0):
        values = []
        for time, level in points:
            values += [f"{time:.6g}", f"{level:g}"]
        values += [f"{hold:g}", f"{points[-1][1]:g}"]
        return "[ " + " ".join(values) + " ]"

    def window(self, slew, load_farads, stored=None, scale=1):
        """(stop, largest step, start of the measured part); a latch's prelude comes before it. The largest
        step does not grow with the load beyond MAX_STEP."""
        times, _ = driver_times(self.header, slew)
        stop = LEAD + (times[-1] - times[0]) + scale * (SETTLE + SETTLE_PER_FARAD * load_farads)
        offset = 0.0 if stored is None else PRELUDE
        return stop + offset, min(stop / STEPS, MAX_STEP), offset

    def prelude(self, start, stored):
        """Input points that leave a latch holding `stored`, with its inputs at `start` by PRELUDE.

        The latch opens at the operating point with its data at the stored level, closes, and then the
        data input moves to its start level, so the state is set by the inputs and not by the solver.
        """
        latch = self.card.latch
        if latch is None:
            raise ValueError(f"{self.card.name} holds no state, so it needs no prelude")
        enable, data = latch["enable"], latch["data_in"]
        if enable not in self.card.inputs:
            raise ValueError(f"{self.card.name}: latch enable {enable} is not one input pin")
        if start[enable] and stored != start[data]:
            raise ValueError(f"{self.card.name}: an open latch cannot hold {stored} with {data}={start[data]}")
        points = {pin: [(0.0, float(start[pin]))] for pin in self.card.inputs}
        points[enable] = [(0.0, 1.0)]
        points[data] = [(0.0, float(stored))]
        for pin, at in ((enable, PRELUDE_CLOSE), (data, PRELUDE_DATA)):
            if points[pin][-1][1] != start[pin]:
                points[pin] += [(at, points[pin][-1][1]), (at + PRELUDE_EDGE, float(start[pin]))]
        return points

    def stimulus(self, pin, slew, rising, state, loads, stored=None):
        """The alters of one transient: pin switches (wave), the other inputs hold state (side), outputs see
        loads (output_load).

        With `stored`, a latch is first left holding that level and the edge comes PRELUDE later, so each
        side input follows its prelude instead (side_prelude).
        """
        loads = [{"node": node(output), "farads": f"{farads:.6g}"} for output, farads in loads.items()]
        fields = {"side": [], "side_prelude": [], "output_load": loads}
        if stored is None:
            fields["wave"] = self.pwl(self.edge(slew, rising))
            fields["side"] = self.bits(state)
        else:
            start = dict(state, **{pin: int(not rising)})
            prelude = self.prelude(start, stored)
            fields["wave"] = self.pwl(prelude[pin] + self.edge(slew, rising, start=PRELUDE + LEAD))
            fields["side_prelude"] = [{"node": node(other), "wave": self.pwl(prelude[other])} for other in state]
        return fields

    def charge_block(self, stop, start=0.0):
        """The charge block, one integral a rail, and the names that the point's echo prints."""
        entries = [{"name": name, "node": node(name), "start": f"{start:.6g}", "stop": f"{stop:.6g}"}
                   for name in self.rails]
        return entries, " ".join(f"q_{name}=$&q_{name}" for name in self.rails)

    @staticmethod
    def after(offset):
        """A meas option that skips the prelude."""
        return f" td={offset:.6g}" if offset else ""

    def delay(self, arc, input_rising, output_rising, state, points, stored=None, scale=1, waves=False):
        """One arc, edge and side state over (slew, load) points, all in one ngspice process; each point
        integrates every rail's charge up to where it reads the output, one largest time step before the
        run's end, reads the output where its input edge starts as well, and with `waves` writes the
        load's current and the output's voltage into a file of its own."""
        pin, output = arc["related_pin"], arc["output"]
        edge_out = "rise" if output_rising else "fall"
        first, second = ("low", "high") if output_rising else ("high", "low")
        cap = units.capacitance_scale(self.header)
        entries = []
        for index, (slew, load) in enumerate(points):
            load_farads = load * cap
            stop, step, offset = self.window(slew, load_farads, stored, scale)
            charges, charge_names = self.charge_block(stop - step, offset)
            ends, end_names = self.end_levels(stop, step, [output])
            entries.append(self.stimulus(pin, slew, input_rising, state, {output: load_farads}, stored) | {
                "index": index, "step": f"{step:.6g}", "stop": f"{stop:.6g}", "td": self.after(offset),
                "charge": charges, "end": ends, "window": f"{stop - step - offset:.6g}", "charges": charge_names,
                "ends": end_names, "begin": f"{offset + LEAD:.6g}",
                "record": [{"file": wave_file(index), "node": node(output)}] if waves else []})
        fields = {"pin": pin, "pin_node": node(pin), "output": output, "output_node": node(output),
                  "edge_in": "rise" if input_rising else "fall", "edge_out": edge_out, "first": first,
                  "second": second, "point": entries,
                  "record_setup": [{"node": node(output)}] if waves else []}
        return self.render("delay", fields, arc=f"{pin}->{output} {edge_out} {self._state_text(state)}")

    def end_levels(self, stop, step, outputs=None):
        """The end block: a FIND of each output's level one largest step before the window's end (a FIND at
        the end itself can fall just outside the run), and the names that the point's echo prints: that level
        and the output's rail levels as the deck applied them."""
        entries, names = [], []
        for output in outputs or self.card.outputs:
            entries.append({"output": output, "node": node(output), "at": f"{stop - step:.6g}"})
            names += [f"end_{output}=$&end_{output}", f"lo_{output}=$&lo_{output}", f"hi_{output}=$&hi_{output}"]
        return entries, " ".join(names)

    def capacitance(self, pin, state, slew, loads, edges=(True, False), stored=None, scale=1):
        """Input charge of both edges, with every output's level at the window's end for the settling test."""
        cap = units.capacitance_scale(self.header)
        farads = {output: load * cap for output, load in loads.items()}
        entries = []
        for index, rising in enumerate(edges):
            stop, step, offset = self.window(slew, max(farads.values(), default=0.0), stored, scale)
            ends, end_names = self.end_levels(stop, step)
            entries.append(self.stimulus(pin, slew, rising, state, farads, stored) | {
                "index": index, "step": f"{step:.6g}", "stop": f"{stop:.6g}", "start": f"{offset:.6g}",
                "end": ends, "ends": end_names})
        return self.render("capacitance", {"pin_node": node(pin), "point": entries},
                           arc=f"{pin} {self._state_text(state)}")

    def energy(self, pin, state, slews, loads, stored=None, scale=1):
        """Every rail's charge for both edges at each slew, up to where every output's level is read, one
        largest time step before the run's end."""
        cap = units.capacitance_scale(self.header)
        farads = {output: load * cap for output, load in loads.items()}
        entries = []
        for slew in slews:
            for rising in (True, False):
                stop, step, offset = self.window(slew, max(farads.values(), default=0.0), stored, scale)
                charges, charge_names = self.charge_block(stop - step, offset)
                ends, end_names = self.end_levels(stop, step)
                entries.append(self.stimulus(pin, slew, rising, state, farads, stored) | {
                    "index": len(entries), "step": f"{step:.6g}", "stop": f"{stop:.6g}", "charge": charges,
                    "end": ends, "window": f"{stop - step - offset:.6g}", "charges": charge_names,
                    "ends": end_names})
        return self.render("energy", {"pin_node": node(pin), "point": entries}, arc=f"{pin} {self._state_text(state)}")

    def sequence(self, runs, step_time):
        """Input vectors held for step_time each, one run per point; every output is read at each step's end."""
        entries = []
        for index, steps in enumerate(runs):
            inputs = []
            for pin in self.card.inputs:
                points = [(0.0, float(steps[0][pin]))]
                for number, (before, after) in enumerate(zip(steps, steps[1:]), start=1):
                    if after[pin] != before[pin]:
                        at = number * step_time
                        points += [(at, float(before[pin])), (at + PRELUDE_EDGE, float(after[pin]))]
                inputs.append({"node": node(pin), "wave": self.pwl(points)})
            readings, names = [], []
            for number in range(len(steps)):
                # read just before the next step's edges, with the extremes over the step for glitches
                end = (number + 1) * step_time - 2 * PRELUDE_EDGE
                readings.append({"number": number, "start": f"{number * step_time:.6g}", "end": f"{end:.6g}"})
                names += [f"{pin}{kind}_{number}=$&{pin.lower()}{kind}_{number}"
                          for pin in self.card.outputs for kind in ("", "_min", "_max")]
            entries.append({"index": index, "input": inputs, "stop": f"{len(steps) * step_time:.6g}",
                            "reading": readings, "names": " ".join(names)})
        levels = " ".join(f"lo_{pin}=$&lo_{pin} hi_{pin}=$&hi_{pin}" for pin in self.card.outputs)
        return self.render("sequence", {"step": f"{step_time / STEPS:.6g}", "output": self.loads(), "levels": levels,
                                        "point": entries})

    # rails

    def direct_drivers(self):
        return [{"node": node(pin), "wave": "dc 0"} for pin in self.card.inputs]

    @staticmethod
    def setting_block(volts):
        """Every rail parameter set anew; the reset after them brings them in and undoes earlier alters."""
        return [{"name": name, "volts": f"{value:.6g}"} for name, value in volts.items()]

    def binding(self, settings, sweeps, top, high):
        """A sweep of each input at each rail setting, one point each, in one process.

        settings are rail voltages by name; sweeps are (pin, output, side state, rising, stored level or
        None). Side inputs stand at 0 V or `high`, and the swept input runs between 0 V and `top`.
        """
        if self.card.latch:
            return self.binding_ramps(settings, sweeps, top, high)
        entries = []
        for volts in settings:
            for pin, output, state, rising, stored in sweeps:
                start, stop, step = (0.0, top, SWEEP_STEP) if rising else (top, 0.0, -SWEEP_STEP)
                side = [{"node": node(other), "volts": f"{bit * high:.6g}"} for other, bit in state.items()]
                entries.append({"index": len(entries), "setting": self.setting_block(volts), "side": side,
                                "swept": node(pin), "output": node(output), "start": f"{start:.6g}",
                                "stop": f"{stop:.6g}", "step": f"{step:g}"})
        return self.render("binding", {"driver": self.direct_drivers(), "sweep": entries, "ramp": []})

    def binding_ramps(self, settings, sweeps, top, high):
        """The binding sweeps of a latch as slow ramps after a prelude that stores its level.

        A DC sweep of the latch needs gmin stepping at most points at -40 C, and nodesets that hold a
        stored level fight the new one once the latch opens, so the input is ramped instead.
        """
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        ramp_start = RAMP_PRELUDE
        stop = ramp_start + RAMP_TIME
        step = RAMP_TIME * SWEEP_STEP / top
        entries = []
        for volts in settings:
            for pin, output, state, rising, stored in sweeps:
                low, high_level = (0.0, top) if rising else (top, 0.0)
                ramp = [(0.0, low), (ramp_start, low), (stop, high_level)]
                held = []
                side = [{"node": node(other), "volts": f"{bit * high:.6g}"} for other, bit in state.items()]
                if stored is not None and pin == enable:
                    # open with the data at the stored level, close, then move the data
                    opened = top if rising else 0.0
                    ramp = [(0.0, opened), (RAMP_PRELUDE / 4, opened), (RAMP_PRELUDE / 4 + PRELUDE_EDGE, low),
                            (ramp_start, low), (stop, high_level)]
                    level = state[data] * high
                    begin = stored * high
                    wave = [(0.0, begin), (RAMP_PRELUDE / 2, begin), (RAMP_PRELUDE / 2 + PRELUDE_EDGE, level)]
                    held = [{"node": node(data), "wave": self.pwl(wave, 1.0)}]
                    side = []
                entries.append({"index": len(entries), "setting": self.setting_block(volts), "stored": held,
                                "side": side, "swept": node(pin), "output": node(output),
                                "wave": self.pwl(ramp, 1.0)})
        drivers = [dict(entry, wave="pwl(0 0 1 0)") for entry in self.direct_drivers()]
        return self.render("binding", {"driver": drivers, "step": f"{step:.6g}", "stop": f"{stop:.6g}",
                                       "ramp_start": f"{ramp_start:.6g}", "ramp_end": f"{stop - step:.6g}",
                                       "sweep": [], "ramp": entries})

    def switched_drivers(self):
        """Each input from a source through a switch, so that it can be held or left open."""
        return [{"node": node(pin)} for pin in self.card.inputs]

    def pwl_rails(self):
        return [{"node": node(name), "volts": f"{volts:g}"} for name, volts in self.rails.items()]

    def power_down(self, cases):
        """One transient a case, read OFF_SETTLE after its rail reached 0 V.

        A case is a dict of rail, mode ("held" or "open"), earlier and final input vectors, and the inputs
        whose related rail is the one taken down.
        """
        stop = OFF_AT + OFF_RAMP + OFF_SETTLE
        entries = []
        for index, case in enumerate(cases):
            supplies = []
            for name, volts in self.rails.items():
                points = [(0.0, volts)]
                if name == case["rail"]:
                    points += [(OFF_AT, volts), (OFF_AT + OFF_RAMP, 0.0)]
                supplies.append({"node": node(name), "wave": self.pwl(points)})
            inputs = []
            for pin in self.card.inputs:
                high = self.rails[self.card.rail_of(pin)]
                before, after = case["earlier"][pin] * high, case["final"][pin] * high
                points = [(0.0, before)]
                control = [(0.0, 1.0)]
                if pin in case["off"] and case["mode"] == "open":
                    control += [(OFF_AT, 1.0), (OFF_AT + PRELUDE_EDGE, 0.0)]
                elif pin in case["off"]:
                    points += [(OFF_AT, before), (OFF_AT + OFF_RAMP, 0.0)]
                elif after != before:
                    points += [(OFF_AT, before), (OFF_AT + PRELUDE_EDGE, after)]
                inputs.append({"node": node(pin), "wave": self.pwl(points), "control": self.pwl(control)})
            entries.append({"index": index, "supply": supplies, "input": inputs})
        levels = " ".join(f"{output}=$&{output.lower()}_end" for output in self.card.outputs)
        return self.render("power_down", {
            "rail": self.pwl_rails(), "driver": self.switched_drivers(), "step": f"{OFF_RAMP / 10:.6g}",
            "stop": f"{stop + OFF_RAMP:.6g}", "max_step": f"{OFF_RAMP:.6g}", "read": f"{stop:.6g}",
            "output": self.loads(), "levels": levels, "point": entries})

    def rail_scan(self, arc, state, steps, slew, load, bounds):
        """One point a rail setting: every output at every input vector (DC), then after each edge of the arc's
        input the output's level at its delay bound, `bounds[edge]` seconds after the input's crossing."""
        pin, output = arc["related_pin"], arc["output"]
        load_farads = load * units.capacitance_scale(self.header)
        times, _ = driver_times(self.header, slew)
        stop, step, _ = self.window(slew, load_farads)
        stop = max(stop, LEAD + times[-1] - times[0] + max(bounds.values()) + SETTLE)
        step = stop / STEPS
        vectors = logic.vectors(self.card.inputs)
        readings = " ".join(f"{each}_{number}=${each.lower()}_{number}"
                            for number in range(len(vectors)) for each in self.card.outputs)
        transients = []
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            transients.append(self.stimulus(pin, slew, rising, state, {output: load_farads})
                              | {"edge": edge, "bound": f"{bounds[edge]:.6g}"})
        levels = " ".join(f"lo_{each}=$&lo_{each} hi_{each}=$&hi_{each}" for each in self.card.outputs)
        return self.render("rail_scan", {
            "pin": pin, "pin_node": node(pin), "output_node": node(output), "step": f"{step:.6g}",
            "stop": f"{stop:.6g}", "readings": readings, "levels": levels, "output": self.loads(),
            "vector": [{"number": number, "input": self.bits(vector)} for number, vector in enumerate(vectors)],
            "transient": transients,
            "point": [{"index": index, "setting": self.setting_block(volts)} for index, volts in enumerate(steps)],
        }, arc=f"{pin}->{output}")

    @staticmethod
    def _state_text(state):
        return " ".join(f"{pin}={int(bit)}" for pin, bit in state.items()) or "no side inputs"
