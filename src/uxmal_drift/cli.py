"""The uxmal-drift command."""

import argparse
import csv
import itertools
import math
import os
import statistics
import sys
import time
from pathlib import Path

from . import DriftError, jobs, kit as kits, logic, pincap
from .cells import devices, job_weight, spice_options

BUILD = Path("build")


def results_dir(corner, method):
    return BUILD / "results" / f"{corner}-{method}"


def library_path(corner):
    return BUILD / "lib" / f"uxmal_{corner}.lib"


def extracted_path(cell):
    return BUILD / "extracted" / f"{kits.full_name(cell)}.spice"


class Progress:
    """The [finished/total] prefix and the wall time of a progress line."""

    def __init__(self, total):
        self.total = total
        self.finished = 0
        self.start = time.monotonic()

    def count(self):
        self.finished += 1
        return f"[{self.finished}/{self.total} {time.monotonic() - self.start:.0f} s] "


# Extraction

def do_extract(kit, cells, workers):
    from . import extract

    def job(cell):
        return lambda: extract.extract_and_check(kit, cell, BUILD / "extracted", BUILD / "runs")

    progress = Progress(len(cells))

    def done(cell, result, error):
        line = f"extract {cell}: LVS clean, {result}" if error is None else f"extract {cell}: FAILED: {error}"
        print(progress.count() + line, flush=True)

    results, failures = jobs.run_all([(cell, job(cell)) for cell in cells], workers, done, cost=job_weight)
    return [cell for cell in cells if cell in results], failures


# Pin capacitance

def do_pincap(kit, cells, corners, methods, workers, options=""):
    """Pin capacitance of the cells at each corner and method, one job a cell, corner and method,
    all in one pool. pincap.csv keeps the rows of the cells not rebuilt, so that a build of one
    cell leaves the others as they were; a cell whose job fails has no rows."""
    from . import results as results_file

    if isinstance(methods, str):
        methods = [methods]

    def job(cell, corner, method):
        run_dir = BUILD / "runs" / f"pincap-{corner}-{method}-{kits.short_name(cell)}"
        # The derived netlists go into the job's own run folder: the three corners of a cell
        # run at once, and a shared file could be read while another job rewrites it
        return lambda: pincap.run_cell(kit, cell, corner, method, extracted_path(cell),
                                       run_dir, run_dir, options)

    keys = [(cell, corner, method) for method in methods for corner in corners for cell in cells]
    for method in methods:
        for corner in corners:
            start_jobs("pincap", corner, method, cells)
    progress = Progress(len(keys))

    def done(key, result, error):
        cell, corner, method = key
        if error is None:
            facts = result[1]
            line = f"{facts['transients']} transients, {facts['seconds']:.1f} s"
        else:
            line = f"FAILED: {error}"
        print(progress.count() + f"pincap {cell} {corner}-{method}: {line}", flush=True)

    results, failures = jobs.run_all([(key, job(*key)) for key in keys], workers, done,
                                     cost=lambda key: job_weight(key[:2]))

    for method in methods:
        for corner in corners:
            folder = results_dir(corner, method)
            rows, runs, failed = kept_pincap_rows(folder, cells)
            for cell in cells:
                key = (cell, corner, method)
                if key in results:
                    cell_rows, facts = results[key]
                    rows += cell_rows
                    runs.append({"cell": cell, "transients": facts["transients"],
                                 "seconds": f"{facts['seconds']:.1f}", "log": str(facts["log"])})
                else:
                    failed.append({"cell": cell, "reason": failures[key]})

            def in_cell_order(items):
                return sorted(items, key=lambda row: kits.CELLS.index(row["cell"]))

            pincap.write_csv(folder / "pincap.csv", in_cell_order(rows))
            results_file.write_csv(folder / "pincap_runs.csv", PINCAP_RUN_FIELDS, in_cell_order(runs))
            results_file.write_csv(folder / "pincap_failed.csv", PINCAP_FAILED_FIELDS, in_cell_order(failed))
    return failures


PINCAP_RUN_FIELDS = ("cell", "transients", "seconds", "log")
PINCAP_FAILED_FIELDS = ("cell", "reason")


def kept_pincap_rows(folder, rebuilt):
    """The rows of pincap.csv, pincap_runs.csv and pincap_failed.csv of the cells not rebuilt."""
    return kept_rows(folder, rebuilt, "pincap", *merged_files("pincap"))


def merged_files(bench):
    """The table, run and failed-job files of a bench of MERGED_BENCHES with their headers, and
    the table's own reader."""
    from . import vivo

    if bench == "pincap":
        return ((("pincap.csv", pincap.FIELDS), ("pincap_runs.csv", PINCAP_RUN_FIELDS),
                 ("pincap_failed.csv", PINCAP_FAILED_FIELDS)), pincap.read_csv)
    return ((("vivo.csv", vivo.FIELDS), ("vivo_runs.csv", VIVO_RUN_FIELDS), ("vivo_failed.csv", VIVO_FAILED_FIELDS)),
            vivo.read_csv)


def kept_rows(folder, rebuilt, bench, files, read_table):
    """The rows of a bench's table, run and failure files of the cells that are not rebuilt, as
    written, so that a build of some cells keeps the others. The table is read first with its
    own reader, so that a garbled file fails rather than being carried on."""
    paths = [folder / name for name, _ in files]
    present = [path.is_file() for path in paths]
    if not any(present):
        return [[] for _ in files]
    if not all(present):
        missing = [str(path) for path, there in zip(paths, present) if not there]
        raise DriftError(f"an earlier {bench} build in {folder} lacks {', '.join(missing)}; make clean, then build again")
    read_table(paths[0])
    return [[row for row in _raw_rows(path, fields) if row["cell"] not in rebuilt]
            for path, (_, fields) in zip(paths, files)]


# Scope: what a build was asked to build, by bench, corner, method and cell

def scope_path():
    return BUILD / "results" / "scope.csv"


# The benches whose results file keeps the rows of cells not built again (pincap.csv, vivo.csv);
# the others write their file afresh, so their scope is replaced whole
MERGED_BENCHES = ("pincap", "vivo")


def write_scope(bench, corner, method, cells, pins=None):
    """Record that this build was asked for these cells of a bench at a corner and method, before
    its jobs run, so that a job that then fails leaves its rows missing rather than out of scope.
    pins, {cell: related pins}, narrows a cell to some arcs. For a bench of MERGED_BENCHES an
    entry replaces the earlier one of its cell; for the others the bench's entries at that corner
    and method are replaced whole, as its results file is."""
    from . import baseline

    entries = baseline.read_scope(scope_path()) if scope_path().is_file() else []
    entries = [entry for entry in entries
               if not (entry["bench"] == bench and entry["corner"] == corner and entry["method"] == method
                       and (entry["cell"] in cells or bench not in MERGED_BENCHES))]
    for cell in cells:
        narrowed = (pins or {}).get(cell)
        entries.append({"bench": bench, "corner": corner, "method": method, "cell": cell,
                        "pins": " ".join(sorted(narrowed)) if narrowed else "*"})
    baseline.write_scope(scope_path(), entries)


# A job's rows leave the results before it runs, and the bench's failed-job file names it as
# unfinished until the bench writes its outcome, so that a job that fails, or a build that stops,
# leaves those rows missing rather than an earlier build's rows in their place
UNFINISHED = "unfinished: the build stopped before this job ended"


def start_jobs(bench, corner, method, cells, pins=None):
    """write_scope, then the rows of these cells taken out of the bench's results at that corner
    and method: out of a merged file (MERGED_BENCHES), or the whole file for the others."""
    from . import results as results_file

    write_scope(bench, corner, method, cells, pins)
    folder = results_dir(corner, method)
    failed_name, failed_fields = FAILED_FILES[FAILED_BY.get(bench, bench)]
    unfinished = [{field: "-" for field in failed_fields} | {"cell": cell, "reason": UNFINISHED} for cell in cells]
    if bench in MERGED_BENCHES:
        files, read_table = merged_files(bench)
        kept = kept_rows(folder, cells, bench, files, read_table)
        kept[-1] += unfinished
        for (name, fields), rows in zip(files, kept):
            results_file.write_csv(folder / name, fields, rows)
        return
    (folder / result_files()[bench][0]).unlink(missing_ok=True)
    if bench not in FAILED_BY:
        results_file.write_csv(folder / failed_name, failed_fields, unfinished)


# VIVO tables

GRIDS = Path("grids") / "vivo.csv"
PLAYBACK = Path("grids") / "vivo_playback.csv"
SAMPLE = Path("ci") / "sample.toml"


def vivo_cell_view(kit, cell, corner, method, run_dir, options=""):
    from . import cells

    return cells.setup(kit, cell, corner, method, extracted_path(cell), run_dir, options)


def do_grids(kit, cells, corners, workers, options=""):
    """The state choice of every cell and corner, then each table's refinement as a job of its
    own, so that the workers share out the tables of the large cells."""
    from . import vivo

    def folder(*names):
        return BUILD / "runs" / "-".join(("grids", *names))

    def state_job(cell, corner):
        run_dir = folder(corner, kits.short_name(cell))
        return lambda: vivo.grid_states(vivo_cell_view(kit, cell, corner, "trap", run_dir, options), run_dir)

    keys = [(cell, corner) for corner in corners for cell in cells]
    chosen, failures = jobs.run_all([(key, state_job(*key)) for key in keys], workers, cost=job_weight)
    for (cell, corner), error in failures.items():
        print(f"grids {cell} {corner}: state choice FAILED: {error}", flush=True)

    def table_job(cell, corner, pin, sense):
        run_dir = folder(corner, kits.short_name(cell), pin, sense)
        state = chosen[cell, corner][0][pin, sense]
        return lambda: vivo.grid_table(vivo_cell_view(kit, cell, corner, "trap", run_dir, options), corner,
                                       (pin, sense), state, run_dir)

    tables = [(cell, corner, pin, sense) for (cell, corner), (states, _) in chosen.items() for pin, sense in states]
    progress = Progress(len(tables))

    def done(key, result, error):
        if error is None:
            row, facts = result
            line = (f"{row['status']} at {row['worst_ratio']}, {facts['points']} points in {facts['transients']} "
                    f"transients, {facts['seconds']:.1f} s")
        else:
            line = f"FAILED: {error}"
        print(progress.count() + f"grids {' '.join(key)}: {line}", flush=True)

    results, table_failures = jobs.run_all([(key, table_job(*key)) for key in tables], workers, done,
                                           cost=job_weight)
    failures.update(table_failures)
    rows = _grid_rows(GRIDS) if GRIDS.is_file() else []
    rows = [row for row in rows if (row["cell"], row["corner"], row["pin"], row["sense"]) not in results]
    rows += [row for row, _ in results.values()]
    vivo.write_grids(GRIDS, rows)
    vivo.write_playback(PLAYBACK, vivo.playback_rows(kits.CELLS))
    print(f"grids written to {GRIDS}, playback points to {PLAYBACK}")
    return failures


VIVO_RUN_FIELDS = ("cell", "tables", "points", "transients", "processes", "seconds")
VIVO_FAILED_FIELDS = ("cell", "pin", "sense", "reason")


def _raw_rows(path, fields):
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != fields:
            raise DriftError(f"{path}: header is not {','.join(fields)}")
        return list(reader)


def kept_vivo_rows(folder, rebuilt):
    """The rows of vivo.csv, vivo_runs.csv and vivo_failed.csv of the cells that are not rebuilt."""
    return kept_rows(folder, rebuilt, "VIVO", *merged_files("vivo"))


def do_vivo(kit, cells, corners, method, workers, options=""):
    from . import results as results_file, vivo

    grids = vivo.read_grids(GRIDS)

    def job(cell, corner):
        run_dir = BUILD / "runs" / f"vivo-{corner}-{method}-{kits.short_name(cell)}"

        def work():
            cell_view = vivo_cell_view(kit, cell, corner, method, run_dir, options)
            build = vivo.build_cell(cell_view, corner, grids, run_dir)
            return build, vivo.result_rows(build, cell_view.vdd)
        return work

    keys = [(cell, corner) for corner in corners for cell in cells]
    for corner in corners:
        start_jobs("vivo", corner, method, cells)
    progress = Progress(len(keys))

    def cost(key):
        # a point costs about as much as the cell has devices (12 ms on nand3_1, 100 ms on sdfxtp_1)
        cell, corner = key
        tables = [grid for (grid_corner, grid_cell, _, _), grid in grids.items()
                  if (grid_corner, grid_cell) == (corner, cell)]
        points = sum(len(grid["heights"]) * len(grid["widths"]) * len(grid["loads"]) for grid in tables)
        return points * devices(cell)

    def done(key, result, error):
        cell, corner = key
        if error is None:
            build, _ = result
            facts = build.facts
            line = (f"{len(build.tables)} tables, {facts['points']} points in {facts['transients']} transients, "
                    f"{facts['seconds']:.1f} s")
            if build.failures:
                line += f", {len(build.failures)} FAILED"
        else:
            line = f"FAILED: {error}"
        print(progress.count() + f"vivo {cell} {corner}-{method}: {line}", flush=True)

    results, failures = jobs.run_all([(key, job(*key)) for key in keys], workers, done, cost=cost)

    failed = dict(failures)
    for corner in corners:
        folder = results_dir(corner, method)
        rows, runs, lost = kept_vivo_rows(folder, cells)
        for cell in cells:
            key = (cell, corner)
            if key not in results:
                lost.append({"cell": cell, "pin": "-", "sense": "-", "reason": failures[key]})
                continue
            build, cell_rows = results[key]
            rows += cell_rows
            runs.append({"cell": cell, "tables": len(build.tables), "points": build.facts["points"],
                         "transients": build.facts["transients"], "processes": build.facts["processes"],
                         "seconds": f"{build.facts['seconds']:.1f}"})
            for (pin, sense), reason in sorted(build.failures.items()):
                lost.append({"cell": cell, "pin": pin, "sense": sense, "reason": reason})
                failed[cell, corner, pin, sense] = reason
            for (pin, sense), ratio in sorted(build.left_out.items()):
                lost.append({"cell": cell, "pin": pin, "sense": sense,
                             "reason": f"left out: the committed grid misses by {ratio:.3f} of the bound"})

        def in_cell_order(items):
            return sorted(items, key=lambda row: kits.CELLS.index(row["cell"]))

        vivo.write_csv(folder / "vivo.csv", in_cell_order(rows))
        results_file.write_csv(folder / "vivo_runs.csv", VIVO_RUN_FIELDS, in_cell_order(runs))
        results_file.write_csv(folder / "vivo_failed.csv", VIVO_FAILED_FIELDS, in_cell_order(lost))
        print(f"vivo {corner}-{method}: {folder / 'vivo.csv'}")
    for key, reason in failed.items():
        print(f"vivo FAILED {' '.join(key)}: {reason}", file=sys.stderr)
    return failed


