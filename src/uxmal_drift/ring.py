"""Ring oscillator: the period of a ring of our cells in ngspice, and as OpenSTA predicts it
from our Liberty and a SPEF of the ring's wires.

The ring is nand3_1 (A; B starts the ring, C high), a221oi_1 (A1), mux2i_2 (A0, S low),
clkinv_8, nand3_1 (A) and ebufn_4 (A, TE_B low): five inversions, each stage driving the next
through a wire of 2 fF. The opened ring (ring/ring_open.v) drives stage 1 from the port `in`
and loads the last stage with pin A of a seventh nand3_1.
"""

import math
import os
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import DriftError, cells, spice, tools, waveform

NAND3 = "sky130_fd_sc_hd__nand3_1"
A221OI = "sky130_fd_sc_hd__a221oi_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
EBUFN = "sky130_fd_sc_hd__ebufn_4"


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    fixed: tuple  # side inputs fixed by the ring, (pin, level); "start" is the ring's start signal


STAGES = (
    Stage("u1", NAND3, "A", "Y", (("B", "start"), ("C", 1))),
    Stage("u2", A221OI, "A1", "Y", ()),
    Stage("u3", MUX2I, "A0", "Y", (("S", 0),)),
    Stage("u4", CLKINV, "A", "Y", ()),
    Stage("u5", NAND3, "A", "Y", (("B", 1), ("C", 1))),
    Stage("u6", EBUFN, "A", "Z", (("TE_B", 0),)),
)
# the real load of the last stage in the opened ring
LOAD_STAGE = Stage("u7", NAND3, "A", "Y", (("B", 1), ("C", 1)))
# stages whose other side inputs take the slowest state of their arc at the corner
STATE_STAGES = {"u2": (A221OI, "A1"), "u3": (MUX2I, "A0")}

WIRE_CAP = 2e-15
WIRE_RES = 1e-3
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# ngspice: the ring starts when B of u1 rises; fixed length and step count
START = 200e-12
START_RAMP = 20e-12
STOP = 40e-9
STEPS = 40000
FIRST_CYCLE, LAST_CYCLE = 3, 8

SLEW_ITERATIONS = 3
FIRST_SLEW = 50e-12
PERIOD_LIMIT_PCT = 10.0
SDF_TOLERANCE = 0.1e-12


def net(index):
    return f"n{index}"


# Side states

def slowest_states(rows, cell, pin):
    """The side state that the arc's cell_rise carries at most entries, and that of cell_fall,
    from timing.csv rows; ties go to the first name in sorted order."""
    counts = {"cell_rise": {}, "cell_fall": {}}
    for row in rows:
        if row["cell"] != cell or row["quantity"] not in counts:
            continue
        where = dict(part.split("=", 1) for part in row["conditions"].split(";"))
        if where.get("related_pin") != pin:
            continue
        state = where.get("state")
        if not state:
            raise DriftError(f"{cell} {pin} {row['quantity']}: a timing row without its state")
        counts[row["quantity"]][state] = counts[row["quantity"]].get(state, 0) + 1
    picked = {}
    for quantity, found in counts.items():
        if not found:
            raise DriftError(f"{cell} {pin}: no {quantity} rows in timing.csv")
        picked[quantity] = min(found, key=lambda state: (-found[state], state))
    return picked["cell_rise"], picked["cell_fall"]


def parse_state(text, names):
    """{pin: level} of a state name such as A21B11B20C10, pins taken longest first."""
    state, rest = {}, text
    ordered = sorted(names, key=len, reverse=True)
    while rest:
        for name in ordered:
            if rest.startswith(name) and len(rest) > len(name) and rest[len(name)] in "01":
                state[name] = int(rest[len(name)])
                rest = rest[len(name) + 1:]
                break
        else:
            raise DriftError(f"state {text!r} is not pin names with levels")
    return state


def side_inputs(stage, state):
    """{pin: level or "start"} of a stage: its fixed inputs, then the state's for the others."""
    sides = dict(stage.fixed)
    for pin, level in state.items():
        if pin == stage.pin:
            continue
        if pin in sides and sides[pin] != level:
            raise DriftError(f"{stage.instance} {stage.cell}: the slowest state sets {pin} to {level}, where "
                             f"the ring holds it at {sides[pin]}")
        sides[pin] = level
    return sides


# The deck

