"""The build pool: order, slices, failures and the profile."""

import threading
import time

import pytest

from scaline import pool as pools


def blocked(pool):
    """Fill the pool's one slot until the returned event is set."""
    release = threading.Event()
    future = pool.submit(release.wait, cost=pools.URGENT, phase="hold")
    return release, future


@pytest.mark.parametrize("costs", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_the_longest_queued_job_starts_first(costs):
    pool = pools.Pool(1)
    release, held = blocked(pool)
    order = []
    futures = [pool.submit(order.append, cost, cost=cost, phase="test") for cost in costs]
    release.set()
    pools.gather([held] + futures)
    pool.close()
    assert order == sorted(costs, reverse=True)


def test_jobs_of_equal_cost_keep_their_order():
    pool = pools.Pool(1)
    release, held = blocked(pool)
    order = []
    futures = [pool.submit(order.append, name, cost=1.0) for name in "abc"]
    release.set()
    pools.gather([held] + futures)
    pool.close()
    assert order == list("abc")


def test_no_more_jobs_run_at_once_than_there_are_slots():
    pool = pools.Pool(2)
    lock = threading.Lock()
    running, most = [0], [0]

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1

    pools.gather([pool.submit(job) for _ in range(8)])
    pool.close()
    assert most[0] == 2


# slices: only for slots that would sit idle, and each at least ten model loads long

def test_a_busy_pool_keeps_a_table_whole():
    pool = pools.Pool(1)
    release, held = blocked(pool)
    assert pool.slices(400, 0.2) == 1
    release.set()
    held.result()
    pool.close()


def test_an_idle_pool_slices_a_long_table_over_its_free_slots():
    pool = pools.Pool(4)
    assert pool.slices(400, 0.2) == 4
    release, held = blocked(pool)
    assert pool.slices(400, 0.2) == 3
    release.set()
    held.result()
    pool.close()


@pytest.mark.parametrize("count, seconds, slices", [(100, 0.05, 1), (100, 0.1, 2), (100, 0.2, 4),
                                                   (1000, 0.2, 8), (3, 10.0, 3)])
def test_slices_are_ten_model_loads_long_and_no_more_than_the_free_slots_or_points(count, seconds, slices):
    pool = pools.Pool(8)
    assert pool.slices(count, seconds) == slices
    pool.close()


def test_a_slice_just_under_ten_model_loads_is_not_cut():
    pool = pools.Pool(8)
    seconds = pools.SLICE_LOADS * pools.MODEL_LOAD
    assert pool.slices(100, seconds / 100 * 0.999) == 1
    assert pool.slices(100, seconds / 100 * 2.001) == 2
    pool.close()


# failures

def test_a_failing_job_raises_through_its_future():
    pool = pools.Pool(2)

    def fail():
        raise ValueError("deck/path.sp: broken")

    future = pool.submit(fail)
    with pytest.raises(ValueError, match="deck/path.sp"):
        future.result()
    pool.close()


def test_gather_raises_the_first_failure_once_every_job_has_ended():
    pool = pools.Pool(2)
    ended = []

    def slow():
        time.sleep(0.05)
        ended.append(True)

    def fail():
        raise ValueError("first")

    futures = [pool.submit(fail), pool.submit(slow)]
    with pytest.raises(ValueError, match="first"):
        pools.gather(futures)
    assert ended == [True]
    pool.close()


def test_closing_with_cancel_drops_the_queued_jobs():
    pool = pools.Pool(1)
    release, held = blocked(pool)
    queued = pool.submit(lambda: "never")
    threading.Timer(0.05, release.set).start()
    pool.close(cancel=True)
    assert queued.cancelled()
    with pytest.raises(pools.PoolError):
        pool.submit(lambda: None)


def test_parallel_calls_return_in_order_and_raise_the_first_failure():
    assert pools.parallel([lambda: 1, lambda: 2]) == [1, 2]

    def fail():
        raise KeyError("second")

    with pytest.raises(KeyError):
        pools.parallel([lambda: 1, fail])


def test_a_scheduler_that_does_not_answer_fails():
    with pytest.raises(pools.PoolError, match="no dask.distributed scheduler"):
        pools.Pool(2, scheduler="tcp://127.0.0.1:9", connect=2)


# profile

def test_the_profile_adds_up_each_phase():
    pool = pools.Pool(2)
    pools.gather([pool.submit(time.sleep, 0.05, phase="a") for _ in range(2)]
                 + [pool.submit(time.sleep, 0.02, phase="b")])
    profile = pool.profile()
    pool.close()
    phases = {row["phase"]: row for row in profile["phases"]}
    assert phases["a"]["jobs"] == 2 and phases["b"]["jobs"] == 1
    assert phases["a"]["seconds"] == pytest.approx(0.1, abs=0.03)
    assert 0 < profile["busy"] <= 1
    assert "busy" in pools.profile_text(profile, "test")


# the cost of a point follows the transistors of the cell

def test_devices_count_the_cell_and_not_its_instance():
    netlist = "* title\n.subckt c A X\nX0 a b c d nfet w=1\nX1 a b c d pfet w=1\nR1 a b 1\n.ends\nxdut a x c\n"
    assert pools.devices(netlist) == 2
    assert pools.point_seconds(36) == pytest.approx(36 * pools.POINT_SECONDS_PER_DEVICE)
    assert pools.point_seconds(0) == pools.POINT_SECONDS_PER_DEVICE


def test_the_first_failure_of_a_file_stops_the_build_and_is_the_one_raised(monkeypatch, tmp_path):
    from scaline import characterise

    held = threading.Event()
    queued = []

    def fake_file(pool, cells, corner_name, flavour, build, cells_dir, root, header, say, book=None, timing_only=False):
        if flavour == "extracted":
            held.wait()
            raise characterise.CharacteriseError("extracted: the first failure")
        hold = pool.submit(time.sleep, 0.1)
        queued.extend(pool.submit(lambda: None) for _ in range(3))
        held.set()
        return pools.gather([hold] + queued)

    monkeypatch.setattr(characterise, "characterise_file", fake_file)
    monkeypatch.setattr(characterise.kit, "check_cells", lambda cells, root: None)
    monkeypatch.setattr(characterise.kit, "header", lambda *arguments: {})
    cells = ["sky130_fd_sc_hd__lpflow_inputiso0p_1"]
    with pytest.raises(characterise.CharacteriseError, match="the first failure"):
        characterise.build_files([("tt_025C_1v80", "plain", cells), ("tt_025C_1v80", "extracted", cells)],
                                 tmp_path, 1, tmp_path, tmp_path, stream=None)
    assert queued and all(future.cancelled() for future in queued)
