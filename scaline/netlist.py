"""The cell's subcircuit from the kit, and the device models that it must find."""

import hashlib
import re
from functools import lru_cache
from pathlib import Path

from .kit import KitError, views


class NetlistError(Exception):
    pass


def include_set(root, process):
    """The model files that signoff's decks include: continuous models, the corner file, rescap."""
    combined = Path(root) / "libs.tech" / "combined"
    continuous = combined / "continuous"
    files = [continuous / name for name in (
        f"parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
        "models_resistors.spice", "models_capacitors.spice")]
    files += [combined / "corners" / f"{process}.spice",
              combined / "corners" / process / "specialized_cells.spice",
              combined / "rescap" / "res_typical__cap_typical.spice",
              combined / "rescap" / "res_typical__cap_typical__lin.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise KitError("model files missing: " + ", ".join(missing))
    return files


def model_lines(root, process):
    """Deck lines for the model set, with the switches that the continuous files expect."""
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in include_set(root, process)]
    return "\n".join(lines)


_DEFINITION = re.compile(r"(?im)^\s*\.(subckt|model)\s+(\S+)")
_INCLUDE = re.compile(r"(?im)^\s*\.include\s+\"?([^\"\s]+)\"?")


@lru_cache(maxsize=None)
def _defined_in(path):
    path = Path(path)
    text = path.read_text(errors="replace")
    names = set()
    for kind, name in _DEFINITION.findall(text):
        name = name.lower()
        if kind.lower() == "model":
            name = re.sub(r"\.\d+$", "", name)
        names.add(name)
    for include in _INCLUDE.findall(text):
        target = (path.parent / include).resolve()
        if not target.is_file():
            raise KitError(f"{path} includes {include}, which is missing")
        names |= _defined_in(str(target))
    return frozenset(names)


@lru_cache(maxsize=None)
def model_digest(root, process):
    """sha256 of every model file that the include set reads, by its path under the kit root."""
    root = Path(root).resolve()
    found = {}

    def visit(path):
        path = path.resolve()
        name = str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
        if name in found:
            return
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
        data = path.read_bytes()
        found[name] = hashlib.sha256(data).hexdigest()
        for include in _INCLUDE.findall(data.decode(errors="replace")):
            visit(path.parent / include)

    for path in include_set(root, process):
        visit(path)
    return sorted(found.items())


def defined_models(root, process):
    names = set()
    for path in include_set(root, process):
        names |= _defined_in(str(path.resolve()))
    return names


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuit(path, cell):
    """The .subckt block of one cell, its ports in netlist order."""
    lines = _logical_lines(Path(path).read_text(errors="replace"))
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            start = index
            break
    if start is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            block = lines[start:end + 1]
            ports = [port for port in block[0].split()[2:] if "=" not in port]
            return ports, "\n".join(block) + "\n"
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def devices(text):
    """(instance, model) for every device line of a SPICE subcircuit."""
    found = []
    for line in _logical_lines(text):
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        if kind == "X":
            positional = [field for field in fields[1:] if "=" not in field]
            found.append((fields[0], positional[-1]))
        elif kind == "M":
            found.append((fields[0], fields[5] if len(fields) > 5 else ""))
        elif kind in "RCD" and len(fields) > 3 and not re.match(r"^[\d.]", fields[3]):
            found.append((fields[0], fields[3]))
    return found


def net(text, name, where):
    """A net of the subcircuit by its kit name; Magic's extraction writes the kit's names without the '#'."""
    words = set(re.split(r"\s+", text))
    for candidate in (name, name.rstrip("#")):
        if candidate in words:
            return candidate
    raise NetlistError(f"{where}: no net {name}")


def check_models(text, root, process, where):
    """R10: every model that the netlist names must be defined by the include set."""
    known = defined_models(root, process)
    missing = sorted({model for _, model in devices(text) if model.lower() not in known})
    if missing:
        raise NetlistError(f"{where}: models not defined by the {process} include set: {', '.join(missing)}")


