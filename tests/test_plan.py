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


def test_rail_family_just_either_side_of_equal_rails():
    assert plan.family({"vpwr": 1.80, "input_rail": 1.80}) == "equal-rail"
    assert plan.family({"vpwr": 1.80, "input_rail": 1.79}) == "LH"
    assert plan.family({"vpwr": 1.79, "input_rail": 1.80}) == "HL"


def test_each_family_has_one_typical_corner():
    found = {family: corner["name"] for family, corner in plan.typical_corners().items()}
    assert found == {"equal-rail": "tt_025C_1v80", "LH": "tt_025C_1v80_in1v40", "HL": "tt_025C_1v40_in1v80"}
    twice = plan.load()
    twice["corner"].append(dict(plan.corner("tt_025C_1v80"), name="tt_100C_1v80", temp=100))
    with pytest.raises(PlanError, match="two typical corners"):
        plan.typical_corners(twice)


# the CI sample

ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_8"


def test_ci_sample_holds_every_file_that_the_crossing_design_reads():
    found = {(corner, flavour): cells for corner, flavour, cells in plan.sample("ci")}
    assert len(found) == 7
    for corner in ("tt_025C_1v80", "ff_n40C_1v95"):
        assert len(found[(corner, "plain")]) == 6
    assert ISOBUFSRC not in found[("tt_025C_1v80", "extracted")]
    for corner in ("tt_025C_1v80_in1v40", "ff_n40C_1v95_in1v56", "tt_025C_1v40_in1v80", "ff_n40C_1v56_in1v95"):
        assert (corner, "plain") in found


def test_unknown_sample_fails():
    with pytest.raises(PlanError, match="no sample nightly"):
        plan.sample("nightly")


def test_sample_entry_without_a_corner_fails():
    broken = dict(plan.load(), sample=[{"name": "ci", "flavour": "plain", "cells": [LATCH]}])
    with pytest.raises(PlanError, match="has no corner"):
        plan.sample("ci", broken)


def test_sample_of_a_file_the_plan_does_not_deliver_fails():
    broken = dict(plan.load(), sample=[{"name": "ci", "corner": "ss_n40C_1v76", "flavour": "plain",
                                        "cells": [LATCH]}])
    with pytest.raises(PlanError, match="not a deliverable"):
        plan.sample("ci", broken)
