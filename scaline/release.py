"""Release gate: every own check on every built library, and every full configuration with --release."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import kit, logic, netlist, pending, plan, spice
from .cards import CardError
from .checks import models, power, waveforms, yosys
from .checks.constraints import check_constraints
from .procedures.cell import CharacteriseError
from .procedures.constraints import ConstraintError
from .sta import flow as crossing
from .sta.design import DesignError
from .sta.stages import StageError
from .views.verilog import VerilogError

CONFIGS = ["lpflow", "lpflow_extracted", "lpflow_lh", "lpflow_lh_extracted", "lpflow_hl", "lpflow_hl_extracted"]


class ReleaseError(Exception):
    pass


def configured_build(configs, root=None):
    """The one build folder that the configurations' Liberty and Verilog paths read, resolved."""
    root = Path(root or plan.ROOT)
    folders = set()
    for name in configs:
        path = root / "signoff" / f"{name}.toml"
        try:
            config = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReleaseError(f"signoff configuration {path} cannot be read: {error}") from None
        paths = [lib for corner in config.get("corner", []) for lib in corner.get("lib", [])]
        if "verilog" in config.get("library", {}):
            paths.append(config["library"]["verilog"])
        if not paths:
            raise ReleaseError(f"signoff configuration {path} names no Liberty or Verilog file")
        folders |= {Path(item).parts[0] for item in paths}
    if len(folders) != 1:
        raise ReleaseError(f"the configurations read {len(folders)} build folders: {', '.join(sorted(folders))}")
    return (root / folders.pop()).resolve()


def latch_libraries(build):
    """(corner, flavour) of every built library whose measurements hold a latch's constraints."""
    import json

    found = []
    for path, corner, flavour in power.libraries(build):
        measure = Path(build) / "measure" / corner / flavour
        if any(json.loads(item.read_text()).get("constraints") for item in sorted(measure.glob("*.json"))):
            found.append((corner, flavour))
    return found


def run(build, cells_dir, root, workers, configs=CONFIGS, pending_path=None, stream=sys.stdout):
    """Run every step whatever the others gave; returns the failures, one line each."""
    build = Path(build)
    failures = []

    def say(text):
        print(text, file=stream, flush=True)

    if configs:
        # signoff runs from the project's root and reads the folder its configurations name, so a release
        # of another folder would judge that folder with our checks and build/ with signoff's
        configured = configured_build(configs)
        if build.resolve() != configured:
            raise ReleaseError(f"--build {build} is not {configured}, the folder that the signoff configurations "
                               f"read; release that folder, or build into it")

    say("own check of leakage and energy")
    try:
        text, misses = power.check_all(build, cells_dir, root, workers)
        say(text)
        failures += [f"scaline check: {row['what']} misses its bound" for row in misses]
    except power.CheckError as error:
        failures.append(f"scaline check: {error}")

    say("own check of the latch constraints")
    try:
        for corner, flavour in latch_libraries(build):
            failed = check_constraints(build, corner, flavour, cells_dir, root, stream)
            failures += [f"check-constraints {corner} {flavour}: {row['cell']} {row['timing_type']} {row['table']} "
                         f"{row['verdict']}" for row in failed]
    except (power.CheckError, CharacteriseError, ConstraintError) as error:
        failures.append(f"check-constraints: {error}")

    say("own check of the Verilog models")
    try:
        text, misses = models.check_models(build, root, cells_dir, workers, True, stream)
        say(text)
        failures += [f"scaline playback: {miss}" for miss in misses]
    except (VerilogError, spice.SpiceError, power.CheckError, kit.KitError, logic.LogicError,
            netlist.NetlistError, CardError) as error:
        failures.append(f"scaline playback: {error}")

    say("own check of the output current waveforms")
    try:
        text, misses = waveforms.check_all(build, workers, stream)
        say(text)
        failures += [f"scaline waveforms: {miss}" for miss in misses]
    except (waveforms.WaveformError, power.CheckError, spice.SpiceError, kit.KitError) as error:
        failures.append(f"scaline waveforms: {error}")

    say("own check of the Yosys mapping")
    try:
        text, misses = yosys.run_all(build)
        say(text)
        failures += [f"scaline yosys: {miss}" for miss in misses]
    except yosys.YosysError as error:
        failures.append(f"scaline yosys: {error}")

    say("the crossing design in OpenSTA against the ngspice stage references")
    try:
        text, misses = crossing.run(build, root, cells_dir, None, workers, stream)
        out = build / "report" / "crossing.txt"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        say(text)
        failures += [f"scaline crossing: {miss}" for miss in misses]
    except (crossing.CrossingError, DesignError, StageError, VerilogError, spice.SpiceError, power.CheckError,
            kit.KitError, logic.LogicError, netlist.NetlistError, CardError, plan.PlanError) as error:
        failures.append(f"scaline crossing: {error}")

    pending_path = Path(pending_path or plan.ROOT / "signoff" / "pending")
    try:
        rows = pending.rows(pending_path.read_text(), str(pending_path))
    except (OSError, pending.PendingError) as error:
        rows = []
        failures.append(f"signoff/pending cannot be read: {error}")
    failures += [f"pending row {key}" for key, _ in rows]

    command = shutil.which("signoff")
    for name in configs:
        if command is None:
            failures.append(f"{name}: signoff is not on PATH")
            continue
        say(f"signoff run signoff/{name}.toml --release")
        result = subprocess.run([command, "run", f"signoff/{name}.toml", "--release"], cwd=plan.ROOT,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        say(result.stdout.rstrip())
        last = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "(no verdict)"
        if result.returncode != 0 or not last.startswith("SIGNOFF PASS"):
            failures.append(f"{name}: {last}")

    say(f"release: {len(failures)} failures" + "".join(f"\n  {line}" for line in failures))
    return failures
