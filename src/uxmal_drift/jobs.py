"""A pool of workers sized by count; each job runs one tool process in its own folder."""

import os
from concurrent.futures import ThreadPoolExecutor, as_completed

from . import DriftError


def pool_size(requested=None):
    if requested is not None:
        if requested < 1:
            raise DriftError(f"job count must be at least 1, not {requested}")
        return requested
    return os.cpu_count() or 1


def run_all(jobs, workers=None, done=None, cost=None):
    """Run (key, callable) pairs; returns {key: result} and {key: error text} for the failures,
    whatever exception a failed job raised.

    Jobs start in the order given, or by cost(key), largest first, so that a long job does not
    start last and leave the other workers idle. done(key, result, error) is called in the
    calling thread as each job ends, in the order they end.
    """
    if cost is not None:
        jobs = sorted(jobs, key=lambda pair: -cost(pair[0]))
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=pool_size(workers)) as executor:
        futures = {executor.submit(job): key for key, job in jobs}
        for future in as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except DriftError as error:
                failures[key] = str(error)
            except Exception as error:
                # a fault of our own code fails its job with its text, and the other jobs go on
                failures[key] = f"{type(error).__name__}: {error}"
            if done is not None:
                done(key, results.get(key), failures.get(key))
    return results, failures
