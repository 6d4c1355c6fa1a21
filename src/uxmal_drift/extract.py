"""Cell extraction in Magic and LVS in netgen."""

import os
import shutil
from pathlib import Path

from . import DriftError, tools
from .kit import Kit, full_name
from .netlist import read_subckt, spice_number

ROOT_VARIABLE = "UXMAL_DRIFT_ROOT"

# Final result that netgen writes for a good top cell
MATCH_RESULT = "Circuits match uniquely."

# Report lines that fail a cell even under a matching final result
FAILURE_MARKERS = (
    "property errors",
    "Property errors were found",
    "Netlists do not match",
    "failed pin matching",
    "failed matching",
    "failed to match",
    "**Mismatch**",
    "*** MISMATCH ***",
    "port errors",
    "circuit1:",
    "no matching property",
    "no property match",
    "has no match",
    "does not match",
    "do not match",
)

# Plain micron sizes; metres (1.5e-07) or nanometres (150) mean a scale
# option has crept into the extraction.
MICRON_RANGE = (0.01, 100.0)


def repository_root():
    override = os.environ.get(ROOT_VARIABLE)
    if override:
        return Path(override)
    return Path(__file__).resolve().parents[2]


def _script(name, cell):
    path = repository_root() / "tcl" / name
    if not path.is_file():
        raise DriftError(f"{cell}: script {name} not found: looked for {path}")
    return path


def _tool(name, cell):
    path = shutil.which(name)
    if path is None:
        raise DriftError(f"{cell}: {name} not found: looked for {name} on PATH={os.environ.get('PATH', '')}")
    return path


def _kit(kit):
    return kit if isinstance(kit, Kit) else Kit(kit)


def _run(command, cell, tool, run_dir, environment):
    log = run_dir / f"{tool}.log"
    result = tools.run(command, run_dir, log, cell, dict(os.environ, **environment), merge=True)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise DriftError(f"{cell}: {tool} failed with status {result.returncode}, log {log}:\n{tail}")
    return result.stdout


# Extracted netlist

def _capacitors(subckt, cell, path):
    """Capacitors as (name, nodes, farads); read_subckt has checked each has two nodes and a value."""
    found = []
    for line in subckt.lines:
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        try:
            farads = spice_number(words[3])
        except DriftError:
            raise DriftError(f"{cell}: capacitor {words[0]} value {words[3]!r} unreadable in {path}") from None
        found.append((words[0], words[1:3], farads))
    return found


def canonical_capacitors(text):
    """The netlist text with the capacitors of each subcircuit in one fixed order, by their two
    nodes and value, and renamed C0, C1 and so on in that order. Magic writes them in the order
    of its hash tables, which changes from run to run, and ngspice's results then change in the
    last digits; in a fixed order two extractions give the same netlist and the same numbers."""
    lines = text.splitlines(keepends=True)
    slots, inside = [], False
    blocks = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside, slots = True, []
            blocks.append(slots)
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Cc" and len(words) >= 4:
            slots.append(index)
    for slots in blocks:
        ordered = sorted((lines[index].split() for index in slots), key=lambda words: (words[1], words[2], words[3:]))
        for number, (index, words) in enumerate(zip(slots, ordered)):
            lines[index] = " ".join([f"C{number}"] + words[1:]) + "\n"
    return "".join(lines)


def check_extracted(path, cell):
    """Fail unless the netlist has transistors in plain microns and coupling capacitors; returns the ports."""
    cell = full_name(cell)
    subckt = read_subckt(path, cell)
    if not subckt.devices:
        raise DriftError(f"{cell}: no transistors in extracted netlist {path}")

    # Device sizes
    low, high = MICRON_RANGE
    for device in subckt.devices:
        for key in ("w", "l"):
            value = device.params[key]

            # float, not spice_number, so that a scaled size such as 150n fails
            try:
                size = float(value)
            except ValueError:
                raise DriftError(f"{cell}: {device.name} ({device.model}) has {key}={value}, "
                                 f"not a plain micron size, in {path}") from None
            if not low <= size <= high:
                raise DriftError(f"{cell}: {device.name} ({device.model}) has {key}={value}, "
                                 f"outside {low} to {high} um, in {path}")

    # Coupling capacitance
    coupling = [name for name, nodes, farads in _capacitors(subckt, cell, path)
                if nodes[0] != nodes[1] and farads > 0]
    if not coupling:
        raise DriftError(f"{cell}: no coupling capacitors in extracted netlist {path}")
    return subckt.ports


# LVS report

def _final_result(lines):
    """The last final-result block as its lines, or None when there is none."""
    starts = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not starts:
        return None
    start = starts[-1]
    block = [lines[start].removeprefix("Final result:").strip()]
    for line in lines[start + 1:]:
        if not line.strip():
            break
        block.append(line.strip())

    # netgen closes a clean result with a line holding only a period
    return [line for line in block if line and line != "."]


