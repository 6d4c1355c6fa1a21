"""External tool runs with a hang guard: ngspice, Magic, netgen, OpenSTA and Yosys."""

import os
import shutil
import signal
import subprocess
import time
from pathlib import Path

from . import DriftError

# Wall-clock guard of one run, far above its normal time. ngspice gets hours because a VIVO
# table runs its points in one process (the largest in grids/vivo.csv, ebufn_4 TE_B VH at ff,
# holds 30,682); the other tools finish a cell or a mapping in seconds. A run that reaches its
# guard is stopped and fails.
GUARD_SECONDS = {
    "ngspice": 4 * 3600,
    "magic": 1800,
    "netgen": 1800,
    "sta": 600,
    "yosys": 600,
}


class Run:
    """The output of one finished tool run, its exit status and its wall time."""

    def __init__(self, returncode, stdout, stderr, seconds):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = stderr
        self.seconds = seconds


def guard(tool):
    if tool not in GUARD_SECONDS:
        raise DriftError(f"{tool} has no hang guard")
    return GUARD_SECONDS[tool]


def run(command, run_dir, log, job, environment=None, merge=False):
    """Run `command` in `run_dir` with its standard input closed and write its output to `log`.

    With merge, standard error goes into standard output as the tool writes it; otherwise the
    log holds standard output, then standard error. The tool and its children run in a process
    group of their own, so that a run past its guard is stopped whole, yosys-abc and all.
    """
    tool = Path(command[0]).name
    seconds = guard(tool)
    if shutil.which(command[0]) is None:
        raise DriftError(f"{job}: {tool} not found on PATH")
    log = Path(log)
    start = time.monotonic()
    try:
        process = subprocess.Popen(
            command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT if merge else subprocess.PIPE, text=True, errors="replace",
            start_new_session=True)
    except OSError as error:
        raise DriftError(f"{job}: {tool} could not be started: {error}") from None

    try:
        stdout, stderr = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        _stop(process)
        stdout, stderr = process.communicate()
        log.write_text((stdout or "") + (stderr or "") +
                       f"\nuxmal-drift: {tool} stopped by its hang guard after {seconds} s\n")
        raise DriftError(f"{job}: {tool} did not finish within its hang guard of {seconds} s and was "
                         f"stopped (log {log})") from None
    except BaseException:
        _stop(process)
        process.wait()
        raise

    stdout, stderr = stdout or "", stderr or ""
    log.write_text(stdout + stderr)
    return Run(process.returncode, stdout, stderr, time.monotonic() - start)


def _stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
