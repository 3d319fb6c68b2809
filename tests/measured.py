"""Cards bound to the rails measured in the committed sample build (tests/cases/build)."""

import json
from pathlib import Path

from scaline import plan
from scaline.cards import load

BUILD = Path(__file__).parent / "cases" / "build"


def bound_card(cell, corner="tt_025C_1v80"):
    result = json.loads((BUILD / "measure" / corner / "plain" / f"{cell}.json").read_text())
    return load(plan.ROOT / "cells", cell).bind(result["pg"]["bindings"])


def bindings(cell, corner="tt_025C_1v80"):
    result = json.loads((BUILD / "measure" / corner / "plain" / f"{cell}.json").read_text())
    return result["pg"]["bindings"]
