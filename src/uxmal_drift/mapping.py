"""Mapping a small design onto one of our written libraries with Yosys, and timing it with OpenSTA.

The check a library must pass (review T1): Yosys maps the design onto the library's cells,
never onto a dont_use cell or a cell of another library, and OpenSTA reads the netlist with the
library with no warning and finds a path to every endpoint. A cell mapped with no timing gives
OpenSTA no warning, only an endpoint with no path, so every endpoint is asked for its path.
"""

import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import DriftError, liberty, tools

ROOT = Path(__file__).resolve().parents[2]
YOSYS_DIR = ROOT / "yosys"
STA_SCRIPT = ROOT / "tcl" / "map_sta.tcl"
ABC_EXE = YOSYS_DIR / "abc_fresh.sh"

FLOP = "sky130_fd_sc_hd__sdfxtp_1"
FLOP_PINS = ((FLOP, "D"),)
THREE_STATE = "sky130_fd_sc_hd__ebufn_4"
NAND3 = "sky130_fd_sc_hd__nand3_1"

ENDPOINT = re.compile(r"^uxmal endpoint (\S+) (\S+)$")
ENDPOINT_COUNT = re.compile(r"^uxmal endpoints (\d+)$")
CELL_INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_$][\w$\\.]*)\s+(\\?\S+)\s*\($")


@dataclass
class Library:
    path: Path
    cells: dict  # name: {"dont_use": bool, "timing": bool}

    def usable(self, cell):
        return cell in self.cells and not self.cells[cell]["dont_use"]


@dataclass
class Mapping:
    library: Library
    cells: dict  # cell name: instance count in the mapped netlist
    endpoints: dict  # endpoint: slack in ns, or None where no path reaches it
    sta_warnings: list
    netlist: Path
    faults: list = field(default_factory=list)


def read_library(path):
    """The cells of one Liberty file, each with its dont_use flag and whether it has timing groups."""
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"library not found: {path}")
    library = liberty.parse(path.read_text(), str(path))
    cells = {}
    for cell in library.children("cell"):
        name = cell.names[0] if cell.names else None
        if not name:
            raise DriftError(f"{path}:{cell.line}: a cell without a name")
        timing = any(pin.children("timing") for pin in cell.children("pin"))
        cells[name] = {"dont_use": bool(cell.flag("dont_use")), "timing": timing}
    if not cells:
        raise DriftError(f"{path}: no cell")
    return Library(path, cells)


def abc_library(library, path):
    """Our library with the helper cells that only ABC sees added to it, at `path`: ABC's
    read_lib -m cannot merge a library without lu_table templates into one with them. The
    NAND2 helper goes in only where the library allows nand3_1, which it becomes."""
    helpers = [YOSYS_DIR / "abc_buffer.lib"]
    if library.usable(NAND3):
        helpers.append(YOSYS_DIR / "abc_nand2.lib")
    cells = []
    for helper in helpers:
        text = helper.read_text()
        start, end = text.find("    cell ("), text.rfind("}")
        if start < 0 or end < start:
            raise DriftError(f"{helper}: no cell group")
        cells.append(text[start:end].rstrip() + "\n")
    text = Path(library.path).read_text()
    end = text.rfind("}")
    if end < 0:
        raise DriftError(f"{library.path}: no closing brace")
    Path(path).write_text(text[:end] + "".join(cells) + "}\n")
    return Path(path)


def yosys_script(library, design, top, netlist, abc_liberty):
    """The Yosys script of map.ys for this library: the three-state map only where the library
    allows ebufn_4."""
    maps = [YOSYS_DIR / "map_flop.v"]
    if library.usable(THREE_STATE):
        maps.append(YOSYS_DIR / "map_tbuf.v")
    template = (YOSYS_DIR / "map.ys").read_text()
    return template.format(
        design=Path(design).resolve(), top=top, abc_liberty=Path(abc_liberty).resolve(),
        cell_maps="\n".join(f"techmap -map {path}" for path in maps),
        helper_map=YOSYS_DIR / "helper_map.v", mapped=Path(netlist).resolve(), abc_exe=ABC_EXE)


def _run(command, run_dir, log_name, job, environment=None):
    log = Path(run_dir) / log_name
    result = tools.run(command, run_dir, log, job, dict(os.environ, **(environment or {})))
    if result.returncode != 0:
        raise DriftError(f"{job}: {command[0]} exited {result.returncode} (log {log})")
    return result.stdout + result.stderr