def instance_line(name, subckt, stage, sides, input_net, output_net):
    nets = []
    for port in subckt.ports:
        if port in SUPPLIES:
            nets.append(SUPPLIES[port])
        elif port == stage.pin:
            nets.append(input_net)
        elif port == stage.output:
            nets.append(output_net)
        elif port in sides:
            level = sides[port]
            nets.append("start" if level == "start" else ("vdd" if level else "0"))
        else:
            raise DriftError(f"{stage.instance} {stage.cell}: port {port} has no net in the ring")
    return f"x{name} {' '.join(nets)} {subckt.name}"


def deck_text(template, subckts, sides, models, temp, vdd, method, includes, options=""):
    """The closed ring: stage k drives n<k>, stage 1's input is n6, a 2 fF capacitor on each net.
    options, the run's ngspice options (cells.spice_options), follow the method on the .option
    line; without them the line is the method alone."""
    instances = []
    for index, stage in enumerate(STAGES, start=1):
        input_net = net(len(STAGES)) if index == 1 else net(index - 1)
        instances.append(instance_line(stage.instance, subckts[stage.cell], stage, sides[stage.instance],
                                       input_net, net(index)))
    words = cells.spice_options(options)
    wires = [f"cw{index} {net(index)} 0 {spice.number(WIRE_CAP)}" for index in range(1, len(STAGES) + 1)]
    return spice.render(template, {
        "title": f"{len(STAGES)} stages, {method}",
        "models": models, "includes": "\n".join(f'.include "{path}"' for path in sorted(includes)),
        "temp": temp, "method": method, "options": f" {words}" if words else "", "vdd": spice.number(vdd),
        "start": spice.number(START), "start_end": spice.number(START + START_RAMP),
        "instances": "\n".join(instances), "wires": "\n".join(wires),
        "step": spice.number(STOP / STEPS), "stop": spice.number(STOP), "node": net(1),
    })


def period(times, values, vdd, label="ring"):
    """Mean period over cycles 3 to 8 of the rising 50% crossings: cycle k runs from the k-th
    crossing to the next. Fails, never gives a period, where there are too few crossings."""
    level = 0.5 * vdd
    crossings = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < level <= v1:
            crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    needed = LAST_CYCLE + 1
    if len(crossings) < needed:
        raise DriftError(f"{label} did not oscillate: {len(crossings)} rising crossings of {level:.4g} V, "
                         f"{needed} needed for cycles {FIRST_CYCLE} to {LAST_CYCLE}")
    cycles = [crossings[k] - crossings[k - 1] for k in range(FIRST_CYCLE, LAST_CYCLE + 1)]
    return statistics.fmean(cycles)


def simulate(template, subckts, sides, models, temp, vdd, method, includes, run_dir, options=""):
    """The ngspice period of the closed ring, in seconds."""
    deck = deck_text(template, subckts, sides, models, temp, vdd, method, includes, options)
    output = spice.run(deck, run_dir, name="ring")
    data = waveform.read_wrdata(Path(run_dir) / "ring.dat")
    column = net(1)
    if column not in data:
        raise DriftError(f"ring: {column} was not written (log {output.log})")
    return period(data["time"], data[column], vdd, f"ring at {run_dir}")


# The opened ring and its wires