def do_firststage(kit, cells, corners, method, workers, options=""):
    """First-stage models of every input pin and sense, in the side states of the committed
    VIVO grids; one ngspice process a cell and corner."""
    from . import firststage, results as results_file, vivo

    grids = vivo.read_grids(GRIDS)

    def job(cell, corner):
        run_dir = BUILD / "runs" / f"firststage-{corner}-{method}-{kits.short_name(cell)}"

        def work():
            start = time.monotonic()
            cell_view = vivo_cell_view(kit, cell, corner, method, run_dir, options)
            requests = firststage.requests(cell_view, corner, grids)
            rows = firststage.measure(cell_view, requests, firststage.reference_load(cell_view), run_dir)
            # read back at once, so that a model the bench cannot read fails the build
            firststage.receivers_from_rows(rows, cell_view.vdd, cell, cell_view.subckt.ports)
            return rows, len(requests), time.monotonic() - start
        return work

    keys = [(cell, corner) for corner in corners for cell in cells]
    for corner in corners:
        start_jobs("firststage", corner, method, cells)
    progress = Progress(len(keys))

    def done(key, result, error):
        cell, corner = key
        line = f"FAILED: {error}" if error is not None else f"{result[1]} pins and senses, {result[2]:.1f} s"
        print(progress.count() + f"firststage {cell} {corner}-{method}: {line}", flush=True)

    results, failures = jobs.run_all([(key, job(*key)) for key in keys], workers, done, cost=job_weight)
    for corner in corners:
        rows = [row for cell in cells if (cell, corner) in results for row in results[cell, corner][0]]
        path = firststage.write_csv(results_dir(corner, method) / "firststage.csv", rows)
        lost = [{"cell": cell, "reason": failures[cell, corner]} for cell in cells if (cell, corner) in failures]
        results_file.write_csv(results_dir(corner, method) / "firststage_failed.csv", JOB_FAILED_FIELDS, lost)
        print(f"firststage {corner}-{method}: {path}")
    for key, reason in failures.items():
        print(f"firststage FAILED {' '.join(key)}: {reason}", file=sys.stderr)
    return failures


TIMING_FAILED_FIELDS = ("cell", "pin", "sense", "reason")
TIMING_GRIDS = Path("grids") / "timing.csv"
TIMING_WRITE = Path("grids") / "timing_write.csv"


def kit_scales(kit, corner):
    """Seconds and farads of the kit Liberty's time and load units at a corner."""
    from . import liberty

    header = liberty.read_header(kit.liberty(corner))
    load_value, load_unit = header["capacitive_load_unit"]
    if header["time_unit"] != "1ns" or load_unit.lower() != "pf":
        raise DriftError(f"{kit.liberty(corner)}: time unit {header['time_unit']} and load unit "
                         f"{load_value:g} {load_unit}, where the bench reads 1ns and pf")
    return 1e-9, load_value * 1e-12


def timing_library_path(corner, method="trap"):
    """Our Liberty with every timing group: build/lib/timing/ from trap, build/lib/timing/gear/
    from gear, which only the ring of the gear half reads."""
    folder = BUILD / "lib" / "timing"
    return (folder if method == "trap" else folder / method) / f"uxmal_{corner}.lib"


def timing_groups(corner, method):
    """{cell: {output: [timing group]}} of timing.csv, each table in ns and pF on the committed
    grid of its cell, arc and corner. An arc may be absent altogether, as a partial build leaves
    it, but a table present must have a row at every point of its grid and at no other."""
    from . import results as results_file, timing

    path = results_dir(corner, method) / "timing.csv"
    grids = timing.read_grids(TIMING_GRIDS)
    entries = {}
    for row in results_file.read_csv(path, timing.FIELDS):
        item = f"{path} {row['cell']} {row['pin']} {row['quantity']}"
        where = results_file.conditions(row, item)
        try:
            key = (row["cell"], row["pin"], where["related_pin"], where["timing_sense"])
            point = (float(where["slew_ns"]), float(where["load_pf"]))
        except (KeyError, ValueError):
            raise DriftError(f"{item}: conditions {row['conditions']!r} lack related_pin, timing_sense or a "
                             f"number for slew_ns or load_pf") from None
        entries.setdefault(key, {}).setdefault(row["quantity"], []).append((point, row["value"]))

    groups = {}
    for (cell, output, related, sense), tables in entries.items():
        label = f"{cell} {related} to {output} ({sense})"
        grid = grids.get((corner, cell, related, sense))
        if grid is None:
            raise DriftError(f"{path}: {label} at {corner} has no committed timing grid in {TIMING_GRIDS}")
        built = {quantity: timing.table_on_grid(grid, points, f"{path}: {label} {quantity} at {corner}")
                 for quantity, points in tables.items()}
        groups.setdefault(cell, {}).setdefault(output, []).append(
            {"related_pin": related, "timing_sense": sense, "tables": built})
    return groups


def write_written_library(kit, corner, method, partial=()):
    """build/lib/uxmal_CORNER.lib again, with the timing of the cells the write decision writes.
    A cell of which this run built only some arcs (partial) is written without timing."""
    from . import liberty

    header = liberty.read_header(kit.liberty(corner))
    cells = liberty_cells(kit, corner, method, with_timing=True, partial=partial)
    generator = (f"make timing (uxmal-drift timing --corners {corner} --method {method}) from "
                 f"build/results/{corner}-{method}/pincap.csv and timing.csv, written as {TIMING_WRITE} decides; "
                 f"make samples copies it to lib/")
    unbuilt = sorted(kits.short_name(entry["name"]) for entry in cells if entry.get("unbuilt"))
    if unbuilt:
        generator += (f". Not built whole in this run, so written without timing and dont_use: "
                      f"{', '.join(unbuilt)}")
    quiet = sorted(kits.short_name(entry["name"]) for entry in cells if entry.get("noise_missing"))
    if quiet:
        generator += (f". Written with timing but no noise groups, for want of single-stage VIVO tables in "
                      f"build/results/{corner}-{method}/vivo.csv: {', '.join(quiet)}")
    return liberty.write_library(library_path(corner), f"uxmal_{corner}", header, cells, generator)


def do_timing_write(corners):
    """grids/timing_write.csv from signoff's reference run on the full timing library."""
    from . import timing

    kept = []
    if TIMING_WRITE.is_file():
        kept = [row for row in timing.decision_rows(TIMING_WRITE) if row["corner"] not in corners]
    grids = timing.read_grids(TIMING_GRIDS)
    rows = []
    for corner in corners:
        reference = BUILD / "signoff" / "drift" / "models" / f"reference.{corner}.csv"
        library = timing_library_path(corner)
        if not library.is_file():
            raise DriftError(f"{library} not found: run make timing first")
        if not reference.is_file() or reference.stat().st_mtime < library.stat().st_mtime:
            raise DriftError(f"{reference} is missing or older than {library}: run signoff's reference check on it")
        missing = {cell for (grid_corner, cell, _, _), grid in grids.items()
                   if grid_corner == corner and grid["status"] == "misses"}
        rows += timing.decide(corner, timing.reference_medians(reference), missing)
    timing.write_decision(TIMING_WRITE, kept + rows)
    for row in rows:
        print(f"timing-write {row['corner']} {kits.short_name(row['cell'])}: {row['median_pct']}% against "
              f"at most {timing.REFERENCE_LIMIT:g}%, grids that {row['grids'].rstrip('s')}: "
              f"{'written' if row['written'] == 'yes' else 'left out'}")
    return TIMING_WRITE


def write_timing_library(kit, corner, method):
    """build/lib/timing/uxmal_CORNER.lib: our pin data with every measured timing group."""
    from . import liberty

    header = liberty.read_header(kit.liberty(corner))
    cells = liberty_cells(kit, corner, method)
    groups = timing_groups(corner, method)
    for cell in cells:
        for output, found in groups.get(cell["name"], {}).items():
            cell["pins"][output]["timing"] = found
    declare_driver_waveforms(cells, corner)
    generator = (f"make timing (uxmal-drift timing --corners {corner} --method {method}) from "
                 f"build/results/{corner}-{method}/pincap.csv and timing.csv. It holds every timing group, those "
                 f"of cells left out of the written library too, and is never copied to lib/")
    return liberty.write_library(timing_library_path(corner, method), f"uxmal_timing_{corner}", header, cells,
                                 generator)


def do_timing_grids(kit, cells, corners, workers, options=""):
    """Each combinational arc's axes refined from the kit's index, one job an arc and corner."""
    from . import cells as cell_setup, logic, timing

    def folder(corner, cell, pin, sense):
        return BUILD / "runs" / f"timing-grids-{corner}-{kits.short_name(cell)}-{pin}-{sense}"

    keys = []
    for corner in corners:
        for cell in cells:
            if cell in logic.SEQUENTIAL:
                continue
            view = cell_setup.setup(kit, cell, corner, "trap", extracted_path(cell), folder(corner, cell, "-", "-"))
            keys += [(cell, corner, arc.pin, arc.sense) for arc in timing.arcs(view)]

    def job(cell, corner, pin, sense):
        def work():
            run_dir = folder(corner, cell, pin, sense)
            view = cell_setup.setup(kit, cell, corner, "trap", extracted_path(cell), run_dir, options)
            (arc,) = [arc for arc in timing.arcs(view) if (arc.pin, arc.sense) == (pin, sense)]
            slews, loads = timing.kit_axes(view, *kit_scales(kit, corner))
            passes = itertools.count()

            def run(points):
                return timing.run_arc(view, arc, points, run_dir, name=f"grid{next(passes)}")
            slews, loads, worst, count = timing.refine_arc(run, slews, loads)
            return timing.grid_row(corner, arc, slews, loads, worst, count)
        return work

    progress = Progress(len(keys))

    def done(key, result, error):
        line = f"FAILED: {error}" if error is not None else \
            f"{result['status']} at {result['worst_ratio']}, {result['points_run']} points"
        print(progress.count() + f"timing-grids {' '.join(key)}: {line}", flush=True)

    results, failures = jobs.run_all([(key, job(*key)) for key in keys], workers, done,
                                     cost=lambda key: job_weight(key[:2]))
    # the rows of arcs not refined now are kept as written, after the file is read in full
    rows = []
    if TIMING_GRIDS.is_file():
        timing.read_grids(TIMING_GRIDS)
        rows = [row for row in _timing_grid_rows(TIMING_GRIDS)
                if (row["cell"], row["corner"], row["pin"], row["sense"]) not in results]
    rows += list(results.values())
    timing.write_grids(TIMING_GRIDS, rows)
    print(f"timing grids written to {TIMING_GRIDS}")
    return failures


def _timing_grid_rows(path):
    from . import timing

    with path.open(newline="") as handle:
        handle.readline()
        return _raw_rows_from(handle, timing.GRID_FIELDS, path)


def _raw_rows_from(handle, fields, path):
    reader = csv.DictReader(handle)
    if reader.fieldnames is None or tuple(reader.fieldnames) != fields:
        raise DriftError(f"{path}: header is not {','.join(fields)}")
    return list(reader)


def do_timing(kit, cells, corners, method, workers, with_written=True, partial=None, options=""):
    """Delay and transition of every combinational arc on the committed grids; one job a cell
    and corner, each side state of an arc in a process of its own. partial, {cell: pins}, builds
    only those arcs of a cell; such a cell goes into build/lib/timing/ only."""
    from . import cells as cell_setup, logic, results as results_file, timing

    partial = partial or {}
    cells = [cell for cell in cells if cell not in logic.SEQUENTIAL]
    cells += [cell for cell in partial if cell not in cells]

    grids = timing.read_grids(TIMING_GRIDS)

    def job(cell, corner):
        run_dir = BUILD / "runs" / f"timing-{corner}-{method}-{kits.short_name(cell)}"

        def work():
            cell_view = cell_setup.setup(kit, cell, corner, method, extracted_path(cell), run_dir, options)
            points = {(pin, sense): [timing.Point(slew, load) for slew in grid["slews"] for load in grid["loads"]]
                      for (grid_corner, grid_cell, pin, sense), grid in grids.items()
                      if (grid_corner, grid_cell) == (corner, cell)}
            return timing.build_cell(cell_view, points, run_dir, pins=partial.get(cell))
        return work

    keys = [(cell, corner) for corner in corners for cell in cells]
    whole = [cell for cell in cells if cell not in partial]
    for corner in corners:
        start_jobs("timing", corner, method, cells, pins=partial)
        start_jobs("write", corner, method, whole)
    progress = Progress(len(keys))

    def done(key, result, error):
        cell, corner = key
        if error is None:
            facts = result.facts
            line = (f"{facts['points']} points in {facts['transients']} transients and {facts['processes']} "
                    f"processes, {facts['seconds']:.1f} s")
            if result.failures:
                line += f", {len(result.failures)} arcs FAILED"
        else:
            line = f"FAILED: {error}"
        print(progress.count() + f"timing {cell} {corner}-{method}: {line}", flush=True)

    results, failures = jobs.run_all([(key, job(*key)) for key in keys], workers, done, cost=job_weight)
    failed = dict(failures)
    for corner in corners:
        rows, lost = [], []
        for cell in cells:
            if (cell, corner) not in results:
                lost.append({"cell": cell, "pin": "-", "sense": "-", "reason": failures[cell, corner]})
                continue
            build = results[cell, corner]
            rows += build.rows
            for (pin, sense), reason in sorted(build.failures.items()):
                lost.append({"cell": cell, "pin": pin, "sense": sense, "reason": reason})
                failed[cell, corner, pin, sense] = reason
        folder = results_dir(corner, method)
        results_file.write_csv(folder / "timing.csv", timing.FIELDS, rows)
        results_file.write_csv(folder / "timing_failed.csv", TIMING_FAILED_FIELDS, lost)
        built = [cell for cell in whole if (cell, corner) in results and not results[cell, corner].failures]
        results_file.write_csv(folder / "write.csv", WRITE_RESULT_FIELDS, write_rule_results(kit, corner, method, built))
        print(f"timing {corner}-{method}: {folder / 'timing.csv'}, {write_timing_library(kit, corner, method)}")
        # The written library holds the trap build; gear's tables are compared, never written.
        # A failed job or arc of this corner leaves none, not even an earlier build's
        if with_written and method == "trap":
            if not lost:
                print(f"timing {corner}-{method}: {write_written_library(kit, corner, method, set(partial))}")
            elif library_path(corner).is_file():
                library_path(corner).unlink()
                print(f"timing {corner}-{method}: {library_path(corner)} removed, as the build failed (see "
                      f"{folder / 'timing_failed.csv'})")
            else:
                print(f"timing {corner}-{method}: {library_path(corner)} not written, as the build failed (see "
                      f"{folder / 'timing_failed.csv'})")
    for key, reason in failed.items():
        print(f"timing FAILED {' '.join(key)}: {reason}", file=sys.stderr)
    return failed


