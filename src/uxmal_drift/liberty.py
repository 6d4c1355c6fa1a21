"""Liberty reading (kit header and single cells) and writing (our own library)."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import DriftError

# Tokens
_TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n\f]+|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t]*\r?\n|\\[^\n])*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
""", re.S | re.X)

_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")

# Cheap scan first, full match only at each hit: a single regex with the
# name group over a 70 MB ccsnoise file takes about a second.
_CELL_SCAN = re.compile(rb"cell\s*\(")
_CELL_HEAD = re.compile(rb'cell\s*\(\s*"?([^"\s()]+)"?\s*\)\s*\{')

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")

DEFAULTS = (
    "default_max_transition", "default_fanout_load",
    "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
    "default_cell_leakage_power", "default_leakage_power_density",
)

CONDITIONS = ("process", "temperature", "voltage")

PG_PIN_FIELDS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

PIN_TEXT_FIELDS = ("function", "three_state", "related_power_pin", "related_ground_pin")

# the input edge a pin's tables were measured with, where it is not the library's default
DRIVER_WAVEFORMS = ("driver_waveform_rise", "driver_waveform_fall")

PIN_FIELDS = {"direction", "clock", "timing", *CAPACITANCES, *PIN_TEXT_FIELDS, *DRIVER_WAVEFORMS}
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")


class _Source:
    """Text of one slice of a Liberty file, with lines counted only when an error needs one."""

    def __init__(self, path, text, offset=0):
        self.path = Path(path)
        self.text = text
        self.offset = offset
        self._first_line = None

    def line(self, position):
        if self._first_line is None and self.offset == 0:
            self._first_line = 1
        if self._first_line is None:
            with open(self.path, "rb") as handle:
                self._first_line = handle.read(self.offset).count(b"\n") + 1
        return self._first_line + self.text.count("\n", 0, position)

    def error(self, position, message):
        return DriftError(f"{self.path}:{self.line(position)}: {message}")


@dataclass
class Group:
    kind: str
    names: list
    source: _Source
    position: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def label(self):
        if self.names:
            return f"{self.kind} ({', '.join(self.names)})"
        return self.kind

    @property
    def line(self):
        return self.source.line(self.position)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def text(self, name, required=True):
        if name not in self.attributes:
            if required:
                raise DriftError(f"{self.source.path}:{self.line}: {self.label} has no {name}")
            return None
        return self.attributes[name][0]

    def number(self, name, required=True):
        value = self.text(name, required)
        if value is None:
            return None
        return _number(value, self.source, self.attributes[name][1], f"{name} of {self.label}")

    def flag(self, name):
        value = self.text(name, required=False)
        if value is None:
            return None
        if value.lower() not in ("true", "false"):
            raise self.source.error(self.attributes[name][1],
                                    f"{name} of {self.label} is neither true nor false: {value!r}")
        return value.lower() == "true"

    def complex_values(self, name):
        return [(args, position) for attribute, args, position, _ in self.complex if attribute == name]

    def argument_positions(self, name):
        """Where each argument of each `name(...)` starts, for errors in one row of a table."""
        return [positions for attribute, _, _, positions in self.complex if attribute == name]


