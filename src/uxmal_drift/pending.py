"""The open items of signoff/pending, a key and its reason a line."""

from pathlib import Path

from . import DriftError
from .kit import short_name

PATH = Path("signoff") / "pending"


def read_pending(path=PATH):
    """{key: reason}; a line without a reason, or a key given twice, fails with its line."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"pending list not found: {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DriftError(f"{path} line {number}: {key!r} has no reason")
        if key in rows:
            raise DriftError(f"{path} line {number}: {key} is listed twice")
        rows[key] = reason.strip()
    return rows


def missed_vivo(cell, pin, sense, corner):
    """The key of a VIVO table left out of what is written because it misses its bound."""
    return f"missed:vivo:{short_name(cell)}/{pin}/{sense}/{corner}"


def missed_arcs(cell, corner):
    """The key of a cell whose timing is left out of the written library at a corner."""
    return f"missed:arc:{short_name(cell)}/*/{corner}"