WRITE_RESULT_FIELDS = ("cell", "pin", "quantity", "edge", "conditions", "value", "unit")


def write_rule_results(kit, corner, method, cells):
    """The write rule applied to this build (review T3): each whole cell's median error against
    the kit's tables of the corner and whether the rule would write it. The written library
    itself follows grids/timing_write.csv; these rows let a change of state show as drift."""
    from . import timing

    if not cells:
        return []
    errors = timing_errors(kit, corner, method)
    grids = timing.read_grids(TIMING_GRIDS)
    missing = {cell for (grid_corner, cell, _, _), grid in grids.items()
               if grid_corner == corner and grid["status"] == "misses"}
    medians = {cell: abs(timing.median_error([error for _, _, error in errors[cell]])) for cell in cells}
    rows = []
    for decision in timing.decide(corner, medians, missing):
        where = f"grids={decision['grids']};limit_pct={timing.REFERENCE_LIMIT:g}"
        rows.append({"cell": decision["cell"], "pin": "-", "quantity": "median_pct", "edge": "-",
                     "conditions": where, "value": decision["median_pct"], "unit": "%"})
        rows.append({"cell": decision["cell"], "pin": "-", "quantity": "written", "edge": "-",
                     "conditions": where, "value": decision["written"], "unit": "-"})
    return rows


def timing_errors(kit, corner, method):
    """Our timing rows of a corner against the kit's tables, by cell."""
    from . import liberty, results as results_file, timing

    path = results_dir(corner, method) / "timing.csv"
    rows = results_file.read_csv(path, timing.FIELDS)
    by_cell = {}
    for line, row in enumerate(rows, start=2):
        where = results_file.conditions(row, f"{path} line {line}")
        try:
            point = [float(where[name]) for name in ("slew_ns", "load_pf")]
        except (KeyError, ValueError):
            point = []
        if len(point) != 2 or not all(map(math.isfinite, point)) or not {"related_pin", "timing_sense"} <= set(where):
            raise DriftError(f"{path} line {line}: conditions {row['conditions']!r} do not give related_pin, "
                             f"timing_sense and a number for slew_ns and load_pf")
        by_cell.setdefault(row["cell"], []).append(row)
    return {cell: timing.kit_errors(cell_rows, liberty.read_timing(kit.liberty(corner), cell))
            for cell, cell_rows in by_cell.items()}


OFF_BY_PCT = 10.0


def error_spread(errors):
    """(signed median, entries more than 10% fast, entries more than 10% slow) of errors in %.
    Fast is ours below the kit's, slow above it; an entry at exactly 10% is neither."""
    if not errors:
        raise DriftError("no error to take the spread of")
    fast = sum(1 for error in errors if error < -OFF_BY_PCT)
    slow = sum(1 for error in errors if error > OFF_BY_PCT)
    return statistics.median(errors), fast, slow


