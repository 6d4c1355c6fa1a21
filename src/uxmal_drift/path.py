"""Whole timed paths: a fanout-of-4 chain of one written cell, timed by OpenSTA on the written
library against ngspice on the extracted cells.

Stage k of a chain takes its input on the next pin of the chain's cycle (A, B and C in turn, or one
pin throughout) and drives stage k+1 and three receivers of the same cell, one on each of the
chain's receiver pins (A, B and C for nand3_1), through a 2 fF wire. The last stage drives one more
receiver in place of a stage. Every receiver's output carries the middle point of the kit's load
index of the cell at the corner, and every input that is not switched is held at the level that
lets the output follow.
"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import DriftError, driver, logic, spice, timing, tools, waveform

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Chain:
    name: str  # the chain's name in reports and its run folder
    cell: str
    pins: tuple  # stage input pins in turn
    receivers: tuple  # the pins of the three receivers on each stage net
    held: tuple  # (pin, level) of the inputs that are never switched
    output: str


NAND3_HELD = (("A", 1), ("B", 1), ("C", 1))
# nand3_1 is chained with its pins in turn and on each pin alone: a chain in turn averages the
# pins, and the stages driven on A were timed furthest from ngspice with straight-ramp tables
# (doc/results.rst, run 95)
CHAINS = (
    Chain("nand3_1", "sky130_fd_sc_hd__nand3_1", ("A", "B", "C"), ("A", "B", "C"), NAND3_HELD, "Y"),
    Chain("nand3_1_A", "sky130_fd_sc_hd__nand3_1", ("A",), ("A", "B", "C"), NAND3_HELD, "Y"),
    Chain("nand3_1_B", "sky130_fd_sc_hd__nand3_1", ("B",), ("A", "B", "C"), NAND3_HELD, "Y"),
    Chain("nand3_1_C", "sky130_fd_sc_hd__nand3_1", ("C",), ("A", "B", "C"), NAND3_HELD, "Y"),
    Chain("clkinv_8", "sky130_fd_sc_hd__clkinv_8", ("A",), ("A", "A", "A"), (), "Y"),
)

STAGES = 15
# every path length from 9 to 15 stages, so that paths end on both output edges: the stages of
# a chain alternate between an output fall and an output rise, whose errors differ
MEASURED = tuple(range(9, STAGES + 1))
FANOUT = 4
WIRE_CAP = 2e-15
# the middle of the kit's tt and ff input-transition index, at every corner
INPUT_SLEW = 0.1224745e-9
LIMIT_PCT = 10.0

# ngspice: the input rises at START and falls once the rising edge has crossed the chain; each
# window is twice OpenSTA's delay of the longest path plus 2 ns, and the end of each window must
# have settled within 2% of VDD. Steps of 4 ps move the delays of the clkinv_8 chain at tt by
# 0.14 ps at most against 1 ps steps, in half the run time (79 s against 156 s).
START = 100e-12
WINDOW_FACTOR = 2.0
WINDOW_EXTRA = 2e-9
MAX_STEP = 4e-12
SETTLED = 0.02


def chain_of(name):
    for chain in CHAINS:
        if chain.name == name:
            return chain
    raise DriftError(f"no timed-path chain is named {name}")


def stage_pin(chain, stage):
    """Input pin of stage k (1-based), and of the end receiver as stage STAGES + 1."""
    return chain.pins[(stage - 1) % len(chain.pins)]


def stage_net(stage):
    return "in" if stage == 0 else f"n{stage}"


def receiver_pins(chain):
    if len(chain.receivers) != FANOUT - 1:
        raise DriftError(f"chain {chain.name} has {len(chain.receivers)} receivers a stage, "
                         f"where a fanout of {FANOUT} needs {FANOUT - 1}")
    return list(chain.receivers)


def instances(chain, stages=STAGES):
    """(name, pin, input net, output net, is a stage) of every cell of the chain, stages first."""
    found = []
    for stage in range(1, stages + 1):
        found.append((f"s{stage}", stage_pin(chain, stage), stage_net(stage - 1), stage_net(stage), True))
    for stage in range(1, stages + 1):
        for index, pin in enumerate(receiver_pins(chain), start=1):
            found.append((f"r{stage}_{index}", pin, stage_net(stage), f"o{stage}_{index}", False))
    found.append(("e", stage_pin(chain, stages + 1), stage_net(stages), "o_end", False))
    return found


def output_edge(stages, input_edge):
    """Edge at stage k's output for an input edge; every chained cell inverts."""
    if stages % 2:
        return "fall" if input_edge == "rise" else "rise"
    return input_edge


