"""Readers of the OpenSTA reports that scaline/sta/crossing.tcl prints; a line that no reader knows fails."""

import re

NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGES = {"^": "rise", "v": "fall"}


class ReportError(Exception):
    pass


_MARK = re.compile(r"^scaline (calculator|dcalc|edges|slews|arrival|end)\b ?(.*)$")

# report_dcalc
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_PI = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
_PVT = re.compile(rf"^P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})$")
_FIRST_INDEX = re.compile(rf"^------- (\w+) = ({NUMBER})$")
_SECOND_INDEX = re.compile(rf"^\|\s+(\w+) = ({NUMBER})$")
_AXIS = re.compile(rf"^\|\s+((?:{NUMBER}\s*)+)$")
_RULE = re.compile(r"^v\s+-+$|^\s+-+$")
_ROW = re.compile(rf"^({NUMBER}) \|((?:\s+{NUMBER})+)$")
_ONE_ROW = re.compile(rf"^\|((?:\s+{NUMBER})+)$")
_ONE_AXIS = re.compile(rf"^\s+((?:{NUMBER}\s*)+)$")
_ONE_INDEX = re.compile(rf"^\s+(\w+) = ({NUMBER})$")
_FIGURE = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew|Check) = ({NUMBER})$")
_HEAD = re.compile(r"^(Library|Cell|Arc sense|Arc type): (.+)$")

# report_edges, report_slews and report_arrival
_EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) (.+)$")
_EDGE = re.compile(rf"^  ([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})$")
_CONDITION = re.compile(r"^  Condition: (.+)$")
_SLEWS = re.compile(rf"^(\S+) \^ ({NUMBER}):({NUMBER}) v ({NUMBER}):({NUMBER})$")
_LEVEL = rf"(?:{NUMBER}|---)"
_ARRIVAL = re.compile(rf"^\((\S+) ([\^v])\) r ({_LEVEL}):({_LEVEL}) f ({_LEVEL}):({_LEVEL})$")


def _value(text):
    return None if text == "---" else float(text)


def read_dcalc(lines, where):
    """Every arc of one report_dcalc block: a list of dicts with the header lines, the edge, the Pi model
    where printed, and each lookup (delay or check, and slew) with its indexes and figures."""
    arcs, head, arc, lookup = [], {}, None, None
    for number, line in enumerate(lines, start=1):
        text = line.rstrip()
        found = None
        if not text.strip() or set(text.strip()) == {"."}:
            lookup = None
            continue
        if found := _HEAD.match(text):
            if found[1] == "Library":
                head = {}
            head[found[1]] = found[2]
            continue
        if found := _ARC.match(text):
            arc = {"library": head.get("Library"), "cell": head.get("Cell"), "sense": head.get("Arc sense"),
                   "type": head.get("Arc type"), "from": found[1], "from_edge": EDGES[found[2]], "to": found[3],
                   "to_edge": EDGES[found[4]], "lookups": []}
            if arc["library"] is None or arc["cell"] is None or arc["type"] is None:
                raise ReportError(f"{where}, line {number}: arc {text!r} before its library, cell and type")
            arcs.append(arc)
            lookup = None
            continue
        if arc is None:
            raise ReportError(f"{where}, line {number}: unread line {text!r}")
        if found := _PI.match(text):
            arc["pi"] = {"c2": float(found[1]), "rpi": float(found[2]), "c1": float(found[3]), "ceff": float(found[4])}
        elif found := _PVT.match(text):
            arc["pvt"] = {"process": float(found[1]), "voltage": float(found[2]), "temp": float(found[3])}
        elif found := _FIRST_INDEX.match(text):
            lookup = {"index": {found[1]: float(found[2])}}
            arc["lookups"].append(lookup)
        elif text == "Table is indexed by":
            lookup = {"index": {}}
            arc["lookups"].append(lookup)
        elif lookup is None:
            raise ReportError(f"{where}, line {number}: unread line {text!r}")
        elif found := _SECOND_INDEX.match(text):
            lookup["index"][found[1]] = float(found[2])
        elif found := _ONE_INDEX.match(text):
            lookup["index"][found[1]] = float(found[2])
        elif _AXIS.match(text) or _RULE.match(text) or _ROW.match(text) or _ONE_ROW.match(text) \
                or _ONE_AXIS.match(text):
            continue
        elif found := _FIGURE.match(text):
            key = found[1].lower().replace(" ", "_")
            if key in lookup:
                raise ReportError(f"{where}, line {number}: a second {found[1]} in one lookup")
            lookup[key] = float(found[2])
        else:
            raise ReportError(f"{where}, line {number}: unread line {text!r}")
    for arc in arcs:
        kinds = [key for lookup in arc["lookups"] for key in ("delay", "slew", "check") if key in lookup]
        if not kinds or any("table_value" not in lookup for lookup in arc["lookups"]):
            raise ReportError(f"{where}: arc {arc['from']} {arc['from_edge']} -> {arc['to']} {arc['to_edge']} "
                              "has no complete lookup")
        for lookup in arc["lookups"]:
            for key in ("delay", "slew", "check"):
                if key in lookup:
                    arc[key] = lookup[key]
                    arc[f"{key}_index"] = lookup["index"]
                    arc[f"{key}_table"] = lookup["table_value"]
            if "driver_waveform_slew" in lookup:
                arc["driver_waveform_slew"] = lookup["driver_waveform_slew"]
    return arcs


