import threading

import pytest

from uxmal_drift import DriftError, jobs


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


def test_pool_of_no_workers_fails():
    with pytest.raises(DriftError, match="at least 1"):
        jobs.pool_size(0)