# ngspice

def spice_line(name, subckt, chain, pin, input_net, output_net):
    held = dict(chain.held)
    nets = []
    for port in subckt.ports:
        if port in SUPPLIES:
            nets.append(SUPPLIES[port])
        elif port == pin:
            nets.append(input_net)
        elif port == chain.output:
            nets.append(output_net)
        elif port in held:
            nets.append("vdd" if held[port] else "0")
        else:
            raise DriftError(f"chain {chain.name} {name}: port {port} has no net in the chain")
    return f"x{name} {' '.join(nets)} {subckt.name}"


def edges(window, slew, thresholds, shape):
    """(input edge, begin, end) of the rising and the falling input edge, each of the given shape
    (driver.shape_of the chained cell: the edge that its pins declare)."""
    fall_start = START + driver.duration(slew, thresholds, "rise", shape) + window
    return [("rise", START, fall_start),
            ("fall", fall_start, fall_start + driver.duration(slew, thresholds, "fall", shape) + window)]


def pwl(window, slew, thresholds, vdd, shape):
    (_, rise_start, fall_start), _ = edges(window, slew, thresholds, shape)
    points = [(0.0, 0.0)] + driver.edge_points(rise_start, slew, vdd, thresholds, "rise", shape)
    points += driver.edge_points(fall_start, slew, vdd, thresholds, "fall", shape)
    return " ".join(f"{spice.number(time)} {spice.number(level)}" for time, level in points)


def deck_text(chain, subckt, models, includes, temp, vdd, method, receiver_load, window, thresholds,
              shape, slew=INPUT_SLEW, stages=STAGES, measured=MEASURED, options=""):
    lines = [spice_line(name, subckt, chain, pin, input_net, output_net)
             for name, pin, input_net, output_net, _ in instances(chain, stages)]
    loads = [f"cw{stage} {stage_net(stage)} 0 {spice.number(WIRE_CAP)}" for stage in range(1, stages + 1)]
    loads += [f"cl_{output_net} {output_net} 0 {spice.number(receiver_load)}"
              for _, _, _, output_net, is_stage in instances(chain, stages) if not is_stage]
    stop = edges(window, slew, thresholds, shape)[-1][2]
    nodes = ["in"] + [stage_net(stage) for stage in measured]
    return spice.render(spice.repo_root() / "decks" / "path.sp", {
        "title": f"{chain.cell}, {stages} stages of fanout {FANOUT} on {', '.join(chain.pins)}",
        "models": models,
        "includes": "\n".join(f'.include "{path}"' for path in sorted(includes)), "temp": temp,
        "method": method, "options": f" {options}" if options else "", "vdd": spice.number(vdd),
        "pwl": pwl(window, slew, thresholds, vdd, shape), "instances": "\n".join(lines), "loads": "\n".join(loads),
        "step": spice.number(MAX_STEP), "stop": spice.number(stop),
        "nodes": " ".join(f"v({node})" for node in nodes),
    })


def simulated_delays(columns, chain, vdd, thresholds, window, shape, slew=INPUT_SLEW, measured=MEASURED):
    """{(stages, input edge): delay in s} from the input's threshold crossing to stage k's; the
    output must have left its rail and settled within 2% of VDD at the other by the window's end."""
    delays = {}
    for input_edge, begin, end in edges(window, slew, thresholds, shape):
        level = thresholds[f"input_{input_edge}"] / 100.0 * vdd
        start = timing.first_crossing(columns["time"], columns["in"], level, input_edge == "rise", begin, end)
        if start is None:
            raise DriftError(f"chain {chain.name}: the chain input has no {input_edge} crossing")
        for count in measured:
            node = stage_net(count)
            if node not in columns:
                raise DriftError(f"chain {chain.name}: {node} was not written")
            edge = output_edge(count, input_edge)
            final = vdd if edge == "rise" else 0.0
            settled = waveform.at(columns["time"], columns[node], end)
            if abs(settled - final) > SETTLED * vdd:
                raise DriftError(f"chain {chain.name}: stage {count} at {settled:.4f} V at the end of the {input_edge} "
                                 f"window, not within 2% of VDD of {final:g} V")
            level = thresholds[f"output_{edge}"] / 100.0 * vdd
            arrival = timing.first_crossing(columns["time"], columns[node], level, edge == "rise", begin, end)
            if arrival is None:
                raise DriftError(f"chain {chain.name}: stage {count} has no {edge} crossing")
            delays[count, input_edge] = arrival - start
    return delays