def check_report(report, cell):
    """Raise DriftError unless the netgen report says the cell matches."""
    cell = full_name(cell)
    try:
        text = Path(report).read_text(errors="replace")
    except OSError as error:
        raise DriftError(f"{cell}: LVS report not readable: {report} ({error})") from None
    lines = text.splitlines()
    final = _final_result(lines)
    if final is None:
        raise DriftError(f"{cell}: LVS report has no final result: {report}")

    flagged = [line.rstrip() for line in lines
               if any(marker in line for marker in FAILURE_MARKERS) and not line.startswith("Final result:")]
    if final == [MATCH_RESULT] and not flagged:
        return
    quoted = "\n".join(["  Final result: " + " ".join(final)] + ["  " + line for line in flagged[:20]])
    more = f"\n  ... {len(flagged) - 20} more" if len(flagged) > 20 else ""
    raise DriftError(f"{cell}: LVS mismatch, report {report}:\n{quoted}{more}")


# Stages

def _folders(*folders):
    """Absolute paths of the given folders, created where missing."""
    paths = [Path(folder).resolve() for folder in folders]
    for path in paths:
        path.mkdir(parents=True, exist_ok=True)
    return paths


def extract(kit, cell, out_dir, run_dir):
    """Extract the cell with coupling capacitance only; returns the netlist path."""
    cell = full_name(cell)
    kit = _kit(kit)
    script = _script("extract.tcl", cell)
    magicrc = kit.magicrc
    mag = kit.mag(cell)
    magic = _tool("magic", cell)
    out_dir, run_dir = _folders(out_dir, run_dir)
    output = out_dir / f"{cell}.spice"
    output.unlink(missing_ok=True)

    log = _run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)], cell, "magic", run_dir,
               {"PDK_ROOT": str(kit.pdk_root), "UXMAL_CELL": cell, "UXMAL_MAG": str(mag),
                "UXMAL_RUN_DIR": str(run_dir), "UXMAL_OUT_DIR": str(out_dir)})

    # Magic reads what it can of a damaged layout and extracts the rest, so
    # any error it printed fails the cell. Words holding a slash are paths
    # and are left out, since a run folder may be named after an error.
    errors = [line for line in log.splitlines()
              if any("error" in word.lower() for word in line.split() if "/" not in word)]
    if errors:
        raise DriftError(f"{cell}: Magic reported errors, log {run_dir / 'magic.log'}:\n" + "\n".join(errors[:20]))

    if not output.is_file():
        raise DriftError(f"{cell}: Magic wrote no netlist: looked for {output}, log {run_dir / 'magic.log'}")
    output.write_text(canonical_capacitors(output.read_text()))
    check_extracted(output, cell)
    return output


def lvs(kit, cell, extracted, out_dir, run_dir):
    """Compare the extracted netlist with the kit netlist; returns the report path."""
    cell = full_name(cell)
    kit = _kit(kit)
    script = _script("lvs.tcl", cell)
    reference = kit.cell_netlist
    setup = kit.netgen_setup
    extracted = Path(extracted).resolve()
    if not extracted.is_file():
        raise DriftError(f"{cell}: extracted netlist not found: looked for {extracted}")
    netgen = _tool("netgen", cell)
    out_dir, run_dir = _folders(out_dir, run_dir)
    report = out_dir / f"{cell}.lvs"
    report.unlink(missing_ok=True)

    log = _run([netgen, "-batch", "source", str(script)], cell, "netgen", run_dir,
               {"PDK_ROOT": str(kit.pdk_root), "UXMAL_CELL": cell, "UXMAL_LAYOUT_NETLIST": str(extracted),
                "UXMAL_REFERENCE_NETLIST": str(reference), "UXMAL_NETGEN_SETUP": str(setup),
                "UXMAL_RUN_DIR": str(run_dir), "UXMAL_REPORT": str(report)})

    # netgen skips a setup line that fails and only warns about it
    errors = [line for line in log.splitlines()
              if line.startswith("Error") or "errors reading the setup file" in line]
    if errors:
        raise DriftError(f"{cell}: netgen reported errors, log {run_dir / 'netgen.log'}:\n" + "\n".join(errors[:20]))

    check_report(report, cell)
    return report


def extract_and_check(kit, cell, out_dir="build/extracted", runs_dir="build/runs"):
    """Extract the cell and stop it on an LVS mismatch; returns the extracted netlist."""
    cell = full_name(cell)
    kit = _kit(kit)
    runs_dir = Path(runs_dir)
    extracted = extract(kit, cell, out_dir, runs_dir / f"extract-{cell}")
    lvs(kit, cell, extracted, out_dir, runs_dir / f"lvs-{cell}")
    return extracted