def _number(text, source, position, what):
    try:
        value = float(text)
    except ValueError:
        raise source.error(position, f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise source.error(position, f"{what} is not finite: {text!r}")
    return value


def _numbers(text, source, position, what):
    items = [item.strip() for item in text.split(",")]
    if not items or any(not item for item in items):
        raise source.error(position, f"{what} is not a list of numbers: {text!r}")
    return [_number(item, source, position, what) for item in items]


# Tokenizer

def _tokens(source):
    text = source.text
    tokens = []
    position = 0
    end = len(text)
    while position < end:
        match = _TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise source.error(position, "comment is not closed")
            if text.startswith('"', position):
                raise source.error(position, "string is not closed on its line")
            raise source.error(position, f"unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind == "string":
            tokens.append(("string", _CONTINUATION.sub("", match.group()[1:-1]), position))
        elif kind == "punct":
            tokens.append((match.group(), match.group(), position))
        elif kind == "word":
            tokens.append(("word", match.group(), position))
        position = match.end()
    return tokens


# Parser

class _Parser:
    def __init__(self, source):
        self.source = source
        self.tokens = _tokens(source)
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", len(self.source.text))

    def at_end(self):
        return self.index >= len(self.tokens)

    def position(self):
        return self.peek()[2]

    def take(self, *kinds, what):
        token = self.peek()
        if token[0] not in kinds:
            found = "end of file" if token[0] == "end" else repr(token[1])
            raise self.source.error(token[2], f"expected {what}, found {found}")
        self.index += 1
        return token

    def arguments(self, name, positions=None):
        args = []
        if self.peek()[0] != ")":
            while True:
                token = self.take("word", "string", what=f"an argument of {name}")
                args.append(token[1])
                if positions is not None:
                    positions.append(token[2])
                if self.peek()[0] != ",":
                    break
                self.index += 1
        self.take(")", what=f"')' closing {name}(")
        return args

    def statement(self, group):
        """Parse one attribute or group into `group`."""
        _, name, position = self.take("word", what="an attribute or group name")
        separator = self.take(":", "(", what=f"':' or '(' after {name}")

        if separator[0] == ":":
            value = self.take("word", "string", what=f"a value for {name}")
            self.take(";", what=f"';' after {name}")
            if name in group.attributes:
                raise self.source.error(position, f"{name} given twice in {group.label}")
            group.attributes[name] = (value[1], value[2])
            return

        positions = []
        args = self.arguments(name, positions)
        ending = self.take(";", "{", what=f"';' or '{{' after {name}(...)")
        if ending[0] == ";":
            group.complex.append((name, args, position, positions))
            return
        child = Group(name, args, self.source, position)
        self.body(child)
        group.groups.append(child)

    def body(self, group, open_ended=False):
        """Parse statements up to the group's closing brace, or to the end when open_ended.

        Returns whether the closing brace was found.
        """
        while True:
            kind = self.peek()[0]
            if kind == "}":
                self.index += 1
                return True
            if kind == "end":
                if open_ended:
                    return False
                raise self.source.error(group.position, f"{group.label} is not closed")
            self.statement(group)

    def group(self, kind, open_ended=False):
        """Parse one group of the given kind, which must start at the current token."""
        _, name, position = self.take("word", what=f"a {kind} group")
        if name != kind:
            raise self.source.error(position, f"expected a {kind} group, found {name!r}")
        self.take("(", what=f"'(' after {kind}")
        result = Group(kind, self.arguments(kind), self.source, position)
        self.take("{", what=f"'{{' opening {kind}")
        self.body(result, open_ended)
        return result


def parse(text, path="<text>"):
    """Parse a whole Liberty text into its library group."""
    parser = _Parser(_Source(path, text))
    library = parser.group("library")
    if not parser.at_end():
        raise parser.source.error(parser.position(), "text after the library group")
    return library


# File access

_INDEX_CACHE = {}


def _read_bytes(path):
    path = Path(path)
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise DriftError(f"Liberty file not found: {path}") from None
    except OSError as error:
        raise DriftError(f"Liberty file {path} cannot be read: {error.strerror}") from None


def _decode(path, data, offset):
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        before = data[:error.start].decode("utf-8")
        raise _Source(path, before, offset).error(len(before), "bytes that are not UTF-8") from None


def _cell_index(path, data):
    """Map cell name to byte offset of its `cell (` group, cached per file version."""
    status = os.stat(path)
    key = (str(Path(path).resolve()), status.st_mtime_ns, status.st_size)
    if key in _INDEX_CACHE:
        return _INDEX_CACHE[key]

    index = {}
    for hit in _CELL_SCAN.finditer(data):
        start = hit.start()
        if start > 0 and (data[start - 1:start].isalnum() or data[start - 1:start] in (b"_", b".")):
            continue
        head = _CELL_HEAD.match(data, start)
        if head is None:
            continue
        name = head.group(1).decode("utf-8", "replace")
        if name in index:
            line = data[:start].count(b"\n") + 1
            raise DriftError(f"{path}:{line}: cell {name} given twice")
        index[name] = start

    # A handful of files is read per run, so we keep only the latest few
    if len(_INDEX_CACHE) >= 8:
        _INDEX_CACHE.pop(next(iter(_INDEX_CACHE)))
    _INDEX_CACHE[key] = index
    return index


def _cell_group(path, data, index, name):
    """Parse the one cell group that starts at index[name]; also return its end offset."""
    start = index[name]
    following = [offset for offset in index.values() if offset > start]
    stop = min(following) if following else len(data)
    source = _Source(path, _decode(path, data[start:stop], start), start)
    parser = _Parser(source)
    group = parser.group("cell")
    end = start + len(source.text[:parser.position()].encode("utf-8"))
    return group, end


# Header

def _library_group(path):
    """Library attributes around the cells, without parsing any cell but the last."""
    path = Path(path)
    data = _read_bytes(path)
    index = _cell_index(path, data)
    first = min(index.values()) if index else len(data)

    source = _Source(path, _decode(path, data[:first], 0), 0)
    parser = _Parser(source)
    if parser.at_end():
        raise DriftError(f"{path}: no library group")
    library = parser.group("library", open_ended=bool(index))
    if not parser.at_end():
        raise source.error(parser.position(), "text after the library group")
    if not index:
        return library

    # Library attributes may also follow the last cell, so we parse that
    # cell to find where they start, and the closing brace must be there.
    last = max(index, key=index.get)
    _, end = _cell_group(path, data, index, last)
    tail = _Source(path, _decode(path, data[end:], end), end)
    parser = _Parser(tail)
    rest = Group("library", library.names, tail, 0)
    if not parser.body(rest, open_ended=True):
        raise library.source.error(library.position,
                                   f"{library.label} is not closed at the end of the file")
    if not parser.at_end():
        raise tail.error(parser.position(), "text after the library group")
    for name, value in rest.attributes.items():
        if name in library.attributes:
            raise tail.error(value[1], f"{name} given twice in {library.label}")
        library.attributes[name] = value
    library.complex.extend(rest.complex)
    library.groups.extend(rest.groups)
    return library


def read_header(path):
    """Header conventions of a Liberty file: units, thresholds, voltages and operating conditions."""
    path = Path(path)
    library = _library_group(path)
    if len(library.names) != 1:
        raise library.source.error(library.position, "library group needs exactly one name")

    header = {"library": library.names[0], "delay_model": library.text("delay_model")}
    for name in UNITS:
        header[name] = library.text(name)

    units = library.complex_values("capacitive_load_unit")
    if not units:
        raise DriftError(f"{path}: library has no capacitive_load_unit")
    args, position = units[-1]
    if len(args) != 2:
        raise library.source.error(position, f"capacitive_load_unit needs a value and a unit, got {args}")
    header["capacitive_load_unit"] = (_number(args[0], library.source, position, "capacitive_load_unit"),
                                      args[1])

    for name in THRESHOLDS + NOMINALS:
        header[name] = library.number(name)
    for name in DEFAULTS:
        if name in library.attributes:
            header[name] = library.number(name)

    voltage_map = []
    for args, position in library.complex_values("voltage_map"):
        if len(args) != 2:
            raise library.source.error(position, f"voltage_map needs a name and a voltage, got {args}")
        voltage_map.append((args[0], _number(args[1], library.source, position, f"voltage_map {args[0]}")))
    if not voltage_map:
        raise DriftError(f"{path}: library has no voltage_map")
    header["voltage_map"] = voltage_map

    default = library.text("default_operating_conditions")
    header["default_operating_conditions"] = default
    matches = [group for group in library.children("operating_conditions") if group.names == [default]]
    if not matches:
        raise DriftError(f"{path}: operating_conditions {default} named as default is not in the file")
    conditions = matches[0]
    header["operating_conditions"] = {"name": default}
    for name in CONDITIONS:
        header["operating_conditions"][name] = conditions.number(name)
    header["operating_conditions"]["tree_type"] = conditions.text("tree_type")
    return header


# Cells

def _table_indices(group, pin, cell):
    """Transition and load indices of every cell_rise table below the pin, one row per arc."""
    rows = []
    for timing in group.children("timing"):
        for table in timing.children("cell_rise"):
            where = f"cell_rise of {cell} pin {pin}"
            indices = {}
            for axis in ("index_1", "index_2"):
                values = table.complex_values(axis)
                if len(values) != 1 or len(values[0][0]) != 1:
                    raise table.source.error(table.position, f"{where} needs exactly one {axis}(\"...\")")
                args, position = values[0]
                indices[axis] = _numbers(args[0], table.source, position, f"{axis} of {where}")
            rows.append({
                "pin": pin,
                "related_pin": timing.text("related_pin", required=False),
                "transition_index": indices["index_1"],
                "load_index": indices["index_2"],
            })
    return rows


def _named_cell(path, cell):
    """The cell group of one cell, checked to carry that name."""
    data = _read_bytes(path)
    index = _cell_index(path, data)
    if cell not in index:
        raise DriftError(f"cell {cell} not found in {path}")
    group, _ = _cell_group(path, data, index, cell)
    if group.names != [cell]:
        raise group.source.error(group.position, f"cell group names {group.names}, expected {cell}")
    return group


def read_cell(path, cell):
    """Area, power pins, pins, flop and cell_rise table indices of one cell, in the file's units.

    Numbers are floats and attributes the cell does not give are None. transition_index
    and load_index are None for a cell without timing tables.
    """
    path = Path(path)
    group = _named_cell(path, cell)

    result = {"name": cell, "area": group.number("area"), "pg_pins": {}, "pins": {}, "ff": None}

    for pg_pin in group.children("pg_pin"):
        name = _single_name(pg_pin)
        pg_pin.text("pg_type")
        pg_pin.text("voltage_name")
        result["pg_pins"][name] = {key: pg_pin.text(key, required=False) for key in PG_PIN_FIELDS}

    arcs = []
    for pin in group.children("pin"):
        name = _single_name(pin)
        entry = {"direction": pin.text("direction")}
        for capacitance in CAPACITANCES:
            entry[capacitance] = pin.number(capacitance, required=False)
        for text_field in PIN_TEXT_FIELDS:
            entry[text_field] = pin.text(text_field, required=False)
        entry["clock"] = pin.flag("clock")
        result["pins"][name] = entry
        arcs.extend(_table_indices(pin, name, cell))

    flops = group.children("ff")
    if len(flops) > 1:
        raise group.source.error(flops[1].position, f"cell {cell} has more than one ff group")
    if flops:
        flop = flops[0]
        if len(flop.names) != 2:
            raise flop.source.error(flop.position, f"ff of {cell} needs two names, got {flop.names}")
        result["ff"] = {"names": tuple(flop.names),
                        "clocked_on": flop.text("clocked_on"),
                        "next_state": flop.text("next_state")}
        for name, (value, _) in flop.attributes.items():
            result["ff"].setdefault(name, value)

    # The kit gives every arc of a cell one transition grid, but a cell with
    # two outputs (Q and Q_N of the dfbb flops) can have one load grid per
    # output. load_index is then None and load_indices holds each output's.
    result["transition_index"] = None
    result["load_index"] = None
    result["load_indices"] = {}
    for arc in arcs:
        if result["transition_index"] is None:
            result["transition_index"] = arc["transition_index"]
        elif arc["transition_index"] != result["transition_index"]:
            raise DriftError(f"{path}: cell {cell} has cell_rise tables on different transition grids "
                             f"(pin {arc['pin']} from {arc['related_pin']} differs from pin {arcs[0]['pin']} "
                             f"from {arcs[0]['related_pin']})")
        known = result["load_indices"].setdefault(arc["pin"], arc["load_index"])
        if arc["load_index"] != known:
            raise DriftError(f"{path}: cell {cell} pin {arc['pin']} has cell_rise tables on different "
                             f"load grids (from {arc['related_pin']})")
    grids = list(result["load_indices"].values())
    if grids and all(grid == grids[0] for grid in grids):
        result["load_index"] = grids[0]
    return result


def _single_name(group):
    if len(group.names) != 1:
        raise group.source.error(group.position, f"{group.kind} needs exactly one name, got {group.names}")
    return group.names[0]


# Noise stages

_PICOFARADS = {"pf": 1.0, "ff": 1e-3}


def _picofarad_scale(path):
    """Factor from the file's capacitive_load_unit to pF."""
    library = _library_group(path)
    units = library.complex_values("capacitive_load_unit")
    if not units:
        raise DriftError(f"{path}: library has no capacitive_load_unit")
    args, position = units[-1]
    if len(args) != 2 or args[1].lower() not in _PICOFARADS:
        raise library.source.error(position, f"capacitive_load_unit needs a value and pf or ff, got {args}")
    value = _number(args[0], library.source, position, "capacitive_load_unit")
    return value * _PICOFARADS[args[1].lower()]


def _stages(group, pin=None, timing=None):
    """Every ccsn_first_stage below the group, with its nearest pin and timing groups."""
    for child in group.groups:
        if child.kind == "ccsn_first_stage":
            yield child, pin, timing
        elif child.kind == "pin":
            yield from _stages(child, child, None)
        elif child.kind == "timing":
            yield from _stages(child, pin, child)
        elif child.kind != "ccsn_last_stage":
            yield from _stages(child, pin, timing)


def read_first_stage(path, cell):
    """Every ccsn_first_stage group of one cell, in file order, with its Miller capacitances in pF.

    A group in a timing group belongs to the timing's related_pin and names the pin holding the
    timing as its output; a group directly in an input pin belongs to that pin, with output None.
    "when" is the group's own condition, or the timing group's, or both joined by "&".
    Attributes the group does not give are None.
    """
    path = Path(path)
    group = _named_cell(path, cell)

    stages = []
    for stage, pin, timing in _stages(group):
        if pin is None:
            raise stage.source.error(stage.position, f"ccsn_first_stage of {cell} is outside any pin")
        if timing is None:
            related, output = _single_name(pin), None
        else:
            related = timing.text("related_pin")
            if len(related.split()) != 1:
                raise timing.source.error(timing.position, f"timing of {cell} pin {_single_name(pin)} holds a "
                                                           f"ccsn_first_stage but relates to pins {related!r}")
            output = _single_name(pin)

        conditions = [text for text in (timing.text("when", required=False) if timing is not None else None,
                                        stage.text("when", required=False)) if text]
        when = conditions[0] if len(conditions) == 1 else "&".join(f"({text})" for text in conditions) or None
        stages.append({
            "pin": related,
            "output": output,
            "when": when,
            "miller_cap_rise": stage.number("miller_cap_rise", required=False),
            "miller_cap_fall": stage.number("miller_cap_fall", required=False),
            "is_inverting": stage.flag("is_inverting"),
            "stage_type": stage.text("stage_type", required=False),
            "line": stage.line,
        })

    if stages:
        scale = _picofarad_scale(path)
        for entry in stages:
            for name in ("miller_cap_rise", "miller_cap_fall"):
                if entry[name] is not None:
                    entry[name] *= scale
    return stages


_UNITS = {"time_unit": {"ps": 1e-12, "ns": 1e-9, "us": 1e-6},
          "voltage_unit": {"mv": 1e-3, "v": 1.0},
          "current_unit": {"na": 1e-9, "ua": 1e-6, "ma": 1e-3, "a": 1.0}}


def _unit_scales(library, names):
    """Factor from each named library unit to seconds, volts or amperes."""
    scales = {}
    for name in names:
        known = _UNITS[name]
        text = library.text(name)
        match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)?\s*([A-Za-z]+)\s*", text)
        if match is None or match.group(2).lower() not in known:
            raise library.source.error(library.attributes[name][1],
                                       f"{name} {text!r} is not a number and one of {', '.join(known)}")
        scales[name] = float(match.group(1) or 1) * known[match.group(2).lower()]
    return scales


def read_propagated_noise(path, cell):
    """The propagated noise vectors of every ccsn_first_stage group of one cell, in file order.

    Pin, output and when follow read_first_stage. Each vector holds the input bump's height (V)
    and width (s), the total output net capacitance (F), and the output voltage (V) at the given
    times (s). A group without propagated noise has no vectors.
    """
    path = Path(path)
    scales = _unit_scales(_library_group(path), ("time_unit", "voltage_unit"))
    seconds, volts = scales["time_unit"], scales["voltage_unit"]
    farads = _picofarad_scale(path) * 1e-12

    first = {entry["line"]: entry for entry in read_first_stage(path, cell)}
    stages = []
    for stage, _, _ in _stages(_named_cell(path, cell)):
        entry = first[stage.line]
        found = {key: entry[key] for key in ("pin", "output", "when", "is_inverting", "stage_type", "line")}
        found["vectors"] = []
        for kind in ("high", "low"):
            for noise in stage.children(f"propagated_noise_{kind}"):
                where = f"propagated_noise_{kind} of {cell} pin {entry['pin']}"
                vectors = noise.children("vector")
                if not vectors:
                    raise noise.source.error(noise.position, f"{where} has no vector")
                for vector in vectors:
                    axes = {}
                    for name in ("index_1", "index_2", "index_3", "index_4", "values"):
                        given = vector.complex_values(name)
                        if len(given) != 1 or len(given[0][0]) != 1:
                            raise vector.source.error(vector.position, f"vector of {where} needs exactly one "
                                                                       f"{name}(\"...\")")
                        args, position = given[0]
                        axes[name] = _numbers(args[0], vector.source, position, f"{name} of {where}")
                        if name in ("index_1", "index_2", "index_3") and len(axes[name]) != 1:
                            raise vector.source.error(position, f"{name} of {where} holds {len(axes[name])} "
                                                                f"numbers, expected one")
                    if len(axes["values"]) != len(axes["index_4"]):
                        raise vector.source.error(vector.complex_values("values")[0][1],
                                                  f"values of {where} holds {len(axes['values'])} numbers "
                                                  f"for {len(axes['index_4'])} times in index_4")
                    found["vectors"].append({
                        "kind": kind,
                        "height": axes["index_1"][0] * volts,
                        "width": axes["index_2"][0] * seconds,
                        "load": axes["index_3"][0] * farads,
                        "times": [time * seconds for time in axes["index_4"]],
                        "values": [value * volts for value in axes["values"]],
                        "line": vector.line,
                    })
        stages.append(found)
    return stages


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_timing(path, cell):
    """The delay and transition tables of every combinational timing group of one cell, in the
    file's units.

    Each group gives its output pin, related_pin, timing_sense and when (None where not given),
    and each table its index_1 (input transition), index_2 (load) and values, one row per
    index_1 entry. Groups of another timing_type (three-state enables, clock and constraint
    arcs) are not read.
    """
    path = Path(path)
    groups = []
    for pin in _named_cell(path, cell).children("pin"):
        output = _single_name(pin)
        for timing in pin.children("timing"):
            if timing.text("timing_type", required=False) not in (None, "combinational"):
                continue
            found = {"pin": output, "line": timing.line, "tables": {}}
            for key in ("related_pin", "timing_sense", "when"):
                found[key] = timing.text(key, required=False)
            for name in TIMING_TABLES:
                tables = timing.children(name)
                if not tables:
                    continue
                table = tables[0]
                where = f"{name} of {cell} pin {output} from {found['related_pin']}"
                axes = {}
                for axis in ("index_1", "index_2"):
                    given = table.complex_values(axis)
                    if len(given) != 1 or len(given[0][0]) != 1:
                        raise table.source.error(table.position, f"{where} needs exactly one {axis}(\"...\")")
                    args, position = given[0]
                    axes[axis] = _numbers(args[0], table.source, position, f"{axis} of {where}")
                given = table.complex_values("values")
                if len(given) != 1:
                    raise table.source.error(table.position, f"{where} needs exactly one values(...)")
                args, position = given[0]
                rows = [_numbers(row, table.source, position, f"values of {where}") for row in args]
                if len(rows) != len(axes["index_1"]) or any(len(row) != len(axes["index_2"]) for row in rows):
                    raise table.source.error(position, f"values of {where} is not {len(axes['index_1'])} by "
                                                       f"{len(axes['index_2'])}")
                found["tables"][name] = (axes["index_1"], axes["index_2"], rows)
            groups.append(found)
    return groups


DC_VARIABLES = ("input_voltage", "output_voltage")


def _ascending_axis(values, source, position, what):
    if any(high <= low for low, high in zip(values, values[1:])):
        raise source.error(position, f"{what} does not rise from one number to the next")
    return values


def _dc_table(table, templates, where, volts, amperes):
    """Indices and values of one dc_current group, checked against its template."""
    name = _single_name(table)
    template = templates.get(name)
    if template is None:
        raise table.source.error(table.position, f"{where} uses lu_table_template {name}, which the library "
                                                 f"does not define")
    variables = (template.text("variable_1"), template.text("variable_2"))
    if variables != DC_VARIABLES:
        raise template.source.error(template.position, f"{template.label} used by {where} has variables "
                                                       f"{', '.join(variables)}, expected {', '.join(DC_VARIABLES)}")

    axes = {}
    for axis in ("index_1", "index_2"):
        given = table.complex_values(axis)
        if len(given) != 1 or len(given[0][0]) != 1:
            raise table.source.error(table.position, f"{where} needs exactly one {axis}(\"...\")")
        args, position = given[0]
        numbers = _numbers(args[0], table.source, position, f"{axis} of {where}")
        axes[axis] = _ascending_axis(numbers, table.source, position, f"{axis} of {where}")

    given = table.complex_values("values")
    if len(given) != 1:
        raise table.source.error(table.position, f"{where} needs exactly one values(...)")
    rows, position = given[0]
    if len(rows) != len(axes["index_1"]):
        raise table.source.error(position, f"values of {where} holds {len(rows)} rows for "
                                           f"{len(axes['index_1'])} input voltages in index_1")
    current = []
    for number, (row, row_position) in enumerate(zip(rows, table.argument_positions("values")[0]), start=1):
        what = f"row {number} of values of {where}"
        numbers = _numbers(row, table.source, row_position, what)
        if len(numbers) != len(axes["index_2"]):
            raise table.source.error(row_position, f"{what} holds {len(numbers)} numbers for "
                                                   f"{len(axes['index_2'])} output voltages in index_2")
        current.append([value * amperes for value in numbers])
    return {"input_voltage": [value * volts for value in axes["index_1"]],
            "output_voltage": [value * volts for value in axes["index_2"]],
            "current": current, "line": table.line}


def read_dc_current(path, cell):
    """The dc_current table of every ccsn_first_stage group of one cell, in file order.

    Pin, output and when follow read_first_stage. The Liberty Reference Manual (Version
    R-2020.09, ccsn_first_stage group, dc_current group) puts the stage's input voltage on
    index_1 and its output voltage on index_2, and the values are the DC current measured at
    the stage's output node. We also require the table's lu_table_template to name its
    variables so. The manual's text states no sign, and kitdc settles it on the kit's own table.

    Each table holds input_voltage and output_voltage (V), current (A) as one row per input
    voltage, and the line of its dc_current group. A group without dc_current has None.
    stage_output is the cell pin the stage drives, or None where it drives an internal node.
    """
    path = Path(path)
    library = _library_group(path)
    scales = _unit_scales(library, ("voltage_unit", "current_unit"))
    templates = {_single_name(template): template for template in library.children("lu_table_template")}

    first = {entry["line"]: entry for entry in read_first_stage(path, cell)}
    stages = []
    for stage, _, timing in _stages(_named_cell(path, cell)):
        entry = first[stage.line]
        found = {key: entry[key] for key in ("pin", "output", "when", "is_inverting", "stage_type", "line")}
        # A timing group that also holds a ccsn_last_stage describes an arc of two stages,
        # so its first stage drives an internal node, not the timing's pin
        single = timing is not None and not timing.children("ccsn_last_stage")
        found["stage_output"] = entry["output"] if single else None
        found["dc_current"] = None
        tables = stage.children("dc_current")
        where = f"dc_current of {cell} pin {entry['pin']}"
        if len(tables) > 1:
            raise tables[1].source.error(tables[1].position, f"{where} given twice in one ccsn_first_stage")
        if tables:
            found["dc_current"] = _dc_table(tables[0], templates, where, scales["voltage_unit"],
                                            scales["current_unit"])
        stages.append(found)
    return stages


# Writer

def _format_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DriftError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise DriftError(f"{what} is not finite: {value!r}")
    text = f"{float(value):.10g}"
    return "0" if text == "-0" else text


def _quote(value, what):
    if not isinstance(value, str) or not value:
        raise DriftError(f"{what} is not a text value: {value!r}")
    if any(character in value for character in '"\\\n\r'):
        raise DriftError(f"{what} holds a quote, backslash or line break: {value!r}")
    return f'"{value}"'


def _required(entry, key, what):
    value = entry.get(key)
    if value is None:
        raise DriftError(f"{what} has no {key}")
    return value


def _header_lines(name, header):
    what = f"header of {name}"
    lines = [f"library ({_quote(name, 'library name')}) {{"]

    def simple(key, value):
        lines.append(f"    {key} : {value};")

    simple("delay_model", _quote(_required(header, "delay_model", what), f"delay_model of {what}"))
    for key in UNITS:
        simple(key, _quote(_required(header, key, what), f"{key} of {what}"))

    unit = _required(header, "capacitive_load_unit", what)
    if (not isinstance(unit, (tuple, list)) or len(unit) != 2 or not isinstance(unit[1], str)
            or isinstance(unit[0], bool) or unit[0] != 1 or unit[1].lower() != "pf"):
        raise DriftError(f"capacitive_load_unit of {what} is {unit!r}; "
                         f"capacitances are measured in pF and need a unit of (1, pf)")
    lines.append(f"    capacitive_load_unit (1, {_quote(unit[1], 'capacitive_load_unit')});")

    for key in THRESHOLDS + NOMINALS:
        simple(key, _format_number(_required(header, key, what), f"{key} of {what}"))
    for key in DEFAULTS:
        if header.get(key) is not None:
            simple(key, _format_number(header[key], f"{key} of {what}"))

    voltage_map = _required(header, "voltage_map", what)
    if not voltage_map:
        raise DriftError(f"{what} has an empty voltage_map")
    for entry in voltage_map:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise DriftError(f"voltage_map entry of {what} is not a (name, voltage) pair: {entry!r}")
        supply, voltage = entry
        lines.append(f"    voltage_map ({_quote(supply, 'voltage_map name')}, "
                     f"{_format_number(voltage, f'voltage_map {supply}')});")

    default = _required(header, "default_operating_conditions", what)
    conditions = _required(header, "operating_conditions", what)
    if conditions.get("name") != default:
        raise DriftError(f"operating_conditions of {what} is {conditions.get('name')!r}, "
                         f"but default_operating_conditions is {default!r}")
    where = f"operating_conditions {default}"
    lines.append(f"    operating_conditions ({_quote(default, 'operating_conditions name')}) {{")
    for key in CONDITIONS:
        lines.append(f"        {key} : {_format_number(_required(conditions, key, where), f'{key} of {where}')};")
    lines.append(f"        tree_type : {_quote(_required(conditions, 'tree_type', where), f'tree_type of {where}')};")
    lines.append("    }")
    simple("default_operating_conditions", _quote(default, "default_operating_conditions"))
    return lines


def _cell_lines(cell, supplies):
    name = _required(cell, "name", "cell")
    label = f"cell {name}"
    lines = [f"    cell ({_quote(name, 'cell name')}) {{",
             f"        area : {_format_number(_required(cell, 'area', label), f'area of {label}')};"]
    if cell.get("dont_use"):
        lines.append("        dont_use : true;")

    pg_pins = cell.get("pg_pins") or {}
    for pg_name, pg_pin in pg_pins.items():
        where = f"pg_pin {pg_name} of {label}"
        unknown = sorted(set(pg_pin) - set(PG_PIN_FIELDS))
        if unknown:
            raise DriftError(f"{where} has fields we do not write: {', '.join(unknown)}")
        voltage_name = _required(pg_pin, "voltage_name", where)
        if voltage_name not in supplies:
            raise DriftError(f"{where} uses voltage {voltage_name}, which is not in the voltage_map")
        lines.append(f"        pg_pin ({_quote(pg_name, 'pg_pin name')}) {{")
        for key in PG_PIN_FIELDS:
            value = _required(pg_pin, key, where) if key == "pg_type" else pg_pin.get(key)
            if value is not None:
                lines.append(f"            {key} : {_quote(value, f'{key} of {where}')};")
        lines.append("        }")

    flop = cell.get("ff")
    if flop is not None:
        where = f"ff of {label}"
        names = _required(flop, "names", where)
        if len(names) != 2:
            raise DriftError(f"{where} needs two names, got {names!r}")
        lines.append(f"        ff ({_quote(names[0], where)}, {_quote(names[1], where)}) {{")
        _required(flop, "clocked_on", where)
        _required(flop, "next_state", where)
        for key, value in flop.items():
            if key != "names" and value is not None:
                lines.append(f"            {key} : {_quote(value, f'{key} of {where}')};")
        lines.append("        }")

    pins = cell.get("pins") or {}
    if not pins:
        raise DriftError(f"{label} has no pins")
    for pin_name, pin in pins.items():
        lines.extend(_pin_lines(pin_name, pin, label, pg_pins))
    lines.append("    }")
    return lines


def _pin_lines(name, pin, label, pg_pins):
    where = f"pin {name} of {label}"
    unknown = sorted(set(pin) - PIN_FIELDS)
    if unknown:
        raise DriftError(f"{where} has fields we do not write: {', '.join(unknown)}")
    direction = _required(pin, "direction", where)
    if direction not in ("input", "output", "inout"):
        raise DriftError(f"{where} has direction {direction!r}; expected input, output or inout")
    lines = [f"        pin ({_quote(name, 'pin name')}) {{",
             f"            direction : {_quote(direction, where)};"]

    for key in CAPACITANCES:
        value = pin.get(key)
        if value is None:
            if direction != "output":
                raise DriftError(f"{where} has no {key}")
            continue
        text = _format_number(value, f"{key} of {where}")
        if value <= 0:
            raise DriftError(f"{key} of {where} is {text} pF; a pin capacitance must be above zero")
        lines.append(f"            {key} : {text};")

    if pin.get("clock") is not None:
        if not isinstance(pin["clock"], bool):
            raise DriftError(f"clock of {where} is {pin['clock']!r}; expected True or False")
        lines.append(f"            clock : {_quote(str(pin['clock']).lower(), where)};")

    if direction != "input":
        lines.append(f"            function : {_quote(_required(pin, 'function', where), f'function of {where}')};")
    elif pin.get("function") is not None:
        raise DriftError(f"{where} is an input with a function")
    if pin.get("three_state") is not None:
        if direction == "input":
            raise DriftError(f"{where} is an input with a three_state")
        lines.append(f"            three_state : {_quote(pin['three_state'], f'three_state of {where}')};")

    for key in ("related_power_pin", "related_ground_pin"):
        value = pin.get(key)
        if value is None:
            continue
        if value not in pg_pins:
            raise DriftError(f"{key} of {where} is {value}, which is not a pg_pin of the cell")
        lines.append(f"            {key} : {_quote(value, f'{key} of {where}')};")
    for key in DRIVER_WAVEFORMS:
        value = pin.get(key)
        if value is None:
            continue
        if direction != "input":
            raise DriftError(f"{where} is an {direction} with a {key}")
        if value not in _named_waveforms():
            raise DriftError(f"{key} of {where} is {value!r}, which is not a driver waveform we write "
                             f"({', '.join(sorted(_named_waveforms()))})")
        lines.append(f"            {key} : {_quote(value, f'{key} of {where}')};")
    groups = pin.get("timing") or []
    timing_lines = []
    for group in groups:
        if direction == "input":
            raise DriftError(f"{where} is an input with a timing group")
        timing_lines.extend(_timing_lines(group, where))
    if groups:
        limit = _format_number(_max_capacitance(groups), f"max_capacitance of {where}")
        lines.append(f"            max_capacitance : {limit};")
    lines.extend(timing_lines)
    lines.append("        }")
    return lines


def _max_capacitance(groups):
    """The largest load of an output pin's delay and transition tables, in pF: the least of
    their last index_2 entries where they differ, so that no table is read past its end. The
    groups have been checked by _timing_lines."""
    return min(group["tables"][name][1][-1] for group in groups for name in TIMING_TABLES)


def _template(rows, columns):
    return _named_template("lu_table_template", (rows, columns))


# Noise groups of a timing group (Liberty User Guide, Modeling Noise: noise_lut_template with
# input_noise_width and total_output_net_capacitance, propagation_lut_template with
# input_noise_width, input_noise_height and total_output_net_capacitance)
NOISE_IMMUNITY_TABLES = ("noise_immunity_high", "noise_immunity_low")
PROPAGATED_NOISE_TABLES = ("propagated_noise_height_high", "propagated_noise_height_low")
TEMPLATE_VARIABLES = {
    "lu_table_template": ("input_net_transition", "total_output_net_capacitance"),
    "noise_lut_template": ("input_noise_width", "total_output_net_capacitance"),
    "propagation_lut_template": ("input_noise_width", "input_noise_height", "total_output_net_capacitance"),
}
TEMPLATE_PREFIX = {"lu_table_template": "uxmal_delay", "noise_lut_template": "uxmal_noise",
                   "propagation_lut_template": "uxmal_propagation"}


def _named_template(kind, sizes):
    return f"{TEMPLATE_PREFIX[kind]}_{'x'.join(str(size) for size in sizes)}"


def _template_lines(templates):
    lines = []
    for kind, sizes in sorted(templates):
        lines.append(f"    {kind} ({_quote(_named_template(kind, sizes), 'template')}) {{")
        for number, variable in enumerate(TEMPLATE_VARIABLES[kind], start=1):
            lines.append(f'        variable_{number} : "{variable}";')
        for number, size in enumerate(sizes, start=1):
            lines.append(f'        index_{number} ("{", ".join(str(step) for step in range(1, size + 1))}");')
        lines.append("    }")
    return lines


def _table_sizes(cells):
    """(template kind, axis sizes) of every table the cells hold."""
    sizes = set()
    for cell in cells:
        for pin in (cell.get("pins") or {}).values():
            for group in pin.get("timing") or []:
                for slews, loads, _ in group.get("tables", {}).values():
                    sizes.add(("lu_table_template", (len(slews), len(loads))))
                for name, table in (group.get("noise") or {}).items():
                    kind = "noise_lut_template" if name in NOISE_IMMUNITY_TABLES else "propagation_lut_template"
                    sizes.add((kind, tuple(len(axis) for axis in table[:-1])))
    return sizes


def _noise_lines(group, where):
    """noise_immunity_high/low, tables of width and load, and propagated_noise_height_high/low,
    tables of width, height and load, each with its own index."""
    noise = group.get("noise") or {}
    unknown = sorted(set(noise) - set(NOISE_IMMUNITY_TABLES) - set(PROPAGATED_NOISE_TABLES))
    if unknown:
        raise DriftError(f"{where} has noise tables we do not write: {', '.join(unknown)}")
    lines = []
    for name in NOISE_IMMUNITY_TABLES + PROPAGATED_NOISE_TABLES:
        if name not in noise:
            continue
        *axes, values = noise[name]
        label = f"{name} of {where}"
        dimensions = 2 if name in NOISE_IMMUNITY_TABLES else 3
        if len(axes) != dimensions:
            raise DriftError(f"{label} has {len(axes)} axes, not {dimensions}")
        for number, axis in enumerate(axes, start=1):
            if len(axis) < 2 or any(low >= high for low, high in zip(axis, axis[1:])):
                raise DriftError(f"index_{number} of {label} is not ascending with two or more values")
        # rows run over the last axis, in the order of the others with the first outermost
        rows = values if dimensions == 2 else [row for block in values for row in block]
        count = len(axes[0]) * (1 if dimensions == 2 else len(axes[1]))
        if len(rows) != count or any(len(row) != len(axes[-1]) for row in rows) or \
                (dimensions == 3 and (len(values) != len(axes[0]) or any(len(block) != len(axes[1])
                                                                          for block in values))):
            raise DriftError(f"values of {label} is not {' by '.join(str(len(axis)) for axis in axes)}")
        kind = "noise_lut_template" if dimensions == 2 else "propagation_lut_template"
        text = [", ".join(_format_number(value, f"value of {label}") for value in row) for row in rows]
        lines.append(f"                {name} ({_quote(_named_template(kind, tuple(len(axis) for axis in axes)), label)}) {{")
        for number, axis in enumerate(axes, start=1):
            lines.append(f'                    index_{number} ("{", ".join(_format_number(value, label) for value in axis)}");')
        lines.append("                    values (" + ", \\\n                            ".join(f'"{row}"' for row in text)
                     + ");")
        lines.append("                }")
    return lines


def _timing_lines(group, where):
    related = _required(group, "related_pin", where)
    where = f"timing from {related} of {where}"
    sense = _required(group, "timing_sense", where)
    if sense not in TIMING_SENSES:
        raise DriftError(f"{where} has timing_sense {sense!r}")
    tables = _required(group, "tables", where)
    missing = [name for name in TIMING_TABLES if name not in tables]
    if missing:
        raise DriftError(f"{where} has no {', '.join(missing)}")
    lines = ["            timing () {",
             f"                related_pin : {_quote(related, where)};",
             f"                timing_sense : {sense};",
             "                timing_type : combinational;"]
    for name in TIMING_TABLES:
        label = f"{name} of {where}"
        table = tables[name]
        if not isinstance(table, (tuple, list)) or len(table) != 3:
            raise DriftError(f"{label} is not index_1, index_2 and values")
        slews, loads, values = table
        for axis, what in ((slews, "index_1"), (loads, "index_2")):
            if axis is None:
                raise DriftError(f"{label} has no {what}")
            if not isinstance(axis, (tuple, list)):
                raise DriftError(f"{what} of {label} is not a list of numbers: {axis!r}")
            for value in axis:
                _format_number(value, f"{what} of {label}")
            if len(axis) < 2 or any(low >= high for low, high in zip(axis, axis[1:])):
                raise DriftError(f"{what} of {label} is not ascending with two or more values")
        if not isinstance(values, (tuple, list)) or len(values) != len(slews) or \
                any(not isinstance(row, (tuple, list)) or len(row) != len(loads) for row in values):
            raise DriftError(f"values of {label} is not {len(slews)} by {len(loads)}")
        rows = [", ".join(_format_number(value, f"value of {label}") for value in row) for row in values]
        lines += [f"                {name} ({_quote(_template(len(slews), len(loads)), label)}) {{",
                  f'                    index_1 ("{", ".join(_format_number(value, label) for value in slews)}");',
                  f'                    index_2 ("{", ".join(_format_number(value, label) for value in loads)}");',
                  "                    values (" + ", \\\n                            ".join(f'"{row}"' for row in rows)
                  + ");",
                  "                }"]
    lines.extend(_noise_lines(group, where))
    lines.append("            }")
    return lines


DRIVER_TEMPLATE = "uxmal_driver_waveform"


def _named_waveforms():
    """{driver_waveform_name: shape} of the waveforms that a pin may name."""
    from . import driver

    return {driver.RAMP_NAME: driver.RAMP}


def _driver_waveform_lines(header, cells):
    """The library's default normalized_driver_waveform (driver.SHAPE) and each named one that a
    pin declares, the input edges its tables were measured with, at the least and the greatest
    input transition of its tables; none for a library without timing."""
    from . import driver

    slews = sorted({slew for cell in cells for pin in (cell.get("pins") or {}).values()
                    for group in pin.get("timing") or [] for table in group.get("tables", {}).values()
                    for slew in table[0]})
    if not slews:
        return []
    thresholds = {"slew_derate": header["slew_derate_from_library"]}
    for bound in ("lower", "upper"):
        rise, fall = (header[f"slew_{bound}_threshold_pct_{edge}"] for edge in ("rise", "fall"))
        if rise != fall:
            raise DriftError(f"slew_{bound}_threshold_pct differs between rise ({rise:g}) and fall ({fall:g}), "
                             f"where one driver waveform serves both edges")
        thresholds[f"slew_{bound}_rise"] = rise
    index = [slews[0], slews[-1]]
    named = sorted({pin[key] for cell in cells for pin in (cell.get("pins") or {}).values()
                    for key in DRIVER_WAVEFORMS if pin.get(key) is not None})
    waveforms = [(None, driver.SHAPE)] + [(name, _named_waveforms()[name]) for name in named]
    points = max(len(shape) for _, shape in waveforms)
    lines = [f'    lu_table_template ("{DRIVER_TEMPLATE}") {{',
             '        variable_1 : "input_net_transition";',
             '        variable_2 : "normalized_voltage";',
             '        index_1 ("1, 2");',
             f'        index_2 ("{", ".join(str(step) for step in range(1, points + 1))}");',
             "    }"]
    for name, shape in waveforms:
        shares = [share for _, share in driver.check(shape)]
        rows = [", ".join(_format_number(round(time * driver.scale(slew, thresholds, "rise", shape), 9),
                                         "driver waveform") for time, _ in shape) for slew in index]
        lines.append(f'    normalized_driver_waveform ("{DRIVER_TEMPLATE}") {{')
        if name is not None:
            lines.append(f'        driver_waveform_name : {_quote(name, "driver waveform name")};')
        lines += [f'        index_1 ("{", ".join(_format_number(slew, "input transition") for slew in index)}");',
                  f'        index_2 ("{", ".join(_format_number(share, "share") for share in shares)}");',
                  "        values (" + ", \\\n                ".join(f'"{row}"' for row in rows) + ");",
                  "    }"]
    return lines


def write_library(path, name, header, cells, generator):
    """Write our Liberty for the given cells; the file is built in full before anything is written."""
    path = Path(path)
    if not isinstance(generator, str) or not generator.strip():
        raise DriftError(f"no generator command given for {path}")
    if "*/" in generator or "\n" in generator or "\r" in generator:
        raise DriftError(f"generator command for {path} holds '*/' or a line break: {generator!r}")
    if not cells:
        raise DriftError(f"no cells to write to {path}")

    lines = [f"/* Generated by {generator}; edits are lost when it runs again. */"]
    lines.extend(_header_lines(name, header))
    supplies = {supply for supply, _ in header["voltage_map"]}
    seen = set()
    cell_lines = []
    for cell in cells:
        cell_name = _required(cell, "name", "cell")
        if cell_name in seen:
            raise DriftError(f"cell {cell_name} given twice for {path}")
        seen.add(cell_name)
        cell_lines.append("")
        cell_lines.extend(_cell_lines(cell, supplies))
    # the templates follow the tables' sizes, read once the cells have checked every table
    lines.extend(_template_lines(_table_sizes(cells)))
    lines.extend(_driver_waveform_lines(header, cells))
    lines.extend(cell_lines)
    lines.append("}")
    text = "\n".join(lines) + "\n"

    # Write through a side file so that a stopped run leaves no half library
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    partial.replace(path)
    return path