# OpenSTA

def verilog(chain, stages=STAGES):
    """The chain as a module path_chain: the port `in`, the port `high` for held inputs."""
    held = dict(chain.held)
    inputs = logic.FUNCTIONS[chain.cell].inputs
    ports = ["in"] + (["high"] if held else [])
    lines = [f"module path_chain ({', '.join(ports)});"] + [f"  input {port};" for port in ports]
    nets = [stage_net(stage) for stage in range(1, stages + 1)]
    nets += [output_net for _, _, _, output_net, is_stage in instances(chain, stages) if not is_stage]
    lines += [f"  wire {name};" for name in nets]
    for name, pin, input_net, output_net, _ in instances(chain, stages):
        pins = {pin: input_net, chain.output: output_net}
        for other in inputs:
            if other != pin:
                if other not in held or held[other] != 1:
                    raise DriftError(f"chain {chain.name}: input {other} is not held high")
                pins[other] = "high"
        connections = ", ".join(f".{key}({value})" for key, value in pins.items())
        lines.append(f"  {chain.cell} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_sta(output, measured=MEASURED):
    """{(stages, output edge): arrival in s} at each measured stage output, from the
    "uxmal NET_EDGE ns" lines of tcl/path.tcl; fails on a warning, a missing or garbled value or
    a script that stopped early."""
    from .ring import read_sta as read_lines

    names = {(count, edge): f"{stage_net(count)}_{edge}" for count in measured for edge in ("rise", "fall")}
    values, warnings = read_lines(output, list(names.values()), "tcl/path.tcl")
    if warnings:
        raise DriftError(f"OpenSTA warns: {'; '.join(warnings)}")
    arrivals = {}
    for key, name in names.items():
        if not math.isfinite(values[name]):
            raise DriftError(f"OpenSTA gave {values[name]} for {name}")
        arrivals[key] = values[name] * 1e-9
    return arrivals


def sta_delays(arrivals, measured=MEASURED):
    """{(stages, input edge): delay in s} from the arrivals, each stage inverting."""
    return {(count, input_edge): arrivals[count, output_edge(count, input_edge)]
            for count in measured for input_edge in ("rise", "fall")}


def predict(chain, liberty, receiver_load, run_dir, slew=INPUT_SLEW, stages=STAGES, measured=MEASURED):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist_path = run_dir / "path_chain.v"
    netlist_path.write_text(verilog(chain, stages))
    receivers = [output_net for _, _, _, output_net, is_stage in instances(chain, stages) if not is_stage]
    environment = dict(os.environ, UXMAL_LIBERTY=str(Path(liberty).resolve()),
                       UXMAL_NETLIST=str(netlist_path.resolve()), UXMAL_HELD="high" if chain.held else "",
                       UXMAL_SLEW=f"{slew * 1e9:.9g}",
                       UXMAL_WIRES=" ".join(stage_net(stage) for stage in range(1, stages + 1)),
                       UXMAL_WIRE_PF=f"{WIRE_CAP * 1e12:.9g}", UXMAL_RECEIVERS=" ".join(receivers),
                       UXMAL_RECEIVER_PF=f"{receiver_load * 1e12:.9g}",
                       UXMAL_ENDS=" ".join(stage_net(count) for count in measured))
    log = run_dir / "sta.log"
    result = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(spice.repo_root() / "tcl" / "path.tcl")],
                       run_dir, log, f"path {run_dir.name}", environment)
    if result.returncode != 0:
        raise DriftError(f"sta exited {result.returncode} (log {log})")
    try:
        return sta_delays(read_sta(result.stdout + result.stderr, measured), measured)
    except DriftError as error:
        raise DriftError(f"{error} (log {log})") from None


# Judgement

def error_pct(predicted, simulated):
    if not (simulated > 0 and math.isfinite(simulated) and math.isfinite(predicted)):
        raise DriftError(f"path delay of {predicted} s against {simulated} s")
    return 100.0 * (predicted - simulated) / simulated


def worst(errors):
    """(key, signed error) of the largest error magnitude over {key: error}; a tie goes to the
    first key in sorted order."""
    if not errors:
        raise DriftError("no timed path to judge")
    best = None
    for key in sorted(errors):
        if best is None or abs(errors[key]) > abs(best[1]):
            best = (key, errors[key])
    return best


def within_bound(error):
    return abs(error) <= LIMIT_PCT
