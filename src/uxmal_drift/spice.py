"""Deck templates, ngspice runs and `name = value` parsing."""

import math
import os
import re
from pathlib import Path

from . import DriftError, tools

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# ngspice keeps running after many of these, so its exit status alone is not enough
ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"\bfailed\b",
        r"no such vector",
        r"not found",
        r"cannot (alter|find|open|compute)",
        r"timestep too small",
        r"singular matrix",
        r"unknown (parameter|device|model|subckt)",
        r"could not find",
        r"iteration limit reached",
    )
]

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def repo_root():
    override = os.environ.get("UXMAL_DRIFT_ROOT")
    if override:
        return Path(override)
    return Path(__file__).resolve().parents[2]


def render(template, values):
    """Fill {{name}} placeholders; a placeholder without a value is an error."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise DriftError(f"deck template has no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def run(deck, run_dir, name="deck"):
    """Run one ngspice process on `deck` in `run_dir`; returns its output text."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(deck)
    one_thread(run_dir)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = tools.run(["ngspice", "-b", deck_path.name], run_dir, log_path, str(deck_path), environment)

    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise DriftError(f"ngspice exited {result.returncode} on {deck_path} (log {log_path})")
    errors = [line for line in output.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if errors:
        raise DriftError(f"ngspice reported an error on {deck_path}: {errors[0].strip()} (log {log_path})")
    return Output(output, result.seconds, log_path)


# ngspice sets its OpenMP thread count from its own variable num_threads, not from
# OMP_NUM_THREADS, and a deck without "set num_threads=1" ran two threads, which spin against
# each other when the other core is busy (run 69). ngspice reads .spiceinit in its working
# folder before the deck, so every run gets one thread whatever its deck says.
SPICEINIT = "* written by uxmal-drift (spice.one_thread): one thread a ngspice run\nset num_threads=1\n"


def one_thread(run_dir):
    """Write the run folder's .spiceinit; one that says something else is an error."""
    path = Path(run_dir) / ".spiceinit"
    if path.exists() and path.read_text() != SPICEINIT:
        raise DriftError(f"{path} is not the one-thread .spiceinit that uxmal-drift writes; "
                         f"ngspice would read it before every deck of {run_dir}")
    path.write_text(SPICEINIT)


class Output(str):
    """ngspice output text with its wall time and log path."""

    def __new__(cls, text, seconds, log):
        self = super().__new__(cls, text)
        self.seconds = seconds
        self.log = log
        return self


def parse_values(text, expected, source="ngspice output"):
    """Read `name = value` lines; every expected name must appear once with a finite number."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise DriftError(f"{source}: {name} printed twice")
        found[name] = match.group(2)

    values = {}
    for name in expected:
        key = name.lower()
        if key not in found:
            raise DriftError(f"{source}: measurement {name} missing")
        try:
            value = float(found[key])
        except ValueError:
            raise DriftError(f"{source}: measurement {name} is not a number: {found[key]!r}") from None
        if not math.isfinite(value):
            raise DriftError(f"{source}: measurement {name} is not finite: {found[key]!r}")
        values[name] = value
    return values


def number(value):
    """A literal for a deck: plain SI seconds, volts or farads in exponent form."""
    return f"{value:.9g}"
