"""Deck fragments for one cell at one corner, filled into the templates in decks/."""

from pathlib import Path
from string import Template

import numpy as np

from . import logic, units
from .netlist import model_lines, net
from .rails import SWEEP_STEP

DECKS = Path(__file__).resolve().parent.parent / "decks"

LEAD = 20e-12          # input edge starts here, after the operating point
SETTLE = 1.0e-9        # tail after the input edge, plus SETTLE_PER_FARAD times the load
SETTLE_PER_FARAD = 3.0e4
STEPS = 400            # tmax is the window over this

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


def template(name):
    path = DECKS / f"{name}.sp"
    text = path.read_text()
    if not text.startswith("* "):
        raise ValueError(f"{path} has no title line")
    return Template(text)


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
    """One cell at one corner: its rails, drivers and loads, and the decks built from them."""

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

    # fixed parts

    def models(self):
        return model_lines(self.root, self.corner["process"])

    def rail_lines(self):
        lines = [".param " + " ".join(f"{name}={volts:g}" for name, volts in self.rails.items())]
        for name in self.rails:
            lines.append(f"{source(name)} {node(name)} 0 {{{name}}}")
        return "\n".join(lines)

    def level_lines(self):
        lines = []
        for pin in self.card.pins:
            lines.append(f".param lo_{pin}={{{self.card.ground_of(pin)}}} hi_{pin}={{{self.card.rail_of(pin)}}}")
            lines.append(f".csparam lo_{pin}={{lo_{pin}}}")
            lines.append(f".csparam hi_{pin}={{hi_{pin}}}")
        return lines

    def dut(self):
        return "xdut " + " ".join(node(port) for port in self.ports) + " " + self.card.name

    def drivers(self, dc=False):
        lines = self.level_lines()
        for pin in self.card.inputs:
            wave = "dc 0" if dc else "pwl(0 0 1 0)"
            lines.append(f"{source(pin)}_n {node(pin)}_n 0 {wave}")
            lines.append(f"b_{pin.lower()} {node(pin)}_drive 0 v=lo_{pin}+v({node(pin)}_n)*(hi_{pin}-lo_{pin})")
            lines.append(f"{source(pin)}_in {node(pin)}_drive {node(pin)} 0")
        return "\n".join(lines)

    def loads(self):
        return "\n".join(f"c_{pin.lower()} {node(pin)} 0 1f" for pin in self.card.outputs)

    def threshold_lines(self):
        attributes = self.thresholds
        lines = []
        for pin in self.card.pins:
            swing = f"(hi_{pin}-lo_{pin})"
            values = {
                "mid_rise": attributes["input_threshold_pct_rise" if pin in self.card.inputs
                                       else "output_threshold_pct_rise"],
                "mid_fall": attributes["input_threshold_pct_fall" if pin in self.card.inputs
                                       else "output_threshold_pct_fall"],
                "low_rise": attributes["slew_lower_threshold_pct_rise"],
                "high_rise": attributes["slew_upper_threshold_pct_rise"],
                "low_fall": attributes["slew_lower_threshold_pct_fall"],
                "high_fall": attributes["slew_upper_threshold_pct_fall"],
            }
            for key, percent in values.items():
                lines.append(f".param {key}_{pin}={{lo_{pin}+{float(percent) / 100:g}*{swing}}}")
                lines.append(f".csparam {key}_{pin}={{{key}_{pin}}}")
        return "\n".join(lines)

    def render(self, name, body, arc="", **given):
        """Fill a template; a field that the template does not name is never built."""
        text = template(name)
        parts = {
            "cell": lambda: self.card.name, "corner": lambda: self.corner["name"], "arc": lambda: arc,
            "models": self.models, "temp": lambda: f"{self.corner['temp']:g}", "rails": self.rail_lines,
            "netlist": lambda: str((self.dc_netlist if name in DC_DECKS else self.netlist).resolve()),
            "dut": self.dut, "loads": self.loads,
            "drivers": lambda: self.drivers(dc=name in ("truth", "leakage", "hold_leakage")),
            "nodesets": self.nodesets, "thresholds": self.threshold_lines, "body": lambda: body,
        }
        fields = {}
        for key, make in parts.items():
            if key in given:
                fields[key] = given[key]
            elif f"${key}" in text.template:
                fields[key] = make()
        return text.substitute(fields)

    # static decks

    def truth(self, vectors):
        lines = []
        for index, vector in enumerate(vectors):
            for pin, bit in vector.items():
                lines.append(f"alter {source(pin)}_n dc = {int(bit)}")
            lines.append("op")
            # levels are judged against the rails that this deck applied
            values = " ".join(f"{pin}=$&v({node(pin)}) lo_{pin}=$&lo_{pin} hi_{pin}=$&hi_{pin}"
                              for pin in self.card.outputs)
            lines.append(f'echo "scaline point={index} {values}"')
            lines.append("destroy all")
        return self.render("truth", "\n".join(lines))

    def leakage(self, vectors):
        lines = []
        for index, vector in enumerate(vectors):
            for pin, bit in vector.items():
                lines.append(f"alter {source(pin)}_n dc = {int(bit)}")
            lines += self.currents_at_operating_point(index)
        return self.render("leakage", "\n".join(lines))

    def currents_at_operating_point(self, index):
        currents = " ".join(f"i_{name}=$&i({source(name)})" for name in self.rails)
        inputs = " ".join(f"i_{pin}=$&i({source(pin)}_in)" for pin in self.card.inputs)
        outputs = " ".join(f"{pin}=$&v({node(pin)})" for pin in self.card.outputs)
        return ["op", f'echo "scaline point={index} {currents} {inputs} {outputs}"', "destroy all"]

    def nodesets(self, rail=None):
        """Nodesets that steer a closed latch to the level given by the hold_IQ parameter."""
        if not self.card.latch:
            return ""
        storage = self.card.latch["storage"]
        rail = rail or self.card.rail_of(self.card.outputs[0])
        lines = [".param hold_IQ=0"]
        text = self.netlist.read_text()
        for name, variable in storage.items():
            level = "hold_IQ" if variable == self.card.latch["state"] else "(1-hold_IQ)"
            lines.append(f".nodeset v(xdut.{net(text, name, self.netlist)})={{{level}*{rail}}}")
        return "\n".join(lines)

    def hold_leakage(self, states):
        """One closed-latch state a point: (data level, stored level), each an operating point.

        A closed latch is bistable, so nodesets on its storage nodes steer the solver to the stored level.
        They only guide the first iterations, and the caller checks the level that the output settled at.
        """
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        lines = []
        for index, (target, stored) in enumerate(states):
            # reset brings the parameters in and undoes every alter, so the inputs follow it
            lines += [f"alterparam hold_IQ={int(stored)}", "reset"]
            for pin in self.card.inputs:
                level = target if pin == data else 0 if pin == enable else None
                if level is None:
                    raise ValueError(f"{self.card.name}: only a latch with one enable and one data input is built")
                lines.append(f"alter {source(pin)}_n dc = {int(level)}")
            lines += self.currents_at_operating_point(index)
        return self.render("hold_leakage", "\n".join(lines))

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
        """(stop, largest step, start of the measured part); a latch's prelude comes before it."""
        times, _ = driver_times(self.header, slew)
        stop = LEAD + (times[-1] - times[0]) + scale * (SETTLE + SETTLE_PER_FARAD * load_farads)
        offset = 0.0 if stored is None else PRELUDE
        return stop + offset, stop / STEPS, offset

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
        """Alter lines for one transient: pin switches, the other inputs hold state, outputs see loads.

        With `stored`, a latch is first left holding that level and the edge comes PRELUDE later.
        """
        lines = []
        if stored is None:
            edge = self.edge(slew, rising)
            lines.append(f"alter @{source(pin)}_n[pwl] = {self.pwl(edge)}")
            for other, bit in state.items():
                lines.append(f"alter @{source(other)}_n[pwl] = [ 0 {int(bit)} 1 {int(bit)} ]")
        else:
            start = dict(state, **{pin: int(not rising)})
            prelude = self.prelude(start, stored)
            edge = self.edge(slew, rising, start=PRELUDE + LEAD)
            lines.append(f"alter @{source(pin)}_n[pwl] = {self.pwl(prelude[pin] + edge)}")
            for other in state:
                lines.append(f"alter @{source(other)}_n[pwl] = {self.pwl(prelude[other])}")
        for output, farads in loads.items():
            lines.append(f"alter c_{output.lower()} = {farads:.6g}")
        return lines

    def charge_lines(self, stop, start=0.0):
        names = []
        lines = []
        for name in self.rails:
            lines.append(f"meas tran q_{name} integ i({source(name)}) from={start:.6g} to={stop:.6g}")
            names.append(f"q_{name}=$&q_{name}")
        return lines, names

    @staticmethod
    def after(offset):
        """A meas option that skips the prelude."""
        return f" td={offset:.6g}" if offset else ""

    def delay(self, arc, input_rising, output_rising, state, points, stored=None, scale=1):
        """One arc, edge and side state over (slew, load) points, all in one ngspice process; each point
        also reads the output one largest time step before its window's end."""
        pin, output = arc["related_pin"], arc["output"]
        edge_in = "rise" if input_rising else "fall"
        edge_out = "rise" if output_rising else "fall"
        cap = units.capacitance_scale(self.header)
        lines = []
        for index, (slew, load) in enumerate(points):
            load_farads = load * cap
            stop, step, offset = self.window(slew, load_farads, stored, scale)
            skip = self.after(offset)
            lines += self.stimulus(pin, slew, input_rising, state, {output: load_farads}, stored)
            lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
            lines.append(f"meas tran delay trig v({node(pin)}) val=$&mid_{edge_in}_{pin} {edge_in}=1{skip} "
                         f"targ v({node(output)}) val=$&mid_{edge_out}_{output} {edge_out}=1{skip}")
            first, second = ("low", "high") if output_rising else ("high", "low")
            lines.append(f"meas tran t_first when v({node(output)})=$&{first}_{edge_out}_{output} "
                         f"{edge_out}=1{skip}")
            lines.append(f"meas tran t_second when v({node(output)})=$&{second}_{edge_out}_{output} "
                         f"{edge_out}=1{skip}")
            charges, names = self.charge_lines(stop, offset)
            ends, end_names = self.end_levels(stop, step, [output])
            lines += charges + ends
            lines.append(f'echo "scaline point={index} delay=$&delay t_first=$&t_first '
                         f't_second=$&t_second window={stop - offset:.6g} {" ".join(names + end_names)}"')
            lines.append("destroy all")
        name = f"{pin}->{output} {edge_out} {self._state_text(state)}"
        return self.render("delay", "\n".join(lines), arc=name)

    def end_levels(self, stop, step, outputs=None):
        """A FIND of each output's level one largest step before the window's end (a FIND at the end itself
        can fall just outside the run), and the names that the point's echo prints: that level and the
        output's rail levels as the deck applied them."""
        lines, names = [], []
        for output in outputs or self.card.outputs:
            lines.append(f"meas tran end_{output} find v({node(output)}) at={stop - step:.6g}")
            names += [f"end_{output}=$&end_{output}", f"lo_{output}=$&lo_{output}", f"hi_{output}=$&hi_{output}"]
        return lines, names

    def capacitance(self, pin, state, slew, loads, edges=(True, False), stored=None, scale=1):
        """Input charge of both edges, with every output's level at the window's end for the settling test."""
        cap = units.capacitance_scale(self.header)
        lines = []
        for index, rising in enumerate(edges):
            farads = {output: load * cap for output, load in loads.items()}
            stop, step, offset = self.window(slew, max(farads.values(), default=0.0), stored, scale)
            lines += self.stimulus(pin, slew, rising, state, farads, stored)
            lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
            lines.append(f"meas tran q_in integ i({source(pin)}_in) from={offset:.6g} to={stop:.6g}")
            ends, names = self.end_levels(stop, step)
            lines += ends
            lines.append(f'echo "scaline point={index} q_in=$&q_in {" ".join(names)}"')
            lines.append("destroy all")
        return self.render("capacitance", "\n".join(lines), arc=f"{pin} {self._state_text(state)}")

    def energy(self, pin, state, slews, loads, stored=None, scale=1):
        """Every rail's charge for both edges at each slew, with every output's level at the window's end."""
        cap = units.capacitance_scale(self.header)
        farads = {output: load * cap for output, load in loads.items()}
        lines = []
        index = 0
        for slew in slews:
            for rising in (True, False):
                stop, step, offset = self.window(slew, max(farads.values(), default=0.0), stored, scale)
                lines += self.stimulus(pin, slew, rising, state, farads, stored)
                lines.append(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
                charges, names = self.charge_lines(stop, offset)
                ends, end_names = self.end_levels(stop, step)
                lines += charges + ends
                lines.append(f'echo "scaline point={index} window={stop - offset:.6g} '
                             f'{" ".join(names + end_names)}"')
                lines.append("destroy all")
                index += 1
        return self.render("energy", "\n".join(lines), arc=f"{pin} {self._state_text(state)}")

    def sequence(self, runs, step_time):
        """Input vectors held for step_time each, one run per point; every output is read at each step's end."""
        lines = []
        for index, steps in enumerate(runs):
            for pin in self.card.inputs:
                points = [(0.0, float(steps[0][pin]))]
                for number, (before, after) in enumerate(zip(steps, steps[1:]), start=1):
                    if after[pin] != before[pin]:
                        at = number * step_time
                        points += [(at, float(before[pin])), (at + PRELUDE_EDGE, float(after[pin]))]
                lines.append(f"alter @{source(pin)}_n[pwl] = {self.pwl(points)}")
            stop = len(steps) * step_time
            lines.append(f"tran {step_time / STEPS:.6g} {stop:.6g} 0 {step_time / STEPS:.6g}")
            names = []
            for number in range(len(steps)):
                end = (number + 1) * step_time - 2 * PRELUDE_EDGE
                for pin in self.card.outputs:
                    # read just before the next step's edges, with the extremes over the step for glitches
                    lines.append(f"meas tran {pin.lower()}_{number} find v({node(pin)}) at={end:.6g}")
                    names.append(f"{pin}_{number}=$&{pin.lower()}_{number}")
                    for extreme in ("min", "max"):
                        lines.append(f"meas tran {pin.lower()}_{extreme}_{number} {extreme} v({node(pin)}) "
                                     f"from={number * step_time:.6g} to={end:.6g}")
                        names.append(f"{pin}_{extreme}_{number}=$&{pin.lower()}_{extreme}_{number}")
            levels = " ".join(f"lo_{pin}=$&lo_{pin} hi_{pin}=$&hi_{pin}" for pin in self.card.outputs)
            lines.append(f'echo "scaline point={index} {" ".join(names)} {levels}"')
            lines.append("destroy all")
        return self.render("sequence", "\n".join(lines))

    # rails

    def direct_drivers(self):
        return "\n".join(f"{source(pin)}_in {node(pin)} 0 dc 0" for pin in self.card.inputs)

    @staticmethod
    def setting_lines(volts):
        """Every rail parameter set anew; reset brings them in and undoes earlier alters."""
        return [f"alterparam {name}={value:.6g}" for name, value in volts.items()] + ["reset"]

    def binding(self, settings, sweeps, top, high):
        """A sweep of each input at each rail setting, one point each, in one process.

        settings are rail voltages by name; sweeps are (pin, output, side state, rising, stored level or
        None). Side inputs stand at 0 V or `high`, and the swept input runs between 0 V and `top`.
        """
        if self.card.latch:
            return self.binding_ramps(settings, sweeps, top, high)
        lines = []
        index = 0
        for volts in settings:
            for pin, output, state, rising, stored in sweeps:
                lines += self.setting_lines(volts)
                for other, bit in state.items():
                    lines.append(f"alter {source(other)}_in dc = {bit * high:.6g}")
                start, stop, step = (0.0, top, SWEEP_STEP) if rising else (top, 0.0, -SWEEP_STEP)
                out = f"v({node(output)})"
                lines += [f"dc {source(pin)}_in {start:.6g} {stop:.6g} {step:g}",
                          f"let count = length({out})", f"let first = {out}[0]", f"let last = {out}[count-1]",
                          "let mid = (first+last)/2", f"meas dc cross when {out}=$&mid cross=1",
                          f'echo "scaline point={index} cross=$&cross first=$&first last=$&last"', "destroy all"]
                index += 1
        return self.render("binding", "\n".join(lines), drivers=self.direct_drivers(), nodesets="")

    def binding_ramps(self, settings, sweeps, top, high):
        """The binding sweeps of a latch as slow ramps after a prelude that stores its level.

        A DC sweep of the latch needs gmin stepping at most points at -40 C, and nodesets that hold a
        stored level fight the new one once the latch opens, so the input is ramped instead.
        """
        enable, data = self.card.latch["enable"], self.card.latch["data_in"]
        ramp_start = RAMP_PRELUDE
        stop = ramp_start + RAMP_TIME
        lines = []
        index = 0
        for volts in settings:
            for pin, output, state, rising, stored in sweeps:
                lines += self.setting_lines(volts)
                low, high_level = (0.0, top) if rising else (top, 0.0)
                ramp = [(0.0, low), (ramp_start, low), (stop, high_level)]
                if stored is not None and pin == enable:
                    # open with the data at the stored level, close, then move the data
                    opened = top if rising else 0.0
                    ramp = [(0.0, opened), (RAMP_PRELUDE / 4, opened), (RAMP_PRELUDE / 4 + PRELUDE_EDGE, low),
                            (ramp_start, low), (stop, high_level)]
                    level = state[data] * high
                    begin = stored * high
                    lines.append(f"alter @{source(data)}_in[pwl] = {self.pwl([(0.0, begin), (RAMP_PRELUDE / 2, begin), (RAMP_PRELUDE / 2 + PRELUDE_EDGE, level)], 1.0)}")
                else:
                    for other, bit in state.items():
                        lines.append(f"alter @{source(other)}_in[pwl] = [ 0 {bit * high:.6g} 1 {bit * high:.6g} ]")
                lines.append(f"alter @{source(pin)}_in[pwl] = {self.pwl(ramp, 1.0)}")
                out = f"v({node(output)})"
                step = RAMP_TIME * SWEEP_STEP / top
                lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                          f"meas tran first find {out} at={ramp_start:.6g}",
                          f"meas tran last find {out} at={stop - step:.6g}",
                          "let mid = (first+last)/2",
                          f"meas tran moved when {out}=$&mid cross=1 from={ramp_start:.6g}",
                          f"meas tran cross find v({node(pin)}) at=$&moved",
                          f'echo "scaline point={index} cross=$&cross first=$&first last=$&last"', "destroy all"]
                index += 1
        drivers = "\n".join(f"{source(pin)}_in {node(pin)} 0 pwl(0 0 1 0)" for pin in self.card.inputs)
        return self.render("binding", "\n".join(lines), drivers=drivers, nodesets="")

    def switched_drivers(self):
        """Each input from a source through a switch, so that it can be held or left open."""
        lines = []
        for pin in self.card.inputs:
            lines += [f"{source(pin)}_src {node(pin)}_src 0 pwl(0 0 1 0)",
                      f"{source(pin)}_ctl {node(pin)}_ctl 0 pwl(0 1 1 1)",
                      f"s_{pin.lower()} {node(pin)}_src {node(pin)} {node(pin)}_ctl 0 scaline_open"]
        return "\n".join(lines)

    def pwl_rails(self):
        return "\n".join(f"{source(name)} {node(name)} 0 pwl(0 {volts:g} 1 {volts:g})"
                         for name, volts in self.rails.items())

    def power_down(self, cases):
        """One transient a case, read OFF_SETTLE after its rail reached 0 V.

        A case is a dict of rail, mode ("held" or "open"), earlier and final input vectors, and the inputs
        whose related rail is the one taken down.
        """
        stop = OFF_AT + OFF_RAMP + OFF_SETTLE
        lines = []
        for index, case in enumerate(cases):
            for name, volts in self.rails.items():
                points = [(0.0, volts)]
                if name == case["rail"]:
                    points += [(OFF_AT, volts), (OFF_AT + OFF_RAMP, 0.0)]
                lines.append(f"alter @{source(name)}[pwl] = {self.pwl(points)}")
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
                lines.append(f"alter @{source(pin)}_src[pwl] = {self.pwl(points)}")
                lines.append(f"alter @{source(pin)}_ctl[pwl] = {self.pwl(control)}")
            lines.append(f"tran {OFF_RAMP / 10:.6g} {stop + OFF_RAMP:.6g} 0 {OFF_RAMP:.6g}")
            names = []
            for output in self.card.outputs:
                lines.append(f"meas tran {output.lower()}_end find v({node(output)}) at={stop:.6g}")
                names.append(f"{output}=$&{output.lower()}_end")
            lines += [f'echo "scaline point={index} {" ".join(names)}"', "destroy all"]
        return self.render("power_down", "\n".join(lines), rails=self.pwl_rails(), drivers=self.switched_drivers())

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
        lines = []
        for index, volts in enumerate(steps):
            lines += self.setting_lines(volts)
            names = []
            for number, vector in enumerate(vectors):
                for other, bit in vector.items():
                    lines.append(f"alter @{source(other)}_n[pwl] = [ 0 {int(bit)} 1 {int(bit)} ]")
                lines.append("op")
                for each in self.card.outputs:
                    lines.append(f'set {each.lower()}_{number} = "$&v({node(each)})"')
                    names.append(f"{each}_{number}=${each.lower()}_{number}")
            for rising in (True, False):
                edge = "rise" if rising else "fall"
                lines += self.stimulus(pin, slew, rising, state, {output: load_farads})
                lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                          f"meas tran t_in when v({node(pin)})=$&mid_{edge}_{pin} {edge}=1",
                          f"let bound = t_in + {bounds[edge]:.6g}",
                          f"meas tran late find v({node(output)}) at=$&bound",
                          f'set late_{edge} = "$&late"']
                names.append(f"late_{edge}=$late_{edge}")
            levels = " ".join(f"lo_{each}=$&lo_{each} hi_{each}=$&hi_{each}" for each in self.card.outputs)
            lines += [f'echo "scaline point={index} {" ".join(names)} {levels}"', "destroy all"]
        return self.render("rail_scan", "\n".join(lines), arc=f"{pin}->{output}")

    @staticmethod
    def _state_text(state):
        return " ".join(f"{pin}={int(bit)}" for pin, bit in state.items()) or "no side inputs"