def open_verilog(path, generator):
    """ring/ring_open.v: `in` drives stage 1; the last stage drives pin A of u7. Side inputs are
    ports, held by set_case_analysis in tcl/ring.tcl."""
    lines = [f"// Generated by {generator}. Do not edit.", "module ring_open (in, " +
             ", ".join(side_ports()) + ", out);", "  input in;"]
    lines += [f"  input {port};" for port in side_ports()]
    lines += ["  output out;"] + [f"  wire {net(index)};" for index in range(1, len(STAGES) + 1)]
    for index, stage in enumerate(STAGES + (LOAD_STAGE,), start=1):
        pins = {stage.pin: "in" if index == 1 else net(index - 1)}
        if stage is not LOAD_STAGE:
            pins[stage.output] = net(index)
        else:
            pins[stage.output] = "out"
        for pin in side_pins(stage):
            pins[pin] = f"{stage.instance}_{pin}"
        connections = ", ".join(f".{pin}({value})" for pin, value in pins.items())
        lines.append(f"  {stage.cell} {stage.instance} ({connections});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def side_pins(stage):
    from . import logic

    inputs = logic.FUNCTIONS[stage.cell].inputs
    return [pin for pin in inputs if pin != stage.pin]


def side_ports():
    return [f"{stage.instance}_{pin}" for stage in STAGES + (LOAD_STAGE,) for pin in side_pins(stage)]


def case_values(sides):
    """{port: 0 or 1} of the opened ring: stage 1's start signal is high, as in a running ring."""
    values = {}
    for stage in STAGES + (LOAD_STAGE,):
        for pin in side_pins(stage):
            level = sides[stage.instance][pin]
            values[f"{stage.instance}_{pin}"] = 1 if level == "start" else level
    return values


def spef(path, generator):
    """ring/ring.spef: each stage's output net with its 2 fF as a *CAP on the driver pin and a
    *RES of 1 mOhm to the load pin (review D1: without the *RES OpenSTA drops the capacitance)."""
    lines = ["*SPEF \"IEEE 1481-1998\"", "*DESIGN \"ring_open\"", "*DATE \"generated\"",
             f"*VENDOR \"{generator}\"", "*PROGRAM \"uxmal-drift\"", "*VERSION \"1\"",
             "*DESIGN_FLOW \"PIN_CAP NONE\"", "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    stages = STAGES + (LOAD_STAGE,)
    for index in range(1, len(STAGES) + 1):
        driver, load = stages[index - 1], stages[index]
        source, sink = f"{driver.instance}:{driver.output}", f"{load.instance}:{load.pin}"
        cap = WIRE_CAP * 1e12
        lines += [f"*D_NET {net(index)} {cap:.6g}", "*CONN", f"*I {source} O", f"*I {sink} I",
                  "*CAP", f"1 {source} {cap:.6g}", "*RES", f"1 {source} {sink} {WIRE_RES:.6g}", "*END", ""]
    # the ports' nets carry no wire, but are annotated too, so that no driver is left unannotated
    port_nets = [("in", "*P in I", "u1:A")] + [(port, f"*P {port} I", f"{port.split('_', 1)[0]}:{port.split('_', 1)[1]}")
                                               for port in side_ports()]
    port_nets.append(("out", "*I u7:Y O", "out"))
    for name, source_line, sink in port_nets:
        source = source_line.split()[1]
        sink_line = f"*P {sink} O" if sink == "out" else f"*I {sink} I"
        lines += [f"*D_NET {name} 0", "*CONN", source_line, sink_line, "*RES", f"1 {source} {sink} {WIRE_RES:.6g}",
                  "*END", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


# The prediction

def iterate_slews(measure, first=FIRST_SLEW, count=SLEW_ITERATIONS):
    """Laps of the opened ring with each lap's input transition set to the slew that arrives at
    the end of the other lap, a fixed count of passes.

    measure(rise_slew, fall_slew) times both laps with those input transitions and returns
    {"lap_rise": s, "lap_fall": s, "end_rise_slew": s, "end_fall_slew": s}: lap_rise is launched
    by a rising input and ends in a falling edge at u7/A, lap_fall the other. A rising edge at
    stage 1 is the end of lap_fall, so the input's rise transition is the end's rise slew.

    Returns the last pass's figures with the input transitions it was timed with, and under
    "passes" every pass's, in order, each with its input transitions.
    """
    rise, fall = first, first
    passes = []
    for _ in range(count):
        found = measure(rise, fall)
        passes.append(dict(found, input_rise_slew=rise, input_fall_slew=fall))
        rise, fall = found["end_rise_slew"], found["end_fall_slew"]
    return dict(passes[-1], passes=passes)


def error_pct(predicted, simulated):
    if not (simulated > 0 and math.isfinite(simulated) and math.isfinite(predicted)):
        raise DriftError(f"ring period error of {predicted} against {simulated} s")
    return 100.0 * abs(predicted - simulated) / simulated


def within_bound(error):
    return error <= PERIOD_LIMIT_PCT


LINE = re.compile(r"^uxmal (\S+) (\S+)$")


def read_sta(output, names, script="tcl/ring.tcl"):
    """{name: value} of the "uxmal NAME VALUE" lines of an OpenSTA script (tcl/ring.tcl, and
    tcl/path.tcl), and its warning lines; fails where the script did not finish or a value is
    missing or not a number."""
    values, warnings = {}, []
    finished = False
    for line in output.splitlines():
        text = line.strip()
        if text.startswith(("Warning", "Error")):
            warnings.append(text)
        if text == "uxmal done":
            finished = True
            continue
        match = LINE.match(text)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = match.group(2)
    if not finished:
        raise DriftError(f"OpenSTA stopped before the end of {script}")
    missing = [name for name in names if not isinstance(values.get(name), float)]
    if missing:
        raise DriftError(f"OpenSTA gave no number for {', '.join(missing)}")
    return values, warnings


def run_sta(script, environment, run_dir, log_name):
    log = Path(run_dir) / log_name
    result = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], run_dir, log,
                       f"ring {Path(run_dir).name}", dict(os.environ, **environment))
    if result.returncode != 0:
        raise DriftError(f"sta exited {result.returncode} (log {log})")
    return result.stdout + result.stderr


LAP_NAMES = ("lap_rise", "lap_fall", "end_rise_slew", "end_fall_slew")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
NET_HEADER = re.compile(r"^Net (\S+)$")
WIRE = re.compile(r"^Wire capacitance: ([^-\s]+)(?:-(\S+))?$")


def stage_nets():
    return [net(index) for index in range(1, len(STAGES) + 1)]


def annotation_faults(output, nets=None, wire_pf=WIRE_CAP * 1e12):
    """Faults of the SPEF's reading in tcl/ring.tcl's output: an unannotated or partly annotated
    driver, or a stage net whose wire capacitance is not the SPEF's. A report that is missing
    is a fault too."""
    nets = stage_nets() if nets is None else nets
    faults, counts, wires, current = [], {}, {}, None
    for line in output.splitlines():
        text = line.strip()
        match = ANNOTATION.match(text)
        if match:
            counts[match.group(2)] = int(match.group(1))
        match = NET_HEADER.match(text)
        if match:
            current = match.group(1)
        match = WIRE.match(text)
        if match and current is not None:
            wires[current] = (float(match.group(1)), float(match.group(2) or match.group(1)))
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            faults.append(f"no count of {kind} drivers in report_parasitic_annotation")
        elif counts[kind]:
            faults.append(f"{counts[kind]} {kind} drivers")
    for name in nets:
        if name not in wires:
            faults.append(f"no wire capacitance reported for {name}")
        elif any(abs(value - wire_pf) > 1e-9 for value in wires[name]):
            faults.append(f"{name} has wire capacitance {wires[name][0]:g}-{wires[name][1]:g} pF, the SPEF "
                          f"{wire_pf:g} pF")
    return faults


def sta_environment(liberty, netlist_path, cases, rise, fall, spef_path="", sdf_in="", sdf_out=""):
    return {"UXMAL_LIBERTY": str(Path(liberty).resolve()), "UXMAL_NETLIST": str(Path(netlist_path).resolve()),
            "UXMAL_CASES": " ".join(f"{port} {level}" for port, level in cases.items()),
            "UXMAL_RISE_SLEW": f"{rise * 1e9:.9g}", "UXMAL_FALL_SLEW": f"{fall * 1e9:.9g}",
            "UXMAL_NETS": " ".join(stage_nets()),
            "UXMAL_SPEF": str(Path(spef_path).resolve()) if spef_path else "",
            "UXMAL_SDF_IN": str(Path(sdf_in).resolve()) if sdf_in else "",
            "UXMAL_SDF_OUT": str(Path(sdf_out).resolve()) if sdf_out else ""}


def tcl_script():
    return spice.repo_root() / "tcl" / "ring.tcl"


@dataclass
class Prediction:
    """The laps of the last pass of the slew iteration, the input transitions that pass was timed
    with, and every pass's figures (iterate_slews)."""
    lap_rise: float
    lap_fall: float
    input_rise_slew: float
    input_fall_slew: float
    warnings: list
    passes: list = field(default_factory=list)

    @property
    def period(self):
        return self.lap_rise + self.lap_fall


def predict(liberty, netlist_path, spef_path, cases, run_dir, sdf_out="", strict=True):
    """The laps of the opened ring after the slew iteration, from OpenSTA with the SPEF. strict
    fails on any warning or annotation fault; otherwise they are kept in the result."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    seen = []
    passes = iter(range(1, SLEW_ITERATIONS + 1))

    def measure(rise, fall):
        log = f"sta_{next(passes)}.log"
        output = run_sta(tcl_script(), sta_environment(liberty, netlist_path, cases, rise, fall, spef_path,
                                                        sdf_out=sdf_out), run_dir, log)
        values, warnings = read_sta(output, LAP_NAMES)
        faults = warnings + annotation_faults(output)
        if strict and faults:
            raise DriftError(f"ring with {Path(liberty).name}: {'; '.join(faults)} (log {run_dir / log})")
        seen.extend(fault for fault in faults if fault not in seen)
        return {name: values[name] * 1e-9 for name in LAP_NAMES}

    found = iterate_slews(measure)
    return Prediction(found["lap_rise"], found["lap_fall"], found["input_rise_slew"], found["input_fall_slew"], seen,
                      found["passes"])


def replay_sdf(liberty, netlist_path, sdf_path, cases, prediction, run_dir):
    """The laps from a fresh OpenSTA that reads the Verilog, the Liberty and the SDF alone."""
    output = run_sta(tcl_script(), sta_environment(liberty, netlist_path, cases, prediction.input_rise_slew,
                                                   prediction.input_fall_slew, sdf_in=sdf_path),
                     run_dir, "sta_sdf.log")
    values, warnings = read_sta(output, LAP_NAMES)
    if warnings:
        raise DriftError(f"ring: OpenSTA warns on {sdf_path}: {'; '.join(warnings)}")
    return values["lap_rise"] * 1e-9, values["lap_fall"] * 1e-9


# ring.csv

LIBRARY_GROUP = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)')


def library_name(liberty):
    """The name in a Liberty's library group, as OpenSTA reports it: one for both methods, where
    the file's path is not (build/lib/timing/ and build/lib/timing/gear/)."""
    with Path(liberty).open() as handle:
        for line in handle:
            match = LIBRARY_GROUP.match(line)
            if match:
                return match.group(1)
    raise DriftError(f"{liberty}: no library group")


def z_share_pct(ours, z_zero):
    """The share of our predicted period that ebufn_4 Z's own capacitance adds, in percent."""
    return 100.0 * (ours.period - z_zero.period) / ours.period


def result_rows(simulated, ours, replayed, figures, states, left_out, libraries):
    """The rows of ring.csv. A row is keyed by what it measures and never by a path or a method,
    so that the trap and gear rows of a corner meet in the comparison: the predicted periods
    name the library that OpenSTA read by its library name (libraries: {"ours": name, "kit":
    name}). The slew iteration gives a row pair of each pass, the input transitions the pass
    was timed with and the slews that arrived at u7/A; the laps are the last pass's."""
    rows = []

    def add(quantity, value, unit, edge="-", conditions="-"):
        text = value if isinstance(value, str) else f"{value:.6g}"
        rows.append({"cell": "ring", "pin": "-", "quantity": quantity, "edge": edge, "conditions": conditions,
                     "value": text, "unit": unit})

    add("period_ngspice", simulated * 1e9, "ns", conditions=f"cycles={FIRST_CYCLE}-{LAST_CYCLE}")
    add("period_predicted", ours.period * 1e9, "ns", conditions=f"liberty={libraries['ours']}")
    add("period_error_pct", error_pct(ours.period, simulated), "%", conditions=f"limit={PERIOD_LIMIT_PCT:g}")
    add("lap", ours.lap_rise * 1e9, "ns", "rise", "launched_by=rising input")
    add("lap", ours.lap_fall * 1e9, "ns", "fall", "launched_by=falling input")
    for number, found in enumerate(ours.passes, start=1):
        for which in ("input", "end"):
            for edge in ("rise", "fall"):
                add(f"{which}_slew", found[f"{which}_{edge}_slew"] * 1e9, "ns", edge, f"pass={number}")
    add("period_predicted_sdf", sum(replayed) * 1e9, "ns", conditions="sdf=write_sdf -digits 6")
    kit_run = figures["kit"]
    add("period_predicted_kit", kit_run.period * 1e9, "ns", conditions=f"liberty={libraries['kit']}")
    add("period_error_kit_pct", error_pct(kit_run.period, simulated), "%",
        conditions=f"warnings={len(kit_run.warnings)}")
    add("z_capacitance_share_pct", z_share_pct(ours, figures["z_zero"]), "%",
        conditions="against=ebufn_4 Z capacitance at zero")
    for instance, (rise, fall) in sorted(states.items()):
        add("side_state", rise, "-", conditions=f"instance={instance};fall_state={fall}")
    add("left_out", " ".join(left_out) or "none", "-", conditions="by=committed write decision")
    return rows


def without_z_capacitance(liberty, path):
    """A copy of a Liberty with ebufn_4 Z's capacitances at zero (review D5)."""
    text = Path(liberty).read_text()
    start = text.find(f'cell ("{EBUFN}")')
    if start < 0:
        start = text.find(f"cell ({EBUFN})")
    if start < 0:
        raise DriftError(f"{liberty}: no cell {EBUFN}")
    pin = re.compile(r'pin \(\s*"?Z"?\s*\)\s*\{').search(text, start)
    if pin is None:
        raise DriftError(f"{liberty}: {EBUFN} has no pin Z")
    end = text.find("timing", pin.end())
    end = len(text) if end < 0 else end
    body, count = re.subn(r"(\b(?:rise_|fall_)?capacitance\s*:\s*)[0-9.eE+-]+", r"\g<1>0", text[pin.end():end])
    if count == 0:
        raise DriftError(f"{liberty}: {EBUFN} Z has no capacitance to set to zero")
    Path(path).write_text(text[:pin.end()] + body + text[end:])
    return Path(path)