def yosys_errors(run_dir, result):
    """The error lines of a failed Yosys run, from its log, with the run folder left out."""
    log = Path(run_dir) / "yosys.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    said = [line.strip() for line in (text + result.stdout + result.stderr).splitlines()
            if re.match(r"(ABC: )?(ERROR|Error|\*\* cmd error)|ABC: .*(cannot be used|Segmentation fault)",
                        line.strip())]
    said = list(dict.fromkeys(line.replace(str(run_dir), "<run>") for line in said))
    return "; ".join(said) or f"exit {result.returncode} with no error line (log {log})"


def netlist_cells(path):
    """{cell type: count} of the instances in a netlist that Yosys wrote with -noattr -noexpr."""
    counts = {}
    in_module = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["module"]:
            in_module = True
            continue
        if words[:1] == ["endmodule"]:
            in_module = False
            continue
        if not in_module or not words or words[0] in ("input", "output", "inout", "wire", "reg", "assign"):
            continue
        match = CELL_INSTANCE.match(line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def read_sta(output):
    """({endpoint: slack ns or None}, [warning lines]) of map_sta.tcl's output; fails where the
    script did not finish, a line is not understood, or an endpoint is missing."""
    lines = output.splitlines()
    if "uxmal done" not in (line.strip() for line in lines):
        raise DriftError("OpenSTA stopped before the end of map_sta.tcl")
    endpoints, count, warnings = {}, None, []
    for line in lines:
        text = line.strip()
        if text.startswith(("Warning", "Error")):
            warnings.append(text)
        match = ENDPOINT.match(text)
        if match:
            name, slack = match.groups()
            if slack == "none":
                endpoints[name] = None
            else:
                try:
                    endpoints[name] = float(slack)
                except ValueError:
                    raise DriftError(f"OpenSTA endpoint line not understood: {text!r}") from None
        elif text.startswith("uxmal endpoint "):
            raise DriftError(f"OpenSTA endpoint line not understood: {text!r}")
        match = ENDPOINT_COUNT.match(text)
        if match:
            count = int(match.group(1))
    if count is None or count != len(endpoints) or count == 0:
        raise DriftError(f"OpenSTA gave {len(endpoints)} endpoint lines for {count} endpoints")
    return endpoints, warnings


def judge(library, cells, endpoints, warnings, ours):
    """Faults of one mapping: a cell not of our library, a dont_use cell, an OpenSTA warning,
    an endpoint with no path."""
    faults = []
    for cell in sorted(cells):
        if cell not in ours or cell not in library.cells:
            faults.append(f"{cell} is not one of our cells")
        elif library.cells[cell]["dont_use"]:
            faults.append(f"{cell} is dont_use in {Path(library.path).name}")
    faults += [f"OpenSTA: {line}" for line in warnings]
    faults += [f"no path to {name}" for name, slack in sorted(endpoints.items()) if slack is None]
    return faults


def run(library_path, design, top, clock, run_dir, ours):
    """Map `design` onto the library at `library_path`, time it, and judge it."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    library = read_library(library_path)
    netlist = run_dir / "mapped.v"
    abc_liberty = abc_library(library, run_dir / "abc.lib")
    (run_dir / "map.ys").write_text(yosys_script(library, design, top, netlist, abc_liberty))
    # Yosys keeps a cache of converted libraries under TMPDIR: one in the run folder, so that no
    # earlier run's conversion is read
    (run_dir / "tmp").mkdir()
    yosys = tools.run(["yosys", "-q", "-l", "yosys.log", "map.ys"], run_dir, run_dir / "yosys.out",
                      f"map {Path(library_path).name}", dict(os.environ, TMPDIR=str(run_dir / "tmp")))
    if yosys.returncode != 0:
        # a library that Yosys cannot map onto is a fault of the library, with the words of Yosys
        # and ABC; a run stopped by its hang guard has raised above and is no such fault
        return Mapping(library, {}, {}, [], netlist, [f"Yosys could not map: {yosys_errors(run_dir, yosys)}"])
    if not netlist.is_file():
        raise DriftError(f"Yosys wrote no netlist (log {run_dir / 'yosys.log'})")
    cells = netlist_cells(netlist)
    if not cells:
        raise DriftError(f"{netlist}: no cell instance")
    environment = {"UXMAL_LIBERTY": str(Path(library_path).resolve()), "UXMAL_NETLIST": str(netlist),
                   "UXMAL_TOP": top, "UXMAL_CLOCK": clock,
                   "UXMAL_FLOP_PINS": " ".join(" ".join(pair) for pair in FLOP_PINS)}
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], run_dir, "sta.log",
                  f"map {Path(library_path).name}", environment)
    endpoints, warnings = read_sta(output)
    return Mapping(library, cells, endpoints, warnings, netlist, judge(library, cells, endpoints, warnings, ours))
