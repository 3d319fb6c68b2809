import pytest

from scaline import plan
from scaline.plan import PlanError

ISOWELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def test_twelve_deliverable_files():
    found = {(corner, flavour): len(cells) for corner, flavour, cells in plan.deliverables()}
    assert len(found) == 12
    assert found[("tt_025C_1v80", "plain")] == found[("tt_025C_1v80", "extracted")] == 6
    assert found[("ss_n40C_1v76", "extracted")] == found[("ff_n40C_1v95", "plain")] == 6
    assert found[("ss_n40C_1v35_in1v76", "extracted")] == 1
    assert ("ss_n40C_1v76", "plain") not in found and ("ff_n40C_1v95", "extracted") not in found
    assert not any(corner.startswith("ss_100C") for corner, _ in found)


def test_only_planned_pairs_and_cells_are_characterised():
    plan.deliverable("ss_n40C_1v76", "extracted", [LATCH])
    plan.deliverable("ff_n40C_1v95_in1v56", "plain", [ISOWELL])
    with pytest.raises(PlanError, match="plain at ss_n40C_1v76 is not a deliverable"):
        plan.deliverable("ss_n40C_1v76", "plain", [LATCH])
    with pytest.raises(PlanError, match="not planned at ff_n40C_1v95_in1v56"):
        plan.deliverable("ff_n40C_1v95_in1v56", "plain", [LATCH])


def test_unknown_flavour_in_the_plan_fails():
    broken = {"flavours": ["plain"], "cells": [LATCH],
              "corner": [{"name": "tt_025C_1v80", "flavours": ["layout"]}]}
    with pytest.raises(PlanError, match="flavour layout"):
        plan.deliverables(broken)
