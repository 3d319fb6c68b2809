"""The build pool in ngspice: a dask cluster against local threads, and a sliced file against whole decks."""

import json
import shutil
from pathlib import Path

import pytest

from scaline import characterise, plan, spice
from scaline import pool as pools
from scaline.procedures import constraints, delay
from scaline.procedures.cell import CellRun

from measured import bound_card

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build"
CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ARC = {"related_pin": "A", "output": "X", "timing_sense": "positive_unate", "timing_type": "combinational",
       "when": "!SLEEP", "side_states": [{"SLEEP": 0}]}

pytestmark = pytest.mark.spice


def cell_run(root, folder, pool):
    header = json.loads((CASES / "kit_header.tt_025C_1v80.json").read_text())
    run = CellRun(bound_card(CELL), plan.corner("tt_025C_1v80"), "plain", header, root, folder, pool)
    run.table = {(0, 0): {"X": 0}, (0, 1): {"X": 0}, (1, 0): {"X": 1}, (1, 1): {"X": 0}}
    run.leakage = {"00": 0.0, "01": 0.0, "10": 0.0, "11": 0.0}
    return run


def small_table(run):
    slews, loads = delay.kit_grid(run, ARC, True)
    return [(slew, load) for slew in (slews[0], slews[3], slews[-1]) for load in (loads[0], loads[3], loads[-1])]


@pytest.fixture(scope="module")
def cluster():
    import distributed
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                                  dashboard_address=None) as found:
        yield found.scheduler_address


def test_a_table_built_on_a_two_worker_cluster_equals_the_local_pool(ngspice, root, tmp_path, cluster):
    local = pools.Pool(2)
    remote = pools.Pool(0, scheduler=cluster)
    assert remote.slots == 2
    try:
        here = cell_run(root, tmp_path / "local", local)
        there = cell_run(root, tmp_path / "cluster", remote)
        expected = delay.simulate_points(here, ARC, True, [True], small_table(here), "local")
        found = delay.simulate_points(there, ARC, True, [True], small_table(there), "cluster")
    finally:
        local.close()
        remote.close()
    assert len(found) == 9
    assert found == expected


def test_a_latch_search_on_the_cluster_equals_the_local_one(ngspice, root, tmp_path, cluster):
    header = json.loads((CASES / "kit_header.tt_025C_1v80.json").read_text())
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    remote = pools.Pool(0, scheduler=cluster)
    try:
        run = CellRun(bound_card(latch), plan.corner("tt_025C_1v80"), "plain", header, root,
                                   tmp_path / "cluster", remote)
        task = next(task for task in constraints.constraint_tasks(run) if task[1] == "hold_falling")
        found = remote.submit(constraints.constraint_point, run, task).result()
    finally:
        remote.close()
    here = CellRun(bound_card(latch), plan.corner("tt_025C_1v80"), "plain", header, root,
                                tmp_path / "local")
    assert found == constraints.constraint_point(here, task)


def test_a_job_that_fails_on_a_worker_fails_with_its_deck(ngspice, tmp_path, cluster):
    remote = pools.Pool(0, scheduler=cluster)
    job = spice.Job("broken", tmp_path / "broken", "* broken deck\nv1 a 0 1\n.control\nquit\n.endc\n.end\n",
                    1, ["delay"])
    try:
        with pytest.raises(spice.SpiceError, match=str(job.deck_path)):
            remote.submit(spice.run, job).result()
    finally:
        remote.close()


def test_a_file_built_on_its_committed_grid_in_sliced_decks_equals_the_refining_build(ngspice, root, tmp_path,
                                                                                      monkeypatch):
    # the case and the committed sample library come from the CI sample's build at commit 37e617b, whose
    # figures other than the output currents equal those of the refining build of scaline refine at commit
    # ca2b2b9 (one whole deck a table pass); this build simulates the committed grid points alone
    from scaline.views import liberty

    # a merged tap_1's 49 grid points are too short a deck to cut, so its points are costed ten times over
    monkeypatch.setattr(pools, "POINT_SECONDS_PER_DEVICE", 10 * pools.POINT_SECONDS_PER_DEVICE)
    corner, cell = "tt_025C_1v40_in1v80", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
    shutil.copy(CASES / "kit_header.tt_025C_1v80.json", tmp_path)
    books = {}
    results, profile = characterise.build_files([(corner, "plain", [cell])], tmp_path, 3, ROOT / "cells", root,
                                                stream=None, books=books)
    assert list((tmp_path / "run").rglob("*_part2")), "three workers cut no deck into slices"
    assert not list((tmp_path / "run").rglob("*_run2")), "a table was refined"
    assert books[(corner, "plain")].refined == {}
    assert profile["phases"]
    expected = json.loads((CASES / "measure" / corner / "plain" / f"{cell}.json").read_text())
    found = json.loads((tmp_path / "measure" / corner / "plain" / f"{cell}.json").read_text())
    assert found == expected
    written, = [path for path in liberty.write(tmp_path, ROOT / "cells", "plain", stream=None)
                if path.name == f"scaline_lpflow__{corner}__plain.lib"]
    assert written.read_text() == (ROOT / "lib" / written.name).read_text()