def print_timing_table(kit, corners, method, rst, cells=None):
    """Median error of delays and slews against the kit's tables, by cell and corner with the
    signed median and the entries more than 10% off each way beside it, then by arc and corner,
    of the given cells (default: every cell with rows in timing.csv)."""
    from . import timing

    errors = {corner: timing_errors(kit, corner, method) for corner in corners}
    if cells is not None:
        errors = {corner: {cell: found for cell, found in by_cell.items() if cell in cells}
                  for corner, by_cell in errors.items()}
    cells = [cell for cell in kits.CELLS if any(cell in errors[corner] for corner in corners)]

    def figure(values):
        return f"{timing.median_error(values):+.1f}" if values else "-"

    def table(header, lines):
        widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
        rule = " ".join("=" * width for width in widths)
        text = [rule, " ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
        text += [" ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
        text.append(rule)
        print("\n".join(text) if rst else "\n".join(text[1:2] + text[3:-1]))
        print()

    def spread(name, corner, values):
        if not values:
            return [name, corner, "0", "-", "-", "-", "-"]
        signed, fast, slow = error_spread(values)
        return [name, corner, str(len(values)), figure(values), f"{signed:+.1f}",
                f"{fast} ({100 * fast / len(values):.1f}%)", f"{slow} ({100 * slow / len(values):.1f}%)"]

    lines = [spread(kits.short_name(cell), corner, [error for _, _, error in errors[corner].get(cell, [])])
             for cell in cells for corner in corners]
    lines += [spread("all", corner, [error for found in errors[corner].values() for _, _, error in found])
              for corner in corners]
    table(["Cell", "Corner", "Entries", "Median", "Signed median", f"Fast >{OFF_BY_PCT:g}%",
           f"Slow >{OFF_BY_PCT:g}%"], lines)

    lines = []
    for cell in cells:
        arcs = {}
        for corner in corners:
            for row, _, error in errors[corner].get(cell, []):
                where = dict(part.split("=", 1) for part in row["conditions"].split(";"))
                key = (where["related_pin"], where["timing_sense"])
                arcs.setdefault(key, {}).setdefault(corner, []).append(error)
        for (pin, sense), by_corner in arcs.items():
            worst = {corner: max(by_corner.get(corner, [0.0]), key=abs) for corner in corners}
            lines.append([kits.short_name(cell), pin, sense] +
                         [f"{figure(by_corner.get(corner, []))} ({worst[corner]:+.1f})" for corner in corners])
    table(["Cell", "Pin", "Sense"] + [f"{corner} median (worst)" for corner in corners], lines)


def vivo_summary(corner, method, cells=None):
    """One line per table: state, worst rop_at_rip_limit, least noise immunity and the check.

    A column whose immunity is a state counts as above 1.0 VDD or below the lowest height,
    never as a number, and the least immunity of a table with a column below is that state.
    """
    from . import results, vivo

    path = results_dir(corner, method) / "vivo.csv"
    tables = {}
    for row in vivo.read_csv(path):
        if cells is not None and row["cell"] not in cells:
            continue
        key = (row["cell"], row["pin"], row["sense"])
        entry = tables.setdefault(key, {"rop_at_rip_limit": [], "noise_immunity": [], "check": None,
                                        "state": None, "limit": None, "latched": None, "points": 0})
        fields = results.conditions(row, " ".join(key))
        if row["quantity"] == "rop":
            entry["points"] += 1
        elif row["quantity"] == "rop_at_rip_limit":
            entry["rop_at_rip_limit"].append(row["value"])
        elif row["quantity"] == "noise_immunity":
            entry["noise_immunity"].append(row["value"])
        elif row["quantity"] == "noise_check":
            entry.update(check=row["value"], state=fields["state"], limit=float(fields["limit_v"]),
                         latched=int(fields["latched_points"]))
    summary = []
    for key, entry in sorted(tables.items()):
        item = f"{' '.join(key)} at {corner}-{method} in {path}"
        if entry["check"] is None:
            raise DriftError(f"{item}: no noise_check row")
        if not entry["rop_at_rip_limit"] or not entry["noise_immunity"]:
            raise DriftError(f"{item}: no rop_at_rip_limit or noise_immunity row")
        if any(isinstance(value, str) for value in entry["rop_at_rip_limit"]):
            raise DriftError(f"{item}: a rop_at_rip_limit value is not a number")
        numbers = [value for value in entry["noise_immunity"] if not isinstance(value, str)]
        above = [value for value in entry["noise_immunity"] if value == vivo.ABOVE]
        below = [value for value in entry["noise_immunity"] if isinstance(value, str) and value.startswith("below ")]
        if len(numbers) + len(above) + len(below) != len(entry["noise_immunity"]):
            raise DriftError(f"{item}: a noise_immunity state is neither {vivo.ABOVE!r} nor 'below ...'")
        least = below[0] if below else min(numbers) if numbers else vivo.ABOVE
        summary.append({"cell": key[0], "pin": key[1], "sense": key[2], "state": entry["state"],
                        "points": entry["points"], "limit": entry["limit"],
                        "worst_rop": max(entry["rop_at_rip_limit"]), "least_immunity": least,
                        "columns_above": len(above), "columns_below": len(below),
                        "columns": len(entry["noise_immunity"]), "latched": entry["latched"],
                        "check": entry["check"]})
    return summary


def print_vivo_summary(summary, title, rst=False, out=None):
    out = out or sys.stdout
    header = ["Cell", "Pin", "Sense", "State", "Points", "ROP limit V", "Worst ROP at 0.4 VDD V",
              "Least immunity V", "Columns below 0.1 VDD", "Columns above 1.0 VDD", "Latched", "Noise check"]
    rows = []
    for item in summary:
        least = item["least_immunity"]
        rows.append([kits.short_name(item["cell"]), item["pin"], item["sense"], item["state"], str(item["points"]),
                     f"{item['limit']:.3f}", f"{item['worst_rop']:.3f}",
                     least if isinstance(least, str) else f"{least:.3f}",
                     f"{item['columns_below']} of {item['columns']}", f"{item['columns_above']} of {item['columns']}",
                     str(item["latched"]), item["check"]])
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths) if rst else None
    print(title, file=out)
    print(("~" if rst else "-") * len(title), file=out)
    print(file=out)
    lines = [rule, header, rule, *rows, rule] if rst else [header, *rows]
    for row in lines:
        if row is None:
            continue
        print(row if isinstance(row, str) else " ".join(text.ljust(width) for text, width in
                                                        zip(row, widths)).rstrip(), file=out)
    print(file=out)
    failed = [item for item in summary if item["check"] != "pass"]
    print(f"{len(summary)} tables, {len(failed)} fail the noise check.", file=out)
    print(file=out)


def _sample_table(path, table, keys):
    """One table of a sample file, holding exactly the given keys."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise DriftError(f"sample file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DriftError(f"{path}: {error}") from None
    sample = data.get(table)
    if not isinstance(sample, dict) or set(sample) != set(keys):
        raise DriftError(f"{path}: needs a [{table}] table with {', '.join(keys[:-1])} and {keys[-1]} only")
    return sample


def read_sample(path):
    """Cells and corners of the VIVO build that CI runs, from the [vivo] table of a TOML file."""
    sample = _sample_table(path, "vivo", ("cells", "corners"))
    for name in ("cells", "corners"):
        if not isinstance(sample[name], list) or not sample[name]:
            raise DriftError(f"{path}: vivo.{name} is not a list of names")
    cells = [kits.full_name(cell) for cell in sample["cells"]]
    unknown = [cell for cell in cells if cell not in kits.CELLS]
    if unknown:
        raise DriftError(f"{path}: {', '.join(unknown)} is not a cell of the bench")
    for corner in sample["corners"]:
        kits.corner(corner)
    return cells, list(sample["corners"])


def read_timing_sample(path):
    """Whole cells, arcs of other cells as CELL/PIN, and corners of the timing build that CI runs,
    from the [timing] table of a TOML file: ([cell], {cell: {pin}}, [corner])."""
    sample = _sample_table(path, "timing", ("cells", "arcs", "corners"))
    for name in ("cells", "arcs", "corners"):
        if not isinstance(sample[name], list) or not all(isinstance(item, str) for item in sample[name]):
            raise DriftError(f"{path}: timing.{name} is not a list of names")
    if not sample["cells"] or not sample["corners"]:
        raise DriftError(f"{path}: timing.cells and timing.corners may not be empty")
    cells = [kits.full_name(cell) for cell in sample["cells"]]
    partial = {}
    for text in sample["arcs"]:
        cell, _, pin = text.partition("/")
        if not cell or not pin:
            raise DriftError(f"{path}: arc {text!r} is not CELL/PIN")
        partial.setdefault(kits.full_name(cell), set()).add(pin)
    unknown = [cell for cell in cells + list(partial) if cell not in kits.CELLS]
    if unknown:
        raise DriftError(f"{path}: {', '.join(unknown)} is not a cell of the bench")
    both = [kits.short_name(cell) for cell in partial if cell in cells]
    if both:
        raise DriftError(f"{path}: {', '.join(both)} is named whole and by arc")
    for corner in sample["corners"]:
        kits.corner(corner)
    return cells, partial, list(sample["corners"])


MAP_DESIGN = Path("tests") / "cases" / "map_design.v"


def do_map(corners, lib_dir, design, top, clock):
    """The design mapped by Yosys onto lib_dir/uxmal_CORNER.lib and timed by OpenSTA, at each corner."""
    from . import mapping

    faults = {}
    for corner in corners:
        library = Path(lib_dir) / f"uxmal_{corner}.lib"
        result = mapping.run(library, design, top, clock, BUILD / "runs" / f"map-{corner}", kits.CELLS)
        used = ", ".join(f"{kits.short_name(cell)} {count}" for cell, count in sorted(result.cells.items()))
        print(f"map {corner}: {library}: {used}")
        for name, slack in result.endpoints.items():
            print(f"map {corner}: endpoint {name}: " + ("no path" if slack is None else f"slack {slack:.4f} ns"))
        for fault in result.faults:
            print(f"map {corner}: FAILED: {fault}")
        if result.faults:
            faults[corner] = result.faults
    return faults


RING_NETLIST = Path("ring") / "ring_open.v"
RING_SPEF = Path("ring") / "ring.spef"
RING_GENERATOR = "uxmal-drift ring-files (ring.py)"
RING_FIELDS = ("cell", "pin", "quantity", "edge", "conditions", "value", "unit")


def write_ring_files():
    from . import ring

    return ring.open_verilog(RING_NETLIST, RING_GENERATOR), ring.spef(RING_SPEF, RING_GENERATOR)


def ring_sides(corner, method):
    """{instance: {pin: level}} of the ring at a corner, with the rise's slowest state of each
    state stage from timing.csv, and the states of rise and fall by instance."""
    from . import results as results_file, ring, timing

    rows = results_file.read_csv(results_dir(corner, method) / "timing.csv", timing.FIELDS)
    sides, states = {}, {}
    for stage in ring.STAGES + (ring.LOAD_STAGE,):
        state = {}
        if stage.instance in ring.STATE_STAGES:
            cell, pin = ring.STATE_STAGES[stage.instance]
            rise, fall = ring.slowest_states(rows, cell, pin)
            states[stage.instance] = (rise, fall)
            state = ring.parse_state(rise, logic.FUNCTIONS[cell].inputs)
        sides[stage.instance] = ring.side_inputs(stage, state)
    return sides, states


def ring_period(kit, corner, method, sides, run_dir, models=None, options=""):
    """The ngspice period of the closed ring on the extracted netlists, with the run's ngspice options."""
    from . import netlist, ring, spice

    cells = sorted({stage.cell for stage in ring.STAGES})
    subckts = {cell: netlist.read_subckt(extracted_path(cell), cell) for cell in cells}
    corner_view = kits.corner(corner)
    models = models or f'.lib "{kit.models}" {corner_view.process}'
    template = spice.repo_root() / "decks" / "ring.sp"
    return ring.simulate(template, subckts, sides, models, corner_view.temp, corner_view.vdd, method,
                         {extracted_path(cell).resolve() for cell in cells}, run_dir, options)


def ring_prediction(kit, corner, sides, run_dir, with_figures=True, method="trap"):
    """OpenSTA's laps on our library with every timing group, the SDF round trip, and, as
    figures, the same ring on the kit's Liberty and with ebufn_4 Z's capacitance at zero."""
    from . import ring

    from . import spice

    cases = ring.case_values(sides)
    netlist_path, spef_path = spice.repo_root() / RING_NETLIST, spice.repo_root() / RING_SPEF
    library = timing_library_path(corner, method)
    if not library.is_file():
        raise DriftError(f"{library} not found: run make timing or make timing-sample first")
    sdf = Path(run_dir) / "ring.sdf"
    ours = ring.predict(library, netlist_path, spef_path, cases, Path(run_dir) / "ours", sdf_out=sdf)
    replayed = ring.replay_sdf(library, netlist_path, sdf, cases, ours, Path(run_dir) / "ours")
    for name, lap, again in (("lap_rise", ours.lap_rise, replayed[0]), ("lap_fall", ours.lap_fall, replayed[1])):
        if abs(lap - again) > ring.SDF_TOLERANCE:
            raise DriftError(f"ring at {corner}: {name} is {lap * 1e12:.4f} ps with the SPEF and {again * 1e12:.4f} ps "
                             f"from {sdf}, more than {ring.SDF_TOLERANCE * 1e12:g} ps apart")
    figures = {}
    if with_figures:
        zero = ring.without_z_capacitance(library, Path(run_dir) / "z_zero.lib")
        figures["z_zero"] = ring.predict(zero, netlist_path, spef_path, cases, Path(run_dir) / "z_zero")
        figures["kit"] = ring.predict(kit.liberty(corner), netlist_path, spef_path, cases, Path(run_dir) / "kit",
                                      strict=False)
    return ours, replayed, figures


def ring_left_out(corner):
    from . import ring, timing

    decision = timing.read_decision(TIMING_WRITE)
    cells = sorted({stage.cell for stage in ring.STAGES})
    return [cell for cell in cells if not decision.get((cell, corner), (None, False))[1]]


def ring_corner(kit, corner, method, options=""):
    """One corner of make ring: ring.csv's rows and the lines to print."""
    from . import ring

    run_dir = BUILD / "runs" / f"ring-{corner}-{method}"
    sides, states = ring_sides(corner, method)
    simulated = ring_period(kit, corner, method, sides, run_dir / "ngspice", options=options)
    ours, replayed, figures = ring_prediction(kit, corner, sides, run_dir, method=method)
    error = ring.error_pct(ours.period, simulated)
    left = ring_left_out(corner)
    libraries = {"ours": ring.library_name(timing_library_path(corner, method)),
                 "kit": ring.library_name(kit.liberty(corner))}
    rows = ring.result_rows(simulated, ours, replayed, figures, states, [kits.short_name(cell) for cell in left],
                            libraries)
    kit_run = figures["kit"]
    z_share = ring.z_share_pct(ours, figures["z_zero"])
    lines = [f"ring {corner}-{method}: ngspice {simulated * 1e9:.4f} ns, OpenSTA {ours.period * 1e9:.4f} ns "
             f"({ours.lap_rise * 1e9:.4f} + {ours.lap_fall * 1e9:.4f}), error {error:.2f}%, SDF "
             f"{sum(replayed) * 1e9:.4f} ns, kit's Liberty {kit_run.period * 1e9:.4f} ns "
             f"({ring.error_pct(kit_run.period, simulated):.2f}%), ebufn_4 Z's share {z_share:+.2f}%"]
    lines += [f"ring {corner}: {instance} is tied to the rise's slowest state {rise}; the fall's is {fall}"
              for instance, (rise, fall) in sorted(states.items()) if rise != fall]
    lines.append(f"ring {corner}: ring cells left out of the written library: "
                 f"{', '.join(kits.short_name(cell) for cell in left) or 'none'}")
    return rows, lines


def do_ring(kit, corners, method, workers, options=""):
    """make ring: both periods, the laps and the figures beside them, into ring.csv; a job a corner."""
    from . import results as results_file

    for corner in corners:
        start_jobs("ring", corner, method, ["ring"])
    jobs_list = [(corner, lambda corner=corner: ring_corner(kit, corner, method, options)) for corner in corners]
    results, failures = jobs.run_all(jobs_list, workers)
    for corner in corners:
        failed = results_dir(corner, method) / "ring_failed.csv"
        if corner in failures:
            results_file.write_csv(failed, JOB_FAILED_FIELDS, [{"cell": "ring", "reason": failures[corner]}])
            print(f"ring {corner}-{method}: FAILED: {failures[corner]}", file=sys.stderr)
            continue
        rows, lines = results[corner]
        results_file.write_csv(results_dir(corner, method) / "ring.csv", RING_FIELDS, rows)
        results_file.write_csv(failed, JOB_FAILED_FIELDS, [])
        print("\n".join(lines))
    return failures


def bench_ring(kit, corner, method, options=""):
    """Signoff bench: the ring's deck and OpenSTA again at the corner signoff names."""
    from . import ring

    run_dir = BUILD / "runs" / f"bench-ring-{corner}-{method}"
    sides, states = ring_sides(corner, method)
    models = signoff_header_models(corner)
    simulated = ring_period(kit, corner, method, sides, run_dir / "ngspice", models, options)
    ours, replayed, _ = ring_prediction(kit, corner, sides, run_dir, with_figures=False, method=method)
    left = ring_left_out(corner)
    print(f"ring at {corner}-{method}: models from {'$SIGNOFF_HEADER' if models else 'the kit model library'}, "
          f"OpenSTA on {timing_library_path(corner, method)}")
    print(f"ring cells left out of the written library: {', '.join(kits.short_name(c) for c in left) or 'none'}")
    print(f"lap_rise_ns = {ours.lap_rise * 1e9:.6f}")
    print(f"lap_fall_ns = {ours.lap_fall * 1e9:.6f}")
    print(f"period_sdf_ns = {sum(replayed) * 1e9:.6f}")
    print(f"period_ngspice_ns = {simulated * 1e9:.6f}")
    print(f"period_predicted_ns = {ours.period * 1e9:.6f}")
    print(f"period_error_pct = {ring.error_pct(ours.period, simulated):.4f}")


def path_chains(corner, library=None):
    """The chains whose cell carries timing in a library of the corner, the written one unless given."""
    from . import liberty, path

    library = library or library_path(corner)
    if not library.is_file():
        raise DriftError(f"{library} not found: run make lib and make timing or make timing-sample first")
    return [chain for chain in path.CHAINS if liberty.read_timing(library, chain.cell)]


def path_corner(kit, corner, method, models=None, options="", library=None):
    """{(chain, stages, input edge): (OpenSTA s, ngspice s, error %)} of every chain at a corner,
    timed on the written library unless another is given."""
    from . import driver, liberty, netlist, path, pincap as pins, spice

    library = library or library_path(corner)
    chains = path_chains(corner, library)
    if not chains:
        raise DriftError(f"no chained cell carries timing in {library}")
    corner_view = kits.corner(corner)
    thresholds = kit_thresholds(kit, corner)
    _, load_scale = kit_scales(kit, corner)
    models = models or f'.lib "{kit.models}" {corner_view.process}'
    found = {}
    for chain in chains:
        folder = f"path-{corner}-{method}" + ("" if Path(library) == library_path(corner) else "-every-group")
        run_dir = BUILD / "runs" / folder / chain.name
        loads = liberty.read_cell(kit.liberty(corner), chain.cell)["load_index"]
        receiver_load = loads[pins.reference_point(loads)] * load_scale
        predicted = path.predict(chain, library, receiver_load, run_dir / "sta")
        window = path.WINDOW_FACTOR * max(predicted.values()) + path.WINDOW_EXTRA
        subckt = netlist.read_subckt(extracted_path(chain.cell), chain.cell)
        # the chain input is the edge that the chained cell's pins declare at this corner
        shape = driver.shape_of(chain.cell, corner)
        deck = path.deck_text(chain, subckt, models, {extracted_path(chain.cell).resolve()}, corner_view.temp,
                              corner_view.vdd, method, receiver_load, window, thresholds, shape, options=options)
        output = spice.run(deck, run_dir / "ngspice", name="path")
        columns = waveform_columns(run_dir / "ngspice" / "path.dat", output.log)
        simulated = path.simulated_delays(columns, chain, corner_view.vdd, thresholds, window, shape)
        for key in sorted(simulated):
            found[(chain.name,) + key] = (predicted[key], simulated[key],
                                          path.error_pct(predicted[key], simulated[key]))
    return found


def kit_thresholds(kit, corner):
    from . import liberty

    header = liberty.read_header(kit.liberty(corner))
    names = {"slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_upper_rise": "slew_upper_threshold_pct_rise",
             "slew_lower_fall": "slew_lower_threshold_pct_fall", "slew_upper_fall": "slew_upper_threshold_pct_fall",
             "slew_derate": "slew_derate_from_library", "input_rise": "input_threshold_pct_rise",
             "input_fall": "input_threshold_pct_fall", "output_rise": "output_threshold_pct_rise",
             "output_fall": "output_threshold_pct_fall"}
    return {key: header[name] for key, name in names.items()}


def waveform_columns(path, log):
    from . import waveform

    try:
        return waveform.read_wrdata(path)
    except DriftError as error:
        raise DriftError(f"{error} (log {log})") from None


def path_lines(corner, method, found):
    from . import path

    lines = []
    for (name, stages, edge), (predicted, simulated, error) in sorted(found.items()):
        verdict = "" if path.within_bound(error) else f", over {path.LIMIT_PCT:g}%"
        lines.append(f"path {corner}-{method}: {name} {stages} stages, input {edge}: OpenSTA "
                     f"{predicted * 1e12:.1f} ps, ngspice {simulated * 1e12:.1f} ps, error {error:+.2f}%{verdict}")
    return lines


def do_path(kit, corners, method, options="", every_group=False):
    """uxmal-drift path: every chain at each corner; fails where any path is over its bound. With
    every_group, the chains time build/lib/timing/, which holds the cells left out too."""
    from . import path

    failed = False
    for corner in corners:
        library = timing_library_path(corner, method) if every_group else None
        found = path_corner(kit, corner, method, options=options, library=library)
        print("\n".join(path_lines(corner, method, found)))
        key, error = path.worst({key: value[2] for key, value in found.items()})
        failed |= not path.within_bound(error)
    return failed


def bench_path(kit, corner, method, options=""):
    """Signoff bench: the chains again at the corner signoff names, with its models."""
    from . import path

    found = path_corner(kit, corner, method, models=signoff_header_models(corner), options=options)
    print("\n".join(path_lines(corner, method, found)))
    (name, stages, edge), error = path.worst({key: value[2] for key, value in found.items()})
    print(f"worst path: {name} {stages} stages, input {edge}")
    print(f"worst_error_pct = {abs(error):.4f}")


def signoff_header_models(corner):
    """The .include of $SIGNOFF_HEADER where signoff runs the bench, after checking its corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return None
    corner_view = kits.corner(corner)
    for name, ours in (("SIGNOFF_VDD", corner_view.vdd), ("SIGNOFF_TEMP", corner_view.temp)):
        given = os.environ.get(name)
        if given is None or not math.isclose(float(given), ours, rel_tol=1e-9, abs_tol=1e-9):
            raise DriftError(f"{name}={given} does not match corner {corner} ({ours})")
    return f'.include "{header}"'


DRIVER_CELL = "sky130_fd_sc_hd__inv_1"
DRIVER_STAGES = range(5, 12)
DRIVER_WINDOW = 3e-9


def do_driver_waveform(kit):
    """The driver waveform's points from a fanout-of-4 chain of the kit's inv_1 at tt, on the kit's
    own netlist, so that no cell we characterise or chain sets its own input edge."""
    from . import driver, liberty, netlist, path, pincap as pins, spice

    corner_view = kits.corner("tt")
    thresholds = kit_thresholds(kit, "tt")
    _, load_scale = kit_scales(kit, "tt")
    loads = liberty.read_cell(kit.liberty("tt"), DRIVER_CELL)["load_index"]
    chain = path.Chain(kits.short_name(DRIVER_CELL), DRIVER_CELL, ("A",), ("A", "A", "A"), (), "Y")
    subckt = netlist.read_subckt(kit.cell_netlist, DRIVER_CELL)
    run_dir = BUILD / "runs" / "driver-waveform"
    deck = path.deck_text(chain, subckt, f'.lib "{kit.models}" {corner_view.process}', {kit.cell_netlist},
                          corner_view.temp, corner_view.vdd, "trap", loads[pins.reference_point(loads)] * load_scale,
                          DRIVER_WINDOW, thresholds, driver.RAMP, measured=tuple(range(1, path.STAGES + 1)))
    output = spice.run(deck, run_dir, name="path")
    columns = waveform_columns(run_dir / "path.dat", output.log)
    edges = []
    for input_edge, begin, end in path.edges(DRIVER_WINDOW, path.INPUT_SLEW, thresholds, driver.RAMP):
        for stage in DRIVER_STAGES:
            rising = path.output_edge(stage, input_edge) == "rise"
            inside = [index for index, time in enumerate(columns["time"]) if begin <= time <= end]
            values = [columns[path.stage_net(stage)][index] / corner_view.vdd for index in inside]
            edges.append(([columns["time"][index] for index in inside],
                          values if rising else [1.0 - value for value in values]))
    shape = driver.check(driver.mean_shape(edges))
    print(f"driver waveform of {kits.short_name(DRIVER_CELL)}, stages {DRIVER_STAGES[0]} to {DRIVER_STAGES[-1]}, "
          f"{len(edges)} edges, from {run_dir / 'path.sp'}:")
    print("SHAPE = (" + ", ".join(f"({time:g}, {share:g})" for time, share in shape) + ")")


def print_vivo_cost(corners, method, out=None):
    """Points, transients and ngspice time of each cell's VIVO build, from vivo_runs.csv."""
    out = out or sys.stdout
    costs = {}
    for corner in corners:
        path = results_dir(corner, method) / "vivo_runs.csv"
        if not path.is_file():
            raise DriftError(f"run record not found: {path}")
        with path.open(newline="") as handle:
            for row in csv.DictReader(handle):
                costs.setdefault(row["cell"], {})[corner] = row
    header = ["Cell", "Tables"] + [f"{corner} {name}" for corner in corners for name in ("points", "transients", "s")]
    rows = []
    totals = {corner: 0.0 for corner in corners}
    for cell, by_corner in costs.items():
        row = [kits.short_name(cell), next(iter(by_corner.values()))["tables"]]
        for corner in corners:
            entry = by_corner.get(corner)
            row += [entry["points"], entry["transients"], entry["seconds"]] if entry else ["-", "-", "-"]
            totals[corner] += float(entry["seconds"]) if entry else 0.0
        rows.append(row)
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    print(f"VIVO build cost ({method})", file=out)
    print(file=out)
    for row in [rule, header, rule, *rows, rule]:
        print(row if row is rule else " ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip(),
              file=out)
    print(file=out)
    print("ngspice time per corner: " + ", ".join(f"{corner} {totals[corner]:.0f} s" for corner in corners) +
          f"; {sum(totals.values()) / 60:.1f} CPU minutes in all", file=out)


def do_kitvivo(kit, cells, corners, workers, progress_out=None, options=""):
    """Our VIVO deck at every propagated-noise point of the kit's ccsnoise Liberty, a job per cell
    and corner, longest first; returns the summary of each corner. progress_out, where given,
    gets a line as each job finishes."""
    from . import kitvivo

    runs = BUILD / "runs" / "kitvivo"
    reading = kitvivo.width_reading(kit, BUILD / "extracted", runs / "width", options)
    peaks = ", ".join(f"{name} {peak:.4g} ns" for name, peak in reading["our_peak_ns"].items())
    print(f"Width reading at {reading['corner']}: the kit's peak at {reading['kit_peak_ns']:.4g} ns "
          f"({kits.short_name(reading['cell'])} {reading['pin']}, line {reading['line']}), ours {peaks}; "
          f"using {reading['reading']}")
    print()

    def job(corner, cell):
        return lambda: kitvivo.compare(kit, corner, [cell], BUILD / "extracted", runs, reading=reading,
                                       options=options)

    keys = [(corner, cell) for corner in corners for cell in cells]
    progress = Progress(len(keys))

    def done(key, result, error):
        if progress_out is not None:
            corner, cell = key
            line = "FAILED" if error is not None else f"{len(result[1])} vectors, {len(result[2])} not compared"
            print(progress.count() + f"kitvivo {kits.short_name(cell)} {corner}: {line}", file=progress_out,
                  flush=True)

    results, failures = jobs.run_all([(key, job(*key)) for key in keys], workers, done,
                                     cost=job_weight)
    if failures:
        raise DriftError("; ".join(f"{' '.join(key)}: {error}" for key, error in failures.items()))
    summaries = {}
    for corner in corners:
        rows, skipped, facts = [], [], {}
        for cell in cells:
            _, cell_rows, cell_skipped, cell_facts = results[corner, cell]
            rows += cell_rows
            skipped += cell_skipped
            facts.update(cell_facts)
        kitvivo.print_rst(rows, f"{corner} ({kits.corner(corner).liberty}_ccsnoise, trap)")
        print("Not compared:")
        print()
        kitvivo.print_skipped(skipped)
        print()
        for name, entry in kitvivo.summary(rows, skipped).items():
            print(f"{name}: {entry}")
            summaries[name] = entry
        for cell, cell_facts in facts.items():
            print(f"{kits.short_name(cell)}: {cell_facts}")
        print()
    return summaries


def do_kitdc(kit, cells, corners, method, rst):
    """Our first-stage DC current tables against the kit's dc_current, a reported figure per corner."""
    from . import firststage, kitdc

    overall_by_corner = {}
    for corner in corners:
        path = results_dir(corner, method) / "firststage.csv"
        tables, skipped = kitdc.dc_comparison(kit, corner, firststage.read_csv(path), cells)
        per_cell, overall, counted = kitdc.summary(tables, cells)
        title = f"{corner} ({kits.corner(corner).liberty}_ccsnoise, {method})"
        if rst:
            kitdc.print_rst(per_cell, title)
        else:
            kitdc.print_text(per_cell, title)
        print()
        print(f"Ours from {path}. We compare at the kit's index points inside our table, where the kit's "
              f"|current| is above {kitdc.FLOOR:.0%} of the largest among the table's points inside ours; "
              f"errors are (ours - kit) / kit.")
        print()
        print("Tables:")
        print()
        kitdc.print_tables(tables)
        print()
        print("Not compared:")
        print()
        kitdc.print_skipped(skipped)
        print()
        overall_text = "-" if overall is None else f"{overall:.3g} %"
        print(f"{corner}: median over {counted} cells of their median |error| = {overall_text}")
        print()
        overall_by_corner[corner] = overall
    return overall_by_corner


def _grid_rows(path):
    import csv

    with path.open(newline="") as handle:
        handle.readline()
        return list(csv.DictReader(handle))


# Liberty

def liberty_cells(kit, corner, method, with_timing=False, partial=()):
    """Our measured pin data for every cell that has results at this corner.

    with_timing adds the timing groups of timing.csv to each combinational cell that the
    committed write decision writes at this corner, and marks the others dont_use. A cell that
    the decision writes but whose arcs were not all built (partial, or absent from timing.csv)
    is marked dont_use too, and "unbuilt"; a cell must then be built whole or not at all, so
    absent means not built in this run and an arc short of its grids fails.
    """
    from . import liberty, logic, timing

    rows = pincap.read_csv(results_dir(corner, method) / "pincap.csv")
    measured = {}
    for row in rows:
        if row["quantity"] == "liberty":
            measured.setdefault(row["cell"], {}).setdefault(row["pin"], {})[row["edge"]] = row["value"]

    cells = []
    for cell in sorted(measured):
        inputs, output, function = logic.FUNCTIONS[cell]
        pins_measured = logic.measured_pins(cell)
        missing = [pin for pin in pins_measured if set(measured[cell].get(pin, {})) != {"rise", "fall"}]
        if missing:
            raise DriftError(f"{cell} at {corner}: no rise and fall capacitance for {', '.join(missing)}")
        flop = logic.SEQUENTIAL.get(cell)
        pins = {}
        for pin in pins_measured:
            rise = measured[cell][pin]["rise"] * 1e-3
            fall = measured[cell][pin]["fall"] * 1e-3
            pins[pin] = {"direction": "input", "capacitance": (rise + fall) / 2,
                         "rise_capacitance": rise, "fall_capacitance": fall,
                         "related_power_pin": "VPWR", "related_ground_pin": "VGND"}
            if flop and pin == flop.clock:
                pins[pin]["clock"] = True
        entry = {"name": cell, "area": layout_area(kit, cell), "pg_pins": PG_PINS}
        if flop:
            entry["ff"] = {"names": ("IQ", "IQ_N"), "clocked_on": flop.clock, "next_state": function}
            pins[flop.pin] = {"direction": "output", "function": "IQ",
                              "related_power_pin": "VPWR", "related_ground_pin": "VGND"}
        else:
            pins.setdefault(output, {"related_power_pin": "VPWR", "related_ground_pin": "VGND"})
            pins[output].update({"direction": "output", "function": function})
            if cell in logic.THREE_STATE:
                pins[output]["three_state"] = logic.THREE_STATE[cell]
        entry["pins"] = pins
        cells.append(entry)

    if with_timing:
        groups = timing_groups(corner, method)
        decision = timing.read_decision(TIMING_WRITE)
        grids = timing.read_grids(TIMING_GRIDS)
        noise = noise_groups(corner, method)
        for entry in cells:
            if entry["name"] in logic.SEQUENTIAL:
                continue
            if (entry["name"], corner) not in decision:
                raise DriftError(f"{entry['name']} at {corner}: no row in {TIMING_WRITE}")
            _, written = decision[entry["name"], corner]
            if not written:
                entry["dont_use"] = True
                continue
            if entry["name"] in partial or entry["name"] not in groups:
                entry["dont_use"] = entry["unbuilt"] = True
                continue
            found_arcs = {(group["related_pin"], group["timing_sense"])
                          for found in groups[entry["name"]].values() for group in found}
            grid_arcs = {(pin, sense) for (grid_corner, cell, pin, sense) in grids
                         if (grid_corner, cell) == (corner, entry["name"])}
            if found_arcs != grid_arcs:
                short = ", ".join(" ".join(arc) for arc in sorted(grid_arcs - found_arcs)) or "none"
                raise DriftError(f"{entry['name']} at {corner}: written by {TIMING_WRITE}, but timing.csv holds "
                                 f"other arcs than its grids (missing: {short})")
            for output, found in groups[entry["name"]].items():
                entry["pins"][output]["timing"] = found
                for group in found:
                    tables = noise.get((entry["name"], group["related_pin"], group["timing_sense"]))
                    if tables:
                        group["noise"] = tables
            if not any(group.get("noise") for found in groups[entry["name"]].values() for group in found):
                entry["noise_missing"] = True
        declare_driver_waveforms(cells, corner)
    return cells


def declare_driver_waveforms(cells, corner):
    """Each input pin of a cell's timing groups names the driver waveform that its tables were
    measured with, where that is not the library's default (driver.declared_name)."""
    from . import driver

    for entry in cells:
        name = driver.declared_name(entry["name"], corner)
        if name is None:
            continue
        timed = {group["related_pin"] for pin in entry["pins"].values() for group in pin.get("timing") or []}
        for pin in sorted(timed):
            entry["pins"][pin]["driver_waveform_rise"] = entry["pins"][pin]["driver_waveform_fall"] = name
    return cells


def noise_groups(corner, method):
    """{(cell, pin, timing sense): {Liberty noise table: axes and values}} of every single-stage
    pin with both VIVO senses in vivo.csv; {} where there is no vivo.csv.

    A pin is single-stage where every point of both tables was judged on the cell's output.
    noise_immunity_high and _low hold the immunity of the input resting high (VH) and low (VL),
    propagated_noise_height_high and _low the output noise of the output resting high and low,
    which an inverting pin gives from VL and VH. Widths are the base of the input triangle,
    twice our width at half height; an immunity above 1.0 VDD is written as VDD, a lower bound.
    """
    from . import results, vivo

    path = results_dir(corner, method) / "vivo.csv"
    if not path.is_file():
        return {}
    vdd = kits.corner(corner).vdd
    rows = vivo.read_csv(path)
    tables = vivo.tables_from_rows(rows)
    immunity = {}
    for row in rows:
        if row["quantity"] != "noise_immunity":
            continue
        where = results.conditions(row, f"{path} {row['cell']} {row['pin']} {row['sense']}")
        value = row["value"]
        if value == vivo.ABOVE:
            value = vdd
        elif isinstance(value, str):
            raise DriftError(f"{path}: {row['cell']} {row['pin']} {row['sense']} noise immunity {value!r} "
                             f"lies below the grid and has no value to write")
        key = (row["cell"], row["pin"], row["sense"])
        immunity.setdefault(key, {})[float(where["width_ps"]) * 1e-12, float(where["load_ff"]) * 1e-15] = value

    found = {}
    for (cell, pin, sense), table in tables.items():
        if sense != "VH" or (cell, pin, "VL") not in tables:
            continue
        output = logic.FUNCTIONS[cell].output
        pair = {"VH": table, "VL": tables[cell, pin, "VL"]}
        if any(result.node != output for one in pair.values() for result in one.results.values()):
            continue
        built = {}
        for name, one in pair.items():
            widths = [2 * width * 1e9 for width in one.widths]
            loads = [load * 1e12 for load in one.loads]
            columns = immunity.get((cell, pin, name), {})
            missing = [(width, load) for width in one.widths for load in one.loads
                       if (vivo.grid_key(width), vivo.grid_key(load)) not in
                       {(vivo.grid_key(w), vivo.grid_key(c)) for w, c in columns}]
            if missing:
                raise DriftError(f"{path}: {cell} {pin} {name} has no noise immunity at width "
                                 f"{missing[0][0] * 1e12:.6g} ps, load {missing[0][1] * 1e15:.6g} fF")
            by_column = {(vivo.grid_key(w), vivo.grid_key(c)): value for (w, c), value in columns.items()}
            rest = "high" if name == "VH" else "low"
            built[f"noise_immunity_{rest}"] = (
                widths, loads, [[by_column[vivo.grid_key(width), vivo.grid_key(load)] for load in one.loads]
                                for width in one.widths])
            built[name] = (widths, [height * vdd for height in one.heights], loads,
                           [[[one.at((height, width, load)).rop for load in one.loads] for height in one.heights]
                            for width in one.widths])
        for sense_name, output_rests in (("negative_unate", {"VL": "high", "VH": "low"}),
                                         ("positive_unate", {"VH": "high", "VL": "low"})):
            entry = {key: value for key, value in built.items() if key.startswith("noise_immunity")}
            for name, rest in output_rests.items():
                entry[f"propagated_noise_height_{rest}"] = built[name]
            found[cell, pin, sense_name] = entry
    return found


PG_PINS = {
    "VGND": {"pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB"},
    "VNB": {"pg_type": "pwell", "voltage_name": "VNB", "physical_connection": "device_layer"},
    "VPB": {"pg_type": "nwell", "voltage_name": "VPB", "physical_connection": "device_layer"},
    "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB"},
}