def read_edges(lines, where):
    """Every edge that report_edges printed: dicts of from, to, kind, condition and (input edge, output edge, min,
    max)."""
    edges, edge = [], None
    for number, line in enumerate(lines, start=1):
        text = line.rstrip()
        if not text.strip():
            continue
        if found := _EDGE.match(text):
            if edge is None:
                raise ReportError(f"{where}, line {number}: a delay line before its edge")
            edge["delays"].append((EDGES[found[1]], EDGES[found[2]], float(found[3]), float(found[4])))
        elif (found := _CONDITION.match(text)) and edge is not None and not edge["delays"]:
            edge["condition"] = found[1]
        elif found := _EDGE_HEAD.match(text):
            edge = {"from": found[1], "to": found[2], "kind": found[3], "condition": None, "delays": []}
            edges.append(edge)
        else:
            raise ReportError(f"{where}, line {number}: unread line {text!r}")
    if any(not edge["delays"] for edge in edges):
        raise ReportError(f"{where}: an edge without delays")
    return edges


def read_slews(lines, where):
    """{rise: (min, max), fall: (min, max)} from report_slews of one pin."""
    found = [_SLEWS.match(line.rstrip()) for line in lines if line.strip()]
    if len(found) != 1 or not found[0]:
        raise ReportError(f"{where}: report_slews printed {[line for line in lines if line.strip()]!r}")
    values = [float(found[0][index]) for index in range(2, 6)]
    return {"rise": tuple(values[0:2]), "fall": tuple(values[2:4])}


def read_arrival(lines, where):
    """[(clock, clock edge, {rise: (min, max), fall: (min, max)})] from report_arrival of one pin; an arrival
    that OpenSTA did not find is None."""
    arrivals = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        found = _ARRIVAL.match(line.rstrip())
        if not found:
            raise ReportError(f"{where}, line {number}: unread line {line.rstrip()!r}")
        arrivals.append((found[1], EDGES[found[2]], {"rise": (_value(found[3]), _value(found[4])),
                                                      "fall": (_value(found[5]), _value(found[6]))}))
    return arrivals


READERS = {"dcalc": read_dcalc, "edges": read_edges, "slews": read_slews, "arrival": read_arrival}


def read_session(text, where):
    """One session's output: {calculator: {"dcalc": {(instance, from, to, side): arcs}, "edges": {driver: edges},
    "slews": {pin: ...}, "arrival": {pin: ...}}}. Every line must sit inside a marked report."""
    sessions, current, block, lines = {}, None, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        mark = _MARK.match(line)
        if block is not None:
            if mark and mark[1] == "end":
                kind, key = block
                parsed = READERS[kind](lines, f"{where}, report from line {number - len(lines)}")
                if key in current[kind]:
                    raise ReportError(f"{where}, line {number}: {kind} {key} reported twice")
                current[kind][key] = parsed
                block, lines = None, []
            elif mark:
                raise ReportError(f"{where}, line {number}: {line!r} inside an unfinished report")
            else:
                lines.append(line)
            continue
        if not mark or mark[1] == "end":
            if line.strip():
                raise ReportError(f"{where}, line {number}: unread line {line.rstrip()!r}")
            continue
        if mark[1] == "calculator":
            name = mark[2].strip()
            if name in sessions:
                raise ReportError(f"{where}, line {number}: calculator {name} reported twice")
            current = sessions[name] = {kind: {} for kind in READERS}
            continue
        if current is None:
            current = sessions.setdefault("none", {kind: {} for kind in READERS})
        words = mark[2].split()
        key = tuple(words) if mark[1] == "dcalc" else mark[2].strip()
        if mark[1] == "dcalc" and len(words) != 4:
            raise ReportError(f"{where}, line {number}: {line!r} does not name instance, from, to and side")
        block, lines = (mark[1], key), []
    if block is not None:
        raise ReportError(f"{where}: the {block[0]} report of {block[1]} has no end")
    if not sessions:
        raise ReportError(f"{where}: no report")
    return sessions
