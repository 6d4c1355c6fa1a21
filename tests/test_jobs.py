import threading

import pytest

from uxmal_drift import DriftError, cells, jobs
from uxmal_drift import kit as kits


def test_done_follows_the_order_jobs_end_in():
    second_reported = threading.Event()
    ended = []

    def first():
        # Hold the job submitted first until the second has been reported, so that it ends last
        if not second_reported.wait(30):
            raise DriftError("second job never reported")
        return "first"

    def done(key, result, error):
        ended.append((key, result, error))
        if key == "b":
            second_reported.set()

    results, failures = jobs.run_all([("a", first), ("b", lambda: "second")], 2, done)
    assert ended == [("b", "second", None), ("a", "first", None)]
    assert results == {"a": "first", "b": "second"} and failures == {}


def test_a_failed_job_is_reported_and_the_rest_run():
    def broken():
        raise DriftError("no deck")

    ended = []
    results, failures = jobs.run_all([("a", broken), ("b", lambda: 2)], 1,
                                     lambda key, result, error: ended.append((key, result, error)))
    assert results == {"b": 2}
    assert failures == {"a": "no deck"}
    assert sorted(ended) == [("a", None, "no deck"), ("b", 2, None)]


@pytest.mark.parametrize("broken_first", [True, False])
def test_a_job_raising_another_exception_fails_alone(broken_first):
    gate = threading.Event()

    def broken():
        raise KeyError("slew_ns")

    def held():
        # ends only after the broken job has been reported, so its result must outlive that failure
        if not gate.wait(30):
            raise DriftError("the broken job was never reported")
        return "kept"

    def done(key, result, error):
        if key == "broken":
            gate.set()

    pairs = [("broken", broken), ("held", held), ("quick", lambda: 3)]
    results, failures = jobs.run_all(pairs if broken_first else pairs[::-1], 3, done)
    assert results == {"held": "kept", "quick": 3}
    assert failures == {"broken": "KeyError: 'slew_ns'"}


def test_pool_of_no_workers_fails():
    with pytest.raises(DriftError, match="at least 1"):
        jobs.pool_size(0)


@pytest.mark.parametrize("order", [1, -1])
def test_jobs_start_largest_first(order):
    started = []
    jobs_list = [(name, lambda name=name: started.append(name)) for name in ("small", "large", "middle")][::order]
    weights = {"small": 1, "middle": 5, "large": 9}
    jobs.run_all(jobs_list, 1, cost=weights.get)
    assert started == ["large", "middle", "small"]


def test_cell_weight_ranks_the_flop_first_and_nand3_last():
    ranked = sorted(kits.CELLS, key=lambda cell: -cells.job_weight((cell, "tt")))
    assert ranked[0] == "sky130_fd_sc_hd__sdfxtp_1" and ranked[-1] == "sky130_fd_sc_hd__nand3_1"
    with pytest.raises(DriftError, match="does not name one cell"):
        cells.job_weight(("tt", "ff"))