def layout_area(kit, cell):
    """Cell area in square microns from the FIXED_BBOX of the .mag view."""
    scale = None
    bbox = None
    for line in kit.mag(cell).read_text().splitlines():
        words = line.split()
        if words[:1] == ["magscale"] and len(words) == 3:
            scale = int(words[1]) / int(words[2])
        if words[:2] == ["string", "FIXED_BBOX"] and len(words) == 6:
            bbox = [int(word) for word in words[2:]]
    if scale is None or bbox is None:
        raise DriftError(f"{kit.mag(cell)}: no magscale or FIXED_BBOX")
    unit = 0.01 * scale
    return round((bbox[2] - bbox[0]) * unit * (bbox[3] - bbox[1]) * unit, 6)


def do_liberty(kit, corners, method):
    """The written library of each corner, from the trap build only; gear's results are compared,
    never written."""
    from . import liberty

    if method != "trap":
        raise DriftError(f"the written library is made from the trap build, not {method}")
    paths = []
    for corner in corners:
        header = liberty.read_header(kit.liberty(corner))
        cells = liberty_cells(kit, corner, method)
        generator = (f"make lib (uxmal-drift liberty --corners {corner} --method {method}) from "
                     f"build/results/{corner}-{method}/pincap.csv; make samples copies it to lib/")
        path = liberty.write_library(library_path(corner), f"uxmal_{corner}", header, cells, generator)
        print(f"liberty {corner}: {path} with {len(cells)} cells")
        paths.append(path)
    return paths


# Kit comparison

