"""The cell setup that every bench takes its cells from."""

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import DriftError, driver, logic, netlist
from .spice import number as spice_number

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def default_thresholds():
    return {"slew_lower_rise": 20.0, "slew_upper_rise": 80.0,
            "slew_lower_fall": 20.0, "slew_upper_fall": 80.0, "slew_derate": 1.0,
            "input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0}


@dataclass
class Cell:
    """One cell's extracted subcircuit at one corner and integration method."""

    cell: str
    subckt: netlist.Subckt
    netlist: Path
    outputs: list
    supplies: dict
    vdd: float
    temp: float
    method: str
    models: str = ""
    thresholds: dict = field(default_factory=default_thresholds)
    options: str = ""
    derived_dir: Path = None
    kit_cell: dict = None
    # the input edge of the timing tables at this corner (driver.shape_of)
    shape: tuple = driver.SHAPE

    def ramp(self, slew, edge="rise"):
        """Full ramp time of an input edge whose slew is read between the library's thresholds."""
        low = self.thresholds[f"slew_lower_{edge}"]
        high = self.thresholds[f"slew_upper_{edge}"]
        return slew * self.thresholds["slew_derate"] / ((high - low) / 100.0)

    @property
    def function(self):
        return logic.FUNCTIONS[self.cell]

    @property
    def three_state(self):
        return logic.THREE_STATE.get(self.cell)

    @property
    def flop(self):
        return logic.SEQUENTIAL.get(self.cell)

    def hold_stored(self, dut, pin, quiet, state, internal=()):
        """.ic and .nodeset lines that start a DUT's latches holding logic.stored_bit; without them the
        operating point picks the bit, which moved a CLK ROP of sdfxtp_1 by 72 mV between decks.
        internal maps a storage node that the DUT exposes to its net."""
        bit = logic.stored_bit(self.cell, pin, quiet, state)
        if bit is None:
            return []
        nodes = netlist.storage_nodes(self.subckt, self.flop.pin)
        if not nodes:
            raise DriftError(f"{self.cell}: the flop has no storage node")
        levels = []
        for node, inverted in sorted(nodes.items()):
            net = dict(internal).get(node, f"x{dut}.{node}")
            levels.append(f"v({net})={spice_number(self.vdd if bit != inverted else 0.0)}")
        return [f".ic {' '.join(levels)}", f".nodeset {' '.join(levels)}"]

    def net(self, dut, port):
        """The deck net of a DUT's port: a supply's rail, else a net of the DUT's own."""
        if port in self.supplies:
            return self.supplies[port]
        return f"{dut}_{port}".lower()

    def port_nets(self, dut, pin, pin_net, state, extra_nets=()):
        """Nets of a DUT instance: the pin on pin_net, side inputs on their rails, the rest its own."""
        nets = []
        for port in self.subckt.ports:
            if port == pin:
                nets.append(pin_net)
            elif port in state:
                nets.append("vdd" if state[port] else "0")
            elif port in self.supplies or port in self.outputs:
                nets.append(self.net(dut, port))
            else:
                name = "".join(f"{key}{level}" for key, level in sorted(state.items())) or "-"
                raise DriftError(f"{self.cell}: port {port} has no role in state {name}")
        return nets + list(extra_nets)

    def deck(self, template, title, includes, instances, control, **more):
        """A deck of this cell from a template: the run's models, corner and method filled in."""
        from . import spice

        return spice.render(template, {
            "title": title,
            "models": self.models,
            "includes": "\n".join(f'.include "{path}"' for path in sorted(includes)),
            "temp": self.temp,
            "method": self.method,
            "options": self.options,
            "vdd": spice.number(self.vdd),
            "instances": "\n".join(instances),
            "control": control,
            **more,
        })

    def first_stage(self, pin):
        nodes = netlist.first_stage_outputs(self.subckt, pin)
        if not nodes:
            raise DriftError(f"{self.cell} {pin}: the stage finder found no first-stage output")
        return nodes

    def states(self, pin):
        """Side states of the pin-capacitance bench (logic.pin_states)."""
        return logic.pin_states(self.cell, pin)

    def sensitizing(self, pin):
        """Side states in which the output follows the pin, the driver of a three-state cell on.

        A flop's pins take the states of the pin-capacitance bench (data pins with the clock low).
        """
        if self.flop is not None:
            return self.states(pin)
        inputs, _, function = self.function
        return logic.sensitizing_states(function, inputs, pin, three_state=self.three_state, cell=self.cell)

    def enables(self):
        return logic.parse_function(self.three_state).names if self.three_state else []

    def enable_level(self, pin, state):
        return logic.enable_level(self.cell, pin, state)

    def driven_level(self, state):
        """Output level of the cell's function in a full input state."""
        return logic.evaluate(logic.parse_function(self.function.function), state)

    def floating(self, state):
        return netlist.floating_nodes(self.subckt, state)

    def exposed(self, tag, nodes):
        """Subcircuit name and the internal nodes a derived netlist adds as ports.

        The derived netlist is written to derived_dir (default: beside the extracted one) as
        SUBCKT__TAG.spice. Nodes that are ports already need no copy.
        """
        internal = [node for node in nodes if node not in self.subckt.ports]
        if not internal:
            return self.subckt.name, [], None
        folder = Path(self.derived_dir or Path(self.netlist).parent)
        name = f"{self.subckt.name}__{tag}"
        path = folder / f"{name}.spice"
        netlist.write_exposed(self.subckt, internal, path, name)
        return name, internal, path


def setup(kit, cell, corner_name, method, extracted, derived_dir, options=""):
    """A kit cell's extraction at a corner, with the kit's Liberty header and cell indices.
    options, the run's ngspice options (spice_options), go into each deck of this view only."""
    from . import kit as kits, liberty

    options = spice_options(options)
    corner = kits.corner(corner_name)
    kit_lib = kit.liberty(corner_name)
    header = liberty.read_header(kit_lib)
    kit_cell = liberty.read_cell(kit_lib, cell)
    logic.measured_pins(cell)
    _, output, _ = logic.FUNCTIONS[cell]
    flop = logic.SEQUENTIAL.get(cell)

    thresholds = {
        "slew_lower_rise": header["slew_lower_threshold_pct_rise"],
        "slew_upper_rise": header["slew_upper_threshold_pct_rise"],
        "slew_lower_fall": header["slew_lower_threshold_pct_fall"],
        "slew_upper_fall": header["slew_upper_threshold_pct_fall"],
        "slew_derate": header["slew_derate_from_library"],
        "input_rise": header["input_threshold_pct_rise"],
        "input_fall": header["input_threshold_pct_fall"],
        "output_rise": header["output_threshold_pct_rise"],
        "output_fall": header["output_threshold_pct_fall"],
    }
    return Cell(
        cell=cell, subckt=netlist.read_subckt(extracted, cell), netlist=Path(extracted),
        outputs=[flop.pin] if flop else [output], supplies=dict(SUPPLIES), vdd=corner.vdd, temp=corner.temp,
        method=method, models=f'.lib "{kit.models}" {corner.process}', thresholds=thresholds,
        options=options, derived_dir=Path(derived_dir), kit_cell=kit_cell, shape=driver.shape_of(cell, corner_name))


OPTION = re.compile(r"^[A-Za-z]\w*=[\w.+-]+$")


def spice_options(text=""):
    """The run's ngspice options for every bench deck's .option line, as uxmal-drift
    --spice-options gives them (such as "reltol=1e-4"), in single spaces; empty by default.
    Anything but name=value words fails. The CLI passes them down as an argument, never
    through the environment, so that nothing keeps them after the call."""
    words = (text or "").split()
    bad = [word for word in words if not OPTION.match(word)]
    if bad:
        raise DriftError(f"ngspice option {bad[0]!r} is not name=value")
    return " ".join(words)


@functools.cache
def devices(cell):
    """The device count of a cell in the kit netlist."""
    from . import kit as kits

    return len(netlist.read_subckt(kits.Kit().cell_netlist, cell).devices)


def weight(cell):
    """A cell's cost in a bench, as a count: its devices times its input pins. It ranks
    sdfxtp_1 first and nand3_1 last, as their run times do."""
    return devices(cell) * len(logic.FUNCTIONS[cell].inputs)


def job_cell(key):
    """The cell of a job key: a cell name, or a tuple that holds one."""
    from . import kit as kits

    names = [key] if isinstance(key, str) else [part for part in key if part in kits.CELLS]
    if len(names) != 1:
        raise DriftError(f"job {key!r} does not name one cell")
    return names[0]


def job_weight(key):
    return weight(job_cell(key))