# parameters that the kit's device subcircuits take; the CDL's layout notes (area, perim, topography) go
MODEL_PARAMETERS = {"l", "w", "m", "mult", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
CDL_ONLY = {"area", "perim", "topography"}
DEVICE_PREFIX = "sky130_fd_pr__"


def cdl_to_spice(text, where):
    """A CDL subcircuit as SPICE: each M line becomes an X line on the kit's device subcircuit."""
    out = []
    for line in _logical_lines(text):
        fields = line.split()
        if not fields or line.lstrip().startswith("*"):
            continue
        head = fields[0].lower()
        if head in (".subckt", ".ends"):
            out.append(" ".join(fields[:2]) if head == ".ends" else line)
            continue
        if head[0] != "m":
            raise NetlistError(f"{where}: {fields[0]} is no MOS device, and only M lines are converted")
        if len(fields) < 6 or "=" in "".join(fields[1:6]):
            raise NetlistError(f"{where}: {fields[0]} needs four nets and a model: {line.strip()}")
        nets, model = fields[1:5], fields[5]
        kept = []
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            key = key.lower()
            if not equals or not value:
                raise NetlistError(f"{where}: {fields[0]} has a parameter that cannot be read: {field}")
            if key in CDL_ONLY:
                continue
            if key not in MODEL_PARAMETERS:
                raise NetlistError(f"{where}: {fields[0]} has parameter {key}, which the device models do not take")
            kept.append(f"{key}={value}")
        if not {"w=", "l="} <= {item[:2] for item in kept}:
            raise NetlistError(f"{where}: {fields[0]} has no w or l")
        name = model if model.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + model
        out.append(" ".join([f"X{fields[0]}", *nets, name, *kept]))
    return "\n".join(out) + "\n"


# parameters that belong to one end of the channel, swapped when drain and source are
SIDED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def _count(value, name, where):
    try:
        count = float(value)
    except ValueError:
        raise NetlistError(f"{where}: {name} has m={value}, which is no count") from None
    if count <= 0 or count != int(count):
        raise NetlistError(f"{where}: {name} has m={value}, which is no count")
    return int(count)


def merge_parallel(text, where):
    """Parallel transistors of a subcircuit written as one device with m= their count.

    Devices merge when model, gate, bulk, the drain and source pair (either way round) and every
    other parameter are equal; a device listed the other way round has its drain and source
    parameters swapped before it is compared. Returns (text, devices before, devices after).
    """
    groups = {}
    order = []
    lines = []
    before = 0
    for line in _logical_lines(text):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or line.lstrip().startswith("*"):
            lines.append(line)
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        named = [field for field in fields[1:] if "=" in field]
        if len(positional) != 5 or fields[1:6] != positional:
            raise NetlistError(f"{where}: {fields[0]} needs four nets and a model before its parameters: {line}")
        drain, gate, source, bulk, model = positional
        parameters = {}
        for field in named:
            key, _, value = field.partition("=")
            key = key.lower()
            if not key or not value or key in parameters:
                raise NetlistError(f"{where}: {fields[0]} has a parameter that cannot be read: {field}")
            parameters[key] = value
        count = _count(parameters.pop("m", "1"), fields[0], where)
        if source < drain:
            drain, source = source, drain
            parameters = {SIDED.get(key, key): value for key, value in parameters.items()}
        before += 1
        key = (model, gate, bulk, drain, source, tuple(sorted(parameters.items())))
        if key in groups:
            groups[key]["count"] += count
            continue
        groups[key] = {"name": fields[0], "line": len(lines), "fields": fields, "count": count}
        order.append(key)
        lines.append(None)
    for key in order:
        group = groups[key]
        kept = [field for field in group["fields"] if field.split("=")[0].lower() != "m"]
        if group["count"] > 1:
            kept.append(f"m={group['count']}")
        lines[group["line"]] = " ".join(kept)
    return "\n".join(lines) + "\n", before, len(order)


def prepare(card, root, process, run_dir, flavour="plain", build="build", merge=True):
    """Write the cell's netlist into the run folder and return (ports, path).

    The plain flavour takes the kit's SPICE or CDL view, the extracted one build/extracted/CELL.spice.
    Parallel devices are merged unless `merge` is false (the merge's own second simulation).
    """
    if flavour == "extracted":
        source = Path(build) / "extracted" / f"{card.name}.spice"
        if not source.is_file():
            raise NetlistError(f"{card.name}: no extracted netlist {source}; run scaline extract first")
        view = "extracted"
    elif flavour == "plain":
        if card.netlist not in ("SPICE", "CDL"):
            raise NetlistError(f"{card.name}: netlist source {card.netlist} is not built")
        source = views(root)[card.netlist]
        view = card.netlist
    else:
        raise NetlistError(f"{card.name}: no flavour {flavour}")
    ports, text = subcircuit(source, card.name)
    if view == "CDL":
        text = cdl_to_spice(text, f"{card.name} in {source}")
    expected = set(card.pins) | set(card.pg_pins)
    if set(ports) != expected:
        raise NetlistError(f"{card.name}: netlist ports {ports} differ from the card's {sorted(expected)}")
    check_models(text, root, process, f"{card.name} in {source}")
    path = Path(run_dir) / f"{card.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    converted = ", converted to SPICE by scaline (scaline/netlist.py)" if view == "CDL" else ""
    head = f"* {card.name} from {source}{converted}\n"
    if merge:
        text, before, after = merge_parallel(text, f"{card.name} in {source}")
        head += f"* parallel devices merged by scaline (scaline/netlist.py): {before} devices written as {after}\n"
    path.write_text(head + text)
    return ports, path


def extract(config, build, cells, root_dir):
    """Run signoff extract on a configuration and keep build/extracted/CELL.spice of every cell."""
    import shutil
    import subprocess

    command = shutil.which("signoff")
    if command is None:
        raise NetlistError("signoff is not on PATH, so the layouts cannot be extracted")
    result = subprocess.run([command, "extract", str(config)], cwd=root_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise NetlistError(f"signoff extract {config} exited with {result.returncode}\n{tail}")
    written = Path(root_dir) / "build" / "extracted"
    target = Path(build) / "extracted"
    target.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in cells:
        source = written / f"{cell}.spice"
        if not source.is_file():
            raise NetlistError(f"signoff extract {config} wrote no {source}")
        if target.resolve() != written.resolve():
            shutil.copyfile(source, target / source.name)
        paths.append(target / source.name)
    return paths