def kit_comparison(kit, corner, method, cells=None):
    from . import liberty

    rows = pincap.read_csv(results_dir(corner, method) / "pincap.csv")
    ours = {}
    parts = {}
    for row in rows:
        key = (row["cell"], row["pin"], row["edge"])
        if row["quantity"] == "liberty":
            ours[key] = (row["value"], row["conditions"])
        parts.setdefault(key, {})[(row["quantity"], row["conditions"])] = row["value"]

    comparison = []
    for (cell, pin, edge), (value, where) in sorted(ours.items()):
        if cells is not None and cell not in cells:
            continue
        kit_pin = liberty.read_cell(kit.liberty(corner), cell)["pins"].get(pin)
        direction = "input" if pin in logic.FUNCTIONS[cell].inputs else "output"

        # The kit gives a three-state output its capacitance only
        attribute = f"{edge}_capacitance" if direction == "input" else "capacitance"
        if kit_pin is None or kit_pin.get(attribute) is None:
            raise DriftError(f"kit Liberty at {corner} has no {attribute} for {cell} {pin}")
        kit_value = kit_pin[attribute] * 1e3
        static = parts[(cell, pin, edge)].get(("static", where))
        miller = parts[(cell, pin, edge)].get(("miller", where))
        if direction == "input" and (static is None or miller is None):
            raise DriftError(f"{cell} {pin} {edge} at {corner}: no static or Miller row for {where}")
        comparison.append({"cell": cell, "pin": pin, "direction": direction, "edge": edge, "value": value,
                           "static": static,
                           "miller": miller, "kit": kit_value, "error_pct": 100 * (value - kit_value) / kit_value,
                           "conditions": where})
    return comparison


def median_error(comparison):
    """Median of the absolute errors over input pins; outputs are reported only."""
    errors = [abs(item["error_pct"]) for item in comparison if item.get("direction", "input") == "input"]
    if not errors:
        raise DriftError("no input pin was compared with the kit")
    return statistics.median(errors)


def print_comparison(comparison, out=None):
    out = out or sys.stdout
    print(f"{'cell':<28} {'pin':<5} {'edge':<5} {'total fF':>9} {'static fF':>9} {'Miller fF':>9} "
          f"{'kit fF':>8} {'error %':>8}  worst state", file=out)
    for item in comparison:
        state = item["conditions"].split(";")[0].removeprefix("state=")
        note = "  (three-state output against the kit's capacitance, not in the median)" \
            if item.get("direction", "input") != "input" else ""
        parts = [f"{item[name]:>9.4f}" if item[name] is not None else f"{'-':>9}" for name in ("static", "miller")]
        print(f"{item['cell']:<28} {item['pin']:<5} {item['edge']:<5} {item['value']:>9.4f} "
              f"{parts[0]} {parts[1]} {item['kit']:>8.4f} {item['error_pct']:>8.2f}  {state}"
              f"{note}", file=out)


def print_rst(comparison, title, out=None):
    """The comparison as an RST table, one row per input pin with both edges."""
    out = out or sys.stdout
    pins = {}
    outputs = {}
    for item in comparison:
        group = pins if item.get("direction", "input") == "input" else outputs
        group.setdefault((item["cell"], item["pin"]), {})[item["edge"]] = item
    header = ["Cell", "Pin", "Rise", "Static", "Miller", "Kit", "Error %",
              "Fall", "Static", "Miller", "Kit", "Error %"]
    rows = []
    for (cell, pin), edges in sorted(pins.items()):
        row = [cell.removeprefix(kits.LIBRARY + "__"), pin]
        for edge in ("rise", "fall"):
            item = edges[edge]
            row += [f"{item['value']:.3f}", f"{item['static']:.3f}", f"{item['miller']:.3f}",
                    f"{item['kit']:.3f}", f"{item['error_pct']:+.1f}"]
        rows.append(row)
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    print(title, file=out)
    print("~" * len(title), file=out)
    print(file=out)
    print(rule, file=out)
    print(" ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), file=out)
    print(rule, file=out)
    for row in rows:
        print(" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip(), file=out)
    print(rule, file=out)
    print(file=out)
    values = sum(len(edges) for edges in pins.values())
    print(f"Median error {median_error(comparison):.2f}% over {values} values.", file=out)
    print(file=out)
    if outputs:
        print("Three-state outputs, against the kit's capacitance (not in the median):", file=out)
        print(file=out)
        header = ["Cell", "Pin", "Rise", "Fall", "Mean", "Kit", "Error %"]
        rows = []
        for (cell, pin), edges in sorted(outputs.items()):
            mean = (edges["rise"]["value"] + edges["fall"]["value"]) / 2
            kit_value = edges["rise"]["kit"]
            rows.append([cell.removeprefix(kits.LIBRARY + "__"), pin, f"{edges['rise']['value']:.3f}",
                         f"{edges['fall']['value']:.3f}", f"{mean:.3f}", f"{kit_value:.3f}",
                         f"{100 * (mean - kit_value) / kit_value:+.1f}"])
        widths = [max(len(text) for text in column) for column in zip(header, *rows)]
        rule = " ".join("=" * width for width in widths)
        for row in [rule, header, rule, *rows, rule]:
            line = row if row is rule else " ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
            print(line, file=out)
        print(file=out)


def bench_pincap(kit, corner, method, cells):
    """Signoff bench: compares the build's results with the kit; runs no simulation."""
    folder = results_dir(corner, method)
    runs_path = folder / "pincap_runs.csv"
    if not runs_path.is_file():
        raise DriftError(f"run record not found: {runs_path}")
    with runs_path.open(newline="") as handle:
        runs = {row["cell"]: row for row in csv.DictReader(handle)}
    missing = [cell for cell in cells if cell not in runs]
    if missing:
        raise DriftError(f"no pin-capacitance results at {corner}-{method} for {', '.join(missing)}")

    print(f"pin capacitance at {corner}-{method} from {folder / 'pincap.csv'}, against {kit.liberty(corner)}")
    for cell in cells:
        print(f"run {cell}: {runs[cell]['transients']} transients, {runs[cell]['seconds']} s")
    comparison = kit_comparison(kit, corner, method, cells)
    compared = {item["cell"] for item in comparison}
    absent = [cell for cell in cells if cell not in compared]
    if absent:
        raise DriftError(f"no Liberty values at {corner}-{method} for {', '.join(absent)}")
    print_comparison(comparison)
    print(f"pins_compared = {sum(item['direction'] == 'input' for item in comparison)}")
    print(f"kit_median_error_pct = {median_error(comparison):.3f}")


def bench_vivo(kit, corner, method, cells, workers=None, pending_path=None, options=""):
    """Signoff bench: direct runs at the committed playback points against the built tables.

    Every cell given must have been built at the corner. A table left out of vivo.csv must
    stand in signoff/pending under its missed:vivo key, and is printed as not played back.
    """
    from . import pending, vivo

    folder = results_dir(corner, method)
    runs_path = folder / "vivo_runs.csv"
    failed_path = folder / "vivo_failed.csv"
    for path in (runs_path, failed_path):
        if not path.is_file():
            raise DriftError(f"run record not found: {path}")
    built = {row["cell"] for row in _raw_rows(runs_path, VIVO_RUN_FIELDS)}
    absent = [kits.short_name(cell) for cell in cells if cell not in built]
    if absent:
        raise DriftError(f"no VIVO tables at {corner}-{method} for {', '.join(absent)} (make vivo builds every "
                         f"cell, make vivo-sample the sample of {SAMPLE})")
    left_out = {}
    for row in _raw_rows(failed_path, VIVO_FAILED_FIELDS):
        if row["cell"] not in cells:
            continue
        if not row["reason"].startswith("left out"):
            raise DriftError(f"VIVO build failed at {corner}-{method} for {row['cell']} {row['pin']} "
                             f"{row['sense']}: {row['reason']}")
        left_out[row["cell"], row["pin"], row["sense"]] = row["reason"]
    listed = pending.read_pending(pending_path or pending.PATH)
    tables = vivo.tables_from_rows(vivo.read_csv(folder / "vivo.csv"))
    plays = vivo.read_playback(PLAYBACK)

    runs = Path(os.environ.get("SIGNOFF_DIR") or BUILD / "runs")

    work = {}
    for cell in cells:
        for pin in logic.FUNCTIONS[cell].inputs:
            for sense in vivo.SENSES:
                key = (cell, pin, sense)
                row = pending.missed_vivo(cell, pin, sense, corner)
                if key in left_out:
                    if row not in listed:
                        raise DriftError(f"{' '.join(key)} at {corner}-{method} is {left_out[key]}, and "
                                         f"signoff/pending has no row {row}")
                    print(f"not played back: {row}  {listed[row]}")
                    continue
                if row in listed:
                    raise DriftError(f"{row} stands in signoff/pending, but the table was built at "
                                     f"{corner}-{method}; remove the row")
                if key not in tables:
                    raise DriftError(f"no VIVO table at {corner}-{method} for {' '.join(key)}")
                if not plays.get(key):
                    raise DriftError(f"no playback point for {' '.join(key)} in {PLAYBACK}")
                work.setdefault(cell, []).append(key)

    def job(cell):
        def run():
            run_dir = runs / f"vivo-playback-{corner}-{kits.short_name(cell)}"
            cell_view = vivo_cell_view(kit, cell, corner, method, run_dir, options)
            signoff_models(cell_view, corner)
            runner = vivo.Runner(cell_view, run_dir)
            records = []
            for key in work[cell]:
                records += [dict(record, key=key) for record in vivo.playback(runner, tables[key], plays[key])]
            return records, runner.facts()
        return run

    results, failures = jobs.run_all([(cell, job(cell)) for cell in work], workers, cost=job_weight)
    if failures:
        raise DriftError("; ".join(f"{cell}: {error}" for cell, error in failures.items()))

    source = "$SIGNOFF_HEADER" if os.environ.get("SIGNOFF_HEADER") else "the kit's model library"
    print(f"VIVO playback at {corner}-{method}: tables from {folder / 'vivo.csv'}, points from {PLAYBACK}, "
          f"models from {source}")
    print(f"{'cell':<26} {'pin':<4} {'sense':<5} {'h VDD':>6} {'w ps':>6} {'C fF':>6} {'direct V':>9} "
          f"{'table V':>9} {'ratio':>6}  node")
    records = []
    for cell in work:
        cell_records, facts = results[cell]
        records += cell_records
        print(f"run {cell}: {facts['points']} points in {facts['transients']} transients, {facts['seconds']:.1f} s")
    for record in records:
        item = record["point"]
        print(f"{kits.short_name(record['key'][0]):<26} {item.pin:<4} {item.sense:<5} {item.height:>6.3f} "
              f"{item.width * 1e12:>6.1f} {item.load * 1e15:>6.2f} {record['direct']:>9.4f} {record['table']:>9.4f} "
              f"{record['ratio']:>6.3f}  {record['node']}")
    if not records:
        raise DriftError(f"no VIVO table of {', '.join(map(kits.short_name, cells))} was played back at {corner}-{method}")
    worst = max(records, key=lambda record: record["ratio"])
    print(f"worst point: {kits.short_name(worst['key'][0])} {worst['point'].label()}")
    print(f"tables = {len({record['key'] for record in records})}")
    print(f"points = {len(records)}")
    print(f"worst_error_ratio = {worst['ratio']:.4f}")


def signoff_models(cell_view, corner):
    """Point a cell at $SIGNOFF_HEADER where signoff gives one, after checking its corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return "the kit's model library"
    corner_view = kits.corner(corner)
    for name, ours in (("SIGNOFF_VDD", corner_view.vdd), ("SIGNOFF_TEMP", corner_view.temp)):
        given = os.environ.get(name)
        if given is None or not math.isclose(float(given), ours, rel_tol=1e-9, abs_tol=1e-9):
            raise DriftError(f"{name}={given} does not match corner {corner} ({ours})")
    cell_view.models = f'.include "{header}"'
    return "$SIGNOFF_HEADER"


def bench_victim(kit, corner, method, cells, workers=None, options=""):
    """Signoff bench: the victim solver on the built first-stage models against ngspice on the
    extracted receivers, over the fixed grid of attacks."""
    from . import firststage, victim

    path = results_dir(corner, method) / "firststage.csv"
    rows = firststage.read_csv(path)
    runs = Path(os.environ.get("SIGNOFF_DIR") or BUILD / "runs")

    def job(cell):
        def run():
            run_dir = runs / f"victim-{corner}-{method}-{kits.short_name(cell)}"
            cell_view = vivo_cell_view(kit, cell, corner, method, run_dir, options)
            source = signoff_models(cell_view, corner)
            receivers = firststage.receivers_from_rows(rows, cell_view.vdd, cell, cell_view.subckt.ports)
            missing = [f"{pin} {sense}" for pin in logic.FUNCTIONS[cell].inputs for sense in victim.SENSES
                       if (pin, sense) not in receivers]
            if missing:
                raise DriftError(f"no first-stage model in {path} for {', '.join(missing)}")
            cases = [victim.Case(pin, sense, receiver.state, attack)
                     for (pin, sense), receiver in sorted(receivers.items()) for attack in victim.attacks()]
            simulated, facts = victim.simulate(cell_view, cases, firststage.reference_load(cell_view), run_dir)
            comparisons = []
            for case in cases:
                predicted = victim.solve(receivers[case.pin, case.sense], case.attack).height
                comparisons.append(victim.Comparison(cell, case, predicted, simulated[case].height))
            return comparisons, facts, source
        return run

    results, failures = jobs.run_all([(cell, job(cell)) for cell in cells], workers, cost=job_weight)
    if failures:
        raise DriftError("; ".join(f"{cell}: {error}" for cell, error in failures.items()))

    vdd = kits.corner(corner).vdd
    comparisons = []
    print(f"victim peaks at {corner}-{method}: models from {path}, ngspice on the extracted receivers with "
          f"{results[cells[0]][2]}; gated where either peak is at or below {victim.GATE_LIMIT} VDD "
          f"({victim.GATE_LIMIT * vdd:.3f} V)")
    for cell in cells:
        cell_comparisons, facts, _ = results[cell]
        comparisons += cell_comparisons
        print(f"run {cell}: {facts['cases']} cases in {facts['transients']} transients, {facts['seconds']:.1f} s")
    verdict = victim.judge(comparisons, vdd)
    for title, items in (("gated", verdict.gated), ("not gated (the receiver begins to switch)", verdict.ungated)):
        print(f"\n{title}: worst ratio per pin and sense")
        print(f"{'cell':<10} {'pin':<4} {'sense':<5} {'points':>6} {'ratio':>6}  worst case, solver V, ngspice V")
        families = {}
        for item in items:
            families.setdefault((item.cell, item.case.pin, item.case.sense), []).append(item)
        for (cell, pin, sense), family in sorted(families.items()):
            worst = max(family, key=lambda item: item.ratio)
            print(f"{kits.short_name(cell):<10} {pin:<4} {sense:<5} {len(family):>6} {worst.ratio:>6.3f}  "
                  f"{worst.case.attack.label()}, {worst.predicted:.4f}, {worst.simulated:.4f}")
    if verdict.empty:
        raise DriftError("no gated point for " + ", ".join(" ".join((kits.short_name(cell), pin, sense))
                                                        for cell, pin, sense in verdict.empty))
    worst = verdict.worst
    print(f"\nworst gated point: {kits.short_name(worst.cell)} {worst.case.label()}: solver {worst.predicted:.4f} V, "
          f"ngspice {worst.simulated:.4f} V")
    print(f"gated = {len(verdict.gated)}")
    print(f"ungated = {len(verdict.ungated)}")
    print(f"worst_error_ratio = {worst.ratio:.4f}")


# make kit: the kit comparisons, full tables under build/report/, summaries printed

def do_kit(kit, cells, corners, workers, options=""):
    """Our pin capacitance against the kit's Liberty at every corner, and our Miller parts,
    propagated noise and first-stage DC tables against the kit's ccsnoise data at ss and ff, all
    on the trap build. Each full table goes to build/report/kit_*.txt; only summaries and a
    progress line per finished propagated-noise job are printed."""
    from contextlib import redirect_stdout

    from . import kitnoise

    report = report_dir()
    report.mkdir(parents=True, exist_ok=True)
    out = sys.stdout
    noise_corners = [corner for corner in corners if corner in ("ss", "ff")]

    path = report / "kit_pincap.txt"
    with path.open("w") as handle, redirect_stdout(handle):
        medians = {}
        for corner in corners:
            comparison = kit_comparison(kit, corner, "trap", cells)
            print(f"\n{corner}-trap")
            print_comparison(comparison)
            medians[corner] = median_error(comparison)
            print(f"kit_median_error_pct = {medians[corner]:.3f}")
    print("kit pincap: median error of rise and fall capacitance " +
          ", ".join(f"{corner} {value:.3f}%" for corner, value in medians.items()) + f" ({path})", file=out)
    if not noise_corners:
        print("kit noise: the kit ships ccsnoise data at ss and ff only, and neither was asked for", file=out)
        return

    path = report / "kit_miller.txt"
    with path.open("w") as handle, redirect_stdout(handle):
        ratios = {}
        for corner in noise_corners:
            rows = [row for row in pincap.read_csv(results_dir(corner, "trap") / "pincap.csv") if row["cell"] in cells]
            comparison = kitnoise.miller_comparison(kit, corner, rows)
            kitnoise.print_rst(comparison, f"{corner} ({kits.corner(corner).liberty}_ccsnoise, trap)")
            print()
            ratios[corner] = [row[key] for row in comparison for key in ("ratio_rise", "ratio_fall")
                              if isinstance(row[key], (int, float)) and math.isfinite(row[key])]
    print("kit miller: median ratio of our Miller part to the kit's miller_cap " + ", ".join(
        f"{corner} {statistics.median(found):.3f} over {len(found)} entries" if found else f"{corner} none"
        for corner, found in ratios.items()) + f" ({path})", file=out)

    path = report / "kit_propagated_noise.txt"
    with path.open("w") as handle, redirect_stdout(handle):
        summaries = do_kitvivo(kit, cells, noise_corners, workers, progress_out=out, options=options)
    for corner, entry in summaries.items():
        peak, height = entry["peak"], entry["height"]
        peak_text = "-" if peak is None else f"median |error| {peak['median_abs_pct']:.2f}%, worst {peak['worst_pct']:+.2f}%"
        height_text = "-" if height is None else f"{height['median_abs_pct']:.2f}%"
        print(f"kit propagated noise {corner}: {entry['compared']} vectors compared, {entry['not_compared']} not; "
              f"peak {peak_text}; height {height_text} ({path})", file=out)

    path = report / "kit_dc_current.txt"
    with path.open("w") as handle, redirect_stdout(handle):
        overall = do_kitdc(kit, cells, noise_corners, "trap", rst=False)
    print("kit dc_current: median over cells of their median |error| " + ", ".join(
        f"{corner} {'-' if value is None else f'{value:.3g}%'}" for corner, value in overall.items()) + f" ({path})",
        file=out)


# Baseline and drift

BASELINE = Path("baseline")


def report_dir():
    return BUILD / "report"

# The results file of each bench in a corner and method folder, with its header
def result_files():
    from . import firststage, timing, vivo

    return {"pincap": ("pincap.csv", pincap.FIELDS), "vivo": ("vivo.csv", vivo.FIELDS),
            "firststage": ("firststage.csv", firststage.FIELDS), "timing": ("timing.csv", timing.FIELDS),
            "ring": ("ring.csv", RING_FIELDS), "write": ("write.csv", WRITE_RESULT_FIELDS)}


def result_rows(path, fields, quantities=None):
    """A results file's rows as written, of the given quantities where given; a header that is
    not the bench's or a short row fails with the file and line named."""
    from . import results

    return results.file_rows(path, fields, quantities=quantities)


def kit_index_points(kit, corner, cells):
    """{(cell, related pin): {(transition ns, load pF)}} of the kit's own timing index at a corner."""
    from . import liberty

    points = {}
    for cell in cells:
        for group in liberty.read_timing(kit.liberty(corner), cell):
            found = points.setdefault((cell, group["related_pin"]), set())
            for slews, loads, _ in group["tables"].values():
                found |= {(round(slew, 9), round(load, 9)) for slew in slews for load in loads}
    return points


def run_rows(kit, scope):
    """The rows the baseline keeps of every bench, corner and method in the scope, from this
    build's results. A results file the scope names but the build did not write gives no rows,
    so that its rows are reported missing."""
    from . import baseline

    files = result_files()
    rows, absent = [], []
    for bench, corner, method in sorted({(entry["bench"], entry["corner"], entry["method"]) for entry in scope}):
        name, fields = files[bench]
        path = results_dir(corner, method) / name
        if not path.is_file():
            absent.append(str(path))
            continue
        found = result_rows(path, fields, baseline.kept_quantities(bench))
        points = None
        if bench == "timing":
            cells = sorted({entry["cell"] for entry in scope if (entry["bench"], entry["corner"], entry["method"]) ==
                            (bench, corner, method)})
            points = kit_index_points(kit, corner, cells)
        kept = baseline.kept(bench, found, kits.corner(corner).vdd, points)
        rows += baseline.as_baseline(bench, corner, method, kept)
    return rows, absent


def drift_comparison(kit, store=BASELINE, corners=None):
    """This build against the stored baseline: the report's content."""
    from . import baseline, report

    scope = baseline.read_scope(scope_path())
    if corners is not None:
        scope = [entry for entry in scope if entry["corner"] in corners]
    needed = {(entry["bench"], entry["corner"], entry["method"]) for entry in scope}
    old = baseline.read_store(store, needed)
    if corners is not None:
        old = [row for row in old if row["corner"] in corners]
    new, absent = run_rows(kit, scope)

    def vdd_of(corner):
        return kits.corner(corner).vdd

    outcomes = baseline.compare(old, new, scope, vdd_of)
    content = report.summary(outcomes, baseline.method_differences(new, vdd_of=vdd_of), scope, store)
    content["results_not_written"] = absent
    return content


def print_drift(content, out=None, limit=20):
    """The per-pin summary of a comparison: each moved pin with its largest move, the largest move
    of each cell, the missing and extra rows, and the steady pins on one line."""
    from . import report

    out = out or sys.stdout
    counts = content["counts"]
    print(f"drift against {content['baseline']}: " + ", ".join(
        f"{counts.get(status, 0)} {status}" for status in ("steady", "moved", "missing", "extra", "recorded",
                                                          "not compared")), file=out)
    by_pin = {}
    for row in content["moved"]:
        ratio = math.inf if row["over_threshold"] == "state" else row["over_threshold"]
        best = by_pin.get((row["cell"], row["pin"]))
        if best is None or ratio > best[0]:
            by_pin[row["cell"], row["pin"]] = (ratio, row, (best[2] if best else 0) + 1)
        else:
            by_pin[row["cell"], row["pin"]] = (best[0], best[1], best[2] + 1)
    for (cell, pin), (ratio, row, count) in sorted(by_pin.items()):
        change = "" if row.get("change_pct") is None else f" ({row['change_pct']:+.2f}%)"
        size = "a change of state" if ratio == math.inf else f"{ratio:.1f} times its threshold"
        print(f"moved: {report.short(cell)} {report.pin_label(pin)}: {count} rows; largest {row['bench']} {row['quantity']} "
              f"{row['edge']} at {row['corner']}-{row['method']}, {row['old']} to {row['new']}{change}, {size}",
              file=out)
    for cell in sorted({cell for cell, _ in by_pin}):
        ratio, row = report.largest_in_cell(content, cell)
        size = "over" if ratio > 10 else "at most"
        print(f"largest move in {report.short(cell)}: {report.pin_label(row['pin'])} {row['quantity']}, {size} ten times its "
              f"threshold ({'a change of state' if ratio == math.inf else f'{ratio:.1f}'}; {row['edge']} at "
              f"{row['corner']}-{row['method']})", file=out)
    errors = content["missing_or_extra"]
    for row in errors[:limit]:
        print(f"{row['status']}: {row['bench']} {row['corner']}-{row['method']} {report.short(row['cell'])} "
              f"{report.pin_label(row['pin'])} {row['quantity']} {row['edge']} {row['conditions']}: {row['reason']}",
              file=out)
    if len(errors) > limit:
        print(f"... and {len(errors) - limit} more missing or extra rows (build/report/drift.md)", file=out)
    for path in content.get("results_not_written", []):
        print(f"missing: {path} was not written, though the build's scope names it", file=out)
    steady = {}
    for cell, pin in content["steady_pins"]:
        steady.setdefault(report.short(cell), []).append(report.pin_label(pin))
    print("steady: " + ("; ".join(f"{cell} {' '.join(pins)}" for cell, pins in steady.items()) or "no pin"),
          file=out)
    print(f"pins moved: {content['pins_moved']}", file=out)


def do_compare(kit, store, folder):
    """uxmal-drift compare: the report, the summary, and 1 where a row moved or is missing or extra."""
    from . import report

    start = time.monotonic()
    content = drift_comparison(kit, store)
    paths = report.write(content, folder)
    print_drift(content)
    print(f"report: {' '.join(str(path) for path in paths)} ({time.monotonic() - start:.1f} s)")
    return bool(content["moved"] or content["missing_or_extra"] or content["results_not_written"])


def bench_drift(kit, corners):
    """Signoff bench drift: this build against the baseline at the given corners (signoff runs
    it once for all three), both methods. It prints pins_moved and exits 0 whenever it could
    compare (review D2); a missing or extra row, or a file it cannot read, is an error."""
    from . import baseline

    scope = baseline.read_scope(scope_path())
    for corner, method in itertools.product(corners, kits.METHODS):
        built = {entry["cell"] for entry in scope if (entry["bench"], entry["corner"], entry["method"], entry["pins"]) ==
                 ("pincap", corner, method, "*")}
        lacking = [kits.short_name(cell) for cell in kits.CELLS if cell not in built]
        if lacking:
            raise DriftError(f"the build holds no pin capacitance of {', '.join(lacking)} at {corner}-{method}: "
                             f"the bench compares every cell with both methods")
    content = drift_comparison(kit, BASELINE, corners=corners)
    print_drift(content)
    where = " ".join(corners)
    errors = len(content["missing_or_extra"]) + len(content["results_not_written"])
    if errors:
        raise DriftError(f"{errors} rows or files missing or extra at {where}: the comparison is not complete")
    if not content["counts"].get("steady", 0) + content["counts"].get("moved", 0):
        raise DriftError(f"no row compared at {where}: the build's scope holds nothing the baseline has")
    print(f"pins_moved = {content['pins_moved']}")


# The whole matrix that make baseline needs: every cell of a bench at every corner and method
def matrix_scope():
    from . import baseline

    combinational = [cell for cell in kits.CELLS if cell not in logic.SEQUENTIAL]
    return (baseline.scope_of({"pincap", "vivo", "firststage"}, kits.CELLS, kits.CORNERS, kits.METHODS)
            + baseline.scope_of({"timing", "write"}, combinational, kits.CORNERS, kits.METHODS)
            + baseline.scope_of({"ring"}, ["ring"], kits.CORNERS, kits.METHODS))


# Each bench's failed-job file beside its results, with its header; the write rule's rows come of
# the timing jobs, so their failures stand in timing_failed.csv
JOB_FAILED_FIELDS = ("cell", "reason")
FAILED_FILES = {"pincap": ("pincap_failed.csv", PINCAP_FAILED_FIELDS), "vivo": ("vivo_failed.csv", VIVO_FAILED_FIELDS),
                "firststage": ("firststage_failed.csv", JOB_FAILED_FIELDS),
                "timing": ("timing_failed.csv", TIMING_FAILED_FIELDS), "ring": ("ring_failed.csv", JOB_FAILED_FIELDS)}
FAILED_BY = {"write": "timing"}


def job_label(bench, cell, pin="-", sense="-"):
    """A job in words: nand3_1 of timing with its pin and sense where it has them, the ring alone."""
    return " ".join([bench] + [kits.short_name(name) for name in (cell, pin, sense) if name not in ("-", bench)])


def job_problems(scope):
    """The failed or missing jobs of a scope, in words, and the (bench, corner, method, cell)
    entries whose tables were all left out for a committed grid that misses."""
    problems, left_out, read = [], set(), {}
    for bench, corner, method in sorted({(entry["bench"], entry["corner"], entry["method"]) for entry in scope}):
        owner = FAILED_BY.get(bench, bench)
        name, fields = FAILED_FILES[owner]
        path = results_dir(corner, method) / name
        if path in read:
            rows = read[path]
        elif not path.is_file():
            problems.append(f"{owner} at {corner}-{method} never ended ({path} not found)")
            rows = read[path] = []
        else:
            rows = read[path] = _raw_rows(path, fields)
            problems += [f"{job_label(owner, row['cell'], row.get('pin', '-'), row.get('sense', '-'))} at "
                         f"{corner}-{method}: {row['reason']}" for row in rows if not row["reason"].startswith("left out:")]
        left_out |= {(bench, corner, method, row["cell"]) for row in rows if row["reason"].startswith("left out:")}
    return problems, left_out


def do_baseline(kit, store, benches=None):
    """make baseline: baseline/ rewritten from the whole matrix of the last make drift. With
    benches, only their files are rewritten, each bench from its own whole matrix, and every
    other file is left as it is."""
    from . import baseline

    whole = benches is None
    benches = sorted(set(benches or result_files()))
    named = f" of {' '.join(benches)}" if not whole else ""
    scope = [entry for entry in baseline.read_scope(scope_path()) if entry["bench"] in benches]
    have = {tuple(entry[name] for name in baseline.SCOPE_FIELDS) for entry in scope}
    lacking = [entry for entry in matrix_scope()
               if entry["bench"] in benches and tuple(entry[name] for name in baseline.SCOPE_FIELDS) not in have]
    if lacking:
        first = lacking[0]
        raise DriftError(f"make baseline needs the whole matrix{named} of make drift; the build's scope lacks "
                         f"{len(lacking)} entries, the first {job_label(first['bench'], first['cell'])} at "
                         f"{first['corner']}-{first['method']}")
    problems, left_out = job_problems(scope)
    if problems:
        more = f", and {len(problems) - 5} more" if len(problems) > 5 else ""
        raise DriftError(f"make baseline needs a build with no failed or missing job, and {len(problems)} failed or "
                         f"never ended: {'; '.join(problems[:5])}{more}")
    rows, absent = run_rows(kit, scope)
    if absent:
        raise DriftError(f"results not written: {', '.join(absent)}")
    built = {(row["bench"], row["corner"], row["method"], row["cell"]) for row in rows}
    empty = [entry for entry in scope if (entry["bench"], entry["corner"], entry["method"], entry["cell"]) not in
             built | left_out]
    if empty:
        first = empty[0]
        raise DriftError(f"make baseline needs a build with no failed or missing job, and {len(empty)} left no rows "
                         f"and no failure, the first {job_label(first['bench'], first['cell'])} at "
                         f"{first['corner']}-{first['method']} "
                         f"({results_dir(first['corner'], first['method']) / result_files()[first['bench']][0]})")
    groups = {}
    for row in rows:
        groups.setdefault((row["bench"], row["corner"], row["method"]), []).append(row)
    written = set()
    for (bench, corner, method), found in sorted(groups.items()):
        path = baseline.write(baseline.store_path(store, bench, corner, method), found, one_bench=not whole)
        written.add(path.resolve())
        print(f"baseline: {path}, {len(found)} rows, {path.stat().st_size} bytes")
    for path in sorted(Path(store).glob(f"*-*/*{baseline.SUFFIX}")):
        if path.resolve() not in written and (whole or path.name[:-len(baseline.SUFFIX)] in benches):
            path.unlink()
            print(f"baseline: {path} removed, no such bench, corner and method in the build")
    total = sum(path.stat().st_size for path in Path(store).glob(f"*-*/*{baseline.SUFFIX}"))
    print(f"baseline: {len(written)} files{named}, {len(rows)} rows, {total} bytes in {store}" if named else
          f"baseline: {len(written)} files, {len(rows)} rows, {total} bytes")


# Command line

# Commands that take one or both methods; the methods are built one after the other
BUILT_BY_METHOD = ("pincap", "lib", "vivo", "firststage", "timing")


def timed(label, work):
    """Run work() and print its wall time, so that make drift gives the trap and gear halves."""
    start = time.monotonic()
    try:
        return work()
    finally:
        print(f"{label}: {time.monotonic() - start:.0f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="uxmal-drift")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=None, help="worker count (default: cores)")
    parser.add_argument("--spice-options", default=None,
                        help='ngspice options added to every bench deck, such as "reltol=1e-4"')
    commands = parser.add_subparsers(dest="command", required=True)

    for name in ("extract", "pincap", "liberty", "lib", "table", "grids", "vivo", "vivo-table", "firststage",
                 "timing", "timing-table", "timing-grids", "timing-write"):
        command = commands.add_parser(name)
        command.add_argument("--cells", nargs="+", default=kits.CELLS)
        command.add_argument("--corners", nargs="+", default=list(kits.CORNERS))
        if name in BUILT_BY_METHOD:
            command.add_argument("--method", nargs="+", default=["trap"], choices=kits.METHODS,
                                 help="one or both integration methods, built one after the other")
        else:
            command.add_argument("--method", default="trap", choices=kits.METHODS)
        if name == "vivo":
            command.add_argument("--sample", type=Path, help="build only the cells and corners of this sample file")
        if name == "timing-table":
            command.add_argument("--sample", type=Path,
                                 help="print only the whole cells and the corners of this sample file")
        if name == "timing":
            command.add_argument("--timing-library-only", action="store_true",
                                 help="write build/lib/timing/ only, not the written library")
            command.add_argument("--sample", type=Path,
                                 help="build only the whole cells, arcs and corners of this sample file")
        if name in ("table", "vivo-table", "timing-table"):
            command.add_argument("--rst", action="store_true", help="print RST tables for doc/results.rst")
    miller = commands.add_parser("miller", help="our Miller parts against the kit's ccsn_first_stage (ss, ff)")
    miller.add_argument("--corners", nargs="+", default=["ss", "ff"])
    miller.add_argument("--method", default="trap", choices=kits.METHODS)
    miller.add_argument("--cells", nargs="+", default=kits.CELLS)
    kitvivo = commands.add_parser("kitvivo", help="our VIVO deck at the kit's propagated noise points (ss, ff)")
    kitvivo.add_argument("--corners", nargs="+", default=["ss", "ff"])
    kitvivo.add_argument("--cells", nargs="+", default=kits.CELLS)
    kitvivo.add_argument("--rst", action="store_true", help="print RST tables for doc/results.rst")
    kit_command = commands.add_parser("kit", help="the kit comparisons, tables under build/report/, summaries printed")
    kit_command.add_argument("--corners", nargs="+", default=list(kits.CORNERS))
    kit_command.add_argument("--cells", nargs="+", default=kits.CELLS)
    kitdc = commands.add_parser("kitdc", help="our first-stage DC tables against the kit's dc_current (ss, ff)")
    kitdc.add_argument("--corners", nargs="+", default=["ss", "ff"])
    kitdc.add_argument("--method", default="trap", choices=kits.METHODS)
    kitdc.add_argument("--cells", nargs="+", default=kits.CELLS)
    kitdc.add_argument("--rst", action="store_true", help="print RST tables for doc/results.rst")
    ring_command = commands.add_parser("ring", help="the ring oscillator's period in ngspice and from OpenSTA")
    ring_command.add_argument("--corners", nargs="+", default=list(kits.CORNERS))
    ring_command.add_argument("--method", nargs="+", default=["trap"], choices=kits.METHODS)
    ring_command.set_defaults(cells=None)
    driver_command = commands.add_parser("driver-waveform", help="print the driver waveform's points")
    driver_command.set_defaults(cells=None)
    path_command = commands.add_parser("path", help="fanout-of-4 chains: OpenSTA on the written library against ngspice")
    path_command.add_argument("--corners", nargs="+", default=list(kits.CORNERS))
    path_command.add_argument("--method", default="trap", choices=kits.METHODS)
    path_command.add_argument("--every-group", action="store_true",
                              help="time build/lib/timing/, with the cells the written library leaves out")
    path_command.set_defaults(cells=None)
    ring_files = commands.add_parser("ring-files", help="write ring/ring_open.v and ring/ring.spef")
    ring_files.set_defaults(cells=None)
    map_command = commands.add_parser("map", help="map a design onto our written libraries with Yosys, time it with OpenSTA")
    map_command.add_argument("--corners", nargs="+", default=list(kits.CORNERS))
    map_command.add_argument("--lib-dir", type=Path, default=Path("lib"))
    map_command.add_argument("--design", type=Path, default=MAP_DESIGN)
    map_command.add_argument("--top", default="uxmal_map")
    map_command.add_argument("--clock", default="clk")
    map_command.set_defaults(cells=None)
    compare = commands.add_parser("compare", help="this build against baseline/, into build/report/")
    compare.add_argument("--baseline", type=Path, default=BASELINE)
    compare.add_argument("--report", type=Path, default=None, help="default: build/report")
    compare.set_defaults(cells=None)
    baseline_command = commands.add_parser("baseline", help="rewrite baseline/ from the whole matrix of make drift")
    baseline_command.add_argument("--baseline", type=Path, default=BASELINE)
    baseline_command.add_argument("--bench", nargs="+", choices=sorted(result_files()),
                                  help="rewrite only these benches' files, each from its whole matrix")
    baseline_command.set_defaults(cells=None)
    bench = commands.add_parser("bench")
    bench.add_argument("name", choices=["pincap", "vivo", "victim", "ring", "path", "drift"])
    bench.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    bench.add_argument("--method", default="trap", choices=kits.METHODS)
    bench.add_argument("--cells", nargs="+", help="the cells to judge; bench vivo needs them named")

    args = parser.parse_args(argv)
    try:
        # the run's ngspice options go down to every deck as an argument; nothing keeps them
        options = spice_options(args.spice_options)
        kit = kits.Kit(args.kit)
        if args.cells is None and args.command == "bench" and args.name == "vivo":
            raise DriftError("bench vivo judges the cells it is given: name them with --cells")
        cells = [kits.full_name(cell) for cell in args.cells or kits.CELLS]
        unknown = [cell for cell in cells if cell not in kits.CELLS]
        if unknown:
            raise DriftError(f"{', '.join(unknown)} is not a cell of the bench")
        if args.command == "miller":
            from . import kitnoise

            for corner in args.corners:
                rows = pincap.read_csv(results_dir(corner, args.method) / "pincap.csv")
                rows = [row for row in rows if row["cell"] in cells]
                comparison = kitnoise.miller_comparison(kit, corner, rows)
                kitnoise.print_rst(comparison, f"{corner} ({kits.corner(corner).liberty}_ccsnoise, {args.method})")
            return 0
        if args.command == "kitvivo":
            do_kitvivo(kit, cells, args.corners, args.jobs, options=options)
            return 0
        if args.command == "kit":
            for corner in args.corners:
                kits.corner(corner)
            do_kit(kit, cells, args.corners, args.jobs, options)
            return 0
        if args.command == "kitdc":
            do_kitdc(kit, cells, args.corners, args.method, args.rst)
            return 0
        if args.command == "ring":
            for corner in args.corners:
                kits.corner(corner)
            failed = False
            for method in args.method:
                failed |= bool(timed(f"ring {method}", lambda: do_ring(kit, args.corners, method, args.jobs, options)))
            return 1 if failed else 0
        if args.command == "driver-waveform":
            do_driver_waveform(kit)
            return 0
        if args.command == "path":
            for corner in args.corners:
                kits.corner(corner)
            return 1 if do_path(kit, args.corners, args.method, options, args.every_group) else 0
        if args.command == "ring-files":
            for path in write_ring_files():
                print(f"ring-files: {path}")
            return 0
        if args.command == "map":
            for corner in args.corners:
                kits.corner(corner)
            return 1 if do_map(args.corners, args.lib_dir, args.design, args.top, args.clock) else 0
        if args.command == "compare":
            return 1 if do_compare(kit, args.baseline, args.report or report_dir()) else 0
        if args.command == "baseline":
            do_baseline(kit, args.baseline, args.bench)
            return 0
        if args.command == "bench" and args.name == "drift":
            corners = [args.corner] if args.corner else list(kits.CORNERS)
            for corner in corners:
                kits.corner(corner)
            bench_drift(kit, corners)
            return 0
        if args.command == "bench":
            if not args.corner:
                raise DriftError("no corner given (--corner or SIGNOFF_CORNER)")
            kits.corner(args.corner)
            if args.name == "vivo":
                bench_vivo(kit, args.corner, args.method, cells, args.jobs, options=options)
            elif args.name == "victim":
                bench_victim(kit, args.corner, args.method, cells, args.jobs, options)
            elif args.name == "ring":
                bench_ring(kit, args.corner, args.method, options)
            elif args.name == "path":
                bench_path(kit, args.corner, args.method, options)
            else:
                bench_pincap(kit, args.corner, args.method, cells)
            return 0
        for corner in args.corners:
            kits.corner(corner)

        failed = False
        start = time.monotonic()
        if args.command in ("extract", "lib"):
            cells, failures = do_extract(kit, cells, args.jobs)
            failed |= bool(failures)
        if args.command in ("pincap", "lib"):
            failed |= bool(do_pincap(kit, cells, args.corners, args.method, args.jobs, options))
        if args.command == "liberty":
            do_liberty(kit, args.corners, args.method)
        if args.command == "lib" and "trap" in args.method:
            do_liberty(kit, args.corners, "trap")
        if args.command == "table":
            for corner in args.corners:
                comparison = kit_comparison(kit, corner, args.method, cells)
                if args.rst:
                    print_rst(comparison, f"{corner} ({kits.corner(corner).liberty}, {args.method})")
                    continue
                print(f"\n{corner}-{args.method}")
                print_comparison(comparison)
                print(f"kit_median_error_pct = {median_error(comparison):.3f}")
            if not args.rst:
                sources = [str(results_dir(corner, args.method) / "pincap.csv") for corner in args.corners]
                print(f"\npin table printed from {' '.join(sources)}")
        if args.command == "vivo":
            corners = args.corners
            if args.sample is not None:
                cells, corners = read_sample(args.sample)
            for method in args.method:
                failed |= bool(timed(f"vivo {method}",
                                     lambda: do_vivo(kit, cells, corners, method, args.jobs, options)))
        if args.command == "vivo-table":
            for corner in args.corners:
                print_vivo_summary(vivo_summary(corner, args.method, cells), f"{corner} ({args.method})", args.rst)
            print_vivo_cost(args.corners, args.method)
        if args.command == "grids":
            failed |= bool(do_grids(kit, cells, args.corners, args.jobs, options))
        if args.command == "firststage":
            for method in args.method:
                failed |= bool(timed(f"firststage {method}",
                                     lambda: do_firststage(kit, cells, args.corners, method, args.jobs, options)))
        if args.command == "timing":
            corners, partial = args.corners, {}
            if args.sample is not None:
                cells, partial, corners = read_timing_sample(args.sample)
            for method in args.method:
                failed |= bool(timed(f"timing {method}", lambda: do_timing(
                    kit, cells, corners, method, args.jobs, with_written=not args.timing_library_only,
                    partial=partial, options=options)))
        if args.command == "timing-write":
            do_timing_write(args.corners)
        if args.command == "timing-grids":
            failed |= bool(do_timing_grids(kit, cells, args.corners, args.jobs, options))
        if args.command == "timing-table":
            if args.sample is not None:
                cells, _, corners = read_timing_sample(args.sample)
                print_timing_table(kit, corners, args.method, args.rst, cells)
            else:
                print_timing_table(kit, args.corners, args.method, args.rst)
        if args.command == "lib":
            print(f"make lib: {time.monotonic() - start:.0f} s")
        return 1 if failed else 0
    except DriftError as error:
        print(f"uxmal-drift: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
